# Atisr

Atisr sizes switched-resistor lossy integrators whose time constant is set by the duty cycle of a clock. We prove it on a single-ended Switched-2R integrator on SKY130, drawn by our own Magic Tcl and signed off with `signoff`.

The ramp engine is coded and its ideal-switch decks match the paper's simulations. The tool sizes the integrator's gain, resistors, switches, C and its 4-bit trim over five corners and the crossings of the ranges, and the op-amp's slew need, tail, output-stage current, matching areas and supply. The resistor segment, the op-amp's nulling resistor, the MiM unit and the guarded input pair are drawn at the sizes that the tool gives, with schematics that it writes from the same sizes, and pass the kit's DRC, LVS and extraction, with our own script checking the pair's guard ring. The tool also writes the op-amp's schematic and its two benches (`opamp_ac` and `offset`), and the op-amp meets its DC gain, phase margin and offset rows on the schematic at their corners (`doc/opamp.md`). It writes the whole integrator's schematic (switches, trim, phase generator, resistor and MiM arrays, op-amp) and its time-constant and tuning benches, which hold the tuning rows on the schematic (`doc/integrator.md`). No cell above the leaf cells is drawn yet, the two-tone bench is not written, and every open item stands in `signoff/pending`. A two-tone run of the schematic, made outside the project's benches, already fails the IM3 row at cold_high_rc.

## Commands

On a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make layout` | sizes the design (`atisr size`), writes the schematics and the layout parameters from the sizes (`atisr emit`), and then draws every cell with Magic into `build/mag/CELL.mag` and `build/gds/CELL.gds` |
| `make check` | builds every layout, checks the guard rings, prints `signoff/pending`, runs `signoff run signoff/sw2r.toml` and the tests side by side (the sign-off's output is shown once both end), and then `tests/after`, which compares the sizing with the figures that the sign-off measured |

`make doc` draws the slopes of the ramp analysis against m and T as `build/doc/figure6.svg`. `make test` runs the tests alone (`tclsh tests/all.tcl tests/after` runs the comparison with the last sign-off run, and fails where there has been none), prints a line as each test file ends (cases, failures, seconds) and ends with the line `N passed, N failed`. A case that fails today and stays in is listed in `tests/misses` with its reason, and does not fail the run. A test file that stops early, or that runs fewer cases than `tests/counts` gives for it, fails the run. When cases are added, the run prints the new counts and writes them to `build/tests.counts`, which is copied over `tests/counts`. CI runs `.ci/run`, which installs what the build uses and then runs `make check`; `doc/ci.md` gives the time each step took in a recorded run.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is on the pending list, and the block is not signed off then either.

## The tool

| Command | Prints |
|---|---|
| `bin/atisr slopes -m M -T T -C C -R0 R0 -R1 R1 -R2 R2 [-k K] [-G G]` | the offsets a, b and c over k (in ns) and the slopes S-1R, S-2R low-R and S-2R high-R over k |
| `bin/atisr slopes --sweep m ...` or `--sweep T ...` | the slopes against m (0.05 to 0.95) or T (1 to 40 ns) |
| `bin/atisr table1` | the math column of Table I of the paper, exact and at the paper's precision |
| `bin/atisr deck table1 DIR` | writes the ideal-switch ngspice decks of the Table I conditions into DIR |
| `bin/atisr deck run DIR` | runs those decks and prints their slopes against the engine, and fails naming each slope that lies more than 0.1 % from it |
| `bin/atisr size DESIGN [-o SIZES]` | sizes G, the resistor sets (taking the fractions with the fewest kit segments), C, its trim and the switches, prints the segment count, the predicted cutoff and span at every corner with the terms of the cutoff, the trim table, each corner's code and the op-amp's currents, and writes `build/NAME/sizes.tcl` |
| `bin/atisr emit DESIGN [-o DIR]` | reads `DIR/NAME/sizes.tcl` (DIR is `build` by default) and writes from it the schematics `DIR/cells/CELL.spice` (the leaf cells, the op-amp and the integrator with its switches, trim, phase generator and arrays), the benches `DIR/benches/BENCH.sp` (and the tuning bench's case decks in `DIR/benches/tuning/`) and the drawing sizes of every cell, `DIR/NAME/layout.tcl`. A missing or unreadable sizes file, or one written from another design, stops it before it writes anything |
| `bin/atisr bench tuning DIR` | the tuning bench's command, which signoff runs at each corner: it runs every case deck of DIR in an ngspice of its own with the corner's header and cells (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`), one after another, since signoff runs the corners side by side, and prints `fc_CASE_mhz` for each case and the span. A failed case fails it and prints no figure |
| `bin/atisr [CMD] --help`, `bin/atisr --version` | the usage of every command or of one, and the version |

