# Phase generator and virtual-ground capacitance

The switches S1 and S2 are driven by the emitted `phases` cell. The clock enters a pair of cross-coupled NAND gates, and each phase is fed back to the other's NAND gate through a delay chain of `delay_stages` unit inverters, so a phase can rise only after the other has fallen. Each of phi1, phi1b, phi2 and phi2b has a tapered driver of its own, sized from the switch (1, 3, 9 and 29 units for the nfet gates and 1, 3 and 8 units for the pfet gates in the run below). We measured three things on the emitted cells so that the budgets of the design file could be replaced:

- the non-overlap gap as the cutoff model takes it, and the true separation between the two sets,
- the mean supply current of the generator and its drivers,
- the capacitance at vg besides C and the trim.

## Running

    PDK_ROOT=/opt/pdk tclsh tech/characterise/phases/run.tcl [-jobs N] [-stages "1 3 5"] [-reference]

The script reads `build/cells` and `build/sw2r/sizes.tcl`, so `atisr size` and `atisr emit` must have been run on the current design. It stops if the emitted phases cell has a different delay chain from the design. Any other chain given with `-stages` is sized and emitted from a copy of the design in the run folder. Decks and logs go to `/tmp/phases_runs`, or to `$ATISR_PHASES_RUNS` when it is set. Each deck is one ngspice process with one thread, three at once unless `-jobs` says otherwise (at most four). A line is printed as each deck ends.

`-reference` adds the tt deck again with a 1 ps step limit and the default tolerances. The script exits with status 1 if the design's delay chain leaves less than 50 ps between the sets anywhere, or if the tt clock current lies more than 20 % from the sizing's clock term.

## Gap testbench

One deck is run for each of the 11 conditions (corners and crossings) at m = 0.5, and at tt also for m = 0.2 and 0.8.

- The clock is an ideal pulse from 0 to vdd at 100 MHz with 20 ps edges, high for m T at vdd/2.
- The phases cell has a supply source of its own (`vsupply`).
- The loads are two emitted tgate cells as in the integrator, S1 on phi1 and phi1b and S2 on phi2 and phi2b, with a and b on a vdd/2 source and the bodies on a separate rail source.
- The first three periods are left to settle, and the fourth, which starts with clk rising, is measured. Every crossing is taken at vdd/2 by `meas`, and each must fall inside that period in the expected order.
- The transient uses a 50 ps step limit with `trtol=1` and `reltol=1e-4`.

| Figure | Definition |
|---|---|
| on1, on2 | time phi1 (phi2) spends above vdd/2 in the period |
| gap | (T − on1 − on2)/2, the figure the cutoff model subtracts from each phase |
| separation | from the later of phi falling and phib rising of the set turning off, to the earlier of phi rising and phib falling of the set turning on |
| supply | mean current of `vsupply` over the period |

A set counts as off only once both of its gates are off, and as on as soon as either gate is on. The least separation of the two transitions must be 50 ps or more. A negative figure means that the sets overlap.

## Virtual-ground testbench

The emitted opamp cell has inp on a vdd/2 source and 10 uA pushed into iref from vdd. A 1 A AC current is injected into inn. Both tgate cells have b on inn and a on the vdd/2 source, with their gates off. The capacitance is C = −1/(2π f Im v(inn)) at 10 MHz.

inn is fed back from out through 1 Gohm, and out is held at AC ground by 1 F to the vdd/2 source. The op-amp thus balances its own pair at DC, and inn must sit within 10 mV of vdd/2 or the run fails. The 1 Gohm adds less than 0.1 % to C at 10 MHz.

Two other states are run:

- closed: S1 conducts (phi1 at vdd, phi1b at 0) and its a end is biased through 1 Gohm, so that its channel and its x-side junction are on vg,
- held: out on a DC source at vdd/2 and inn biased through 1 Gohm from the vdd/2 source.

The held state is shown because it misleads. The op-amp's offset and the switch leakage through 1 Gohm pull inn away from vdd/2 (see the table below), which drives the output stage hard against the out source. The pair leaves its operating point and C reads up to 13 % low.

## Results

All figures are from the run of `tclsh tech/characterise/phases/run.tcl -stages "1 3 5" -reference` on 2026-12-24, with ngspice-45 and sky130A at `/opt/pdk`, after the design had been sized and emitted with `delay_stages 3`. The switches were 250/70 um. The run took 2.6 min with three jobs, of which the reference deck took about 1.5 min.

### Delay chain

The gap deck depends only on the fets, vdd and temperature. The crossings of a corner with other resistor and capacitor sections therefore repeat their corner's figures (cold_high_rc as cold, ss_hot_high as slow, ff_hot_high as fast, ff_cold_high as ff_cold_low, tt_low_high and tt_high_low as tt).

| Condition | Gap, 1 stage (ps) | Least separation, 1 stage (ps) | Gap, 3 stages (ps) | Least separation, 3 stages (ps) | Gap, 5 stages (ps) | Least separation, 5 stages (ps) |
|---|---|---|---|---|---|---|
| tt | 109.1 | 44.2 | 160.0 | 94.9 | 210.8 | 145.6 |
| slow | 139.4 | 57.8 | 205.8 | 123.9 | 272.0 | 190.0 |
| cold | 140.4 | 58.1 | 204.9 | 122.2 | 268.9 | 186.2 |
| fast | 91.2 | 35.8 | 134.4 | 78.8 | 177.5 | 121.8 |
| ff_cold_low | 88.2 | 34.6 | 128.3 | 74.6 | 168.2 | 114.5 |

One inverter leaves 34.6 ps at ff, −40 °C. Three inverters are the fewest that keep the sets 50 ps apart at every condition, with 74.6 ps at ff, −40 °C, so the design now has `delay_stages 3`.

