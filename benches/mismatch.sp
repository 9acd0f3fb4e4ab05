padtrac mismatch: up and dn currents over the output window, inputs held
.include benches/pad_load.inc

xcore up dn run rd_up rd_dn iref out_int tup tdn vsp vsn vdd 0 padtrac_core
xmux test_up test_dn tup tdn test run rd_up rd_dn vdd 0 padtrac_testmux
xres out_int out 0 padtrac_padres
xload pad vdd 0 padtrac_pad_load

* pfd stand-in loads on the starve rails
xmsp vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

vdd vdd 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vup up 0 {vdd}
vdn dn 0 0
vtest_up test_up 0 0
vtest_dn test_dn 0 0
vtest test 0 0.8
vmeter out pad 0
vout pad 0 0.8
.csparam vdd_level = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0.45 1.15 0.07
let iup = i(vmeter)
alter vup dc=0
alter vdn dc=$&vdd_level
dc vout 0.45 1.15 0.07
let idn = -i(vmeter)
wrdata currents.dat dc1.iup idn

* both sweeps must hold the window edges and the middle
let points = length(v(pad))
let middle = floor(points/2)
let window_error = abs(v(pad)[0] - 0.45) + abs(v(pad)[points - 1] - 1.15) + abs(v(pad)[middle] - 0.8)
let window_error = window_error + abs(dc1.v(pad)[0] - 0.45) + abs(dc1.v(pad)[length(dc1.v(pad)) - 1] - 1.15)
if (points < 11) or (length(dc1.v(pad)) <> points) or (window_error > 1m)
  echo "mismatch: the sweep misses the window edges or its middle"
  quit 1
end

let error = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
let mismatch_pct = vecmax(error)
let iup_mid_ua = 1e6*dc1.iup[middle]
let idn_mid_ua = 1e6*idn[middle]
print mismatch_pct iup_mid_ua idn_mid_ua
.endc
.end
