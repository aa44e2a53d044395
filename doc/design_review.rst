Design review
=============

The plan of the Switched-2R proof block was read by reviewers who had no
part in it and who had only the requirements and the plan. Each finding
below came with a failing case worked through with the kit's models. The
plan was fixed for every one, and no limit was eased. A second reading of
the plan added R9, and the simulations of the sizing found R10 to R12. The
C trim that answers R9 was read once more in the same way, with the sizing
as it then stood, and that reading found R13 to R16. In a third round,
readers with no part in the work ran short decks of the emitted
integrator's cells at the corners and timed a clean-clone CI on eight
cores, which found R17 to R20. The plan's change for those was read once
more, which found R21 and R22, and a scratch sizing of the change found
R23.

"Not built yet" means that the part which the test or run covers does not
exist in the project yet. Those items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A class-A output stage runs out of current. With G = 1 the output
       carries ±390 µA at tt and ±445 µA with low passives (feedback
       resistor, the open set's path, load, C, Cc and the 1 pF) against a
       450 µA sink, so the loop gain at 6 MHz collapses.
     - high
     - Class-AB output stage sized for 1.5 times the peak at the slow
       corner, and G = 0.8. The sizing computes the peak with Cc and the
       open set included.
     - ``opamp-peak-worst``, ``opamp-peak-order`` and the peak against a
       two-tone transient of the schematic integrator with an ideal op-amp
       (``tests/slew.test``); the drawn op-amp's schematic sourcing and
       sinking 1.5 times the peak at the slow corner, 0.25 V from either
       rail, within 10 mV (``opamp-peak-source``, ``opamp-peak-sink`` in
       ``tests/opamp_bench.test``); spec:im3 at slow is not built yet
   * - R2
     - With G = 1 the output peak at the slow corner (fc 15.6 MHz) is
       0.75 V, which leaves 0.10 V to each rail where an output device
       needs about 0.12 V to stay saturated at 85 °C.
     - high
     - G is chosen by the sizing at the slow corner. G = 0.8 gives a
       0.60 V peak.
     - ``size-headroom-corner`` and ``size-headroom-swapped`` (the slow
       corner sets G = 0.8), and spec:im3 at slow (not built yet)
   * - R3
     - The cutoff lands near 8.6 MHz at tt, outside 9.5 to 10.5 MHz. The
       switch counts twice in the T of Rin, Rfb and Ron, the gap costs
       3 %, the x-node dump adds a conductance and the op-amp's bandwidth
       lowers the pole (8.46 MHz at gm1/Cc = 70 MHz).
     - high
     - The fc model carries 2·Ron, the gap, the dump and the closed loop,
       and aims at 10.0 MHz. gm1/Cc is raised to about 140 MHz.
     - ``size-cutoff-tt``, the predicted fc against a switched transient
       of the schematic integrator (``tests/fc.test``), and spec:cutoff
       (not built yet)
   * - R4
     - The tail_cut fault is not caught. The slew need was taken at
       m = 0.2 (47.5 V/µs) but the IM3 row runs at m = 0.5, where the
       sine peak slope is 34.3 V/µs, so a tail just under the printed
       need still slews and IM3 moves about 1 dB.
     - high
     - The tool prints the need at the row's m for the sine input. The
       fault cuts the tail below that need, about a quarter of the sized
       tail, because 40 % gave −49.1 to −51.5 dBc in a schematic run.
     - ``opamp-need-order`` and ``opamp-flag-limit`` (the need at m = 0.5
       for the sine tones, and the flag just under it); [[fault]]
       tail_cut, failing spec:im3, is not built yet
   * - R5
     - Meeting the offset budget with a low mirror gm ratio (below 0.5)
       runs the mirror at 0.26 V overdrive or more, and the output driver
       that shares its Vsg is left with 0.22 V of Vsd at the positive
       peak.
     - high
     - The mirror meets its offset share by area, about 160 µm² per
       device at a gm ratio near 1.
     - ``opamp-offset-hand`` and the 40-sample Monte Carlo at the sized
       areas (``tests/offset.test``); spec:offset/schematic at its four
       corners in ``signoff run`` (3.67 mV at worst, at cold, in the run
       of 2026-12-24 recorded in ``doc/opamp.md``) and
       ``offset-opamp-pelgrom``; the drivers are low-threshold devices that
       do not share the mirror's Vsg, and ``opamp-peak-source`` holds the
       positive peak at the slow corner; spec:im3 at every corner is not
       built yet
   * - R6
     - A 20/40 µm transmission gate at vcm measures 329 Ω at tt but
       2.1 kΩ at ss, −40 °C and 1.71 V. Sized at tt, the span at that
       corner falls to 1.37 to 1.42 with R2/R1 = 2. The gap had also been
       counted on the wrong side (it widens the span).
     - medium
     - Switches are sized at the cold corner, R2/R1 = 2.3, and the dump
       and the gap are modelled. The cold corner is locked.
     - ``size-span-cold``, the switch on-resistance against a DC run
       (``tests/switch.test``), and spec:tuning_span at cold (not built
       yet)
   * - R7
     - The first corners did not span RC. The resistor temperature
       coefficient cancels the kit's resistor corner (R is 0.98 times
       nominal at ss, 85 °C, high and 0.99 times at ff, −40 °C, low), so
       the worst swing and current showed only at crossings.
     - medium
     - The extreme corners pair hot and cold with low passives. The
       other crossings are run once outside CI.
     - the locked corners and the sizing, which takes the worst of them
       for G, the span and the switch share (``size-worst-order``); the
       crossing study is not built yet
   * - R8
     - [[rebuilt]] compared generated files with themselves, and a fault
       patch on a generated schematic would be overwritten by the fault's
       own build.
     - medium
     - Every generated view goes to ``build/`` and signoff reads it there.
       [[rebuilt]] holds the committed copies equal. Fault patches change
       the design inputs or the tool, and their build reruns sizing, emit
       and layout.
     - [[rebuilt]] and both [[fault]] entries (not built yet)
   * - R9
     - Duty-cycle tuning cannot reach 10 MHz at the hot corners with low
       passives. Cutoff is held at tt only, tuning_span is a ratio and
       reach_low is a stretch row, so every binding row can pass on such
       a part. A switched transient with the kit's passives, ideal
       switches and an ideal op-amp gives 7.72 to 12.46 MHz at tt but
       10.23 MHz at m = 0.2 at the slow and the fast corner.
     - high
     - A static trim of C in switched MiM units, sized by the tool so
       that m = 0.2 to 0.8 reaches 10 MHz at every corner and passive
       crossing. The reach rows are to become binding rows of the
       project's own configuration once the integrator and its tuning
       bench exist. The locked pending list admits no new row, so the
       case stands as a listed test miss until then.
     - ``reach-slow-low`` and ``reach-fast-low`` (listed misses), from
       the study of the cutoff reach at the hot corner
   * - R10
     - ngspice does not apply the kit's temperature coefficients to the
       res_xhigh_po body, because its resistance is an expression. The
       simulated resistor is flat over temperature, where the model's
       own coefficients give 0.866 times from 27 °C to 85 °C and 1.18
       times at −40 °C. Every simulation, sign-off included, therefore
       overstates R by about 15 % at the hot corners and understates it
       by about as much at the cold one. On silicon the hot corners have
       a higher cutoff, swing and output current than simulated, and the
       cold corner a lower cutoff, so both ends of the reach are harder
       than sign-off shows. This is the kit issue "ngspice does
       not apply tc1, tc2 to resistors with equation for r".
     - high
     - The sizing applies the model's coefficients as a second
       ("silicon") model beside the ngspice one and takes the worse of the
       two for G and the span. The trim and the output stage must be sized
       the same way. The kit's files cannot be changed here.
     - ``kit-xpo-temperature`` (a listed miss while the kit and ngspice
       behave so)
   * - R11
     - The offset budget takes the kit's sw_mm_vth0 (3.36 mV·µm for
       nfet_01v8, 5.86 mV·µm for pfet_01v8) as the Avt of a pair. The kit
       gives it for one device, and its own note puts the difference of
       two devices at √2 times that, so a 40 µm² pair and a 160 µm² mirror
       give a 3σ offset of 3.0 mV at a gm ratio of 1, not the 2.1 mV of
       the plan's arithmetic.
     - medium
     - The process numbers carry the pair's Avt (4.75 and 8.28 mV·µm),
       and the sizing takes the areas from it (45 µm² and 137 µm² for a
       3.0 mV 3σ target).
     - ``offset-tech-avt``, and the Monte Carlo at the sized areas
       (``offset-mc-estimate``)
   * - R12
     - A 20/6 µm pfet_01v8 mirror needs 1.79 V of Vsg at 60 µA, more than
       the 1.71 V supply of the slow and cold corners, because the
       device's threshold is near 1.05 V at that length. A 20/8 µm mirror
       puts the diode node below the tail and the pair in triode.
     - high
     - The mirror's area is kept and its shape made wide and short (80/2
       µm needs 1.23 V at tt). The op-amp's drawing must hold the mirror's
       Vsg under the supply less the pair's headroom at the cold corner.
     - the op-amp device characterisation (``tech/characterise/opamp``);
       spec:dc_gain/schematic and spec:offset/schematic at their corners
       with the 137 µm² mirror drawn 2 µm long (``doc/opamp.md``)
   * - R13
     - The τ-ratio budget counted only the resistors. At the cold corner
       the switch nfet sits below threshold at vcm, and a mismatch run of
       80 switches of 12 × 10/0.15 µm at −40 °C gave σRon/Ron = 2.77 %.
       With Ron at 20 % of R1fb that adds 0.47 % to τ1 and 0.21 % to τ2,
       so the ratio's σ is about 0.56 % against the row's 0.5 %.
     - high
     - The switch's σ of g is measured at every device condition (one
       finger, 500 draws), and the sizing carries each set's switch
       weighted by its share of the set. The target is split by variance,
       30 % to the switches, which brings the design to 260/70 µm switches
       and four resistor strings, 0.210 % at worst (cold). The split was
       chosen from a study of seven splits for segment count, span and
       supply.
     - ``size-sigma``, ``trim-switch-sigma-hand`` and
       ``trim-switch-term-hand``; the predicted σ against a 40-sample Monte
       Carlo of both sets with their switches at cold (``tests/tau.test``,
       0.212 % against 0.210 %); the 12-finger second method of the
       switch characterisation (2.73 % against 2.49 %); spec:tau_ratio is
       not built yet
   * - R14
     - The reach rows cannot see silicon. ngspice drops the resistor's
       temperature coefficient, so a trim of 0.87 to 1.02 times nominal
       passes both reach rows at all five corners, while the silicon
       model then gives 11.06 MHz at m = 0.2 with every bit set at fast and
       8.97 MHz at m = 0.8 with none at cold_high_rc. Nothing compared the
       silicon column with a simulation, and a flipped sign of the body
       coefficient would pass every test.
     - high
     - The trim is sized on the worse of the two models at every corner
       and crossing. The silicon column is compared with switched
       transients whose res_xhigh_po lengths are scaled by the kit model's
       own temperature factor, at fast with every bit set and at
       cold_high_rc with none.
     - ``silicon-fast`` and ``silicon-cold_high_rc`` (silicon column,
       3 %), ``silicon-ngspice-fast`` and ``silicon-ngspice-cold_high_rc``
       (ngspice column, 3 %), ``silicon-flipped-fast`` and
       ``silicon-flipped-cold_high_rc`` (a copy of the process file with
       the body tc1 sign flipped must miss), all against the record of
       the study "Silicon column of the sizing against switched
       transients"; ``silicon-cold_high_rc`` is a listed miss
       (the transient 3.07 % above the model, run of 2026-12-24); the
       other five hold
   * - R15
     - A trim of 0.7 to 1.2 times nominal leaves a trimmed part far from
       m = 0.5. At fast silicon with every bit set fc(0.5) is 12.2 MHz and
       10 MHz needs m = 0.255. At cold_high_rc silicon with none set fc(0.5)
       is 9.28 MHz and 10 MHz needs m = 0.624. IM3 is held at m = 0.5 only.
     - medium
     - The sizing requires some code within half a step of 10 MHz at m =
       0.5 at every corner and crossing in both models, with every step
       under 10 %. It chose 21 fixed units and groups of 2 to 16 units, 0.64
       to 1.55 times nominal, with a least margin of 0.58 %. Four bits that
       cannot cover stop the sizing with the corner that misses.
     - ``trim-cover-sized``, ``trim-cover-limit``, ``trim-cover-order``,
       ``trim-given``, ``trim-step-limit`` and ``trim-three-bits``; the
       reach study on the sized design with the trim, ``reach-low-every``,
       ``reach-high-every`` and ``reach-tt-span`` (``tests/reach.test``,
       ngspice view with ideal switches); spec:reach_low and spec:reach_high
       are not built yet
   * - R16
     - The trim gates overload vg. A transmission gate sized for a 1 GHz
       zero at cold needs 44 fingers for four bits, and an on gate puts its
       whole channel on vg (40.6 fF a finger against 11.6 fF off), about
       1.27 pF at the nominal code against a 0.3 pF budget. fc at tt rises
       from 10.00 to 10.26 MHz and the feedback factor in the gap falls
       from 0.9 to 0.63.
     - medium
     - The joining gate is an nfet alone, sized in whole fingers at
       cold_high_rc for a zero at 250 MHz (10, 30, 60 and 110 µm), the
       shorting gate is minimum size, and the vg capacitance of each code
       (2.3 fF/µm on, 0.7 fF/µm off) enters the cutoff model.
     - ``trim-join-hand`` and ``trim-vg-hand``; the joining and shorting
       gates are drawn in the silicon column's transients; spec:phase_margin/schematic
       with every bit set, in each switch state (``opamp_ac``, least
       margin 49.0 degrees at cold_high_rc in the run recorded in
       ``doc/opamp.md``)
   * - R17
     - The op-amp's error voltage at vg modulates the switch at cold, where
       the switch nfet sits below threshold at vcm. With S1 held closed at
       cold the two-tone gave −51.8 dBc with the drawn switch and
       op-amp, −73.6 dBc with a linear switch and −80.7 dBc with an ideal
       op-amp, 1.8 dB inside the switches' share before switching, the
       charge dump and extraction. The plan's statement that the switch's
       gate-source voltage does not follow the signal holds only with an
       ideal op-amp.
     - high
     - The distortion budget counts the vg swing. The sizing's fewest
       segments (R20) take G = 1/2, which halves the output that vg
       follows at a given input. The other levers (more loop gain at 5 and
       6 MHz, a smaller Ron share, an isolated p-well for the switch
       nfet) are left to the two-tone issue.
     - the study "Held-clock two-tone at cold" on the sizes of 48
       segments: −63.0 dBc with the drawn switch and op-amp, −86.2 dBc
       with a linear switch, −88.2 dBc with an ideal op-amp, vg 29.8 mV
       peak to peak (run of 2026-12-25); spec:im3 is not built yet
   * - R18
     - The tuning bench's first-order fit through 5 and 20 MHz read the
       op-amp's peaking as bandwidth: applied to held-clock AC responses
       it lay 1.5 to 3.1 % above the −3 dB point with S1 held and 6.7 to
       12.6 % above with S2 held, against −1.2 to 0 % with an ideal
       op-amp, and the sizing had been set to match it
       (cutoff_gbw_hz 0).
     - high
     - Each case places its two tones from the pole of a step, at the
       clock/n nearest it and half of that, so no tone lies far above the
       cutoff, and the fit must lie within 30 % of the step's pole. The
       cutoff model keeps an ideal op-amp: in the integrator's loads the
       drawn op-amp crosses unity at 111 MHz at tt, yet with the clock
       held high it puts the −3 dB point 1.9 % above an ideal op-amp,
       where a single pole at 116 MHz puts it 2.8 % below (scratch runs
       of 2026-12-25, quoted in the design file). The model with the
       single pole would move the prediction away from the bench.
     - the study "Second methods for the tuning bench's cutoff" (run of
       2026-12-25): at tt and m = 0.5 the bench's figure, 10.354 MHz, lies
       0.91 % above the −3 dB point of single tones (10.260 MHz) and the
       single-tone fit at 5 and 10 MHz 0.14 % under it; with the clock held
       the bench's lines lie 0.31 % (S1) and 0.08 % (S2) above the AC −3 dB
       point. ``figures-cutoff-tt`` compares the sizing's 10.000 MHz with
       the sign-off's 10.36 MHz, 3.6 % apart, a listed miss; spec:cutoff
   * - R19
     - Benches rested on start-up luck. A nodeset on a missing net is only
       a warning in ngspice, the tau bench echoed an error on a false
       point and still printed, and the tuning deck at tt and m = 0.5 gave
       "source stepping failed" on one host and settled from the transient
       fallback with vout 2.36 V above vcm and a gain of 2e-5.
     - medium
     - Every integrator bench starts from nodesets on vout, vg, the x
       nodes, the four trim groups' top plates and four of the op-amp's
       nets, and takes ngspice's gmin stepping before source stepping.
       Without the top plates' nodesets gmin stepping ended at tt with no
       bit set at vg −0.91 V. The level and flat gain come from a DC
       sweep that starts each point from the last (a separate operating
       point settled falsely at fast with every bit set, flat gain 4.59).
       A case or a tau run whose output sits 0.3 V or more from vcm or
       whose flat gain lies more than 0.5 dB from G prints no figure, and
       the bench's command fails on ngspice's warning of a nodeset on a
       missing net. Every check is written so that a condition ngspice
       cannot evaluate prints the error. The tau bench takes each held
       phase's operating point by source stepping with a 1 TΩ shunt on
       every node, and again by gmin stepping where the level is off,
       after ngspice's own order voided 11 of 160 mismatch runs (an error
       in a kit resistor's body on the way, or a false point). Each copy
       in opamp_ac starts from the same nodesets as the integrator.
     - ``tuning-level-guard``, ``tuning-flat-guard``,
       ``tuning-step-guard``, ``tuning-step-early``,
       ``tuning-nodeset-nets``, ``tuning-nodeset-missing``,
       ``tuning-nodeset-warning``, ``tuning-tau-level`` and
       ``tuning-tau-flat`` on stand-ins; ``tuning-real-unbiased`` (the
       drawn tt mid deck with iref at 0 stops at its guards with no
       figure) and ``tuning-real-held`` (the same deck as emitted passes
       them); ``tuning-flat-negative`` and ``tuning-tau-retry``; the
       tuning bench's signoff sim of 2026-12-25 printed every case at all
       five corners, and the tau bench's all 160 mismatch runs
   * - R20
     - The CI budget was wrong by two orders. The kit's res_xhigh_po is a
       behavioural subcircuit with two heads and two parasitic capacitors
       a segment, and one tuning case at tt took 7.7 CPU-minutes with the
       468 segments. The clean-clone CI took 59 minutes on 8 cores and
       ended SIGNOFF FAIL, the tuning bench at tt and slow unfinished.
     - high
     - The sizing weighs the segment count: of the fractions of G and
       R2/R1 that meet the span, the headroom, the cutoff and the τ-ratio
       target it takes the pair with the fewest segments, G = 1/2 and
       R2/R1 = 3, 12 segments a string and 48 in all, and prints the
       count. The tuning bench simulates about 380 ns in its mid case at
       tt (a 70 ns step, and two tones over 2 n periods after they
       settle), more where a confirming tone runs, and runs its cases one
       after another.
     - ``size-fewest-order`` and ``size-fewest-tie`` (two candidate
       pairs in both orders), ``size-fractions-span`` (a span just past
       the one that 3/1 reaches), ``size-fractions-gain``,
       ``size-segments-printed`` and ``size-segments-total``;
       ``tuning-runner-serial``;
       the tt mid case of the old and new sizes side by side in
       ``doc/ci.md`` (602 s and 50 s of CPU); the clean-clone CI in
       ``doc/ci.md``
   * - R21
     - The changed plan's budget left out whole runs: boot_im3 had no
       corner list and ran at all five corners, and opamp_ac holds six
       copies of the feedback network, each with its res_array.
     - high
     - The specification's stretch rows im3_range and boot_im3 run at
       slow and cold only, copied from the locked limits. opamp_ac's
       arrays now hold 48 segments each.
     - ``signoff lock`` in the sign-off run; the CPU time of each bench in
       ``doc/ci.md``
   * - R22
     - The step's pole over-reads the −3 dB point where the x-node dump
       is large, because the dump is sampled and delayed: a model with an
       ideal op-amp gave 0.4 % at tt and m = 0.5 and 2.0 to 3.3 % at
       m = 0.8 with every bit clear, where reach_high is read.
     - medium
     - The bench's figure is not the step's pole but a fit through two
       tones that the step places. Where the fit and the step disagree by
       more than 5 %, a confirming tone at p/q of the clock nearest the
       fit reads fc from its gain under the flat gain by the first-order
       form, which is the −3 dB point where the tone lies on it. The
       step's bias is measured at m = 0.8 with every bit clear at tt and
       cold_high_rc.
     - the same study: the step's bias is −4.6 % at tt and +8.6 % at
       cold_high_rc. At tt the fit, 4.5 % from the step, is the figure
       and lies 0.31 % under the −3 dB point of single tones (20.619
       MHz); at cold_high_rc the fit lies 7.5 % under it (14.340 MHz) and
       the confirming tone's figure 0.32 % under;
       ``tuning-confirm`` and ``tuning-step-early`` on stand-ins;
       spec:reach_high and spec:tuning_span
   * - R23
     - The op-amp's nulling resistor was three res_seg units in series,
       two strings in parallel, so a sizing with 50.2 µm segments made it
       about 26 kΩ instead of 1.8 kΩ, and opamp_ac gave −50 to −44 degrees
       of phase margin at tt.
     - high
     - The nulling resistor is a cell of its own, res_null, of the
       arrays' width, whose segment length the sizing solves for
       nulling_ohms (1.8 kΩ at tt): 3.315 µm, three in series in each of
       two strings, 1801 Ω at tt. It is drawn and passes DRC, LVS and
       extraction with the library's other cells.
     - ``emit-nulling-own``, ``emit-nulling-value`` (the arrays' segment
       changed, Rz within 10 % of its target) and ``emit-nulling-short``;
       spec:phase_margin/schematic in the sign-off run of ``doc/opamp.md``
