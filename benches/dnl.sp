* dnl: top-plate steps from code 0 at the unary boundaries and of each LSB bit alone, clocked

* supplies at the pins; the stimulus buffers have their own supply
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vdd}
vbench vbuf 0 {vdd}

* clock, one kit buffer a cell
* Low for 1.5 ns, when the cells load a code and every plate sits at vss, then high for 1.5 ns to apply
* it, so each read is a step from code 0 on the top plate's kept charge. First rise at 5.5 ns. The plates
* follow a clock edge by up to 0.63 ns at ss_cold, and each read needs 0.8 ns after that.
vclk clk_src 0 pulse(0 {vdd} 5.5n 50p 50p 1.45n 3.0n)
xbclk0 clk_src 0 0 vbuf vbuf clk0 sky130_fd_sc_hd__buf_2

* top-plate reset, released at 4 ns
vrst rst_src 0 pwl(0 {vdd} 4.0n {vdd} 4.05n 0)
xbrst rst_src 0 0 vbuf vbuf rst sky130_fd_sc_hd__buf_2

* reset switch, small to keep its junction and leakage off rf
xsw rf rst 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data lines through kit buffers, changed 0.4 ns after each clock fall
* Codes in order: 1, 2, 4, 8, 255, then 16k-1 and 16k for k from 1 to 15.
vu0 u0_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 22.40n 0 22.45n {vdd})
xbu0 u0_src 0 0 vbuf vbuf d_u0 sky130_fd_sc_hd__buf_2
vu1 u1_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 28.40n 0 28.45n {vdd})
xbu1 u1_src 0 0 vbuf vbuf d_u1 sky130_fd_sc_hd__buf_2
vu2 u2_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 34.40n 0 34.45n {vdd})
xbu2 u2_src 0 0 vbuf vbuf d_u2 sky130_fd_sc_hd__buf_2
vu3 u3_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 40.40n 0 40.45n {vdd})
xbu3 u3_src 0 0 vbuf vbuf d_u3 sky130_fd_sc_hd__buf_2
vu4 u4_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 46.40n 0 46.45n {vdd})
xbu4 u4_src 0 0 vbuf vbuf d_u4 sky130_fd_sc_hd__buf_2
vu5 u5_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 52.40n 0 52.45n {vdd})
xbu5 u5_src 0 0 vbuf vbuf d_u5 sky130_fd_sc_hd__buf_2
vu6 u6_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 58.40n 0 58.45n {vdd})
xbu6 u6_src 0 0 vbuf vbuf d_u6 sky130_fd_sc_hd__buf_2
vu7 u7_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 64.40n 0 64.45n {vdd})
xbu7 u7_src 0 0 vbuf vbuf d_u7 sky130_fd_sc_hd__buf_2
vu8 u8_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 70.40n 0 70.45n {vdd})
xbu8 u8_src 0 0 vbuf vbuf d_u8 sky130_fd_sc_hd__buf_2
vu9 u9_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 76.40n 0 76.45n {vdd})
xbu9 u9_src 0 0 vbuf vbuf d_u9 sky130_fd_sc_hd__buf_2
vu10 u10_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 82.40n 0 82.45n {vdd})
xbu10 u10_src 0 0 vbuf vbuf d_u10 sky130_fd_sc_hd__buf_2
vu11 u11_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 88.40n 0 88.45n {vdd})
xbu11 u11_src 0 0 vbuf vbuf d_u11 sky130_fd_sc_hd__buf_2
vu12 u12_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 94.40n 0 94.45n {vdd})
xbu12 u12_src 0 0 vbuf vbuf d_u12 sky130_fd_sc_hd__buf_2
vu13 u13_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 100.40n 0 100.45n {vdd})
xbu13 u13_src 0 0 vbuf vbuf d_u13 sky130_fd_sc_hd__buf_2
vu14 u14_src 0 pwl(0 0 16.40n 0 16.45n {vdd} 19.40n {vdd} 19.45n 0 106.40n 0 106.45n {vdd})
xbu14 u14_src 0 0 vbuf vbuf d_u14 sky130_fd_sc_hd__buf_2
vb0 b0_src 0 pwl(0 0 4.40n 0 4.45n {vdd} 7.40n {vdd} 7.45n 0 16.40n 0 16.45n {vdd} 22.40n {vdd} 22.45n 0 25.40n 0 25.45n {vdd}
+ 28.40n {vdd} 28.45n 0 31.40n 0 31.45n {vdd} 34.40n {vdd} 34.45n 0 37.40n 0 37.45n {vdd} 40.40n {vdd} 40.45n 0 43.40n 0 43.45n {vdd}
+ 46.40n {vdd} 46.45n 0 49.40n 0 49.45n {vdd} 52.40n {vdd} 52.45n 0 55.40n 0 55.45n {vdd} 58.40n {vdd} 58.45n 0 61.40n 0 61.45n {vdd}
+ 64.40n {vdd} 64.45n 0 67.40n 0 67.45n {vdd} 70.40n {vdd} 70.45n 0 73.40n 0 73.45n {vdd} 76.40n {vdd} 76.45n 0 79.40n 0 79.45n {vdd}
+ 82.40n {vdd} 82.45n 0 85.40n 0 85.45n {vdd} 88.40n {vdd} 88.45n 0 91.40n 0 91.45n {vdd} 94.40n {vdd} 94.45n 0 97.40n 0 97.45n {vdd}
+ 100.40n {vdd} 100.45n 0 103.40n 0 103.45n {vdd} 106.40n {vdd} 106.45n 0)
xbb0 b0_src 0 0 vbuf vbuf d_b0 sky130_fd_sc_hd__buf_2
vb1 b1_src 0 pwl(0 0 7.40n 0 7.45n {vdd} 10.40n {vdd} 10.45n 0 16.40n 0 16.45n {vdd} 22.40n {vdd} 22.45n 0 25.40n 0 25.45n {vdd}
+ 28.40n {vdd} 28.45n 0 31.40n 0 31.45n {vdd} 34.40n {vdd} 34.45n 0 37.40n 0 37.45n {vdd} 40.40n {vdd} 40.45n 0 43.40n 0 43.45n {vdd}
+ 46.40n {vdd} 46.45n 0 49.40n 0 49.45n {vdd} 52.40n {vdd} 52.45n 0 55.40n 0 55.45n {vdd} 58.40n {vdd} 58.45n 0 61.40n 0 61.45n {vdd}
+ 64.40n {vdd} 64.45n 0 67.40n 0 67.45n {vdd} 70.40n {vdd} 70.45n 0 73.40n 0 73.45n {vdd} 76.40n {vdd} 76.45n 0 79.40n 0 79.45n {vdd}
+ 82.40n {vdd} 82.45n 0 85.40n 0 85.45n {vdd} 88.40n {vdd} 88.45n 0 91.40n 0 91.45n {vdd} 94.40n {vdd} 94.45n 0 97.40n 0 97.45n {vdd}
+ 100.40n {vdd} 100.45n 0 103.40n 0 103.45n {vdd} 106.40n {vdd} 106.45n 0)
xbb1 b1_src 0 0 vbuf vbuf d_b1 sky130_fd_sc_hd__buf_2
vb2 b2_src 0 pwl(0 0 10.40n 0 10.45n {vdd} 13.40n {vdd} 13.45n 0 16.40n 0 16.45n {vdd} 22.40n {vdd} 22.45n 0 25.40n 0 25.45n {vdd}
+ 28.40n {vdd} 28.45n 0 31.40n 0 31.45n {vdd} 34.40n {vdd} 34.45n 0 37.40n 0 37.45n {vdd} 40.40n {vdd} 40.45n 0 43.40n 0 43.45n {vdd}
+ 46.40n {vdd} 46.45n 0 49.40n 0 49.45n {vdd} 52.40n {vdd} 52.45n 0 55.40n 0 55.45n {vdd} 58.40n {vdd} 58.45n 0 61.40n 0 61.45n {vdd}
+ 64.40n {vdd} 64.45n 0 67.40n 0 67.45n {vdd} 70.40n {vdd} 70.45n 0 73.40n 0 73.45n {vdd} 76.40n {vdd} 76.45n 0 79.40n 0 79.45n {vdd}
+ 82.40n {vdd} 82.45n 0 85.40n 0 85.45n {vdd} 88.40n {vdd} 88.45n 0 91.40n 0 91.45n {vdd} 94.40n {vdd} 94.45n 0 97.40n 0 97.45n {vdd}
+ 100.40n {vdd} 100.45n 0 103.40n 0 103.45n {vdd} 106.40n {vdd} 106.45n 0)
xbb2 b2_src 0 0 vbuf vbuf d_b2 sky130_fd_sc_hd__buf_2
vb3 b3_src 0 pwl(0 0 13.40n 0 13.45n {vdd} 22.40n {vdd} 22.45n 0 25.40n 0 25.45n {vdd} 28.40n {vdd} 28.45n 0 31.40n 0 31.45n {vdd}
+ 34.40n {vdd} 34.45n 0 37.40n 0 37.45n {vdd} 40.40n {vdd} 40.45n 0 43.40n 0 43.45n {vdd} 46.40n {vdd} 46.45n 0 49.40n 0 49.45n {vdd}
+ 52.40n {vdd} 52.45n 0 55.40n 0 55.45n {vdd} 58.40n {vdd} 58.45n 0 61.40n 0 61.45n {vdd} 64.40n {vdd} 64.45n 0 67.40n 0 67.45n {vdd}
+ 70.40n {vdd} 70.45n 0 73.40n 0 73.45n {vdd} 76.40n {vdd} 76.45n 0 79.40n 0 79.45n {vdd} 82.40n {vdd} 82.45n 0 85.40n 0 85.45n {vdd}
+ 88.40n {vdd} 88.45n 0 91.40n 0 91.45n {vdd} 94.40n {vdd} 94.45n 0 97.40n 0 97.45n {vdd} 100.40n {vdd} 100.45n 0 103.40n 0 103.45n {vdd}
+ 106.40n {vdd} 106.45n 0)
xbb3 b3_src 0 0 vbuf vbuf d_b3 sky130_fd_sc_hd__buf_2
vdummy dummy_src 0 0
xbdummy dummy_src 0 0 vbuf vbuf d_dummy sky130_fd_sc_hd__buf_2

