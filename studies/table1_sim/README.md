# Table I simulation column with the ideal-switch decks

Our ideal-switch decks (`atisr::deck`) simulate the Switched-1R and Switched-2R lossy integrators with a VCVS op-amp, 1 mΩ / 1 TΩ switches and a ramp input, and they reproduce the exact periodic solution of `atisr::ramp`. Table I of "Slew Rate Induced Distortion in Switched-Resistor Integrators" (Section III.B) gives a simulation column that lies below its math column, by up to 1.1 % for the S-2R high-R slope at m = 0.75. We looked for a deck setting that reproduces that column within 0.2 % for all nine entries.

The conditions are those of Table I: C = 3 pF, R0 = 2.5 kΩ, R1 = 4 kΩ, R2 = 7 kΩ, T = 10 ns, m = 0.25, 0.5 and 0.75, and slopes normalized to the ramp slope k. The printed table heads its S-1R columns m = 0.43, 0.5 and 0.56, but its S-1R math values are those of m = 0.25, 0.5 and 0.75 (the engine gives 2.742 at m = 0.43), so we compare at 0.25, 0.5 and 0.75. The paper does not say how its simulated maximum slope was taken. Section IV uses an 80 dB op-amp gain.

## Method

Every variant runs six decks (1R and 2R at each m) and takes the figures of the last of 62 periods. The low-R and 1R maxima sit at the start of their phase, where the slope falls, and the high-R maximum sits at the end of phase 2, where the slope still rises toward k. Three measures were used:

- Current max is the deck's own measure (`window 0`), the largest capacitor current in the phase.
- Current mean is the mean capacitor current over a window at the start of the phase (at the end of phase 2 for high-R). The decks are written by `atisr::deck::text` with their windows passed as `phases`, `max` replaced by `avg`, and 1 ps steps.
- Output difference is the deck's `window` option, the output change across the same window.

The mean is used for the short windows because ngspice keeps a measured value to 7 digits. The output difference then subtracts two voltages near 0.6 V, which resolves a 0.05 ns window to only 0.3 % of the high-R slope, and at 0.05, 0.1, 0.2 and 0.5 ns the two periods differ by more than the deck's settling limit of 1e-4. At 1 and 2 ns both measures were run, and they agree within 0.01 %.

A coarse-step derivative of the output, taken as the output difference across one step of T/N at the phase's start (end for high-R), is the mean slope over that step. The window rows therefore also stand for such a derivative at N = 200 (0.05 ns), 100, 50, 20 and 10 steps per period (1 ns). We did not use ngspice's `deriv()` for this. On a uniform output grid (`option interp`) its value at the end of phase 2 takes in the output of the following phase, and on the simulator's own grid the steps are not uniform.

With 200 or fewer steps per period, ngspice places no point on the 1 ps switch edge of the periods that start at 480 ns and 600 ns, and the switch then turns inside a long step. The period at 600 ns is the first of the two measured ones, so these decks fail their own settling check. The values below are from the second measured period, which is regular. In the skipped period the S-1R and low-R maxima drop by up to 1.0 % (S-1R at m = 0.25 reads 4.4788 with 10 steps), while high-R is unchanged.

## Results

Figures are normalized slopes, and the deviation is taken from the paper's sim column. All decks use 1000 steps per period, 1e6 gain and 1 ps edges unless the variant says otherwise.

