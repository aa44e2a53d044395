# Op-amp device characterisation

The op-amp's first stage is an NMOS pair (sky130_fd_pr__nfet_01v8, 40/1 um, about 60 uA a device from a 120 uA tail) with a PMOS mirror load (sky130_fd_pr__pfet_01v8). `run.tcl` reads the kit's mismatch constants and oxide thickness, runs `bias.cir` at the four corners and `mismatch.cir` at tt, and prints the `opamp` snippet for `tech/sky130.tcl` followed by its tables.

    tclsh tech/characterise/opamp/run.tcl

The runs go to `/tmp/opamp_char_runs/characterise`, one ngspice process a deck with one thread, at most three at once. The whole run takes about 10 s.

## Mismatch

The kit applies threshold mismatch as a delvto term on each device, a unit Gaussian (`AGAUSS(0,1.0,1)`) times `sw_mm_vth0_sky130_fd_pr__<device> * mismatch_factor * MC_MM_SWITCH / sqrt(l*w*mult)`. The constants are in `continuous/models_global.spice`:

| Parameter | Value |
|---|---|
| `sw_mm_vth0_sky130_fd_pr__nfet_01v8` | 3.356e-03 V um |
| `sw_mm_vth0_sky130_fd_pr__pfet_01v8` | 5.856e-03 V um |

These are per-device coefficients. The file's own note gives the mismatch between two devices as the constant times sqrt(2/dimension), so the Avt of a pair (sigma of dVt = Avt / sqrt(W L)) is 4.746 mV um for nfet_01v8 and 8.282 mV um for pfet_01v8. The provisional 3.36 and 5.86 mV um in `tech/sky130.tcl` are the per-device constants, and they understate a pair's sigma by sqrt(2) where the sizing takes them as Avt / sqrt(W L).

In `continuous/models_fet.spice` the pfet_01v8 term is added to delvto as it stands, so it follows the Avt law exactly. In sky130_fd_pr__nfet_01v8 the term sits inside `swx_vth`, which delvto multiplies by `(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)`. The nfet law is therefore Avt / sqrt(W L) times a geometry factor of 1.026 at 40/1 and 1.100 at 20/0.5.

The mismatch-only library section is `tt_mm` (also `ss_mm`, `ff_mm` and the others), which sets `MC_MM_SWITCH=1` and `MC_PR_SWITCH=0`. The `mc` section sets `MC_MM_SWITCH=0` and `MC_PR_SWITCH=1` and adds `parameters/critical.spice` and `parameters/montecarlo.spice`, which hold process terms only. Note that `mc` still spreads two identical 40/1 devices by 0.22 mV (40 samples), which is not the kit's mismatch model and has not been traced.

`mismatch.cir` draws 40 samples in one ngspice process. Each sample runs `setseed N` (N = 1 to 40) and then `reset`, which parses the netlist again and draws new values. The `rndseed` variable is not read on `reset`, so it gives unrepeatable draws there. The sigma is that of the vth difference of two devices.

| Devices | W/L (um) | Kit delvto, sigma of dVt (mV) | Monte Carlo, 40 samples (mV) |
|---|---|---|---|
| nfet_01v8 pair | 40/1 | 0.770 | 0.801 |
| nfet_01v8 pair | 20/0.5 | 1.650 | 1.828 |
| pfet_01v8 mirror | 20/6 | 0.756 | 0.786 |
| pfet_01v8 mirror | 20/8 | 0.655 | 0.642 |
| pfet_01v8 mirror | 80/2 | 0.655 | 0.672 |

With 40 samples the sigma itself has a spread of about 11 %.

## Bias points

Each pair device has its drain at vdd/2, its source at 0.25 V and its body at vss, and a CCCS loop sets the gate where the drain current equals the bias. Each mirror device is diode-connected with its source and body at vdd and a current source on its drain. The deck tightens reltol to 1e-6 because the gate loops otherwise stop up to 1 % short of their currents. gm and id are read as `@m.<instance>.msky130_fd_pr__nfet_01v8[gm]` and `[id]`, with the subcircuit instance path in front (for example `@m.xn40_60.xm.msky130_fd_pr__nfet_01v8[gm]`).