Values take SPICE suffixes (`10n`, `3p`, `2.5k`). A value that is not finite or that underflows (`1e400`, `1e-400`) stops the command with its name. The analysis and its findings on the paper's printed forms are in `doc/ramp_analysis.md`, and the sizing in `doc/sizing.md`.

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification rows over corners) | installed on the machine; it has no package |
| Magic 8.3 | drawing the layouts | installed on the machine. Debian serves no `magic` package here, so `.ci/run` stops with a message where it is missing |
| ngspice | simulation (through `signoff`, and later the tool's own decks) | the machine's ngspice 45, or Debian's `ngspice` where it is missing |
| Netgen | LVS, through `signoff` | the machine's, or Debian's `netgen-lvs` where it is missing (Debian's `netgen` is an unrelated mesh generator) |
| KLayout | the kit's DRC deck, through `signoff` | the machine's, or Debian's `klayout` |
| tclsh 8.6 with tcltest and tcllib | the tool and its tests | Debian's `tcl` and `tcllib` |
| Python with the `klayout` module | the guard-ring check (`layout/check_guards`) | the Python that `PYTHON_EXE` names, or `python3` where it has the module, or else PyPI's `klayout` in a virtual environment under `build/klayout-python` (Debian's `python3-venv`) |

The process kit is sky130A under `PDK_ROOT` (default `/opt/pdk`).

## Guard rings

`$PYTHON_EXE layout/check_guards GDS layout/guards CELL` checks that each guarded cell has a closed tap ring around all its gates, with licon and mcon within 1.0 um of every point of the ring, li1 between them, one metal1 shape over the ring's mcons, and the supply's label on that metal1. It follows metal1 only, so a ring tied to its pin through via1 and metal2 fails. `make check` runs it on every cell in `layout/guards`.

## Repository

| Path | Contents |
|---|---|
| `layout/` | drawing procedures (`draw.tcl`), one drawing script a cell, `build.tcl` (which Magic runs with the sizes of `build/sw2r/layout.tcl`, or of the file that `ATISR_LAYOUT` names), and the guard-ring check with its list of guarded cells (`check_guards`, `guards`) |
| `bin/atisr`, `lib/atisr/` | the command and its Tcl package (ramp engine, decks, ngspice runner and kit header, the sizing in its design, device, cutoff, loop, op-amp and report files, and the phase generator's sizing in `phases.tcl`, the writers of the schematics, benches and layout parameters in `emit.tcl`, `emit_opamp.tcl`, `emit_sw2r.tcl`, `benches.tcl` and `benches_sw2r.tcl`, and the tuning bench's runner in `runner.tcl`) |
| `designs/sw2r.tcl` | the proof block's design inputs |
| `tech/sky130.tcl`, `tech/characterise/` | the process numbers that the sizing uses, each cited to the kit's model files, and the runs that measure the switch devices, the op-amp's devices and the phase generator's gap and the virtual-ground capacitance (`tech/characterise/phases/`) |
| `cells/`, `benches/` | committed copies of the schematics and benches that `atisr emit` writes to `build/cells/` and `build/benches/`, copied over after `make layout` and compared with the built ones by the sign-off |
| `signoff/` | `sw2r.toml`, the locked `sw2r.limits.toml` and the pending list |
| `tests/` | tcltest suites with their shared `preamble.tcl`, `cases/`, `fixtures/`, `misses` and `counts` |
| `studies/` | runs made once outside CI, with their decks and notes |
| `doc/` | design notes (among them `opamp.md`, the op-amp and its benches) and the design review |
