padtrac leakage: output current in park
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param vout=0.45

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing: two reference edges, then one divider edge
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vdiv_src div_src 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest_up test_up 0 {vdd}
vtest_dn test_dn 0 {vdd}
vtest test 0 0.8
vmeter out pad 0
vout pad 0 {vout}

.control
set num_threads=1
save i(vmeter)
tran 1n 5u 0 10n
meas tran leak_avg avg i(vmeter) from=2u to=3u
meas tran late_avg avg i(vmeter) from=4u to=5u
let leak_na = abs(leak_avg)*1e9
let leak_late_na = abs(late_avg)*1e9
let leak_signed_na = leak_avg*1e9
print leak_na leak_late_na leak_signed_na
.endc
.end
