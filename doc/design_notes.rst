Design notes
============

Each entry is a failure met while the design was built, with its cause and
its fix, or a diagnostic run behind a design choice. Figures are from
schematic simulations with ``signoff sim`` unless an entry says otherwise, and
an entry that names the extracted core means padtrac_core simulated from its
capacitance-only extraction with the other blocks as schematics.

Bias has a zero-current state when VCN is fed from VBP
-------------------------------------------------------

The plan fed the VCN branch from a PMOS copy on VBP. VCN gates the cascodes of
the reference diode and of the feed to the PMOS diode, so with VCN at 0 V no
current reaches the PMOS diode, VBP stays at VDD and VCN is never fed. A supply
ramp from 0 V (startup bench) left both test-pin currents at a few nA at tt,
ss_cold and ff_hot, while a run started from an operating point showed 100 uA.

Fix: the VCN branch is fed through its own PMOS mirror from an uncascoded NMOS
copy on VBN. With VCN at 0 V the reference current lifts IREF, and so VBN,
until that copy conducts. The startup bench now reads 99.9 to 100.1 uA at tt,
ss_cold and ff_hot, and the planted fault ``vcn_fed_from_vbp`` restores the
old feed.

One REF edge and one DIV edge do not clear the detector
--------------------------------------------------------

From a power-up state with DN high, a REF edge sets UP, the reset clears both,
and the DIV edge sets DN again. The clearing bench with a single REF edge ends
with DN at VDD (tt).

Fix: every bench starts with two REF edges and then one DIV edge, more than the
reset time apart. The clearing bench runs this from the three power-up states
at every corner.

Cascode gate drivers broke before they made
-------------------------------------------

A PMOS cascode conducts only once its gate has fallen about 1.2 V from VDD, but
stops after a rise of about 0.15 V above VCP. With equal drivers both cascodes
of a source were off at each hand-over and X rose by up to 70 mV (tt). With a
weak turn-off instead, the tail of each pulse lasted about 0.5 ns and the UP
and DN pulses differed by 4.8 fC at tt, with a spread of 7 to 9 fC over
tt, ss_cold and ff_hot, because the PMOS and low-threshold PMOS turn-on
devices do not track.

Fix: strong final stages (turn-on NMOS 20 um for UP, low-threshold PMOS 26 um
for DN, turn-off 6 um and 12 um) behind pre-drivers three times the minimum.
The switching then follows the shared logic, and the net charge per cycle at
zero phase error and 0.8 V stays within -1.3 to 0 fC at tt, ss_cold and ff_hot.

Gate charge moves the cascode rails
-----------------------------------

Each turn-on of a PMOS cascode (100 um by 0.5 um) dumps about 0.17 pC into
VCP. With a 50 uA VCP branch the rail sat 90 mV above its static value while
the pump toggled, which eats the source headroom at ss_hot. The VCP and VCN
branches now carry 100 uA each, which halves the shift (43 mV at tt). The rail
still moves by 32 to 46 mV (VCP) and 17 to 26 mV (VCN) peak to peak over the
charge sweep, far above the 2 mV per edge of the plan's budget. The UP and DN
slopes fitted apart still agree within 1.1 % at every corner, so the shift
shows up in the net charge at zero phase error, not in the gain.

Net charge at zero phase error at the window edges
--------------------------------------------------

The net charge per cycle at zero phase error falls by about 11 fC/V of output
voltage at every corner, so the 4 fC limit is missed at 1.15 V at ss_hot
(5.19 fC) and ff_cold (4.12 fC). The X step of both sources, the channel
charge of the large cascodes and the rail kicks all scale with the distance of
the output from the dump node. Three recorded attempts, each on the charge
bench at ss_hot:

====  ===================================================  =====================
Run   Change                                               q0 at 0.45/0.8/1.15 V
====  ===================================================  =====================
base  first cut as committed                               3.70 / -1.65 / -5.19
1     triode bias devices 1.5 times wider (source Vds      5.77 / 1.31 / -2.37
      0.21 V at ss_hot, cascode knee further away)
2     as 1, turn-off devices twice as strong               6.57 / 2.23 / -1.38
3     as 2, turn-on devices 1.5 times as strong            1.30 / -3.18 / -6.85
====  ===================================================  =====================

Every attempt moves the whole curve but keeps its 8 fC spread, so the row
stays pending with the first cut's figures. A smaller unit (less C_X) or a
dump node that follows the output would be needed.

Charge sweep needs a tighter tolerance
--------------------------------------

With ngspice's default reltol of 1e-3 the least gain between neighbouring
steps read between -52 and 99 uA for the same circuit at maximum steps of
200 ps, 50 ps and 20 ps, because a 20 ps step moves only 2 fC. With
``reltol=1e-4`` the figures agree within 0.1 uA and 0.05 fC from 20 ps to
500 ps of maximum step, so the charge bench uses 1e-4 and 500 ps.

Pad diodes pulled the loop filter
---------------------------------

The lock bench first settled with DIV 2 ns ahead of REF. The filter alone, with
the pad load and no pump, showed the cause: after 0.5 us the pad sat 45 mV
away from C1, held there by a few uA that no element should carry. The kit's
plain sky130_fd_pr__diode_pd2nw_05v5 carries a series resistance of 0.6 nohm,
and the huge conductance of its inner node turns rounding errors into
microamperes. The pad load now uses the kit's ESD variants
(sky130_fd_pr__diode_pd2nw_05v5_esd and sky130_fd_pr__diode_pw2nd_05v5_esd),
whose inner diode has no series resistance, and the filter then settles to
within 0.01 mV.

VCO model of the lock bench
---------------------------

A first model used the XSPICE ``square`` oscillator. In the closed loop ngspice
stopped with a timestep too small at 117 ns, since the model requests
breakpoints from a frequency that changes inside the step. It was replaced by
two analog phase integrators, one active while the other tracks it less one
cycle, so that no node holds more than 1.25 cycles.

The first version of that model lost up to 0.7 cycle at a hand-over when the
control voltage moved. The select node lingered near 0.5, where both
integrators tracked each other and pulled each other down. Tracking is now
enabled only with the select beyond 0.1 or 0.9, and the select is made
bistable. Driven by a pulsed control voltage at a 20 ps maximum step, the edges
now trail the integral of the frequency by a fixed 10 ps (the output filter),
which moved by less than 1 ps over 3 us.

PFD reset path starved stage by stage
-------------------------------------

A reset path of two-sided starved inverters with 1 um starve devices gave
t_ov of 0.57 to 1.02 ns over the corners, because charge sharing and switching
thresholds set the delay rather than C*V/I. The reset path now keeps one
starved current running and steers it into the NAND node and then into the
delay node, which gives 0.557 to 0.607 ns. Three gates that sense the ramps
near mid-supply are plain CMOS.

Drawn core: links from the arrays were open
-------------------------------------------

The first layout of padtrac_core did not match its schematic: the extraction
(``signoff extract signoff/core.toml padtrac_core``) held 53 nets against 46,
with the X nodes, the reference and feed drains, the PMOS diode drain, pm and
VSP each split in two. The metal 3 links from the array straps down to the
cascode rows and the channels landed on the metal 2 straps without a via.
Every pin on an array strap now draws its own via, and the next extraction
matched.

Drawn core: one-sided device cells are off centre
-------------------------------------------------

The first layout that matched failed DRC with 101 metal 1 spacing errors in
the kit's KLayout deck and 815 in Magic's. The device generator centres a cell
on its diffusion and both rows of gate contacts, so a cell drawn with gate
contacts on one side only has its diffusion 0.18 um (PMOS) or 0.155 um (NMOS)
away from the cell origin, and the gate bars and straps drawn from the
diffusion missed. Cells are now placed with that offset. The same run found
metal 3 0.295 um from a gate via stack at the first track of each channel
(first track moved to 1.35 um from the device edge), single pins below the
metal 3 minimum area (TUP and TDN, now padded) and tap contacts 0.1 um from
the end of a tap strip (0.15 um now).

Drawn core: latch-up distance in the driver rows
------------------------------------------------

Magic's rules then reported 16 N-diffusions more than 15 um from a P-tap
(LU.2) and 33 P-diffusions more than 15 um from an N-tap (LU.3). The logic
gates shared rows with the 20 um turn-on NMOS (UP side) and the 26 um
low-threshold PMOS (DN side) and sat at the channel edge of those rows, up to
27 um from the row's tap, and the tall devices themselves reached 20 to 26 um
from it. The short devices of those rows now stand on their tap rail, and each
tall driver has a tap column beside it, tied to the row's tap through local
interconnect (under the VCP rail of the UP turn-on row, which has no contact to
metal there). DRC is clean in both decks since.

Pull-up starves of the PFD ran 9 to 15 % fast
---------------------------------------------

