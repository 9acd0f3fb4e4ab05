padtrac testpin: test-pin current against output current
.include circuits/padtrac.spice
.include benches/pad_load.inc

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing, a lone reference edge (UP held), then two divider edges (DN held)
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0)
vdiv_src div_src 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 750n 0 750.1n {vdd} 760n {vdd} 760.1n 0 800n 0 800.1n {vdd} 810n {vdd} 810.1n 0)

* read UP, then read DN
vtest_up test_up 0 pwl(0 0 1450n 0 1450.1n {vdd} 2100n {vdd} 2100.1n 0)
vtest_dn test_dn 0 pwl(0 0 2100n 0 2100.1n {vdd})

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest test 0 0.8
vmeter out pad 0
vout pad 0 0.8

.control
set num_threads=1
save i(vmeter) i(vtest)
tran 1n 2700n 0 5n

* each measure starts at zero and is checked
let out_up = 0
let out_dn = 0
let test_up_avg = 0
let test_dn_avg = 0
meas tran out_up avg i(vmeter) from=600n to=700n
meas tran out_dn avg i(vmeter) from=1300n to=1400n
meas tran test_up_avg avg i(vtest) from=1950n to=2050n
meas tran test_dn_avg avg i(vtest) from=2600n to=2700n

* UP sources and DN sinks the pump current on OUT and on TEST
let failed = 0
if (out_up < 90u) or (out_dn > -90u)
  echo "testpin: UP or DN does not carry the pump current on OUT"
  let failed = 1
end
if (test_up_avg < 90u) or (test_dn_avg > -90u)
  echo "testpin: UP or DN does not carry the pump current on TEST"
  let failed = 1
end
let out_up_ua = 1e6*out_up
let out_dn_ua = -1e6*out_dn
let test_up_ua = 1e6*test_up_avg
let test_dn_ua = -1e6*test_dn_avg
if failed
  print out_up_ua out_dn_ua test_up_ua test_dn_ua
  quit 1
end

let up_error = 100*abs(test_up_avg - out_up)/abs(out_up)
let dn_error = 100*abs(test_dn_avg - out_dn)/abs(out_dn)
let error_pct = up_error
if dn_error > up_error
  let error_pct = dn_error
end
print error_pct up_error dn_error out_up_ua out_dn_ua test_up_ua test_dn_ua
.endc
.end
