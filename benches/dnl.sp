* dnl: top-plate steps at the unary boundaries, clock held high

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

* data lines u0 to u14 and b0 to b3 through kit buffers
* Codes run 0, 255, then 16k-1 and 16k for k from 15 down to 1, one source edge every 1.8 ns.
* Every step goes from a segment-on code to a segment-off one and follows a small code change, so no
* settling tail of a large swing falls into a read. The series nodes settle at vss during the reset
* at code 0 and then drift towards it through their resistors (time constant above 100 ns), which
* moves rf by up to 0.05 LSB over the 0.5 to 0.7 ns that buffer and cell take to pass an edge.
* Each side of a step is therefore read twice, 0.3 ns apart, and carried to the middle of the
* step's plate edges: before it at 0.3 ns ahead of and at the source edge, after it at 0.5 and
* 0.8 ns past the last plate edge.
vu0 u0_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 57.70n {vdd} 57.75n 0 59.50n 0 59.55n {vdd})
xbu0 u0_src 0 0 vbuf vbuf d_u0 sky130_fd_sc_hd__buf_2
vu1 u1_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 54.10n {vdd} 54.15n 0 55.90n 0 55.95n {vdd} 57.70n {vdd} 57.75n 0)
xbu1 u1_src 0 0 vbuf vbuf d_u1 sky130_fd_sc_hd__buf_2
vu2 u2_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 50.50n {vdd} 50.55n 0 52.30n 0 52.35n {vdd} 54.10n {vdd} 54.15n 0)
xbu2 u2_src 0 0 vbuf vbuf d_u2 sky130_fd_sc_hd__buf_2
vu3 u3_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 46.90n {vdd} 46.95n 0 48.70n 0 48.75n {vdd} 50.50n {vdd} 50.55n 0)
xbu3 u3_src 0 0 vbuf vbuf d_u3 sky130_fd_sc_hd__buf_2
vu4 u4_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 43.30n {vdd} 43.35n 0 45.10n 0 45.15n {vdd} 46.90n {vdd} 46.95n 0)
xbu4 u4_src 0 0 vbuf vbuf d_u4 sky130_fd_sc_hd__buf_2
vu5 u5_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 39.70n {vdd} 39.75n 0 41.50n 0 41.55n {vdd} 43.30n {vdd} 43.35n 0)
xbu5 u5_src 0 0 vbuf vbuf d_u5 sky130_fd_sc_hd__buf_2
vu6 u6_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 36.10n {vdd} 36.15n 0 37.90n 0 37.95n {vdd} 39.70n {vdd} 39.75n 0)
xbu6 u6_src 0 0 vbuf vbuf d_u6 sky130_fd_sc_hd__buf_2
vu7 u7_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 32.50n {vdd} 32.55n 0 34.30n 0 34.35n {vdd} 36.10n {vdd} 36.15n 0)
xbu7 u7_src 0 0 vbuf vbuf d_u7 sky130_fd_sc_hd__buf_2
vu8 u8_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 28.90n {vdd} 28.95n 0 30.70n 0 30.75n {vdd} 32.50n {vdd} 32.55n 0)
xbu8 u8_src 0 0 vbuf vbuf d_u8 sky130_fd_sc_hd__buf_2
vu9 u9_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 25.30n {vdd} 25.35n 0 27.10n 0 27.15n {vdd} 28.90n {vdd} 28.95n 0)
xbu9 u9_src 0 0 vbuf vbuf d_u9 sky130_fd_sc_hd__buf_2
vu10 u10_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 21.70n {vdd} 21.75n 0 23.50n 0 23.55n {vdd} 25.30n {vdd} 25.35n 0)
xbu10 u10_src 0 0 vbuf vbuf d_u10 sky130_fd_sc_hd__buf_2
vu11 u11_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 18.10n {vdd} 18.15n 0 19.90n 0 19.95n {vdd} 21.70n {vdd} 21.75n 0)
xbu11 u11_src 0 0 vbuf vbuf d_u11 sky130_fd_sc_hd__buf_2
vu12 u12_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 14.50n {vdd} 14.55n 0 16.30n 0 16.35n {vdd} 18.10n {vdd} 18.15n 0)
xbu12 u12_src 0 0 vbuf vbuf d_u12 sky130_fd_sc_hd__buf_2
vu13 u13_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 10.90n {vdd} 10.95n 0 12.70n 0 12.75n {vdd} 14.50n {vdd} 14.55n 0)
xbu13 u13_src 0 0 vbuf vbuf d_u13 sky130_fd_sc_hd__buf_2
vu14 u14_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 7.30n {vdd} 7.35n 0 9.10n 0 9.15n {vdd} 10.90n {vdd} 10.95n 0)
xbu14 u14_src 0 0 vbuf vbuf d_u14 sky130_fd_sc_hd__buf_2
vb0 b0_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 9.10n {vdd} 9.15n 0 10.90n 0 10.95n {vdd} 12.70n {vdd} 12.75n 0 14.50n 0 14.55n {vdd} 16.30n {vdd} 16.35n 0 18.10n 0 18.15n {vdd} 19.90n {vdd} 19.95n 0 21.70n 0 21.75n {vdd} 23.50n {vdd} 23.55n 0 25.30n 0 25.35n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd} 30.75n 0 32.50n 0 32.55n {vdd} 34.30n {vdd} 34.35n 0 36.10n 0 36.15n {vdd} 37.90n {vdd} 37.95n 0 39.70n 0 39.75n {vdd} 41.50n {vdd} 41.55n 0 43.30n 0 43.35n {vdd} 45.10n {vdd} 45.15n 0 46.90n 0 46.95n {vdd} 48.70n {vdd} 48.75n 0 50.50n 0 50.55n {vdd} 52.30n {vdd} 52.35n 0 54.10n 0 54.15n {vdd} 55.90n {vdd} 55.95n 0 57.70n 0 57.75n {vdd} 59.50n {vdd} 59.55n 0)
xbb0 b0_src 0 0 vbuf vbuf d_b0 sky130_fd_sc_hd__buf_2
vb1 b1_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 9.10n {vdd} 9.15n 0 10.90n 0 10.95n {vdd} 12.70n {vdd} 12.75n 0 14.50n 0 14.55n {vdd} 16.30n {vdd} 16.35n 0 18.10n 0 18.15n {vdd} 19.90n {vdd} 19.95n 0 21.70n 0 21.75n {vdd} 23.50n {vdd} 23.55n 0 25.30n 0 25.35n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd} 30.75n 0 32.50n 0 32.55n {vdd} 34.30n {vdd} 34.35n 0 36.10n 0 36.15n {vdd} 37.90n {vdd} 37.95n 0 39.70n 0 39.75n {vdd} 41.50n {vdd} 41.55n 0 43.30n 0 43.35n {vdd} 45.10n {vdd} 45.15n 0 46.90n 0 46.95n {vdd} 48.70n {vdd} 48.75n 0 50.50n 0 50.55n {vdd} 52.30n {vdd} 52.35n 0 54.10n 0 54.15n {vdd} 55.90n {vdd} 55.95n 0 57.70n 0 57.75n {vdd} 59.50n {vdd} 59.55n 0)
xbb1 b1_src 0 0 vbuf vbuf d_b1 sky130_fd_sc_hd__buf_2
vb2 b2_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 9.10n {vdd} 9.15n 0 10.90n 0 10.95n {vdd} 12.70n {vdd} 12.75n 0 14.50n 0 14.55n {vdd} 16.30n {vdd} 16.35n 0 18.10n 0 18.15n {vdd} 19.90n {vdd} 19.95n 0 21.70n 0 21.75n {vdd} 23.50n {vdd} 23.55n 0 25.30n 0 25.35n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd} 30.75n 0 32.50n 0 32.55n {vdd} 34.30n {vdd} 34.35n 0 36.10n 0 36.15n {vdd} 37.90n {vdd} 37.95n 0 39.70n 0 39.75n {vdd} 41.50n {vdd} 41.55n 0 43.30n 0 43.35n {vdd} 45.10n {vdd} 45.15n 0 46.90n 0 46.95n {vdd} 48.70n {vdd} 48.75n 0 50.50n 0 50.55n {vdd} 52.30n {vdd} 52.35n 0 54.10n 0 54.15n {vdd} 55.90n {vdd} 55.95n 0 57.70n 0 57.75n {vdd} 59.50n {vdd} 59.55n 0)
xbb2 b2_src 0 0 vbuf vbuf d_b2 sky130_fd_sc_hd__buf_2
vb3 b3_src 0 pwl(0.00n 0 5.50n 0 5.55n {vdd} 9.10n {vdd} 9.15n 0 10.90n 0 10.95n {vdd} 12.70n {vdd} 12.75n 0 14.50n 0 14.55n {vdd} 16.30n {vdd} 16.35n 0 18.10n 0 18.15n {vdd} 19.90n {vdd} 19.95n 0 21.70n 0 21.75n {vdd} 23.50n {vdd} 23.55n 0 25.30n 0 25.35n {vdd} 27.10n {vdd} 27.15n 0 28.90n 0 28.95n {vdd} 30.70n {vdd} 30.75n 0 32.50n 0 32.55n {vdd} 34.30n {vdd} 34.35n 0 36.10n 0 36.15n {vdd} 37.90n {vdd} 37.95n 0 39.70n 0 39.75n {vdd} 41.50n {vdd} 41.55n 0 43.30n 0 43.35n {vdd} 45.10n {vdd} 45.15n 0 46.90n 0 46.95n {vdd} 48.70n {vdd} 48.75n 0 50.50n 0 50.55n {vdd} 52.30n {vdd} 52.35n 0 54.10n 0 54.15n {vdd} 55.90n {vdd} 55.95n 0 57.70n 0 57.75n {vdd} 59.50n {vdd} 59.55n 0)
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

