padtrac model currents: up and dn source currents at three output voltages, inputs held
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
dc vout 0.45 1.15 0.35
let iup = i(vmeter)
alter vup dc=0
alter vdn dc=$&vdd_level
dc vout 0.45 1.15 0.35
let idn = -i(vmeter)

if (length(v(pad)) <> 3) or (abs(v(pad)[0] - 0.45) > 1m) or (abs(v(pad)[1] - 0.8) > 1m) or (abs(v(pad)[2] - 1.15) > 1m)
  echo "model currents: the sweep misses 0.45, 0.8 or 1.15 V"
  quit 1
end

let i_up_low_ua = 1e6*dc1.iup[0]
let i_up_mid_ua = 1e6*dc1.iup[1]
let i_up_high_ua = 1e6*dc1.iup[2]
let i_dn_low_ua = 1e6*idn[0]
let i_dn_mid_ua = 1e6*idn[1]
let i_dn_high_ua = 1e6*idn[2]
print i_up_low_ua i_up_mid_ua i_up_high_ua i_dn_low_ua i_dn_mid_ua i_dn_high_ua
.endc
.end
