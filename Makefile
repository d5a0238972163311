PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
VENV := build/venv
HDL21_VENV := build/hdl21-venv
TOOLPY := $(VENV)/bin/python
HDL21PY := $(HDL21_VENV)/bin/python
DESIGN ?= design/pixel.toml
LINE ?= design/line.toml

.PHONY: all venv netlist layout test handcheck signoff characterise window clean distclean

all: netlist layout

# virtual environments

venv: $(VENV)/.stamp $(HDL21_VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

# the netlist cleanup in donor_lattice/generators/pixel.py reads what this
# netlister writes, so keep both packages at the version it was checked with
$(HDL21_VENV)/.stamp:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# views

netlist: $(HDL21_VENV)/.stamp
	PYTHONPATH=$(CURDIR) $(HDL21PY) -m donor_lattice.generators build/netlist --design $(DESIGN) --line $(LINE)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(VENV)/.stamp
	mkdir -p build/layout
	rm -f build/layout/retina_pixel.gds build/layout/retina_line.gds
	$(TOOLPY) -m donor_lattice.design tcl $(DESIGN) build/layout/pixel_params.tcl
	$(TOOLPY) -m donor_lattice.line tcl $(LINE) build/layout/line_params.tcl
	$(MAGIC) layout/retina_pixel.tcl > build/layout/retina_pixel.out 2>&1 < /dev/null || (tail -30 build/layout/retina_pixel.out; exit 1)
	@test -f build/layout/retina_pixel.gds || (echo "layout: build/layout/retina_pixel.gds was not written"; tail -30 build/layout/retina_pixel.out; exit 1)
	$(MAGIC) layout/retina_line.tcl > build/layout/retina_line.out 2>&1 < /dev/null || (tail -30 build/layout/retina_line.out; exit 1)
	@test -f build/layout/retina_line.gds || (echo "layout: build/layout/retina_line.gds was not written"; tail -30 build/layout/retina_line.out; exit 1)
	@grep "^layout: retina_line is" build/layout/retina_line.out

# sizing

characterise: $(VENV)/.stamp
	$(TOOLPY) -m donor_lattice.sizing characterise --workers 4

window: $(VENV)/.stamp
	$(TOOLPY) -m donor_lattice.sizing solve --workers 7
	$(TOOLPY) -m donor_lattice.sizing study --workers 7

# checks

test: $(VENV)/.stamp $(HDL21_VENV)/.stamp
	$(TOOLPY) -m pytest -q tests

handcheck: all
	signoff extract signoff/retina_line.toml retina_line
	$(TOOLPY) -m donor_lattice.powerdown check --netlist build/extracted/retina_line.spice --corner tt_hot
	$(TOOLPY) -m donor_lattice.bodybias check --netlist build/extracted/retina_line.spice --corner tt

signoff: all
	signoff run signoff/retina_line.toml

clean:
	rm -rf build/netlist build/layout build/signoff .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +

distclean: clean
	rm -rf build
