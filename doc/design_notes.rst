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
