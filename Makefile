# ==============================================================================
# Makefile : lovthermgrid views, own tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS    := ltg_dcell ltg_ring ltg_ring7
RINGS    := ltg_ring ltg_ring7
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh
SIGNOFF  := signoff run signoff/lovtherm.toml

CHECK_LAYOUT = $(TCLSH) lib/check_layout_run.tcl $(MAGS)
LEAKAGE      = $(TCLSH) hand/leakage.tcl

MAGS := $(foreach c,$(CELLS),build/mag/$(c).mag)
GDSS := $(foreach c,$(CELLS),build/gds/$(c).gds)
LEFS := $(foreach c,$(CELLS),build/lef/$(c).lef)

.PHONY: all views layout lef update-lef update-views check-layout leakage leakage-table placement-search sweep area signoff test own-tests clean

all: views signoff

views: layout lef

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(GDSS)

# one Magic run writes the .mag, the GDS and the LEF
.SECONDEXPANSION:
build/gds/%.gds build/mag/%.mag build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.spice lib/tech.tcl lib/layout.tcl lib/schematic.tcl
	@mkdir -p build/mag build/gds build/lef build/log
	cd build/mag && $(MAGIC) ../../cells/$*/$*.tcl > ../log/$*.layout.log 2>&1 </dev/null \
	  || { tail -40 ../log/$*.layout.log; exit 1; }
	@grep -h '^$*:' build/log/$*.layout.log
	@test -s build/gds/$*.gds || { echo "no GDS written for $*"; tail -40 build/log/$*.layout.log; exit 1; }
	@test -s build/lef/$*.lef || { echo "no LEF written for $*"; exit 1; }

# The ring's tile is the same stage drawn by the same generator in its
# second form; it is signed off inside the rings, not alone.
build/gds/ltg_dcell_tile.gds build/mag/ltg_dcell_tile.mag: \
    cells/ltg_dcell/ltg_dcell_tile.tcl cells/ltg_dcell/ltg_dcell.tcl cells/ltg_dcell/ltg_dcell.spice \
    lib/tech.tcl lib/layout.tcl lib/schematic.tcl
	@mkdir -p build/mag build/gds build/lef build/log
	cd build/mag && $(MAGIC) ../../cells/ltg_dcell/ltg_dcell_tile.tcl > ../log/ltg_dcell_tile.layout.log 2>&1 </dev/null \
	  || { tail -40 ../log/ltg_dcell_tile.layout.log; exit 1; }
	@grep -h '^ltg_dcell_tile:' build/log/ltg_dcell_tile.layout.log
	@test -s build/gds/ltg_dcell_tile.gds || { echo "no GDS written for ltg_dcell_tile"; exit 1; }

# The rings tile the built stage, and their generator writes the schematic too.
$(foreach r,$(RINGS),build/gds/$(r).gds build/mag/$(r).mag build/lef/$(r).lef): \
    build/mag/ltg_dcell_tile.mag cells/ltg_ring/ltg_ring.tcl \
    lib/ring_plan.tcl lib/check_layout.tcl

lef: $(LEFS)

# The committed LEF is the view that sign-off compares with the one just
# built, so it is renewed only by this target.
update-lef: $(LEFS)
	for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

# The same for the LEF and the schematics that the ring generator writes.
update-views: update-lef
	for c in $(RINGS); do cp build/spice/$$c.spice cells/$$c/$$c.spice; done

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

# The finger check extracts each cell's GDS with signoff, and the pin check
# reads the LEF just built.
check-layout: $(MAGS) $(GDSS) $(LEFS)
	$(CHECK_LAYOUT)

# power-down and starved-node leakage of every schematic
leakage:
	$(LEAKAGE)

# off current of every drawn finger size at sf, ff and fs, both model sets
# (about 1.5 minutes)
leakage-table:
	$(TCLSH) hand/leakage_table.tcl

# least clean gap of a cell to kit standard cells on each side
CELL ?= ltg_dcell
placement-search: build/gds/$(CELL).gds
	$(TCLSH) lib/placement_search.tcl $(CELL)

sweep:
	$(TCLSH) benches/dcell_sweep.tcl

area:
	$(TCLSH) hand/area.tcl build/signoff/lovtherm/report.json

own-tests: views
	$(TCLSH) tests/run.tcl

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: views
	$(SIGNOFF); status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# Sign-off, the layout check and the leakage inventory first, so that the
# own tests' closing line is the last line. The checks are called by their
# commands, not by $(MAKE), so that make -n runs none of them.
test: views
	@$(SIGNOFF); signoff_status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- sign-off exit $$signoff_status"; \
	$(CHECK_LAYOUT); layout_status=$$?; \
	echo "---- layout check exit $$layout_status"; \
	$(LEAKAGE); leakage_status=$$?; \
	echo "---- leakage inventory exit $$leakage_status"; \
	$(TCLSH) tests/run.tcl; tests_status=$$?; \
	test $$signoff_status -eq 0 -a $$layout_status -eq 0 -a $$leakage_status -eq 0 \
	  -a $$tests_status -eq 0

clean:
	rm -rf build
