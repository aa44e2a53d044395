# Atisr

Atisr sizes switched-resistor lossy integrators whose time constant is set by the duty cycle of a clock. We prove it on a single-ended Switched-2R integrator on SKY130, drawn by our own Magic Tcl and signed off with `signoff`.

The project is at its first cells. The resistor segment and the MiM unit are drawn and pass the kit's DRC, LVS and extraction. The engine, the sizing, the op-amp, the switches and the integrator itself are not built yet, and every open item stands in `signoff/pending`.

## Commands

On a fresh machine, from the project's root:

| Command | Does |
|---|---|
| `make layout` | draws every cell with Magic and writes `build/mag/CELL.mag` and `build/gds/CELL.gds` |
| `make check` | builds every layout, runs the tests, prints `signoff/pending` and runs `signoff run signoff/sw2r.toml` |

`make test` runs the tests alone and ends with the line `N passed, N failed`. A case that fails today and stays in is listed in `tests/misses` with its reason, and does not fail the run. CI runs `.ci/run`, which installs what the build uses and then runs `make check`.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything which failed is on the pending list, and the block is not signed off then either.

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification rows over corners) | installed on the machine; it has no package |
| Magic 8.3 | drawing the layouts | installed on the machine. Debian serves no `magic` package here, so `.ci/run` stops with a message where it is missing |
| ngspice | simulation (through `signoff`, and later the tool's own decks) | the machine's ngspice 45, or Debian's `ngspice` where it is missing |
| Netgen | LVS, through `signoff` | the machine's, or Debian's `netgen-lvs` where it is missing (Debian's `netgen` is an unrelated mesh generator) |
| KLayout | the kit's DRC deck, through `signoff` | the machine's, or Debian's `klayout` |
| tclsh 8.6 with tcltest and tcllib | the tool and its tests | Debian's `tcl` and `tcllib` |

The process kit is sky130A under `PDK_ROOT` (default `/opt/pdk`).

## Repository

| Path | Contents |
|---|---|
| `layout/` | drawing procedures (`draw.tcl`), one drawing script a cell, and `build.tcl`, which Magic runs |
| `cells/` | schematics of the cells as SPICE (hand-written for the leaf cells) |
| `signoff/` | `sw2r.toml`, the locked `sw2r.limits.toml` and the pending list |
| `tests/` | tcltest suites, `cases/`, `fixtures/` and `misses` |
| `studies/` | runs made once outside CI, with their decks and notes |
| `doc/` | design notes and the design review |
