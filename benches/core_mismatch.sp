padtrac core mismatch: up and dn currents of the drawn core alone, output held, inputs static

xcore up dn run rd_up rd_dn iref out_int tup tdn vsp vsn vdd 0 padtrac_core

* pfd stand-in loads on the starve rails
xmsp vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

vdd vdd 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u

* normal mode, up held
vup up 0 {vdd}
vdn dn 0 0
vrun run 0 {vdd}
vrd_up rd_up 0 0
vrd_dn rd_dn 0 0

* test cascode drains at the test pin level; their cascodes are off
vtup tup 0 0.8
vtdn tdn 0 0.8
vout out_int 0 0.8
.csparam vdd_level = {vdd}

.control
set num_threads=1
dc vout 0.45 1.15 0.175
let iup = i(vout)
alter vup dc=0
alter vdn dc=$&vdd_level
dc vout 0.45 1.15 0.175
let idn = -i(vout)

* both sweeps must be whole and carry the pump current
let points = length(dc1.iup) + length(idn)
if points = 10 & vecmin(dc1.iup) > 50u & vecmin(idn) > 50u
  let error = 200*abs(dc1.iup - idn)/(dc1.iup + idn)
  let mismatch_pct = vecmax(error)
  let iup_mid_ua = 1e6*dc1.iup[2]
  let idn_mid_ua = 1e6*idn[2]
  print mismatch_pct iup_mid_ua idn_mid_ua
else
  echo "core_mismatch: a sweep is short or carries no pump current"
end
.endc
.end
