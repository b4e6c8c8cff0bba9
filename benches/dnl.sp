* dnl: top-plate steps at the unary boundaries and of each LSB bit alone, clock held high

* supplies at the pins; the stimulus buffers have their own supply
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vbench vbuf 0 {vdd}

* clock held high through a kit buffer
vclk clk_src 0 {vdd}
xbclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2

* top-plate reset, released at 4 ns
vrst rst_src 0 pwl(0 {vdd} 4.0n {vdd} 4.05n 0)
xbrst rst_src 0 0 vbuf vbuf rst sky130_fd_sc_hd__buf_2

* reset switch, small to keep its junction and leakage off rf
xsw rf rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data lines through kit buffers, one source edge every 1.8 ns from 5.5 ns
* Codes: 1, 0, 2, 0, 4, 0, 8, 0, 16, 0, then 255, then 16k-1 and 16k for k from 15 down to 1.
* Each measured step starts from code 0 or follows a change of at most 17 codes, and the one large
* swing (0 to 255) comes before the boundaries, so no settling tail reaches a read.
* The b lines repeat their last 3.6 ns from 27.1 ns.
vu0 u0_src 0 pwl(0 0 19.90n 0 19.95n {vdd} 21.70n {vdd} 21.75n 0 23.50n 0 23.55n {vdd} 75.70n {vdd} 75.75n 0 77.50n 0 77.55n {vdd})
xbu0 u0_src 0 0 vbuf vbuf d_u0 sky130_fd_sc_hd__buf_2
vu1 u1_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 72.10n {vdd} 72.15n 0 73.90n 0 73.95n {vdd} 75.70n {vdd} 75.75n 0)
xbu1 u1_src 0 0 vbuf vbuf d_u1 sky130_fd_sc_hd__buf_2
vu2 u2_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 68.50n {vdd} 68.55n 0 70.30n 0 70.35n {vdd} 72.10n {vdd} 72.15n 0)
xbu2 u2_src 0 0 vbuf vbuf d_u2 sky130_fd_sc_hd__buf_2
vu3 u3_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 64.90n {vdd} 64.95n 0 66.70n 0 66.75n {vdd} 68.50n {vdd} 68.55n 0)
xbu3 u3_src 0 0 vbuf vbuf d_u3 sky130_fd_sc_hd__buf_2
vu4 u4_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 61.30n {vdd} 61.35n 0 63.10n 0 63.15n {vdd} 64.90n {vdd} 64.95n 0)
xbu4 u4_src 0 0 vbuf vbuf d_u4 sky130_fd_sc_hd__buf_2
vu5 u5_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 57.70n {vdd} 57.75n 0 59.50n 0 59.55n {vdd} 61.30n {vdd} 61.35n 0)
xbu5 u5_src 0 0 vbuf vbuf d_u5 sky130_fd_sc_hd__buf_2
vu6 u6_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 54.10n {vdd} 54.15n 0 55.90n 0 55.95n {vdd} 57.70n {vdd} 57.75n 0)
xbu6 u6_src 0 0 vbuf vbuf d_u6 sky130_fd_sc_hd__buf_2
vu7 u7_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 50.50n {vdd} 50.55n 0 52.30n 0 52.35n {vdd} 54.10n {vdd} 54.15n 0)
xbu7 u7_src 0 0 vbuf vbuf d_u7 sky130_fd_sc_hd__buf_2
vu8 u8_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 46.90n {vdd} 46.95n 0 48.70n 0 48.75n {vdd} 50.50n {vdd} 50.55n 0)
xbu8 u8_src 0 0 vbuf vbuf d_u8 sky130_fd_sc_hd__buf_2
vu9 u9_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 43.30n {vdd} 43.35n 0 45.10n 0 45.15n {vdd} 46.90n {vdd} 46.95n 0)
xbu9 u9_src 0 0 vbuf vbuf d_u9 sky130_fd_sc_hd__buf_2
vu10 u10_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 39.70n {vdd} 39.75n 0 41.50n 0 41.55n {vdd} 43.30n {vdd} 43.35n 0)
xbu10 u10_src 0 0 vbuf vbuf d_u10 sky130_fd_sc_hd__buf_2
vu11 u11_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 36.10n {vdd} 36.15n 0 37.90n 0 37.95n {vdd} 39.70n {vdd} 39.75n 0)
xbu11 u11_src 0 0 vbuf vbuf d_u11 sky130_fd_sc_hd__buf_2
vu12 u12_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 32.50n {vdd} 32.55n 0 34.30n 0 34.35n {vdd} 36.10n {vdd} 36.15n 0)
xbu12 u12_src 0 0 vbuf vbuf d_u12 sky130_fd_sc_hd__buf_2
vu13 u13_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 28.90n {vdd} 28.95n 0 30.70n 0 30.75n {vdd} 32.50n {vdd} 32.55n 0)
xbu13 u13_src 0 0 vbuf vbuf d_u13 sky130_fd_sc_hd__buf_2
vu14 u14_src 0 pwl(0 0 23.50n 0 23.55n {vdd} 25.30n {vdd} 25.35n 0 27.10n 0 27.15n {vdd} 28.90n {vdd} 28.95n 0)
xbu14 u14_src 0 0 vbuf vbuf d_u14 sky130_fd_sc_hd__buf_2
vb0 b0_src 0 pwl(0 0 5.50n 0 5.55n {vdd} 7.30n {vdd} 7.35n 0 23.50n 0 23.55n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd}) r=27.10n
xbb0 b0_src 0 0 vbuf vbuf d_b0 sky130_fd_sc_hd__buf_2
vb1 b1_src 0 pwl(0 0 9.10n 0 9.15n {vdd} 10.90n {vdd} 10.95n 0 23.50n 0 23.55n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd}) r=27.10n
xbb1 b1_src 0 0 vbuf vbuf d_b1 sky130_fd_sc_hd__buf_2
vb2 b2_src 0 pwl(0 0 12.70n 0 12.75n {vdd} 14.50n {vdd} 14.55n 0 23.50n 0 23.55n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd}) r=27.10n
xbb2 b2_src 0 0 vbuf vbuf d_b2 sky130_fd_sc_hd__buf_2
vb3 b3_src 0 pwl(0 0 16.30n 0 16.35n {vdd} 18.10n {vdd} 18.15n 0 23.50n 0 23.55n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd}) r=27.10n
xbb3 b3_src 0 0 vbuf vbuf d_b3 sky130_fd_sc_hd__buf_2
vdummy dummy_src 0 0
xbdummy dummy_src 0 0 vbuf vbuf d_dummy sky130_fd_sc_hd__buf_2

