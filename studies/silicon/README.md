# Silicon column of the sizing against switched transients

The sizing gives every cutoff in two models (design review R10). The "ngspice" model is what the kit's ngspice simulation does, where the res_xhigh_po body has no temperature coefficient because its resistance is an expression. The "silicon" model applies the kit model's own coefficients. Sign-off simulates only the first, so nothing but the model itself stood behind the second (design review R14). This study simulates the silicon column at the two points that the reach rows hold at their ends:

- fast (ff, 1.89 V, 85 °C, low passives), every trim bit set, m = 0.2: the highest-fc corner at its lowest cutoff
- cold_high_rc (ss, 1.71 V, −40 °C, high passives), no bit set, m = 0.8: the lowest-fc corner at its highest cutoff

## Method

Each point is a switched transient of the schematic integrator from `tests/cases/sw2r_fc.tcl`: the sized resistor strings segment by segment, the sized kit switches driven by the two phases with the corner's gap, the trim at the point's code with its joining nfets and shorting gates, its groups and fixed part as MiM units, and an ideal op-amp (a VCVS of gain 1e5, with a 10 kΩ ∥ 1 pF load). A 10 mV sine at 2 MHz and one at 20 MHz run in separate decks. After 200 ns each gain is taken from a single-bin DFT over two halves of the window (1 µs at 2 MHz, 0.2 µs at 20 MHz), and the deck prints the gain only when the halves agree within 0.2 %. The two gains fit G/sqrt(1 + (f/fc)²) exactly. The maximum step is 0.1 ns and reltol 1e-5, because at 1 ns and 1e-4 the halves of the fast silicon deck at 2 MHz differ by 0.7 %.

Each deck is written twice. The ngspice deck draws the sized segment length. The silicon deck scales the body of every segment, l − 0.0592 µm, by the temperature factor 1 + tc1·ΔT + tc2·ΔT² that the kit's `models_resistors.spice` and `parameters_res_*.spice` give at that corner, read from the kit files and not from `tech/sky130.tcl`. The heads keep their own coefficients, which ngspice applies. The factors are 0.87052 at fast and 1.18171 at cold_high_rc. The issue that asked for this study gave 0.873 and 1.174, which are factors of the whole segment, heads included. Scaling the body alone by its own factor is the exact match of the silicon model.

`tests/silicon.test` compares the fitted cutoffs with `atisr::size::predict` at the same corner, code and m with an ideal op-amp, within 3 %. The same test rebuilds the silicon prediction from a copy of `tech/sky130.tcl` with the sign of the body's tc1 flipped, and that prediction must miss the silicon transients.

## Results

Run of 2026-12-24 (`tclsh studies/silicon/run.tcl -jobs 8`, 16.9 minutes, the eight cores shared with other runs), compared by `tests/silicon.test` with the sizing of that day:

| Point | Code | m | Model | G | Transient (MHz) | atisr (MHz) | Off |
|---|---|---|---|---|---|---|---|
| fast | 15 | 0.2 | silicon | 0.8000 | 7.748 | 7.690 | +0.75 % |
| fast | 15 | 0.2 | ngspice | 0.8000 | 6.941 | 6.851 | +1.31 % |
| fast | 15 | 0.2 | flipped tc1 | 0.8000 | 7.748 | 6.105 | +26.90 % |
| cold_high_rc | 0 | 0.8 | silicon | 0.8007 | 13.447 | 13.047 | +3.07 % |
| cold_high_rc | 0 | 0.8 | ngspice | 0.8004 | 15.294 | 14.917 | +2.53 % |
| cold_high_rc | 0 | 0.8 | flipped tc1 | 0.8007 | 13.447 | 17.086 | −21.30 % |

Five of the six comparisons hold: both ngspice points, the silicon point at fast, and both flipped predictions, which miss by 27 and 21 %. The silicon point at cold_high_rc lies 3.07 % above the model, 0.07 % past the tolerance, and stays in `tests/misses`. The model lies below every transient, by 0.75 to 3.07 %, as it does at tt (`tests/fc.test`, 2.4 to 3.0 % at m = 0.2 to 0.8 in its run of 2026-12-24). At cold_high_rc the error widens the trim's cover margin, since a part there runs faster than the model says with the smallest C. At fast a part with every bit set would sit 0.75 % above the model's 9.498 MHz at m = 0.5, still under 10 MHz.

The silicon and ngspice transients differ by the body factor alone: 7.748 against 6.941 MHz at fast (1.116, the model 1.122) and 13.447 against 15.294 MHz at cold_high_rc (0.879, the model 0.875).

## Record

In the run above the 20 MHz decks ended after 6.5 to 7.8 minutes and the 2 MHz decks after 15.7 to 16.9, each on one core, too long for CI, so `tests/silicon.test` does not run them. `run.tcl` writes `record.tcl`, which holds the printed figures of every deck with the MD5 of the deck's text (with the kit's folder written as PDK_ROOT). The test writes the same decks again from the present sizes, and a digest that differs fails every case that reads the record, with a message to run the study again. Any change of the sizes, the corners or the deck writer therefore stops CI until the record is made again.

## Not run

- A real op-amp and the phase generator (ideal op-amp, ideal phase sources)
- Other codes, duty cycles and corners
- Mismatch
- The silicon model's head coefficients and the MiM capacitor's temperature coefficient are taken as ngspice applies them

## Reproducing

```
PDK_ROOT=/opt/pdk tclsh studies/silicon/run.tcl -jobs 8
```

It sizes the design (or takes `-sizes FILE`), runs the eight decks `-jobs` at a time (3 unless given) under `/tmp/silicon_runs` (set `SILICON_RUNS` to move them), prints a line as each deck ends, writes `record.tcl` and prints G and fc of each point and model.
