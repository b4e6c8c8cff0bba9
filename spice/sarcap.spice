* sarcap top level: hierarchy only
* The control block's netlist is written by `make ctrl` from rtl/sarcap_ctrl.sv.

.include ../build/ctrl/sarcap_ctrl.spice

* Amplifier without its control and divider: receiver, tree, retime bank, cells and core. The benches that step
* the data lines themselves (ampm and its kin) hold this level.
.subckt pa lo_p lo_n en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 dt dc rf vddpa vdd vss

* clock path
xrx lo_p lo_n en ck vdd vss rx
xtree ck l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 dt dc x3 ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 rb2 rb3 vdd vss clktree

* retime bank beside the trunk, clocked by x3 and cleared while en is low
xretime x3 en u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 ru0 ru1 ru2 ru3 ru4 ru5 ru6 ru7 ru8 ru9 ru10 ru11 ru12 ru13 ru14 rb0 rb1 rb2 rb3 vdd vss retime

* unit cells: 15 unary, 4 LSB, 1 dummy held off
xcell0 l0 x3 ru0 g0 vdd vss cell
xcell1 l1 x3 ru1 g1 vdd vss cell
xcell2 l2 x3 ru2 g2 vdd vss cell
xcell3 l3 x3 ru3 g3 vdd vss cell
xcell4 l4 x3 ru4 g4 vdd vss cell
xcell5 l5 x3 ru5 g5 vdd vss cell
xcell6 l6 x3 ru6 g6 vdd vss cell
xcell7 l7 x3 ru7 g7 vdd vss cell
xcell8 l8 x3 ru8 g8 vdd vss cell
xcell9 l9 x3 ru9 g9 vdd vss cell
xcell10 l10 x3 ru10 g10 vdd vss cell
xcell11 l11 x3 ru11 g11 vdd vss cell
xcell12 l12 x3 ru12 g12 vdd vss cell
xcell13 l13 x3 ru13 g13 vdd vss cell
xcell14 l14 x3 ru14 g14 vdd vss cell
xcell15 l15 x3 rb0 g15 vdd vss cell
xcell16 l16 x3 rb1 g16 vdd vss cell
xcell17 l17 x3 rb2 g17 vdd vss cell
xcell18 l18 x3 rb3 g18 vdd vss cell
xcell19 l19 x3 vss g19 vdd vss cell

* finals and array
xcore g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 rf vddpa vss core

* estimated wire loads: data lines run about 150 um from the control block to the bank, and the
* retimed lines about 120 um along the trunk loads to the cells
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
cw_ru0 ru0 vss 10f
cw_ru1 ru1 vss 10f
cw_ru2 ru2 vss 10f
cw_ru3 ru3 vss 10f
cw_ru4 ru4 vss 10f
cw_ru5 ru5 vss 10f
cw_ru6 ru6 vss 10f
cw_ru7 ru7 vss 10f
cw_ru8 ru8 vss 10f
cw_ru9 ru9 vss 10f
cw_ru10 ru10 vss 10f
cw_ru11 ru11 vss 10f
cw_ru12 ru12 vss 10f
cw_ru13 ru13 vss 10f
cw_ru14 ru14 vss 10f
cw_rb0 rb0 vss 10f
cw_rb1 rb1 vss 10f
cw_rb2 rb2 vss 10f
cw_rb3 rb3 vss 10f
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