* cells and core
xc0 clk d_u0 g0 vdd 0 cell
xc1 clk d_u1 g1 vdd 0 cell
xc2 clk d_u2 g2 vdd 0 cell
xc3 clk d_u3 g3 vdd 0 cell
xc4 clk d_u4 g4 vdd 0 cell
xc5 clk d_u5 g5 vdd 0 cell
xc6 clk d_u6 g6 vdd 0 cell
xc7 clk d_u7 g7 vdd 0 cell
xc8 clk d_u8 g8 vdd 0 cell
xc9 clk d_u9 g9 vdd 0 cell
xc10 clk d_u10 g10 vdd 0 cell
xc11 clk d_u11 g11 vdd 0 cell
xc12 clk d_u12 g12 vdd 0 cell
xc13 clk d_u13 g13 vdd 0 cell
xc14 clk d_u14 g14 vdd 0 cell
xc15 clk d_b0 g15 vdd 0 cell
xc16 clk d_b1 g16 vdd 0 cell
xc17 clk d_b2 g17 vdd 0 cell
xc18 clk d_b3 g18 vdd 0 cell
xc19 clk d_dummy g19 vdd 0 cell
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa 0 core

* top plate and bottom plates only; benches/dnl_post.py reads the steps from dnl.raw
.tran 10p 79.3n
.control
save v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
run
write dnl.raw v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
.endc
.end
