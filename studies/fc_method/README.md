# Decks of the transient cutoff at tt

`tests/fc.test` fits G/sqrt(1 + (f/fc)²) to the gains of the schematic integrator (ideal op-amp, kit switches and passives) at two frequencies, at m = 0.2, 0.5 and 0.8, and compares fc with the sizing's ideal op-amp prediction within 3 %. It first ran a 10 mV sine at 1 MHz and one at 20 MHz in decks of their own, six decks holding 7.8 µs of transient in all. It now runs a 2 MHz and a 20 MHz sine of 50 mV each in one deck a duty cycle, three decks holding 3.45 µs. This study runs both methods at m = 0.2, where the old method missed the tolerance, to show what the change does to the figure.

## Method

`run.tcl` sizes `designs/sw2r.tcl` and writes nine decks with `tests/cases/sw2r_fc.tcl`, all at tt and m = 0.2 with a 1 ns step and reltol 1e-4 unless named:

- single_10mv: the old method, 1 MHz (2 µs window) and 20 MHz (0.2 µs window) in their own decks at 10 mV, 200 ns settle
- single_50mv: the same at 50 mV
- twotone_1meg, twotone_2meg, twotone_5meg: 1, 2 or 5 MHz with 20 MHz in one deck at 50 mV each; the windows are 2, 1 and 0.4 µs, and the settle 200, 150 and 150 ns
- fine_10mv and fine_50mv: the 20 MHz deck alone at a 0.1 ns step and reltol 1e-5, as the silicon study runs its decks

Each deck takes a single-bin DFT over each half of its window for each tone, and prints a gain only when the halves agree within 0.2 %.

## Results

Run of 2026-12-24 (`tclsh studies/fc_method/run.tcl -jobs 8`, 8.0 minutes, the eight cores to itself); the prediction is 8.063 MHz:

| Decks | Low gain | 20 MHz gain | G | fc (MHz) | Off |
|---|---|---|---|---|---|
| single_10mv | 0.794708 | 0.307344 | 0.8004 | 8.317 | +3.16 % |
| single_50mv | 0.794274 | 0.305321 | 0.8001 | 8.257 | +2.41 % |
| twotone_1meg | 0.794306 | 0.305259 | 0.8001 | 8.255 | +2.38 % |
| twotone_2meg | 0.777855 | 0.305292 | 0.8004 | 8.253 | +2.36 % |
| twotone_5meg | 0.685822 | 0.305264 | 0.8026 | 8.225 | +2.02 % |

At the fine step the 20 MHz gain is 0.305619 at 10 mV and 0.305594 at 50 mV, 0.008 % apart. At the 1 ns step the 10 mV gain lies 0.56 % above the fine one and the 50 mV gain 0.09 % below it; the 10 mV deck passed its own settling check with halves 0.17 % apart. With a gain 2.6 times below G at 20 MHz, an error of 0.56 % in it moves fc by about 0.7 %, which is the step from 8.317 to 8.257 MHz.

Running both tones in one deck changes the figure by 0.02 % at 1 MHz and by 0.05 % at 2 MHz against single_50mv. At 5 MHz the fitted G rises to 0.8026 and fc falls by 0.4 %, so 5 MHz is too close to fc for a two-point first-order fit; `tests/fc.test` uses 2 MHz.

The case fc-tt-20 was a listed miss at +3.16 %. With the two-tone deck it passes at +2.36 %, and the table shows that 0.75 points of the old excess was the 10 mV deck's numerical error, not the sizing.

## Not run

- The same comparison at m = 0.5 and 0.8
- A 2 MHz and 20 MHz pair at the fine step

## Reproducing

```
PDK_ROOT=/opt/pdk tclsh studies/fc_method/run.tcl -jobs 8
```

It runs the nine decks `-jobs` at a time (3 unless given) under `/tmp/fc_method_runs` (set `FC_METHOD_RUNS` to move them) and prints a line as each deck ends. `studies/study.tcl` holds the start that this study and `studies/silicon` share. Both studies were run again on 2026-12-24 after that file was split out: this one printed the table above unchanged, and the silicon study wrote its `record.tcl` again byte for byte.
