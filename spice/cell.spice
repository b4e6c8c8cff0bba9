* unit cell: clock gate and pre-driver for one final inverter

.subckt cell clk d g vdd vss

* NAND2, clk on the output side of the stack
xnc gated_n clk stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd stack d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpc gated_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpd gated_n d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first inverter, fan-out 3 from the NAND
xn1 gated gated_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 gated gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16

* second inverter, fan-out 4 into one final gate (about 0.5 pF)
xn2 g gated vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.32 pd=18.32 ps=18.32
xp2 g gated vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=16 ad=6.96 as=6.96 pd=52.64 ps=52.64

* estimated wire loads
cw_gated_n gated_n vss 1f
cw_gated gated vss 2f
cw_g g vss 10f
.ends cell
