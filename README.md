# Padtrac

Padtrac is the phase-frequency detector and charge pump of an integer-N FMCW
ramp synthesizer on SKY130, built from 1.8 V devices only. It compares a
37.1 MHz reference (REF) with the divided VCO (DIV) and drives the off-chip
lead-lag loop filter through the OUT pad with a 100 uA cascoded pump. A
production tester reads the UP and DN currents on the TEST pin.

The pump steers each source with its own cascodes. The output, dump and test
cascodes of a source share its drain node (X) and are themselves the switches,
with their gates driven between the cascode rail (VCP or VCN) and the far
supply, so no node floats between steering events and the off current goes to
a dump node held at 0.44 VDD. The PFD removes its dead zone with a reset path
timed by one current, copied from IREF, that is steered through its stages.

```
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
```

The pump and the bias form one cell (padtrac_core) so that their current
source units can share one common-centroid array once drawn. The PFD, the test
mux and the pad resistor stay schematic with estimated wire loads.

## Ports and modes

| Port | Direction | Function |
|---|---|---|
| REF | input | reference clock, 37.1 MHz, 1.8 V CMOS |
| DIV | input | divided VCO clock, 1.8 V CMOS |
| IREF | input | 25 uA reference current, sourced into the pin |
| TEST_UP, TEST_DN | input | test select, static CMOS levels |
| OUT | analog | pump output pad, after the 100 ohm series resistor |
| TEST | analog | test pin |
| VDD, VSS | supply | 1.62 to 1.98 V |

| TEST_UP | TEST_DN | Mode | OUT | TEST |
|---|---|---|---|---|
| 0 | 0 | normal | pumped by the PFD | isolated |
| 1 | 0 | read UP | tri-stated | sources I_UP |
| 0 | 1 | read DN | tri-stated | sinks I_DN |
| 1 | 1 | park | tri-stated | isolated |

The PFD has no reset pin. Two REF edges followed by one DIV edge, each more
than 5 ns apart, leave UP and DN low from any power-up state, and every
testbench and the tester procedure start that way.

## Results

All figures below come from the CI run (`.ci/run`, which runs `make test` and
so `signoff run signoff/padtrac.toml`) of revision ce4507e on 2026-12-20, and
every one is from the schematic, since no block is drawn yet. Each is the worst over the
five corners (and output voltages) that its row names. The real-number model
is not built, so no figure comes from it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| UP/DN mismatch, mean + 3 sigma, 30 samples, 0.45 to 1.15 V | at most 5 % | 2.77 % | ss_cold | met, schematic |
| UP/DN mismatch, stretch | at most 2 % | 2.77 % | ss_cold | missed, stretch row |
| least charge gain, 20 ps to 5 ns of both signs | at least 0 uA | 88.4 uA | ss_hot, 1.15 V | met, schematic |
| charge slope, fit over 0.2 to 5 ns | 90 to 110 uA | 99.8 to 100.2 uA | all | met, schematic |
| net charge at zero phase error | at most 4 fC | 5.19 fC | ss_hot, 1.15 V | missed, schematic, pending |
| output leakage in park at 125 C | at most 20 nA | 0.11 nA | ss_cold, 1.15 V | met, schematic |
| test-pin current against output current | at most 1 % | 0.0023 % | ss_cold | met, schematic |
| supply current at 37.1 MHz | at most 0.6 mA | 0.411 mA | tt | met, schematic |
| model against transistors | at most 1 | not measured | | pending, no model |
| closed-loop phase error, tt | at most 50 ps | 10.9 ps | tt | met, schematic |
| closed-loop phase error, every corner | at most 50 ps | 15.9 ps | ss_hot | met, schematic |

The project adds rows of its own for the parts that the review asked to be
covered. They are held at every corner in the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| minimum UP and DN pulse (t_ov) | 0.4 to 0.8 ns | 0.557 to 0.607 ns | all | met, schematic |
| UP width less DN width at zero phase error | within 5 ps | 0 ps | all | met, schematic |
| UP and DN charge slopes fitted apart | within 5 % | 1.01 % | ff_cold, 0.45 V | met, schematic |
| detector left set after the clearing sequence, three power-up states | at most 10 % of VDD | 0.017 % | ff_hot | met, schematic |
| pump current after a supply ramp from 0 V | 90 to 110 uA | 99.9 uA | ss_cold | met, schematic |

The net charge at zero phase error falls by about 11 fC per volt of output
voltage at every corner, and exceeds its limit at 1.15 V at ss_hot (5.19 fC)
and ff_cold (4.12 fC). doc/design_notes.rst records the attempts to reduce it,
and signoff/pending lists the row and every part not built yet (the drawn core
and its analog configuration, the real-number model and its row, the
datasheet, and all but one of the planted faults).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, which runs the project's testbenches at the five corners of
signoff/corners.toml and holds each figure to its limit. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is
listed in signoff/pending, which CI prints, and is not a sign-off.

## Use

```
make sim     # closed-loop lock testbench at tt
make test    # what CI runs: pytest, then signoff run on each configuration in signoff/
```

Both need ngspice, the SKY130 PDK under $PDK_ROOT and `signoff` on the path,
and Python 3 with numpy and pytest (requirements.txt). `.ci/run` installs the
Python packages into a virtual environment under build/ and runs `make test`.

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level padtrac.spice |
| benches/ | ngspice testbenches, the pad load, the VCO model and the generated charge stimulus |
| padtrac/ | measurement code (numpy) and the charge stimulus generator |
| tests/ | pytest tests of the measurement code, their cases and the planted faults |
| signoff/ | configuration, locked corners and limits, open items |
| doc/ | design review and design notes |