The bias bench reads every branch with a replica of its current-setting device
held at the node voltages probed in the assembled chip. With the VSP diode
drawn as one 8 um finger, the PFD's 4 um pull-up starves, which should carry
half its 25 uA, gave 13.9 uA at tt, 14.4 uA at ff_cold and 13.6 uA at ss_cold
(schematic, replica at the diode's own drain voltage). A 4 um finger does not
track an 8 um one, for the same reason that the first cut's L = 1 um copies
missed. The VSP diode is now two 4 um fingers, and the pull-up starves read
12.7 uA at tt, 13.0 uA at ff_cold and 12.4 uA at ss_cold, within 0.2 % of half
the VSP branch.

The bias branches themselves are whole DN units at L = 2.5 um, or whole
fingers of the start mirror's PMOS diode. At the five corners (bias bench,
schematic) they carry:

=======  ======  ======  ======  ======  ======  ======  ======  ======
Corner   start   VSP     VSN     feed    VCP     VCN     UP      DN
=======  ======  ======  ======  ======  ======  ======  ======  ======
design   25      25      25      25      100     100     100     100
tt       25.44   25.47   25.23   25.00   100.19  99.93   100.01  100.02
ss_cold  24.86   24.91   24.44   24.98   93.45   96.93   99.91   100.01
ss_hot   25.05   25.08   24.75   25.01   97.97   97.13   100.02  100.03
ff_cold  26.00   26.03   25.88   25.01   102.54  102.63  100.02  100.02
ff_hot   25.76   25.78   25.78   25.02   101.83  101.87  100.09  100.06
=======  ======  ======  ======  ======  ======  ======  ======  ======

All currents are in uA. The worst error is the VCP branch at ss_cold
(6.5 %), whose four sink units sit at 0.10 V of drain voltage there (VCP) and
leave saturation. The PFD's steering starve, a 10 um copy of the 4 um VSN
diode, reads 59.3 to 68.1 uA against 62.5 uA (8.9 % high at ff_cold) for the
same finger-width reason.

Overlap measured on the assembled chip
--------------------------------------

The first overlap bench fed the PFD from ideal 25 uA sources and read 0.56 to
0.61 ns, while the first cut's bias, whose copies carried about 60 % of their
design current, stretched t_ov to 0.80 to 0.89 ns. The overlap bench now runs
the whole padtrac with its own bias, after the clearing sequence, with both
clocks in phase through kit buffers, and reads the third pulse of each output
(the second differs by at most 1.1 ps). With whole-unit copies it gives
(overlap bench, schematic, 20 ps maximum step):

==============  ===========  ===========  ==========
Corner          t_ov UP, ns  t_ov DN, ns  skew, ps
==============  ===========  ===========  ==========
tt              0.574        0.574        0.06
ss_cold         0.640        0.640        -0.07
ss_hot          0.585        0.585        -0.01
ff_cold         0.564        0.564        0.10
ff_hot          0.570        0.570        0.07
ff_hot_low      0.574        0.574        0.01
ss_cold_rclow   0.641        0.641        -0.07
ss_hot_rclow    0.585        0.585        -0.01
ff_cold_rchigh  0.564        0.564        0.10
ff_hot_rchigh   0.570        0.570        0.07
sf_hot_low      0.631        0.630        0.11
fs_hot_low      0.543        0.543        -0.09
sf_cold_high    0.627        0.626        0.23
fs_cold_high    0.528        0.528        0.06
==============  ===========  ===========  ==========

The last nine corners are crossed ones, run outside the sign-off
configuration. A 10 ps maximum step moved t_ov at tt by 0.8 ps.

DUMP is left as a passive divider
---------------------------------

The dump divider has a Thevenin resistance of 9.8 kohm, so a source that dumps
alone pulls DUMP towards a rail: to 0.07 V in read UP and 1.69 V in read DN at
tt, and from its settled 0.71 V down to 0.47 V and up to 0.94 V in the
one-sided cycles of the charge sweep at ss_hot. A divider stiff enough to hold
0.1 V would take about 440 uA, and a follower would bring a feedback amplifier
with its own stability row, so the excursions were measured against a DUMP
that cannot move. In a diagnostic copy of the core, never committed, the 5 pF
MIM on DUMP was replaced by an ideal 1 uF capacitor, which keeps the divider's
DC level and removes every excursion. Charge bench, schematic, with the core as
in this revision:

=============  ==============  ===============  ===============  =============  ==============
Corner, OUT    DUMP range, V   slope, uA        UP/DN balance    q0, fC         least gain, uA
=============  ==============  ===============  ===============  =============  ==============
ss_hot, 1.15   0.479 to 0.938  99.03 (100.05)   1.72 % (0.01 %)  -8.37 (-8.43)  93.1 (93.2)
ss_hot, 0.45   0.472 to 0.930  99.02 (100.06)   0.70 % (1.05 %)  9.51 (9.52)    90.0 (90.4)
ff_cold, 0.45  0.665 to 1.073  100.05 (100.23)  0.70 % (0.73 %)  2.22 (2.20)    87.9 (87.6)
=============  ==============  ===============  ===============  =============  ==============

Figures in parentheses are with the stiff DUMP. The excursions cost at most
1.7 points of the 5 % balance row, 1 uA of slope and 0.06 fC of zero-phase
charge, so no row is lost by them and the divider stays. The zero-phase charge
of 9.5 fC at 0.45 V and -8.4 fC at 1.15 V misses its limit with or without
them, which is a matter for the pump.

After a read mode
-----------------

The mode-change bench reads the settled DUMP level and zero-phase charge in
the seventeenth cycle of normal operation after the first clearing sequence
(the eighth in the runs of the table below, see the entry on the mode-change
reference). It then holds read UP or read DN for 0.42 us with the clocks
stopped, leaves it, runs the clearing sequence, restarts the clocks in phase
and reads the same figures in the cycle that starts 0.5 us after the read mode
ended. The clearing sequence itself holds UP for 40 ns and pulls DUMP down by
about 0.4 V, which the divider restores with a time constant of about 50 ns.
The first cycle after it carries up to 94 fC (ss_hot, after read UP), and the
cycle at 0.5 us is within 0.8 mV and 0.11 fC of the settled figures at every
corner (modechange bench, schematic):

=======  =====  ===============  ================  ==============  ===============
Corner   Read   DUMP error, mV   charge error, fC  settled q0, fC  first cycle, fC
=======  =====  ===============  ================  ==============  ===============
tt       UP     0.20             0.003             -1.54           -32.2
tt       DN     0.26             0.002             -1.54           -2.3
ss_cold  UP     0.76             0.031             -0.06           -41.0
ss_cold  DN     0.42             0.030             -0.06           -0.6
ss_hot   UP     0.14             0.001             -3.19           -94.4
ss_hot   DN     0.24             0.003             -3.19           -4.0
ff_cold  UP     0.11             0.112             -0.80           -4.0
ff_cold  DN     0.13             0.013             -0.80           -1.9
ff_hot   UP     0.24             0.006             -1.37           -21.4
ff_hot   DN     0.24             0.000             -1.37           -2.9
=======  =====  ===============  ================  ==============  ===============

The rows hold DUMP within 2 mV, which moves the X-step charge by about
0.03 fC, and the charge within 0.5 fC, an eighth of the zero-phase limit.

Supply budget with whole-unit copies
------------------------------------

With every copy built from whole units the supply current at tt rose from the
first cut's 0.411 mA to 0.545 mA (supply bench, schematic), which leaves
55 uA under the 0.6 mA limit. The bias bench gives each static branch with the
clocks idle, and its replica currents add up to the idle supply current that
it measures. The switching part is the supply bench's figure less the idle
current.

=====================================================  ============
Branch at tt (bias and supply benches, schematic)      Current, uA
=====================================================  ============
UP source, dumping (the DN source is fed from DUMP)    100.0
feed to the PMOS diode                                 25.0
start branch                                           25.4
VSP                                                    25.5
VSN                                                    25.2
VCP branch                                             100.2
VCN branch                                             99.9
dump divider                                           43.6
PFD steering starve                                    65.6
idle total, bias bench                                 510.5
PFD, drivers and cascode gate charge at 37.1 MHz       34.5
total, supply bench                                    545.0
=====================================================  ============

The PFD's steering starve, which runs whenever the PFD idles, is the largest
item that the plan did not list. It is 2.5 VSN units and runs 5 % above its
62.5 uA design value at tt.

Run time of the short sweeps
----------------------------

The mismatch bench swept the pad over 71 points for each source. Its figure is
the worst point of the window, and in all 30 samples at ss_cold the worst
point was a window edge, so the sweep now takes 11 points at 70 mV steps that
include 0.45, 0.8 and 1.15 V, and the deck fails if a sweep misses one of
them. The 30 samples at ss_cold give the same figure to every printed digit
(2.690 % mean + 3 sigma, schematic), and a run at tt without samples takes
1.8 s of CPU instead of 3.6 s.

The lock bench ran 10 us. Its figure, the mean phase error over the last 32
reference cycles, is 15.08 ps at tt and 29.66 ps at ss_hot, the worst of the
five corners, after 10 us, and 15.50 ps and 29.66 ps after 6 us (lock bench,
schematic). The run now stops at 6 us, which takes 150 s of CPU at tt instead
of 220 s.

