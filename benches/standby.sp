* standby: power-down current of the whole circuit after two entries, worse of the two
* Copy a enters power-down by rst_n falling with the LO running. Copy b runs at code 255, then en falls
* and its LO stops 5 ns later. Each is measured over 20 ns, 100 ns after its entry at tentry = 120 ns;
* the windows in .control are written out, since .param values do not reach it.
.include ../spice/sarcap.spice

.param fc=915meg tentry=120n tstop={tentry+120n}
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
ven_a en_src_a 0 pwl(0 0 10n 0 10.1n {vdd})
xbrst_a rst_src_a 0 0 vbuf vbuf rst_n_a sky130_fd_sc_hd__buf_2
xben_a en_src_a 0 0 vbuf vbuf en_a sky130_fd_sc_hd__buf_2
vcode_a code_src_a 0 {vdd}
xbcode0_a code_src_a 0 0 vbuf vbuf code0_a sky130_fd_sc_hd__buf_2
xbcode1_a code_src_a 0 0 vbuf vbuf code1_a sky130_fd_sc_hd__buf_2
xbcode2_a code_src_a 0 0 vbuf vbuf code2_a sky130_fd_sc_hd__buf_2
xbcode3_a code_src_a 0 0 vbuf vbuf code3_a sky130_fd_sc_hd__buf_2
xbcode4_a code_src_a 0 0 vbuf vbuf code4_a sky130_fd_sc_hd__buf_2
xbcode5_a code_src_a 0 0 vbuf vbuf code5_a sky130_fd_sc_hd__buf_2
xbcode6_a code_src_a 0 0 vbuf vbuf code6_a sky130_fd_sc_hd__buf_2
xbcode7_a code_src_a 0 0 vbuf vbuf code7_a sky130_fd_sc_hd__buf_2
xdut_a lo_p_a lo_n_a en_a rst_n_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a sclk_a ready_a rf_a vddpa_a vdd_a 0 sarcap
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
ven_b en_src_b 0 pwl(0 0 10n 0 10.1n {vdd} {tentry} {vdd} {tentry+0.1n} 0)
xbrst_b rst_src_b 0 0 vbuf vbuf rst_n_b sky130_fd_sc_hd__buf_2
xben_b en_src_b 0 0 vbuf vbuf en_b sky130_fd_sc_hd__buf_2
vcode_b code_src_b 0 {vdd}
xbcode0_b code_src_b 0 0 vbuf vbuf code0_b sky130_fd_sc_hd__buf_2
xbcode1_b code_src_b 0 0 vbuf vbuf code1_b sky130_fd_sc_hd__buf_2
xbcode2_b code_src_b 0 0 vbuf vbuf code2_b sky130_fd_sc_hd__buf_2
xbcode3_b code_src_b 0 0 vbuf vbuf code3_b sky130_fd_sc_hd__buf_2
xbcode4_b code_src_b 0 0 vbuf vbuf code4_b sky130_fd_sc_hd__buf_2
xbcode5_b code_src_b 0 0 vbuf vbuf code5_b sky130_fd_sc_hd__buf_2
xbcode6_b code_src_b 0 0 vbuf vbuf code6_b sky130_fd_sc_hd__buf_2
xbcode7_b code_src_b 0 0 vbuf vbuf code7_b sky130_fd_sc_hd__buf_2
xdut_b lo_p_b lo_n_b en_b rst_n_b code0_b code1_b code2_b code3_b code4_b code5_b code6_b code7_b sclk_b ready_b rf_b vddpa_b vdd_b 0 sarcap
csclk_b sclk_b 0 20f
cready_b ready_b 0 10f
xnet_b rf_b load_b 0 network
rload_b load_b 0 50

.include network.spice

.tran 5p {tstop} 0 20p
.control
save i(vvdd_a) i(vvddpa_a) i(vvdd_b) i(vvddpa_b) v(ready_a) v(ready_b)
run
* both copies must reach Run before their entry at 120 ns
meas tran t_ready_a when v(ready_a)=0.9 rise=1
meas tran t_ready_b when v(ready_b)=0.9 rise=1
* window 100 ns to 120 ns after entry
meas tran idd_a avg i(vvdd_a) from=220n to=240n
meas tran iddpa_a avg i(vvddpa_a) from=220n to=240n
meas tran idd_b avg i(vvdd_b) from=220n to=240n
meas tran iddpa_b avg i(vvddpa_b) from=220n to=240n
let idd_a_ua = -1e6*(idd_a + iddpa_a)
let idd_b_ua = -1e6*(idd_b + iddpa_b)
let idd_ua = idd_a_ua
if idd_b_ua > idd_a_ua
  let idd_ua = idd_b_ua
end
print idd_a_ua idd_b_ua
* no figure unless both copies reached Run before their entry
let reached = 1
if t_ready_a > 120e-9
  let reached = 0
end
if t_ready_b > 120e-9
  let reached = 0
end
if reached > 0.5
  print idd_ua
else
  echo standby: a copy was not in Run at its entry
end
.endc
