# Sizing of the Switched-2R integrator

`bin/atisr size designs/sw2r.tcl` sizes the gain, the resistor sets, C and the switches of the proof block from the design inputs and the process numbers in `tech/sky130.tcl`, prints a table and writes `build/sw2r/sizes.tcl` (or the path given with `-o`). The op-amp part of the sizing comes later, so the op-amp's gain-bandwidth, the non-overlap gap and the virtual-ground capacitance are budgets in the design file.

## Cutoff model

Averaged over a clock period, the integrator is a lossy integrator whose feedback conductance is

    Gf = (m − g/T)/(R1fb + Ron·(1 + R1fb/R1in)) + (1 − m − g/T)/(R2fb + Ron·(1 + R2fb/R2in)) + f·(Cx1 + Cx2)/(1 + G)

and whose input conductance is G·Gf. The terms carry the corrections of the plan:

- Each switch is the shared leg of a T of Rin, Rfb and Ron, so a set acts as Rfb + Ron·(1 + Rfb/Rin), that is Rfb + Ron·(1 + G).
- The gap g shortens both phases.
- Each floating x node sits at (G·vin + vout)/(1 + G) and dumps Cx times that into the virtual ground once a period. Cx is the switch's off-state junction capacitance on the x side plus a third of the substrate capacitance of the two resistors of the set, which is the charge a resistor string gives up at one end when that end steps.
- The op-amp is a single pole at its gain-bandwidth, loaded at vg by C and the virtual-ground budget, with a noise gain of 1 + G at DC. The cutoff is where |H| falls by 3 dB from its DC value.

Every figure is given for two resistor models. The "ngspice" model is what the kit's ngspice simulation does, where the res_xhigh_po body has no temperature coefficient because its resistance is an expression. The "silicon" model applies the model's own coefficients (design review R10). Sign-off simulates the first, and the part follows the second, so a check takes the worse of the two.

## Choices

The sizing repeats these steps until none changes:

1. The segment length sets the cutoff at m = 0.5 and tt to 10.0 MHz (ngspice model, with the op-amp).
2. The strings in parallel set the body area of R1fb and R2fb for the τ-ratio σ target. At a fixed resistance the area grows as the square of the strings in parallel, whatever the segments a string.
3. The switch width, in 10 µm fingers, keeps Ron·(1 + G)/R1fb under the share budget at every corner.
4. R2/R1 is the smallest ratio that brings fc(0.8)/fc(0.2) to the span target at every corner in both models. It is taken as a fraction s/q with q up to 4, preferring fewer segments within 10 % of that ratio.
5. G is the largest fraction fb/in (in up to 8) that leaves the headroom to both rails at the corner where the two tones give the largest output, with that corner's cutoff and lowest supply.

The sets share the fraction exactly (R1fb : R1in = R2fb : R2in = fb : in in segments), so G does not change with the phase.

## Result

From `bin/atisr size designs/sw2r.tcl`:

| Item | Value |
|---|---|
| G | 0.8 (4 : 5), the slow corner with the temperature coefficient allows 0.814 |
| R2/R1 | 2.5 (5/2) |
| segment | res_xhigh_po, w = 5.73 µm, l = 3.86 µm |
| R1fb, R1in, R2fb, R2in | 8, 10, 20 and 25 segments in series, 3 strings each (3714, 4643, 9285 and 11607 Ω at tt) |
| C | 15 MiM units of 10 µm, 3.09 pF at tt |
| switches | nfet_01v8 and pfet_01v8, 120 µm each (12 fingers of 10 µm), l = 0.15 µm |
| τ-ratio σ estimate | 0.230 % (target 0.25 %) |

| Corner | Ron (Ω) | fc at m = 0.2, 0.5, 0.8 (MHz), ngspice | silicon | Span, ngspice / silicon |
|---|---|---|---|---|
| tt | 58 | 7.87, 10.00, 12.07 | 7.90, 10.04, 12.11 | 1.534 / 1.534 |
| slow | 99 | 9.77, 12.45, 15.01 | 10.82, 13.79, 16.60 | 1.536 / 1.534 |
| cold | 357 | 9.13, 11.38, 13.55 | 8.24, 10.29, 12.28 | 1.485 / 1.489 |
| fast | 26 | 10.12, 12.94, 15.62 | 11.26, 14.40, 17.35 | 1.543 / 1.541 |

Note that m = 0.2 does not reach 10 MHz at the slow and fast corners in either model. That is design review R9, whose C trim is not sized yet.

## Checks and second methods

The sizing stops with a message and writes nothing when the span target is out of reach at the largest ratio considered, when the headroom leaves less than the minimum gain, or when a design file is missing, does not read, lacks a key, has an unknown key or corner, or names a kit with no process numbers. `tests/size.test` holds each of these, one case just past each limit, the worst-corner pick with unequal values in both orders, and hand values for a segment, a MiM unit and the cutoff with and without the op-amp.

Two figures are compared with simulations of the kit's devices:

- The switch on-resistance against a DC run of the gate at tt and at ss, −40 °C and 1.71 V, within 10 % (`tests/switch.test`). The per-finger conductances come from `tclsh tech/characterise/run.tcl`.
- The predicted cutoff at m = 0.2, 0.5 and 0.8 against a switched transient of the integrator at tt, with the kit's resistors and capacitors, the sized switches and an ideal op-amp, within 3 % (`tests/fc.test`).
