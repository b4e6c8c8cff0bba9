rxloop: clock receiver self-bias loop, Tian probe at the bias node

vdd vdd 0 {vdd}
vss vss 0 0

* enable held high through a kit buffer
vena ena 0 {vdd}
xen ena vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* Balanced operating point: no LO, each input terminated in its 50-ohm source.
rpa loa_p vss 50
rna loa_n vss 50
rpb lob_p vss 50
rnb lob_n vss 50

* closed-loop reference
xref loa_p loa_n en cka vdd vss rx
xtref cka l0a l1a l2a l3a l4a l5a l6a l7a l8a l9a l10a l11a l12a l13a l14a l15a l16a l17a l18a l19a dta dca x3a vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss clktree

* Loop opened between the branch that drives the bias node (fb) and everything it
* biases (tails and input resistors).
xopen lob_p lob_n en ckb fb bias vdd vss rx_core
xtopen ckb l0b l1b l2b l3b l4b l5b l6b l7b l8b l9b l10b l11b l12b l13b l14b l15b l16b l17b l18b l19b dtb dcb x3b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss clktree
vprobe fb bias dc 0 ac 1
iprobe vss bias dc 0 ac 0

.control
save v(bias) i(vprobe) v(xref.bias)
op
print v(xref.bias) v(bias)

* Tian's method: a voltage injection, then a current injection, combined into
* the return ratio T (positive at low frequency for negative feedback).
ac dec 20 1k 100g
let v1 = v(bias)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 100g
let i2 = i(vprobe)
let tv = -(ac1.v1 + 1) / ac1.v1
let ti = -i2 / (1 + i2)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let tdc = tmag[0]
let phdc = tph[0]
echo "loop gain at 1 kHz $&tdc, phase $&phdc deg"
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=fu
let phase_margin = 180 + phu
echo "phase_margin_deg = $&phase_margin"
.endc
.end
