padtrac mismatch: up and dn currents with the output held, inputs static
.include benches/pad_load.inc
.param vout=0.8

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
vout pad 0 {vout}
.csparam vdd_level = {vdd}

.control
set num_threads=1

* up held, then dn held
* Both currents go to the constant plot, because each op opens a plot of its own.
let iup = 0
let idn = 0
op
let const.iup = i(vmeter)
alter vup dc=0
alter vdn dc=$&vdd_level
op
let const.idn = -i(vmeter)
setplot const

if (iup < 50u) or (idn < 50u)
  echo "mismatch: a source does not carry the pump current"
  quit 1
end

let mismatch_pct = 200*(iup - idn)/(iup + idn)
let iup_ua = 1e6*iup
let idn_ua = 1e6*idn
print mismatch_pct iup_ua idn_ua
.endc
.end
