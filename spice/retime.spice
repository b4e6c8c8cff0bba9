* Retime bank: the data lines resampled on the rising edge of the trunk node

* One flop: a clocked-inverter master and a transmission-gate slave, each held by a clocked inverter.
* ckb lags ck by an inverter, about 60 ps at ss_cold, and for that time after ck rises the master's
* NMOS stack is still on. A bit rising then is still taken at this edge, and the stack pulls m down
* hard, where a pass gate's NMOS would leave m halfway for the hold to fight. clr pulls mi low in
* power-down, where ck stays high, so the slave passes q = 0 and no stale code reaches a cell when
* the clock starts again.
.subckt retime_flop d q ck ckb clr vdd vss

* master, open while ck is low
xmp1 mp d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp2 m ck mp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmn1 mn d vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xin mi m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xip mi m vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* master hold, active while ck is high
xfn m mi fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnc fn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfp m mi fp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfpc fp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear, about four times the master inverter's PMOS; the hold then lifts m
xclr mi clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave, open while ck is high
xsn mi ck s vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsp mi ckb s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsbn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* output, about 25 fF of line, trunk-load switch and the cell's latch and NAND input
xon q sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xop q sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slave hold, active while ck is low
xhn s sb hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhnc hn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp s sb hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhpc hp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends retime_flop

.subckt retime clk en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 vdd vss

* ckb for the bank
* ck is the trunk node itself, so the slave opens on the trunk's edge. A buffered ck cost two more
* stages, and at ss_cold the retimed bit then reached the cells' latches as they closed.
xckbn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xckbp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16

* clear while en is low
xclrn clr en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrp clr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xf0 d0 q0 clk ckb clr vdd vss retime_flop
xf1 d1 q1 clk ckb clr vdd vss retime_flop
xf2 d2 q2 clk ckb clr vdd vss retime_flop
xf3 d3 q3 clk ckb clr vdd vss retime_flop
xf4 d4 q4 clk ckb clr vdd vss retime_flop
xf5 d5 q5 clk ckb clr vdd vss retime_flop
xf6 d6 q6 clk ckb clr vdd vss retime_flop
xf7 d7 q7 clk ckb clr vdd vss retime_flop
xf8 d8 q8 clk ckb clr vdd vss retime_flop
xf9 d9 q9 clk ckb clr vdd vss retime_flop
xf10 d10 q10 clk ckb clr vdd vss retime_flop
xf11 d11 q11 clk ckb clr vdd vss retime_flop
xf12 d12 q12 clk ckb clr vdd vss retime_flop
xf13 d13 q13 clk ckb clr vdd vss retime_flop
xf14 d14 q14 clk ckb clr vdd vss retime_flop
xf15 d15 q15 clk ckb clr vdd vss retime_flop
xf16 d16 q16 clk ckb clr vdd vss retime_flop
xf17 d17 q17 clk ckb clr vdd vss retime_flop
xf18 d18 q18 clk ckb clr vdd vss retime_flop

* bank wires along the trunk, estimate
cw_ck clk vss 15f
cw_ckb ckb vss 15f
cw_clr clr vss 10f
.ends retime
