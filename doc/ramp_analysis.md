# Ramp analysis

The engine in `lib/atisr/ramp.tcl` codes the ramp analysis of "Slew Rate Induced Distortion in Switched-Resistor Integrators" (Section III). It gives the offsets a, b and c and the maximum output slopes S-1R, S-2R low-R and S-2R high-R of a lossy integrator driven by a ramp k·t, for duty cycle m and clock period T.

## Derivation

We take the inverted output v of a lossy integrator with DC gain G, so that a phase through resistor Ri obeys Ri·C·dv/dt = G·k·t − v. The averaged circuit is the continuous-R integrator with 1/R = m/R0 (Switched-1R) or 1/R = m/R1 + (1 − m)/R2 (Switched-2R), whose steady output is G·k·(t − R·C). We follow the distance from it,

    u = v − G·k·(t − R·C).

In a phase through Ri, u relaxes toward G·k·(R − Ri)·C with time constant Ri·C, and the output slope is (G·k·R·C − u)/(Ri·C). In the hold phase of the Switched-1R integrator no current flows, v is flat and u falls at G·k. The offsets are the values of u that make the response repeat every period, which fixes them without any fitting.

Below, G is folded into k (the output slope scales with G), and E is the decay over a phase, E0 = exp(−m·T/(R0·C)), E1 = exp(−m·T/(R1·C)), E2 = exp(−(1 − m)·T/(R2·C)).

**Switched-1R.** The tracking phase starts at u = −a and ends at u = U0 + (−a − U0)·E0 with U0 = k·(R − R0)·C. The hold lowers u by k·(1 − m)·T back to −a, so

    a = k·(1 − m)·T/(1 − E0) − k·(R − R0)·C
    S-1R = (k·R·C + a)/(R0·C)

and the largest slope is at the start of tracking. The two terms of a cancel when x = m·T/(R0·C) is small (at m = 1e-8 the direct form gave a/k = 6.64 ns against the limit of 5.00 ns), so the engine writes a = k·(1 − m)·T·(1/(1 − E0) − 1/x), takes 1 − E0 from a stable expm1, and sums the bracket as its series 1/2 + x/12 − x³/720 + … below x = 0.1. The bracket tends to 1/2, so a/k tends to T/2 as m falls.

**Switched-2R.** Phase 1 (R1, for m·T) starts at u = −b and ends at u = c. Phase 2 (R2, for (1 − m)·T) returns to −b. With U1 = k·(R − R1)·C and U2 = k·(R − R2)·C,

    c = U1·(1 − E1) − b·E1
    b = −(U2·(1 − E2) + E2·U1·(1 − E1))/(1 − E1·E2)
    S-2R low-R  = (k·R·C + b)/(R1·C)
    S-2R high-R = (k·R·C − c)/(R2·C)·E2 + k·(1 − E2)

The low-R maximum is at the start of phase 1. In phase 2 the slope rises toward k, so the high-R maximum is at the end of phase 2.

## The forms as printed

The slope expressions (3), (6) and (7) of the paper agree with the above. The offsets as printed do not:

- The printed a has (R0 − R)·C·E0 in its numerator where the periodic solution has (R0 − R)·C·(1 − E0).
- The printed b and c divide by 1 − exp(−T/(R2·C)) and 1 − exp(−T/(R1·C)), with whole-period decays, and do not reproduce the table either.

At the Table I conditions (C = 3 pF, R0 = 2.5 kΩ, R1 = 4 kΩ, R2 = 7 kΩ, T = 10 ns, k = 1):

| m | Quantity | Printed form | Periodic solution | Table I math |
|---|---|---|---|---|
| 0.5 | a / k (ns) | 2.362 | 2.776 | |
| 0.5 | S-1R | 2.315 | 2.370 | 2.370 |
| 0.25 | a / k (ns) | −30.42 | 3.958 | |
| 0.25 | S-1R | −0.056 | 4.528 | 4.527 |
| 0.5 | b / k, c / k (ns) | 1.761, −0.303 | 0.696, 0.656 | |
| 0.5 | S-2R low-R | 1.419 | 1.331 | 1.331 |
| 0.5 | S-2R high-R | 0.796 | 0.760 | 0.760 |

A negative a at m = 0.25 would put the Switched-1R output ahead of the continuous one during the hold, which cannot happen. The printed b and c are evaluated with the exact slopes (6) and (7).

## Table I

Table I's header gives m = 0.43, 0.5 and 0.56 for the Switched-1R columns, but the text says the Switched-2R columns use m = 0.25, 0.5 and 0.75. At m = 0.43 and 0.56 the periodic solution gives S-1R = 2.742 and 2.115, far from the table. At m = 0.25, 0.5 and 0.75 it gives 4.528, 2.370 and 1.527 against the table's 4.527, 2.370 and 1.527, so the 1R columns were computed at the same duty cycles as the 2R ones.

The exact solution lies within 0.0005 of seven of the nine math entries. The other two are S-1R at m = 0.25 (4.5277 against 4.527) and S-2R low-R at m = 0.25 (1.5215 against 1.521). With the decay factors rounded to four decimals, as in a calculation by table or calculator, all nine round to the printed values. `bin/atisr table1` prints both:

