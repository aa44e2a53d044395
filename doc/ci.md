# Time of each CI step

CI must end within 60 minutes. This note gives the time that each step of `.ci/run` took in one run, so that a new bench or test can be weighed against what is left.

## The run

`.ci/run` on a clean clone of commit c2a346d, 2026-12-25 from 07:33:17 UTC, with an empty HOME and PYTHON_EXE set to the machine's Python with the klayout module, under `/usr/bin/time -v`. Each line of output was stamped with the time as it came. The machine has 8 cores, and nothing else of ours ran beside it. The run passed in 409 s (6 min 49 s) of wall time and 2321 s of CPU (2226 s user, 95 s system, 567 % of a core on average), and ended with SIGNOFF OPEN, as the pending list holds every row not built yet; every row that has a bench was met on the schematic.

| Step | Seconds | Note |
|---|---|---|
| System packages (`apt-get update`, `install`) | 2 | everything was already installed |
| Sizes, emitted views and layouts (`atisr size`, `atisr emit`, Magic on res_seg, res_null, mim_unit and pair) | 9 | |
| Guard rings (`layout/check_guards` on pair) | 0 | within the layout seconds |
| Tests (`tests/all.tcl`) and sign-off (`signoff run signoff/sw2r.toml`) side by side | 396 | the tests ended after 339 s, the sign-off after 396 s |
| `tests/after` | 2 | the sizing against the sign-off's figures |

The sign-off's spec group took 394 s, and its DRC, LVS and extraction of four cells 8 s. signoff runs the benches and corners side by side, so its time is that of the longest chain of runs:

| Bench | Runs | Wall (s) |
|---|---|---|
| opamp_ac | 5 corners | 8 |
| offset | 40 samples at 4 corners | 16 |
| tau | 40 samples at 4 corners | 100 |
| tuning | 5 corners, 5 cases each one after another | 162 (cold) to 282 (cold_high_rc) |

Each corner's tuning chain, from the bench command's lines on stderr (minutes after its start as each case ended, cases in the order high, low, mid, span_high, span_low):

| Corner | After each case (min) |
|---|---|
| tt | 0.5, 1.7, 2.4, 2.9, 3.7 |
| slow | 0.4, 1.8, 2.3, 2.7, 3.4 |
| cold | 0.3, 1.3, 1.7, 2.2, 2.7 |
| fast | 0.8, 1.6, 2.2, 2.6, 3.3 |
| cold_high_rc | 0.8, 2.2, 3.2, 3.8, 4.7 |

Tests, one file at a time beside the sign-off, each running its own ngspice decks in parallel:

| File | Seconds |
|---|---|
| fc.test | 56.1 |
| opamp_bench.test | 39.4 |
| switch.test | 28.9 |
| guards.test | 25.2 |
| reach.test | 23.5 |
| phases.test | 20.2 |
| clock_driver.test | 19.9 |
| emit_sw2r.test | 16.1 |
| offset.test | 14.7 |
| slew.test | 14.1 |
| layout.test | 12.6 |
| emit.test | 12.2 |
| tau.test | 11.7 |
| size.test | 11.2 |
| tuning_bench.test | 10.5 |
| opamp.test | 7.3 |
| others (cli, decks, driver, kit, ramp, silicon, trim) | 17.3 |

The tests ran 582 cases with 17 listed misses, and `tests/after` 13 with 4 listed misses. Alone, on the same day, the test files took 6 min 5 s of wall time and 9 min 17 s of user CPU.

The clean-clone run of main before this change (468 segments), recorded in the issue that asked for it, took 59 minutes and 198 CPU-minutes and ended SIGNOFF FAIL with the tuning bench unfinished at tt and slow.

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

- The time on a 2-core machine. The sign-off's longest chain is the tuning bench at cold_high_rc (4.7 minutes); on 2 cores the five corners' chains, the 320 tau and offset runs and the tests would queue, and the whole run would take about the CPU time over two, some 20 minutes. This was not run.
- The two-tone bench, its stretch rows and the faults: none exists yet.
- Any extracted bench: no cell above the leaf cells is drawn.
