* tx: whole circuit with its control block and the output network, wake-up and full-code power
.include ../spice/sarcap.spice
.include network.spice

* The run ends 106 ns after en and its last 8 periods (two sclk periods) are measured, so a wake-up
* later than about 97 ns settles inside the measured window and tx_post fails the run rather than
* pass it. The slowest corner wakes in 91 ns. Ending at 140 ns gave the same figures at tt within
* 0.01%, and the last 8 periods the same as the 16 measured before within 0.03%.
.param fc=915meg tstop={125n-8/fc}

* supplies at the pins, each measured
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
* the stimulus buffers have their own supply, outside the figures
vbench vbuf 0 {vdd}

* LO: 250 mV a side from 50 ohm
vlop srcp 0 sin(0 0.25 {fc} 0 0 0)
vlon srcn 0 sin(0 0.25 {fc} 0 0 180)
rlop srcp lo_p 50
rlon srcn lo_n 50

* control lines through kit buffers: rst_n released at 5 ns, en at 10 ns
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
xbrst rst_src 0 0 vbuf vbuf rst_n sky130_fd_sc_hd__buf_2
xben en_src 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2

* code 255 held from the start, a DC level that needs no buffer
vcode code 0 {vdd}

* the macro
xdut lo_p lo_n en rst_n code code code code code code code code sclk ready rf vddpa vdd 0 sarcap
* estimated: the baseband's sclk and ready inputs with their wires
csclk sclk 0 20f
cready ready 0 10f

* off-core network and load
xnet rf load 0 network
rload load 0 50

.tran 2p {tstop} 0 20p
.control
save v(load) v(srcp) v(srcn) v(en) v(ready) v(vdd) v(vddpa) i(vvdd) i(vvddpa)
run
write tx.raw v(load) v(srcp) v(srcn) v(en) v(ready) v(vdd) v(vddpa) i(vvdd) i(vvddpa)
.endc

