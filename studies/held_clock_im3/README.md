# Held-clock two-tone at cold

The Switched-2R integrator's switch nfet sits below threshold at vcm at the cold corner, so the op-amp's error voltage at the virtual ground vg modulates the switch (design review, R17). This study runs that two-tone with the clock held, on the sizes with G = 1/2, R2/R1 = 3 and 48 segments of 50.225 µm, where the op-amp's nulling resistor is its own cell res_null. The next issue, the two-tone bench and its IM3 row, starts from it.

## Method

`run.tcl` sizes and emits `designs/sw2r.tcl` into its run folder and simulates the emitted cells at cold (ss, 1.71 V, −40 °C, low resistors and capacitors), with the bench of the time-constant decks: 10 µA into iref, the nominal trim code 6, and a load of 10 kΩ and 1 pF to vcm. The clock is held high, so S1 is closed and S2 open, except in drawn_low, where it is held low. Two tones of 0.4 V peak each at 5 and 6 MHz drive vin about vcm. The integration is Gear at reltol 1e-4 with a maximum step of 1 ns.

The control block of each deck takes a single-bin DFT of the output over the 1 µs after a 200 ns settle, as `meas integ` of v sin and v cos at 4, 5, 6 and 7 MHz. IM3 is the 4 and 7 MHz products against the 5 MHz output tone. The same DFT of the input gives the floor of the method, which lies at −103.6 dBc or lower in every run. The runs are the following.

| Run | Circuit |
|---|---|
| drawn | the emitted integrator |
| linear_switch | S1 replaced by a linear resistor of its on-resistance at cold with both ends at vcm, 186.7 Ω from a DC run of the transmission gate (the sizing gives 187 Ω) |
| ideal_opamp | the op-amp replaced by a VCVS of gain 1e5 |
| drawn_low | the emitted integrator with the clock held low, S2 closed |
| drawn_fine | drawn at a maximum step of 0.25 ns and reltol 1e-5 |

With the VCVS, the operating point needs ngspice's gmin stepping before source stepping. Every deck checks that the mean output lies within 50 mV of vcm.

## Results

Run of 2026-12-25 at commit 6e0af5b with the work tree of the issue "Fewer resistor segments and a short, robust tuning bench": G = 1/2, R2/R1 = 3, 48 segments, the nulling resistor's own cell, and the op-amp's class-AB stacks carrying four units each. CPU is the analysis time that ngspice's `rusage time` gives, without reading the kit, with two decks at a time beside other runs on the eight cores.

| Run | Clock | 5 MHz out (mV) | IM3 4 MHz (dBc) | IM3 7 MHz (dBc) | vg swing (mV pp) | Floor (dBc) | CPU (s) |
|---|---|---|---|---|---|---|---|
| drawn | high | 190.2 | −63.8 | −63.0 | 29.76 | −111.9 | 14.7 |
| linear_switch | high | 189.7 | −90.2 | −86.2 | 29.72 | −117.4 | 11.3 |
| ideal_opamp | high | 189.7 | −89.7 | −88.2 | 0.01 | −110.1 | 11.3 |
| drawn_low | low | 147.3 | −70.2 | −71.5 | 22.08 | −104.7 | 11.8 |
| drawn_fine | high | 190.2 | −63.8 | −63.0 | 29.75 | −149.0 | 37.2 |

With S1 held closed the drawn integrator gives an IM3 of −63.0 dBc. A linear S1 with the same vg swing of 29.7 mV pp lowers it to −86.2 dBc, and an ideal op-amp, which leaves vg still, to −88.2 dBc. The switch's modulation by vg therefore still sets the figure, and the op-amp's own distortion lies more than 20 dB under it. With S2 closed IM3 is −70.2 dBc, since S2 sits in series with R2, three times R1, and vg swings 22.1 mV pp. The fine run matches the drawn one within 0.1 dB, so the step and reltol do not set the products. A run of the same decks before the class-AB stacks carried four units read −63.1, −86.4 and −88.4 dBc.

On the old sizes (G = 0.8, 468 segments) R17 gave −51.8 dBc for the drawn circuit, −73.6 dBc with the linear switch and −80.7 dBc with the ideal op-amp. The new sizes are 11 to 13 dB better in the first two and 7.5 dB better in the third, while the switch's share, the step from the drawn circuit to the linear switch, was 21.8 dB then and is 23.2 dB now.

## Reproducing

```
PDK_ROOT=/opt/pdk tclsh studies/held_clock_im3/run.tcl -jobs 5
```

It sizes and emits the design under `/tmp/held_clock_im3_runs` (set `HELD_CLOCK_IM3_RUNS` to move it), runs the switch's DC deck and then the five decks `-jobs` at a time (3 unless given), and prints the table with the floor and the number of time points of each run. The run of 2026-12-25 above took 1.3 minutes of wall time with `-jobs 2`.
