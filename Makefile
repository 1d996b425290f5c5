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

# Benches are top levels, and find the block symbols from the project's root
XSCHEM_BENCH := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 0; append XSCHEM_LIBRARY_PATH :[pwd]'

# The top cell is a subcircuit whose instances, like a bench's, find the block symbols from the root
XSCHEM_TOP := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]'

GALLERY_MOS := gallery_pmos_pair gallery_nmos_pair gallery_nmos_mirror gallery_pmos_mirror
GALLERY := $(GALLERY_MOS) gallery_cap_binary gallery_cap_pair
GALLERY_NETLISTS := $(GALLERY:%=build/netlist/%.spice)
GALLERY_GDS := $(GALLERY:%=build/gds/%.gds)

.PHONY: all install netlists gallery ota_fc mdac_array cdac_da boot_switch comparator benches check-rings check-rings-ota \
	check-rings-cdac check-rings-boot check-rings-comparator signoff signoff-gallery signoff-residue-amp signoff-boot-switch \
	signoff-full test clean

all: gallery ota_fc mdac_array cdac_da boot_switch comparator benches

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# Netlists from the schematics, the gallery's and each cell's blocks/CELL/CELL.sch
build/netlist/%.spice: blocks/gallery/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

.SECONDEXPANSION:
build/netlist/%.spice: blocks/$$*/$$*.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# The C-DAC schematic and symbol are written by a script, which holds the sizes
blocks/cdac_da/cdac_da.sch blocks/cdac_da/cdac_da.sym: blocks/cdac_da/schematic.py
	$(PYTHON) blocks/cdac_da/schematic.py

# The comparator's schematic and symbol are written by a script too
blocks/comparator/comparator.sch blocks/comparator/comparator.sym: blocks/comparator/schematic.py
	$(PYTHON) blocks/comparator/schematic.py

# The switch's schematic and symbol are written by a script too
blocks/boot_switch/boot_switch.sch blocks/boot_switch/boot_switch.sym: blocks/boot_switch/schematic.py
	$(PYTHON) blocks/boot_switch/schematic.py

# The switch cells of the top cell are written by scripts too
blocks/sampling_switch/sampling_switch.sch blocks/sampling_switch/sampling_switch.sym: blocks/sampling_switch/schematic.py \
	cleat/schematic.py
	$(PYTHON) blocks/sampling_switch/schematic.py

blocks/reference_switch/reference_switch.sch blocks/reference_switch/reference_switch.sym: \
	blocks/reference_switch/schematic.py cleat/schematic.py
	$(PYTHON) blocks/reference_switch/schematic.py

# The MDAC array's symbol is written by a script
blocks/mdac_array/mdac_array.sym: blocks/mdac_array/symbol.py cleat/schematic.py
	$(PYTHON) blocks/mdac_array/symbol.py

# The top cell's schematic is written by a script, and its instances find the cells' symbols from the root
TOP_VIEWS := blocks/mdac_array/mdac_array.sym blocks/mdac_array/mdac_array.sch blocks/ota_fc/ota_fc.sym \
	blocks/ota_fc/ota_fc.sch blocks/cdac_da/cdac_da.sym blocks/cdac_da/cdac_da.sch blocks/comparator/comparator.sym \
	blocks/comparator/comparator.sch blocks/boot_switch/boot_switch.sym blocks/boot_switch/boot_switch.sch \
	blocks/sampling_switch/sampling_switch.sym blocks/sampling_switch/sampling_switch.sch \
	blocks/reference_switch/reference_switch.sym blocks/reference_switch/reference_switch.sch

blocks/residue_amp/residue_amp.sch: blocks/residue_amp/schematic.py cleat/schematic.py $(TOP_VIEWS)
	$(PYTHON) blocks/residue_amp/schematic.py

build/netlist/residue_amp.spice: blocks/residue_amp/residue_amp.sch $(TOP_VIEWS)
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	$(XSCHEM_TOP) -o build/netlist -N residue_amp.spice $<
	@grep -q '^.subckt residue_amp ' $@ || { echo "xschem wrote no subcircuit residue_amp into $@"; exit 1; }

