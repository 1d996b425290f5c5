# Cleat build

PYTHON ?= python3
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits 1 without a .xschem folder in HOME, so it runs with a home of its own
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

GALLERY := gallery_pmos_pair gallery_nmos_pair gallery_nmos_mirror gallery_pmos_mirror
GALLERY_NETLISTS := $(GALLERY:%=build/netlist/%.spice)
GALLERY_GDS := $(GALLERY:%=build/gds/%.gds)

.PHONY: all install netlists gallery check-rings signoff signoff-gallery test clean

all: gallery

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# Netlists from the schematics
build/netlist/%.spice: blocks/gallery/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

netlists: $(GALLERY_NETLISTS)

# Layouts from the recipes
gallery: $(GALLERY_NETLISTS)
	$(PYTHON) blocks/gallery/layout.py

check-rings: gallery
	@for cell in $(GALLERY); do $(PYTHON) -m cleat.checks.guard_rings build/gds/$$cell.gds $$cell || exit 1; done

signoff-gallery: gallery check-rings
	signoff run signoff/primitives.toml

signoff: install signoff-gallery

# Run each step with its wall time
test: install
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests || exit 1; \
	  echo "test: pytest took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-gallery || exit 1; \
	  echo "test: gallery build and sign-off took $$(( $$(date +%s) - start )) s"
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
