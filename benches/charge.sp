padtrac charge: net charge per cycle against phase error
.include circuits/padtrac.spice
.include benches/pad_load.inc
.include benches/charge_stimulus.inc
.param vout=0.8
.csparam charge_start = {charge_start}
.csparam charge_stop = {charge_stop}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* reference and divider clocks through kit buffers
xbref ref_src 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
xbdiv div_src 0 0 vbuf vbuf div sky130_fd_sc_hd__buf_2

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
set wr_singlescale
set wr_vecnames
save i(vmeter) v(xdut.xcore.vcp) v(xdut.xcore.vcn) v(xdut.xcore.dump)
option reltol=1e-4
tran 20p $&charge_stop 0 500p
wrdata charge.dat i(vmeter)
meas tran vcp_pp pp v(xdut.xcore.vcp) from=$&charge_start to=$&charge_stop
meas tran vcn_pp pp v(xdut.xcore.vcn) from=$&charge_start to=$&charge_stop
meas tran dump_min min v(xdut.xcore.dump) from=$&charge_start to=$&charge_stop
meas tran dump_max max v(xdut.xcore.dump) from=$&charge_start to=$&charge_stop
.endc
.end
