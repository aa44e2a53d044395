# Op-amp of the Switched-2R integrator

The op-amp is a two-stage Miller amplifier with a class-AB output. `atisr emit` writes its schematic, `build/cells/opamp.spice`, from the sizes of `atisr size`, and a copy is committed as `cells/opamp.spice`. It is not drawn yet, so its rows are held on the schematic alone.

| Port | Direction | Description |
|---|---|---|
| inp | input | non-inverting input, held at vcm by the integrator |
| inn | input | inverting input (vg) |
| out | output | output |
| iref | input | 10 µA pushed into the block |
| vdd, vss | supply | |

## Circuit

| Sub-block | Contents |
|---|---|
| `opamp_bias` | the iref diode and the nfet units that it mirrors (tail, bottom sources, stack sink), a pfet reference and the pfet units (top sources, stack source) |
| `pair` | the NMOS input pair of its own cell, 45 µm² a device at L = 1 µm |
| `opamp_cascode` | nfet_01v8_lvt cascodes on both pair drains, gates on inp |
| `opamp_mirror` | the pfet_01v8 mirror, 137 µm² a device at L = 2 µm, its diode on the inn side |
| `opamp_class_ab` | the floating pfet and nfet between the two driver gates, and the two stacks of replicas that set their gate voltages |
| `opamp_output` | the pfet_01v8_lvt and nfet_01v8 drivers |
| top level | Cc of MiM units and the nulling resistor of res_null segments, from pgate to out |

Every current is a whole number of iref units, and every finger and unit is a repeated instance. The pair, the mirror and the tail follow the sizing's offset target and gain-bandwidth. The quiescent current of the drivers is set by the ratio of each driver to its replica in the stacks (30 units, 300 µA). Each stack carries four units through four replica fingers and four fingers of the floating pair's device, at their current density, because with one unit the mismatch of its small devices moved the integrator's tau1 past the tau-ratio row (`doc/sizing.md`).

The design choices that are not plain from the plan are below. Their figures for other variants come from runs made while sizing and not kept: the uncascoded gain and the first systematic offset from a scratch deck with plain resistors for the sets, and the margins from `signoff sim signoff/sw2r.toml opamp_ac --schematic` on changed copies of the design.

- The pair is cascoded, because with the output loaded by R1fb on the virtual ground, the other set, 10 kΩ and 1 pF (about 2 kΩ in all), an uncascoded first stage at L = 1 µm gave 57.7 dB at tt. The cascodes are low-threshold devices with their gates on inp, so the pair's drains sit a cascode Vgs below vcm and the pair keeps about 0.12 to 0.2 V of vds at every corner. This holds only while inp stays at vcm, which the integrator guarantees.
- The mirror's output side sits at the driver's Vsg (0.3 to 0.7 V below vdd) and its diode side at its own (1.1 to 1.3 V). That difference and the top sources' own vds left 1.5 to 1.9 mV of systematic offset in the first schematic. The top sources are drawn 6 % wider than their units to take it up (`top_source_ratio`).
- The drivers are short (L = 0.42 µm for the pfet, 0.25 µm for the nfet), because the gate capacitance of longer drivers on pgate and ngate set the poles that limited the phase margin to about 40 degrees at the cold corners. The shorter nfet costs about 0.4 dB of gain.
- The nulling resistor is a cell of its own, `res_null`, three res_xhigh_po segments in series in each of two strings, whose length the sizing solves for `nulling_ohms` (1.8 kΩ at tt, 3.315 µm a segment). It was first built of the arrays' own segment, which was harmless at 4 µm segments but made it about 26 kΩ once the arrays took 50.2 µm segments, and the phase margin then went negative (design review, R23). With the arrays' segment at 4 µm, one segment had left 37 degrees at the cold corner, and two in series 15 degrees at cold_high_rc, where the resistor's pole with the pgate capacitance falls near the crossing.
- Every MOS device carries its drain and source diffusion (`ad`, `as`, `pd`, `ps`, drawn 0.29 µm long as in the switch characterisation). Without them the kit's models have no junctions, and some states of the AC bench settled at a false operating point with out a volt past a rail.

## Benches

