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
