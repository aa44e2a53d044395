# Second methods for the tuning bench's cutoff

The tuning bench reads each case's cutoff from a step at vin, two tones placed by the step's pole and, where the fit through the tones and the step disagree by more than 5 %, one confirming tone near the fit (`doc/integrator.md`, "Benches"). The specification's fc is the −3 dB point of the response at the fundamental. This study reads that point in other ways and sets the bench against it:

1. At tt, m = 0.5 and the nominal code: the −3 dB point from single tones around it, and a first-order fit through single tones at 5 and 10 MHz.
2. At tt with the clock held high (S1 closed) and held low (S2 closed): the −3 dB point of the tau bench's AC sweep, against the bench's own lines run with the clock held.
3. At m = 0.8 with every bit clear, at tt and cold_high_rc, where reach_high is read: the step's bias against the −3 dB point from single tones, which the design review's R22 put at 2 to 3.3 % from a model, and the bench's figure against the same point.
4. The sizing's predicted cutoff against the bench at tt (mid), fast and cold_high_rc (low and high).

## Method

`run.tcl` sizes and emits `designs/sw2r.tcl` into its run folder and writes a header for each corner with the kit, the temperature, the supply, the load of 10 kΩ and 1 pF and every emitted cell. The bench decks are the emitted case decks with that header after their first line, as the bench's command writes them; the held decks are the mid deck with the clock's pulse held at 1 or 0 and its lines otherwise untouched.

A single-tone deck drives one tone of 0.1 V at p/q of the clock (q up to 25), lets the start die away for 250 ns, and takes the gain of vout over vin by a single-bin DFT over q clock periods. It runs Gear at reltol 1e-4 with a maximum step of 1 ns, ten times tighter than the bench, and each deck checks that the gain over the window lies within 0.1 % of the gain over the same window 100 ns earlier. The flat gain comes from a 1 MHz tone over 100 clock periods, raised by the first-order slope √(1 + (f/fc)²) at the fc that it gives, to a fixed point. The −3 dB point is interpolated in dB against log f between the two tones that bracket 3.0103 dB under the flat gain. Six tones are placed around the bench's figure, from 0.85 to 1.12 times it. A step deck (20 periods of start, a step of 0.1 V, 20 periods after it) gives the DC gain of the clocked circuit and the step's pole on a settled start.

Each deck ends by reading its ngspice's CPU ticks from /proc. Every deck's output must sit within 50 mV of vcm at its operating point, and its mean over the tone window within 0.3 V.

## Results

