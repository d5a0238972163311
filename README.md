# donor-lattice

donor-lattice is a 16-pixel line of a silicon retina built from bipolar phototransistors on the sky130A kit. Each pixel reads its light through two groups of vertical PNP transistors. The isolated group gives the pixel's own photocurrent, amplified by the transistor gain. The smoothing group has its bases joined to the neighbouring pixels through wide n-channel links, so its emitter current is a spatially smoothed copy of the image. The gate bias of the links sets how far the smoothing reaches. A Python sizing tool picks the device sizes from the kit's own models, and every size the netlist and the layout use is kept in `design/pixel.toml`, which the tool writes.

## Set-up

On a fresh machine two commands are enough.

```
make signoff
make test
```

`make signoff` creates the Python environments under `build/`, builds every netlist and layout, and runs `signoff run signoff/retina_line.toml`. `make test` runs the tests with pytest.

The kit is looked up under `$PDK_ROOT`, which defaults to `/opt/pdk` when the environment does not set it.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | simulation of the pixel and the line with the kit's models |
| Magic 8.3 | layout, DRC and extraction |
| netgen | layout against schematic comparison |
| OpenVAF | compiling the Verilog-A model of the line (later) |
| xschem | schematic symbols (later) |
| signoff | the sign-off command installed on the machine |
| Python 3.11 or later | the generators, the sizing tool and the tests (3.11 or 3.12 for hdl21) |
| spicelib | runs ngspice and reads its raw files for the sizing tool and the tests |

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending` with its reason.

## Sizing

The sizing tool characterises the kit at every corner of the limits file, solves the smoothing model for the pixel's sizes and publishes the gate-bias window. Its method, the decade study and the comparison with a bare line in ngspice are in `doc/sizing.rst`.

```
make characterise
make window
```

`make characterise` rewrites `design/kit_characterisation.json` in about 2 minutes. `make window` rewrites `design/pixel.toml`, `design/window.csv`, `doc/sizing_candidates.csv`, `doc/sizing_study.csv` and `doc/sizing_floor.csv` in about 7 minutes on 7 workers. `make compensation` runs the decade-compensation study and rewrites `doc/sizing_compensation.csv` and `doc/sizing_tolerance.csv`, and `python -m donor_lattice.sizing.standin table` runs its bare-line second simulation into `doc/sizing_standin.csv`. All of them are generated files and are committed.

## Netlists

The pixel and line netlists are generated with hdl21 and the sky130-hdl21 primitives, which run in their own environment `build/hdl21-venv`. hdl21 7.0.0 installs only on Python 3.12 or older, and the generators need 3.11 or later, so the environment is made with the first of `$(PYTHON)`, `python3.12` and `python3.11` that is 3.11 or 3.12. `make HDL21_PYTHON=...` names the interpreter outright. The tool's own environment `build/venv` uses `$(PYTHON)`, which defaults to `python3` and may be newer.

When no such interpreter exists or pip fails, the build goes on with a plain SPICE writer, which writes the same files. The install prints one line, `hdl21: installed with ...` or `hdl21: failed: ...` with pip's last error line, and keeps it in `build/hdl21-venv/state.txt`. `make netlist` then prints which writer ran, either `netlist: hdl21` or `netlist: plain SPICE fallback (...)` with the reason. A failed install is not retried until `build/hdl21-venv` is removed. CI installs hdl21 7.0.0 and sky130-hdl21 7.0.0 from PyPI, and its log shows both lines.

```
make netlist
```

This writes `build/netlist/retina_pixel.spice`, `build/netlist/retina_pixel_end.spice` (the last pixel, without its link), `build/netlist/body_bias.spice`, the compensated body-bias cell, and `build/netlist/retina_line.spice`, which holds all three as well as the line, so it runs in ngspice on its own. The devices use the kit's subcircuits with widths and lengths in micrometres. Parallel devices are separate instances, so the netlist carries no multipliers and no finger counts. The sizes of the line's own devices, the power-down switch and the row gate, are in `design/line.toml`, and those of the body_bias cell in `design/body_bias.toml`.

## Pixel and line

The pixel's devices, ports and layout are described in `doc/pixel.rst`, the line's in `doc/line.rst`, the body_bias cell's in `doc/body_bias.rst`, and the findings of the design review with their fixes and covering tests are in `doc/design_review.rst`. `make layout` draws the three cells with Magic into `build/layout/`. The body_bias cell is signed off on its own and is not in the line yet.

The benches run under `signoff run` on the extracted line at every corner, and `doc/benches.rst` describes each with its figures. The power-down bench `benches/powerdown.sp` and the body-bias bench `benches/bodybias.sp` are plain decks, the second with the post script `python -m donor_lattice.benches.bodybias post`. The profile bench `benches/profile.sp` needs the gate biases that the sizing tool published for its corner, which a deck cannot look up, so signoff runs it through `python -m donor_lattice.benches.profile run`. That command writes the corner's biases from `design/window.csv` into the deck's include, runs ngspice through spicelib and prints the figures. The photo bench `benches/photo.sp` searches its own gate biases at each corner before it steps the stimulus down a decade, so it runs through `python -m donor_lattice.benches.photo run` as well. The body_bias bench `benches/body_bias.sp` drives the extracted body_bias cell alone, and `python -m donor_lattice.benches.body_bias run` writes its staircase from the corner's replica base in `doc/line_replica.csv`. The flash bench `benches/flash.sp` runs through `python -m donor_lattice.benches.flash run` at the published 0.3 and 0.6 gate biases. Five hand checks run on the extracted cells with

```
make handcheck
```

which extracts the line and the body_bias cell with `signoff extract`. It compares the power-down figure with a sum of separate operating points at tt and 85 C and fails beyond 20%, compares the body line with the body_bias cell's transfer at the line's replica and isolated bases at tt and 27 C and fails beyond 3 mV, and runs the profile bench at tt, works out `mirror_pct` and `peak_offset` again from the currents that ngspice printed, failing beyond 0.001 points or on any difference, and compares the ratio at the published 0.3 bias with three separate operating points, failing beyond 0.1%. The last runs the photo bench at tt and 27 C and compares the shift at 0.3 with six separate operating points, failing beyond 0.1 points. The fifth runs the body_bias bench at tt and compares its offset, alpha, tie error, supply current and pull-down with separate operating points, each input on its own source, failing beyond 2 mV, 0.01, 0.5 mV, 10% and 25%. `python -m donor_lattice.benches.bodybias replica --netlist build/extracted/retina_line.spice` rewrites `doc/line_replica.csv`, the replica base and the body line of the line at every corner. After a `signoff run`, `python -m donor_lattice.benches.profile table` rewrites `doc/profile.csv` and `doc/profile_ratio.csv`, the profile figures and the ratio over the gate-bias grid at every corner, from that run's printed reports, `python -m donor_lattice.benches.photo compare` rewrites `doc/photo.csv` and `doc/decade_compare.csv`, the photo figures and the tool's decade shift against the bench's, and `python -m donor_lattice.benches.body_bias table` rewrites `doc/body_bias.csv`, the body_bias cell's transfer at every corner, and prints the statistics of its mismatch samples. `python -m donor_lattice.benches.body_bias load --netlist build/extracted/retina_line.spice` gives the capacitance of the line's body line that the bench takes as its load. `python -m donor_lattice.benches.photo dark --netlist build/extracted/retina_line.spice --corner tt_hot` runs the dark line at one corner, outside CI, prints the dark current of every column and takes the lit column's again from ngspice's printed table, failing beyond 0.001 nA.

## Repository layout

| folder | contents |
|---|---|
| `donor_lattice/` | the Python package with the design loaders, the netlist generators (`donor_lattice/generators/`), one module a bench with its post script and hand check (`donor_lattice/benches/`) and the sizing tool (`donor_lattice/sizing/`) |
| `layout/` | the Magic scripts that draw the cells |
| `design/` | the sizes of the pixel, the gate-bias window and the kit characterisation, all written by the sizing tool, and the sizes of the line's own devices (`line.toml`), which the sizing tool does not write |
| `benches/` | the ngspice benches that signoff runs (power-down, body bias of the line, body_bias cell, profile, photo and flash so far) |
| `signoff/` | the sign-off configuration, its limits and the pending list |
| `views/` | symbols, LEF and the Verilog-A model (later) |
| `doc/` | the pixel, line and body_bias descriptions (`pixel.rst`, `line.rst`, `body_bias.rst`), the bench notes (`benches.rst`), the sizing notes (`sizing.rst`) and the design review table (`design_review.rst`) |
| `tests/` | the tests, with `tests/cases/` for inputs the project writes and `tests/fixtures/` for files from elsewhere |

All build products go to `build/`, which is not committed.