* cells and core
xc0 clk0 d_u0 g0 vdd 0 cell
xc1 clk1 d_u1 g1 vdd 0 cell
xc2 clk2 d_u2 g2 vdd 0 cell
xc3 clk3 d_u3 g3 vdd 0 cell
xc4 clk4 d_u4 g4 vdd 0 cell
xc5 clk5 d_u5 g5 vdd 0 cell
xc6 clk6 d_u6 g6 vdd 0 cell
xc7 clk7 d_u7 g7 vdd 0 cell
xc8 clk8 d_u8 g8 vdd 0 cell
xc9 clk9 d_u9 g9 vdd 0 cell
xc10 clk10 d_u10 g10 vdd 0 cell
xc11 clk11 d_u11 g11 vdd 0 cell
xc12 clk12 d_u12 g12 vdd 0 cell
xc13 clk13 d_u13 g13 vdd 0 cell
xc14 clk14 d_u14 g14 vdd 0 cell
xc15 clk15 d_b0 g15 vdd 0 cell
xc16 clk16 d_b1 g16 vdd 0 cell
xc17 clk17 d_b2 g17 vdd 0 cell
xc18 clk18 d_b3 g18 vdd 0 cell
xc19 clk19 d_dummy g19 vdd 0 cell
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa 0 core

