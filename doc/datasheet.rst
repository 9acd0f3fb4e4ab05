Padtrac
=======

Phase-frequency detector and charge pump for an integer-N FMCW synthesizer
--------------------------------------------------------------------------

Padtrac compares a 37.1 MHz reference (REF) with the divided VCO (DIV) and
drives the off-chip loop filter of an integer-N FMCW ramp synthesizer through
the OUT pad. It is built on SKY130 from 1.8 V devices only and contains five
blocks:

- a tri-state phase-frequency detector whose reset path is a current-starved
  inverter delay, which removes the dead zone and sets a minimum UP and DN
  pulse (t_ov) of about 0.6 ns;
- a cascoded charge pump of 100 uA a source, in which the output, dump and
  test cascodes of each source are the steering switches, so the off current
  is steered to a dump node held at 0.44 VDD;
- a cascode bias mirror that sets both pump currents and the detector's reset
  current from one 25 uA reference current;
- a transmission-gate test multiplexer that routes the UP or the DN current to
  the TEST pin for a production tester;
- a 100 ohm res_high_po series resistor at the OUT pad.

The pump and the bias form one drawn cell (padtrac_core) with common-centroid,
dummied current-source arrays. There is no trim and no synthesised logic.

.. code-block:: text

    REF --->+----------+ UP --->+------------------------------+ OUT_INT +--------+
            | pfd      |        | pump: sources, switched      +-------->| padres +---> OUT
    DIV --->| starved  | DN --->| cascodes, gate drivers       |         +--------+
            | reset    |        |                              +-- TUP --+
            +----^-----+        +--^-----------^--------^------+         | +---------+
                 | VSP, VSN        | VBP..VCN  | DUMP   | RUN, RD_UP,    +>| testmux +---> TEST
                 |                 |           |        | RD_DN    TDN -->| 2 gates,|
            +----+-----------------+-----------+-+      +-----------------+ decode  |<--- TEST_UP
    IREF -->| bias: cascode mirror, rails,       |                        +---------+<--- TEST_DN
            | dump node                          |
            +------------------------------------+

.. image:: padtrac_core_layout.png
   :alt: drawn padtrac_core, PMOS array above the NMOS array, MIM banks at the sides

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF
     - input
     - reference clock, 37.1 MHz, 1.8 V CMOS
   * - DIV
     - input
     - divided VCO clock, 1.8 V CMOS
   * - IREF
     - input
     - 25 uA reference current, sourced into the pin
   * - TEST_UP, TEST_DN
     - input
     - test mode select, static CMOS levels
   * - OUT
     - analog
     - pump output, after the 100 ohm series resistor
   * - TEST
     - analog
     - test pin
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Modes
-----

.. list-table::
   :header-rows: 1

   * - TEST_UP
     - TEST_DN
     - Mode
     - OUT
     - TEST
   * - 0
     - 0
     - normal
     - pumped by the detector
     - isolated
   * - 1
     - 0
     - read UP
     - tri-stated
     - sources I_UP
   * - 0
     - 1
     - read DN
     - tri-stated
     - sinks I_DN
   * - 1
     - 1
     - park
     - tri-stated
     - isolated

In normal operation a REF edge sets UP and a DIV edge sets DN. Once both are
set, the reset path clears both after t_ov, so the later source is on for t_ov
and the earlier one for t_ov plus the phase error. The net charge per cycle is
therefore 100 uA times the phase error, plus a small charge at zero phase
error that the electrical characteristics give at each output voltage.

The detector has no reset pin. Two REF edges followed by one DIV edge, each
more than 5 ns apart, leave UP and DN low from any power-up state. The
sequence holds UP for up to 40 ns and pulls the dump node down by about 0.4 V,
so the first cycle after it can carry up to 94 fC. Normal operation and every
measurement below start after the sequence and 0.5 us of running clocks.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 125
     - C
   * - reference current IREF, sourced into the pin
     -
     - 25
     -
     - uA
   * - REF and DIV frequency
     -
     - 37.1
     -
     - MHz
   * - OUT voltage in normal operation
     - 0.45
     -
     - 1.15
     - V
   * - TEST voltage in a read mode
     -
     - 0.8
     -
     - V

