Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
its fix. Figures are from schematic simulations with ``signoff sim`` unless an
entry says otherwise.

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
the eighth cycle of normal operation, once DUMP has recovered from the first
clearing sequence. It then holds read UP or read DN for 0.42 us with the clocks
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
==================================================================  =======  =======

The split by neighbour net before and after:

==============================  ===========  ==========
Neighbour                       First cut    Now
==============================  ===========  ==========
xp to VBP, VDD                  50.3, 44.3   20.0, 17.2
xp to TUP, DUMP, OUT_INT        9.8 each     4.4 each
xp to guo, gud, gut             3.8 each     2.8 each
xp to xpd and others            1.1          2.3
xn to VBN, VSS                  25.5, 15.8   12.4, 9.2
xn to TDN, DUMP, OUT_INT        4.0 each     1.8 each
xn to gdo, gdd, gdt             1.6 each     1.1 each
xn to pm, xnr, xnf and others   2.5          3.0
==============================  ===========  ==========

The coupling of X to its output and dump gate wires stays balanced on both
sources (imbalance 0 fF). The uncontacted ends of a unit drain drop less than
3 mV (197 ohm/sq P+ diffusion, 0.29 um wide between the gates, 5 um from the
contacts, 2.5 uA a finger), and the sources keep full contacts and metal. On
the charge bench at ss_hot with the output at 1.15 V the net charge at zero
phase error of the extracted core moved from -5.63 fC to -5.09 fC. The row
stays missed, and the remaining capacitance is the unit contacts next to the
gates and the cascodes' own columns.

Drawn core: cut drain contacts broke the contact enclosure
----------------------------------------------------------

The first drawing with shortened drain contacts failed DRC with 72 li.5 errors
in the KLayout deck, and with 288 li.5 and 244 poly.4 errors in Magic's. The
local interconnect ended flush with the last contact of each kept stretch, and
the diffusion that replaced the erased contacts was painted 0.1 um beyond the
end of the finger, next to the end of the gate poly. The local interconnect now
runs 0.1 um past the kept contacts and the diffusion is painted within the
finger only, and DRC is clean in both decks.
