* Retime bank

* One flop: a transmission-gate master with a clocked keeper, and a transmission-gate slave whose node
* is dynamic while ck is low and refreshed every carrier period. The keeper closes the master's loop
* only while the master is shut, so the line never fights it and a value caught halfway as ck rises
* regenerates at full drive within the high phase.
.subckt retime_flop d q ck ckb clr vdd vss

* master, open while ck is low
xmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp d ck m vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low trip point for the gate's weak high side
xip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper, a clocked inverter that closes the loop only while the master is shut, so the gate never
* fights it and a bit caught halfway regenerates at full drive
xkp1 kp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkp2 m ckb kp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn2 m ck kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 kn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear while en is low; ck is then held high, so the slave passes q = 0
xclr m clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while ck is high
* Twice the first size: at 0.42/0.84 um q changed up to 200 ps into the high phase after a bit the master
* half took, and the cells' latches then caught a half level (b0's plate pulse 96.4% at ss_cold).
xsn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output, into about 25 fF of line, trunk load and cell latch
* At 1/2 um q rose in 280 ps at ss_cold, and the cell's latch then had too little of the phase left.
xon q s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop q s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends retime_flop

.subckt retime ck en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 vdd vss

* ck is the trunk node itself and ckb lags it by one inverter. Until ckb falls the master's NMOS still
* conducts, so ckb is fast: with a 2/4 um inverter, bits landing 60 to 80 ps after ck rose were half
* taken and left runt pulses at ss_cold, and so did a 4/4 um one with x3 at 88 um.
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

* clear
xclrn clr en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrp clr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xf0 d0 q0 ck ckb clr vdd vss retime_flop
xf1 d1 q1 ck ckb clr vdd vss retime_flop
xf2 d2 q2 ck ckb clr vdd vss retime_flop
xf3 d3 q3 ck ckb clr vdd vss retime_flop
xf4 d4 q4 ck ckb clr vdd vss retime_flop
xf5 d5 q5 ck ckb clr vdd vss retime_flop
xf6 d6 q6 ck ckb clr vdd vss retime_flop
xf7 d7 q7 ck ckb clr vdd vss retime_flop
xf8 d8 q8 ck ckb clr vdd vss retime_flop
xf9 d9 q9 ck ckb clr vdd vss retime_flop
xf10 d10 q10 ck ckb clr vdd vss retime_flop
xf11 d11 q11 ck ckb clr vdd vss retime_flop
xf12 d12 q12 ck ckb clr vdd vss retime_flop
xf13 d13 q13 ck ckb clr vdd vss retime_flop
xf14 d14 q14 ck ckb clr vdd vss retime_flop
xf15 d15 q15 ck ckb clr vdd vss retime_flop
xf16 d16 q16 ck ckb clr vdd vss retime_flop
xf17 d17 q17 ck ckb clr vdd vss retime_flop
xf18 d18 q18 ck ckb clr vdd vss retime_flop

* bank wires along the trunk, estimate
cw_ckb ckb vss 15f
cw_clr clr vss 10f
.ends retime
