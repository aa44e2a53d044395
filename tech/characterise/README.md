# Switch device characterisation

S1 and S2 are transmission gates of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 drawn as 10/0.15 um fingers. The trim's joining gate is one nfet on vg with its gate at vdd. `run.tcl` measures one finger of each device at the five device conditions of `tech/sky130.tcl` (`dict get $tech conditions`), and prints the `switch` snippet for that file followed by its tables.

    tclsh tech/characterise/run.tcl

The runs go to `/tmp/characterise_runs`, or to a folder given as the only argument. There are 19 decks, each run as one ngspice process with one thread, at most three at once. The whole run takes 40 to 45 s. When the second method below misses its limit, the script still prints every table and then exits with status 1.

| Condition | Kit section | vdd (V) | Temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 27 |
| ss_hot | ss | 1.71 | 85 |
| ss_cold | ss | 1.71 | -40 |
| ff_hot | ff | 1.89 | 85 |
| ff_cold | ff | 1.89 | -40 |

## Decks

| Deck | Contents |
|---|---|
| `switch.cir` | on-conductance of 10 and 40 um fingers and of a 20/40 um gate, vth, off-state capacitance of one end with and without drawn diffusion |
| `switch_on.cir` | on-state capacitance of 10 and 40 um fingers with both ends tied |
| `switch_mismatch.cir` | on-conductance of many fingers, or of one 12-finger switch, over fixed seeds |

Every conductance is taken with both ends at vdd/2 and 10 mV across, the gate on (nfet at vdd, pfet at 0) and the body at its rail. The capacitances are taken at 1 MHz with ad = as = 0.29 W and pd = ps = 2 (W + 0.29). For the on-state figure, drain and source are tied together at vdd/2 and driven by the AC source.

The on-state devices have a deck of their own. Placed in `switch.cir`, they moved the pfet off-state figures at 85 C by up to 0.03 % through the op convergence. Every figure at tt, ss_hot, ss_cold and ff_hot now equals the one printed before the conditions were renamed (previously tt, slow, cold and fast).

## Figures

These tables come from the run of `tclsh tech/characterise/run.tcl` with ngspice-45 and sky130A at `/opt/pdk` whose snippet is in `tech/sky130.tcl`. g_sigma_finger is the sigma of g over its mean for one 10 um finger.

| nfet_01v8 | g (S/um) | c_off (F/um) | c_on (F/um) | g_sigma_finger | vth (V) |
|---|---|---|---|---|---|
| tt | 1.3400e-04 | 6.9976e-16 | 2.3316e-15 | 0.0424 | 0.8505 |
| ss_hot | 7.2812e-05 | 7.7192e-16 | 2.3963e-15 | 0.0479 | 0.8315 |
| ss_cold | 2.3256e-05 | 7.5589e-16 | 2.3191e-15 | 0.0864 | 0.9166 |
| ff_hot | 2.5572e-04 | 6.3436e-16 | 2.2480e-15 | 0.0239 | 0.7943 |
| ff_cold | 3.1513e-04 | 6.2348e-16 | 2.2538e-15 | 0.0397 | 0.8641 |

| pfet_01v8 | g (S/um) | c_off (F/um) | c_on (F/um) | g_sigma_finger | vth (V) |
|---|---|---|---|---|---|
| tt | 9.9568e-06 | 4.6302e-16 | 1.7294e-15 | 0.0592 | 0.9416 |
| ss_hot | 1.1388e-05 | 4.9688e-16 | 1.8123e-15 | 0.0480 | 0.8905 |
| ss_cold | 1.1141e-07 | 4.8172e-16 | 1.1947e-15 | 0.0917 | 1.1104 |
| ff_hot | 6.5323e-05 | 4.3731e-16 | 2.0046e-15 | 0.0196 | 0.7591 |
| ff_cold | 4.5924e-06 | 4.2495e-16 | 1.5579e-15 | 0.0847 | 1.0210 |

The pfet c_on is printed in the table only, because the snippet carries c_on_per_um for the nfet alone. The capacitances of a 40 um device lie within 1.4 % of four times the 10 um ones. The conductance does not scale, because both devices are barely on at vdd/2. At 40 um it lies up to +3.6 % off for the nfet (ss_cold) and up to -9.4 % off for the pfet (ff_cold), which is why a switch is drawn as 10 um fingers.

## On-state capacitance

With the channel on, an nfet finger puts about 3.3 times its off-state capacitance on the node (23.3 fF against 7.0 fF for 10 um at tt). The same run gives, for a gate finger of one 10 um nfet and one 10 um pfet:

| Condition | Off, one end (fF) | On, both ends tied (fF) |
|---|---|---|
| tt | 11.63 | 40.61 |
| ss_hot | 12.69 | 42.09 |
| ss_cold | 12.38 | 35.14 |
| ff_hot | 10.72 | 42.53 |
| ff_cold | 10.48 | 38.12 |

These tt figures equal the "40.6 fF a finger against 11.6 fF off" of the design review (R16). That finger is therefore one nfet and one pfet of 10 um each, not two nfet fingers, which would give 46.6 fF on. A joining gate of nfets alone puts 23.3 fF a 10 um finger on vg at tt.

## Mismatch

The kit draws threshold mismatch as a delvto term with `AGAUSS(0,1.0,1)` in each device's subcircuit, scaled by `sw_mm_vth0_sky130_fd_pr__<device>` of `continuous/models_global.spice`. The `tt_mm`, `ss_mm` and `ff_mm` sections differ from `tt`, `ss` and `ff` only in `MC_MM_SWITCH=1`, and `MC_PR_SWITCH=0` turns off every process term.

A mismatch deck holds 50 nfet and 50 pfet fingers, each with its own drain source, at the bias of g_per_um. Each sample runs `setseed N` and then `reset`, which parses the netlist again and draws new values. Seeds 1 to 10 give 500 draws a device and condition. Every condition uses the same seeds, so the five conditions share their unit draws and their g_sigma_finger figures compare without sampling scatter between them.

Each instance draws its own value. In every sample the 50 fingers of a device differ, and every finger differs from one sample to the next, or `run.tcl` fails. The values are printed to 13 digits (`print` with `numdgt=12`). At the six digits of `echo`, two of the 1225 pairs in one sample (p47 and p50 of seed 4 at ss_hot and ss_cold) printed equal in a first run. They differed in the sixth digit at the other conditions, so they were a near tie and not a repeat.

| Device | Condition | Draws | Mean g against nominal | g_sigma_finger | Correlation of finger pairs |
|---|---|---|---|---|---|
| nfet_01v8 | tt | 500 | +0.3 % | 4.24 % | +0.098 |
| | ss_hot | 500 | +0.4 % | 4.79 % | +0.099 |
| | ss_cold | 500 | +0.9 % | 8.64 % | +0.104 |
| | ff_hot | 500 | +0.2 % | 2.39 % | +0.096 |
| | ff_cold | 500 | +0.3 % | 3.97 % | +0.096 |
| pfet_01v8 | tt | 500 | +0.1 % | 5.92 % | +0.022 |
| | ss_hot | 500 | +0.1 % | 4.80 % | +0.021 |
| | ss_cold | 500 | +0.4 % | 9.17 % | +0.022 |
| | ff_hot | 500 | 0.0 % | 1.96 % | +0.021 |
| | ff_cold | 500 | +0.3 % | 8.47 % | +0.022 |

The correlation is that of fingers 1 and 2, 3 and 4 and so on within a sample, over 250 pairs, and its standard error is about 0.06. To see whether the nfet's +0.10 is real, the ss_cold deck was run once more with seeds 201 to 240 (2000 draws a device), outside `run.tcl`. That run gave a correlation of +0.004 (nfet) and -0.040 (pfet) over 1000 pairs. The spread of the 40 sample means was 0.94 and 0.97 times sigma / sqrt(50), and g_sigma_finger was 8.24 % and 9.31 %.

The nfet at ss_cold sits below threshold at vcm (0.855 V against 0.917 V), so it has the largest spread. Its mean g lies 0.9 % above the nominal g because g grows faster than linearly with the threshold shift.

## Second method

A 12-finger nfet switch (12 separate 10/0.15 um instances in parallel on one drain source) at ss_cold is drawn over seeds 101 to 180, in four decks of 20 seeds. These seeds do not overlap those of the fingers. The sigma of its g over the mean must lie within 25 % of g_sigma_finger / sqrt(12).

| Figure | Value |
|---|---|
| Sigma of g over its mean, 80 samples | 2.73 % |
| g_sigma_finger / sqrt(12) at ss_cold | 2.49 % |
| Difference | +9.3 % |
| Design review (R13), 80 switches of 12 x 10/0.15 um at -40 C, ss, 1.71 V | 2.77 % |

With 80 samples the sigma itself has a spread of about 8 %. In the 2000-draw run above, groups of 12 fingers summed within a sample (160 switches) gave 2.44 % against 2.38 %.