The characteristics hold at the five signed-off corners: tt (1.8 V, 27 C),
ss_cold and ss_hot (1.62 V, -40 and 125 C, high resistors and capacitors) and
ff_cold and ff_hot (1.98 V, -40 and 125 C, low resistors and capacitors). OUT
is loaded with 2 pF and the pad ring's ESD diodes, and REF and DIV arrive
through kit buffers with 100 ps edges.

Electrical characteristics
--------------------------

The table is generated from the values that ``signoff run
signoff/padtrac.toml`` leaves in the CI run named in its first line. Every
transistor figure comes from padtrac_core simulated from its extracted layout
(capacitance only) with the detector, test multiplexer and pad resistor as
schematics. The model row compares the model with those transistors. Each
value is the least and the greatest over the five corners and, where the row
names them, the output voltages.

The mismatch is the signed figure 200 (I_UP - I_DN)/(I_UP + I_DN) of the two
source currents with OUT held at 0.45, 0.8 and 1.15 V, and its rows give
mean - 3 sigma and mean + 3 sigma of 30 fixed-seed samples at each voltage. The
start-up figure is whichever of the UP and DN test-pin currents lies farther
from 100 uA after the supply ramps from 0 V.

.. include:: electrical.rst

The net charge at zero phase error fails its 4 fC limit at 0.45 V at ss_cold
on the extracted core (+4.37 fC in the CI run of revision 4ae38b5). It also
fails at 0.45 V with slow transistors at 1.98 V and -40 C and at 1.62 V and
27 C, which the signed-off corners leave out. The mismatch misses the 2 %
stretch goal. Both are listed as open items of the project.

Typical characteristics
-----------------------

Net charge per cycle against phase error at the three output voltages (charge
bench, tt, extracted core):

.. image:: plot_charge.png

UP and DN current with OUT held at 0.45, 0.8 and 1.15 V at each corner
(inputs held, no mismatch, extracted core):

.. image:: plot_currents.png

Spread of the signed UP/DN mismatch, 200 (I_UP - I_DN)/(I_UP + I_DN), with OUT
held at 0.45, 0.8 and 1.15 V, over the 30-sample fixed-seed mismatch run at tt:

.. image:: plot_mismatch.png

Phase error of each reference cycle while the closed loop with the VCO model
locks from 2 % off frequency (lock bench, tt, filter scaled to a 1 MHz
bandwidth):

.. image:: plot_lock.png

Real-number model
-----------------

model/padtrac.sv is a real-number SystemVerilog model of the detector and
pump, run in Icarus Verilog (``iverilog -g2012``). It takes REF and DIV edges,
the park mode and the output voltage, and gives UP and DN, the pump current
and the net charge of each reference cycle (falling REF edge to falling REF
edge) as reals.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - I_UP, I_DN
     - source currents, each source held on
     - operating point of the core, test multiplexer and pad resistor with OUT
       held at each output voltage (mismatch bench)
   * - T_OV_UP, T_OV_DN
     - UP and DN width at zero phase error
     - overlap bench on the assembled chip
   * - Q_INJ
     - charge beyond the source currents with the REF and DIV edges together
     - the zero-phase step of a nine-step phase run
   * - Q_UP_1 to Q_UP_4, Q_DN_1 to Q_DN_4
     - the same with UP or DN leading by 0.1, 0.35, 1.5 and 3 ns
     - the other eight steps of the same run
   * - I_LEAK
     - output current with both sources off
     - park mode, 2 us after entry
   * - MISMATCH
     - (I_UP - I_DN) over their mean, added to the tables
     - zero in the comparison, the mismatch run's spread in the spur estimate

Every table holds a value at 0.45, 0.8 and 1.15 V and is interpolated
linearly in between. When the second source turns on, the overlap carries the
injected charge for the lead of the first source, interpolated linearly
between the tabulated leads and held beyond 3 ns, on top of the source
currents. The charge depends on the lead because each source's current
settles for about half a nanosecond after turn-on (at tt and 0.8 V the UP
current rises from about 85 uA and the DN current falls back from about
108 uA), and because the net charge of the two turn-on edges differs when they
coincide. At ss_cold and ss_hot and 1.15 V the dependence is not monotonic:
the charge lies 0.8 to 1.0 fC above a straight line at a 0.2 ns UP lead and
0.8 fC below it at 1 ns, which a single exponential in the lead did not
follow (design notes, Model against the short transistor sweep).

