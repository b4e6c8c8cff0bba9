* Divide-by-4

* Static toggle stage of two transmission-gate latches. ck and ckb come in as
* true complements, so the stage has no clock inverter of its own. In reset the
* NAND forces b high and the NOR forces d low, which agree with each other
* through the slave, so c stays high even with the clock running. Only a still
* follows the clock then.
* The pass-gate PMOS are at L = 0.15 because they touch no rail. At 1.62 V and
* -40 C a PMOS at L = 0.18 passed only about 1.2 V into c and a, and the first
* stage divided by 3 at 1.3 fc.
.subckt div_stage ck ckb en rst c d vdd vss wn=1 wp=1

* master, open while ck is low
xn1 c ckb a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 c ck a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna a en b vdd vss div_nand wn={2*wn} wp={2*wn}
xia b ka vdd vss div_inv wn=0.42 wp=0.84  $ keeper, clocked off while the latch is open
xn2 ka ck a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 ka ckb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave, open while ck is high
xn3 b ck c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp3 b ckb c vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xnc c rst d vdd vss div_nor wn={wn} wp={4*wn}
xic d kc vdd vss div_inv wn=0.42 wp=0.84
xn4 kc ckb c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 kc ck c vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt div_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt div_nand a b y vdd vss wn=2 wp=1
xn1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt div_nor a b y vdd vss wn=1 wp=4
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt div ck ckb en sclk vdd vss

* reset
xr en rst vdd vss div_inv wn=0.5 wp=1

* first stage at fc, clocked straight from the tree taps
x1 ck ckb en rst c1 d1 vdd vss div_stage wn=1 wp=1.5  $ toggles at 1.3 fc at 1.62 V, -40 C

* Second-stage clocks come from c1 and d1 through one inverter each. d1 lags c1
* by a NOR delay, which sets the small overlap of ck2 and ck2b.
xk2 d1 ck2 vdd vss div_inv wn=1 wp=2  $ drives four pass gates of the second stage
xk2b c1 ck2b vdd vss div_inv wn=1 wp=2
x2 ck2 ck2b en rst c2 d2 vdd vss div_stage wn=0.5 wp=1  $ half rate, half size

* output buffer, sclk low in power-down
xo1 d2 s1 vdd vss div_inv wn=1 wp=2
xo2 s1 sclk vdd vss div_inv wn=4 wp=8  $ about 40 fF of clock pins and wire at fan-out 3
.ends
