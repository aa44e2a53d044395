# Sizing of the Switched-2R integrator

`bin/atisr size designs/sw2r.tcl` sizes the gain, the resistor sets, C, the switches and the op-amp's currents and matching areas of the proof block from the design inputs and the process numbers in `tech/sky130.tcl`, prints a table and writes `build/sw2r/sizes.tcl` (or the path given with `-o`). The op-amp's gain-bandwidth and Cc are budgets in the design file. The non-overlap gap and the virtual-ground capacitance were measured on the emitted phase generator, switches and op-amp (`tech/characterise/phases/README.md`). The op-amp's devices follow from the sizing and are described in `doc/opamp.md`.

## Cutoff model

Averaged over a clock period, the integrator is a lossy integrator whose feedback conductance is

    Gf = (m − g/T)/(R1fb + Ron·(1 + R1fb/R1in)) + (1 − m − g/T)/(R2fb + Ron·(1 + R2fb/R2in)) + f·(D1 + D2)/(1 + G)

and whose input conductance is G·Gf. The terms carry the corrections of the plan:

- Each switch is the shared leg of a T of Rin, Rfb and Ron, so a set acts as Rfb + Ron·(1 + Rfb/Rin), that is Rfb + Ron·(1 + G).
- The gap g shortens both phases.
- Each floating x node heads for (G·vin + vout)/(1 + G) and dumps Cx times the voltage it has reached into the virtual ground once a period. Cx is the switch's off-state junction capacitance on the x side plus a third of the substrate capacitance of the two resistors of the set, which is the charge a resistor string gives up at one end when that end steps. The strings of the high-R set do not settle within a phase. While the set is open, x charges through Rin ∥ Rfb with time constant Cx·(Rin ∥ Rfb). While it is closed, the junction empties at once through Ron, but the strings give up their charge with their slowest mode, R·C/π² of the slower string. With a the part of x's step left at the end of the open phase and b the part of the strings' charge left at the end of the closed phase, the periodic state dumps D = Cj·(1 − a) + (Cx − Cj)·(1 − a)(1 − b)/(1 − a·b) a period. A first model that took the whole step, with segments of 15.5 µm, lay 9 to 13 % above switched transients at fast and cold_high_rc. On earlier sizes the switched transients lay 0.75 to 3.07 % above this one (`tests/fc.test` at tt, `tests/silicon.test` at fast and cold_high_rc, runs of 2026-12-24). On the present 48 segments of 50.225 µm the transient at tt lies 0.79 % under the model at m = 0.2, 0.67 % under it at 0.5 and 0.48 % over it at 0.8 (`tests/fc.test`, test run of 2026-12-25). The silicon study has not been run on these sizes, so the error at fast and cold_high_rc is not known for them. No run has yet split the model's error into its terms.
- The op-amp can be a single pole at `cutoff_gbw_hz`, loaded at vg by C, the measured virtual-ground capacitance and the trim's joining gates at the code in use, with a noise gain of 1 + G at DC. The cutoff is where |H| falls by 3 dB from its DC value. The design sets `cutoff_gbw_hz` to 0, an ideal op-amp, because a single pole moves fc the wrong way for the drawn op-amp. In the integrator's loads at tt the drawn op-amp's gain crosses unity at 111 MHz (21.3 dB and −94.7° at 10 MHz). Yet with the clock held high the integrator's −3 dB point with the drawn op-amp lies 1.9 % above that with an ideal op-amp, while a single pole at 116 MHz puts it 2.8 % below. The tuning bench's mid case at tt read 10.258 MHz with the drawn op-amp, 10.172 MHz with an ideal one and 9.816 MHz with the single pole. These figures come from scratch runs of 2026-12-25 on the sizes of 48 segments, quoted in the design file beside `cutoff_gbw_hz`. Why the drawn op-amp raises the cutoff has not been separated into its parts.

`atisr size` prints these terms at m = 0.5 for every corner and model: Reff, C, Cx1, Cx2, the dump D1 + D2 and each correction's share of 1/(2π·Reff·C), so the printed fc can be recomputed from the table (`size-terms-recompute`). In the atisr size of 2026-12-25 on the working tree the x nodes add 29.35 % at tt (ngspice model), the gap takes 3.20 % and the switches 0.86 %, and the ideal op-amp takes nothing. The shares quoted in earlier notes (x nodes 26.6 %, op-amp 6.6 % at tt) were for the single-pole op-amp model, the budgets of the gap and vg and earlier sizes.

