* ampm: receiver, tree, cells, core and network, stepped through 16 codes from 16 to 255
* Codes round(16 + 239 k / 15) in order, 6 carrier periods each (4 settling, 2 measured).
* Every data line rises once in that order, so each is one PWL edge; benches/ampm_post.py and the agree
* bench hold the same timing.
.include ../spice/sarcap.spice
.include network.spice

.param fc=915meg tstart={20/fc} tseg={6/fc} tedge=100p

* supplies
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vbench vbuf 0 {vdd}

* LO: 250 mV a side from 50 ohm
vlop srcp 0 sin(0 0.25 {fc} 0 0 0)
vlon srcn 0 sin(0 0.25 {fc} 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* receiver enabled at 1 ns
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})
xben en_src 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2

* data lines through kit inverters, each rising at the start of its first code

vu0 u0_src 0 pwl(0 {vdd} {tstart+0*tseg} {vdd} {tstart+0*tseg+tedge} 0)
xbu0 u0_src 0 0 vbuf vbuf u0 sky130_fd_sc_hd__inv_1
vu1 u1_src 0 pwl(0 {vdd} {tstart+1*tseg} {vdd} {tstart+1*tseg+tedge} 0)
xbu1 u1_src 0 0 vbuf vbuf u1 sky130_fd_sc_hd__inv_1
vu2 u2_src 0 pwl(0 {vdd} {tstart+2*tseg} {vdd} {tstart+2*tseg+tedge} 0)
xbu2 u2_src 0 0 vbuf vbuf u2 sky130_fd_sc_hd__inv_1
vu3 u3_src 0 pwl(0 {vdd} {tstart+3*tseg} {vdd} {tstart+3*tseg+tedge} 0)
xbu3 u3_src 0 0 vbuf vbuf u3 sky130_fd_sc_hd__inv_1
vu4 u4_src 0 pwl(0 {vdd} {tstart+4*tseg} {vdd} {tstart+4*tseg+tedge} 0)
xbu4 u4_src 0 0 vbuf vbuf u4 sky130_fd_sc_hd__inv_1
vu5 u5_src 0 pwl(0 {vdd} {tstart+5*tseg} {vdd} {tstart+5*tseg+tedge} 0)
xbu5 u5_src 0 0 vbuf vbuf u5 sky130_fd_sc_hd__inv_1
vu6 u6_src 0 pwl(0 {vdd} {tstart+6*tseg} {vdd} {tstart+6*tseg+tedge} 0)
xbu6 u6_src 0 0 vbuf vbuf u6 sky130_fd_sc_hd__inv_1
vu7 u7_src 0 pwl(0 {vdd} {tstart+7*tseg} {vdd} {tstart+7*tseg+tedge} 0)
xbu7 u7_src 0 0 vbuf vbuf u7 sky130_fd_sc_hd__inv_1
vu8 u8_src 0 pwl(0 {vdd} {tstart+9*tseg} {vdd} {tstart+9*tseg+tedge} 0)
xbu8 u8_src 0 0 vbuf vbuf u8 sky130_fd_sc_hd__inv_1
vu9 u9_src 0 pwl(0 {vdd} {tstart+10*tseg} {vdd} {tstart+10*tseg+tedge} 0)
xbu9 u9_src 0 0 vbuf vbuf u9 sky130_fd_sc_hd__inv_1
vu10 u10_src 0 pwl(0 {vdd} {tstart+11*tseg} {vdd} {tstart+11*tseg+tedge} 0)
xbu10 u10_src 0 0 vbuf vbuf u10 sky130_fd_sc_hd__inv_1
vu11 u11_src 0 pwl(0 {vdd} {tstart+12*tseg} {vdd} {tstart+12*tseg+tedge} 0)
xbu11 u11_src 0 0 vbuf vbuf u11 sky130_fd_sc_hd__inv_1
vu12 u12_src 0 pwl(0 {vdd} {tstart+13*tseg} {vdd} {tstart+13*tseg+tedge} 0)
xbu12 u12_src 0 0 vbuf vbuf u12 sky130_fd_sc_hd__inv_1
vu13 u13_src 0 pwl(0 {vdd} {tstart+14*tseg} {vdd} {tstart+14*tseg+tedge} 0)
xbu13 u13_src 0 0 vbuf vbuf u13 sky130_fd_sc_hd__inv_1
vu14 u14_src 0 pwl(0 {vdd} {tstart+15*tseg} {vdd} {tstart+15*tseg+tedge} 0)
xbu14 u14_src 0 0 vbuf vbuf u14 sky130_fd_sc_hd__inv_1
vb0 b0_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb0 b0_src 0 0 vbuf vbuf b0 sky130_fd_sc_hd__inv_1
vb1 b1_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb1 b1_src 0 0 vbuf vbuf b1 sky130_fd_sc_hd__inv_1
vb2 b2_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb2 b2_src 0 0 vbuf vbuf b2 sky130_fd_sc_hd__inv_1
vb3 b3_src 0 pwl(0 {vdd} {tstart+8*tseg} {vdd} {tstart+8*tseg+tedge} 0)
xbb3 b3_src 0 0 vbuf vbuf b3 sky130_fd_sc_hd__inv_1

* receiver, tree, cells and core
xpa lo_p lo_n en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 dt dc rf vddpa vdd 0 pa
* divider taps loaded as by the divider's first latch pair (estimate)
cdt dt 0 6f
cdc dc 0 6f

* network and load
xnet rf load 0 network
rload load 0 50

* A 15 ps maximum step read AM-PM 0.02 to 0.12 degree higher, the duty within 0.03 point and pout at
* most 0.007 dB lower than 10 ps at the four corners (tt and ss_cold on a scratch variant of the trunk
* loads, design notes, Bench run times), in about three quarters of the time; 5 ps read the same as
* 10 ps within 0.012 degree at tt, and 20 ps 0.48 degree higher.
.tran 2p {tstart+16*tseg} 0 15p
.control
save v(load) v(srcp) v(srcn) v(vddpa) v(xpa.xcore.p0) v(xpa.xcore.p15) v(xpa.xcore.p18)
run
write ampm.raw v(load) v(srcp) v(srcn) v(vddpa) v(xpa.xcore.p0) v(xpa.xcore.p15) v(xpa.xcore.p18)
.endc