With the model bench added, the whole of CI took 10,973 CPU seconds (26 min
28 s on 8 cores, extracted core) on a machine on which one charge run takes
166 s of CPU alone, against 101 s on the machine of the earlier runs. Three
cuts were taken from that run's own records. The charge bench held each phase
step for five cycles. Taking its third cycle instead changes no figure of the
15 runs by more than 0.10 uA of least gain, 0.07 uA of slope, 0.003 fC of
zero-phase charge and 0.05 points of UP/DN balance, so it now holds each step
for three. The lock bench's figure over the 32 cycles before 5 us differs from
the one before 6 us by at most 0.10 ps at every corner (37.08 against
37.04 ps at ff_hot), so it now stops at 5 us. The model bench holds each step
of its two phase runs for two cycles after five, not ten, of warm-up, since
in the charge runs the second and third cycles of a step differ by at most
0.56 fC at 5 ns, against an allowance of 25 fC, and 0.20 fC within 0.2 ns,
against 1 fC.

PFD steering starve in 2 um fingers
-----------------------------------

A diagnostic copy drew the PFD's steering starve as five 2 um fingers and the
VSN diode as two, so that the 2.5:1 copy is made of whole fingers. The bias
bench (schematic) then read 61.3, 64.1 and 57.0 uA at tt, ff_cold and ss_cold
against 65.6, 68.1 and 62.4 uA as drawn. The idle drain of the starve sits at
0.27 V at ss_cold, where the copy leaves saturation, so the finger width is
not its only error. Because t_ov stays between 0.53 and 0.64 ns at every
corner and crossed corner as drawn, the PFD was left unchanged.

Crossed corners
---------------