| Device | Corner | gm/Id at 30, 60, 90 uA (1/V) | vgs or vsg at 30, 60, 90 uA (V) |
|---|---|---|---|
| nfet 40/1 | tt, 1.80 V, 27 C | 18.54, 15.62, 13.69 | 0.691, 0.732, 0.760 |
| | slow, ss, 1.71 V, 85 C | 16.49, 13.99, 12.28 | 0.676, 0.722, 0.753 |
| | cold, ss, 1.71 V, -40 C | 21.34, 17.99, 15.81 | 0.747, 0.783, 0.807 |
| | fast, ff, 1.89 V, 85 C | 16.58, 14.12, 12.43 | 0.644, 0.689, 0.720 |
| nfet 20/0.5 | tt | 18.17, 15.33, 13.43 | 0.718, 0.759, 0.788 |
| | slow | 16.09, 13.60, 11.91 | 0.706, 0.752, 0.784 |
| | cold | 20.88, 17.66, 15.53 | 0.775, 0.811, 0.836 |
| | fast | 16.27, 13.85, 12.18 | 0.670, 0.716, 0.747 |
| pfet 20/6 | tt | 3.69, 2.54, 2.02 | 1.563, 1.790, 1.969 |
| | slow | 3.35, 2.30, 1.83 | 1.532, 1.783, 1.981 |
| | cold | 4.20, 2.89, 2.31 | 1.617, 1.816, 1.974 |
| | fast | 3.38, 2.32, 1.84 | 1.508, 1.757, 1.953 |
| pfet 80/2 | tt | 11.67, 8.98, 7.50 | 1.167, 1.235, 1.284 |
| | slow | 10.37, 8.07, 6.77 | 1.095, 1.171, 1.225 |
| | cold | 13.73, 10.35, 8.59 | 1.272, 1.331, 1.374 |
| | fast | 10.43, 8.12, 6.83 | 1.072, 1.147, 1.202 |

The pfet_01v8 threshold is about 1.05 V at L = 6 um, so a 20/6 mirror needs a vsg of 1.79 V at 60 uA, which is more than the 1.71 V supply of the slow and cold corners. A 20/8 mirror is worse. A mirror of 100 to 160 um2 must therefore be drawn wide and short, and the 80/2 rows show one such device (160 um2). With the gate at vcm, the tail sits near 0.18 V at tt rather than 0.25 V, and lower at cold.

## Gate capacitance

| Device | toxe (every bin) | epsrox | Cox from toxe | Cgg/(W L) of 10/0.15, strong inversion, tt |
|---|---|---|---|---|
| nfet_01v8 (`nshort_model.*`) | 4.148e-9 m | 3.9 | 8.32 fF/um2 | 10.1 fF/um2 |
| pfet_01v8 (`pshort_model.*`) | 4.23e-9 m | 3.9 | 8.16 fF/um2 | 9.04 fF/um2 |

Cgg is measured with an AC source on the gate (nfet gate at vdd, pfet gate at vss, the other three terminals at the rail) and includes the overlap and fringe capacitance, which a clock driver also charges. The overlap terms (cgso, cgdo, cgbo, cgsl, cgdl) are the only ones scaled by `sw_func_tox_lv_ratio` at the ss and ff corners, since toxe is a constant in the model cards.

## Offset, second method

`tests/offset.test` runs 40 samples of a bare pair (40/1) with a PMOS mirror load at tt from the `tt_mm` section, with an ideal 120 uA tail and vdd = 1.8 V. The pair is closed in unity gain through an ideal, bounded stage of gain 1e4 that holds the output at the diode side, so both mirror devices see the same vds and each offset is one op point. The gm of both devices come from an op at the nominal point after `alterparam mismatch_factor=0` and `reset` in the same process.

The mirror is 80/2 instead of 20/8 because a 20/8 device leaves the diode node at -0.12 V and the pair in triode (vds of 12 mV). The comparison is:

| Figure | Value |
|---|---|
| gm of the mirror over gm of the pair | 0.578 |
| Estimate, sqrt((Avt_n/sqrt(W L)_pair)^2 + (gm_p/gm_n)^2 (Avt_p/sqrt(W L)_mirror)^2) | 0.841 mV |
| Sigma of 40 Monte Carlo offsets (seeds 1 to 40) | 0.878 mV (+4.4 %) |
| Estimate with the per-device constants 3.36 and 5.86 | 0.594 mV |

The test allows 25 %. The file runs in about 15 s, including one run that stops at 39 samples and one with the missing library section `nokit`, both of which must raise an error.
