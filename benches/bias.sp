padtrac bias: branch currents against their design values
.include benches/pad_load.inc
.csparam vdd_level = {vdd}

* the top level's blocks and wire loads, one level down
* Inner nets of the drawn core are probed through its instance in the deck, where
* their flat extracted names are found, and not through a schematic parent.
xpfd ref div up dn vsp_rail vsn_rail vdd 0 padtrac_pfd
xmux test_up test_dn tup tdn test run rd_up rd_dn vdd 0 padtrac_testmux
xcore up dn run rd_up rd_dn iref out_int tup tdn vsp_rail vsn_rail vdd 0 padtrac_core
xres out_int out 0 padtrac_padres
cwup up 0 10f
cwdn dn 0 10f
cwrun run 0 15f
cwrdu rd_up 0 15f
cwrdd rd_dn 0 15f
cwvsp vsp_rail 0 10f
cwvsn vsn_rail 0 10f
cwtup tup 0 20f
cwtdn tdn 0 20f
cwout out_int 0 30f
xload pad vdd 0 padtrac_pad_load

* clearing, then clocks idle in normal mode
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

* replicas
* Device names change in an extracted core, so each branch is read by a replica of
* its current-setting device held at the node voltages probed in the chip. The
* replicas must keep the netlists' sizes. The reference diode's replica must give
* back IREF, which checks the probes.
vrep_supply rep_supply 0 {vdd}
vrep_vbn rep_vbn 0 0
vrep_vbp rep_vbp 0 {vdd}
vrep_pm rep_pm 0 {vdd}
vrep_vsp rep_vsp 0 {vdd}
vrep_vsn rep_vsn 0 0
xrep_reference rep_reference rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_reference rep_reference 0 0
xrep_start rep_start rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_start rep_start 0 0
xrep_feed rep_feed rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_feed rep_feed 0 0
xrep_vsp rep_vsp_drain rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_vsp_drain rep_vsp_drain 0 0
xrep_vcp rep_vcp rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_vcp rep_vcp 0 0
xrep_dn rep_dn rep_vbn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
vrep_dn rep_dn 0 0
xrep_up rep_up rep_vbp rep_supply rep_supply sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
vrep_up rep_up 0 0
xrep_vsn rep_vsn_drain rep_pm rep_supply rep_supply sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vrep_vsn_drain rep_vsn_drain 0 0
xrep_vcn rep_vcn rep_pm rep_supply rep_supply sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
vrep_vcn rep_vcn 0 0
xrep_steer rep_steer rep_vsn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrep_steer rep_steer 0 0
xrep_pullup rep_pullup rep_vsp rep_supply rep_supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep_pullup rep_pullup 0 0
xrep_divider rep_supply rep_dump 0 sky130_fd_pr__res_high_po w=0.69 l=48
vrep_dump rep_dump 0 0

.control
set num_threads=1
save v(xcore.vbn) v(xcore.vbp) v(xcore.xbias.pm) v(vsp_rail) v(vsn_rail)
+ v(xcore.vcp) v(xcore.vcn) v(xcore.xbias.xnr) v(xcore.xbias.xnf)
+ v(xcore.xpump.xp) v(xcore.xpump.xn) v(xpfd.steer) v(up) v(dn)
+ v(xcore.dump) i(vdd) i(vrep_dump)
+ i(vrep_reference) i(vrep_start) i(vrep_feed) i(vrep_vsp_drain) i(vrep_vcp) i(vrep_dn)
+ i(vrep_up) i(vrep_vsn_drain) i(vrep_vcn) i(vrep_steer) i(vrep_pullup)
tran 1n 500n 0 5n

* probed voltages, each out of range until its measure finds it
let vbn = -1
let vbp = -1
let pm = -1
let vsp = -1
let vsn = -1
let vcp = -1
let vcn = -1
let xnr = -1
let xnf = -1
let xp = -1
let xn = -1
let steer = -1
let up_level = -1
let dn_level = -1
let vbn_drift = -1
let dump = -1
let idle_supply = 1
meas tran vbn avg v(xcore.vbn) from=400n to=500n
meas tran vbp avg v(xcore.vbp) from=400n to=500n
meas tran pm avg v(xcore.xbias.pm) from=400n to=500n
meas tran vsp avg v(vsp_rail) from=400n to=500n
meas tran vsn avg v(vsn_rail) from=400n to=500n
meas tran vcp avg v(xcore.vcp) from=400n to=500n
meas tran vcn avg v(xcore.vcn) from=400n to=500n
meas tran xnr avg v(xcore.xbias.xnr) from=400n to=500n
meas tran xnf avg v(xcore.xbias.xnf) from=400n to=500n
meas tran xp avg v(xcore.xpump.xp) from=400n to=500n
meas tran xn avg v(xcore.xpump.xn) from=400n to=500n
meas tran steer avg v(xpfd.steer) from=400n to=500n
meas tran up_level max v(up) from=400n to=500n
meas tran dn_level max v(dn) from=400n to=500n
meas tran vbn_drift pp v(xcore.vbn) from=400n to=500n
meas tran dump avg v(xcore.dump) from=400n to=500n
meas tran idle_supply avg i(vdd) from=400n to=500n

