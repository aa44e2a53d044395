# Switched-2R integrator at schematic level

`atisr emit` writes the whole integrator from the sizes of `atisr size`: `build/cells/sw2r.spice` and the cells below it, and the two benches that hold its tuning rows. Copies are committed in `cells/` and `benches/`. No cell above the leaf cells is drawn yet, so the rows are held on the schematic alone.

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, referred to vcm |
| vout | output | integrator output |
| vcm | input | common-mode reference, vdd/2 |
| clk | input | 100 MHz clock, duty cycle m |
| iref | input | 10 µA pushed into the block |
| trim0 to trim3 | input | static C trim code, vdd or vss, trim3 the largest group |
| vdd, vss | supply | |

## Cells

| Cell | Contents |
|---|---|
| `res_array` | R1in, R1fb, R2in and R2fb as parallel strings of `res_seg`, bodies on vss |
| `tgate` | S1 or S2: nfet and pfet fingers of 10 µm at L = 0.15 µm |
| `phases` | the non-overlapping generator (clock inverter, cross-coupled NAND gates, a delay chain of unit inverters a phase) and a tapered driver for each of phi1, phi1b, phi2 and phi2b |
| `inv`, `nand2` | the unit inverter (1/2 µm) and NAND gate (nfets 2 µm in series, pfets 2 µm) that `phases` and `trim` are built of |
| `mim_array` | C's fixed MiM units between vg and vout, and each trim group between its top plate and vout |
| `trim` | for each bit the joining nfet (top plate to vg, gate on the bit), the minimum transmission gate (top plate to vout while the bit is clear) and the bit's inverter |
| `opamp` | as in the op-amp note |
| `sw2r` | the integrator |

The drivers are chains of unit inverters in parallel, one unit in the first stage, with the fewest stages that keep the taper at or under `driver_taper` (4). A chain whose count of stages is odd is fed from the phase's complement, so phi is high and phib low while its set conducts.

The delay chain has three inverters, the fewest that keep the two sets at least 50 ps apart at every corner and crossing. The gap and the capacitance at vg that the design file held as budgets are now measured on these cells (`tech/characterise/phases/README.md`): the gap is 128 ps at ff and −40 °C to 206 ps at the slow corners, the sets are at least 75 ps apart, and vg carries 0.57 to 0.67 pF besides C and the trim with both switches open. The generator and its drivers draw 232 µA at tt, 3.6 % above the sizing's clock term.

## Benches

`tau` holds the clock high (S1 closed) and then low (S2 closed) and takes each time constant from an ac sweep of vout over vin, τ = 1/(2π f3dB) with the corner 3.0103 dB under the gain at 100 kHz. It prints `tau1_ns`, `tau2_ns` and `tau_ratio`, once for each mismatch sample.

`tuning` has five cases, each a deck of its own in `benches/tuning/`:

| Case | m | Trim code | Figure |
|---|---|---|---|
| mid | 0.5 | nominal | `fc_mid_mhz` (cutoff) |
| span_low | 0.2 | nominal | `fc_span_low_mhz` |
| span_high | 0.8 | nominal | `fc_span_high_mhz` |
| low | 0.2 | every bit set | `fc_low_mhz` (reach_low) |
| high | 0.8 | no bit set | `fc_high_mhz` (reach_high) |

`span` is fc_span_high over fc_span_low. Each case reads the −3 dB point of the response at the fundamental in three or four steps:

- A DC sweep of vin from vcm to 20 mV above it, in two points, gives the output level and the flat gain. A case whose output sits 0.3 V or more from vcm, or whose flat gain lies more than 0.5 dB from G, prints an error and no figure.
- A transient with a step of 0.2 V at vin at the first clock edge gives the pole of the averaged integrator. The means of vout over whole clock periods fall geometrically after the step, and ρ is the ratio of their differences over three periods, (y6 − y3)/(y5 − y2), so fc_step = −ln ρ/(2πT). Where the pole lies above about 19 MHz those late differences shrink to the output's own ripple from period to period (at fast with no bit set they gave a ratio of −0.012), so where the ratio of differences two periods apart from the first period after the step, (y4 − y2)/(y3 − y1), lies under 0.3, the case takes that one. A ratio outside 0 to 1 fails the case.
- A second transient puts one tone of 0.1 V at clock/n, the frequency of that form nearest fc_step, and another at half of it. After max(8, ln 10⁻³/ln ρ) periods for the start to die away, a single-bin DFT over 2n periods takes each tone's gain, and fc is the corner of G/√(1 + (f/fc)²) through the two gains. The high tone must lie 1.5 to 6 dB under the flat gain and below the low tone, and the fit must lie within 30 % of fc_step, or the case prints no figure.
- Where the fit and fc_step lie more than 5 % apart, the response is not first-order enough to trust a fit through a tone an octave away, and a third transient puts one tone at p/q of the clock nearest the fit (q up to 25, or further for a low fit) over q clock periods. The case's fc is then f/√(10^(A/10) − 1), with A the tone's dB under the flat gain, which is the −3 dB point itself where the tone lies on it. A tone 1.5 to 6 dB under the flat gain is required here too.

