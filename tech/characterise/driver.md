# Clock driver charge

Each switch gate (φ1 on the nfet, φ1b on the pfet) is driven by its own tapered inverter chain at the end of the phase generator. The sizing counts the clock supply as `driver_factor * 2 * gates * vdd * clock_hz`, where `gates` is the gate capacitance of one switch at the `opamp cgg_f_per_um2` figures of the process numbers (nfet_01v8 1.0105e-14, pfet_01v8 9.0416e-15 F/um2). We measured the factor with chains of our own inverters into the real kit devices of the switch, so that the budget can be replaced.

## Testbench

`driver.cir` holds one corner and `driver.tcl` writes the chains into it, runs the five conditions and prints the figures and tables.

    PDK_ROOT=/opt/pdk tclsh tech/characterise/driver.tcl [folder]

The decks and logs go to `/tmp/driver_runs` unless a folder is given. The run takes about 30 s with three ngspice processes of one thread each. It exits with status 1 if a gate edge is slower than 100 ps anywhere.

- Every inverter is an nfet_01v8 and a pfet_01v8 at L = 0.15 um, pfet twice the nfet width, drawn as fingers of at most 10 um with ad = as = 0.29 W.
- The first inverter is 1/2 um (4.2 fF of gate at the cgg figures), about what a gate of the phase generator would drive. Each stage grows by the taper (C_load / C_first)^(1/N), where C_load is the load at the cgg figures.
- The loads are the switch devices in 10/0.15 um fingers, source and drain on a vdd/2 source and body on its own rail source, so the chain's supply carries only the chain's charge.
- The chain input is an ideal 100 MHz square wave of 50 % duty with 30 ps edges. The pfet chain runs from the inverted clock.
- The supply current is the mean over periods 3 and 4 and must agree with period 2 within 0.2 %. The gate charge is the integral of the current into the gate over each half of period 3, and the two halves must cancel within 1 %.

| Case | Load | Stages | Taper | Stage wn/wp (um) |
|---|---|---|---|---|
| n300 | nfet_01v8, 30 × 10 um | 4 | 3.22 | 1.00/2.00, 3.22/6.44, 10.37/20.74, 33.40/66.79 |
| n120 | nfet_01v8, 12 × 10 um | 3 | 3.50 | 1.00/2.00, 3.50/7.01, 12.28/24.55 |
| p40 | pfet_01v8, 4 × 10 um | 2 | 3.58 | 1.00/2.00, 3.58/7.16 |

## Results

The factor is the chain's mean supply current over C_gate_tech · vdd · 100 MHz, with C_gate_tech = W · 0.15 um · cgg. The share is the charge into the gate in one rising edge over C_gate_tech · vdd. Edges are 10 to 90 % at the switch gate. All figures are from one run of `driver.tcl` on ngspice-45.

| Condition | Case | vdd (V) | Supply (uA) | Factor | Share | Rise (ps) | Fall (ps) |
|---|---|---|---|---|---|---|---|
| tt, 27 °C | n300 | 1.80 | 100.4 | 1.227 | 0.567 | 60.3 | 42.6 |
| | n120 | 1.80 | 37.1 | 1.133 | 0.567 | 64.6 | 46.0 |
| | p40 | 1.80 | 9.1 | 0.928 | 0.457 | 54.5 | 44.4 |
| ss, 85 °C | n300 | 1.71 | 95.4 | 1.226 | 0.554 | 72.4 | 53.2 |
| | n120 | 1.71 | 35.2 | 1.131 | 0.554 | 77.6 | 57.6 |
| | p40 | 1.71 | 8.6 | 0.928 | 0.445 | 65.9 | 55.3 |
| ss, −40 °C | n300 | 1.71 | 91.2 | 1.173 | 0.536 | 70.4 | 45.7 |
| | n120 | 1.71 | 33.7 | 1.082 | 0.536 | 75.5 | 49.2 |
| | p40 | 1.71 | 8.1 | 0.875 | 0.422 | 66.9 | 46.6 |
| ff, 85 °C | n300 | 1.89 | 112.9 | 1.314 | 0.596 | 57.2 | 44.2 |
| | n120 | 1.89 | 41.7 | 1.213 | 0.596 | 61.5 | 45.2 |
| | p40 | 1.89 | 10.6 | 1.029 | 0.518 | 50.5 | 46.0 |
| ff, −40 °C | n300 | 1.89 | 105.3 | 1.226 | 0.585 | 50.5 | 32.8 |
| | n120 | 1.89 | 39.0 | 1.134 | 0.585 | 54.3 | 35.0 |
| | p40 | 1.89 | 9.4 | 0.920 | 0.466 | 45.7 | 36.5 |

