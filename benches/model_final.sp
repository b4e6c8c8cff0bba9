* model_final: one unary final of the extracted core at DC, for the model's on-resistance and saturation current
* The final's plate is internal to the core, so we force it through its hierarchical net name (xon_n.p0),
* which ngspice joins to the core's own p0 after flattening. Four copies of the core, one for each bias,
* let a single operating point carry all four figures. The other finals' gates are tied to vss.

* supplies
vvddpa vddpa 0 {vdd}

* NMOS on-resistance: gate at vdd, plate 50 mV above vss
vg_on_n g_on_n 0 {vdd}
vp_on_n xon_n.p0 0 0.05
xon_n g_on_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rf_on_n vddpa 0 core
* The network's inductors take rf to the load at DC, so 50 ohm stands in for them on each copy.
rrf_on_n rf_on_n 0 50

* PMOS on-resistance: gate at vss, plate 50 mV below vddpa
vg_on_p g_on_p 0 0
vp_on_p xon_p.p0 0 {vdd-0.05}
xon_p g_on_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rf_on_p vddpa 0 core
rrf_on_p rf_on_p 0 50

* NMOS saturation current: gate at vdd, plate at vdd/2
vg_sat_n g_sat_n 0 {vdd}
vp_sat_n xsat_n.p0 0 {vdd/2}
xsat_n g_sat_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rf_sat_n vddpa 0 core
rrf_sat_n rf_sat_n 0 50

* PMOS saturation current: gate at vss, plate at vdd/2
vg_sat_p g_sat_p 0 0
vp_sat_p xsat_p.p0 0 {vdd/2}
xsat_p g_sat_p 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rf_sat_p vddpa 0 core
rrf_sat_p rf_sat_p 0 50

* Plate node capacitance at fc: NMOS on, plate at vdd/2, rf straight to vss, so the unit's MIMs,
* the plate's wiring and the final's junctions and overlaps are all seen to AC ground
vg_node g_node 0 {vdd}
vp_node xnode.p0 0 dc {vdd/2} ac 1
xnode g_node 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddpa 0 core

.control
op
write model_final.raw v(vddpa) v(xon_n.p0) v(xon_p.p0) v(xsat_n.p0) v(xsat_p.p0) i(vp_on_n) i(vp_on_p) i(vp_sat_n) i(vp_sat_p)
ac lin 1 915meg 915meg
write model_node.raw i(vp_node)
.endc
