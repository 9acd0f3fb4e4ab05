padtrac supply: supply current with the pump toggling at 37.1 MHz
.include circuits/padtrac.spice
.include benches/pad_load.inc
.param period={1/37.1e6}
* toggling before the average, five rail time constants of at most 0.1 us
.param warmup=0.5u
.param start={5n+(2+ceil(warmup/period))*period} stop={start+10*period}
.csparam stop = {stop}
.csparam start = {start}

xdut ref div iref test_up test_dn out test vdd 0 padtrac
xload pad vdd 0 padtrac_pad_load

* clearing, then both clocks in phase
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
vout pad 0 0.8

.control
set num_threads=1
save i(vdd)
tran 20p $&stop 0 20p
meas tran idd_avg avg i(vdd) from=$&start to=$&stop
let idd_ma = -idd_avg*1e3
print idd_ma
.endc
.end