let failed = 0
if (vbn <= 0) or (vbp <= 0) or (pm <= 0) or (vsp <= 0) or (vsn <= 0) or (vcp <= 0) or (vcn <= 0)
  echo "bias: a bias voltage was not measured"
  let failed = 1
end
if (xnr <= 0) or (xnf <= 0) or (xp <= 0) or (xn <= 0) or (steer <= 0) or (dump <= 0) or (up_level < -0.1) or (dn_level < -0.1) or (vbn_drift < 0) or (idle_supply >= 0)
  echo "bias: a drain voltage or logic level was not measured"
  let failed = 1
end
if (up_level > vdd_level/10) or (dn_level > vdd_level/10)
  echo "bias: UP or DN high after the clearing sequence"
  let failed = 1
end
if vbn_drift > 1m
  echo "bias: VBN not settled"
  let failed = 1
end
if failed
  quit 1
end

* replicas at the probed voltages
* The pull-up starve idles in triode, so its replica sits at the VSP diode's own
* drain voltage and reads the ratio of the copy.
alter vrep_vbn dc = vbn
alter vrep_vbp dc = vbp
alter vrep_pm dc = pm
alter vrep_vsp dc = vsp
alter vrep_vsn dc = vsn
alter vrep_reference dc = xnr
alter vrep_start dc = pm
alter vrep_feed dc = xnf
alter vrep_vsp_drain dc = vsp
alter vrep_vcp dc = vcp
alter vrep_dn dc = xn
alter vrep_up dc = xp
alter vrep_vsn_drain dc = vsn
alter vrep_vcn dc = vcn
alter vrep_steer dc = steer
alter vrep_pullup dc = vsp
alter vrep_dump dc = dump
op
setplot tran1

* branch currents against design
let reference_ua = -1e6*op1.i(vrep_reference)
let start_ua = -1e6*op1.i(vrep_start)
let vsp_ua = -1e6*op1.i(vrep_vsp_drain)
let vsn_ua = 1e6*op1.i(vrep_vsn_drain)
let feed_ua = -1e6*op1.i(vrep_feed)
let vcp_ua = -4e6*op1.i(vrep_vcp)
let vcn_ua = 1e6*op1.i(vrep_vcn)
let up_ua = 4e6*op1.i(vrep_up)
let dn_ua = -4e6*op1.i(vrep_dn)
let steer_ua = -1e6*op1.i(vrep_steer)
let pullup_ua = 1e6*op1.i(vrep_pullup)
let divider_ua = 1e6*op1.i(vrep_dump)
let idle_supply_ua = -1e6*idle_supply

let currents = vector(8)
let currents[0] = start_ua
let currents[1] = vsp_ua
let currents[2] = vsn_ua
let currents[3] = feed_ua
let currents[4] = vcp_ua
let currents[5] = vcn_ua
let currents[6] = up_ua
let currents[7] = dn_ua
let design = vector(8)
let design[0] = 25
let design[1] = 25
let design[2] = 25
let design[3] = 25
let design[4] = 100
let design[5] = 100
let design[6] = 100
let design[7] = 100
let error_pct = vecmax(100*abs(currents/design - 1))
let steer_error_pct = 100*abs(steer_ua/62.5 - 1)
let pullup_error_pct = 100*abs(pullup_ua/12.5 - 1)
let reference_error_pct = 100*abs(reference_ua/25 - 1)

* a replica that does not give back IREF means a wrong probe
if vecmin(currents) <= 0
  echo "bias: a branch carries no current"
  let failed = 1
end
if (steer_ua <= 0) or (pullup_ua <= 0)
  echo "bias: a starve device carries no current"
  let failed = 1
end
if reference_error_pct > 1
  echo "bias: the reference replica does not give back IREF"
  let failed = 1
end
if failed
  quit 1
end

print error_pct start_ua vsp_ua vsn_ua feed_ua vcp_ua vcn_ua up_ua dn_ua
print steer_ua steer_error_pct pullup_ua pullup_error_pct reference_ua
print divider_ua idle_supply_ua
.endc
.end
