* sarcap top level: hierarchy only
* The control block's netlist is written by `make ctrl` from rtl/sarcap_ctrl.sv.

.include ../build/ctrl/sarcap_ctrl.spice

* Amplifier without its control and divider: receiver, tree, cells and core. The benches that step
* the data lines themselves (ampm and its kin) hold this level.
.subckt pa lo_p lo_n en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 dt dc rf vddpa vdd vss

* clock path
xrx lo_p lo_n en ck vdd vss rx
xtree ck l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 dt dc u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b2 b3 vdd vss clktree

* unit cells: 15 unary, 4 LSB, 1 dummy held off
xcell0 l0 u0 g0 vdd vss cell
xcell1 l1 u1 g1 vdd vss cell
xcell2 l2 u2 g2 vdd vss cell
xcell3 l3 u3 g3 vdd vss cell
xcell4 l4 u4 g4 vdd vss cell
xcell5 l5 u5 g5 vdd vss cell
xcell6 l6 u6 g6 vdd vss cell
xcell7 l7 u7 g7 vdd vss cell
xcell8 l8 u8 g8 vdd vss cell
xcell9 l9 u9 g9 vdd vss cell
xcell10 l10 u10 g10 vdd vss cell
xcell11 l11 u11 g11 vdd vss cell
xcell12 l12 u12 g12 vdd vss cell
xcell13 l13 u13 g13 vdd vss cell
xcell14 l14 u14 g14 vdd vss cell
xcell15 l15 b0 g15 vdd vss cell
xcell16 l16 b1 g16 vdd vss cell
xcell17 l17 b2 g17 vdd vss cell
xcell18 l18 b3 g18 vdd vss cell
xcell19 l19 vss g19 vdd vss cell

* finals and array
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa vss core

* estimated wire loads: data lines run about 150 um from the control block to the cells
cw_u0 u0 vss 12f
cw_u1 u1 vss 12f
cw_u2 u2 vss 12f
cw_u3 u3 vss 12f
cw_u4 u4 vss 12f
cw_u5 u5 vss 12f
cw_u6 u6 vss 12f
cw_u7 u7 vss 12f
cw_u8 u8 vss 12f
cw_u9 u9 vss 12f
cw_u10 u10 vss 12f
cw_u11 u11 vss 12f
cw_u12 u12 vss 12f
cw_u13 u13 vss 12f
cw_u14 u14 vss 12f
cw_b0 b0 vss 12f
cw_b1 b1 vss 12f
cw_b2 b2 vss 12f
cw_b3 b3 vss 12f
.ends pa

.subckt sarcap lo_p lo_n en rst_n code0 code1 code2 code3 code4 code5 code6 code7 sclk ready rf vddpa vdd vss
xpa lo_p lo_n rx_en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 dt dc rf vddpa vdd vss pa
xdiv dt dc rx_en sclk vdd vss div
xctrl sclk rst_n en code0 code1 code2 code3 code4 code5 code6 code7 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 rx_en ready vdd vss sarcap_ctrl

* decoupling on vdd and vddpa
xdecap vdd vddpa vss decap

* estimated: sclk runs to the control block's clock pins and the pin
cw_sclk sclk vss 20f
* estimated: rx_en runs to the receiver and the divider
cw_rx_en rx_en vss 15f
.ends sarcap