The step's pole is not the figure, because it is not the −3 dB point of the response at the fundamental: the x nodes dump their charge once a period, which a model of design review R22 puts 2 to 3.3 % high at m = 0.8 with no bit set, the op-amp adds a mode of its own, and the means of a 1 ns max step read a first-order pole 1.9 % high. At m = 0.8 with no bit set the step lay 4.6 % under the −3 dB point at tt and 8.6 % over it at cold_high_rc (study "Second methods for the tuning bench's cutoff"). At tt and m = 0.5 it read 10.21 MHz where the tones gave 10.35. No tone lies far above the cutoff, unlike the bench's first form, whose fit through 5 and 20 MHz read the op-amp's peaking near 20 MHz as bandwidth (design review, R18).

signoff runs the bench as a command, `bin/atisr bench tuning build/benches/tuning`, which runs the five cases one after another with the corner's models and cells, since signoff runs the corners side by side. It fails when any case does, and prints a line on stderr as each case ends.

Both transients run Gear integration at reltol 1e-3 with a maximum step of 1 ns. Trapezoidal integration left a ripple of about 1 % from period to period in the step's differences at any reltol. At reltol 3e-4 the 10 MHz tone's gain moved by 0.1 % and the fit by 0.25 %, for half as much again of the tones' CPU time.

## Operating point

From 0 V the kit's resistor bodies leave the matrix singular. Every integrator bench starts from nodesets on vout, vg, the x nodes, the four trim groups' top plates and four of the op-amp's nets, and then takes ngspice's own order, gmin stepping and then source stepping. Each of the faults below was seen in scratch runs of 2026-12-25 under signoff's ngspice settings, and each is now either mended or caught:

- With gmin stepping left out, source stepping failed at tt and ngspice's transient fallback settled with vout far above vcm (design review, R19).
- With every bit clear, the top plates hang on the 0.42 µm shorting gates alone. Without their nodesets gmin stepping ended at tt with vg at −0.91 V and vout 2.58 V above vcm.
- A separate operating point with vin 0.2 V above vcm settled at a false point at fast with every bit set (flat gain 4.59). A DC sweep, which starts each point from the last, failed there too: the points at 0.18 and 0.2 V above vcm did not converge from the point before (0.175, 0.185 and 0.19 V did), even with itl2 at 500, and gmin stepping then settled with vg at −0.8 V and a flat gain of −4.53. The sweep now goes to 20 mV in two points.
- The bench's first checks were written as `if bad then error else go on`. With the flat gain at −4.53 the condition could not be evaluated (the log of a negative number), ngspice took the else branch, and the deck went on to print its figure, which the bench's command refused only because ngspice's own error line stood in the log. Every check is now written the other way round, so a condition that ngspice cannot evaluate prints the error and no figure (`tuning-flat-negative`).

The tau bench takes each held phase's operating point by source stepping alone, with a shunt of 1 TΩ from every node to ground, and again by ngspice's gmin stepping where the output sits 0.3 V or more from vcm. In 160 mismatch runs at tt, slow, cold and fast, ngspice's own order (gmin stepping first) met an error of a power out of range in a kit resistor's body on its way in seven runs, which voids a run, and settled at a false point in four. Source stepping without the shunt settled ten of those eleven, left one 0.87 V above vcm and met the same error in two other runs at cold; with the shunt it settled all thirteen without an error (signoff sims and scratch runs of 2026-12-25). The shunt moved no printed digit of tau1, tau2 or their ratio at tt sample 7. In the clean-clone CI of commit c2a346d source stepping failed in 2 of the 160 runs (slow samples 12 and 29) and ngspice's transient operating point took over, which signoff notes; both runs passed the level and flat-gain checks (level 2.5 mV at sample 12) and their figures are taken. `tuning-tau-retry` shows the second operating point taken in the phase whose level is off, and only there.

The control block reads every net that a nodeset names right after the first analysis, so a nodeset on a net that is gone (an extracted cell that lost its label) stops the run with ngspice's error, and the bench's command also fails on ngspice's warning about it. The tau bench prints no figure when either held phase's output sits 0.3 V or more from vcm or its flat gain lies more than 0.5 dB from G. `tests/tuning_bench.test` starts each guard from a false state, and one case runs the drawn tt mid deck with the op-amp's bias cut, which must stop before its transient with no figure.

Note that the nodesets name the op-amp's inner nets and the trim's top plates, which the extracted integrator must keep as labels.

## Results on the schematic

