* unit cell: data latch, clock gate and pre-driver for one final inverter

* Rise and fall are balanced over the whole path from the tree leaf to the bottom plate. Every PMOS
* that sets a rising plate edge (p1, final) is paired with one that sets a falling plate edge (pc, p2),
* so a weak PMOS corner delays both edges and the duty cycle stays near 50%. The NMOS sizes set the
* centre, and n1 is the one we trimmed.

.subckt cell clk x3 d g vdd vss

* data latch, open while clk is low
* x3 is the trunk node that drives the leaf, so it is high exactly while clk is low and no local
* inverter is needed. While clk is high the bit is held on the NAND's gates for half a period.
* The PMOS carries a rising bit alone above vdd - Vt. At 0.84 um it charged the NAND's gates to only
* 1.0 to 1.3 V in the half period at ss_cold, and the plate pulse then started late.
xtn d x3 dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp d clk dl vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* NAND2, clk on the output side of the stack
* Twice the first cut's size, so its temperature-dependent skew (stacked NMOS against one PMOS) is halved.
xnc gated_n clk stack vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnd stack dl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpc gated_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=4 ad=1.74 as=1.74 pd=13.16 ps=13.16
xpd gated_n dl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ only holds gated_n high while dl is low

* first inverter
* The NMOS is narrower than speed needs. Its slow falling edge on gated centres the plate duty cycle
* (going from 4 um to 3 um moved it up by 2.3 to 2.7 points at the slow corners).
xn1 gated gated_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp1 gated gated_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=4 ad=1.45 as=1.45 pd=11.16 ps=11.16

* second inverter, fan-out about 4 into one final gate
xn2 g gated vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=1.74 pd=13.74 ps=13.74
xp2 g gated vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=0.18 nf=12 ad=4.93 as=4.93 pd=37.48 ps=37.48

* estimated wire loads
cw_gated_n gated_n vss 1f
cw_gated gated vss 2f
cw_g g vss 10f
.ends cell