The short benches were run once at nine crossed corners of a design-time
configuration (process against supply, temperature and the passives' corner),
which sign-off does not hold. Nothing failed. Worst figures (schematic):

==========  =========================  =================  ==========================
Bench       Figure                     Worst              Where
==========  =========================  =================  ==========================
overlap     t_ov, UP and DN            0.528 to 0.641 ns  all
overlap     UP less DN width           0.23 ps            sf_cold_high
bias        worst branch error         6.55 %             ss_cold_rclow (VCP branch)
bias        PFD steering starve error  9.96 %             fs_cold_high
clearing    residue                    0.017 %            ff_hot_rchigh
startup     lesser test-pin current    99.91 uA           ss_cold_rclow
leakage     net output leakage         0.107 nA           ff_hot_low, 1.15 V
testpin     test-pin error             0.0036 %           ff_hot_rchigh
modechange  DUMP error at 0.5 us       0.60 mV            ff_hot_rchigh, read DN
modechange  charge error at 0.5 us     0.151 fC           ss_cold_rclow, read DN
==========  =========================  =================  ==========================

VCP sits at 0.13 V at ss_cold_rclow and 0.10 V at ss_cold, so the VCP
branch's sink units work near their knee there.

Drawn core: extracted core simulated four times slower
-------------------------------------------------------

Magic extracts one device per finger, and the first cut drew its dummies as
whole units at the row ends and a row of narrow fingers above and below every
unit. Of the 597 devices of the extracted core, 340 were dummy fingers, and one
charge bench run (``signoff sim``, ss_hot, output at 1.15 V) took 239 s of CPU
on the extracted core against 54 s on the schematic.

Each array now has one dummy finger at each row end, of the unit's finger width
and length and at the units' spacing, and one dummy above and below, drawn
turned so that its width runs the length of the row. All four are tied to the
supply and the ring. The extracted core holds 265 devices, 231 of them MOSFETs
against 73 in the schematic. On the final drawing the same charge run took
143 s against 74 s for the schematic, the two run one after the other on a
busier host. An earlier drawing with the same devices took 118 s against the
54 s above.

The remaining time is device evaluation. A 0.6 us cut of the same charge deck
with ngspice's ``rusage``, on that earlier drawing, gave the figures below
(ss_hot, 1.15 V).

=====================  ==========  =================
Figure                 Schematic   Extracted layout
=====================  ==========  =================
CPU, whole run         14.2 s      27.5 s
device load            10.0 s      19.4 s
matrix factor, solve   2.6 s       5.5 s
equations              1057        1849
timepoints             7015        6767
=====================  ==========  =================

The 158 extra MOSFETs are fingers of devices that the schematic gives as one
instance with ``nf``: 105 from the 17 units, 30 from the six switched
cascodes, 15 from the bias devices mpcp, mpm2, mncn, mpyp and mpcd, and the 8
dummies.

Drawn to the final pump and bias netlists the extracted core holds 294
devices. They are 242 MOSFETs (the schematic's 71 in 234 fingers, and the 8
dummies), 44 MIM units and 8 resistors, two of them dummies. One charge run at
ss_hot with the output at 1.15 V (``signoff sim ... --at vout=1.15``) took
95.7 s of CPU on the extracted core against 41.5 s on the schematic, run one
after the other. The flow steps of that drawing took the times below.

==================================================  ==========  ==========
Step                                                Wall        CPU
==================================================  ==========  ==========
``make layout``                                     1.2 s       1.2 s
``signoff extract`` (LVS and extraction)            4.1 s       4.8 s
DRC, both decks (``--only drc``)                    15.8 s      21.4 s
core mismatch row, five corners (``--only spec``)   41.9 s      292 s
whole ``signoff run signoff/core.toml``             45.9 s      289 s
faults check of padtrac.toml (``--only faults``)    656 s       4770 s
==================================================  ==========  ==========

The faults check of padtrac.toml runs every row of the configuration on the
clean copy and then the startup row on the patched one, and with the drawn
core that clean run is most of its time.

Drawn core: X-node wiring capacitance
-------------------------------------

Every fF on X adds to the net charge at zero phase error, and the first cut
gave xp 137 fF and xn 60 fF of wiring capacitance
(``python3 -m padtrac.coupling --split`` on the extraction). Most of it sat in
the units. A drain contact column couples to the gate poly beside it along the
whole finger, and its full-length metal 1 ran beside the source metal and
under the drain strap. In the switched cascodes the X columns and the drain
columns ran side by side on metal 1 for the whole finger.

The fixes, each measured on the extraction:

==================================================================  =======  =======
Change                                                              xp, fF   xn, fF
==================================================================  =======  =======
first cut                                                           137      60
unit drain contacts on the middle half, drain metal 1 on the        89       44
middle 30 %, straps 0.3 um wide
cascode X metal 1 on the last 15 % at the X strap, drain metal 1    70       36
on the rest, from the channel end
unit drain contacts on the middle third, tracks 1 um (PMOS) and     61       34
0.8 um (NMOS) from the row centre, VCP sinks on their own track
VCP sink bridge on metal 4 moved from over the units to over the    61       34
top dummy (xn to VCP from 0.25 fF to 0.03 fF)
final netlists, DN cascodes in six fingers of 0.75 um               61       37
unit drain contacts 0.7 um beyond their tracks, tracks 0.6 um       53       36
from the row centre
DN units next to the feed, so that the xn strap spans them alone    53       33
==================================================================  =======  =======

The DN cascodes of the final netlists have six fingers of 0.75 um in place of
four of 0.5 um. Each puts three X contact columns beside wider gate poly, and
xn to gdo, gdd and gdt rose from 1.1 to 2.2 fF each. The cascodes keep full X
contacts, because an X column carries 33 uA and its diffusion would drop about
50 mV with contacts at the strap end only. The units and the xn strap gave the
capacitance back instead. The reference diode, which cancels from the UP/DN
ratio, moved out of the middle of the NMOS array, and xnr, xnf and pm share
the track on the far side of the row centre from xn.

The split by neighbour net before and after:

==============================  ===========  ================  ==============
Neighbour                       First cut    Previous netlist  Final netlists
==============================  ===========  ================  ==============
xp to VBP, VDD                  50.3, 44.3   20.0, 17.2        15.2, 13.5
xp to TUP, DUMP, OUT_INT        9.8 each     4.4 each          4.4 each
xp to guo, gud, gut             3.8 each     2.8 each          2.8 each
xp to xpd and others            1.1          2.3               3.0
xn to VBN, VSS                  25.5, 15.8   12.4, 9.2         9.1, 6.8
xn to TDN, DUMP, OUT_INT        4.0 each     1.8 each          2.0 each
xn to gdo, gdd, gdt             1.6 each     1.1 each          2.2 each
xn to pm, xnr, xnf and others   2.5          3.0               4.3
==============================  ===========  ================  ==============

The coupling of X to its output and dump gate wires stays balanced on both
sources (imbalance 0 fF), and X couples to VCP and VCN by less than 0.04 fF.
The uncontacted ends of a unit drain reach 6.2 um (PMOS) and 3.7 um (NMOS)
from the contacts and drop at most 4.4 and 2.4 mV (197 and 120 ohm/sq
diffusion 0.29 um wide between the gates, 5 and 8.3 uA a drain column), and
the sources keep full contacts and metal. On the previous netlist the net
charge at zero phase error of the extracted core moved from -5.63 fC to
-5.09 fC (charge bench, ss_hot, output at 1.15 V). The remaining capacitance
is the unit contacts next to the gates and the cascodes' own columns.

Drawn core: cut drain contacts broke the contact enclosure
----------------------------------------------------------

The first drawing with shortened drain contacts failed DRC with 72 li.5 errors
in the KLayout deck, and with 288 li.5 and 244 poly.4 errors in Magic's. The
local interconnect ended flush with the last contact of each kept stretch, and
the diffusion that replaced the erased contacts was painted 0.1 um beyond the
end of the finger, next to the end of the gate poly. The local interconnect now
runs 0.1 um past the kept contacts and the diffusion is painted within the
finger only, and DRC is clean in both decks.

Cascode rail replicas after the whole-unit copies
-------------------------------------------------

The triode devices that set the unit drain voltages (xmpyp and xmnyn) were
sized for the 60 uA that the VCP sink and the VCN feed carried before their
copies were built from whole units. At 100 uA they dropped 0.367 and 0.397 V
at ss_hot, so X of the UP source sat at 1.27 V and the UP output cascode had
0.11 V of Vds against 0.165 V of Vdsat at 1.15 V, while the DN output cascode
had 0.077 V at 0.45 V (operating point, ss_hot, schematic). The short
zero-phase deck (run D0 below) gave +9.43, -3.26 and -8.47 fC at 0.45, 0.8
and 1.15 V at ss_hot.

Widening both triode devices twice (run D1) centred X at ss_hot, but a triode
drop doubles from cold to hot. At cold the DN drain fell to 0.16 V and VCN by
0.11 V, which starved the DN turn-on device and gave +20.4 fC at sf_cold_high,
0.8 V. Fix: each drain is set by a res_high_po of 3.2 um in the rail branch.
Its drop comes from the mirrored rail current and moves little with
temperature (0.18 to 0.24 V over the corners, DC sweep). The charge bench
figures are in the table of attempts below.

Mechanisms of the zero-phase charge
-----------------------------------

Diagnostic runs separate the mechanisms. They use a short zero-phase deck
(clearing, ten zero-phase cycles, charge of the last cycle), which agrees with
the charge bench within 0.03 fC at tt, 0.45 V (3.68 against 3.70 fC). Every run
is a scratch copy of the schematic under ``signoff sim``. Figures are q0 at
0.45, 0.8 and 1.15 V, in fC.

.. list-table::
   :header-rows: 1

   * - Run
     - Change from the circuit of the previous entry
     - ss_hot
     - ff_cold
   * - D0
     - none
     - +9.43 / -3.26 / -8.47
     - +2.26 / -0.78 / -2.57
   * - D1
     - triode replicas twice as wide
     - +5.02 / +0.89 / -2.15
     - +4.34 / +1.50 / -0.82
   * - D2
     - D0 with VCP and VCN held by 1 uF (ideal rails)
     - +14.59 / -1.57 / -9.75
     - not run
   * - D3
     - D1 with ideal rails
     - +6.78 / +2.16 / -1.14
     - +7.88 / +4.95 / +2.80
   * - D4
     - D1 with behavioural gate drives (20 ps turn-on, 100 ps turn-off, no
       charge from the rails)
     - -0.92 / -3.29 / -5.36
     - -5.72 / -7.48 / -9.02
   * - D5
     - D1 with 200 fF added on each X
     - +5.63 / +1.26 / -2.05
     - +5.03 / +1.91 / -0.68
   * - D6
     - D1 with -200 fF on each X
     - time step too small
     - time step too small
   * - D7
     - D1, cascodes at 0.75 um, width kept
     - +6.86 / +3.99 / +2.02
     - +4.92 / +3.02 / +1.48
   * - D8
     - D1, cascodes at 1 um, width kept
     - +9.47 / +7.44 / +6.07
     - +7.97 / +6.55 / +5.41
   * - D9
     - D1, cascodes at 1 um, width doubled
     - +10.43 / +9.86 / +9.24
     - +14.97 / +14.17 / +13.46

The turn-on timing was compared across process skew at 0.8 V with the same
deck.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_hot_low
     - fs_hot_low
     - sf_cold_high
     - fs_cold_high
   * - D1
     - 1.60
     - 6.04
     - 0.89
     - 1.50
     - 0.88
     - 3.91
     - -3.66
     - 20.44
     - -0.74
   * - D7
     - 4.32
     - 13.02
     - 3.99
     - 3.02
     - 1.67
     - 8.24
     - -2.75
     - 32.77
     - 0.21
   * - D10: D7, DN turn-on and its pre-drivers three times as wide
     - -4.34
     - 1.54
     - -5.56
     - -4.89
     - -6.03
     - -1.39
     - -10.77
     - 5.89
     - -8.32
   * - D11: D10 with equal out and dump paths (transmission gate against a
       NAND at the input), UP turn-off 12 um
     - -8.17
     - -8.34
     - -10.22
     - -7.85
     - -8.56
     - -7.19
     - -12.87
     - -3.68
     - -9.56
   * - D12: D11 at 0.5 um cascodes, resistor replicas of 2.6 um
     - -7.39
     - -7.20
     - -10.59
     - -6.62
     - -11.26
     - -6.92
     - -17.26
     - -4.04
     - -7.28

Zero-volt sources in series with the output cascodes' drains split the charge
by source. In D1 at ss_hot the UP source delivers 43.9, 42.9 and 41.2 fC at
0.45, 0.8 and 1.15 V and the DN source draws 38.9, 42.0 and 43.3 fC. The slope
is therefore shared between the sources, 3.9 fC/V from UP and 6.3 fC/V from
DN. A DC sweep of each source's X against OUT predicts an X step of 3.3 fC at
0.45 V and -4.9 fC at 1.15 V with the AC-measured C_X of 0.58 (UP) and 0.44 pF
(DN), yet 400 fF more on the X nodes (D5) widened the spread by only 0.5 fC.
The slope does not come from the settled X step. It comes from the
hand-overs, which take place in the last 30 mV of a 1.2 V (UP) or 0.95 V (DN)
gate swing, where the gate moves slowly, so the drain-induced shift of the
cascode threshold moves the instant of each hand-over. The shift, as the
change of gate voltage at 10 uA (100 uA) between 0.25 and 0.7 V of Vds, was
taken from DC sweeps of single devices at ss_hot:

=======================  ===========  ==================
Device                   ss_hot, mV   ff_cold, mV
=======================  ===========  ==================
PMOS 100/0.5             4.4 (6.1)    3.7 (4.7)
PMOS 100/0.75            2.5 (4.7)    1.9 (2.9)
PMOS 100/1               2.0 (4.7)    1.3 (2.5)
low-threshold PMOS       24.9 (25.8)  26.4 (23.9)
100/0.5
NMOS 40/0.5              5.5 (6.7)    4.9 (5.4)
NMOS 60/0.75             4.0 (4.6)    3.6 (3.7)
NMOS 80/1                3.5 (3.8)    3.3 (3.2)
=======================  ===========  ==================

Longer cascodes cut the slope (D7 to D9) but add gate charge, which moves VCP
by 73 mV peak to peak in D9 and slows the hand-over until the overlap pulse
barely switches the cascodes: in D9 the UP source delivers 16.8 fC a pulse
and the DN source 6.3 fC, against 42 fC in D1.

The offset is the difference of the effective UP and DN pulse widths, 1 fC for
every 10 ps. In D11 with ideal rails each source loses part of its logic pulse
(613, 589 and 669 ps at tt, fs_hot_low and sf_cold_high): the UP source 54,
101 and 31 ps and the DN source 13, 5 and 55 ps. A source loses most where its
own cascode type is slow. The rails add -9.0, -7.6 and -11.8 fC on the UP side
and +3.9, +4.3 and +4.6 fC on the DN side in the same run, because a gate
reaching its rail kicks the rail, and the conducting cascode carries the kick
to X while the output conducts. The DN turn-on device, a low-threshold PMOS
whose source is VCN, is the weakest drive, so a lower VCN at cold shortens the
DN pulse: with the committed pump, ss_cold_rclow (low resistors, so a lower DN
drain and VCN) reads 6.0 fC above ss_cold at 0.8 V. Equal out and dump paths (D11) halved the spread over skew,
9 fC against 17 to 35 fC, but left an offset near -8 fC whose UP share was not
traced within the runs available.

Headroom and charge budget of the pump
--------------------------------------

The headroom of the committed pump is taken from operating points with one
source held to OUT (schematic). Figures are Vds - Vdsat in volts, with the
output cascode at the window edge where its drain is closest to X. A dump
cascode conducts into DUMP at 0.44 of the supply, where its margin lies
between the two edge values of the output cascode.

=====================  ======  =======  =============  ==========  ============  ==========
Device                 ss_hot  ff_cold  ss_cold_rclow  ff_hot_low  sf_cold_high  fs_hot_low
=====================  ======  =======  =============  ==========  ============  ==========
UP unit                0.088   0.074    0.057          0.047       0.093         0.070
UP output, 1.15 V      0.096   0.550    0.203          0.144       0.528         0.118
DN unit                0.109   0.104    0.087          0.062       0.129         0.086
DN output, 0.45 V      0.066   0.179    0.194          0.119       0.151         0.092
VCP replica cascode    0.833   1.097    1.124          0.790       1.165         0.764
VCN replica cascode    0.567   0.658    0.684          0.527       0.650         0.576
PMOS diode unit        0.093   0.076    0.062          0.051       0.096         0.075
its quarter cascode    0.596   0.925    0.959          0.620       0.954         0.567
feed unit              0.112   0.106    0.086          0.065       0.131         0.089
feed cascode           0.286   0.520    0.154          0.359       0.443         0.362
reference cascode      0.218   0.392    0.438          0.239       0.353         0.254
VCP sink unit          0.296   0.534    0.157          0.386       0.444         0.387
VCN feed               0.357   0.821    0.449          0.451       0.799         0.377
=====================  ======  =======  =============  ==========  ============  ==========

The output cascodes' gm*ro at the edge is 35 (UP) and 26 (DN) at ss_hot, 128
and 77 at ff_cold, and 42 and 36 at fs_hot_low. The units run closest to their
knee at ff_hot_low, because the resistors of the rail replicas are at their
low corner there.

The charge of each steering event, committed pump:

.. list-table::
   :header-rows: 1

   * - Event
     - Figure
     - Budget
   * - X steps, C_X times the DC shift of X between DUMP and the edge
     - C_X 0.66 (UP) and 0.56 pF (DN) at ss_hot, 0.77 and 0.52 pF at ff_cold
       (AC, OUT at DUMP). C_X/(gm*ro) 6.3 and 4.8 fF/V at ss_hot, 4.0 and 3.1
       fF/V at ff_cold. Settled step -4.6 fC at 1.15 V and +3.1 fC at 0.45 V
       (ss_hot), of which D5 shows that only a small part reaches OUT.
     - 2 fF/V a source
   * - hand-over timing
     - 1 fC for 10 ps of UP/DN width difference. Each source loses 5 to 100
       ps to the tails of its gate drive (D11).
     - not in the plan
   * - rail kicks
     - VCP 32 to 46 mV and VCN 11 to 15 mV peak to peak (charge bench). With
       10 pF on both rails the rails moved q0 by -1.0 to -1.8 fC at ss_hot and
       -3.5 fC at ff_cold (D1 against D3).
     - 0.5 fC
   * - rail load of the gate charge
     - about 14 uA on each rail, estimated as half the peak-to-peak kick
       times the rail capacitance, two edges a cycle at 37.1 MHz (tt)
     - 20 uA

Zero-phase charge, second round of attempts
-------------------------------------------

Three attempts at the cause, each on the charge bench at the five corners
(schematic, q0 at 0.45 / 0.8 / 1.15 V in fC).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - crossed corners, worst
   * - 1
     - unit drains set by 3.2 um res_high_po in the rail branches
     - +4.51 / +1.38 / -1.04
     - +4.15 / +1.00 / -1.76
     - +5.31 / +1.44 / -1.46
     - +3.31 / +0.39 / -1.89
     - +5.02 / +1.71 / -0.60
     - +8.67, sf_cold_high at 0.8 V (short deck)
   * - 2
     - 1, DN cascodes and their replicas at 0.75 um with widths 60 and 15 um,
       DN turn-on 52 um with pre-drivers twice as wide, VCN 30 pF, UP drain
       resistor 2.7 um
     - +2.86 / +0.16 / -2.03
     - +3.18 / +0.31 / -2.29
     - +2.92 / -0.44 / -3.07
     - +0.79 / -1.74 / -3.87
     - +1.17 / -1.66 / -3.68
     - +14.97, sf_cold_high at 0.45 V
   * - 3
     - 2, DN turn-on 78 um with pre-drivers three times as wide, VCP 30 pF,
       UP drain resistor back to 3.2 um
     - +2.39 / -0.53 / -2.76
     - +2.61 / -0.33 / -2.97
     - +0.27 / -3.70 / -6.54
     - +2.78 / +0.15 / -1.96
     - +0.01 / -3.27 / -5.40
     - -8.84, ff_hot_low at 1.15 V (two crossed corners run)

Attempt 2 is kept. It meets the 4 fC limit at every corner and output voltage
on the schematic, with 3.87 fC at ff_cold, 1.15 V, and misses the 2 fC aim,
so the extracted core has no margin. The crossed corners miss badly:

==============  ===============================
Corner          q0 at 0.45 / 0.8 / 1.15 V, fC
==============  ===============================
ff_hot_low      -0.46 / -3.53 / -6.18
ss_cold_rclow   +9.08 / +6.36 / +3.64
ss_hot_rclow    +4.42 / +1.69 / -0.74
ff_cold_rchigh  +0.06 / -2.38 / -4.25
ff_hot_rchigh   +1.64 / -1.77 / -3.74
sf_hot_low      +9.06 / +5.96 / +3.23
fs_hot_low      -5.22 / -8.63 / -10.98
sf_cold_high    +14.97 / +12.49 / +10.37
fs_cold_high    -1.27 / -3.79 / -5.78
==============  ===============================

The locked corners pair slow transistors with high resistors and fast ones
with low resistors. With the pairing crossed or the process skewed, the
balance of the UP and DN hand-over tails, which attempt 2 relies on, is lost.
The remaining spread of 4.7 to 6.0 fC over the window at each locked corner
comes from the hand-over slope. Closing the row with margin needs a steering
scheme in which neither source's pulse width depends on a gate-drive tail, and
a rail whose kick does not reach X while the output conducts.

Drawn core: two-finger turn-on drivers crowded the pin metal
------------------------------------------------------------

The drawing to the final netlists matched its schematic at the first
extraction, and its first DRC run failed with one m3.2 error in the KLayout
deck and six met3.2 errors in Magic's, at the driver of the DN test cascode. With two fingers the
low-threshold turn-on device's gate pin (frd) sat 0.64 um from that of the
turn-off device, and the two via stacks on the frd track left less than 0.3 um
of metal 3 between them. The turn-on device now stands on the other side of
its drain pin, and DRC is clean in both decks.

Drawn core: start-up fault in both views
----------------------------------------

Once padtrac.toml gives padtrac_core its layout, every bench of the chip
simulates the extraction of the unpatched layout, so a planted fault that edits
only the schematic can no longer reach the startup row. That form of the fault
was not run. The fault ``vcn_fed_from_vbp`` now makes the same slip in the
schematic and in the layout script, the gate of xmpm2 tied to VBP in place of
pm, and is built with ``make layout``. Under
``signoff run signoff/padtrac.toml --only faults`` the clean copy read 99.90 to
100.06 uA at the five corners and the patched copy -0.0009 to -0.0001 uA
(startup bench, extracted core).

Drawn core: zero-phase charge and mode change on the extracted core
-------------------------------------------------------------------

The clean copy of that faults check ran every row of padtrac.toml on the
extracted core at the five corners. The mismatch, charge slope, monotonicity,
balance, leakage, test-pin, start-up, supply, overlap, clearing, bias and lock
rows are met, the zero-phase charge and both mode-change rows are missed, and
the model row has no bench yet. The zero-phase charge moves down by
0.2 to 2.1 fC from attempt 2 on the schematic, most at the fast corners:

========  =========================  =========================
Corner    Schematic, fC              Extracted layout, fC
========  =========================  =========================
tt        +2.86 / +0.16 / -2.03      +1.99 / -0.82 / -3.09
ss_cold   +3.18 / +0.31 / -2.29      +3.02 / -0.01 / -2.77
ss_hot    +2.92 / -0.44 / -3.07      +1.57 / -1.68 / -4.21
ff_cold   +0.79 / -1.74 / -3.87      -0.32 / -3.02 / -5.31
ff_hot    +1.17 / -1.66 / -3.68      -0.74 / -3.65 / -5.75
========  =========================  =========================

Figures are q0 at 0.45 / 0.8 / 1.15 V. The charge bench at ss_hot run in both
views one after the other (``signoff sim``) repeats the ss_hot line of each
column within 0.01 fC. The shift is nearly the same at the three output
voltages, while the X nodes are lighter than on the previous drawing and their
couplings to the output and dump gate wires are balanced, so it is not the
X-step term. Its cause is not established and no layout change was tried
against it.

The mode-change rows are missed on the schematic as well. The modechange bench
gave 2.31 and 2.35 mV of DUMP error at ff_hot after read UP and read DN, and
0.528 and 0.529 fC of charge error at ss_cold (schematic), against at most
0.8 mV and 0.11 fC in the entry After a read mode, which predates the final
netlists. The extracted core reads 3.04 and 3.08 mV at ff_hot and 0.90 and
0.94 fC at ss_cold.

Mode-change reference was not settled
-------------------------------------

The misses above came from the bench. Its settled reference was the eighth
cycle of toggling, while the cycle after the read mode was the seventeenth,
and VCP and VCN keep moving for more than eight cycles under the gate charge
of the switched cascodes (1.5 mV on VCP and 0.7 mV on VCN between the two,
ff_hot, schematic). With the reference also taken after 17 cycles the
modechange bench reads 0.014 mV and 0.001 fC at ff_hot (schematic) and
0.69 mV and 0.051 fC at ss_cold (extracted core), both with ``signoff sim``.
Shortening the 40 um filter resistors of VBN and VBP to 10 um had changed
nothing (2.31 mV at ff_hot), which rules out the bias filters. The rows and
their bounds are unchanged.

Probes inside the drawn core
----------------------------

With padtrac_core simulated from its layout, the bias bench failed at tt with
``no such vector as 'v(xdut.xcore.xbias.pm)'`` and four more. signoff turns a
probe such as v(xcore.xpump.xp), where the drawn cell is placed in the deck
itself, into its flat extracted name (xcore.xpump_xp), but not a probe that
reaches the drawn cell through a schematic parent (xdut.xcore.xpump.xp).
Nets of the core's own level, such as v(xdut.xcore.vcp), are found either way.
The bias bench therefore places the top level's four blocks and its wire loads
in the deck itself, and reads the same figures in both views (1.87 % at tt on
the schematic, 1.75 % on the extraction of the core as drawn then). The other
benches probe only the core's own nets.

Model against the short transistor sweep
----------------------------------------

The model bench compares the model with its own transistor sweep at 0, 20 ps,
200 ps, 1 ns and 5 ns of both signs at each output voltage, against an
allowance of 5 % of the transistor charge or 1 fC. Three forms of the model
were run with ``signoff sim`` on the extracted core:

===  =============================================================  ==========================================
Run  Model                                                          Worst over the allowance
===  =============================================================  ==========================================
1    held-on currents, t_ov, zero-phase charge and leakage, so      1.24 at tt (1.15 V, -200 ps)
     the charge is a straight line through its zero-phase value
2    as 1, with the charge moving to an apart value as              0.31 tt, 0.24 ff_cold, 0.19 ff_hot,
     1 - exp(-lead / tau), tau from the settling of each            1.44 ss_cold, 1.77 ss_hot (1.15 V, 200 ps)
     source's current after turn-on in a lone pulse
3    as 1, with the injected charge tabulated at leads of 0.1,      0.16 tt, 0.44 ss_cold, 0.21 ss_hot,
     0.35, 1.5 and 3 ns of either source from one nine-step run     0.15 ff_cold, 0.07 ff_hot
===  =============================================================  ==========================================

In run 1 the transistor charge leaves the straight line within the first few
hundred picoseconds of lead, by -1.0 to -1.5 fC at -200 ps and -0.2 to
-0.8 fC at +200 ps at tt, and is 0.9 to 2.8 fC below it at 1 ns. The
current of a lone pulse shows two causes. The UP current rises from about
85 uA after turn-on and the DN current falls back from about 108 uA, both
within about half a nanosecond (tt, 0.8 V), and the zero-phase charge is not
the sum of the charges of two separate turn-ons. Run 2 followed this at tt and
at the fast corners. At ss_cold and ss_hot the excess at 1.15 V is +0.8 to
+1.0 fC at +200 ps but -0.8 fC at +1 ns, a bump that no single exponential
follows, and the settling times taken from the lone pulses reached their
bounds. Run 3 is kept. Its nine-step block run replaces the zero-phase runs
of run 1 and the three-step run of run 2, and the transient runs of the bench
take about a third more CPU time than in run 2.

Planted pump fault and the model bench
--------------------------------------

The planted fault ``dn_unit_drain_on_vcp`` puts the drain of the fourth DN
unit on the VCP sink track, in the schematic and in the layout script. LVS of
the faulty layout against the faulty schematic matches, so the slip reaches
the extracted core. On that copy at tt the startup bench reads 75.24 uA on the
DN test pin (100.0 uA without the fault), and the model bench reads I_DN of
75.20, 75.24 and 75.27 uA at 0.45, 0.8 and 1.15 V and a zero-phase charge of
+12.2 fC at 0.8 V, with the model still within 0.18 of its allowance, so the
fault moves the model's parameters and not its agreement. The bias bench reads
each source through a replica of one unit, so its DN figure stays at
100.35 uA with the fault. A miswired unit of the arrays is caught by the
startup and mismatch rows, not by the bias_copies row.


Extraction shift of the zero-phase charge
-----------------------------------------

On the zerophase deck the extracted core reads the zero-phase charge 0.6 to
2.1 fC below the schematic at the six corners and voltages below. The shift
is the wiring capacitance of the pump's steering logic, which slows every edge
that switches a cascode, and the UP chain's aup and dup carry most of it.
Junction areas move q0 by 0.03 fC at most, and each other class of nets by
0.7 fC at most.

The runs used a scratch copy of the extraction
(``signoff extract signoff/core.toml padtrac_core``) as padtrac_core's
schematic, in a scratch configuration with the zerophase bench and its own
corners. The unmodified copy reads -5.77 fC at ff_hot with the output at
1.15 V, exactly what the drawn core reads when simulated from its layout. The
wiring capacitors of one class of nets were then removed at a time. A
capacitor went when either end was in the class, so the rails also lost their
capacitance to VDD and VSS, and the VDD and VSS run removed every net's
capacitance to the supplies. A second run of each class kept the capacitors
to VDD and VSS. For the device side, the drain and source areas and
perimeters of the extracted fingers were scaled so that every net carries the
schematic's junction totals. The drawn cascodes have their outer diffusions
on the output side, where the schematic puts them on X.

Zerophase deck, ff_hot, output at 1.15 V, on scratch copies of the extracted
core (shift against the unmodified copy):

=========================================  =======  ======  ======  ===============
Removed from the extracted core            fF       q0, fC  Shift   Shift, supplies
                                                                    kept
=========================================  =======  ======  ======  ===============
nothing                                    0        -5.77   0
all wiring capacitance                     4718     -3.57   +2.19
X nodes                                    86.4     -5.50   +0.27   +0.22
switched-cascode gates                     134.8    -5.79   -0.02   -0.06
rails (VCP, VCN, VBP, VBN, DUMP)           3215     -6.24   -0.48   -0.33
VDD and VSS                                4322     -5.24   +0.53
driver and steering logic                  221.1    -3.20   +2.56   +2.06
outputs (OUT_INT, TUP, TDN)                66.2     -5.75   +0.02   +0.01
bias nets (IREF, VSP, VSN, inner bias)     213.0    -5.78   -0.01   -0.01
none, schematic junction areas             0        -5.80   -0.03
=========================================  =======  ======  ======  ===============

The schematic reads -3.69 fC at the same point. The logic class counts the
pump's logic nets and their inputs UP, DN, RUN, RD_UP and RD_DN. Within it,
at the same point:

=============================================================  =======  ======
Removed from the extracted core                                fF       Shift
=============================================================  =======  ======
UP chain (UP, nup, uas, aup, ucs, dup, RD_UP)                  71.4     +2.59
DN chain (DN, ndn, das, adn, bdn, dds, ddn, edn, frd, RD_DN)   103.9    +0.15
aup and dup                                                    36.9     +2.65
UP chain, capacitors between its own nets                      24.8     +1.93
UP chain, capacitors to VDD and VSS                            34.9     +0.68
UP chain, capacitors to other nets                             11.7     +0.14
=============================================================  =======  ======

One net at a time (shift in fC, net capacitance in fF):

=======  =====  ======  =======  =====  ======
UP net   fF     Shift   DN net   fF     Shift
=======  =====  ======  =======  =====  ======
UP       7.4    +0.57   DN       6.0    -0.10
nup      16.2   -0.38   ndn      18.2   +1.86
uas      10.1   +0.24   das      2.7    +0.05
aup      21.1   +1.87   adn      21.2   +0.32
ucs      9.5    +0.39   bdn      16.0   +0.51
dup      19.0   +1.73   dds      12.4   -0.46
RD_UP    12.9   +0.29   ddn      15.0   -1.02
RUN      55.8   +0.14   edn      17.8   -1.14
\                       frd      16.1   -0.06
\                       RD_DN    13.5   -0.28
=======  =====  ======  =======  =====  ======

RUN, which both chains share, is listed on the UP side. Single nets do not add
up, because a capacitor between two nets of a chain is removed in both of
their runs. On the DN side the output path (ndn, adn, bdn) and the dump path
(dds, ddn, edn) move q0 in opposite directions and nearly cancel at this
corner.

The finding holds at the other points. The table gives q0 from the zerophase
deck for the schematic and the extracted core, then the shift of each scratch
copy against the extracted core, and last the shift of scratch copies against
the schematic. A blank cell was not run.

=======================================  ==========  ==========  ======  ==========  ==========  ==========
Run                                      ff_hot      ff_cold     tt      ff_hot      ss_hot      ss_cold
                                         1.15 V      1.15 V      1.15 V  0.45 V      1.15 V      1.15 V
=======================================  ==========  ==========  ======  ==========  ==========  ==========
schematic, q0                            -3.69       -3.87       -2.11   +1.16       -3.26       -2.45
extracted core, q0                       -5.77       -5.32       -3.18   -0.76       -4.48       -3.04
extraction shift                         -2.07       -1.45       -1.07   -1.92       -1.23       -0.60
extracted, all wiring removed            +2.19       +1.45       +0.97   +2.03       +1.26       +0.37
extracted, logic removed                 +2.56       +1.85       +1.80   +2.21       +2.16       +1.19
extracted, UP chain removed              +2.59       +0.85       +2.35   +2.73       +5.23       +2.27
extracted, DN chain removed              +0.15       +0.27       -0.79   +0.19       -2.78       -1.93
extracted, aup and dup removed           +2.65       +1.32       +2.12   +2.79       +3.67       +2.57
extracted, X removed                     +0.27       +0.30       +0.24   +0.26
extracted, cascode gates removed         -0.02       +0.04       -0.40   +0.13
extracted, rails removed                 -0.48       -0.65       -0.68   -0.44
extracted, VDD and VSS removed           +0.53       +0.19       +0.13   +0.57
extracted, outputs removed               +0.02       +0.04       -0.17   +0.09
extracted, bias nets removed             -0.01       -0.10       -0.03   -0.02
extracted, schematic junction areas      -0.03       -0.00       +0.00   -0.02
schematic, logic capacitors added        -2.40       -1.72       -1.62   -2.03       -2.23       -0.94
schematic, UP chain capacitors added     -2.31       -1.47       -2.47   -1.92       -4.74       -2.60
schematic, aup and dup capacitors added  -2.37       -1.02       -1.79   -2.35       -3.06       -2.18
extracted, logic capacitors at 1/4       -0.17       +0.04       +0.25   -0.27       +0.40       +0.41
=======================================  ==========  ==========  ======  ==========  ==========  ==========

All figures are in fC. The last row is taken against the schematic. With every
wiring capacitor removed the extracted core reads the schematic within 0.22
fC, so the extraction's device side (one device a finger, its own junction
areas) moves q0 by little, and the junction swap confirms it both ways (the
schematic with the extraction's junction totals moves by +0.02 fC at ff_hot,
1.15 V). At every point the logic wiring alone moves q0 by more than the whole
shift. The rails' wiring raises q0 by 0.4 to 0.7 fC, and the capacitance of X
and that to the supplies lower it by 0.1 to 0.6 fC. The UP chain's wiring
lowers q0 at every point (0.9 to 5.2 fC), while the DN chain's raises it at tt
and the slow corners (up to 2.8 fC at ss_hot) and lowers it a little at the
fast ones, so the extraction shift is the difference of two larger effects
with trends of their own over the corners.