`signoff sim signoff/sw2r.toml tuning --schematic` and `... tau --schematic` of 2026-12-25 (from 07:05 UTC, on the work tree that this note came with); the sign-off in the clean-clone CI of commit c2a346d read the same figures to every printed digit:

| Corner | fc_mid (MHz) | span | fc_low (MHz) | fc_high (MHz) | tau ratio sigma/mean |
|---|---|---|---|---|---|
| tt | 10.354 | 1.769 | 4.628 | 20.554 | 0.192 % |
| slow | 14.446 | 1.932 | 5.945 | 31.508 | 0.311 % |
| cold | 12.776 | 1.862 | 5.274 | 27.133 | 0.314 % |
| fast | 14.101 | 1.838 | 6.106 | 30.919 | 0.240 % |
| cold_high_rc | 7.449 | 1.749 | 3.220 | 14.354 | not a row there |

Every row holds where it is measured: fc at tt lies at 10.354 MHz in its window of 9.5 to 10.5 MHz, 1.4 % under the top; the span is at least 1.749 against 1.4; fc with every bit set at most 6.106 MHz against 10; fc with no bit set at least 14.354 MHz against 10; and the tau ratio's spread at most 0.314 % against 0.5 %, over 40 samples at each of four corners. The confirming tone ran in four of the 25 cases (slow low, fast high, cold_high_rc mid and high). In a run the same morning before the op-amp's stacks changed it ran in nine, among them tt high and cold_high_rc low, whose step and fit then lay just over 5 % apart.

The tau ratio's spread first read 0.548 % at cold and 0.529 % at slow, past the row. The op-amp's class-AB stacks, one unit each, set the output stage's quiescent current with small devices whose mismatch moved tau1. With four units in each stack it fell to 0.314 % and 0.311 % (`doc/sizing.md`).

The same day's `opamp_ac` and `offset` runs on these cells: DC gain at least 62.30 dB (fast), phase margin at least 48.83 degrees (cold), offset within −2.45 to 3.67 mV (3σ of 40 samples).

The output sits about 100 mV below vcm with no signal in the clocked transient at tt (−103 mV in the study "Second methods for the tuning bench's cutoff"). The switches' channel charge is not cancelled by the narrower pfet, and the net charge into vg each period is a DC current that the feedback turns into an offset at vout. It takes that much of the output's headroom, which the two-tone bench will have to show.

## Second methods

| Figure | Second method | Result |
|---|---|---|
| fc, the bench's lines | a continuous first-order stand-in, against 1/(2π Rfb C) (`tests/tuning_bench.test`) | within 1 % from 3 to 25 MHz; −1.60 % at 30 MHz and −1.37 % at 45 MHz, where the 1 ns step under-reads the high tone (`tuning-fit-hand`, a listed miss) |
| fc at tt, m = 0.5 | single tones around the −3 dB point, and a single-tone fit at 5 and 10 MHz | the bench 0.91 % above the point, the fit 0.14 % under (study "Second methods for the tuning bench's cutoff") |
| fc with the clock held | the tau bench's AC −3 dB point at tt | the bench's lines 0.31 % (S1) and 0.08 % (S2) above it (same study) |
| fc at m = 0.8 with no bit set | single tones at tt and cold_high_rc | the bench 0.31 % and 0.32 % under; the step alone −4.6 % and +8.6 %, the fit alone at cold_high_rc −7.5 % (same study) |
| predicted fc | the sign-off's figures at tt, fast and cold_high_rc, within 3 % (`tests/after`) | tt +3.5 %, fast +1.7 % (every bit set) and +20.8 % (none), cold_high_rc −9.7 % and −0.2 %; the spans +4.7 % and +5.2 %. Listed misses in `tests/after/misses` |
| tau ratio sigma | the tau bench's 40 samples at cold, within 25 % of the sizing | 0.314 % against 0.205 %, a listed miss; 0.150 % with the op-amp replaced by a VCVS |
| clock and driver current | the phases cell with both switches as loads at tt, within 20 % of the sizing's clock term | holds (`phases-live-clock`; the test does not print the figure) |

The cutoff model takes an ideal op-amp (`cutoff_gbw_hz` 0). In the integrator's loads at tt the drawn op-amp crosses unity at 111 MHz, yet with the clock held high it puts the −3 dB point 1.9 % above an ideal op-amp, while a single pole at 116 MHz puts it 2.8 % below; a single-pole term would move the prediction away from the bench (scratch runs of 2026-12-25, quoted in the design file).

## Run time

Side by side on 2026-12-25, the tt mid case of the sizes before this change (468 segments) took 602 s of CPU and the present one 50 s (`doc/ci.md`). In the study "Second methods for the tuning bench's cutoff" a case took 24 to 128 s of CPU, the most where a confirming tone at a low cutoff runs over many clock periods. A tau run (two operating points and two AC sweeps) takes about 10 s.
