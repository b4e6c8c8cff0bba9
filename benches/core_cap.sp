* core_cap: top-plate capacitance of the core with every final holding its plate at vddpa
* Gates at vss, so every bottom plate sits on vddpa through its PMOS; the reading at fc is the
* capacitance that the series inductor resonates.
.param fc=915meg

vvddpa vddpa 0 {vdd}
vrf rf 0 dc 0 ac 1

xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rf vddpa 0 core

.control
ac lin 1 915meg 915meg
let top_plate_pf = -imag(i(vrf)) / (2 * 3.141592653589793 * 915e6) * 1e12
print top_plate_pf
.endc
.end