* the other cells' clock buffers
* They come last so that the devices that the clock-high deck held draw the same mismatch samples.
xbclk1 clk_src 0 0 vbuf vbuf clk1 sky130_fd_sc_hd__buf_2
xbclk2 clk_src 0 0 vbuf vbuf clk2 sky130_fd_sc_hd__buf_2
xbclk3 clk_src 0 0 vbuf vbuf clk3 sky130_fd_sc_hd__buf_2
xbclk4 clk_src 0 0 vbuf vbuf clk4 sky130_fd_sc_hd__buf_2
xbclk5 clk_src 0 0 vbuf vbuf clk5 sky130_fd_sc_hd__buf_2
xbclk6 clk_src 0 0 vbuf vbuf clk6 sky130_fd_sc_hd__buf_2
xbclk7 clk_src 0 0 vbuf vbuf clk7 sky130_fd_sc_hd__buf_2
xbclk8 clk_src 0 0 vbuf vbuf clk8 sky130_fd_sc_hd__buf_2
xbclk9 clk_src 0 0 vbuf vbuf clk9 sky130_fd_sc_hd__buf_2
xbclk10 clk_src 0 0 vbuf vbuf clk10 sky130_fd_sc_hd__buf_2
xbclk11 clk_src 0 0 vbuf vbuf clk11 sky130_fd_sc_hd__buf_2
xbclk12 clk_src 0 0 vbuf vbuf clk12 sky130_fd_sc_hd__buf_2
xbclk13 clk_src 0 0 vbuf vbuf clk13 sky130_fd_sc_hd__buf_2
xbclk14 clk_src 0 0 vbuf vbuf clk14 sky130_fd_sc_hd__buf_2
xbclk15 clk_src 0 0 vbuf vbuf clk15 sky130_fd_sc_hd__buf_2
xbclk16 clk_src 0 0 vbuf vbuf clk16 sky130_fd_sc_hd__buf_2
xbclk17 clk_src 0 0 vbuf vbuf clk17 sky130_fd_sc_hd__buf_2
xbclk18 clk_src 0 0 vbuf vbuf clk18 sky130_fd_sc_hd__buf_2
xbclk19 clk_src 0 0 vbuf vbuf clk19 sky130_fd_sc_hd__buf_2

* top plate and bottom plates only; benches/dnl_post.py reads the steps from dnl.raw
.tran 10p 109n
.control
save v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
run
write dnl.raw v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
.endc
.end
