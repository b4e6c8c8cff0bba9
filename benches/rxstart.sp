rxstart: clock receiver start-up from power-down, bias node started at vss and at vdd

.param fc=915meg
.csparam half={vdd/2}
.csparam fc={fc}

vdd vdd 0 {vdd}
vss vss 0 0

* LO, 0.25 V open circuit behind 50 ohm a side, one source pair per receiver
vpl spl 0 sin(0 0.25 {fc})
vnl snl 0 sin(0 -0.25 {fc})
rpl spl lol_p 50
rnl snl lol_n 50
vph sph 0 sin(0 0.25 {fc})
vnh snh 0 sin(0 -0.25 {fc})
rph sph loh_p 50
rnh snh loh_n 50

* enable through a kit buffer
vena ena 0 pwl(0 0 5n 0 5.2n {vdd})
xen ena vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* receivers, each loaded by its own tree
xlow lol_p lol_n en cklow vdd vss rx
* rx_core is rx with its bias node brought out, since ngspice rejects an
* expression in .ic on a node inside a subcircuit
xhigh loh_p loh_n en ckhigh biash biash vdd vss rx_core
xtlow cklow l0a l1a l2a l3a l4a l5a l6a l7a l8a l9a l10a l11a l12a l13a l14a l15a l16a l17a l18a l19a dta dca x3a vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss clktree
xthigh ckhigh l0b l1b l2b l3b l4b l5b l6b l7b l8b l9b l10b l11b l12b l13b l14b l15b l16b l17b l18b l19b dtb dcb x3b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss clktree

* The self-bias node floats in power-down, so start it at both rails.
.ic v(xlow.bias)=0
.ic v(biash)={vdd}

.tran 5p 45n 0 20p

.control
save v(en) v(cklow) v(ckhigh)
run

* Start-up is measured from en crossing vdd/2 to the first rising edge of the
* receiver output after which every period is within 5% of 1/fc and every duty
* cycle is within 0.05 of the final duty (mean of the last 10 cycles). Edges are
* counted first, so every measure below refers to an edge that exists.
* The run ends 40 ns after en. A receiver still disturbed within the last 10 cycles
* gives no figure, so a start-up beyond about 25 ns fails instead of passing late.
meas tran ten when v(en)=half rise=1
let worst = 0
let settled = 1
foreach side cklow ckhigh
  let s = v($side) gt half
  let n = length(s)
  let edges = s[1,n-1] * (1 - s[0,n-2])
  let nrise = mean(edges) * length(edges)
  if nrise < 20
    echo "$side: only $&nrise rising edges, receiver not running"
    let settled = 0
  else
    let last = nrise - 1
    let first = last - 10
    let dsum = 0
    let k = first
    while k < last
      let kn = k + 1
      meas tran ra when v($side)=half rise=$&k
      meas tran fa when v($side)=half fall=$&k
      meas tran rb when v($side)=half rise=$&kn
      let dsum = dsum + (fa - ra) / (rb - ra)
      let k = k + 1
    end
    let dfinal = dsum / 10
    let tgood = 0
    let k = 1
    while k < last
      let kn = k + 1
      meas tran ra when v($side)=half rise=$&k
      meas tran fa when v($side)=half fall=$&k
      meas tran rb when v($side)=half rise=$&kn
      let period = rb - ra
      let duty = (fa - ra) / period
      if tgood = 0
        let tgood = ra
      end
      if abs(period * fc - 1) > 0.05 or abs(duty - dfinal) > 0.05 or fa < ra or fa > rb
        let tgood = rb
      end
      let k = k + 1
    end
    let tstart = (tgood - ten) * 1e9
    echo "$side: start-up $&tstart ns, final duty $&dfinal"
    meas tran tfinal when v($side)=half rise=$&first
    if tgood >= tfinal
      echo "$side: disturbed within the last 10 cycles, not settled"
      let settled = 0
    end
    if tstart > worst
      let worst = tstart
    end
  end
end
if settled = 1
  echo "startup_ns = $&worst"
end
.endc
.end
