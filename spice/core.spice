* core: 20 final inverters and the capacitor array
.include driver.spice
.include array.spice

.subckt core g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa vss
* unary finals
xd0 g0 p0 vddpa vss driver
xd1 g1 p1 vddpa vss driver
xd2 g2 p2 vddpa vss driver
xd3 g3 p3 vddpa vss driver
xd4 g4 p4 vddpa vss driver
xd5 g5 p5 vddpa vss driver
xd6 g6 p6 vddpa vss driver
xd7 g7 p7 vddpa vss driver
xd8 g8 p8 vddpa vss driver
xd9 g9 p9 vddpa vss driver
xd10 g10 p10 vddpa vss driver
xd11 g11 p11 vddpa vss driver
xd12 g12 p12 vddpa vss driver
xd13 g13 p13 vddpa vss driver
xd14 g14 p14 vddpa vss driver

* LSB finals b0 to b3, then the dummy that holds the termination at vss
* b0 to b2 drive series nodes that follow their plates less than rf does, so a half final left their
* edges 4 to 16 ps behind the unary plates at code 255, against 2 to 9 ps with full finals. b3 sits on rf like a
* unary unit and keeps a half final.
xd15 g15 p15 vddpa vss driver
xd16 g16 p16 vddpa vss driver
xd17 g17 p17 vddpa vss driver
xd18 g18 p18 vddpa vss driver_half
xd19 g19 p19 vddpa vss driver_half

xarray rf p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 vss array
.ends core
