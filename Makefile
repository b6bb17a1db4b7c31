# ======================================================================
# Makefile  Build, test and sign-off of russet-lna
# ======================================================================

# every project command runs in a virtual environment of the checkout's own
BASE_PYTHON ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
XSCHEM      ?= xschem
XSCHEMRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# cells at the LNA's design point, each with an xschem schematic
CELLS    := cascode_pair guard_ring bias_mirror mim_array rppd_resistor \
            spiral_ls spiral_la spiral_ln transformer_t1
# second sizes, each with the netlist that the library writes beside its GDS
SECONDS  := cascode_pair_mixer guard_ring_switch bias_mirror_mixer mim_array_switch \
            rppd_resistor_switch spiral_3n transformer_balun
# least sizes, each with the netlist that the library writes beside its GDS
LEASTS   := cascode_pair_least guard_ring_least bias_mirror_least mim_array_least \
            rppd_resistor_least spiral_least transformer_least
GDS      := $(CELLS:%=build/gds/%.gds) $(SECONDS:%=build/gds/%.gds) $(LEASTS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SOURCES  := $(wildcard russet/*.py russet/*/*.py) russet/models/fit.json designs/primitives.toml designs/lna.toml
MODELS   := build/models/inductors.lib

.PHONY: all setup gds netlists models test pytest signoff clean

all: setup gds netlists models

# ----------------------------------------------------------------------
# Set-up on a fresh machine: installs only what is missing
# ----------------------------------------------------------------------

setup: build/setup.done

# A distribution's python3 refuses pip into itself, so the project gets a venv in build/.
# Debian ships the venv module apart, as python3-venv.
$(VENV)/ready: pyproject.toml
	@mkdir -p build
	@test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV) 2> /dev/null || { rm -rf $(VENV); \
	    apt-get update -qq && apt-get install -y -qq python3-venv && $(BASE_PYTHON) -m venv $(VENV); }
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

build/setup.done: $(VENV)/ready
	@command -v pdftotext > /dev/null || { apt-get update -qq && apt-get install -y -qq poppler-utils; }
	@touch $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

gds: $(GDS)

# the netlist is written beside the GDS
build/gds/%.gds: $(SOURCES) | $(VENV)/ready
	$(PYTHON) -m russet.layout.build $* --parameters designs/primitives.toml --output build/gds

# ----------------------------------------------------------------------
# Spiral and transformer model
# ----------------------------------------------------------------------

models: $(MODELS)

$(MODELS): $(SOURCES) | $(VENV)/ready
	$(PYTHON) -m russet.models.spiral $@

# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, so it gets a home of its own in build/
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/home/.xschem
	cd build/xschem && HOME=$(CURDIR)/build/xschem/home $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1' --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$< > $*.xschem.txt 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.xschem.txt; exit 1; }

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

# both halves run, and either failing fails the target
test: all
	@status=0; \
	start=$$(date +%s); $(MAKE) --no-print-directory pytest || status=1; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(MAKE) --no-print-directory signoff || status=1; \
	echo "signoff took $$(( $$(date +%s) - start )) s"; \
	exit $$status

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lna.toml

clean:
	rm -rf build
