padtrac overlap: minimum UP and DN pulses at zero phase error
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param period={1/37.1e6} tclock=70n
* toggling before the measured cycle, five rail time constants of at most 0.1 us
.param warmup=0.5u
.param last_cycle={ceil(warmup/period)}
.csparam half={vdd/2}
.csparam vdd_level={vdd}
.csparam tlast={tclock+last_cycle*period-0.5n}
.csparam tbefore={tclock+(last_cycle-1)*period-0.5n}
.csparam tstop={tclock+last_cycle*period+3n}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing, then both clocks in phase from tclock
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_clear ref_clear 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0)
vref_clock ref_src ref_clear pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})
vdiv_clear div_clear 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0)
vdiv_clock div_src div_clear pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})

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
tran 20p $&tstop 0 20p

* each measure starts out of range and is checked
let up_cleared = -1
let dn_cleared = -1
let width_up = -1
let width_dn = -1
let before_up = -1
let before_dn = -1
meas tran up_cleared max v(xdut.up) from=60n to=69n
meas tran dn_cleared max v(xdut.dn) from=60n to=69n
meas tran width_up trig v(xdut.up) val=$&half rise=1 td=$&tlast targ v(xdut.up) val=$&half fall=1 td=$&tlast
meas tran width_dn trig v(xdut.dn) val=$&half rise=1 td=$&tlast targ v(xdut.dn) val=$&half fall=1 td=$&tlast
meas tran before_up trig v(xdut.up) val=$&half rise=1 td=$&tbefore targ v(xdut.up) val=$&half fall=1 td=$&tbefore
meas tran before_dn trig v(xdut.dn) val=$&half rise=1 td=$&tbefore targ v(xdut.dn) val=$&half fall=1 td=$&tbefore

let failed = 0
if (width_up <= 0) or (width_dn <= 0) or (before_up <= 0) or (before_dn <= 0)
  echo "overlap: an UP or DN pulse is missing"
  let failed = 1
end
if (up_cleared < -0.05) or (up_cleared > vdd_level/10) or (dn_cleared < -0.05) or (dn_cleared > vdd_level/10)
  echo "overlap: UP or DN high after the clearing sequence"
  let failed = 1
end
if failed
  quit 1
end

let tov_up_ns = width_up*1e9
let tov_dn_ns = width_dn*1e9
let width_skew_ps = (width_up-width_dn)*1e12
let drift_ps = max(abs(width_up-before_up), abs(width_dn-before_dn))*1e12
print tov_up_ns tov_dn_ns width_skew_ps drift_ps
.endc
.end