A probe copy of the zerophase deck at ff_hot, 1.15 V, timed the crossings of
each logic net at mid supply and of each cascode gate at the middle of its
swing. The extraction delays every edge inside the core by 45 to 210 ps, and
the PFD's own UP and DN pulses widen by 42 and 40 ps under the core's heavier
inputs. The output cascode's gate window widens by 29 ps on UP and by 42 ps
on DN. At 100 uA the 13 ps difference is worth 1.3 fC of DN charge, and the
rest of the shift lies in the hand-overs to and from the dump, which mid-swing
crossings do not resolve.

Cause and fix
~~~~~~~~~~~~~

The schematic gives the logic nets no wiring capacitance, and the drawing
gives them 3 to 21 fF each (aup 21.1 fF, dup 19.0 fF). Every logic gate of a
turn-on row stands on the row's far rail (the latch-up fix in Drawn core:
latch-up distance in the driver rows), and those rows are as tall as the
20 um turn-on NMOS (UP) and the 26 um low-threshold PMOS (DN), so each of
their logic pins reaches the channel through at least 24 um (UP) or 15 um
(DN) of metal 3, and the pins in the turn-off row add 9 to 13 um each. The
inverter that makes aup sits at the left end of the drivers and the NOR that
takes aup at the right end. Recomputed from the pin positions of the layout
script, the routes are about:

