* dnl: top-plate steps from code 0 at the unary boundaries and of each LSB bit alone, clocked

* supplies at the pins; the stimulus cells have their own supply
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vbench vbuf 0 {vdd}

* clock to every cell from a 50-ohm source, and x3 as its complement from a kit inverter
* Low for 1.05 ns, while the latches load a code and every plate sits at vss, then high for 1.05 ns to
* apply it, so each read is a step from code 0 on the top plate's kept charge. First rise at 3 ns.
* A kit inverter of 16 fingers took 0.4 ns to raise the 0.55 pF of clock input at ss_cold, and the
* run grew by as much a code.
vclk clk_src 0 pulse(0 {vdd} 3.0n 50p 50p 1.0n 2.1n)
rclk clk_src clk 50
xix3 clk 0 0 vbuf vbuf x3 sky130_fd_sc_hd__inv_1

* top-plate reset, released at 1.5 ns
vrst rst_src 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xbrst rst_src 0 0 vbuf vbuf rst sky130_fd_sc_hd__buf_2

* reset switch, small to keep its junction and leakage off rf
xsw rf rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data lines through kit inverters from inverted sources, changed 0.25 ns after each clock fall
* Codes in order: 1, 2, 4, 8, 255, then 16k-1 and 16k for k from 1 to 15. The dummy's line is held low.
vu0 u0_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 14.80n {vdd} 14.85n 0)
xiu0 u0_src 0 0 vbuf vbuf d_u0 sky130_fd_sc_hd__inv_1
vu1 u1_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 19.00n {vdd} 19.05n 0)
xiu1 u1_src 0 0 vbuf vbuf d_u1 sky130_fd_sc_hd__inv_1
vu2 u2_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 23.20n {vdd} 23.25n 0)
xiu2 u2_src 0 0 vbuf vbuf d_u2 sky130_fd_sc_hd__inv_1
vu3 u3_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 27.40n {vdd} 27.45n 0)
xiu3 u3_src 0 0 vbuf vbuf d_u3 sky130_fd_sc_hd__inv_1
vu4 u4_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 31.60n {vdd} 31.65n 0)
xiu4 u4_src 0 0 vbuf vbuf d_u4 sky130_fd_sc_hd__inv_1
vu5 u5_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 35.80n {vdd} 35.85n 0)
xiu5 u5_src 0 0 vbuf vbuf d_u5 sky130_fd_sc_hd__inv_1
vu6 u6_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 40.00n {vdd} 40.05n 0)
xiu6 u6_src 0 0 vbuf vbuf d_u6 sky130_fd_sc_hd__inv_1
vu7 u7_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 44.20n {vdd} 44.25n 0)
xiu7 u7_src 0 0 vbuf vbuf d_u7 sky130_fd_sc_hd__inv_1
vu8 u8_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 48.40n {vdd} 48.45n 0)
xiu8 u8_src 0 0 vbuf vbuf d_u8 sky130_fd_sc_hd__inv_1
vu9 u9_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 52.60n {vdd} 52.65n 0)
xiu9 u9_src 0 0 vbuf vbuf d_u9 sky130_fd_sc_hd__inv_1
vu10 u10_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 56.80n {vdd} 56.85n 0)
xiu10 u10_src 0 0 vbuf vbuf d_u10 sky130_fd_sc_hd__inv_1
vu11 u11_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 61.00n {vdd} 61.05n 0)
xiu11 u11_src 0 0 vbuf vbuf d_u11 sky130_fd_sc_hd__inv_1
vu12 u12_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 65.20n {vdd} 65.25n 0)
xiu12 u12_src 0 0 vbuf vbuf d_u12 sky130_fd_sc_hd__inv_1
vu13 u13_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 69.40n {vdd} 69.45n 0)
xiu13 u13_src 0 0 vbuf vbuf d_u13 sky130_fd_sc_hd__inv_1
vu14 u14_src 0 pwl(0 {vdd} 10.60n {vdd} 10.65n 0 12.70n 0 12.75n {vdd} 73.60n {vdd} 73.65n 0)
xiu14 u14_src 0 0 vbuf vbuf d_u14 sky130_fd_sc_hd__inv_1
vb0 b0_src 0 pwl(0 {vdd} 1.70n {vdd} 1.75n 0 4.30n 0 4.35n {vdd} 10.60n {vdd} 10.65n 0 14.80n 0 14.85n {vdd} 16.90n {vdd} 16.95n 0
+ 19.00n 0 19.05n {vdd} 21.10n {vdd} 21.15n 0 23.20n 0 23.25n {vdd} 25.30n {vdd} 25.35n 0 27.40n 0 27.45n {vdd} 29.50n {vdd} 29.55n 0
+ 31.60n 0 31.65n {vdd} 33.70n {vdd} 33.75n 0 35.80n 0 35.85n {vdd} 37.90n {vdd} 37.95n 0 40.00n 0 40.05n {vdd} 42.10n {vdd} 42.15n 0
+ 44.20n 0 44.25n {vdd} 46.30n {vdd} 46.35n 0 48.40n 0 48.45n {vdd} 50.50n {vdd} 50.55n 0 52.60n 0 52.65n {vdd} 54.70n {vdd} 54.75n 0
+ 56.80n 0 56.85n {vdd} 58.90n {vdd} 58.95n 0 61.00n 0 61.05n {vdd} 63.10n {vdd} 63.15n 0 65.20n 0 65.25n {vdd} 67.30n {vdd} 67.35n 0
+ 69.40n 0 69.45n {vdd} 71.50n {vdd} 71.55n 0 73.60n 0 73.65n {vdd})
xib0 b0_src 0 0 vbuf vbuf d_b0 sky130_fd_sc_hd__inv_1
vb1 b1_src 0 pwl(0 {vdd} 4.30n {vdd} 4.35n 0 6.40n 0 6.45n {vdd} 10.60n {vdd} 10.65n 0 14.80n 0 14.85n {vdd} 16.90n {vdd} 16.95n 0
+ 19.00n 0 19.05n {vdd} 21.10n {vdd} 21.15n 0 23.20n 0 23.25n {vdd} 25.30n {vdd} 25.35n 0 27.40n 0 27.45n {vdd} 29.50n {vdd} 29.55n 0
+ 31.60n 0 31.65n {vdd} 33.70n {vdd} 33.75n 0 35.80n 0 35.85n {vdd} 37.90n {vdd} 37.95n 0 40.00n 0 40.05n {vdd} 42.10n {vdd} 42.15n 0
+ 44.20n 0 44.25n {vdd} 46.30n {vdd} 46.35n 0 48.40n 0 48.45n {vdd} 50.50n {vdd} 50.55n 0 52.60n 0 52.65n {vdd} 54.70n {vdd} 54.75n 0
+ 56.80n 0 56.85n {vdd} 58.90n {vdd} 58.95n 0 61.00n 0 61.05n {vdd} 63.10n {vdd} 63.15n 0 65.20n 0 65.25n {vdd} 67.30n {vdd} 67.35n 0
+ 69.40n 0 69.45n {vdd} 71.50n {vdd} 71.55n 0 73.60n 0 73.65n {vdd})
xib1 b1_src 0 0 vbuf vbuf d_b1 sky130_fd_sc_hd__inv_1
vb2 b2_src 0 pwl(0 {vdd} 6.40n {vdd} 6.45n 0 8.50n 0 8.55n {vdd} 10.60n {vdd} 10.65n 0 14.80n 0 14.85n {vdd} 16.90n {vdd} 16.95n 0
+ 19.00n 0 19.05n {vdd} 21.10n {vdd} 21.15n 0 23.20n 0 23.25n {vdd} 25.30n {vdd} 25.35n 0 27.40n 0 27.45n {vdd} 29.50n {vdd} 29.55n 0
+ 31.60n 0 31.65n {vdd} 33.70n {vdd} 33.75n 0 35.80n 0 35.85n {vdd} 37.90n {vdd} 37.95n 0 40.00n 0 40.05n {vdd} 42.10n {vdd} 42.15n 0
+ 44.20n 0 44.25n {vdd} 46.30n {vdd} 46.35n 0 48.40n 0 48.45n {vdd} 50.50n {vdd} 50.55n 0 52.60n 0 52.65n {vdd} 54.70n {vdd} 54.75n 0
+ 56.80n 0 56.85n {vdd} 58.90n {vdd} 58.95n 0 61.00n 0 61.05n {vdd} 63.10n {vdd} 63.15n 0 65.20n 0 65.25n {vdd} 67.30n {vdd} 67.35n 0
+ 69.40n 0 69.45n {vdd} 71.50n {vdd} 71.55n 0 73.60n 0 73.65n {vdd})
xib2 b2_src 0 0 vbuf vbuf d_b2 sky130_fd_sc_hd__inv_1
vb3 b3_src 0 pwl(0 {vdd} 8.50n {vdd} 8.55n 0 14.80n 0 14.85n {vdd} 16.90n {vdd} 16.95n 0 19.00n 0 19.05n {vdd} 21.10n {vdd} 21.15n 0
+ 23.20n 0 23.25n {vdd} 25.30n {vdd} 25.35n 0 27.40n 0 27.45n {vdd} 29.50n {vdd} 29.55n 0 31.60n 0 31.65n {vdd} 33.70n {vdd} 33.75n 0
+ 35.80n 0 35.85n {vdd} 37.90n {vdd} 37.95n 0 40.00n 0 40.05n {vdd} 42.10n {vdd} 42.15n 0 44.20n 0 44.25n {vdd} 46.30n {vdd} 46.35n 0
+ 48.40n 0 48.45n {vdd} 50.50n {vdd} 50.55n 0 52.60n 0 52.65n {vdd} 54.70n {vdd} 54.75n 0 56.80n 0 56.85n {vdd} 58.90n {vdd} 58.95n 0
+ 61.00n 0 61.05n {vdd} 63.10n {vdd} 63.15n 0 65.20n 0 65.25n {vdd} 67.30n {vdd} 67.35n 0 69.40n 0 69.45n {vdd} 71.50n {vdd} 71.55n 0
+ 73.60n 0 73.65n {vdd})
xib3 b3_src 0 0 vbuf vbuf d_b3 sky130_fd_sc_hd__inv_1

