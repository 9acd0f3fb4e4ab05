padtrac modechange: DUMP and net charge per cycle 0.5 us after a read mode
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param read=1
.param period={1/37.1e6} tclock=70n
* toggling before the settled cycle, five rail time constants of at most 0.1 us
.param warmup=0.5u
.param settled_cycle={6 + ceil(warmup/period + 0.5)}
.param after_cycle={settled_cycle + 36}
.param tread={tclock + (settled_cycle + 1.25)*period}
.param tleave={tclock + (after_cycle - 0.5)*period - 500n}
.csparam vdd_level = {vdd}
.csparam settled_from = {tclock + (settled_cycle - 0.5)*period}
.csparam settled_to = {tclock + (settled_cycle + 0.5)*period}
.csparam first_from = {tclock + (after_cycle - 16.5)*period}
.csparam first_to = {tclock + (after_cycle - 15.5)*period}
.csparam read_from = {tleave - 100n}
.csparam read_to = {tleave}
.csparam after_from = {tclock + (after_cycle - 0.5)*period}
.csparam after_to = {tclock + (after_cycle + 0.5)*period}
.csparam stop = {tclock + (after_cycle + 0.5)*period + 1n}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clocks
* The 37.1 MHz clocks are in phase and gated by kit cells. They start in cycle
* 6, after the first clearing sequence. The settled figures come from the
* first cycle that begins warmup after that. The read mode follows with the
* clocks stopped, then its clearing sequence and 16 cycles of clocks, the
* last of which starts 0.5 us after the read mode ends.
vclock clock 0 pulse(0 {vdd} {tclock-50p} 100p 100p {period/2-100p} {period})
vclock_enable clock_enable 0 pwl(0 0 {tclock+5.75*period} 0 {tclock+5.75*period+0.1n} {vdd}
+ {tclock+(settled_cycle+0.75)*period} {vdd} {tclock+(settled_cycle+0.75)*period+0.1n} 0
+ {tclock+(after_cycle-16.25)*period} 0 {tclock+(after_cycle-16.25)*period+0.1n} {vdd})
vref_clear ref_clear 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ {tleave+20n} 0 {tleave+20.1n} {vdd} {tleave+30n} {vdd} {tleave+30.1n} 0
+ {tleave+40n} 0 {tleave+40.1n} {vdd} {tleave+50n} {vdd} {tleave+50.1n} 0)
vdiv_clear div_clear 0 pwl(0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ {tleave+60n} 0 {tleave+60.1n} {vdd} {tleave+70n} {vdd} {tleave+70.1n} 0)
xgate_ref clock clock_enable ref_clear 0 0 vbuf vbuf ref_src sky130_fd_sc_hd__a21o_1
xgate_div clock clock_enable div_clear 0 0 vbuf vbuf div_src sky130_fd_sc_hd__a21o_1
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2

* read UP (read 1) or read DN (read 2) once the clocks have stopped
vtest_up test_up 0 pwl(0 0 {tread} 0 {tread+0.1n} {read == 1 ? vdd : 0} {tleave} {read == 1 ? vdd : 0} {tleave+0.1n} 0)
vtest_dn test_dn 0 pwl(0 0 {tread} 0 {tread+0.1n} {read == 2 ? vdd : 0} {tleave} {read == 2 ? vdd : 0} {tleave+0.1n} 0)

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest test 0 0.8
vmeter out pad 0
vout pad 0 0.8

.control
set num_threads=1
save i(vmeter) i(vtest) v(xdut.xcore.dump) v(xdut.xcore.vcp) v(xdut.xcore.vcn) v(xdut.up) v(xdut.dn)
option reltol=1e-4
tran 20p $&stop 0 500p

* each measure starts out of range and is checked
let q_settled = 1
let q_first = 1
let q_after = 1
let dump_settled = -1
let dump_read = -1
let dump_after = -1
let vcp_settled = -1
let vcp_after = -1
let vcn_settled = -1
let vcn_after = -1
let read_current = 0
let up_pulses = -1
let dn_pulses = -1
meas tran q_settled integ i(vmeter) from=$&settled_from to=$&settled_to
meas tran q_first integ i(vmeter) from=$&first_from to=$&first_to
meas tran q_after integ i(vmeter) from=$&after_from to=$&after_to
meas tran dump_settled avg v(xdut.xcore.dump) from=$&settled_from to=$&settled_to
meas tran dump_read avg v(xdut.xcore.dump) from=$&read_from to=$&read_to
meas tran dump_after avg v(xdut.xcore.dump) from=$&after_from to=$&after_to
meas tran vcp_settled avg v(xdut.xcore.vcp) from=$&settled_from to=$&settled_to
meas tran vcp_after avg v(xdut.xcore.vcp) from=$&after_from to=$&after_to
meas tran vcn_settled avg v(xdut.xcore.vcn) from=$&settled_from to=$&settled_to
meas tran vcn_after avg v(xdut.xcore.vcn) from=$&after_from to=$&after_to
meas tran read_current avg i(vtest) from=$&read_from to=$&read_to
meas tran up_pulses max v(xdut.up) from=$&after_from to=$&after_to
meas tran dn_pulses max v(xdut.dn) from=$&after_from to=$&after_to

let failed = 0
if (q_settled = 1) or (q_first = 1) or (q_after = 1)
  echo "modechange: a charge was not measured"
  let failed = 1
end
if (dump_settled <= 0) or (dump_read <= 0) or (dump_after <= 0) or (vcp_settled <= 0) or (vcp_after <= 0) or (vcn_settled <= 0) or (vcn_after <= 0)
  echo "modechange: a level was not measured"
  let failed = 1
end
if (up_pulses < vdd_level/2) or (dn_pulses < vdd_level/2)
  echo "modechange: no UP or DN pulse in the measured cycle"
  let failed = 1
end
if abs(read_current) < 90u
  echo "modechange: the read mode did not deliver the pump current to TEST"
  let failed = 1
end
if failed
  quit 1
end

let dump_error_mv = 1e3*abs(dump_after - dump_settled)
let charge_error_fc = 1e15*abs(q_after - q_settled)
let q_settled_fc = 1e15*q_settled
let q_first_fc = 1e15*q_first
let q_after_fc = 1e15*q_after
let dump_read_v = dump_read
let vcp_shift_mv = 1e3*(vcp_after - vcp_settled)
let vcn_shift_mv = 1e3*(vcn_after - vcn_settled)
let read_ua = 1e6*abs(read_current)
print dump_error_mv charge_error_fc q_settled_fc q_first_fc q_after_fc dump_settled dump_read_v
print vcp_shift_mv vcn_shift_mv read_ua
.endc
.end