`opamp_ac` loads the output as the integrator does: both resistor sets of res_seg segments, the switches of the sized fingers, C of MiM units with every trim group, its joining nfet and its shorting gate, 10 kΩ and 1 pF, and 1 MΩ from out to vg that holds the DC point when both switches are open. The deck holds six copies of the op-amp with its feedback, for S1 closed, S2 closed and the gap, at the nominal code and with every bit set, so that one operating point serves them all. The loop is broken at vg by a voltage and a current injection (Middlebrook's combination, (Tv·Ti − 1)/(Tv + Ti + 2)), and the phase margin is 180 degrees plus the phase where the loop gain crosses 0 dB. The DC gain is −out/inn at 10 Hz with the signal at vin, so that vg stays a virtual ground and R1fb loads the output fully. It is printed for the S1 and S2 states at the nominal code.

`offset` is a follower at vcm with the 10 kΩ and 1 pF load, and prints `vos_mv`, one sample a run.

## Results on the schematic

From `signoff sim signoff/sw2r.toml opamp_ac --schematic` and `... offset --schematic` of 2026-12-25 (07:10 to 07:15 UTC, on the work tree that this note came with; the sign-off in the clean-clone CI of commit c2a346d read the same figures): 48 segments of 50.225 µm in the arrays that load the op-amp, the nulling resistor's own cell, and the class-AB stacks carrying four units each. Cc is 11 MiM units of 6.59 µm. The DC gain is the lower of the S1 and S2 states, and the margin the least of the six states.

| Corner | DC gain (dB) | Least phase margin (degrees) | Offset, mean ± 3σ of 40 samples (mV) |
|---|---|---|---|
| tt | 68.15 | 65.41 | −2.45 to 3.15 |
| slow | 65.37 | 51.22 | −2.45 to 3.24 |
| cold | 68.86 | 48.83 | −1.95 to 3.67 |
| fast | 62.30 | 60.94 | −2.42 to 3.20 |
| cold_high_rc | 70.12 | 60.50 | not run (the specification's four corners) |

The limits are 60 dB, 45 degrees and ±5 mV. The op-amp draws 531 µA by the sizing's count of its branches, iref included (471 µA before its stacks carried four units).

Each copy of the op-amp in `opamp_ac` now starts from nodesets on its output, vg, the x nodes, the trim groups' top plates and four of the op-amp's own nets (pgate, ngate, diode, tail), and the control block reads all of them after the sweep, so a missing net fails the run. With nodesets on the output and vg alone, the copy with S2 closed at the nominal code settled at tt with its output 18 mV above ground and no unity crossing, and the run gave no margin.

## Second methods

`tests/opamp_bench.test` holds them. The figures below are from a run of that file on 2026-12-24, on the tree of commit bb26693 with lines added that print them. It runs the emitted benches itself, with the kit's model files as `atisr::ngspice::kit_library` lists them, and its six margins at tt lie within 1.7 degrees of those of the sign-off run above.

- The DC gain at tt against gm1/g1 · (gmp + k·gmn)/g2 from the operating point of the S1 state, within 3 dB (`opamp-gain-hand`): 67.87 dB measured against 68.68 dB from the operating point. g1 adds the mirror's and top sources' gds, the cascoded pair's gds·gds/gm and the bottom sources seen through the floating pair, whose far end follows pgate by k. g2 adds the drivers' gds, R1fb, the open set, the load and the hold resistor.
- Each of the six phase margins at tt against the voltage injection alone, within 5 degrees (`opamp-margin-voltage`): the voltage injection reads 2.2 to 3.1 degrees higher (65.50 against 68.18 degrees in the gap with every bit set), because the pair's gate capacitance loads the break. The combination itself is checked on an ideal two-pole loop with a capacitor at its input, whose margin is computed in the test, within 0.2 degrees, with margins of 44.8 and 45.2 degrees and gains 0.1 dB either side of 60 dB landing on their own side (`bench-loop-ideal`, `bench-loop-limit`, `bench-gain-limit`). On that loop the bench read 44.802 and 45.199 degrees against 44.802 and 45.199 computed, and the voltage injection alone 49.42 and 49.90.
- The σ of 40 offsets at tt (seeds 1 to 40, with the kit's mismatch switched on, MC_MM_SWITCH = 1) against the sizing's Pelgrom estimate of a third of the 3 mV target, within 25 % (`offset-opamp-pelgrom`), and the mean within 1 mV (`offset-opamp-systematic`): σ 1.027 mV against 1.000 mV, mean 0.39 mV.
- The class-AB peak that the sizing asks for at the slow corner, sourced 0.25 V from vdd and sunk 0.25 V from vss by an inverting stage of gain 1, within 10 mV of its target (`opamp-peak-source`, `opamp-peak-sink`): −0.38 mV sourcing and 1.62 mV sinking.