.tran 10p 61.50n
.control
save v(rf) v(vdd) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3) v(xcore.p4) v(xcore.p5) v(xcore.p6) v(xcore.p7) v(xcore.p8) v(xcore.p9) v(xcore.p10) v(xcore.p11) v(xcore.p12) v(xcore.p13) v(xcore.p14) v(xcore.p15) v(xcore.p16) v(xcore.p17) v(xcore.p18)
run
let half = v(vdd)[0]/2

* bottom-plate edges of each step: the unary plate that turns on and b0 to b3, or all of them for 255
meas tran up_00 when v(xcore.p0)=$&half rise=1 td=5.50n
meas tran lsb0_00 when v(xcore.p15)=$&half rise=1 td=5.50n
meas tran lsb1_00 when v(xcore.p16)=$&half rise=1 td=5.50n
meas tran lsb2_00 when v(xcore.p17)=$&half rise=1 td=5.50n
meas tran lsb3_00 when v(xcore.p18)=$&half rise=1 td=5.50n
meas tran up_01 when v(xcore.p0)=$&half rise=1 td=59.50n
meas tran lsb0_01 when v(xcore.p15)=$&half fall=1 td=59.50n
meas tran lsb1_01 when v(xcore.p16)=$&half fall=1 td=59.50n
meas tran lsb2_01 when v(xcore.p17)=$&half fall=1 td=59.50n
meas tran lsb3_01 when v(xcore.p18)=$&half fall=1 td=59.50n
meas tran up_02 when v(xcore.p1)=$&half rise=1 td=55.90n
meas tran lsb0_02 when v(xcore.p15)=$&half fall=1 td=55.90n
meas tran lsb1_02 when v(xcore.p16)=$&half fall=1 td=55.90n
meas tran lsb2_02 when v(xcore.p17)=$&half fall=1 td=55.90n
meas tran lsb3_02 when v(xcore.p18)=$&half fall=1 td=55.90n
meas tran up_03 when v(xcore.p2)=$&half rise=1 td=52.30n
meas tran lsb0_03 when v(xcore.p15)=$&half fall=1 td=52.30n
meas tran lsb1_03 when v(xcore.p16)=$&half fall=1 td=52.30n
meas tran lsb2_03 when v(xcore.p17)=$&half fall=1 td=52.30n
meas tran lsb3_03 when v(xcore.p18)=$&half fall=1 td=52.30n
meas tran up_04 when v(xcore.p3)=$&half rise=1 td=48.70n
meas tran lsb0_04 when v(xcore.p15)=$&half fall=1 td=48.70n
meas tran lsb1_04 when v(xcore.p16)=$&half fall=1 td=48.70n
meas tran lsb2_04 when v(xcore.p17)=$&half fall=1 td=48.70n
meas tran lsb3_04 when v(xcore.p18)=$&half fall=1 td=48.70n
meas tran up_05 when v(xcore.p4)=$&half rise=1 td=45.10n
meas tran lsb0_05 when v(xcore.p15)=$&half fall=1 td=45.10n
meas tran lsb1_05 when v(xcore.p16)=$&half fall=1 td=45.10n
meas tran lsb2_05 when v(xcore.p17)=$&half fall=1 td=45.10n
meas tran lsb3_05 when v(xcore.p18)=$&half fall=1 td=45.10n
meas tran up_06 when v(xcore.p5)=$&half rise=1 td=41.50n
meas tran lsb0_06 when v(xcore.p15)=$&half fall=1 td=41.50n
meas tran lsb1_06 when v(xcore.p16)=$&half fall=1 td=41.50n
meas tran lsb2_06 when v(xcore.p17)=$&half fall=1 td=41.50n
meas tran lsb3_06 when v(xcore.p18)=$&half fall=1 td=41.50n
meas tran up_07 when v(xcore.p6)=$&half rise=1 td=37.90n
meas tran lsb0_07 when v(xcore.p15)=$&half fall=1 td=37.90n
meas tran lsb1_07 when v(xcore.p16)=$&half fall=1 td=37.90n
meas tran lsb2_07 when v(xcore.p17)=$&half fall=1 td=37.90n
meas tran lsb3_07 when v(xcore.p18)=$&half fall=1 td=37.90n
meas tran up_08 when v(xcore.p7)=$&half rise=1 td=34.30n
meas tran lsb0_08 when v(xcore.p15)=$&half fall=1 td=34.30n
meas tran lsb1_08 when v(xcore.p16)=$&half fall=1 td=34.30n
meas tran lsb2_08 when v(xcore.p17)=$&half fall=1 td=34.30n
meas tran lsb3_08 when v(xcore.p18)=$&half fall=1 td=34.30n
meas tran up_09 when v(xcore.p8)=$&half rise=1 td=30.70n
meas tran lsb0_09 when v(xcore.p15)=$&half fall=1 td=30.70n
meas tran lsb1_09 when v(xcore.p16)=$&half fall=1 td=30.70n
meas tran lsb2_09 when v(xcore.p17)=$&half fall=1 td=30.70n
meas tran lsb3_09 when v(xcore.p18)=$&half fall=1 td=30.70n
meas tran up_10 when v(xcore.p9)=$&half rise=1 td=27.10n
meas tran lsb0_10 when v(xcore.p15)=$&half fall=1 td=27.10n
meas tran lsb1_10 when v(xcore.p16)=$&half fall=1 td=27.10n
meas tran lsb2_10 when v(xcore.p17)=$&half fall=1 td=27.10n
meas tran lsb3_10 when v(xcore.p18)=$&half fall=1 td=27.10n
meas tran up_11 when v(xcore.p10)=$&half rise=1 td=23.50n
meas tran lsb0_11 when v(xcore.p15)=$&half fall=1 td=23.50n
meas tran lsb1_11 when v(xcore.p16)=$&half fall=1 td=23.50n
meas tran lsb2_11 when v(xcore.p17)=$&half fall=1 td=23.50n
meas tran lsb3_11 when v(xcore.p18)=$&half fall=1 td=23.50n
meas tran up_12 when v(xcore.p11)=$&half rise=1 td=19.90n
meas tran lsb0_12 when v(xcore.p15)=$&half fall=1 td=19.90n
meas tran lsb1_12 when v(xcore.p16)=$&half fall=1 td=19.90n
meas tran lsb2_12 when v(xcore.p17)=$&half fall=1 td=19.90n
meas tran lsb3_12 when v(xcore.p18)=$&half fall=1 td=19.90n
meas tran up_13 when v(xcore.p12)=$&half rise=1 td=16.30n
meas tran lsb0_13 when v(xcore.p15)=$&half fall=1 td=16.30n
meas tran lsb1_13 when v(xcore.p16)=$&half fall=1 td=16.30n
meas tran lsb2_13 when v(xcore.p17)=$&half fall=1 td=16.30n
meas tran lsb3_13 when v(xcore.p18)=$&half fall=1 td=16.30n
meas tran up_14 when v(xcore.p13)=$&half rise=1 td=12.70n
meas tran lsb0_14 when v(xcore.p15)=$&half fall=1 td=12.70n
meas tran lsb1_14 when v(xcore.p16)=$&half fall=1 td=12.70n
meas tran lsb2_14 when v(xcore.p17)=$&half fall=1 td=12.70n
meas tran lsb3_14 when v(xcore.p18)=$&half fall=1 td=12.70n
meas tran up_15 when v(xcore.p14)=$&half rise=1 td=9.10n
meas tran lsb0_15 when v(xcore.p15)=$&half fall=1 td=9.10n
meas tran lsb1_15 when v(xcore.p16)=$&half fall=1 td=9.10n
meas tran lsb2_15 when v(xcore.p17)=$&half fall=1 td=9.10n
meas tran lsb3_15 when v(xcore.p18)=$&half fall=1 td=9.10n

