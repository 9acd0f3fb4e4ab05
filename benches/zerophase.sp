padtrac zerophase: net charge per cycle at zero phase error
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param vout=0.8
.param period={1/37.1e6}
.csparam last_from = {5n+12.5*period}
.csparam last_to = {5n+13.5*period}
.csparam before_from = {5n+11.5*period}
.csparam before_to = {5n+12.5*period}
.csparam stop = {5n+13.5*period+1n}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing, then both clocks in phase
* The clearing holds UP for about 33 ns and pulls DUMP down, so eleven cycles
* pass before the one that is measured.
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pulse(0 {vdd} {5n-50p} 100p 100p {period/2-100p} {period})
vdiv_src div_src 0 pwl(0 0 38n 0 38.1n {vdd} 48n {vdd} 48.1n 0
+ {5n+2*period-50p} 0 {5n+2*period+50p} {vdd} {5n+2.5*period-50p} {vdd} {5n+2.5*period+50p} 0 {5n+3*period-50p} 0)
+ r={5n+2*period-50p}

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest_up test_up 0 0
vtest_dn test_dn 0 0
vtest test 0 0.8
vmeter out pad 0
vout pad 0 {vout}

.control
set num_threads=1
save i(vmeter)
option reltol=1e-4
tran 20p $&stop 0 500p

* each measure starts out of range and is checked
let q_last = 1
let q_before = -1
meas tran q_last integ i(vmeter) from=$&last_from to=$&last_to
meas tran q_before integ i(vmeter) from=$&before_from to=$&before_to
let q0_signed_fc = 1e15*q_last
let q0_fc = abs(q0_signed_fc)
let settling_fc = 1e15*(q_last - q_before)
if (q_last = 1) or (q_before = -1)
  echo "zerophase: a cycle's charge was not measured"
  quit 1
end
if abs(settling_fc) > 0.2
  echo "zerophase: the charge per cycle has not settled"
  quit 1
end
print q0_fc q0_signed_fc settling_fc
.endc
.end
