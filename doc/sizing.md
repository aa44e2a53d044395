# Sizing of the Switched-2R integrator

`bin/atisr size designs/sw2r.tcl` sizes the gain, the resistor sets, C, the switches and the op-amp's currents and matching areas of the proof block from the design inputs and the process numbers in `tech/sky130.tcl`, prints a table and writes `build/sw2r/sizes.tcl` (or the path given with `-o`). The op-amp and the phase generator are not drawn yet, so the op-amp's gain-bandwidth and Cc, the non-overlap gap, the virtual-ground capacitance and the bias currents are budgets in the design file.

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

## Op-amp

The op-amp is sized from the slopes of the ramp analysis and from the cutoff model:

- The slew need is G times the S-2R low-R slope factor of the sets as they act (with their switches) times the input slope. For the two sine tones the input slope that reaches the output is 2π·A·Σ f·|H(f)| at the corner's cutoff. The ramp bound takes 2π·A·(f1 + f2) instead, at the IM3 row's m and at the worst m of the tuning range.
- The tail and Cc give the gain-bandwidth, gm1 = 2π·GBW·Cc, with the pair's gm/Id at half the tail from the kit's table. Cc is a budget for the phase margin. The slew rate is the tail over Cc, and a tail whose slew rate falls short of the sine need is flagged.
- The output-stage peak is the largest current over 1 µs of the two tones, counting the closed set's feedback resistor, the open set's path from vout to vin, the load, and C, Cc and the load capacitor at the output slope times the slope factor. The class-AB stage must deliver 1.5 times it.
- The pair and the mirror take half the offset variance each, so each area is 2·Avt²/σ² with σ a third of the 3σ target and the mirror's share referred through its gm ratio (taken as 1, since the mirror runs at low overdrive). Avt is that of a pair, √2 times the kit's per-device sw_mm_vth0.
- The supply estimate adds the bias, tail, class-AB control and output quiescent currents and the clock drivers' C·V·f over the switch gates (twice the gate charge for the phase logic and buffers).

From `bin/atisr size designs/sw2r.tcl`:

| Item | Value |
|---|---|
| slew need, sine tones at m = 0.5 | 32.4 V/µs (fast corner, silicon model) |
| ramp bound at m = 0.5, over m = 0.2 to 0.8 | 34.8 V/µs, 44.8 V/µs |
| tail, Cc | 108.8 µA, 1.0 pF (gm1 0.880 mS), slew rate 108.8 V/µs |
| output-stage peak | 410 µA (fast corner, silicon model), class-AB stage 615 µA |
| input pair, mirror | 45.0 µm² and 137.2 µm² a device, 3σ offset 3.0 mV by design |
| supply estimate | 677 µA at tt, 665 µA at slow and cold, 689 µA at fast (limit 1 mA) |

Note that a pfet_01v8 mirror of this area must be drawn wide and short (for example L = 2 µm), because the device's threshold is near 1.05 V and a 20/6 µm mirror needs 1.79 V of Vsg at 60 µA (the op-amp device characterisation, `tclsh tech/characterise/opamp/run.tcl`).

## Checks and second methods

The sizing stops with a message and writes nothing when the span target is out of reach at the largest ratio considered, when the headroom leaves less than the minimum gain, or when a design file is missing, does not read, lacks a key, has an unknown key or corner, or names a kit with no process numbers. `tests/size.test` holds each of these, one case just past each limit, the worst-corner pick with unequal values in both orders, and hand values for a segment, a MiM unit and the cutoff with and without the op-amp. `tests/opamp.test` holds the slew flag just under and just over the need, the output-peak corner with the corners in either order and with their values changed, and hand values for the tone slopes, a resistive output peak and the pair area.

Two figures are compared with simulations of the kit's devices:

- The offset estimate against a 40-sample Monte Carlo of a bare pair with a mirror at the sized areas, with the kit's mismatch (tt_mm), within 25 % (`tests/offset.test`). The tests also hold the process file's Avt to the kit's sw_mm_vth0.
- The sine slew need and the output-stage peak against a two-tone transient of the integrator with an ideal op-amp at tt and at the slow corner, within 10 % (`tests/slew.test`). The ideal op-amp has no Cc, so the current is compared with the peak for Cc = 0. Both measures leave out 0.5 ns each side of every clock edge, where the ideal op-amp answers the charge dumped by the x nodes with spikes of up to about 7 mA. The last run gave:

| Corner | Slope, transient | Slew need | Current, transient | Peak with Cc = 0 |
|---|---|---|---|---|
| tt | 28.99 V/µs | 29.28 V/µs (−1.0 %) | 295.7 µA | 311.8 µA (−5.2 %) |
| slow | 31.71 V/µs | 31.01 V/µs (+2.2 %) | 342.6 µA | 353.2 µA (−3.0 %) |

- The switch on-resistance against a DC run of the gate at tt and at ss, −40 °C and 1.71 V, within 10 % (`tests/switch.test`). The per-finger conductances come from `tclsh tech/characterise/run.tcl`.
- The predicted cutoff at m = 0.2, 0.5 and 0.8 against a switched transient of the integrator at tt, with the kit's resistors and capacitors, the sized switches and an ideal op-amp, within 3 % (`tests/fc.test`). The last run gave:

| m | Predicted, ideal op-amp (MHz) | Transient (MHz) | Deviation |
|---|---|---|---|
| 0.2 | 8.242 | 8.046 | −2.38 % |
| 0.5 | 10.643 | 10.719 | +0.71 % |
| 0.8 | 13.044 | 13.141 | +0.75 % |

The transient span, 1.633, lies 3.2 % above the predicted 1.583, so the model is pessimistic about the span. The 1 MHz transients take about three minutes each, almost all of it in the 189 resistor segments, whose body is a voltage-dependent resistor in the kit's model.