* reads on either side of each step
let first_00 = up_00
let last_00 = up_00
if lsb0_00 < first_00
  let first_00 = lsb0_00
end
if lsb0_00 > last_00
  let last_00 = lsb0_00
end
if lsb1_00 < first_00
  let first_00 = lsb1_00
end
if lsb1_00 > last_00
  let last_00 = lsb1_00
end
if lsb2_00 < first_00
  let first_00 = lsb2_00
end
if lsb2_00 > last_00
  let last_00 = lsb2_00
end
if lsb3_00 < first_00
  let first_00 = lsb3_00
end
if lsb3_00 > last_00
  let last_00 = lsb3_00
end
let mid_00 = (first_00 + last_00)/2
meas tran v_0 find v(rf) at=5.50n
let after_00 = last_00 + 0.5e-9
meas tran settled_00 find v(rf) at=$&after_00
let late_00 = last_00 + 0.8e-9
meas tran later_00 find v(rf) at=$&late_00
let v_255 = settled_00 - (later_00 - settled_00)*(after_00 - mid_00)/0.3e-9
let first_01 = up_01
let last_01 = up_01
if lsb0_01 < first_01
  let first_01 = lsb0_01
end
if lsb0_01 > last_01
  let last_01 = lsb0_01
end
if lsb1_01 < first_01
  let first_01 = lsb1_01
