# Cutoff reach of the trimmed Switched-2R integrator

The Switched-2R lossy integrator connects set 1 (R1in, R1fb) to the virtual ground for m·T and set 2 (R2in, R2fb) for (1 − m)·T, with a 100 MHz clock and no gap. Averaged, 1/Reff = m/R1fb + (1 − m)/R2fb and fc = 1/(2π·C·Reff). C is set by a static 4-bit trim of MiM units, with C = fixed + code·lsb units. The locked specification holds two binding rows over the corners tt, slow, cold, fast and cold_high_rc:

- reach_low: fc at m = 0.2 with every trim bit set (largest C) is at most 10 MHz
- reach_high: fc at m = 0.8 with every trim bit clear (smallest C) is at least 10 MHz

This study checks both rows on the sized design with the kit's passives, and adds the nominal code at m = 0.5 at every corner and at m = 0.2 and 0.8 at tt.

## Sizes

`run.tcl` runs `bin/atisr size designs/sw2r.tcl` and builds every resistor and C from the sizes that it writes, so the study follows the sizing. The sizes of the run in Results are:

| Part | Size |
|---|---|
| Segment | `sky130_fd_pr__res_xhigh_po_5p73`, l = 4.07 µm |
| R1in, R1fb | 15 and 12 segments in series, 4 strings in parallel |
| R2in, R2fb | 35 and 28 segments in series, 4 strings in parallel |
| MiM unit | `sky130_fd_pr__cap_mim_m3_1`, 6.59 µm square |
| Trim | 4 bits, 21 fixed units, 2 units a step, nominal code 6 (33 units) |

## Method

The corner headers are built from the kit's continuous model files with the corner's own resistor and capacitor parameter files, and the corners come from `designs/sw2r.tcl`. Every string is drawn segment by segment. C is a bank of MiM units from vg to vout. Bit b is a group of 2^b·2 units whose bottom plate is at vout and whose top plate is joined to vg when the bit is set and shorted to vout when it is clear.

The integrator deck uses ideal switches for S1 and S2 (1 mΩ on, 1 TΩ off) and a VCVS op-amp with a gain of 1e5, with a 10 kΩ ∥ 1 pF load. The trim's switches are ideal too, as static resistors of 1 mΩ or 1 TΩ. Two 10 mV sines at 2 MHz and 20 MHz are applied together. After 25 clock periods of settling, each tone's input and output amplitudes are taken from a single-bin DFT over the next 50 clock periods, which hold a whole number of periods of both tones and of the clock. The maximum step is 1/10 of a clock and reltol is 1e-4. The two gains are fitted exactly to |H| = G/sqrt(1 + (f/fc)²).

The passives deck measures each string with 10 mV across it at the common mode, and the bank at codes 0, 6 and 15 with an AC run at 1 MHz. The hand value 1/(2π·Reff·C) uses the R1fb, R2fb and C that it measures at the same corner. Every point is run a second time with each string replaced by one plain resistor of its measured value (the plain R column).

