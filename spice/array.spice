* capacitor array: 15 unary cells and the C-2C segment, all in Cu/2 units

.subckt array rf p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vss
* unit 7.75 um square, 125 fF at the nominal MIM corner, so Cu = 250 fF and 4.0 pF at the top plate
* A lone cell at code 16 then lags code 255 by 25 ps at ss_hot, against 36 ps with Cu = 400 fF.
.param unit=7.75

* unary cells, two units each, top plate first
xu0a rf p0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu0b rf p0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu1a rf p1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu1b rf p1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu2a rf p2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu2b rf p2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3a rf p3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu3b rf p3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4a rf p4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu4b rf p4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5a rf p5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu5b rf p5 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu6a rf p6 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu6b rf p6 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu7a rf p7 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu7b rf p7 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu8a rf p8 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu8b rf p8 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu9a rf p9 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu9b rf p9 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu10a rf p10 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu10b rf p10 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu11a rf p11 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu11b rf p11 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu12a rf p12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu12b rf p12 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu13a rf p13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu13b rf p13 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu14a rf p14 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xu14b rf p14 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* C-2C segment: b3 on rf, b2 to b0 on the series nodes n2 to n0
xb3 rf p18 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xb2 n2 p17 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xb1 n1 p16 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xb0 n0 p15 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xterm n0 p19 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* series capacitors, bottom plate on the node nearer rf
* The bottom plate of rf-n2 then loads rf, where it costs nothing, and n0 carries no bottom plate at all.
xsn2a n2 rf sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xsn2b n2 rf sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xsn1a n1 n2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xsn1b n1 n2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xsn0a n0 n1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xsn0b n0 n1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

* trims across the series capacitors, bottom plate on the node nearer rf
* xtrim0 and xtrim1 from ladder.size_trims on the extracted core. xtrim2 is below its 3.35 um there,
* because xb3 couples more to rf than a unary unit. At 2.68 um it centres the boundary DNL at tt.
xtrim0 n0 n1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xtrim1 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xtrim2 n2 rf sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68

* DC path for the series nodes, about 100 kohm at tt
* Poly on field oxide, because the series nodes swing below vss and a junction there would clamp them.
* The model puts half of its own capacitance on each end, 1.8 fF here against 5.3 fF at 305 um.
* At 915 MHz the nodes' reactance is about 350 ohm, so any resistor above a few tens of kohm will do.
* The lower bound comes from the dnl testbench, which reads static steps while the nodes drain
* through these resistors. The nodes decay with 25 to 40 ns at ss_cold, so the drift stays linear over the
* 2 ns around a step that the testbench fits.
xr2 n2 vss vss sky130_fd_pr__res_high_po_0p35 l=100
xr1 n1 vss vss sky130_fd_pr__res_high_po_0p35 l=100
xr0 n0 vss vss sky130_fd_pr__res_high_po_0p35 l=100

.ends array