=====  ===============  ===============
Net    Metal 2, um      Metal 3, um
=====  ===============  ===============
aup    41               88
dup    15               78
nup    11               87
adn    41               96
ndn    9                105
ddn    9                67
=====  ===============  ===============

The proposed fix puts the steering logic of each source in a short row of
its own beside the channel, with its own taps, so that its pins sit within a
few um of their tracks, and places each chain's inverter and NOR next to each
other between the output and dump drivers. Balancing the two chains' wiring
instead would not hold, because their effects change differently over the
corners (previous table). The scratch copy with every logic wiring capacitor
at a quarter of its extracted value reads within 0.41 fC of the schematic at
the six points above. That is inside the 0.5 fC of finding H2 of the Design
review of the architecture plan, but above the 0.3 fC extraction line of the
Budgets section of the Padtrac architecture at ss_hot and ss_cold, so the
redrawn logic is checked against that line with its own extraction. The
layout was not changed.

Test-pin bench passed with UP never set
---------------------------------------

The testpin bench divided the UP error by the signed OUT current. With the
lone REF edge removed, UP is never set and OUT carries only the leakage,
which is negative at the hot corners, so the UP error came out as a large
negative number and the row read the DN error alone and passed. The bench
now divides by the magnitude, and it fails the run unless UP delivers more
than 90 uA to OUT and DN sinks more than 90 uA from it, with the same bound
on the currents read on TEST. A scratch copy of the deck without the lone
REF edge, run at ff_hot with ``signoff sim`` on the extracted core, stops
with "testpin: UP or DN does not carry the pump current on OUT" after
printing out_up_ua = -0.000135, out_dn_ua = 100.06, test_up_ua = 100.17 and
test_dn_ua = 100.06, and signoff reports the row as not measured, which
fails it. The bench itself reads 0.0028 % at tt and 0.0020 % at ff_hot.