Every figure is given for two resistor models. The "ngspice" model is what the kit's ngspice simulation does, where the res_xhigh_po body has no temperature coefficient because its resistance is an expression. The "silicon" model applies the model's own coefficients (design review R10). Sign-off simulates the first, and the part follows the second, so a check takes the worse of the two.

The device figures come from `tclsh tech/characterise/run.tcl` at five device conditions (tt, ss and ff at the corners' supplies, hot and cold), and a corner or crossing takes the condition with its process, supply and temperature.

## C trim

C is a fixed group of MiM units and four binary groups of one unit size. A group's bottom plate sits at vout. When its bit is set, an nfet_01v8 joins the top plate to vg. When it is clear, a minimum transmission gate (0.42/0.15 µm) shorts the top plate to vout, so the group holds no charge. The code that gives 10.0 MHz at m = 0.5 and tt is the nominal code, and C at that code is the design's 3 pF. The unit's side follows from that, on the 5 nm grid.

The sizing chooses the fixed units, the units of the least significant group and the nominal code. It takes fc at m = 0.5 with every bit set and with none at the five corners and at the crossings of the ranges (ss and ff at −40 and 85 °C with high and low passives, tt with mixed passives), in both models. The highest fc with every bit set must lie under 10 MHz, and the lowest with none above it, each by half the step at that end, so that some code lands within half a step of 10 MHz everywhere. Every step between adjacent codes must stay under 10 % of C. Of the trims that cover, the one with the finest step wins, and then the one with the widest margin. Candidates are screened by scaling the present cutoffs by C and then checked with the full model. Four bits that cannot cover stop the sizing with the corner and model that miss.

Each joining nfet is sized in whole 10 µm fingers so that its on-resistance and its group place a zero at 250 MHz at the corner where that zero is lowest (cold_high_rc). An on gate puts its whole channel on vg (2.3 fF/µm against 0.7 fF/µm off, from the characterisation), so the vg capacitance of each code enters the cutoff model. The zero itself is left out of the model, because at 10 MHz it shifts the phase by about 2°.

## τ-ratio σ

The ratio τ1/τ2 follows the two sets as they act, Rfb + Ron·(1 + Rfb/Rin). The resistors' part comes from the body and head mismatch of every segment of R1fb and R2fb. The switches' part is each set's switch weighted by its share of the set, with the switch's σ of g from a fixed-seed Monte Carlo of single 10 µm fingers (500 draws a device and condition, `tclsh tech/characterise/run.tcl`). Each finger draws its own threshold, so a switch of n fingers has σ/√n. At the cold corner the nfet sits below threshold at vcm and one finger has σ = 8.6 %.

The design splits the σ target (0.25 %) between the two by variance. The switches take `tau_switch_fraction` of it. The split is a trade. A larger switch costs clock current and junction capacitance, which is dumped into vg and compresses the span, while more resistor area costs substrate capacitance, which does the same. `tclsh studies/sigma_split/run.tcl` sizes the design at seven splits (run of 2026-12-25 on the working tree):

| Switch fraction | G | R2/R1 | Strings | Segments | Length (um) | nfet/pfet (um) | Sigma, worst (%) | Least span | Largest supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 0.20 | 0.50 | 3.000 | 3 | 36 | 36.84 | 270/70 | 0.237 (cold) | 1.681 | 736 |
| 0.25 | 0.50 | 3.000 | 3 | 36 | 36.49 | 250/70 | 0.245 (cold) | 1.688 | 721 |
| 0.30 | 0.50 | 3.000 | 4 | 48 | 50.23 | 230/60 | 0.205 (cold) | 1.632 | 700 |
| 0.35 | 0.50 | 3.000 | 4 | 48 | 50.00 | 220/60 | 0.212 (cold) | 1.636 | 692 |
| 0.4 | atisr: 4 trim bits cannot cover 10 MHz at every corner and crossing, the best trim (81 fixed units, 8 a step, nominal code 6) misses by 1.7 % at cold_high_rc (silicon model) with the smallest C |
| 0.5 | atisr: 4 trim bits cannot cover 10 MHz at every corner and crossing, the best trim (81 fixed units, 8 a step, nominal code 6) misses by 2.1 % at cold_high_rc (silicon model) with the smallest C |
| 0.6 | atisr: 4 trim bits cannot cover 10 MHz at every corner and crossing, the best trim (81 fixed units, 8 a step, nominal code 6) misses by 1.8 % at cold_high_rc (silicon model) with the smallest C |

We take 0.3. It gives the lowest worst-case σ of the seven splits, 0.205 % against the 0.25 % target, and a supply estimate 300 µA under the limit. At 0.35 the switch is one finger narrower and the supply 8 µA lower, for 0.007 % more σ, and from 0.4 up the sizing finds no 4-bit trim that covers the spread. Under 0.3 the resistors need only three strings (36 segments), which widens the span, but the σ then leaves only 0.013 and 0.005 % in hand.

## Choices

The sizing repeats these steps until none changes:

1. The strings in parallel are the fewest whose body area, with the segment length that sets the cutoff at m = 0.5 and tt to 10.0 MHz (ngspice model, with the cutoff model's op-amp), meets the resistors' share of the σ target.
2. The nfet width, in 10 µm fingers, keeps Ron·(1 + G)/R1fb under the share budget and the switches' part of the σ under its share at every corner in both models. The pfet is a quarter of the nfet (at least one finger), because at vcm it conducts 7 % of the nfet's conductance a micrometre at tt and almost nothing at the cold corner.
3. The least R2/R1 is the one that brings fc(0.8)/fc(0.2) to the span target at every corner in both models.
4. The largest G is the one that leaves the headroom to both rails at the corner where the two tones give the largest output, with that corner's cutoff and lowest supply.
5. G is taken as a fraction fb/in (in up to 8) and R2/R1 as a fraction s/q (q up to 4), both in lowest terms. Of the pairs with G from `gain_min` to the largest G and R2/R1 from the least ratio to `ratio_max`, the one whose string of R1fb, R1in, R2fb and R2in holds the fewest segments, (fb + in)·(s + q), is taken. Ties go to the higher gain, then to the lower ratio. Every segment costs simulation time and adds its heads and substrate to the x nodes.
6. Once the steps above have settled, the trim is chosen, and its unit side moves C's parasitics a little, so the steps run again.

The pair moves the segment count, and with it the heads' and the substrate's share, which moves the span and the headroom. The passes can then repeat. Once a pass repeats, the strings and the switch may only rise from then on, and the pair is replaced only when it no longer meets the span or the headroom, which ends the cycle on the safe side. The proof block settles in its seventh pass. A span out of reach takes the largest ratio and fails once the other steps have settled, before the trim is chosen.

The sets share the fraction exactly (R1fb : R1in = R2fb : R2in = fb : in in segments), so G does not change with the phase.

## Result

From `bin/atisr size designs/sw2r.tcl` (atisr size of 2026-12-25 on the working tree):

| Item | Value |
|---|---|
| G | 0.5 (1 : 2), the slow corner with the temperature coefficient allows 0.808 |
| R2/R1 | 3 (3/1) |
| segments | 48 (12 in one string each of R1fb, R1in, R2fb and R2in, 4 strings of each) |
| segment | res_xhigh_po, w = 5.73 µm, l = 50.225 µm (body 50.065 µm) |
| R1fb, R1in, R2fb, R2in | 1, 2, 3 and 6 segments in series, 4 strings each (4434, 8868, 13302 and 26604 Ω at tt) |
| C | 33 MiM units of 6.59 µm at the nominal code 6, 3.00 pF at tt |
| trim | 21 fixed units and groups of 2, 4, 8 and 16 units (1.91 to 4.63 pF at tt), steps up to 9.52 % |
| joining gates | nfet_01v8 of 10, 30, 60 and 110 µm (bit 0 first), l = 0.15 µm |
| switches | nfet_01v8 230 µm and pfet_01v8 60 µm, l = 0.15 µm |
| τ-ratio σ | 0.205 % at worst (cold), of which the resistors 0.157 % |

G = 1/2 is the design's least gain, and with R2/R1 = 3/1 its string holds 12 segments, the fewest that the span and the headroom allow. G = 1 lies above the headroom's 0.808, and R2/R1 = 2 falls short of the span at cold_high_rc in the silicon model.

| Corner | Ron (Ω) | fc at m = 0.2, 0.5, 0.8 (MHz), ngspice | silicon | Span, ngspice / silicon | τ-ratio σ |
|---|---|---|---|---|---|
| tt | 32 | 7.107, 10.000, 12.252 | 7.136, 10.042, 12.306 | 1.724 / 1.725 | 0.158 % |
| slow | 57 | 9.231, 13.008, 16.135 | 10.358, 14.597, 18.197 | 1.748 / 1.757 | 0.160 % |
| cold | 187 | 9.004, 12.574, 15.496 | 7.987, 11.154, 13.671 | 1.721 / 1.712 | 0.205 % |
| fast | 16 | 9.274, 13.092, 16.287 | 10.440, 14.738, 18.423 | 1.756 / 1.765 | 0.158 % |
| cold_high_rc | 187 | 5.508, 7.639, 9.153 | 4.851, 6.682, 7.918 | 1.662 / 1.632 | 0.186 % |

All at the nominal code. The tool prints the whole trim table (every code, fc at m = 0.2, 0.5 and 0.8, every corner, both models). Its ends and the codes a part takes are:

| Corner | Code, ngspice / silicon | fc at m = 0.2 with every bit set (MHz), ngspice / silicon | fc at m = 0.8 with none set (MHz), ngspice / silicon |
|---|---|---|---|
| tt | 6 / 6 | 4.599 / 4.617 | 19.253 / 19.338 |
| slow | 11 / 14 | 5.973 / 6.702 | 25.354 / 28.595 |
| cold | 10 / 8 | 5.826 / 5.168 | 24.351 / 21.483 |
| fast | 11 / 14 | 6.001 / 6.755 | 25.595 / 28.951 |
| cold_high_rc | 2 / 1 | 3.564 / 3.139 | 14.383 / 12.443 |

Over the corners and crossings, fc at m = 0.5 with every bit set is at most 9.536 MHz (fast, silicon) and with none at least 10.500 MHz (cold_high_rc, silicon). The least margin past half a step is 0.22 %, at cold_high_rc with the smallest C, so four bits cover the spread with little to spare. At a given C, fc at m = 0.5 spreads by 2.21 between those two corners, while four bits with every step under 10 % allow a range of C under 2.5, and the nominal code must also fall on a whole unit. The model's error against switched transients is larger than this margin. At tt the transient lies 0.67 % under the model at m = 0.5 (test run of 2026-12-25), and the silicon study, which simulates the trim's ends at fast and cold_high_rc with the sized switches, has not been run on these sizes. At the five corners both reach rows hold in the model with a wide margin (at most 6.755 MHz with every bit set at m = 0.2 and at least 12.443 MHz with none at m = 0.8).

## Op-amp

The op-amp is sized from the slopes of the ramp analysis and from the cutoff model:

- The slew need is G times the S-2R low-R slope factor of the sets as they act (with their switches) times the input slope. For the two sine tones the input slope that reaches the output is 2π·A·Σ f·|H(f)| at the corner's cutoff. The ramp bound takes 2π·A·(f1 + f2) instead, at the IM3 row's m and at the worst m of the tuning range.
- The tail and Cc give the gain-bandwidth, gm1 = 2π·GBW·Cc, with the pair's gm/Id at half the tail from the kit's table. Cc is a budget for the phase margin. The slew rate is the tail over Cc, and a tail whose slew rate falls short of the sine need is flagged.
- The output-stage peak is the largest current over 1 µs of the two tones, counting the closed set's feedback resistor, the open set's path from vout to vin, the load, and C, Cc and the load capacitor at the output slope times the slope factor. The class-AB stage must deliver 1.5 times it.
- The pair and the mirror take half the offset variance each, so each area is 2·Avt²/σ² with σ a third of the 3σ target and the mirror's share referred through its gm ratio (taken as 1, since the mirror runs at low overdrive). Avt is that of a pair, √2 times the kit's per-device sw_mm_vth0.
- The supply estimate adds the op-amp's branches as its schematic draws them, each a whole number of iref units (iref itself, the tail, the pfet reference, the top sources, the two stacks with their sink and source and the drivers' quiescent current), a budget of 20 µA for the phase generator's logic, and the clock drivers' charge into the two switch gates once a period. That charge is the gates' W·L·cgg·vdd times a factor measured on tapered inverter chains of our own into the kit's switch devices (1.14 to 1.28 over the conditions, `tech/characterise/driver.md`). The real gate takes only 0.54 to 0.60 of the cgg charge at this bias, and the chain's own stages add the rest.

From the same atisr size of 2026-12-25 on the working tree (the op-amp's branches and the nulling resistor from the sizes file it wrote):

| Item | Value |
|---|---|
| slew need, sine tones at m = 0.5 | 21.4 V/µs (fast corner, silicon model) |
| ramp bound at m = 0.5, over m = 0.2 to 0.8 | 22.8 V/µs, 31.3 V/µs |
| tail, Cc | 108.8 µA, 1.0 pF (gm1 0.880 mS), slew rate 108.8 V/µs |
| output-stage peak | 226 µA (fast corner, silicon model), class-AB stage 339 µA |
| input pair, mirror | 45.0 µm² and 137.2 µm² a device, 3σ offset 3.0 mV by design |
| op-amp branches | 531 µA (53.1 units of 10 µA), each class-AB stack carrying 4 units |
| nulling resistor | res_xhigh_po, w = 5.73 µm, l = 3.315 µm, 3 in series in each of 2 strings, 1801 Ω at tt |
| supply estimate | 736 µA at tt, 727 µA at slow, 719 µA at cold and cold_high_rc, 760 µA at fast (limit 1 mA) |

Each class-AB stack carries `stack_units` (4) units through four replica fingers of the driver and four of the floating pair's device, at their current density. With one unit, the mismatch of the stacks' small devices (a replica nfet of 2 by 0.25 µm), which set the output stage's quiescent current, moved tau1 through the op-amp: 40 samples at cold gave a tau-ratio σ of 0.548 % with one unit, 0.314 % with four and 0.150 % with the op-amp replaced by a VCVS, and at slow 0.529 % and 0.311 % (row limit 0.5 %; scratch runs of 2026-12-25 at the seeds of the tau bench's signoff sim). Four units cost 60 µA of supply. The sizing's τ-ratio σ still has no op-amp term.

The nulling resistor is a res_xhigh_po cell of its own (res_null) of the arrays' width, sized for `nulling_ohms` (1.8 kΩ at tt), the value with which the phase margin was held on the schematic. Its segment length is solved for that value with the tt ngspice model and rounded to the 5 nm grid, so it keeps its value whatever segment the arrays take. Three of the arrays' 50.225 µm segments in series in each of two strings would give about 26.6 kΩ at tt. A value too small to leave the segments a body stops the sizing.

Note that a pfet_01v8 mirror of this area must be drawn wide and short (for example L = 2 µm), because the device's threshold is near 1.05 V and a 20/6 µm mirror needs 1.79 V of Vsg at 60 µA (the op-amp device characterisation, `tclsh tech/characterise/opamp/run.tcl`).

## Checks and second methods

The sizing stops with a message and writes nothing when the span target is out of reach at the largest ratio considered, when the headroom leaves less than the minimum gain, or when a design file is missing, does not read, lacks a key, has an unknown key or corner, or names a kit with no process numbers. `tests/size.test` holds each of these, one case just past each limit, the worst-corner pick with unequal values in both orders, and hand values for a segment, a MiM unit and the cutoff with and without the op-amp, and for the single-pole model's vg capacitance term (`size-cutoff-opamp-vg`). `tests/opamp.test` holds the slew flag just under and just over the need, the output-peak corner with the corners in either order and with their values changed, and hand values for the tone slopes, a resistive output peak and the pair area.

`tests/trim.test` holds the trim: a step just over 10 % refused and one just under kept, the highest and lowest fc over the corners picked with unequal values in both orders, four bits that cannot cover (three bits, naming the corner), and hand values for the joining gate, the vg capacitance and the switch term of the σ. `tests/size.test` holds designs without trim_bits or trim_zero_hz, with a trim_bits that is not whole and with a garbled trim_step_max.

`tests/size.test` holds the fewest-segment rule:

- The proof block takes G = 1/2 and R2/R1 = 3, 48 segments, and prints the count (`size-segments-printed`), which is the series segments times the strings in parallel (`size-segments-total`).
- Of two pairs the one with fewer segments a string is taken in either order (`size-fewest-order`), and between pairs of equal count the higher gain, then the lower ratio, in either order (`size-fewest-tie`). A choice among no pairs fails (`size-fewest-empty`).
- A span that needs R2/R1 just past 3 leaves out 3/1 and one just under keeps it (`size-fractions-span`). A headroom just under 1/2 leaves no gain, and the gain limits hold at their ends (`size-fractions-gain`).

`tests/emit.test` holds the nulling resistor within 10 % of `nulling_ohms` with the arrays' segments of the proof block and of a design with segments a third as long, a doubled value doubling the body, and a value too small for the segments' heads stopping the sizing.

These figures are compared with simulations of the kit's devices:

- The offset estimate against a 40-sample Monte Carlo of a bare pair with a mirror at the sized areas, with the kit's mismatch (tt_mm), within 25 % (`tests/offset.test`). The tests also hold the process file's Avt to the kit's sw_mm_vth0.
- The τ-ratio σ against a 40-sample Monte Carlo of the two resistor sets with their switches at the cold corner, within 25 % (`tests/tau.test`). In the test run of 2026-12-25 the 40 samples gave 0.190 % against 0.205 % predicted, and 0.149 % against 0.157 % with the switches shorted.
- The switch on-resistance against a DC run of the gate at tt and at ss, −40 °C and 1.71 V, within 10 % (`tests/switch.test`). The per-finger conductances come from `tclsh tech/characterise/run.tcl`.
- The predicted cutoff at m = 0.2, 0.5 and 0.8 against a switched transient of the integrator at tt, with the kit's resistors and capacitors, the sized switches, C as plain MiM units and an ideal op-amp, within 3 % (`tests/fc.test`). Each deck runs a 2 MHz and a 20 MHz tone of 50 mV together. In the test run of 2026-12-25 the transients lay 0.79 % under the model at m = 0.2 (7.050 against 7.107 MHz), 0.67 % under it at 0.5 (9.933 against 10.000) and 0.48 % over it at 0.8 (12.311 against 12.252). On earlier sizes the first runs took each tone in a deck of its own at 10 mV and gave 8.317 MHz (+3.16 %) at m = 0.2, where the 20 MHz gain of a 10 mV tone lies 0.66 % high at a 1 ns step. `studies/fc_method` compares the two methods.
- The silicon and ngspice columns against switched transients with the trim drawn at its code, at fast with every bit set and m = 0.2 and at cold_high_rc with none set and m = 0.8, within 3 % (`tests/silicon.test`, design review R14). The silicon decks scale every resistor body by the kit's own temperature factor. The transients come from `studies/silicon/run.tcl`, whose record the test reads, checking each deck's digest against the deck of the present sizes. The record holds decks of earlier sizes and the study has not been run again on the sizes of 48 segments, so every case that reads the record fails as a listed miss (test run of 2026-12-25). In the study's run of 2026-12-24 on earlier sizes the silicon column lay 0.75 % under the transient at fast (7.690 against 7.748 MHz) and 3.07 % under it at cold_high_rc (13.047 against 13.447 MHz), the ngspice column 1.31 % and 2.53 % under. A copy of the process file with the sign of the body's tc1 flipped predicted 6.105 and 17.086 MHz, 27 % and 21 % off, and failed.
- Both reach rows in the reach study, with ideal switches, the trim as MiM groups and the kit's passives at every corner (`tests/reach.test`, study "Cutoff reach of the trimmed Switched-2R integrator"). In the test run of 2026-12-25 the highest cutoff with every bit set and m = 0.2 was 5.632 MHz (slow and fast), and the lowest with none set and m = 0.8 was 14.212 MHz (cold_high_rc), both in the ngspice view.
- The sine slew need and the output-stage peak against a two-tone transient of the integrator with an ideal op-amp at tt and at the slow corner, within 10 % (`tests/slew.test`). The ideal op-amp has no Cc, so the current is compared with the peak for Cc = 0. Both measures leave out 0.5 ns each side of every clock edge, where the ideal op-amp answers the charge dumped by the x nodes with spikes (up to about 7 mA on earlier sizes). The tones are shifted to rise through zero together at 300 ns, and the window runs 150 ns either side of that point, where the largest slope of the beat falls. In the test run of 2026-12-25 the output-stage current lay within 4 % (181.11 against 174.45 µA at tt, 195.64 against 193.98 µA at slow), but the slope of the transient was 28 % above the sizing at tt (24.64 against 19.26 V/µs) and 30 % above it at slow (26.88 against 20.64 V/µs). Both slope cases are listed misses. On earlier sizes the first runs took a whole 1 µs beat after the settle and gave 32.78 V/µs at tt. Over that window a guard of 1.5 ns each side gave 31.23 V/µs and one of 2.2 ns gave 30.67, so part of the excess is the edges' tails and part the model.
