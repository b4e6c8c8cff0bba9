* Clock receiver

* Two self-biased complementary pairs with swapped inputs share one bias node.
* Their left branches both drive it, so the LO ripple there cancels to first
* order, and their outputs ao and bo are true complements. The bias node is
* brought out as fb (driven) and bias (tails and input resistors) so that a
* testbench can open the loop. rx ties the two together.
.subckt rx_core lo_p lo_n en out fb bias vdd vss

* enable
xn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AC coupling, bottom plates on the driven side
xc1 inp lo_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.52 pF, about 5% signal loss into the gates
xc2 inn lo_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* bottom-plate parasitics, estimate
cbp lo_p vss 50f
cbn lo_n vss 50f

* Inputs sit at the trip point of the pairs, which is the bias node, through
* about 6.5 kohm. The RC of 3.4 ns keeps input settling well inside the start-up
* budget, and the resistor loads the 0.33 kohm coupling reactance by only 5%.
xr1 inp bias vss sky130_fd_pr__res_high_po_0p35 l=6
xr2 inn bias vss sky130_fd_pr__res_high_po_0p35 l=6

* pair a, output ao
xn2 fb inp ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for headroom at 1.62 V, -40 C
xn3 ao inn ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 fb inp ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ kit minimum L for lvt, twice the NMOS width
xp3 ao inn ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 ns bias nt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail at twice the pair, mostly in triode
xp4 ps bias pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* pair b, inputs swapped, output bo
xn9 fb inn ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn10 bo inp ms vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp9 fb inn mp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp10 bo inp mp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn11 ms bias mt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp11 mp bias mpt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Power-down switches. The lvt tails share the bias node with the pairs, which
* keeps them conducting at 1.62 V and -40 C, so these regular devices cut them
* off the rails instead.
xn5 nt en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so the drop is a few tens of mV
xp5 pt enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ L=0.18 for leakage
xn12 mt en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp12 mpt enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Both outputs low in power-down. Pulling bo high instead would feed a path
* from vdd through pair b, the shared bias node and pair a into the ao pull-down
* (79 uA at ff hot).
xn6 ao enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn17 bo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first buffer stage
xn7 o1 ao vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the pair output
xp7 o1 ao vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn13 q1 bo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp13 q1 bo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The cross-coupled pair makes o1 and q1 switch together, halfway between the
* slow and the fast edge of the pairs. This holds the duty cycle at the tree
* leaves between 50% and 52% at all four corners, where one pair alone gave 45%
* at ss cold. Its pull-downs are switched off in power-down, when o1 and q1
* are both high.
xn14 q1 o1 kq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, it only aligns the crossings
xn18 kq en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp14 q1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn15 o1 q1 ko vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn19 ko en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp15 o1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver, and a dummy that gives q1 the same load as o1
xn8 out o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out about 3 into the tree
xp8 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn16 qo q1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp16 qo q1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy output load, the tree input and its wire, estimate
cqo qo vss 13f
.ends

.subckt rx lo_p lo_n en out vdd vss
xcore lo_p lo_n en out bias bias vdd vss rx_core
.ends
