* small core for the model's netlist reader: the array with a few parasitics and one final
.subckt core g0 rf vddpa vss
X1 rf p0 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X2 rf p0 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X32 rf p1 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X33 rf p1 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X34 rf p2 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X35 rf p2 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X36 rf p3 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X37 rf p3 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X38 rf p4 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X39 rf p4 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X40 rf p5 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X41 rf p5 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X42 rf p6 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X43 rf p6 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X44 rf p7 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X45 rf p7 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X46 rf p8 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X47 rf p8 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X48 rf p9 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X49 rf p9 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X50 rf p10 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X51 rf p10 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X52 rf p11 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X53 rf p11 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X54 rf p12 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X55 rf p12 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X56 rf p13 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X57 rf p13 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X58 rf p14 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X59 rf p14 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X3 xarray_n0 p15 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X4 xarray_n0 p19 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X5 xarray_n1 p16 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X6 xarray_n2 p17 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X7 rf p18 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X8 xarray_n0 xarray_n1 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X9 xarray_n0 xarray_n1 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X10 xarray_n1 xarray_n2 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X11 xarray_n1 xarray_n2 sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X12 xarray_n2 rf sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X13 xarray_n2 rf sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X14 xarray_n2 rf sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X20 xarray_n0 vss vss sky130_fd_pr__res_high_po_0p35 l=100
X21 xarray_n1 vss vss sky130_fd_pr__res_high_po_0p35 l=100
X22 xarray_n2 vss vss sky130_fd_pr__res_high_po_0p35 l=100
Xm1 p0 g0 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24
C1 p0 rf 3f
C2 p0 vss 150f
C3 xarray_n1 vss 10f
C4 rf vss 40f
C5 xarray_n2 p0 1f
C6 g0 p0 5.0e-15
.ends