end
if lsb1_01 > last_01
  let last_01 = lsb1_01
end
if lsb2_01 < first_01
  let first_01 = lsb2_01
end
if lsb2_01 > last_01
  let last_01 = lsb2_01
end
if lsb3_01 < first_01
  let first_01 = lsb3_01
end
if lsb3_01 > last_01
  let last_01 = lsb3_01
end
let mid_01 = (first_01 + last_01)/2
meas tran early_01 find v(rf) at=59.20n
meas tran source_01 find v(rf) at=59.50n
let v_15 = source_01 + (source_01 - early_01)*(mid_01 - 59.50e-9)/0.3e-9
let after_01 = last_01 + 0.5e-9
meas tran settled_01 find v(rf) at=$&after_01
let late_01 = last_01 + 0.8e-9
meas tran later_01 find v(rf) at=$&late_01
let v_16 = settled_01 - (later_01 - settled_01)*(after_01 - mid_01)/0.3e-9
let first_02 = up_02
let last_02 = up_02
if lsb0_02 < first_02
  let first_02 = lsb0_02
end
if lsb0_02 > last_02
  let last_02 = lsb0_02
end
if lsb1_02 < first_02
  let first_02 = lsb1_02
end
if lsb1_02 > last_02
  let last_02 = lsb1_02
