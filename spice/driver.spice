* final class-D inverters of the core

.subckt driver g out vddpa vss
* 15.5 mA saturated at ss 85 C, 1.62 V
xn out g vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=6.96 pd=54.96 ps=54.96
* L = 0.18 for power-down leakage. Half the first cut's width, so about twice the NMOS on-resistance
* at tt (34 ohm); the gate charge saved is worth more than the conduction loss.
xp out g vddpa vddpa sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=24 ad=17.4 as=17.4 pd=126.96 ps=126.96
.ends driver

.subckt driver_half g out vddpa vss
* half of a unary driver, same finger width
xn out g vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xp out g vddpa vddpa sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48

* gate-only copy of the missing half
* The pre-driver then sees the same load as in a unary cell, so the LSB and dummy edges line up with the unary ones.
xnload vss g vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xpload vddpa g vddpa vddpa sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48
.ends driver_half
