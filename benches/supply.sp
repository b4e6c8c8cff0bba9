* supply: ampm's stepped transient behind a package model of vdd, vddpa and vss, with the macro's decoupling
* ampm's 16 codes stepped upward from code zero, at the longer steps of tstart and tseg below;
* benches/supply_post.py measures with ampm's post code at these times.
.include ../spice/sarcap.spice
.include network.spice

.param fc=915meg tstart={37/fc} tseg={8/fc} tedge=100p

* board supplies
vvdd vdd_board 0 {vdd}
vvddpa vddpa_board 0 {vdd}

* package: one bond wire of 1 nH and 0.1 ohm on each supply and on ground
lvdd vdd_board vdd_wire 1n
rvdd vdd_wire vdd 0.1
lvddpa vddpa_board vddpa_wire 1n
rvddpa vddpa_wire vddpa 0.1
lvss 0 vss_wire 1n
rvss vss_wire vss 0.1

* the macro's decoupling, inside the package
xdecap vdd vddpa vss decap

* LO: 250 mV a side from 50 ohm
vlop srcp 0 sin(0 0.25 {fc} 0 0 0)
vlon srcn 0 sin(0 0.25 {fc} 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* receiver enabled at 1 ns
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xben en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* data lines through kit inverters on the macro's rails, as from the control block, each rising at the
* start of its first code

vu0 u0_src 0 pwl(0 {vdd} {tstart+0*tseg} {vdd} {tstart+0*tseg+tedge} 0)
xbu0 u0_src vss vss vdd vdd u0 sky130_fd_sc_hd__inv_1
vu1 u1_src 0 pwl(0 {vdd} {tstart+1*tseg} {vdd} {tstart+1*tseg+tedge} 0)
xbu1 u1_src vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
vu2 u2_src 0 pwl(0 {vdd} {tstart+2*tseg} {vdd} {tstart+2*tseg+tedge} 0)
xbu2 u2_src vss vss vdd vdd u2 sky130_fd_sc_hd__inv_1
vu3 u3_src 0 pwl(0 {vdd} {tstart+3*tseg} {vdd} {tstart+3*tseg+tedge} 0)
xbu3 u3_src vss vss vdd vdd u3 sky130_fd_sc_hd__inv_1
vu4 u4_src 0 pwl(0 {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+tedge} 0)
xbu4 u4_src vss vss vdd vdd u4 sky130_fd_sc_hd__inv_1
vu5 u5_src 0 pwl(0 {vdd} {tstart+5*tseg} {vdd} {tstart+5*tseg+tedge} 0)
xbu5 u5_src vss vss vdd vdd u5 sky130_fd_sc_hd__inv_1
vu6 u6_src 0 pwl(0 {vdd} {tstart+6*tseg} {vdd} {tstart+6*tseg+tedge} 0)
xbu6 u6_src vss vss vdd vdd u6 sky130_fd_sc_hd__inv_1
vu7 u7_src 0 pwl(0 {vdd} {tstart+7*tseg} {vdd} {tstart+7*tseg+tedge} 0)
xbu7 u7_src vss vss vdd vdd u7 sky130_fd_sc_hd__inv_1
vu8 u8_src 0 pwl(0 {vdd} {tstart+9*tseg} {vdd} {tstart+9*tseg+tedge} 0)
xbu8 u8_src vss vss vdd vdd u8 sky130_fd_sc_hd__inv_1
vu9 u9_src 0 pwl(0 {vdd} {tstart+10*tseg} {vdd} {tstart+10*tseg+tedge} 0)
xbu9 u9_src vss vss vdd vdd u9 sky130_fd_sc_hd__inv_1
vu10 u10_src 0 pwl(0 {vdd} {tstart+11*tseg} {vdd} {tstart+11*tseg+tedge} 0)
xbu10 u10_src vss vss vdd vdd u10 sky130_fd_sc_hd__inv_1
vu11 u11_src 0 pwl(0 {vdd} {tstart+12*tseg} {vdd} {tstart+12*tseg+tedge} 0)
xbu11 u11_src vss vss vdd vdd u11 sky130_fd_sc_hd__inv_1
vu12 u12_src 0 pwl(0 {vdd} {tstart+13*tseg} {vdd} {tstart+13*tseg+tedge} 0)
xbu12 u12_src vss vss vdd vdd u12 sky130_fd_sc_hd__inv_1
vu13 u13_src 0 pwl(0 {vdd} {tstart+14*tseg} {vdd} {tstart+14*tseg+tedge} 0)
xbu13 u13_src vss vss vdd vdd u13 sky130_fd_sc_hd__inv_1
vu14 u14_src 0 pwl(0 {vdd} {tstart+15*tseg} {vdd} {tstart+15*tseg+tedge} 0)
xbu14 u14_src vss vss vdd vdd u14 sky130_fd_sc_hd__inv_1
vb0 b0_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb0 b0_src vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
vb1 b1_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb1 b1_src vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
vb2 b2_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb2 b2_src vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
vb3 b3_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb3 b3_src vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1

* receiver, tree, cells and core
xpa lo_p lo_n en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 dt dc rf vddpa vdd vss pa
* divider taps loaded as by the divider's first latch pair (estimate)
cdt dt vss 6f
cdc dc vss 6f

* network and load on the board
xnet rf load 0 network
rload load 0 50

* 15 ps maximum step, as ampm: at ss_cold it read 1.072 degrees and 10.469 dBm against 1.036 and
* 10.475 at 10 ps, in three quarters of the time.
.tran 2p {tstart+16*tseg} 0 15p
.control
save v(load) v(srcp) v(srcn) v(vddpa) v(vdd) v(vss) v(xpa.xcore.p0) v(xpa.xcore.p15) v(xpa.xcore.p18)
run
write supply.raw v(load) v(srcp) v(srcn) v(vddpa) v(vdd) v(vss) v(xpa.xcore.p0) v(xpa.xcore.p15) v(xpa.xcore.p18)
.endc