end
if lsb2_02 < first_02
  let first_02 = lsb2_02
end
if lsb2_02 > last_02
  let last_02 = lsb2_02
end
if lsb3_02 < first_02
  let first_02 = lsb3_02
end
if lsb3_02 > last_02
  let last_02 = lsb3_02
end
let mid_02 = (first_02 + last_02)/2
meas tran early_02 find v(rf) at=55.60n
meas tran source_02 find v(rf) at=55.90n
let v_31 = source_02 + (source_02 - early_02)*(mid_02 - 55.90e-9)/0.3e-9
let after_02 = last_02 + 0.5e-9
meas tran settled_02 find v(rf) at=$&after_02
let late_02 = last_02 + 0.8e-9
meas tran later_02 find v(rf) at=$&late_02
let v_32 = settled_02 - (later_02 - settled_02)*(after_02 - mid_02)/0.3e-9
let first_03 = up_03
let last_03 = up_03
if lsb0_03 < first_03
  let first_03 = lsb0_03
end
if lsb0_03 > last_03
  let last_03 = lsb0_03
end
if lsb1_03 < first_03
  let first_03 = lsb1_03
end
if lsb1_03 > last_03
  let last_03 = lsb1_03
end
if lsb2_03 < first_03
  let first_03 = lsb2_03
end
if lsb2_03 > last_03
  let last_03 = lsb2_03
end
if lsb3_03 < first_03
  let first_03 = lsb3_03
end
if lsb3_03 > last_03
  let last_03 = lsb3_03
end
let mid_03 = (first_03 + last_03)/2
meas tran early_03 find v(rf) at=52.00n
meas tran source_03 find v(rf) at=52.30n
let v_47 = source_03 + (source_03 - early_03)*(mid_03 - 52.30e-9)/0.3e-9
let after_03 = last_03 + 0.5e-9
meas tran settled_03 find v(rf) at=$&after_03
let late_03 = last_03 + 0.8e-9
meas tran later_03 find v(rf) at=$&late_03
let v_48 = settled_03 - (later_03 - settled_03)*(after_03 - mid_03)/0.3e-9
let first_04 = up_04
let last_04 = up_04
if lsb0_04 < first_04
  let first_04 = lsb0_04
end
if lsb0_04 > last_04
  let last_04 = lsb0_04
end
if lsb1_04 < first_04
  let first_04 = lsb1_04
end
if lsb1_04 > last_04
  let last_04 = lsb1_04
end
if lsb2_04 < first_04
  let first_04 = lsb2_04
end
if lsb2_04 > last_04
  let last_04 = lsb2_04
end
if lsb3_04 < first_04
  let first_04 = lsb3_04
end
if lsb3_04 > last_04
  let last_04 = lsb3_04
end
let mid_04 = (first_04 + last_04)/2
meas tran early_04 find v(rf) at=48.40n
meas tran source_04 find v(rf) at=48.70n
let v_63 = source_04 + (source_04 - early_04)*(mid_04 - 48.70e-9)/0.3e-9
let after_04 = last_04 + 0.5e-9
meas tran settled_04 find v(rf) at=$&after_04
let late_04 = last_04 + 0.8e-9
meas tran later_04 find v(rf) at=$&late_04
let v_64 = settled_04 - (later_04 - settled_04)*(after_04 - mid_04)/0.3e-9
let first_05 = up_05
let last_05 = up_05
if lsb0_05 < first_05
  let first_05 = lsb0_05
end
if lsb0_05 > last_05
  let last_05 = lsb0_05
end
if lsb1_05 < first_05
  let first_05 = lsb1_05
end
if lsb1_05 > last_05
  let last_05 = lsb1_05
end
if lsb2_05 < first_05
  let first_05 = lsb2_05
end
if lsb2_05 > last_05
  let last_05 = lsb2_05
end
if lsb3_05 < first_05
  let first_05 = lsb3_05
end
if lsb3_05 > last_05
  let last_05 = lsb3_05
end
let mid_05 = (first_05 + last_05)/2
meas tran early_05 find v(rf) at=44.80n
meas tran source_05 find v(rf) at=45.10n
let v_79 = source_05 + (source_05 - early_05)*(mid_05 - 45.10e-9)/0.3e-9
let after_05 = last_05 + 0.5e-9
meas tran settled_05 find v(rf) at=$&after_05
let late_05 = last_05 + 0.8e-9
meas tran later_05 find v(rf) at=$&late_05
let v_80 = settled_05 - (later_05 - settled_05)*(after_05 - mid_05)/0.3e-9
let first_06 = up_06
let last_06 = up_06
if lsb0_06 < first_06
  let first_06 = lsb0_06
end
if lsb0_06 > last_06
  let last_06 = lsb0_06
end
if lsb1_06 < first_06
  let first_06 = lsb1_06
end
if lsb1_06 > last_06
  let last_06 = lsb1_06