* cells and core
xc0 clk x3 d_u0 g0 vdd 0 cell
xc1 clk x3 d_u1 g1 vdd 0 cell
xc2 clk x3 d_u2 g2 vdd 0 cell
xc3 clk x3 d_u3 g3 vdd 0 cell
xc4 clk x3 d_u4 g4 vdd 0 cell
xc5 clk x3 d_u5 g5 vdd 0 cell
xc6 clk x3 d_u6 g6 vdd 0 cell
xc7 clk x3 d_u7 g7 vdd 0 cell
xc8 clk x3 d_u8 g8 vdd 0 cell
xc9 clk x3 d_u9 g9 vdd 0 cell
xc10 clk x3 d_u10 g10 vdd 0 cell
xc11 clk x3 d_u11 g11 vdd 0 cell
xc12 clk x3 d_u12 g12 vdd 0 cell
xc13 clk x3 d_u13 g13 vdd 0 cell
xc14 clk x3 d_u14 g14 vdd 0 cell
xc15 clk x3 d_b0 g15 vdd 0 cell
xc16 clk x3 d_b1 g16 vdd 0 cell
xc17 clk x3 d_b2 g17 vdd 0 cell
xc18 clk x3 d_b3 g18 vdd 0 cell
xc19 clk x3 0 g19 vdd 0 cell
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa 0 core

* top plate and bottom plates only; benches/dnl_post.py reads the steps from dnl.raw
.tran 10p 76.50n
.control
save v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
run
write dnl.raw v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
.endc
.end
