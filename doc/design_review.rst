Design review
=============

The plan of the Switched-2R proof block was read by reviewers who had no
part in it and who had only the requirements and the plan. Each finding
below came with a failing case worked through with the kit's models. The
plan was fixed for every one, and no limit was eased. A second reading of
the plan added R9, and the simulations of the sizing found R10 to R12.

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
       (``tests/slew.test``); spec:im3 at slow is not built yet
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
       areas (``tests/offset.test``); spec:offset and spec:im3 at every
       corner are not built yet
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
       the op-amp bench is not built yet
