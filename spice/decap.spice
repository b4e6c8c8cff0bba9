* MOS decoupling of the macro on vdd and vddpa

* Thin-oxide nfet_01v8 with the gate on the rail and drain, source and body on vss: 7.9 fF/um2 at tt
* (6 by 4 um fingers, AC run at 915 MHz). l = 4 keeps the channel's series resistance low at fc.
* Each rail is split into four pieces, one in each free corner beside the array and the finals' row,
* and each piece into three copies of at most 100 fingers, since the kit's model selection fails on
* a single device of 200 fingers or more.
.subckt decap vdd vddpa vss

* vddpa: 220 pF. At full code the finals take about 18 pC a carrier period, nearly all of it within the
* plates' rising edges, so 5% droop at 1.62 V needs 18 pC / 81 mV.
xpa0 vss vddpa vss vss sky130_fd_pr__nfet_01v8 w=576 l=4 nf=96 m=3 ad=83.52 as=83.52 pd=603.84 ps=603.84
xpa1 vss vddpa vss vss sky130_fd_pr__nfet_01v8 w=576 l=4 nf=96 m=3 ad=83.52 as=83.52 pd=603.84 ps=603.84
xpa2 vss vddpa vss vss sky130_fd_pr__nfet_01v8 w=576 l=4 nf=96 m=3 ad=83.52 as=83.52 pd=603.84 ps=603.84
xpa3 vss vddpa vss vss sky130_fd_pr__nfet_01v8 w=576 l=4 nf=96 m=3 ad=83.52 as=83.52 pd=603.84 ps=603.84

* vdd: 200 pF for the 16 pC a period of the receiver, tree, pre-drivers and finals' gates at 1.62 V
xd0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=528 l=4 nf=88 m=3 ad=76.56 as=76.56 pd=553.52 ps=553.52
xd1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=528 l=4 nf=88 m=3 ad=76.56 as=76.56 pd=553.52 ps=553.52
xd2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=528 l=4 nf=88 m=3 ad=76.56 as=76.56 pd=553.52 ps=553.52
xd3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=528 l=4 nf=88 m=3 ad=76.56 as=76.56 pd=553.52 ps=553.52
.ends decap