| Variant | S-1R 0.25 | S-1R 0.5 | S-1R 0.75 | Low-R 0.25 | Low-R 0.5 | Low-R 0.75 | High-R 0.25 | High-R 0.5 | High-R 0.75 | Largest dev. (%) | Rows within 0.2 % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Paper, sim | 4.518 | 2.368 | 1.526 | 1.520 | 1.330 | 1.160 | 0.867 | 0.755 | 0.656 | | |
| Engine (exact) | 4.5277 | 2.3701 | 1.5273 | 1.5215 | 1.3308 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | low-R |
| Current max (base) | 4.5271 | 2.3699 | 1.5272 | 1.5215 | 1.3307 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | low-R |
| Mean, 0.05 ns | 4.5158 | 2.3655 | 1.5255 | 1.5204 | 1.3300 | 1.1601 | 0.8693 | 0.7601 | 0.6627 | +1.02 | 1R, low-R |
| Mean, 0.1 ns | 4.5041 | 2.3609 | 1.5238 | 1.5193 | 1.3294 | 1.1597 | 0.8691 | 0.7599 | 0.6623 | +0.96 | low-R |
| Mean, 0.2 ns | 4.4809 | 2.3519 | 1.5203 | 1.5172 | 1.3280 | 1.1591 | 0.8688 | 0.7593 | 0.6615 | +0.84 | low-R |
| Mean, 0.5 ns | 4.4125 | 2.3253 | 1.5101 | 1.5108 | 1.3239 | 1.1571 | 0.8679 | 0.7575 | 0.6590 | −2.34 | none |
| Mean, 1 ns | 4.3024 | 2.2826 | 1.4937 | 1.5004 | 1.3173 | 1.1539 | 0.8663 | 0.7546 | 0.6549 | −4.77 | high-R |
| Mean, 2 ns | 4.0963 | 2.2026 | 1.4628 | 1.4804 | 1.3046 | 1.1477 | 0.8630 | 0.7486 | 0.6465 | −9.33 | none |
| Output difference, 1 ns | 4.3021 | 2.2825 | 1.4936 | 1.5003 | 1.3173 | 1.1539 | 0.8663 | 0.7546 | 0.6549 | −4.78 | high-R |
| Output difference, 2 ns | 4.0960 | 2.2024 | 1.4628 | 1.4803 | 1.3046 | 1.1478 | 0.8630 | 0.7487 | 0.6465 | −9.34 | none |
| Current max, 10 steps | 4.5249 | 2.3689 | 1.5269 | 1.5215 | 1.3307 | 1.1603 | 0.8694 | 0.7604 | 0.6631 | +1.08 | 1R, low-R |
| Current max, 20 steps | 4.5264 | 2.3696 | 1.5271 | 1.5215 | 1.3307 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | 1R, low-R |
| Current max, 50 steps | 4.5270 | 2.3698 | 1.5272 | 1.5215 | 1.3307 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | 1R, low-R |
| Current max, 100 steps | 4.5271 | 2.3699 | 1.5272 | 1.5215 | 1.3307 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | low-R |
| Current max, 200 steps | 4.5271 | 2.3699 | 1.5272 | 1.5215 | 1.3307 | 1.1604 | 0.8694 | 0.7604 | 0.6631 | +1.08 | low-R |
| Gain 80 dB | 4.5267 | 2.3697 | 1.5271 | 1.5213 | 1.3306 | 1.1603 | 0.8693 | 0.7603 | 0.6630 | +1.07 | 1R, low-R |
| Edge 0.1 ns | 4.5036 | 2.3607 | 1.5237 | 1.5193 | 1.3293 | 1.1597 | 0.8691 | 0.7599 | 0.6623 | +0.96 | low-R |
| Edge 0.5 ns | 4.4121 | 2.3252 | 1.5100 | 1.5108 | 1.3239 | 1.1571 | 0.8679 | 0.7576 | 0.6590 | −2.34 | none |
| Edge 1 ns | 4.3002 | 2.2817 | 1.4933 | 1.5002 | 1.3173 | 1.1538 | 0.8663 | 0.7547 | 0.6550 | −4.82 | high-R |
| Gain 80 dB, mean 0.05 ns | 4.5154 | 2.3653 | 1.5254 | 1.5203 | 1.3299 | 1.1599 | 0.8692 | 0.7601 | 0.6626 | +1.01 | 1R, low-R |
| Gain 80 dB, mean 1 ns | 4.3020 | 2.2824 | 1.4935 | 1.5002 | 1.3172 | 1.1538 | 0.8662 | 0.7546 | 0.6549 | −4.78 | high-R |
| Gain 80 dB, 10 steps | 4.5245 | 2.3687 | 1.5267 | 1.5213 | 1.3306 | 1.1602 | 0.8693 | 0.7603 | 0.6630 | +1.07 | 1R, low-R |
| Gain 80 dB, edge 1 ns | 4.2998 | 2.2815 | 1.4932 | 1.5001 | 1.3171 | 1.1537 | 0.8662 | 0.7546 | 0.6549 | −4.83 | high-R |