The transient setup was checked once at cold_high_rc, m = 0.2, every bit set, the point with the lowest cutoff. Four times the steps (40 a clock) and twice the settling (50 clocks) moved fc from 3.829 to 3.832 MHz (+0.08 %) and G from 0.8023 to 0.8021 (2026-12-24, the study's deck for that point run again with steps_per_clock=40 and settle_clocks=50 in its case.spice).

## Results

From `PDK_ROOT=/opt/pdk tclsh studies/reach/run.tcl` (run of 2026-12-24, 5 passives decks and 34 transients in 3 min 44 s with three ngspice processes):

| Corner | m | Code | G fit | fc transient (MHz) | fc hand (MHz) | fc plain R (MHz) | R1fb (kΩ) | R2fb (kΩ) | C (pF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2 | 15 | 0.801 | 4.927 | 4.239 | 4.238 | 4.3985 | 10.2631 | 4.6336 |
| tt | 0.5 | 6 | 0.800 | 10.106 | 8.620 | 8.613 | 4.3985 | 10.2631 | 2.9982 |
| tt | 0.8 | 0 | 0.800 | 19.585 | 16.797 | 16.782 | 4.3985 | 10.2631 | 1.9080 |
| tt | 0.2 | 6 | 0.800 | 7.711 | 6.551 | 6.551 | 4.3985 | 10.2631 | 2.9982 |
| tt | 0.8 | 6 | 0.800 | 12.230 | 10.689 | 10.679 | 4.3985 | 10.2631 | 2.9982 |
| slow | 0.2 | 15 | 0.800 | 6.532 | 5.774 | 5.773 | 3.7328 | 8.7098 | 4.0085 |
| slow | 0.5 | 6 | 0.800 | 13.275 | 11.742 | 11.732 | 3.7328 | 8.7098 | 2.5937 |
| slow | 0.8 | 0 | 0.800 | 25.710 | 22.880 | 22.857 | 3.7328 | 8.7098 | 1.6506 |
| cold | 0.2 | 15 | 0.800 | 6.521 | 5.764 | 5.763 | 3.7391 | 8.7246 | 4.0085 |
| cold | 0.5 | 6 | 0.800 | 13.254 | 11.722 | 11.712 | 3.7391 | 8.7246 | 2.5937 |
| cold | 0.8 | 0 | 0.800 | 25.670 | 22.841 | 22.819 | 3.7391 | 8.7246 | 1.6506 |
| fast | 0.2 | 15 | 0.800 | 6.532 | 5.775 | 5.774 | 3.7326 | 8.7094 | 4.0085 |
| fast | 0.5 | 6 | 0.800 | 13.275 | 11.742 | 11.733 | 3.7326 | 8.7094 | 2.5937 |
| fast | 0.8 | 0 | 0.800 | 25.711 | 22.881 | 22.858 | 3.7326 | 8.7094 | 1.6506 |
| cold_high_rc | 0.2 | 15 | 0.802 | 3.829 | 3.220 | 3.219 | 5.0497 | 11.7826 | 5.3132 |
| cold_high_rc | 0.5 | 6 | 0.801 | 7.915 | 6.548 | 6.543 | 5.0497 | 11.7826 | 3.4379 |
| cold_high_rc | 0.8 | 0 | 0.800 | 15.328 | 12.760 | 12.748 | 5.0497 | 11.7826 | 2.1878 |

Both rows hold with wide margins as simulated. The highest cutoff with every bit set at m = 0.2 is 6.532 MHz (slow and fast), and the lowest with no bit set at m = 0.8 is 15.328 MHz (cold_high_rc). At tt with the nominal code, m = 0.2 gives 7.711 MHz and m = 0.8 gives 12.230 MHz.

The same run prints the cutoff that `atisr size` predicts at each point, with the sized switches, the gap and a 140 MHz op-amp. At the nominal code and tt it gives 10.004 MHz (ngspice model) against 10.106 MHz here with ideal switches and op-amp.

## Segment capacitance

The transient lies 12 % to 21 % above 1/(2π·Reff·C), so the hand check does not hold to 1.5 % (`reach-fit-hand`, a listed miss). With plain resistors the same transient lands within 0.11 % of the hand value at every point. The offset therefore comes from the segments' own capacitance to the substrate, which the kit model places at both ends of every segment. The strings of an open set pick up charge and give it up into vg when the set closes again, which acts as extra conductance. The sizing's cutoff model carries this dump with the switch junctions added ("Sizing of the Switched-2R integrator", section "Cutoff model").

## Resistor temperature coefficient

ngspice does not apply the model's tc1 and tc2 to the res_xhigh_po body, whose resistance is an expression (SkyWater PDK issue "ngspice does not apply tc1, tc2 to resistors with equation for r"). The study simulates that ngspice view, so slow, cold and fast differ only in their passive corners and give the same R1fb within 0.2 %.

The sizing's silicon model applies the body coefficient. In the second table of the same run, the silicon cutoffs at these points lie 9.5 % to 11.7 % above the ngspice ones at 85 °C (slow, fast) and 7.3 % to 11.6 % below at −40 °C (cold, cold_high_rc). Scaled by those ratios, the worst reach_low point becomes about 7.30 MHz (fast) and the worst reach_high point about 13.57 MHz (cold_high_rc). Both stay inside the limits. These two figures are calculated here. `tests/silicon.test` simulates the silicon column at the two ends with the resistor bodies scaled by the kit's temperature factor and kit switches in place ("Sizing of the Switched-2R integrator", section "Checks and second methods").

## Not run

- Real switches for S1, S2 and the trim (no on-resistance, junction capacitance or charge injection), the gap between the phases and a real op-amp
- The crossings of the passive corners that the trim must also cover
- Codes other than 0, 6 and 15, and duty cycles other than 0.2, 0.5 and 0.8
- The silicon temperature coefficient of the resistor body (calculated only in this study)
- Mismatch and Monte Carlo

## Reproducing

The figures come from one command, which sizes the design and then takes about four minutes with three ngspice processes:

```
PDK_ROOT=/opt/pdk tclsh studies/reach/run.tcl
```

`-sizes FILE` takes a sizes file that `atisr size` has already written, as `tests/reach.test` does. Run folders, logs, the sizing table (`sizing.txt`) and `results.md` are written under `/tmp/reach_runs` (set `REACH_RUNS` to move them).