end
if lsb2_06 < first_06
  let first_06 = lsb2_06
end
if lsb2_06 > last_06
  let last_06 = lsb2_06
end
if lsb3_06 < first_06
  let first_06 = lsb3_06
end
if lsb3_06 > last_06
  let last_06 = lsb3_06
end
let mid_06 = (first_06 + last_06)/2
meas tran early_06 find v(rf) at=41.20n
meas tran source_06 find v(rf) at=41.50n
let v_95 = source_06 + (source_06 - early_06)*(mid_06 - 41.50e-9)/0.3e-9
let after_06 = last_06 + 0.5e-9
meas tran settled_06 find v(rf) at=$&after_06
let late_06 = last_06 + 0.8e-9
meas tran later_06 find v(rf) at=$&late_06
let v_96 = settled_06 - (later_06 - settled_06)*(after_06 - mid_06)/0.3e-9
let first_07 = up_07
let last_07 = up_07
if lsb0_07 < first_07
  let first_07 = lsb0_07
end
if lsb0_07 > last_07
  let last_07 = lsb0_07
end
if lsb1_07 < first_07
  let first_07 = lsb1_07
end
if lsb1_07 > last_07
  let last_07 = lsb1_07
end
if lsb2_07 < first_07
  let first_07 = lsb2_07
end
if lsb2_07 > last_07
  let last_07 = lsb2_07
end
if lsb3_07 < first_07
  let first_07 = lsb3_07
end
if lsb3_07 > last_07
  let last_07 = lsb3_07
end
let mid_07 = (first_07 + last_07)/2
meas tran early_07 find v(rf) at=37.60n
meas tran source_07 find v(rf) at=37.90n
let v_111 = source_07 + (source_07 - early_07)*(mid_07 - 37.90e-9)/0.3e-9
let after_07 = last_07 + 0.5e-9
meas tran settled_07 find v(rf) at=$&after_07
let late_07 = last_07 + 0.8e-9
meas tran later_07 find v(rf) at=$&late_07
let v_112 = settled_07 - (later_07 - settled_07)*(after_07 - mid_07)/0.3e-9
let first_08 = up_08
let last_08 = up_08
if lsb0_08 < first_08
  let first_08 = lsb0_08
end
if lsb0_08 > last_08
  let last_08 = lsb0_08
end
if lsb1_08 < first_08
  let first_08 = lsb1_08
end
if lsb1_08 > last_08
  let last_08 = lsb1_08
end
if lsb2_08 < first_08
  let first_08 = lsb2_08
end
if lsb2_08 > last_08
  let last_08 = lsb2_08
end
if lsb3_08 < first_08
  let first_08 = lsb3_08
end
if lsb3_08 > last_08
  let last_08 = lsb3_08
end
let mid_08 = (first_08 + last_08)/2
meas tran early_08 find v(rf) at=34.00n
meas tran source_08 find v(rf) at=34.30n
let v_127 = source_08 + (source_08 - early_08)*(mid_08 - 34.30e-9)/0.3e-9
let after_08 = last_08 + 0.5e-9
meas tran settled_08 find v(rf) at=$&after_08
let late_08 = last_08 + 0.8e-9
meas tran later_08 find v(rf) at=$&late_08
let v_128 = settled_08 - (later_08 - settled_08)*(after_08 - mid_08)/0.3e-9
let first_09 = up_09
let last_09 = up_09
if lsb0_09 < first_09
  let first_09 = lsb0_09
end
if lsb0_09 > last_09
  let last_09 = lsb0_09
end
if lsb1_09 < first_09
  let first_09 = lsb1_09
end
if lsb1_09 > last_09
  let last_09 = lsb1_09
end
if lsb2_09 < first_09
  let first_09 = lsb2_09
end
if lsb2_09 > last_09
  let last_09 = lsb2_09
end
if lsb3_09 < first_09
  let first_09 = lsb3_09
end
if lsb3_09 > last_09
  let last_09 = lsb3_09
end
let mid_09 = (first_09 + last_09)/2
meas tran early_09 find v(rf) at=30.40n
meas tran source_09 find v(rf) at=30.70n
let v_143 = source_09 + (source_09 - early_09)*(mid_09 - 30.70e-9)/0.3e-9
let after_09 = last_09 + 0.5e-9
meas tran settled_09 find v(rf) at=$&after_09
let late_09 = last_09 + 0.8e-9
meas tran later_09 find v(rf) at=$&late_09
let v_144 = settled_09 - (later_09 - settled_09)*(after_09 - mid_09)/0.3e-9
let first_10 = up_10
let last_10 = up_10
if lsb0_10 < first_10
  let first_10 = lsb0_10
end
if lsb0_10 > last_10
  let last_10 = lsb0_10
end
if lsb1_10 < first_10
  let first_10 = lsb1_10
end
if lsb1_10 > last_10
  let last_10 = lsb1_10
end
if lsb2_10 < first_10
  let first_10 = lsb2_10
end
if lsb2_10 > last_10
  let last_10 = lsb2_10
end
if lsb3_10 < first_10
  let first_10 = lsb3_10
