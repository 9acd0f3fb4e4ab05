padtrac zerophase: net charge per cycle at zero phase error
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param vout=0.8
.param period={1/37.1e6}
* toggling before the measured cycle, five rail time constants of at most 0.1 us
.param warmup=0.5u
.param last_cycle={2 + ceil(warmup/period + 0.5)}
.csparam last_from = {5n+(last_cycle-0.5)*period}
.csparam last_to = {5n+(last_cycle+0.5)*period}
.csparam before_from = {5n+(last_cycle-1.5)*period}
.csparam before_to = {5n+(last_cycle-0.5)*period}
.csparam stop = {5n+(last_cycle+0.5)*period+1n}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing, then both clocks in phase from cycle 2
* The clearing holds UP for about 33 ns and pulls DUMP down, and the gate
* charge shifts the rails, so the measured cycle begins warmup after cycle 2.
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
save i(vmeter) v(xdut.xcore.vcp) v(xdut.xcore.vcn)
option reltol=1e-4
tran 20p $&stop 0 500p

* each measure starts out of range and is checked
let q_last = 1
let q_before = -1
let vcp_last = -1
let vcp_before = -1
let vcn_last = -1
let vcn_before = -1
meas tran q_last integ i(vmeter) from=$&last_from to=$&last_to
meas tran q_before integ i(vmeter) from=$&before_from to=$&before_to
meas tran vcp_last avg v(xdut.xcore.vcp) from=$&last_from to=$&last_to
meas tran vcp_before avg v(xdut.xcore.vcp) from=$&before_from to=$&before_to
meas tran vcn_last avg v(xdut.xcore.vcn) from=$&last_from to=$&last_to
meas tran vcn_before avg v(xdut.xcore.vcn) from=$&before_from to=$&before_to
if (q_last = 1) or (q_before = -1)
  echo "zerophase: a cycle's charge was not measured"
  quit 1
end
if (vcp_last <= 0) or (vcp_before <= 0) or (vcn_last <= 0) or (vcn_before <= 0)
  echo "zerophase: a rail level was not measured"
  quit 1
end

let q0_signed_fc = 1e15*q_last
let q0_fc = abs(q0_signed_fc)
let settling_fc = 1e15*(q_last - q_before)
let vcp_settling_mv = 1e3*(vcp_last - vcp_before)
let vcn_settling_mv = 1e3*(vcn_last - vcn_before)
if abs(settling_fc) > 0.2
  echo "zerophase: the charge per cycle has not settled"
  print settling_fc vcp_settling_mv vcn_settling_mv
  quit 1
end
print q0_fc q0_signed_fc settling_fc vcp_settling_mv vcn_settling_mv
.endc
.end
