Design review
=============

The plan was reviewed before design work began, and a second reading of the
plan and the specification added four cases (C1 to C4). The first cut was then
reviewed as netlists and waveforms (F1 to F4), the revised plan was read once
more (G1 to G5), and every block was run at the crossed corners (X1 and X2).
Each finding is listed with its failing case, its severity, the fix that the
design carries, and the bench or run that covers it.

Row figures come from the CI run of revision 46cf8db (``.ci/run`` on a clean
clone), and those of the model row from the CI run of revision a04e82b. In
both, padtrac_core is simulated from its extracted layout and the PFD, test
mux and pad resistor from their schematics. Figures marked
schematic come from single runs of the named bench with ``signoff sim`` on the
schematic of the same revision or of the revision the entry names, and the
diagnostic runs are described in the design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A series switch ahead of each cascode lets the cascode source float
       while the branch is off, and recharging it moves 4 to 12 fC from the
       dump node to the output at zero phase error.
     - blocks charge_zero, lock, model
     - The output, dump and test cascodes are the steering switches, with
       gates driven between the cascode rail and the far supply. No series
       switch and no floating node.
     - charge bench at every corner and output voltage (q0 0.008 to 5.75 fC,
       extracted). See F3.
   * - R2
     - With the dump node at VDD/2 the cascodes see steps of up to 0.56 V at
       ff_cold with the pad at 0.45 V, and the X step alone exceeds the net
       charge limit at low cascode gain.
     - blocks charge_zero at the window edges
     - Dump divider at 0.44 VDD from res_high_po with 5 pF of MIM. Fifth corner
       ff_hot.
     - charge_zero at 0.45 and 1.15 V at all five corners. Missed at 1.15 V at
       ss_hot, ff_cold and ff_hot on the extracted core (pending, F3).
   * - R3
     - Units sized for gm/Id at 27 C reach 3.7 to 5.3 % three sigma at -40 C,
       and sources at 0.15 V at ss_hot add systematic error.
     - blocks mismatch
     - Units of 300 um2 (PMOS, 150 by 2 um) and 150 um2 (NMOS, 60 by 2.5 um),
       drawn as common-centroid arrays with dummies.
     - mismatch row at every corner (2.56 % at ss_cold, extracted), and the
       core alone in its own configuration (2.55 % at ss_cold, extracted).
   * - R4
     - The NMOS unit feeding the PMOS diode had its drain at VBP instead of the
       reference's drain voltage, so I_UP ran 4 to 9 % high.
     - blocks mismatch, charge_zero
     - The feed is cascoded by VCN to the reference's drain voltage, and the
       PMOS diode is cascoded by VCP.
     - bias bench (feed 25.0 uA at every corner) and the mismatch row.
   * - R5
     - Each steering edge draws 15 to 18 fC of gate charge through VCP and
       moves it by 25 to 30 mV.
     - blocks charge_zero
     - VCP and VCN have 100 uA branches of their own, with 10 pF (VCP) and
       30 pF (VCN) of MIM. VBP and VBN are filtered by res_high_po and MIM.
     - charge bench prints the rail excursion (VCP 34 to 48 mV, VCN 12 to
       16 mV peak to peak, extracted). See G2.
   * - R6
     - The static PFD can power up with UP high, and the old mode 11 turned both
       transmission gates on, so no mode tri-stated the pump with the mux off.
     - blocks leakage
     - Mode 11 is park. Leakage is measured in park, averaged from 2 to 3 us
       and again from 4 to 5 us.
     - leakage bench at both output voltages at 125 C (0.14 nA at worst).
   * - R7
     - A t_ov floor of 0.25 ns is too short for X to settle, and a partly
       starved delay spreads 3.2:1 over the corners.
     - costs margin on the charge rows
     - t_ov between 0.4 and 0.8 ns, with the whole reset path timed by one
       starved current steered between its nodes.
     - overlap bench on the assembled chip at every corner (0.600 to
       0.682 ns). See F1.
   * - R8
     - The net charge at zero phase error depends on the output voltage and on
       the pulse width through the X step.
     - model row
     - The model takes its injected charge at each output voltage, and at
       each of four leads of either source, from block runs at the same
       corner.
     - model row at every corner (0.09 to 0.37 of the allowance, worst at
       ss_cold, extracted core). See the design notes, Model against the
       short transistor sweep.
   * - R9
     - Each charge step needs about five cycles for the dump node to settle,
       and the planted faults rerun rows at every corner. (With the final
       circuit the third cycle of a step gives the same figures, and the
       charge bench holds each step for three cycles.)
     - CI time
     - Faults aimed at short benches (the planted bias fault reruns the startup
       bench only).
     - CI wall time recorded with each change. See G3.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - VCN's branch fed from VBP gives the bias a stable zero-current state at
       power-up. Benches that start from an operating point never see it. This
       held: a supply ramp left the pump currents at a few nA at tt, ss_cold and
       ff_hot.
     - blocks every row on silicon
     - VCN's branch is fed through its own PMOS mirror from an uncascoded NMOS
       copy on VBN, so IREF alone starts it.
     - startup row at every corner (99.90 to 100.06 uA), and the planted fault
       vcn_fed_from_vbp, drawn in the schematic and the layout alike, which
       fails it.
   * - C2
     - One REF edge and one DIV edge leave DN high when the PFD powers up with
       DN set. This held: the clearing bench with one REF edge ends with DN at
       VDD.
     - breaks the tester procedure and every bench start
     - Two REF edges and then one DIV edge, 5 ns or more apart, in every bench
       and in the tester procedure.
     - clearing bench from the three power-up states at every corner (0.017 %
       of VDD at worst).
   * - C3
     - The X steps of the UP and DN sources both reduce the net charge, so the
       budget must hold the sum of both X capacitances.
     - blocks charge_zero at the window edges
     - See F3 and G1.
     - charge_zero, pending.
   * - C4
     - The cascode gate charge moves VCP and VCN far beyond the 2 mV budget,
       and static benches miss it.
     - blocks charge_slope balance, charge_zero
     - Rail branches of 100 uA each, 10 pF on VCP and 30 pF on VCN. The charge
       bench fits the UP and DN slopes apart.
     - charge_balance row (1.21 % at worst against 5 %).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The start, VSP and VCP-sink copies were W/L copies at L = 1 um of a
       unit at L = 2.5 um and carried 58 to 64 % of their current. The overlap
       bench fed the PFD from ideal sources and read 0.56 to 0.61 ns, while
       the real bias gave 0.80 to 0.89 ns.
     - blocks the overlap rows
     - Every copy of IREF is a whole DN unit at L = 2.5 um, or whole 8 um
       fingers of the start mirror's own diode. The VSP diode is two 4 um
       fingers, the finger width of the PFD's pull-up starves. The overlap
       bench runs the assembled chip.
     - bias_copies row (6.24 % at worst, ff_hot, against 10 %), overlap rows
       (0.600 to 0.682 ns, skew -4.40 to -0.31 ps).
   * - F2
     - The dump divider's 9.8 kohm lets a source that dumps alone pull DUMP
       towards a rail, in a read mode or a one-sided pulse.
     - costs margin
     - DUMP stays a passive divider. Holding it with an ideal 1 uF left q0
       within 0.1 fC and moved the slope by about 1 % (charge bench, ss_hot,
       schematic, before the pump's redesign), so the excursions cost no row.
     - modechange rows: 0.5 us after leaving a read mode DUMP is within
       0.90 mV and the zero-phase charge within 0.051 fC of their settled
       values. The charge bench prints DUMP's range (0.47 to 1.08 V).
   * - F3
     - The zero-phase charge falls with output voltage, which three attempts
       on bias and driver strength could not change.
     - blocks charge_zero
     - Diagnostic runs showed that the slope comes from the hand-over instants
       of the switched cascodes, which move with their drain voltage, more
       than from the settled X step. The unit drains are set by res_high_po
       in the rail branches, and the DN cascodes are 0.75 um long with a
       stronger turn-on drive. Three recorded attempts, the third not kept.
     - charge_zero: 3.87 fC at worst on the schematic (ff_cold, 1.15 V), but
       5.75 fC on the extracted core (ff_hot, 1.15 V), pending.
   * - F4
     - Correcting F1 raises the supply current towards the 0.6 mA limit, and
       the UP/DN ratio passes through one feed unit and one PMOS diode unit.
     - budget
     - Supply budget redrawn in the design notes. The rail branches were kept
       at 100 uA.
     - supply row (0.577 mA at tt), mismatch row (2.56 %), stretch row
       missed (2.56 % against 2 %).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Both X steps take charge from OUT, and drawn X wiring adds 50 to
       100 fF.
     - blocks charge_zero
     - X drawn short and light (xp 53.5 fF and xn 33.0 fF of wiring,
       extracted). C_X/(gm*ro) is still 6.3 and 4.8 fF/V a source at ss_hot
       against the 2 fF/V budget line, but 200 fF more on each X moved the
       spread over the window by only 0.5 fC (schematic).
     - charge_zero at both window edges on the extracted core (+3.02 to
       -5.75 fC), pending.
   * - G2
     - With OUT near DUMP the gate charge and the rail kicks leave an offset,
       and the gate charge loads the rail branches.
     - blocks charge_zero
     - VCN raised to 30 pF. The rail load is about 14 uA a rail (estimate),
       within the 20 uA budget.
     - charge_zero at 0.8 V (-3.65 fC at worst, ff_hot, extracted), rail
       excursions printed by the charge bench.
   * - G3
     - CI time of 11,000 to 12,000 CPU seconds with the drawn core.
     - CI time
     - Mismatch sweep of 11 points with the window edges, lock run of 6 us,
       dummies drawn as 8 devices instead of 340 fingers, faults on the
       startup and LVS checks.
     - this CI run: 4,290 CPU seconds, 10 min 9 s on 8 cores.
   * - G4
     - The supply table still showed 325 uA, and holding DUMP with a divider
       would cost 440 uA.
     - costs margin
     - Supply table redrawn, DUMP left passive with the mode-change bench.
     - supply row, modechange rows (F2).
   * - G5
     - X couples to its output and dump gate wires, which swing in opposite
       directions, and to any rail plate above it.
     - costs margin once drawn
     - Each X is routed symmetric between its gate wires, and no MIM plate
       lies over X wiring.
     - python3 -m padtrac.coupling on the extraction: the output and dump
       gate couplings are equal (2.83 fF on xp, 2.20 fF on xn), so the
       estimated charge is 0 fC against 0.3 fC, and X couples to VCP and VCN
       by less than 0.04 fF.

Crossed corners
---------------

Each block's shortest bench was run once outside the locked corners: ff at
1.62 V and 125 C, ss and ff with the resistor and capacitor corners crossed
against the transistors, and sf and fs at 1.62 V and 125 C and at 1.98 V and
-40 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The zero-phase charge depends on the balance of the UP and DN hand-over
       tails, which a skewed process or crossed passives upset: +17.5 fC at
       sf_cold_high, 0.45 V, and -14.0 fC at fs_hot_low, 1.15 V (extracted).
     - blocks charge_zero away from the locked corners
     - None yet. The three attempts of F3 moved the balance without making
       it independent of the gate drives.
     - row charge_zero_crossed in its own configuration at the nine crossed
       corners, 17 of 27 values outside 4 fC, pending.
   * - X2
     - The other blocks were checked at the same corners.
     - none found
     - None needed.
     - overlap 0.528 to 0.641 ns, bias copies 6.55 % at worst
       (ss_cold_rclow), clearing, startup, leakage, testpin and modechange
       within their rows on the schematic with the repaired bias and the first
       cut's pump. The charge bench on the final pump's schematic gave
       slopes of 98.9 to 101.7 uA and balance within 2.3 %.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - README, datasheet, electrical table and open list gave figures of the
       core before the logic redraw and VCN's capacitor cut, naming the wrong
       failing places.
     - misleads users
     - Regenerated from the CI run of 4ae38b5.
     - README results, electrical table.