### Three stages

| Condition | m | vdd (V) | on1 (ns) | on2 (ns) | Gap (ps) | Into set 1 (ps) | Into set 2 (ps) | Supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.80 | 4.8153 | 4.8647 | 160.0 | 94.9 | 96.2 | 232.0 |
| slow | 0.5 | 1.71 | 4.7601 | 4.8283 | 205.8 | 123.9 | 125.7 | 221.1 |
| cold | 0.5 | 1.71 | 4.7676 | 4.8227 | 204.9 | 122.2 | 124.0 | 210.8 |
| fast | 0.5 | 1.89 | 4.8438 | 4.8873 | 134.4 | 78.8 | 79.7 | 261.6 |
| cold_high_rc | 0.5 | 1.71 | 4.7676 | 4.8227 | 204.9 | 122.2 | 124.0 | 210.8 |
| ss_hot_high | 0.5 | 1.71 | 4.7601 | 4.8283 | 205.8 | 123.9 | 125.7 | 221.1 |
| ff_hot_high | 0.5 | 1.89 | 4.8438 | 4.8873 | 134.4 | 78.8 | 79.7 | 261.6 |
| ff_cold_low | 0.5 | 1.89 | 4.8537 | 4.8896 | 128.3 | 74.6 | 75.5 | 242.0 |
| ff_cold_high | 0.5 | 1.89 | 4.8537 | 4.8896 | 128.3 | 74.6 | 75.5 | 242.0 |
| tt_low_high | 0.5 | 1.80 | 4.8153 | 4.8647 | 160.0 | 94.9 | 96.2 | 232.0 |
| tt_high_low | 0.5 | 1.80 | 4.8153 | 4.8647 | 160.0 | 94.9 | 96.2 | 232.0 |
| tt | 0.2 | 1.80 | 1.8153 | 7.8646 | 160.1 | 94.9 | 96.2 | 232.0 |
| tt | 0.8 | 1.80 | 7.8152 | 1.8646 | 160.1 | 94.9 | 96.2 | 232.0 |

The gap at m = 0.5, rounded to the ps, is now `gap_s` in the design file. It does not move with m (160.1 ps at m = 0.2 and 0.8). The separation is 54 to 83 ps less than the gap. The phib drivers have one stage fewer than the phi drivers, so the set turning on is turned on by its phib about one stage ahead of its phi, and the gap is measured on phi alone.

Against the reference deck at tt, the gap differs by +0.27 ps, the least separation by +0.15 ps and the supply current by +0.028 %.

### Split between the phases

on1 is 36 to 68 ps shorter than on2 (4.8153 against 4.8647 ns at tt). The clock reaches NAND gate 2 through an inverter that NAND gate 1 does not have, so phi2 falls late, and phi1, which waits for phi2 to fall, rises late as well. The cutoff model takes each set to conduct for its share of T less the gap, whereas set 1 really conducts 25 ps less than that at tt and set 2 25 ps more. With R1fb = 4.80 kohm and R2fb = 10.81 kohm this lowers 1/Reff by 0.2 % at tt and m = 0.5. The model does not include this offset.

### Supply current

The phases cell draws 210.8 to 261.6 uA, which includes the gate charge of both switches. At tt it draws 232.0 uA, against the sizing's clock term of 223.9 uA (`supply_amps` less `opamp_amps` at tt). The sizing is 3.6 % low.

### Capacitance at vg

| Corner | Open (fF) | S1 closed (fF) | Out held (fF) | inn − vdd/2, out held (mV) |
|---|---|---|---|---|
| tt | 618.0 | 1114.6 | 540.9 | −30.8 |
| slow | 665.7 | 1163.7 | 653.9 | −196.0 |
| cold | 669.6 | 1109.8 | 599.5 | −28.9 |
| fast | 570.6 | 1083.5 | 518.2 | −199.1 |
| cold_high_rc | 669.5 | 1109.7 | 601.7 | −28.9 |

The greatest open figure, 669.6 fF at cold, is now `vg_farads` (0.670 pF, against the old budget of 0.3 pF).

Note that the open figure holds only during the two gaps, 3 to 4 % of the period. For the rest of the period one switch conducts, and vg carries the closed figure of 1.08 to 1.16 pF. The x node behind Ron also adds to this. When the cutoff model takes a single-pole op-amp (`cutoff_gbw_hz` not 0), vg_farads is the load at vg in its op-amp term, and that load is the closed figure for most of the period. With an ideal op-amp (`cutoff_gbw_hz` 0) vg_farads does not enter the cutoff. The closed switch's x-side junction is already part of the model's Cx, but Cx does not enter the op-amp term.

## Not included

- There is no layout yet, so the wiring of the clock nets, the gate fingers and vg is left out. Every figure should be measured again on the extracted cells.
- Mismatch of the generator and the drivers was not run, nor were clock edges other than 20 ps.
- The gap and separation are taken at vdd/2. The point at which a switch really stops conducting depends on the signal level at x and vg, which was not swept.
- The vg capacitance was taken only at 10 MHz and only at the five corners.

## Tests

`tests/phases.test` covers the gap and separation arithmetic, with both orders of each pair of edges and of the two transitions, overlapping phases, and missing, failed, garbled and out-of-place crossings. It also covers the vg figure, the least and greatest picks in both orders, the choice of delay chain, the deck writers and a run that fails. Its live cases size and emit the design into a scratch build and run the 11 gap decks and the five open vg decks. They check each gap against `gap_s` within 3 ps, the least separation against 50 ps, each vg figure against `vg_farads` and the tt supply against the sizing's clock term within 20 %. The file runs in about 34 s with four jobs.
