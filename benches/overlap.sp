pfd minimum overlap at zero phase error

.param period={1/37.1e6}
.param tclock=30n
.csparam half={vdd/2}
.csparam tlast={tclock+5*period-0.5n}
.csparam tfrom={tclock+period}
.csparam tto={tclock+6*period}
.csparam tstop={tclock+6*period+1n}

* supplies, the pfd on its own
vsupply vsupply 0 {vdd}
vpfd vpfd 0 {vdd}

* starve bias diodes
in_bias vsupply vsn 25u
xdiode_n vsn vsn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_bias vsp 0 25u
xdiode_p vsp vsp vsupply vsupply sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clocks
* Two REF edges, then one DIV edge, clear the detector from any state. The 37.1 MHz
* clocks start at tclock and add to the clearing pulses, which have ended by then.
vref_clear ref_clear 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
vref_clock ref_source ref_clear pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})
vdiv_clear div_clear 0 pwl(0 0 15n 0 15.1n {vdd} 17n {vdd} 17.1n 0)
vdiv_clock div_source div_clear pulse(0 {vdd} {tclock} 100p 100p {period/2-100p} {period})
xbuffer_ref ref_source 0 0 vsupply vsupply ref sky130_fd_sc_hd__buf_2
xbuffer_div div_source 0 0 vsupply vsupply div sky130_fd_sc_hd__buf_2

xpfd ref div up dn vsp vsn vpfd 0 padtrac_pfd

* pump driver inputs, nand2 with the other input high
xup_p1 up_load up vsupply vsupply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_p2 up_load vsupply vsupply vsupply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_n1 up_load up up_stack 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_n2 up_stack vsupply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_up up 0 5f
xdn_p1 dn_load dn vsupply vsupply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_p2 dn_load vsupply vsupply vsupply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n1 dn_load dn dn_stack 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n2 dn_stack vsupply 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_dn dn 0 5f

.control
set num_threads=1
save v(up) v(dn) i(vpfd)
tran 10p $&tstop

* A failed measure keeps the value it had, so each starts out of range and is checked.
let width_up = -1
let width_dn = -1
let current_pfd = 1
let up_cleared = -1
let dn_cleared = -1
meas tran up_cleared find v(up) at=29n
meas tran dn_cleared find v(dn) at=29n
meas tran width_up trig v(up) val=$&half rise=1 td=$&tlast targ v(up) val=$&half fall=1 td=$&tlast
meas tran width_dn trig v(dn) val=$&half rise=1 td=$&tlast targ v(dn) val=$&half fall=1 td=$&tlast
meas tran current_pfd avg i(vpfd) from=$&tfrom to=$&tto

let failed = 0
if width_up <= 0
  echo "overlap: no UP pulse in the last cycle"
  let failed = 1
end
if width_dn <= 0
  echo "overlap: no DN pulse in the last cycle"
  let failed = 1
end
if current_pfd >= 0
  echo "overlap: no supply current measured"
  let failed = 1
end
if (up_cleared < -0.05) or (up_cleared > half/5) or (dn_cleared < -0.05) or (dn_cleared > half/5)
  echo "overlap: UP or DN still high after the clearing sequence"
  let failed = 1
end
if failed
  quit 1
end

let tov_up_ns = width_up*1e9
let tov_dn_ns = width_dn*1e9
let width_skew_ps = (width_up-width_dn)*1e12
let idd_pfd_ua = -current_pfd*1e6
print tov_up_ns tov_dn_ns width_skew_ps idd_pfd_ua
.endc
.end