| Slope | m | Exact | Decays at four decimals | Table I math | Table I sim |
|---|---|---|---|---|---|
| S-1R | 0.25 | 4.5277 | 4.527 | 4.527 | 4.518 |
| S-1R | 0.5 | 2.3701 | 2.370 | 2.370 | 2.368 |
| S-1R | 0.75 | 1.5273 | 1.527 | 1.527 | 1.526 |
| S-2R low-R | 0.25 | 1.5215 | 1.521 | 1.521 | 1.520 |
| S-2R low-R | 0.5 | 1.3308 | 1.331 | 1.331 | 1.330 |
| S-2R low-R | 0.75 | 1.1604 | 1.160 | 1.160 | 1.160 |
| S-2R high-R | 0.25 | 0.8694 | 0.869 | 0.869 | 0.867 |
| S-2R high-R | 0.5 | 0.7604 | 0.760 | 0.760 | 0.755 |
| S-2R high-R | 0.75 | 0.6631 | 0.663 | 0.663 | 0.656 |

The sizing uses the exact solution. The two exact entries that lie outside 0.0005 stay in the tests as listed misses (`ramp-table1-S-1R-1`, `ramp-table1-S-2R_low-1`).

## Ideal-switch decks

`bin/atisr deck table1 DIR` writes one ngspice deck for each Table I condition (Switched-1R and Switched-2R at m = 0.25, 0.5 and 0.75). Each deck drives the integrator with a ramp of 1 V/µs through ngspice switches (1 mΩ on, 1 TΩ off) into a VCVS op-amp with a gain of 1e6, and runs 62 clock periods at 1,000 steps a period. The slope is the capacitor current over C·k, taken from a zero-volt source in series with C, so that no numerical derivative is needed. The switches change at the middle of a 1 ps clock edge. Each window starts one edge after its phase begins and ends where the next edge starts, so the low-R and 1R maxima are taken at the start of phase 1 and the high-R maximum at the end of phase 2.

Every figure is measured in the last two periods, and a deck prints its figures only where the two agree within 1e-4. A deck stopped short of the periodic steady state therefore prints an error line and no slope.

`bin/atisr deck run DIR` runs the decks (one ngspice thread each, as many at once as there are cores) and prints them against the engine. It exits non-zero and names every slope that lies more than 0.1 % from the engine. The deck values below come from that command on the decks of `bin/atisr deck table1`:

| Slope | m | Deck | Engine | Table I math | Table I sim | Deck against sim |
|---|---|---|---|---|---|---|
| S-1R | 0.25 | 4.5271 | 4.5277 | 4.527 | 4.518 | +0.20 % |
| S-1R | 0.5 | 2.3699 | 2.3701 | 2.370 | 2.368 | +0.08 % |
| S-1R | 0.75 | 1.5272 | 1.5273 | 1.527 | 1.526 | +0.08 % |
| S-2R low-R | 0.25 | 1.5215 | 1.5215 | 1.521 | 1.520 | +0.10 % |
| S-2R low-R | 0.5 | 1.3307 | 1.3308 | 1.331 | 1.330 | +0.05 % |
| S-2R low-R | 0.75 | 1.1604 | 1.1604 | 1.160 | 1.160 | +0.03 % |
| S-2R high-R | 0.25 | 0.8694 | 0.8694 | 0.869 | 0.867 | +0.28 % |
| S-2R high-R | 0.5 | 0.7604 | 0.7604 | 0.760 | 0.755 | +0.72 % |
| S-2R high-R | 0.75 | 0.6631 | 0.6631 | 0.663 | 0.656 | +1.08 % |

The decks lie within 0.013 % of the engine and within 1.5 % of the sim column. `make test` holds both (`deck-engine-*` within 0.1 %, `deck-sim-*` within 1.5 %), and holds the measurement itself with a deck whose phase windows are swapped (it misses the engine), decks stopped after three periods (they print no slope), a deck that ngspice cannot run, and garbled, incomplete and empty logs.

## Why the sim column lies below the math column

The sim column lies below the math column by up to 1.1 % (S-2R high-R at m = 0.75), and our decks, which follow the math, sit above it by the same amount. We ran the decks with other settings to find one that reproduces the sim column within 0.2 % (the study of the Table I simulation column, `tclsh studies/table1_sim/run.tcl`):

- The measurement window. A mean slope over about 1 ns at the end of phase 2 brings high-R within 0.17 %, but the same window at the start of phase 1 puts S-1R 4.8 % and low-R 1.3 % low. A 0.05 ns window holds S-1R and low-R within 0.11 % and leaves high-R 1.0 % high.
- The time step. From 10 to 1,000 steps a period the largest capacitor current moves S-1R by at most 0.05 % and does not move high-R.
- Finite op-amp gain. 80 dB moves no figure by more than 0.02 %.
- Switch edges. An edge of E acts like a mean over E, so 1 ns edges fit high-R only.

No single setting fits all nine entries. A 0.05 ns mean for S-1R and low-R together with a 1 ns mean for high-R fits all nine within 0.17 %, which suggests that the paper's high-R figure was read over a coarser interval than the others, but the paper does not say how it took the slopes. The decks therefore keep the largest capacitor current, which matches the analysis.

## Limits

The tests hold the engine to three hand values:

- For T far above R0·C the hold dominates and S-1R tends to k·(1 + (1 − m)·T/(R0·C)).
- For T far below R0·C the output tracks the continuous one and S-1R tends to k/m.
- With R1 = R2 the Switched-2R circuit is the continuous one, b = c = 0 and both slopes equal k.

## Figure 6

`bin/atisr slopes --sweep m -T 10n -C 3p -R0 2.5k -R1 4k -R2 7k` prints the slopes against m at T = 10 ns, and `--sweep T -m 0.5` against T from 1 to 40 ns, which are the data of the paper's Figure 6. `make doc` draws both as `build/doc/figure6.svg`. As in the paper, S-2R low-R lies above S-2R high-R at every m, both fall as m rises, and S-1R changes with m far more than either.
