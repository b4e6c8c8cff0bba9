div: receiver, tree and divider, sclk edges against carrier cycles at fc and 1.3 fc

.param fc=915meg
.param fh={1.3*fc}
.csparam half={vdd/2}
.csparam fc={fc}
.csparam fh={fh}

vdd vdd 0 {vdd}
vss vss 0 0

* NAND clock input of a cell, the leaf wire is in the tree
.subckt leafload a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt chain lo_p lo_n en sclk ck l0 l19 dt dc vdd vss
xrx lo_p lo_n en ck vdd vss rx
xtree ck l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 dt dc x3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss clktree
xdiv dt dc en sclk vdd vss div
xl0 l0 vdd vss leafload
xl1 l1 vdd vss leafload
xl2 l2 vdd vss leafload
xl3 l3 vdd vss leafload
xl4 l4 vdd vss leafload
xl5 l5 vdd vss leafload
xl6 l6 vdd vss leafload
xl7 l7 vdd vss leafload
xl8 l8 vdd vss leafload
xl9 l9 vdd vss leafload
xl10 l10 vdd vss leafload
xl11 l11 vdd vss leafload
xl12 l12 vdd vss leafload
xl13 l13 vdd vss leafload
xl14 l14 vdd vss leafload
xl15 l15 vdd vss leafload
xl16 l16 vdd vss leafload
xl17 l17 vdd vss leafload
xl18 l18 vdd vss leafload
xl19 l19 vdd vss leafload
* 20 flip-flop clock pins of the control block (36 fF in the kit's Liberty) as
* four inv_4 inputs, and the sclk wire as an estimate
xf0 sclk vss vss vdd vdd f0 sky130_fd_sc_hd__inv_4
xf1 sclk vss vss vdd vdd f1 sky130_fd_sc_hd__inv_4
xf2 sclk vss vss vdd vdd f2 sky130_fd_sc_hd__inv_4
xf3 sclk vss vss vdd vdd f3 sky130_fd_sc_hd__inv_4
csclk sclk vss 10f
.ends

* LO, 0.25 V open circuit behind 50 ohm a side
vpa spa 0 sin(0 0.25 {fc})
vna sna 0 sin(0 -0.25 {fc})
rpa spa loa_p 50
rna sna loa_n 50
vpb spb 0 sin(0 0.25 {fh})
vnb snb 0 sin(0 -0.25 {fh})
rpb spb lob_p 50
rnb snb lob_n 50

* enable through a kit buffer
vena ena 0 pwl(0 0 5n 0 5.2n {vdd})
xen ena vss vss vdd vdd en sky130_fd_sc_hd__buf_2

xa loa_p loa_n en sclka cka l0a l19a dta dca vdd vss chain
xb lob_p lob_n en sclkb ckb l0b l19b dtb dcb vdd vss chain

.tran 5p 55.5n 0 20p

.control
save v(sclka) v(sclkb) v(l0a) v(l19a)
run

* Rising sclk crossings of vdd/2 over 32 carrier cycles from 20 ns, which the run only just holds
* at fc. A divider that stops, divides wrongly or starts an sclk period late gives a count other than 8.
let t0 = 20e-9
let sa = v(sclka) gt half
let sb = v(sclkb) gt half
let n = length(sa)
let wa = (time ge t0) * (time lt t0 + 32 / fc)
let wb = (time ge t0) * (time lt t0 + 32 / fh)
let ea = sa[1,n-1] * (1 - sa[0,n-2]) * wa[1,n-1]
let eb = sb[1,n-1] * (1 - sb[0,n-2]) * wb[1,n-1]
let counta = mean(ea) * length(ea)
let countb = mean(eb) * length(eb)
echo "sclk edges in 32 carrier cycles: $&counta at fc, $&countb at 1.3 fc"
let err = abs(counta - 8)
if abs(countb - 8) > err
  let err = abs(countb - 8)
end
echo "ratio_error = $&err"

* leaf duty cycle and skew at fc, for the design notes
meas tran lr1 when v(l0a)=half rise=30
meas tran lf1 when v(l0a)=half fall=30
meas tran lr2 when v(l0a)=half rise=31
meas tran kr1 when v(l19a)=half rise=30
let duty = (lf1 - lr1) / (lr2 - lr1)
let skew = (kr1 - lr1) * 1e12
echo "leaf l0 duty $&duty, l19 against l0 $&skew ps"
.endc
.end
