# donor-lattice

donor-lattice is a 16-pixel line of a silicon retina built from bipolar phototransistors on the sky130A kit. Each pixel reads its light through two groups of vertical PNP transistors. The isolated group gives the pixel's own photocurrent, amplified by the transistor gain. The smoothing group has its bases joined to the neighbouring pixels through wide n-channel links, so its emitter current is a spatially smoothed copy of the image. The gate bias of the links sets how far the smoothing reaches. A Python sizing tool picks the device sizes, and every size the netlist and the layout use is kept in `design/pixel.toml`.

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
| Python 3.11 | the generators and the tests, and later the sizing tool |

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending` with its reason.

## Netlists

The pixel netlist is generated with hdl21 and the sky130-hdl21 primitives, which run in their own environment `build/hdl21-venv`. A plain SPICE writer produces the same file when hdl21 cannot be imported. The build prints which of the two ran, either `netlist: hdl21` or `netlist: plain SPICE fallback` followed by the import error. CI installs hdl21 7.0.0 and sky130-hdl21 7.0.0 from PyPI, and its log shows `netlist: hdl21`.

```
make netlist
```

This writes `build/netlist/retina_pixel.spice`. The devices use the kit's subcircuits with widths and lengths in micrometres. Parallel devices are separate instances, so the netlist carries no multipliers and no finger counts.

## Pixel

The pixel's devices, ports and layout are described in `doc/pixel.rst`, and the findings of the design review with their fixes and covering tests are in `doc/design_review.rst`.

## Repository layout

| folder | contents |
|---|---|
| `donor_lattice/` | the Python package with the design loader and the netlist generators, and later the sizing tool |
| `layout/` | the Magic scripts that draw the cells |
| `design/` | the sizes of the pixel and the line |
| `benches/` | the simulation benches (later) |
| `signoff/` | the sign-off configuration, its limits and the pending list |
| `views/` | symbols, LEF and the Verilog-A model (later) |
| `doc/` | the pixel description (`pixel.rst`) and the design review table (`design_review.rst`) |
| `tests/` | the tests, with `tests/cases/` for inputs the project writes and `tests/fixtures/` for files from elsewhere |

All build products go to `build/`, which is not committed.
