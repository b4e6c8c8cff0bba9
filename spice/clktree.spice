* Clock tree

.subckt clktree_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clktree_pass a y vdd vss wn=1 wp=2
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Code-switched trunk load: a transmission gate onto a MIM to vss, closed while the line is high.
* An NMOS alone would charge the MIM only to vdd - Vt, below the trunk's mid-swing at ss cold, so the
* falling edge would see no load there.
.subckt clktree_load node line vdd vss side=2
xi lineb line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip lineb line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn node line held vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp node lineb held vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc held vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
.ends

.subckt clktree in l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 dt dc x3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b2 b3 vdd vss side=2.6 side3=1.4 side2=1

* wire from the receiver, estimate
cin in vss 5f

* trunk, fan-out 3 to 4 a stage
x1 in x1 vdd vss clktree_inv wn=2 wp=4
x2 x1 x2 vdd vss clktree_inv wn=8 wp=16
x3 x2 x3 vdd vss clktree_inv wn=30 wp=82  $ 20 leaves, the trunk wire, the phase loads, the retime bank and the cells' latches
* trunk wire to the leaf row, estimate
cx3 x3 vss 30f

* phase compensation on x3
* One load a thermometer line and a half and a quarter of one on b3 and b2, so the shared edge is
* delayed as cells turn on and cancels the finals' edge, which is late while few cells switch. The
* MIM follows the array's capacitance corner and x3 drives it as the finals drive the array, so the
* correction tracks process, supply and temperature. At tt a 2 um square gives a flat phase, and 2.6 um
* splits the error left at ss cold and ff hot about evenly.
* The b3 and b2 MIMs are smaller than a half and a quarter of the unary one, because the gate's own
* capacitance does not shrink with them.
xc0 x3 u0 vdd vss clktree_load side={side}
xc1 x3 u1 vdd vss clktree_load side={side}
xc2 x3 u2 vdd vss clktree_load side={side}
xc3 x3 u3 vdd vss clktree_load side={side}
xc4 x3 u4 vdd vss clktree_load side={side}
xc5 x3 u5 vdd vss clktree_load side={side}
xc6 x3 u6 vdd vss clktree_load side={side}
xc7 x3 u7 vdd vss clktree_load side={side}
xc8 x3 u8 vdd vss clktree_load side={side}
xc9 x3 u9 vdd vss clktree_load side={side}
xc10 x3 u10 vdd vss clktree_load side={side}
xc11 x3 u11 vdd vss clktree_load side={side}
xc12 x3 u12 vdd vss clktree_load side={side}
xc13 x3 u13 vdd vss clktree_load side={side}
xc14 x3 u14 vdd vss clktree_load side={side}
xcb3 x3 b3 vdd vss clktree_load side={side3}
xcb2 x3 b2 vdd vss clktree_load side={side2}

* leaf drivers
* Leaves are three times the size that speed asks for. At wn=1 the mismatch of
* the leaf inverters alone spread the falling edges by 9 to 11 ps at ss cold
* (two seeds), at wn=3 by 2.8 to 3.3 ps.
* x3 and the leaves carry wider PMOS than the rest of the tree, since their rising edges set the
* duty cycle's spread between ss cold and ss hot.
xl0 x3 l0 vdd vss clktree_inv wn=3 wp=8
xl1 x3 l1 vdd vss clktree_inv wn=3 wp=8
xl2 x3 l2 vdd vss clktree_inv wn=3 wp=8
xl3 x3 l3 vdd vss clktree_inv wn=3 wp=8
xl4 x3 l4 vdd vss clktree_inv wn=3 wp=8
xl5 x3 l5 vdd vss clktree_inv wn=3 wp=8
xl6 x3 l6 vdd vss clktree_inv wn=3 wp=8
xl7 x3 l7 vdd vss clktree_inv wn=3 wp=8
xl8 x3 l8 vdd vss clktree_inv wn=3 wp=8
xl9 x3 l9 vdd vss clktree_inv wn=3 wp=8
xl10 x3 l10 vdd vss clktree_inv wn=3 wp=8
xl11 x3 l11 vdd vss clktree_inv wn=3 wp=8
xl12 x3 l12 vdd vss clktree_inv wn=3 wp=8
xl13 x3 l13 vdd vss clktree_inv wn=3 wp=8
xl14 x3 l14 vdd vss clktree_inv wn=3 wp=8
xl15 x3 l15 vdd vss clktree_inv wn=3 wp=8
xl16 x3 l16 vdd vss clktree_inv wn=3 wp=8
xl17 x3 l17 vdd vss clktree_inv wn=3 wp=8
xl18 x3 l18 vdd vss clktree_inv wn=3 wp=8
xl19 x3 l19 vdd vss clktree_inv wn=3 wp=8

* leaf wires to the cells, estimate
cl0 l0 vss 5f
cl1 l1 vss 5f
cl2 l2 vss 5f
cl3 l3 vss 5f
cl4 l4 vss 5f
cl5 l5 vss 5f
cl6 l6 vss 5f
cl7 l7 vss 5f
cl8 l8 vss 5f
cl9 l9 vss 5f
cl10 l10 vss 5f
cl11 l11 vss 5f
cl12 l12 vss 5f
cl13 l13 vss 5f
cl14 l14 vss 5f
cl15 l15 vss 5f
cl16 l16 vss 5f
cl17 l17 vss 5f
cl18 l18 vss 5f
cl19 l19 vss 5f

* divider taps
* The complement path swaps an inverter for an always-on pass gate of about the
* same delay, and a weak cross-coupled pair pulls the last few ps of skew out.
xta x2 ta vdd vss clktree_inv wn=1 wp=2
xtb ta dt vdd vss clktree_inv wn=1 wp=2  $ leaf size, the pass gates of the divider are a light load
xca x2 ca vdd vss clktree_pass wn=1 wp=2
xcb ca dc vdd vss clktree_inv wn=1 wp=2
xkt dt dc vdd vss clktree_inv wn=0.42 wp=0.42  $ weak, a stronger pair moved the crossings apart by 30 ps
xkc dc dt vdd vss clktree_inv wn=0.42 wp=0.42
.ends
