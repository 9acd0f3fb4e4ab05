Design review
=============

The plan was reviewed before design work began, and a second reading of the
plan and the specification added four more cases (C1 to C4). Each finding is
listed with its failing case, its severity, the fix that the design carries,
and the bench or run that covers it. Every figure is from the schematic. Row
figures come from the CI run of revision ce4507e (``.ci/run``), and the others
(the cases shown failing, node voltages, rail excursions) from single runs of
the named bench with ``signoff sim`` on the same circuits.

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
     - charge bench at every corner and output voltage (q0 0.08 to 5.19 fC).
   * - R2
     - With the dump node at VDD/2 the cascodes see steps of up to 0.56 V at
       ff_cold with the pad at 0.45 V, and the X step alone exceeds the net
       charge limit at low cascode gain.
     - blocks charge_zero at the window edges
     - Dump divider at 0.44 VDD from res_high_po with 5 pF of MIM. Fifth corner
       ff_hot.
     - charge_zero at 0.45 and 1.15 V at all five corners. Still missed at
       1.15 V at ss_hot and ff_cold (pending).
   * - R3
     - Units sized for gm/Id at 27 C reach 3.7 to 5.3 % three sigma at -40 C,
       and sources at 0.15 V at ss_hot add systematic error.
     - blocks mismatch
     - Units of 300 um2 (PMOS, 150 by 2 um) and 150 um2 (NMOS, 60 by 2.5 um).
       Source drains near 0.25 V at ss_hot.
     - mismatch row at every corner (2.77 % at ss_cold). Systematic error over
       the window under 0.3 % at every corner (nominal sweep).
   * - R4
     - The NMOS unit feeding the PMOS diode had its drain at VBP instead of the
       reference's drain voltage, so I_UP ran 4 to 9 % high.
     - blocks mismatch, charge_zero
     - The feed is cascoded by VCN to the reference's drain voltage (0.233 V
       against 0.233 V at tt), and the PMOS diode is cascoded by VCP.
     - mismatch bench, nominal run at each corner.
   * - R5
     - Each steering edge draws 15 to 18 fC of gate charge through VCP and
       moves it by 25 to 30 mV.
     - blocks charge_zero
     - VCP and VCN have 100 uA branches of their own and 10 pF of MIM each.
       VBP and VBN are filtered by res_high_po and MIM.
     - charge bench prints the rail excursion. See C4.
   * - R6
     - The static PFD can power up with UP high, and the old mode 11 turned both
       transmission gates on, so no mode tri-stated the pump with the mux off.
     - blocks leakage
     - Mode 11 is park. Leakage is measured in park, averaged from 2 to 3 us
       and again from 4 to 5 us.
     - leakage bench at both output voltages at 125 C (0.11 nA at ss_hot).
   * - R7
     - A t_ov floor of 0.25 ns is too short for X to settle, and a partly
       starved delay spreads 3.2:1 over the corners.
     - costs margin on the charge rows
     - t_ov between 0.4 and 0.8 ns, with the whole reset path timed by one
       starved current steered between its nodes.
     - overlap bench at every corner (0.557 to 0.607 ns), rows overlap_up and
       overlap_dn.
   * - R8
     - The net charge at zero phase error depends on the output voltage and on
       the pulse width through the X step.
     - model row
     - The model takes its injected charge at each output voltage.
     - model row, pending until the model is built.
   * - R9
     - Each charge step needs about five cycles for the dump node to settle,
       and the planted faults rerun rows at every corner.
     - CI time
     - Budget revised, faults aimed at short benches (the planted bias fault
       reruns the startup bench only).
     - CI wall time recorded with each change.

Second review
-------------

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
     - startup bench at every corner (row startup), planted fault
       vcn_fed_from_vbp.
   * - C2
     - One REF edge and one DIV edge leave DN high when the PFD powers up with
       DN set. This held: the clearing bench with one REF edge ends with DN at
       VDD.
     - breaks the tester procedure and every bench start
     - Two REF edges and then one DIV edge, 5 ns or more apart, in every bench
       and in the tester procedure.
     - clearing bench from the three power-up states at every corner (row
       clearing).
   * - C3
     - The X steps of the UP and DN sources both reduce the net charge, so the
       budget must hold the sum of both X capacitances. This held: the net
       charge at zero phase error falls by about 11 fC/V of output voltage.
     - blocks charge_zero at the window edges
     - Not fixed. Three attempts on bias and drivers moved the curve without
       reducing its spread.
     - charge_zero, pending at 1.15 V at ss_hot (5.19 fC) and ff_cold
       (4.12 fC).
   * - C4
     - The cascode gate charge moves VCP and VCN far beyond the 2 mV budget,
       and static benches miss it. This held: 32 to 46 mV (VCP) and 17 to
       26 mV (VCN) peak to peak over the charge sweep.
     - blocks charge_slope balance, charge_zero
     - Rail branches raised to 100 uA each with 10 pF of MIM. The charge bench
       fits the UP and DN slopes apart.
     - row charge_balance (at most 1.1 % at every corner against a 5 % bound).
       The rail excursion itself remains above the budget.
