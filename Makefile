PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
VENV := build/venv
HDL21_VENV := build/hdl21-venv
HDL21_STATE := $(HDL21_VENV)/state.txt
TOOLPY := $(VENV)/bin/python
HDL21PY := $(HDL21_VENV)/bin/python
DESIGN ?= design/pixel.toml
LINE ?= design/line.toml
BODY_BIAS ?= design/body_bias.toml
NETLIST_DIR ?= build/netlist

# hdl21 7.0.0 installs on Python 3.7 to 3.12 and the generators need 3.11 (tomllib), so the
# hdl21 environment takes the first of these that is 3.11 or 3.12. HDL21_PYTHON picks one outright
HDL21_CANDIDATES := $(or $(HDL21_PYTHON),$(PYTHON) python3.12 python3.11)

.PHONY: all venv netlist layout test handcheck signoff characterise window compensation clean distclean

all: netlist layout

# virtual environments

venv: $(VENV)/.stamp $(HDL21_STATE)

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --editable '.[test]'
	touch $@

# the netlist cleanup in donor_lattice/generators/pixel.py reads what this
# netlister writes, so keep both packages at the version it was checked with.
# A failed install leaves only the state file, with pip's last error line, and make netlist
# then runs the plain SPICE writer. Remove build/hdl21-venv to try again
$(HDL21_STATE):
	@rm -rf $(HDL21_VENV)
	@mkdir -p $(dir $(HDL21_VENV))
	@interpreter=; \
	for candidate in $(HDL21_CANDIDATES); do \
	    if $$candidate -c 'import sys; sys.exit(sys.version_info[:2] not in ((3, 11), (3, 12)))' 2> /dev/null; then \
	        interpreter=$$candidate; \
	        break; \
	    fi; \
	done; \
	if [ -z "$$interpreter" ]; then \
	    state="failed: no Python 3.11 or 3.12 among $(HDL21_CANDIDATES)"; \
	else \
	    echo "hdl21: installing hdl21 7.0.0 with $$interpreter"; \
	    if $$interpreter -m venv $(HDL21_VENV) > $(HDL21_VENV).out 2>&1 \
	            && $(HDL21PY) -m pip install --quiet hdl21==7.0.0 sky130-hdl21==7.0.0 >> $(HDL21_VENV).out 2>&1; then \
	        state="installed with $$interpreter, $$($(HDL21PY) -V)"; \
	    else \
	        reason=$$(grep '^ERROR' $(HDL21_VENV).out | tail -n 1); \
	        [ -n "$$reason" ] || reason=$$(grep . $(HDL21_VENV).out | tail -n 1); \
	        state="failed: $$interpreter: $$reason"; \
	        rm -rf $(HDL21_VENV); \
	    fi; \
	fi; \
	mkdir -p $(HDL21_VENV); \
	echo "$$state" > $@; \
	echo "hdl21: $$state"

# views

netlist: $(VENV)/.stamp $(HDL21_STATE)
	@state=$$(cat $(HDL21_STATE)); \
	case "$$state" in \
	installed*) \
	    PYTHONPATH=$(CURDIR) $(HDL21PY) -m donor_lattice.generators $(NETLIST_DIR) --design $(DESIGN) --line $(LINE) --body-bias $(BODY_BIAS) ;; \
	failed:*) \
	    $(TOOLPY) -m donor_lattice.generators $(NETLIST_DIR) --design $(DESIGN) --line $(LINE) --body-bias $(BODY_BIAS) \
	        --plain "hdl21 not installed, $${state#failed: }" ;; \
	*) \
	    echo "netlist: $(HDL21_STATE) holds neither an install nor a failure, remove $(HDL21_VENV)" >&2; \
	    exit 1 ;; \
	esac

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(VENV)/.stamp
	mkdir -p build/layout
	rm -f build/layout/retina_pixel.gds build/layout/retina_pixel_end.gds build/layout/retina_line.gds build/layout/body_bias.gds
	$(TOOLPY) -m donor_lattice.design tcl $(DESIGN) build/layout/pixel_params.tcl
	$(TOOLPY) -m donor_lattice.line tcl $(LINE) build/layout/line_params.tcl
	$(TOOLPY) -m donor_lattice.body_bias plan $(BODY_BIAS) build/layout/body_bias_plan.tcl
	@for cell in retina_pixel retina_pixel_end body_bias retina_line; do \
	    echo "$(MAGIC) layout/$$cell.tcl"; \
	    $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.out 2>&1 < /dev/null || { tail -30 build/layout/$$cell.out; exit 1; }; \
	    test -f build/layout/$$cell.gds || { echo "layout: build/layout/$$cell.gds was not written"; tail -30 build/layout/$$cell.out; exit 1; }; \
	done
	@grep "^layout: retina_line is" build/layout/retina_line.out
	@grep "^layout: body_bias is" build/layout/body_bias.out

# sizing

characterise: $(VENV)/.stamp
	$(TOOLPY) -m donor_lattice.sizing characterise --workers 4

# solve writes design/window.csv for the uncompensated line, and publish writes it
# again through the body_bias cell's transfer, so publish must stay last
window: $(VENV)/.stamp
	$(TOOLPY) -m donor_lattice.sizing solve --workers 7
	$(TOOLPY) -m donor_lattice.sizing study --workers 7
	$(TOOLPY) -m donor_lattice.sizing floor
	$(TOOLPY) -m donor_lattice.sizing publish --workers 4

compensation: $(VENV)/.stamp
	$(TOOLPY) -m donor_lattice.sizing compensation --workers 7

# checks

test: $(VENV)/.stamp $(HDL21_STATE)
	$(TOOLPY) -m pytest -q tests

handcheck: all
	signoff extract signoff/retina_line.toml retina_line body_bias
	$(TOOLPY) -m donor_lattice.benches.powerdown check --netlist build/extracted/retina_line.spice --corner tt_hot
	$(TOOLPY) -m donor_lattice.benches.bodybias check --netlist build/extracted/retina_line.spice --corner tt
	$(TOOLPY) -m donor_lattice.benches.profile check --netlist build/extracted/retina_line.spice --corner tt
	$(TOOLPY) -m donor_lattice.benches.photo check --netlist build/extracted/retina_line.spice --corner tt
	$(TOOLPY) -m donor_lattice.benches.body_bias check --netlist build/extracted/body_bias.spice --corner tt

signoff: all
	signoff run signoff/retina_line.toml

clean:
	rm -rf build/netlist build/layout build/signoff .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +

distclean: clean
	rm -rf build
