padtrac lock: closed loop with the scaled filter and a VCO model
.include circuits/padtrac.spice
.include benches/pad_load.inc
.include benches/lock_vco.inc
.param period={1/37.1e6} vstart={0.8 - 0.02*256*37.1e6/930e6}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload out vdd 0 padtrac_pad_load

* scaled loop filter
r1 out filter 18.5k
c1 filter 0 34.5p
c2 out 0 0.3p
.ic v(filter)={vstart} v(out)={vstart}

* two reference edges clear the detector before the first divider edge at half a cycle
xvco out vco_div vdd 0 padtrac_vco
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv vco_div 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2
vref_src ref_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 3n {vdd} 3.1n 0
+ 5.95n 0 6.05n {vdd} {5.95n+period/2} {vdd} {6.05n+period/2} 0 {5.95n+period} 0) r=5.95n

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vref_supply vref_top 0 {vdd}
iref vref_top iref 25u
vtest_up test_up 0 0
vtest_dn test_dn 0 0
vtest test 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(out) v(filter)
option reltol=1e-4
tran 20p 5u 0 500p
wrdata lock.dat v(ref) v(div)
meas tran vctl_end avg v(filter) from=4u to=5u
.endc
.end
