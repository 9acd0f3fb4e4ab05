padtrac clearing: two reference edges then one divider edge, from each power-up state
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param start=1
.param up0={start == 1 ? 1 : 0} dn0={start == 2 ? 1 : 0}
.csparam up0 = {up0}
.csparam dn0 = {dn0}
.csparam vdd_level = {vdd}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* power-up state of the flip-flops (start 0: both low, 1: UP high, 2: DN high)
.ic v(xdut.xpfd.xup.state)={up0*vdd} v(xdut.xpfd.xup.slave)={(1 - up0)*vdd}
+ v(xdut.xpfd.xdn.state)={dn0*vdd} v(xdut.xpfd.xdn.slave)={(1 - dn0)*vdd}

xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vdiv_src div_src 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest_up test_up 0 0
vtest_dn test_dn 0 0
vtest test 0 0.8
vmeter out pad 0
vout pad 0 0.8

.control
set num_threads=1
save v(xdut.up) v(xdut.dn)
tran 50p 80n 0 100p
meas tran up_start find v(xdut.up) at=4n
meas tran dn_start find v(xdut.dn) at=4n
meas tran up_end max v(xdut.up) from=60n to=80n
meas tran dn_end max v(xdut.dn) from=60n to=80n

let start_error = abs(up_start/vdd_level - up0) + abs(dn_start/vdd_level - dn0)
let residue_pct = 100*up_end/vdd_level
if dn_end > up_end
  let residue_pct = 100*dn_end/vdd_level
end
if start_error > 0.2
  let residue_pct = 100
end
print residue_pct up_start dn_start
.endc
.end
