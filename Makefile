# -----------------------------------------------------------------------------
# Makefile : builds Portil layouts and netlists, runs tests
# -----------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/abbg.toml
ARRAYS  := portil_dacunit_mirror_16_1_2_4_8_16 portil_thickpunit_abba2
CELLS   := portil_nrep portil_prep portil_island portil_dac_mirror portil_input_pair
LEAVES  := $(wildcard portil/leaf/*.mag)
LIBRARY := portil/portil.tcl portil/pkgIndex.tcl $(LEAVES)

.PHONY: all layouts netlists test unit centroid signoff voltage pending clean

all: layouts netlists

# =============================================================================
# Layouts
# =============================================================================

layouts: build/mag/.built

build/mag/.built: designs/abbg/replicas.tcl designs/abbg/island.tcl designs/abbg/arrays.tcl $(LIBRARY)
	rm -rf build/mag
	mkdir -p build
	$(MAGIC) designs/abbg/replicas.tcl > build/replicas.log 2>&1 || { cat build/replicas.log; exit 1; }
	$(MAGIC) designs/abbg/island.tcl > build/island.log 2>&1 || { cat build/island.log; exit 1; }
	$(MAGIC) designs/abbg/arrays.tcl > build/arrays.log 2>&1 || { cat build/arrays.log; exit 1; }
	@for cell in $(CELLS) $(ARRAYS); do test -s build/mag/$$cell.mag || { echo "build: no layout of $$cell"; exit 1; }; done
	touch $@

# =============================================================================
# Netlists and GDS, extracted by signoff from the layouts just built
# =============================================================================

netlists: build/mag/.built
	signoff extract $(CONFIG) $(CELLS)

# =============================================================================
# Tests
# =============================================================================

test: all
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory centroid
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory voltage
	$(MAKE) --no-print-directory pending
	@echo "tests: $$(cat build/tests/summary)"

unit:
	rm -f build/tests/summary
	$(MAGIC) tests/all.tcl
	@test -s build/tests/summary || { echo "tests: no summary written"; exit 1; }

centroid: build/mag/.built
	tclsh checks/centroid.tcl $(ARRAYS:%=build/mag/%.mag)

signoff:
	signoff run $(CONFIG)

# device voltages of every op run that signoff made, samples included
OPRUNS = build/signoff/abbg/spec/op

voltage:
	@test -d $(OPRUNS) || { echo "voltage: no op runs in $(OPRUNS)"; exit 1; }
	@count=0; for run in $(OPRUNS)/*/; do \
	    tclsh checks/voltage.tcl --deck $$run/op.sp --netlist $$run/cells.spice $$run/op.raw > $$run/voltage.txt 2>&1 \
	        || { cat $$run/voltage.txt; echo "voltage: $$run failed"; exit 1; }; \
	    count=$$((count + 1)); \
	done; \
	test $$count -gt 0 || { echo "voltage: no op runs in $(OPRUNS)"; exit 1; }; \
	echo "voltage: $$count op runs checked, no device over its limits"

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