netlists: $(GALLERY_NETLISTS) build/netlist/ota_fc.spice build/netlist/mdac_array.spice build/netlist/cdac_da.spice \
	build/netlist/boot_switch.spice build/netlist/comparator.spice build/netlist/sampling_switch.spice \
	build/netlist/reference_switch.spice build/netlist/residue_amp.spice

# Bench decks from the bench schematics
BLOCK_VIEWS := $(wildcard blocks/*/*.sym blocks/*/*.sch) blocks/cdac_da/cdac_da.sym blocks/cdac_da/cdac_da.sch \
	blocks/boot_switch/boot_switch.sym blocks/boot_switch/boot_switch.sch blocks/comparator/comparator.sym \
	blocks/comparator/comparator.sch blocks/sampling_switch/sampling_switch.sym \
	blocks/reference_switch/reference_switch.sym

build/bench/%.spice: benches/%.sch $(BLOCK_VIEWS)
	@mkdir -p build/bench $(XSCHEM_HOME)/.xschem
	$(XSCHEM_BENCH) -o build/bench -N $*.spice $<
	@grep -q '^.control' $@ || { echo "xschem wrote no control section into $@"; exit 1; }

benches: build/bench/ota_ac.spice build/bench/cdac_weights.spice build/bench/cdac_codes.spice \
	build/bench/boot_switch_dc.spice build/bench/boot_switch_tran.spice build/bench/comp_offset.spice \
	build/bench/comp_noise.spice build/bench/comp_delay.spice build/bench/comp_current.spice build/bench/residue.spice \
	build/bench/switch_ron.spice

# The residue bench draws the SA logic from its own symbol
build/bench/residue.spice: benches/sa_logic.sym

# Layouts from the recipes
gallery: $(GALLERY_NETLISTS)
	$(PYTHON) blocks/gallery/layout.py

ota_fc: build/netlist/ota_fc.spice
	$(PYTHON) blocks/ota_fc/layout.py

mdac_array: build/netlist/mdac_array.spice
	$(PYTHON) blocks/mdac_array/layout.py

cdac_da: build/netlist/cdac_da.spice
	$(PYTHON) blocks/cdac_da/layout.py

boot_switch: build/netlist/boot_switch.spice
	$(PYTHON) blocks/boot_switch/layout.py

comparator: build/netlist/comparator.spice
	$(PYTHON) blocks/comparator/layout.py

check-rings: gallery
	@for cell in $(GALLERY_MOS); do $(PYTHON) -m cleat.checks.guard_rings build/gds/$$cell.gds $$cell || exit 1; done

check-rings-ota: ota_fc
	$(PYTHON) -m cleat.checks.guard_rings build/gds/ota_fc.gds ota_fc

check-rings-cdac: cdac_da
	$(PYTHON) -m cleat.checks.guard_rings build/gds/cdac_da.gds cdac_da

check-rings-boot: boot_switch
	$(PYTHON) -m cleat.checks.guard_rings build/gds/boot_switch.gds boot_switch

check-rings-comparator: comparator
	$(PYTHON) -m cleat.checks.guard_rings build/gds/comparator.gds comparator

signoff-gallery: gallery check-rings
	signoff run signoff/primitives.toml

TOP_NETLISTS := build/netlist/residue_amp.spice build/netlist/sampling_switch.spice \
	build/netlist/reference_switch.spice

signoff-residue-amp: ota_fc mdac_array cdac_da comparator benches $(TOP_NETLISTS) check-rings-ota check-rings-cdac \
	check-rings-comparator
	signoff run signoff/residue_amp_short.toml

signoff-boot-switch: boot_switch benches check-rings-boot
	signoff run signoff/boot_switch.toml

signoff: install signoff-gallery signoff-residue-amp signoff-boot-switch

# The full specification, which a release needs; it takes hours on two cores
signoff-full: install ota_fc mdac_array cdac_da comparator benches $(TOP_NETLISTS) check-rings-ota check-rings-cdac \
	check-rings-comparator
	signoff run signoff/residue_amp.toml

# Run each step with its wall time
test: install
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests || exit 1; \
	  echo "test: pytest took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-gallery || exit 1; \
	  echo "test: gallery build and sign-off took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-residue-amp || exit 1; \
	  echo "test: residue amplifier build and short-form sign-off took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff-boot-switch || exit 1; \
	  echo "test: constant-VGS switch build and sign-off took $$(( $$(date +%s) - start )) s"
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
