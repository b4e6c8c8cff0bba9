* standby: power-down current of the whole circuit after two entries, worse of the two
* Copy a enters power-down by rst_n falling with the LO running. Copy b runs at code 255, then en falls
* and its LO stops 5 ns later. en rises at 6 ns, and both enter at 96 ns, once ready has risen and the
* code has reached the cells (ready rose about 78 ns after en at ff_hot). The current is averaged over two
* windows of 9 carrier periods from 60 ns after entry, so copy a's LO coupling averages out, and the two
* must agree.
.include ../spice/sarcap.spice

.param fc=915meg tentry=96n twait=60n tstop={tentry+twait+18/fc+0.1n}
.csparam tentry={tentry}
.csparam twait={twait}
.csparam fc={fc}
* LO of copy b stops at the first zero crossing 5 ns after entry
.param tlostop={ceil((tentry+5n)*2*fc)/(2*fc)}

vbench vbuf 0 {vdd}

* copy a: supplies
vvdd_a vdd_a 0 {vdd}
vvddpa_a vddpa_a 0 {vdd}
* copy a: LO from 50 ohm a side
vlop_a srcp_a 0 sin(0 0.25 {fc} 0 0 0)
vlon_a srcn_a 0 sin(0 0.25 {fc} 0 0 180)
rlop_a srcp_a lo_p_a 50
rlon_a srcn_a lo_n_a 50
* copy a: control lines through kit buffers
vrst_a rst_src_a 0 pwl(0 0 5n 0 5.1n {vdd} {tentry} {vdd} {tentry+0.1n} 0)
ven_a en_src_a 0 pwl(0 0 6n 0 6.1n {vdd})
xbrst_a rst_src_a 0 0 vbuf vbuf rst_n_a sky130_fd_sc_hd__buf_2
xben_a en_src_a 0 0 vbuf vbuf en_a sky130_fd_sc_hd__buf_2
vcode_a code_a 0 {vdd}
xdut_a lo_p_a lo_n_a en_a rst_n_a code_a code_a code_a code_a code_a code_a code_a code_a sclk_a ready_a rf_a vddpa_a vdd_a 0 sarcap
csclk_a sclk_a 0 20f
cready_a ready_a 0 10f
xnet_a rf_a load_a 0 network
rload_a load_a 0 50

* copy b: supplies
vvdd_b vdd_b 0 {vdd}
vvddpa_b vddpa_b 0 {vdd}
* copy b: LO from 50 ohm a side, stopped at a zero crossing 5 ns after en falls
blop_b srcp_b 0 v = 0.25*sin(6.283185307*{fc}*time)*(time < {tlostop} ? 1 : 0)
blon_b srcn_b 0 v = -0.25*sin(6.283185307*{fc}*time)*(time < {tlostop} ? 1 : 0)
rlop_b srcp_b lo_p_b 50
rlon_b srcn_b lo_n_b 50
* copy b: control lines through kit buffers
vrst_b rst_src_b 0 pwl(0 0 5n 0 5.1n {vdd})
ven_b en_src_b 0 pwl(0 0 6n 0 6.1n {vdd} {tentry} {vdd} {tentry+0.1n} 0)
xbrst_b rst_src_b 0 0 vbuf vbuf rst_n_b sky130_fd_sc_hd__buf_2
xben_b en_src_b 0 0 vbuf vbuf en_b sky130_fd_sc_hd__buf_2
vcode_b code_b 0 {vdd}
xdut_b lo_p_b lo_n_b en_b rst_n_b code_b code_b code_b code_b code_b code_b code_b code_b sclk_b ready_b rf_b vddpa_b vdd_b 0 sarcap
csclk_b sclk_b 0 20f
cready_b ready_b 0 10f
xnet_b rf_b load_b 0 network
rload_b load_b 0 50

.include network.spice

.tran 5p {tstop} 0 50p
.control
save i(vvdd_a) i(vvddpa_a) i(vvdd_b) i(vvddpa_b) v(ready_a) v(ready_b)
run

* both copies must be in Run at code 255 at their entry: ready, then one sclk period for the code
meas tran t_ready_a when v(ready_a)=0.9 rise=1
meas tran t_ready_b when v(ready_b)=0.9 rise=1
let tlatest = tentry - 5.5e-9
let reached = 1
if t_ready_a > tlatest
  let reached = 0
end
if t_ready_b > tlatest
  let reached = 0
end

* two windows of 9 carrier periods each
let ta = tentry + twait
let tb = ta + 9 / fc
let tc = tb + 9 / fc
meas tran idd_a1 avg i(vvdd_a) from=$&ta to=$&tb
meas tran iddpa_a1 avg i(vvddpa_a) from=$&ta to=$&tb
meas tran idd_b1 avg i(vvdd_b) from=$&ta to=$&tb
meas tran iddpa_b1 avg i(vvddpa_b) from=$&ta to=$&tb
meas tran idd_a2 avg i(vvdd_a) from=$&tb to=$&tc
meas tran iddpa_a2 avg i(vvddpa_a) from=$&tb to=$&tc
meas tran idd_b2 avg i(vvdd_b) from=$&tb to=$&tc
meas tran iddpa_b2 avg i(vvddpa_b) from=$&tb to=$&tc
let a1 = -1e6*(idd_a1 + iddpa_a1)
let a2 = -1e6*(idd_a2 + iddpa_a2)
let b1 = -1e6*(idd_b1 + iddpa_b1)
let b2 = -1e6*(idd_b2 + iddpa_b2)
let idd_a_ua = (a1 + a2) / 2
let idd_b_ua = (b1 + b2) / 2
print a1 a2 b1 b2 idd_a_ua idd_b_ua

* A current still moving by more than 5% (or 20 nA) between the windows has not settled, and a longer
* wait would give another figure, so the run gives none. 30 ns after entry vdd still fell by 8% a window.
let settled = 1
if abs(a2 - a1) > 0.05 * abs(a2) + 0.02
  let settled = 0
end
if abs(b2 - b1) > 0.05 * abs(b2) + 0.02
  let settled = 0
end

let idd_ua = idd_a_ua
if idd_b_ua > idd_a_ua
  let idd_ua = idd_b_ua
end
if reached < 0.5
  echo standby: a copy was not in Run at code 255 at its entry
else
  if settled < 0.5
    echo standby: the current had not settled 60 ns after entry
  else
    print idd_ua
  end
end
.endc