The model row runs the block runs at each corner, builds the parameters, runs
its own transistor sweep (9 steps from -5 to 5 ns, 20 ps the smallest, at each
output voltage), runs the model over the same steps, and reports the largest
error over max(5 % of the transistor charge, 1 fC). The electrical
characteristics give the result.

Linearity
---------

The full linearity sweep runs the model at 1 ps steps from -5 to 5 ns at every
corner and output voltage, with the parameters of the model bench at that
corner. ``make linearity`` writes the table and the plot below.

.. include:: linearity.rst

.. image:: linearity.png

Application
-----------

The synthesizer divides 9.5 GHz by N = 256 with K_VCO = 930 MHz/V. The loop
filter is a second-order lead-lag network for a 10 kHz bandwidth with about
62 degrees of phase margin: R1 = 185 ohm in series with C1 = 345 nF, both in
parallel with C2 = 23 nF, from OUT to ground. The filter voltage stays within
0.45 to 1.15 V over the 256 MHz deviation of the ramp.

Reference spur
~~~~~~~~~~~~~~

The reference spur is estimated from the model, not simulated on
transistors. In lock the net charge of each cycle is zero, so the pump current
is a short pulse pair whose fundamental at 37.1 MHz passes through the
filter's impedance (C2 alone at that frequency, 0.19 ohm) and frequency
modulates the VCO. The estimate takes the model parameters of each corner, the
3 sigma UP/DN mismatch at 0.8 V of the 30-sample mismatch run at that corner,
the 3 sigma UP/DN width skew of a 30-sample overlap run at tt, and the larger
leakage at 125 C. It finds the locked phase error with the model, converts the
fundamental of the locked cycle's current into the sideband of a narrow-band
FM carrier, and keeps the worse of the four sign combinations of mismatch and
skew. Each contribution alone is given beside it. ``make spur`` writes the
table and the plot below.

The width skew under mismatch dominates. Its spread comes from the starved
reset path and is much wider than the nominal skew that the project's
overlap_skew row holds within 5 ps, so in lock the phase error sits up to
about 0.1 ns from zero on a part at 3 sigma.

.. include:: spur.rst

.. image:: spur.png

Tester procedure
----------------

Both currents are read on the TEST pin with OUT held, at any supply and
temperature of the operating conditions.

1. Apply VDD and IREF = 25 uA sourced into the IREF pin, with TEST_UP =
   TEST_DN = 0.
2. Clear the detector: two REF rising edges, then one DIV rising edge, each
   more than 5 ns after the one before.
3. Hold OUT at 0.8 V and TEST at 0.8 V.
4. Read UP: set TEST_UP = 1, TEST_DN = 0, wait 0.5 us, and read the current
   sourced out of TEST.
5. Read DN: set TEST_UP = 0, TEST_DN = 1, wait 0.5 us, and read the current
   sunk into TEST.
6. Limits: each current within 90 to 110 uA, and the two within 5 % of their
   mean. The test-pin current is within 1 % of the current that the same
   source delivers to OUT at 0.8 V.
7. Leakage: set TEST_UP = TEST_DN = 1 (park), hold OUT at 0.45 V and then at
   1.15 V, wait 2 us at each, and read the OUT current. Limit: at most 20 nA
   at 125 C, with the pad ring's ESD diodes excluded.
8. Return to normal operation: set TEST_UP = TEST_DN = 0 with REF and DIV
   running. The dump node and the zero-phase charge are back within 2 mV and
   0.5 fC of their settled values 0.5 us later. If the clocks were stopped,
   repeat the clearing sequence first.

Sign-off
--------

Only a run of ``signoff run`` whose last line reads SIGNOFF PASS is signed
off. The README lists the configurations and the open items.