For a whole transmission gate, both chains over both gate loads, the factor that takes the place of `driver_factor` is:

| Condition | 300/40 um gate | 120/40 um gate |
|---|---|---|
| tt, 27 °C | 1.195 | 1.086 |
| ss, 85 °C | 1.195 | 1.084 |
| ss, −40 °C | 1.141 | 1.035 |
| ff, 85 °C | 1.283 | 1.171 |
| ff, −40 °C | 1.193 | 1.085 |

The greatest is 1.283 for the 300/40 gate and 1.171 for the 120/40 gate, both at ff, 85 °C. Even the greatest is 64 % of the budget of 2.0.

At ss, −40 °C the n300 gate rises in 70.4 ps and falls in 45.7 ps, and the p40 gate in 66.9 and 46.6 ps. The slowest edge of the run is 77.6 ps (n120 rise at ss, 85 °C), which leaves the 150 to 250 ps gap budget to the phase generator.

## The gate against its cgg figure

The share says how much of the strong-inversion cgg the switch gate really takes. With the channel at vdd/2, both devices see only about vdd/2 of gate drive at the on end of the swing, which is near threshold, so much of the swing passes with no channel under the gate. The nfet takes 0.54 to 0.60 of its cgg charge and the pfet 0.42 to 0.52. The rest of the factor is the chain's own gate, junction and short-circuit charge, which is 0.55 to 0.72 of C_gate_tech for the nfet chains and 0.45 to 0.51 for the pfet chain.

The share is the same for 120 and 300 um, so the load's own charge scales with the width. The factor of the n120 chain is lower than that of the n300 chain by 0.09 to 0.10 at every condition because its taper is larger (3.50 against 3.22), which gives it less chain capacitance per unit of load. The factor therefore follows the taper of the chain more than the size of the load, and a chain with a different taper will change it.

As a check, `tests/clock_driver.test` integrates the small-signal gate capacitance of one 10 um finger over the swing (37 AC points from 0 to vdd at tt). That gave 0.5671 for the nfet and 0.4569 for the pfet, against 0.5670 and 0.4567 from the transient.

## Sensitivity

We ran two copies of the tt deck by hand. With 100 ps input edges instead of 30 ps, the supply changed by −0.1 % (n300, 100.34 uA) and −1.0 % (p40, 8.96 uA). With the time step limit halved to 1 ps, the supply currents and gate charges moved by less than 0.01 % and the edges by less than 0.2 %.

## Not included

- The phase generator's own logic (the cross-coupled NAND gates and the delay chain) is not in this figure, and neither is the charge that the logic puts into the first inverter's gate.
- Wiring capacitance of the clock nets and the gate fingers is not included, since there is no layout yet. The factor should be measured again on the extracted phases cell.
- The chain devices carry ad and as of 0.29 W each, without shared diffusion, which slightly overstates their junction charge.

## Tests

`tests/clock_driver.test` covers the taper and finger arithmetic, the settle and charge-balance limits just inside and just past each limit, the gate charge in either half, the greatest value in both orders, missing and garbled figures, edges just over and under 100 ps, a tt run of the n120 and p40 chains with the capacitance check above, and a library section that the kit lacks. It runs in about 21 s.