end
if lsb3_10 > last_10
  let last_10 = lsb3_10
end
let mid_10 = (first_10 + last_10)/2
meas tran early_10 find v(rf) at=26.80n
meas tran source_10 find v(rf) at=27.10n
let v_159 = source_10 + (source_10 - early_10)*(mid_10 - 27.10e-9)/0.3e-9
let after_10 = last_10 + 0.5e-9
meas tran settled_10 find v(rf) at=$&after_10
let late_10 = last_10 + 0.8e-9
meas tran later_10 find v(rf) at=$&late_10
let v_160 = settled_10 - (later_10 - settled_10)*(after_10 - mid_10)/0.3e-9
let first_11 = up_11
let last_11 = up_11
if lsb0_11 < first_11
  let first_11 = lsb0_11
end
if lsb0_11 > last_11
  let last_11 = lsb0_11
end
if lsb1_11 < first_11
  let first_11 = lsb1_11
end
if lsb1_11 > last_11
  let last_11 = lsb1_11
end
if lsb2_11 < first_11
  let first_11 = lsb2_11
end
if lsb2_11 > last_11
  let last_11 = lsb2_11
end
if lsb3_11 < first_11
  let first_11 = lsb3_11
end
if lsb3_11 > last_11
  let last_11 = lsb3_11
end
let mid_11 = (first_11 + last_11)/2
meas tran early_11 find v(rf) at=23.20n
meas tran source_11 find v(rf) at=23.50n
let v_175 = source_11 + (source_11 - early_11)*(mid_11 - 23.50e-9)/0.3e-9
let after_11 = last_11 + 0.5e-9
meas tran settled_11 find v(rf) at=$&after_11
let late_11 = last_11 + 0.8e-9
meas tran later_11 find v(rf) at=$&late_11
let v_176 = settled_11 - (later_11 - settled_11)*(after_11 - mid_11)/0.3e-9
let first_12 = up_12
let last_12 = up_12
if lsb0_12 < first_12
  let first_12 = lsb0_12
end
if lsb0_12 > last_12
  let last_12 = lsb0_12
end
if lsb1_12 < first_12
  let first_12 = lsb1_12
end
if lsb1_12 > last_12
  let last_12 = lsb1_12
end
if lsb2_12 < first_12
  let first_12 = lsb2_12
end
if lsb2_12 > last_12
  let last_12 = lsb2_12
end
if lsb3_12 < first_12
  let first_12 = lsb3_12
end
if lsb3_12 > last_12
  let last_12 = lsb3_12
end
let mid_12 = (first_12 + last_12)/2
meas tran early_12 find v(rf) at=19.60n
meas tran source_12 find v(rf) at=19.90n
let v_191 = source_12 + (source_12 - early_12)*(mid_12 - 19.90e-9)/0.3e-9
let after_12 = last_12 + 0.5e-9
meas tran settled_12 find v(rf) at=$&after_12
let late_12 = last_12 + 0.8e-9
meas tran later_12 find v(rf) at=$&late_12
let v_192 = settled_12 - (later_12 - settled_12)*(after_12 - mid_12)/0.3e-9
let first_13 = up_13
let last_13 = up_13
if lsb0_13 < first_13
  let first_13 = lsb0_13
end
if lsb0_13 > last_13
  let last_13 = lsb0_13
end
if lsb1_13 < first_13
  let first_13 = lsb1_13
end
if lsb1_13 > last_13
  let last_13 = lsb1_13
end
if lsb2_13 < first_13
  let first_13 = lsb2_13
end
if lsb2_13 > last_13
  let last_13 = lsb2_13
end
if lsb3_13 < first_13
  let first_13 = lsb3_13
end
if lsb3_13 > last_13
  let last_13 = lsb3_13
end
let mid_13 = (first_13 + last_13)/2
meas tran early_13 find v(rf) at=16.00n
meas tran source_13 find v(rf) at=16.30n
let v_207 = source_13 + (source_13 - early_13)*(mid_13 - 16.30e-9)/0.3e-9
let after_13 = last_13 + 0.5e-9
meas tran settled_13 find v(rf) at=$&after_13
let late_13 = last_13 + 0.8e-9
meas tran later_13 find v(rf) at=$&late_13
let v_208 = settled_13 - (later_13 - settled_13)*(after_13 - mid_13)/0.3e-9
let first_14 = up_14
let last_14 = up_14
if lsb0_14 < first_14
  let first_14 = lsb0_14
end
if lsb0_14 > last_14
  let last_14 = lsb0_14
end
if lsb1_14 < first_14
  let first_14 = lsb1_14
end
if lsb1_14 > last_14
  let last_14 = lsb1_14
end
if lsb2_14 < first_14
  let first_14 = lsb2_14
end
if lsb2_14 > last_14
  let last_14 = lsb2_14
end
if lsb3_14 < first_14
  let first_14 = lsb3_14
end
if lsb3_14 > last_14
  let last_14 = lsb3_14
