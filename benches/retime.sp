* retime: receiver, tree, retime bank, cells, core and network, with u0 and b0 toggled around the trunk edge
* benches/retime.py adds the u0 and b0 sources and tstop, and reads retime.raw.
.include ../spice/sarcap.spice
.include network.spice

.param fc=915meg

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

* u0 and b0 through kit buffers; the other lines are held low
xbu0 u0_src 0 0 vbuf vbuf u0 sky130_fd_sc_hd__buf_2
xbb0 b0_src 0 0 vbuf vbuf b0 sky130_fd_sc_hd__buf_2

* receiver, tree, retime bank, cells and core
xpa lo_p lo_n en u0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 b0 0 0 0 dt dc rf vddpa vdd 0 pa
* divider taps loaded as by the divider's first latch pair (estimate)
cdt dt 0 6f
cdc dc 0 6f

* network and load
xnet rf load 0 network
rload load 0 50

* A 15 ps maximum step read the shortest pulse 0.06 point lower at ss_cold and 0.26 lower at ff_hot
* than 10 ps, in about three quarters of the time.
.tran 2p {tstop} 0 15p
.control
save v(xpa.x3) v(u0) v(b0) v(xpa.xcore.p0) v(xpa.xcore.p15) v(vdd)
run
write retime.raw v(xpa.x3) v(u0) v(b0) v(xpa.xcore.p0) v(xpa.xcore.p15) v(vdd)
.endc