Start-up row passed a source that started high
----------------------------------------------

The start-up figure was the lesser of the UP and DN test-pin currents, so a
source that started high was never judged. It is now the current farther
from 100 uA. In a scratch copy of the schematic with the PMOS diode of the
bias (xmpdi) 100 um wide instead of 150 um, its junction areas left as they
were, the startup bench at tt (``signoff sim --schematic``) reads up_ua =
145.05 and dn_ua = 100.03, and current_ua = 145.05 misses the 90 to 110 uA
row. The same run on the design as committed reads 99.996, 100.03 and
100.03 uA.

Warm-up of the toggling benches
-------------------------------

Every rail is to settle with a time constant under 0.1 us, so every bench
that measures a figure the rails move now toggles the pump for at least
0.5 us, five of those time constants, before the first cycle it measures.
The overlap, supply, zero-phase and mode-change decks each carry it as their
warmup parameter, and the charge bench and the phase runs of the model bench
take it from WARMUP in padtrac/stimulus.py, which sets the number of
zero-phase cycles ahead of the sweep (18 at three cycles a step, 19 at two).
Before, the first measured cycle began 0.08 us after the clocks started in
the overlap bench, 0.11 us in the supply bench, 0.28 us in the zero-phase
deck, 0.31 us in the charge bench, 0.15 us in the phase runs of the model
bench and 0.42 us in the mode-change bench. The rails of the design as
drawn are slower than the bound (about 0.26 us on VCP, from Design review of
the architecture plan, section Review of the plan after the drawn core), so
0.5 us covers five time constants only once the rails are revised.

The overlap bench belongs to the list because its widths drift while the
pump toggles. In a scratch copy that measured the twenty-second cycle instead of the
third (``signoff sim``, extracted core), t_ov was 2.5 ps shorter at tt,
5.0 ps at ff_hot and 2.0 ps at ss_cold, the UP/DN skew moved by 0.03 to
0.05 ps, and the change of width between the last two cycles fell from 0.53,
1.46 and 0.10 ps to under 0.01 ps.

The mode-change bench now takes its settled reference in the cycle that
starts 0.53 us after the clocks do, where it was 0.42 us. The read mode
(0.42 us, clocks stopped) and the cycle that starts 0.5 us after it are as
before. With the later reference the errors grow, and both rows still hold
at every corner (modechange bench, extracted core, ``signoff sim``):

=======  =====  ===============  ================
Corner   Read   DUMP error, mV   charge error, fC
=======  =====  ===============  ================
tt       UP     0.24             0.021
tt       DN     0.09             0.036
ss_cold  UP     0.75             0.090
ss_cold  DN     0.15             0.058
ss_hot   UP     1.19             0.082
ss_hot   DN     0.31             0.044
ff_cold  UP     0.02             0.001
ff_cold  DN     0.01             0.016
ff_hot   UP     0.10             0.002
ff_hot   DN     0.05             0.033
=======  =====  ===============  ================

The zero-phase deck also prints vcp_settling_mv and vcn_settling_mv, the
average of VCP and VCN over the measured cycle less that over the cycle
before. At ff_hot_low (crossed.toml) both read 0.002 mV at each output
voltage, and the charge moved by 0.0002 fC between the two cycles, against
0.014 fC after the old warm-up.

The longer runs cost CPU time. The table gives the CPU seconds of one run
before and after, measured with ``time`` around ngspice alone, or around the
whole ``signoff sim`` call (about 2 s more) for the overlap, supply and model
benches, on a machine shared with other runs, so figures within about 5 %
of each other are not told apart:

=========================================  ===========  ==========
Bench                                      Before, s    After, s
=========================================  ===========  ==========
overlap, tt                                28           122
supply, tt                                 75           199
modechange, tt, read UP                    59           78
charge, tt, 0.8 V                          107          103
zerophase, ff_hot_low, 1.15 V              17           27
model, tt                                  310          457
=========================================  ===========  ==========

The overlap and supply benches keep their 20 ps maximum step over the whole
warm-up, which makes them the dearest per microsecond.

Drawn core: steering logic redrawn
----------------------------------

The gates of each source's steering logic now stand together in columns
2.25 um apart between its output and dump drivers: NAND, inverter and NOR for
UP in five columns, and the bdn and adn inverters, NAND, NOR and edn inverter
for DN in seven. The logic devices of the turn-on row stand at the inner
channel's edge on a rail and tap line of their own (the UP NMOS on VSS, the DN
PMOS on VDD in a well of their own between two legs of the VCN well), and
those of the turn-off row at that row's channel edge as before, so every logic
pin faces the inner channel. That channel now holds three tracks, which nets
share where their spans do not overlap, in place of sixteen, and the pins of a
gate are joined across it by about 3 um of metal 3. The test cascode drivers
stand beyond the dump drivers, with gut and gdt on a track of C3 and C2, and
the frd inverter stays beside the start mirror. Recomputed from the pin
positions of the layout script as in the previous entry:

=====  ==========================  ==========================
Net    Before, metal 2 / 3, um     Redrawn, metal 2 / 3, um
=====  ==========================  ==========================
aup    41 / 88                     11 / 11
dup    15 / 78                     7 / 10
nup    11 / 87                     5 / 10
adn    41 / 96                     9 / 11
ndn    9 / 105                     4 / 10
ddn    9 / 66                      5 / 10
bdn    10 / 43                     3 / 8
edn    17 / 43                     3 / 8
=====  ==========================  ==========================

Three faults were met on the way. The first placement put RUN's gate at the
same x in both sources, and since the script joins the pins of a net at one x
with a metal 3 spine, that spine would have crossed the whole core. The
script's own check stopped with "metal 3 of RUN and xn meet", and the DN
NAND's two inputs were swapped. In the first drawing that matched, the gut
wire ran 2 um from gud's through the turn-on row, and the static gut added
2.18 fF to gud against 0.01 fF to guo. The gut and gdt wires now run 8.1 um
from gud and gdd, which leaves 0.43 fF on gud and 0.14 fF on gdd. The first
DRC run failed nwell.2a six times in each deck, because the generator's well
of each DN logic PMOS reaches past its gate contacts, below the drawn well,
and left gaps under 1.27 um between neighbours. The drawn well now ends 0.6 um
beyond the channel edge, and DRC is clean in both decks.

Extracted wiring capacitance of each logic net (``signoff extract
signoff/core.toml padtrac_core``, each capacitor counted at both of its nets):

=======  ==========  ===========  =======  ==========  ===========
UP net   Before, fF  Redrawn, fF  DN net   Before, fF  Redrawn, fF
=======  ==========  ===========  =======  ==========  ===========
UP       7.4         1.4          DN       6.0         1.4
nup      16.2        5.3          ndn      18.2        5.2
uas      10.1        2.0          das      2.7         2.5
aup      21.1        8.4          adn      21.2        6.6
ucs      9.5         7.6          bdn      16.0        10.8
dup      19.0        9.1          dds      12.4        5.5
RD_UP    12.9        4.8          ddn      15.0        7.2
RUN      55.8        37.8         edn      17.8        11.0
\                                 frd      16.1        12.2
\                                 RD_DN    13.5        8.9
=======  ==========  ===========  =======  ==========  ===========

Counted once each, the capacitors of the UP chain fell from 71.4 to 29.9 fF
and those of the DN chain from 103.9 to 58.2 fF. Much of what is left lies in
the devices themselves, such as the 12 um pull-ups of the NOR on ucs and dup
and the gate poly of the turn-on drivers on aup, bdn and edn (bdn to gdo
2.7 fF and to VCN 2.0 fF). The X couplings are as before: 2.828 fF from xp to
guo and to gud, 2.203 fF from xn to gdo and to gdd, and under 0.04 fF to VCP
and VCN (``python3 -m padtrac.coupling``).

The zerophase deck was run at the six points of the previous entry with the
same scratch configuration, on the schematic (``--schematic``) and on the
extracted core, where signoff extracted the drawn core from the layout. The
last two rows are scratch copies of the redrawn core's extraction with the
logic's wiring capacitors, or all wiring capacitors, removed, as in the
previous entry. All runs use the zerophase deck with its 0.5 us warm-up, so
the schematic and before rows differ from the previous entry's by up to
0.24 fC:

=====================================  =======  =======  ======  =======  =======  =======
Run, q0 or shift against the           ff_hot   ff_cold  tt      ff_hot   ss_hot   ss_cold
schematic in fC                        1.15 V   1.15 V   1.15 V  0.45 V   1.15 V   1.15 V
=====================================  =======  =======  ======  =======  =======  =======
schematic, q0                          -3.68    -3.86    -2.04   +1.17    -3.07    -2.24
extracted core before, q0              -5.75    -5.31    -3.10   -0.74    -4.24    -2.80
extracted core redrawn, q0             -3.91    -3.86    -1.71   +0.81    -2.76    -1.47
extraction shift before                -2.06    -1.45    -1.06   -1.92    -1.17    -0.56
extraction shift redrawn               -0.23    -0.00    +0.33   -0.36    +0.31    +0.77
redrawn, logic wiring removed          +0.49    +0.45    +0.74   +0.29    +0.97    +0.64
redrawn, all wiring removed            +0.10    -0.00    -0.09   +0.07    +0.02    -0.24
=====================================  =======  =======  ======  =======  =======  =======

The logic's own wiring now moves q0 by -0.72 to +0.13 fC, against -2.6 to
-1.2 fC on the previous drawing (previous entry). The shift meets the 0.3 fC
extraction line of the Budgets section of the Padtrac architecture at ff_hot
and ff_cold at 1.15 V, and misses it at tt (+0.33 fC), ss_hot (+0.31 fC),
ff_hot at 0.45 V (-0.36 fC) and ss_cold (+0.77 fC). The 0.5 fC of finding H2
of the Design review of the architecture plan is missed at ss_cold alone,
where the magnitude grew from 0.56 fC.

What remains is the wiring outside the logic. Without the logic's wiring the
redrawn core reads 0.29 to 0.97 fC above the schematic, as the previous
drawing did (0.29 to 0.93 fC), and that residue is the difference of larger
effects. Each class below was removed from the copy without logic wiring, at
1.15 V (shift of q0 in fC):

==========================================  ======  ======  =======
Removed                                     tt      ss_hot  ss_cold
==========================================  ======  ======  =======
UP cascode gates (guo, gud, gut), 57.6 fF   +1.30   +1.46   +1.75
DN cascode gates (gdo, gdd, gdt), 62.5 fF   -1.91   -2.27   -2.35
VCN, 1615 fF, 1546 fF of it to VSS          -0.68   -0.85   -0.78
xp, 53.3 fF                                 +0.57   +0.65   +1.03
xn, 32.9 fF                                 -0.43   -0.37   -0.54
VDD and VSS                                 -0.40   -0.34   -0.49
==========================================  ======  ======  =======

The cascode gate wires, which run the full height of the turn-on rows on metal
3, and the X nodes of the two sources move q0 in opposite directions by 0.4 to
2.4 fC each, and VCN's wiring, nearly all of it to VSS, raises it by 0.7 to
0.9 fC. None of these was changed here.

On the zerophase deck the redrawn core reads, at the fifteen locked points (q0
in fC at 0.45 / 0.8 / 1.15 V): tt +3.16 / +0.48 / -1.71, ss_cold +3.96 / +1.16
/ -1.47, ss_hot +2.88 / -0.27 / -2.76, ff_cold +0.89 / -1.69 / -3.86 and
ff_hot +0.81 / -1.92 / -3.91. The schematic reads +3.17 fC at ss_cold and
0.45 V, so the shift brings that point from 0.83 fC of margin to 0.04 fC. The
charge bench, which the charge_zero row uses, was run at ss_hot and 1.15 V
only, where it reads -2.74 fC on the redrawn core and -3.06 fC on the
schematic.

That charge run (``signoff sim signoff/padtrac.toml charge --corner ss_hot
--at vout=1.15 -j 1``) took 94.8 s of CPU on the redrawn core and 44.0 s on
the schematic, run one after the other. ``signoff run signoff/core.toml``
passes: DRC in both decks, LVS with 82 devices and 13 ports, the core mismatch
row (-3.08 % at ss_cold, 1.15 V, 30 samples) and the planted layout fault.
Each planted fault was also applied by hand to a scratch copy and built with
``make layout``: ``up_unit_on_diode`` fails LVS, and the startup bench at tt
reads -0.0006 uA with ``vcn_fed_from_vbp`` and 75.24 uA with
``dn_unit_drain_on_vcp``, both outside 90 to 110 uA.