The largest deviation of each row shows where each variant fails:

| Variant | S-1R (%) | Low-R (%) | High-R (%) | Verdict |
|---|---|---|---|---|
| Current max (base) | +0.20 | +0.10 | +1.08 | high-R too high, S-1R at the limit |
| Mean, 0.05 ns | −0.11 | +0.03 | +1.02 | high-R too high |
| Mean, 0.1 ns | −0.31 | −0.05 | +0.96 | S-1R too low, high-R too high |
| Mean, 0.2 ns | −0.82 | −0.18 | +0.84 | S-1R too low, high-R too high |
| Mean, 0.5 ns | −2.34 | −0.61 | +0.46 | fails every row |
| Mean, 1 ns | −4.77 | −1.29 | −0.17 | fits high-R only |
| Mean, 2 ns | −9.33 | −2.61 | −1.45 | fails every row |
| Current max, 10 to 200 steps | +0.15 to +0.20 | +0.10 | +1.08 | high-R unchanged |
| Gain 80 dB | +0.19 | +0.09 | +1.07 | within 0.02 % of base |
| Edge 0.1 ns | −0.32 | −0.05 | +0.96 | as mean 0.1 ns |
| Edge 0.5 ns | −2.34 | −0.61 | +0.46 | as mean 0.5 ns |
| Edge 1 ns | −4.82 | −1.30 | −0.15 | fits high-R only |
| Mean 0.05 ns for S-1R and low-R, mean 1 ns for high-R | −0.11 | +0.03 | −0.17 | fits all nine, but two settings |

The edge acts like a window. The deck's measurement starts one edge after the clock period begins, which is half an edge after the switch closes, and ends half an edge before the switch opens. An edge of E therefore gives about the same figures as a mean over E. The 80 dB gain moves no figure by more than 0.02 %. The step count with the current max changes S-1R by at most 0.05 % and does not move high-R, whose maximum sits on the breakpoint at the end of phase 2. The S-1R entries at 10 to 50 steps and 80 dB fall just inside 0.2 %, and those of base, 100 and 200 steps just outside, because S-1R at m = 0.25 sits between +0.15 % and +0.20 % in all of them.

## Conclusion

No single setting that we ran reproduces the sim column within 0.2 % for every entry. Every variant that brings high-R within 0.2 % (a mean or an edge of about 1 ns, or a one-step derivative at 10 steps per period) puts S-1R about 4.8 % and low-R about 1.3 % below the paper. Every variant that holds S-1R and low-R within 0.2 % (current max, or a mean of 0.05 ns, that is a one-step derivative at 200 steps per period) leaves high-R 1.0 % to 1.1 % above it, and finite gain and step count do not change this. The nine values fit within 0.17 % only when two measures are combined: a 0.05 ns mean at the phase's start for S-1R and low-R, and a 1 ns mean at the end of phase 2 for high-R. We could not tell from the paper whether it measured this way.

## Not run

- An op-amp with finite bandwidth or slew rate, and any op-amp model other than the VCVS
- MOS switches or switches with a finite transition other than the pulse edge
- Windows between the values listed, so the fitting range of the high-R window is known only to lie between 0.5 and 2 ns
- Combinations of edge with window, and of 80 dB gain with steps other than 10
- ngspice's `deriv()` of the output as a measure

## Reproducing

The figures come from one command, which writes 132 decks and runs them with three ngspice processes:

```
tclsh studies/table1_sim/run.tcl
```

Decks, logs and `results.md` are written under `/tmp/table1_sim_runs`, or under the folder given as the argument. The script prints the variant table, the rows that each variant fits and the figures whose two measured periods differ.