Run of 2026-12-25, ended at 07:31 UTC, at commit 6e0af5b with the work tree of the issue "Fewer resistor segments and a short, robust tuning bench" (48 segments of 50.225 µm, the op-amp's class-AB stacks of four units, the bench with its early ratio, its confirming tone and its 20 mV DC sweep), 35 decks three at a time: 2595 s of ngspice CPU and 15.2 minutes of wall time. A run two hours earlier, before the op-amp's stacks changed, gave figures within 0.6 % of these, but there the tt high case took its confirming tone (its step and fit lay 5.3 % apart) and read 0.85 % above the −3 dB point.

### Part 1: mid case at tt

| Tone (MHz) | Gain | Under flat (dB) |
|---|---|---|
| 1.0000 | 0.499508 | −0.0411 |
| 5.0000 | 0.451674 | −0.9154 |
| 8.6957 | 0.383157 | −2.3444 |
| 9.5238 | 0.367890 | −2.6975 |
| 10.0000 | 0.359666 | −2.8939 |
| 10.5263 | 0.350167 | −3.1264 |
| 11.1111 | 0.340311 | −3.3744 |
| 11.7647 | 0.329565 | −3.6531 |

The −3 dB point is 10.260 MHz with the flat gain of the raised 1 MHz tone (0.501875), 10.354 MHz with the 1 MHz tone as read (0.499508) and 10.360 MHz with the step's DC gain (0.499336). The three flat gains lie within 0.5 % of each other, and that spread alone moves the point by 1 %, so the reference is known to about 1 %.

| Method | fc (MHz) | Against 10.260 (%) | Within 1 % |
|---|---|---|---|
| bench figure (fc_mid), fit through its tones at 10 and 5 MHz | 10.354 | +0.91 | yes |
| single-tone fit at 5 and 10 MHz | 10.245 | −0.14 | yes |
| bench step (fc_step) | 10.206 | −0.53 | yes |
| step on a settled start, reltol 1e-4 | 10.601 | +3.33 | no |

Against the point read with the 1 MHz tone as read, the bench figure lies 0.00 % from it and the single-tone fit 1.05 % under.

The 10 MHz tone run again at reltol 1e-5 with a maximum step of 0.25 ns read a gain 0.57 % lower (131 s of CPU against 52 s). Nothing else was run at those settings, so how far the whole set would move is not known; with the flat gain unchanged, a 10 MHz gain 0.57 % lower would take the −3 dB point about 1 % lower.

### Part 2: clock held at tt

| Clock | AC −3 dB (MHz) | Bench figure (MHz) | Off (%) | Bench step (MHz) | Off (%) |
|---|---|---|---|---|---|
| high (S1) | 12.052 | 12.089 | +0.31 | 11.710 | −2.84 |
| low (S2) | 4.080 | 4.084 | +0.08 | 3.968 | −2.76 |

The AC sweep reads a flat gain of −6.026 dB held high and −6.028 dB held low. The bench's figure lies within 1 % of the AC −3 dB point in both phases. Its step reads about 3 % low with the clock held, where no charge is dumped; the bench uses the step only to place its tones.

### Part 3: m = 0.8 with every bit clear

| Corner | −3 dB (MHz) | Step (MHz) | Step bias (%) | Step on a settled start (MHz) | Its bias (%) | Bench fit (MHz) | Fit bias (%) | Bench figure (MHz) | Figure bias (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.619 | 19.664 | −4.63 | 23.870 | +15.77 | 20.554 | −0.31 | 20.554 | −0.31 |
| cold_high_rc | 14.340 | 15.566 | +8.55 | 15.056 | +5.00 | 13.272 | −7.45 | 14.294 | −0.32 |

The single tones:

| Corner | Tones (MHz) and dB under the flat gain |
|---|---|
| tt | 17.39 −2.254, 18.75 −2.562, 20.00 −2.862, 21.05 −3.112, 21.43 −3.204, 23.08 −3.613 |
| cold_high_rc | 12.00 −2.245, 13.04 −2.582, 13.64 −2.779, 14.29 −2.991, 15.00 −3.237, 16.00 −3.583 |

The step's bias is −4.6 % at tt and +8.6 % at cold_high_rc, outside the 2 to 3.3 % of R22's model, and of both signs, so the step alone cannot give the figure. At tt the fit and the step lie 4.5 % apart, under the bench's 5 %, and the fit is the figure, 0.31 % under the −3 dB point. At cold_high_rc they lie 15 % apart, so the bench runs its confirming tone at 13.33 MHz, the p/q of the clock nearest the fit, and reads fc from its gain under the flat gain: 0.32 % under the point, where the fit alone lay 7.5 % under it. The gains at the bench's tones of 8.3 and 16.7 MHz there do not follow a single pole.

### Part 4: the sizing against the bench

| Case | Corner | m | Code | Predicted (MHz) | Bench (MHz) | Off (%) | Within 3 % |
|---|---|---|---|---|---|---|---|
| mid | tt | 0.5 | 6 | 10.000 | 10.354 | +3.54 | no |
| low | fast | 0.2 | 15 | 6.001 | 6.097 | +1.61 | yes |
| high | fast | 0.8 | 0 | 25.595 | 30.689 | +19.90 | no |
| low | cold_high_rc | 0.2 | 15 | 3.564 | 3.220 | −9.67 | no |
| high | cold_high_rc | 0.8 | 0 | 14.383 | 14.294 | −0.62 | yes |

The prediction is the sizing's ngspice model with an ideal op-amp (`cutoff_gbw_hz` 0). Three of the five lie outside 3 %, and the comparison with the sign-off's figures lists them as misses (`tests/after/misses`). The model's error is not split into its terms here.

### CPU

A bench case took 24 to 128 s of CPU here (mid at tt 31.8 s; low at cold_high_rc 127.9 s with its confirming tone at 3.2 MHz over 31 clock periods), a single tone 52 to 82 s at reltol 1e-4, the 1 MHz tones 202 to 216 s and the AC deck 4.8 s.

## Reproducing

```
PDK_ROOT=/opt/pdk tclsh studies/tuning_methods/run.tcl -jobs 3
```

It works under `/tmp/tuning_methods_runs` (set `TUNING_METHODS_RUNS` to move it), prints a line as each deck ends and a line a minute while decks run, and writes the tables above to `results.md` there.
