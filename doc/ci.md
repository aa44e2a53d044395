# Time of each CI step

CI must end within 60 minutes. This note gives the time that each step of `.ci/run` took in one run, so that a new bench or test can be weighed against what is left.

## The run

`.ci/run` on a clean clone of commit e15d66f, 2026-12-24 from 16:57:23 UTC, with an empty HOME and PYTHON_EXE set to the machine's Python with the klayout module. Each line of output was stamped with the time as it came. The machine has 8 cores, and nothing else of ours ran beside it. The run passed in 1651 s (27.5 minutes) and ended with SIGNOFF OPEN, as the pending list holds every row not built yet.

| Step | Seconds | Note |
|---|---|---|
| System packages (`apt-get update`, `install`) | 4 | everything was already installed |
| KLayout Python | 0 | PYTHON_EXE loads the module; the venv fallback is not taken |
| Sizes, emitted views and layouts (`atisr size`, `atisr emit`, Magic on res_seg, mim_unit and pair) | 10 | |
| Guard rings (`layout/check_guards` on pair) | 0 | within the layout seconds |
| Tests (`tests/all.tcl`) | 1377 | per file below |
| Sign-off (`signoff run signoff/sw2r.toml`) | 260 | DRC, LVS and extraction of three cells in 8 s; `opamp_ac` at five corners and `offset` at four with 40 samples each in 259 s |

Tests, one file at a time, each running its own ngspice decks in parallel:

| File | Seconds | Decks in parallel |
|---|---|---|
| fc.test | 358.7 | 3 |
| reach.test | 309.1 | 3 |
| opamp_bench.test | 303.8 | 4 |
| slew.test | 165.5 | 2 |
| switch.test | 44.7 | |
| guards.test | 32.5 | |
| tau.test | 31.3 | 2 |
| offset.test | 26.1 | |
| clock_driver.test | 22.3 | |
| size.test | 19.3 | |
| layout.test | 18.1 | |
| opamp.test | 11.8 | |
| emit.test | 9.8 | |
| silicon.test | 5.5 | none: it reads the study record |
| trim.test | 5.3 | |
| kit.test | 4.9 | |
| driver.test | 3.7 | |
| decks.test | 1.8 | all cores |
| cli.test | 1.2 | |
| ramp.test | 1.1 | |

Three files of switched transients of the schematic integrator take 833 s, and `opamp_bench.test` takes 304 s, most of it in one run of the `opamp_ac` bench at tt (six copies of the op-amp with its feedback, two AC sweeps). The first recorded run, of commit 02fbaea, took 1020 s in all, with 1004 s of tests and 5 s of sign-off.

## One tuning case, before and after the segment count

The issue "Fewer resistor segments and a short, robust tuning bench" asked that one tuning case at tt take at most a tenth of the CPU time it took before, measured side by side. On 2026-12-25 from 05:13 UTC the tt mid case of commit 6e0af5b (G = 0.8, R2/R1 = 7/3, 468 segments of 4.07 µm, the bench of nine periods and tones at 5 and 20 MHz) and the same case of the work tree (G = 1/2, R2/R1 = 3, 48 segments of 50.225 µm, the bench of a step and two tones near the cutoff) ran at the same time on this 8-core machine, each in an ngspice of its own with signoff's tt header and `.spiceinit`, timed by `/usr/bin/time -v`. The signoff sim of the tuning bench at five corners ran beside them, and a study of two decks at a time joined it for the old case's last five minutes.

| Case | User CPU (s) | System (s) | Wall | Peak memory (MB) | fc_mid (MHz) |
|---|---|---|---|---|---|
| 468 segments, commit 6e0af5b | 602.3 | 0.95 | 10 min 9 s | 436 | 10.222 |
| 48 segments, this change | 50.4 | 0.84 | 55 s | 378 | 10.359 |

The new case took 8.4 % of the old one's CPU time. The bench changed after this run (the step's early ratio, the confirming tone, the DC sweep to 20 mV and the op-amp's stacks of four units), none of which adds a transient to the tt mid case: in the study "Second methods for the tuning bench's cutoff" the same case took 32.5 s of CPU. The old case settled on this host and read 10.222 MHz, while on the host of the issue it had fallen back on ngspice's transient operating point and printed "not settled".

## The fc and slew decks

Before commit 02fbaea, `tests/fc.test` ran a 1 MHz and a 20 MHz tone of 10 mV in decks of their own at each of three duty cycles, and `tests/slew.test` took the largest slope over a whole 1 µs beat of the two tones after a 200 ns settle. Now fc runs both tones in one deck a duty cycle (2 and 20 MHz at 50 mV, 1.15 µs) and slew shifts the tones to rise together at 300 ns and looks 150 ns either side of it (0.45 µs). `studies/fc_method` shows that the new fc decks give the old method's figure within 0.05 % once the old decks' numerical error is taken out, and the slew figures moved by at most 0.4 % (`doc/sizing.md`).

Both versions were timed on this machine on 2026-12-24, fc and slew side by side each time, with `/usr/bin/time`:

| File | Before: wall (s) | Before: CPU (s) | After: wall (s) | After: CPU (s) |
|---|---|---|---|---|
| fc.test | 742 | 2186 | 310 | 887 |
| slew.test | 417 | 800 | 134 | 262 |

The issue that asked for this gave 300 s and 140 s of wall time. Those were measured before the resizing of "Sizing repairs and the C trim", which made the deck larger (the resistor strings grew to 360 segments of 4.07 µm, each a kit subcircuit with a voltage-dependent body), so the before column was run again at the present sizes.

## What the times do not hold

- The time on a 2-core machine. fc.test and reach.test run three decks at a time, so on 2 cores their decks would queue and each file would take up to twice as long.
- The integrator's benches (tau, tuning, twotone), their Monte Carlo and the faults: none exists yet.
- reach.test was not shortened in this issue; it runs the study in `studies/reach`, 5 decks and then 34, three at a time.
