# Cutoff reach of the Switched-2R integrator at the hot corner

The Switched-2R lossy integrator connects set 1 (R1in, R1fb) to the virtual ground for m·T and set 2 (R2in, R2fb) for (1 − m)·T, with a 100 MHz clock and no gap. Averaged, 1/Reff = m/R1fb + (1 − m)/R2fb and fc = 1/(2π·C·Reff). The design values are R1fb = 3.8 kΩ, R2fb = 8.75 kΩ, Rin = 1.25·Rfb in both sets (G = 0.8) and C = 3 pF, with a 10 kΩ ∥ 1 pF load. At tt the duty cycle spans 7.6 MHz (m = 0.2) to 12.4 MHz (m = 0.8). The question is whether m = 0.2 still reaches 10 MHz at the hot, low-RC corner, where both R and C are low.

## Method

All resistors are `sky130_fd_pr__res_xhigh_po_5p73` and C is one square `sky130_fd_pr__cap_mim_m3_1`. We sized them at tt, 27 °C from a DC run on two probe resistors and an AC run on two probe capacitors. R is linear in l and the square root of C is linear in the side, so two probes give the size directly. The sizes (on a 5 nm grid) are:

- l(R1in) = 13.390 µm, l(R1fb) = 10.695 µm
- l(R2in) = 30.955 µm, l(R2fb) = 24.745 µm
- C side = 38.580 µm

The kit's `ss` and `ff` sections carry nominal passives, so we build our own header per corner from the kit's continuous files in the kit's order, with the low resistor and capacitor parameter files at slow and fast. The same passives deck is then run at every corner to obtain the R and C that the kit gives there.

The integrator deck uses ideal switches (1 mΩ on, 1 TΩ off) and a VCVS op-amp with a gain of 1e5. A 10 mV sine is applied at 1 MHz and at 20 MHz in separate transients. After 50 clock periods of settling, the output and input amplitudes are taken from a single-bin DFT over the next 100 clock periods, with 200 steps per clock. The two gains are fitted exactly to |H| = G/sqrt(1 + (f/fc)²). Doubling both the steps per clock and the settling time changed the 20 MHz gain at slow, m = 0.2 by 2e-5 (relative).

## Results

| Corner | m | G fit | fc transient (MHz) | fc hand (MHz) | R1fb factor | R2fb factor | C factor |
|---|---|---|---|---|---|---|---|
| tt | 0.2 | 0.800 | 7.72 | 7.64 | 1.0001 | 1.0000 | 1.0000 |
| tt | 0.5 | 0.800 | 10.09 | 10.01 | 1.0001 | 1.0000 | 1.0000 |
| tt | 0.8 | 0.800 | 12.46 | 12.38 | 1.0001 | 1.0000 | 1.0000 |
| slow | 0.2 | 0.800 | 10.23 | 10.16 | 0.8496 | 0.8498 | 0.8856 |
| slow | 0.5 | 0.800 | 13.37 | 13.31 | 0.8496 | 0.8498 | 0.8856 |
| slow | 0.8 | 0.800 | 16.53 | 16.46 | 0.8496 | 0.8498 | 0.8856 |
| fast | 0.2 | 0.800 | 10.23 | 10.16 | 0.8495 | 0.8498 | 0.8856 |

The hand value uses the R1fb, R2fb and C measured at the same corner. The transient cutoffs sit 0.4 % to 1.0 % above the hand values. We did not separate the cause of this small offset. Fast gives the same cutoff as slow because the passives and temperature are the same and the fets do not appear in this circuit.

## Resistor temperature coefficient

The factors above carry the low sheet resistance and the low MIM area capacitance, but almost no temperature effect. The xhigh_po body resistance is a voltage-dependent expression, and ngspice does not apply the model's tc1 and tc2 to such a resistor (SkyWater PDK issue "ngspice does not apply tc1, tc2 to resistors with equation for r"). In a separate one-off run at tt, R1fb measured 3798.9 Ω, 3800.3 Ω and 3796.5 Ω at −40 °C, 27 °C and 85 °C. That run is not part of `run.tcl`.

Calculated with the model's body coefficients (tc1 = −1.47e-3 − 5e-7·rs, tc2 = 2.7e-6, tnom = 25 °C) lower R at slow and fast by a further factor of 0.875, to 0.743 of nominal. Every slow and fast cutoff would then rise by 1.143, which puts slow at m = 0.2 near 11.7 MHz. This correction was not simulated.

## Conclusion

The claim holds. The lowest reachable cutoff at slow and fast is 10.23 MHz from the transient (10.16 MHz from the measured R and C), 2.3 % above 10 MHz as the kit simulates. With the resistor temperature coefficient calculated in, the margin grows to about 17 %.

Every cutoff scales as 1/C. C must therefore be raised by at least 2.3 % (as simulated), or by about 17 % with the temperature coefficient, for m = 0.2 at slow to reach 10 MHz. At tt, m = 0.8 stays at or above 10 MHz for any increase up to 24.6 %. The usable C trim is thus +2.3 % to +24.6 % as simulated and about +17 % to +24.6 % with the temperature coefficient. Tt is the highest-RC corner we ran. A high-R, high-C or cold corner would lower the upper limit.

## Not run

- The AC cross-check of the averaged circuit
- Corners other than tt, slow and fast, and any cold corner
- Real switches, a real op-amp, mismatch and Monte Carlo
- The fast corner at m = 0.5 and m = 0.8

## Reproducing

The figures come from one command, which takes about half a minute with three ngspice processes:

```
PDK_ROOT=/opt/pdk tclsh studies/reach/run.tcl
```

Run folders, logs and `results.md` are written under `/tmp/reach_runs` (set `REACH_RUNS` to move them).