end
let mid_14 = (first_14 + last_14)/2
meas tran early_14 find v(rf) at=12.40n
meas tran source_14 find v(rf) at=12.70n
let v_223 = source_14 + (source_14 - early_14)*(mid_14 - 12.70e-9)/0.3e-9
let after_14 = last_14 + 0.5e-9
meas tran settled_14 find v(rf) at=$&after_14
let late_14 = last_14 + 0.8e-9
meas tran later_14 find v(rf) at=$&late_14
let v_224 = settled_14 - (later_14 - settled_14)*(after_14 - mid_14)/0.3e-9
let first_15 = up_15
let last_15 = up_15
if lsb0_15 < first_15
  let first_15 = lsb0_15
end
if lsb0_15 > last_15
  let last_15 = lsb0_15
end
if lsb1_15 < first_15
  let first_15 = lsb1_15
end
if lsb1_15 > last_15
  let last_15 = lsb1_15
end
if lsb2_15 < first_15
  let first_15 = lsb2_15
end
if lsb2_15 > last_15
  let last_15 = lsb2_15
end
if lsb3_15 < first_15
  let first_15 = lsb3_15
end
if lsb3_15 > last_15
  let last_15 = lsb3_15
end
let mid_15 = (first_15 + last_15)/2
meas tran early_15 find v(rf) at=8.80n
meas tran source_15 find v(rf) at=9.10n
let v_239 = source_15 + (source_15 - early_15)*(mid_15 - 9.10e-9)/0.3e-9
let after_15 = last_15 + 0.5e-9
meas tran settled_15 find v(rf) at=$&after_15
let late_15 = last_15 + 0.8e-9
meas tran later_15 find v(rf) at=$&late_15
let v_240 = settled_15 - (later_15 - settled_15)*(after_15 - mid_15)/0.3e-9
let lsb = (v_255 - v_0)/255
let dnl_01 = (v_16 - v_15)/lsb - 1
let dnl_02 = (v_32 - v_31)/lsb - 1
let dnl_03 = (v_48 - v_47)/lsb - 1
let dnl_04 = (v_64 - v_63)/lsb - 1
let dnl_05 = (v_80 - v_79)/lsb - 1
let dnl_06 = (v_96 - v_95)/lsb - 1
let dnl_07 = (v_112 - v_111)/lsb - 1
let dnl_08 = (v_128 - v_127)/lsb - 1
let dnl_09 = (v_144 - v_143)/lsb - 1
let dnl_10 = (v_160 - v_159)/lsb - 1
let dnl_11 = (v_176 - v_175)/lsb - 1
let dnl_12 = (v_192 - v_191)/lsb - 1
let dnl_13 = (v_208 - v_207)/lsb - 1
let dnl_14 = (v_224 - v_223)/lsb - 1
let dnl_15 = (v_240 - v_239)/lsb - 1
let dnl_max = 0
if abs(dnl_01) > dnl_max
  let dnl_max = abs(dnl_01)
end
if abs(dnl_02) > dnl_max
  let dnl_max = abs(dnl_02)
end
if abs(dnl_03) > dnl_max
  let dnl_max = abs(dnl_03)
end
if abs(dnl_04) > dnl_max
  let dnl_max = abs(dnl_04)
end
if abs(dnl_05) > dnl_max
  let dnl_max = abs(dnl_05)
end
if abs(dnl_06) > dnl_max
  let dnl_max = abs(dnl_06)
end
if abs(dnl_07) > dnl_max
  let dnl_max = abs(dnl_07)
end
if abs(dnl_08) > dnl_max
  let dnl_max = abs(dnl_08)
end
if abs(dnl_09) > dnl_max
  let dnl_max = abs(dnl_09)
end
if abs(dnl_10) > dnl_max
  let dnl_max = abs(dnl_10)
end
if abs(dnl_11) > dnl_max
  let dnl_max = abs(dnl_11)
end
if abs(dnl_12) > dnl_max
  let dnl_max = abs(dnl_12)
end
if abs(dnl_13) > dnl_max
  let dnl_max = abs(dnl_13)
end
if abs(dnl_14) > dnl_max
  let dnl_max = abs(dnl_14)
end
if abs(dnl_15) > dnl_max
  let dnl_max = abs(dnl_15)
end
let lsb_mv = lsb*1000
echo "lsb_mv = $&lsb_mv"
echo "dnl_b01 = $&dnl_01"
echo "dnl_b02 = $&dnl_02"
echo "dnl_b03 = $&dnl_03"
echo "dnl_b04 = $&dnl_04"
echo "dnl_b05 = $&dnl_05"
echo "dnl_b06 = $&dnl_06"
echo "dnl_b07 = $&dnl_07"
echo "dnl_b08 = $&dnl_08"
echo "dnl_b09 = $&dnl_09"
echo "dnl_b10 = $&dnl_10"
echo "dnl_b11 = $&dnl_11"
echo "dnl_b12 = $&dnl_12"
echo "dnl_b13 = $&dnl_13"
echo "dnl_b14 = $&dnl_14"
echo "dnl_b15 = $&dnl_15"
echo "dnl_max_lsb = $&dnl_max"
.endc
.end
