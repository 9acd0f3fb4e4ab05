padtrac startup: pump currents after a supply ramp from 0 V
.include circuits/padtrac.spice
.include benches/pad_load.inc

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* supply and reference ramp together, the reference with 0.2 V of compliance
vdd vdd 0 pwl(0 0 2u {vdd})
bref vdd iref i = 25u*min(1, max(v(vdd, iref), 0)/0.2)

* clocks idle, read UP then read DN
vref ref 0 0
vdiv div 0 0
vtest_up test_up 0 pwl(0 0 2u {vdd} 4u {vdd} 4.01u 0)
vtest_dn test_dn 0 pwl(0 0 4u 0 4.01u {vdd})
vtest test 0 0.8
vmeter out pad 0
vout pad 0 0.8

.control
set num_threads=1
save i(vtest)
tran 2n 6u 0 20n uic

* each measure starts out of range and is checked
let read_up = 1
let read_dn = 1
meas tran read_up avg i(vtest) from=3.5u to=4u
meas tran read_dn avg i(vtest) from=5.5u to=6u
if (read_up = 1) or (read_dn = 1)
  echo "startup: a test-pin current was not measured"
  quit 1
end

* the source farther from its design current
let up_ua = 1e6*read_up
let dn_ua = -1e6*read_dn
let current_ua = up_ua
if abs(dn_ua - 100) > abs(up_ua - 100)
  let current_ua = dn_ua
end
print current_ua up_ua dn_ua
.endc
.end
