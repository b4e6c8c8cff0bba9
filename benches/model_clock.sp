* model_clock: receiver, tree, one switching unary cell and the core, trunk-load lines stepped from low to high
* python/sarcap/blocks.py sets fc, step_cycles and stop_cycles, includes the models and cells, and reads model_clock.raw.
* Cell 0's data line is held high and every other cell's is low, so only p0 switches. The tree's trunk-load lines
* are separate ports here and rise together at step_cycles, which moves every leaf edge by the full-code trunk delay.
.include network.spice

.param tstep={step_cycles/fc} tstop={stop_cycles/fc} tedge=100p

* supplies
vvdd vdd 0 {vdd}
* cell 0 on a supply of its own, so that its power can be told from the clock path's
vvddc vddc 0 {vdd}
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

* cell 0's data line, high throughout
xbd0 vbuf 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
cw_d0 d0 0 12f

* trunk-load lines, all rising at tstep
vline line_src 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
xblu0 line_src 0 0 vbuf vbuf line_u0 sky130_fd_sc_hd__buf_2
xblu1 line_src 0 0 vbuf vbuf line_u1 sky130_fd_sc_hd__buf_2
xblu2 line_src 0 0 vbuf vbuf line_u2 sky130_fd_sc_hd__buf_2
xblu3 line_src 0 0 vbuf vbuf line_u3 sky130_fd_sc_hd__buf_2
xblu4 line_src 0 0 vbuf vbuf line_u4 sky130_fd_sc_hd__buf_2
xblu5 line_src 0 0 vbuf vbuf line_u5 sky130_fd_sc_hd__buf_2
xblu6 line_src 0 0 vbuf vbuf line_u6 sky130_fd_sc_hd__buf_2
xblu7 line_src 0 0 vbuf vbuf line_u7 sky130_fd_sc_hd__buf_2
xblu8 line_src 0 0 vbuf vbuf line_u8 sky130_fd_sc_hd__buf_2
xblu9 line_src 0 0 vbuf vbuf line_u9 sky130_fd_sc_hd__buf_2
xblu10 line_src 0 0 vbuf vbuf line_u10 sky130_fd_sc_hd__buf_2
xblu11 line_src 0 0 vbuf vbuf line_u11 sky130_fd_sc_hd__buf_2
xblu12 line_src 0 0 vbuf vbuf line_u12 sky130_fd_sc_hd__buf_2
xblu13 line_src 0 0 vbuf vbuf line_u13 sky130_fd_sc_hd__buf_2
xblu14 line_src 0 0 vbuf vbuf line_u14 sky130_fd_sc_hd__buf_2
xblb2 line_src 0 0 vbuf vbuf line_b2 sky130_fd_sc_hd__buf_2
xblb3 line_src 0 0 vbuf vbuf line_b3 sky130_fd_sc_hd__buf_2

* clock path
xrx lo_p lo_n en ck vdd 0 rx
xtree ck l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 dt dc x3 line_u0 line_u1 line_u2 line_u3 line_u4 line_u5 line_u6 line_u7 line_u8 line_u9 line_u10 line_u11 line_u12 line_u13 line_u14 line_b2 line_b3 vdd 0 clktree
* divider taps loaded as by the divider's first latch pair (estimate)
cdt dt 0 6f
cdc dc 0 6f

* cells: cell 0 switching, the rest held off
xcell0 l0 x3 d0 g0 vddc 0 cell
xcell1 l1 x3 0 g1 vdd 0 cell
xcell2 l2 x3 0 g2 vdd 0 cell
xcell3 l3 x3 0 g3 vdd 0 cell
xcell4 l4 x3 0 g4 vdd 0 cell
xcell5 l5 x3 0 g5 vdd 0 cell
xcell6 l6 x3 0 g6 vdd 0 cell
xcell7 l7 x3 0 g7 vdd 0 cell
xcell8 l8 x3 0 g8 vdd 0 cell
xcell9 l9 x3 0 g9 vdd 0 cell
xcell10 l10 x3 0 g10 vdd 0 cell
xcell11 l11 x3 0 g11 vdd 0 cell
xcell12 l12 x3 0 g12 vdd 0 cell
xcell13 l13 x3 0 g13 vdd 0 cell
xcell14 l14 x3 0 g14 vdd 0 cell
xcell15 l15 x3 0 g15 vdd 0 cell
xcell16 l16 x3 0 g16 vdd 0 cell
xcell17 l17 x3 0 g17 vdd 0 cell
xcell18 l18 x3 0 g18 vdd 0 cell
xcell19 l19 x3 0 g19 vdd 0 cell

* finals, array, network and load
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa 0 core
xnet rf load 0 network
rload load 0 50

.tran 2p {tstop} 0 10p
.control
save v(l0) v(g0) v(xcore.p0) i(vvdd) i(vvddc)
run
write model_clock.raw v(l0) v(g0) v(xcore.p0) i(vvdd) i(vvddc)
.endc
