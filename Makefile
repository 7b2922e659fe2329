# ------------------------------------------------------------------
# Makefile   kiln_opamp views, tests and sign-off
# ------------------------------------------------------------------

SPEC     ?= specs/reference.tcl
LIMITS   := signoff/opamp.limits.toml
OUT      := build/opamp
TABLES   := build/tables
JOBS     ?= $(shell getconf _NPROCESSORS_ONLN)
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KILNSIZE := tclsh bin/kilnsize

CORNERS  := $(shell awk '/^\[\[corner\]\]/ {c = 1} c && /^name/ {gsub(/"/, "", $$3); print $$3; c = 0}' $(LIMITS))
TABLE_FILES := $(CORNERS:%=$(TABLES)/%.csv)
LIB      := $(wildcard lib/kilnsize/*.tcl)
LAYOUT   := $(wildcard layout/*.tcl)
VIEW_LIB := $(addprefix lib/kilnsize/,topology.tcl spec.tcl netlist.tcl)
SUITES   := $(sort $(wildcard tests/*.test))

export OMP_NUM_THREADS = 1

.PHONY: all tables sizes netlist layout redraw views check test suites signoff pending clean
.DELETE_ON_ERROR:

all: netlist layout

# ==================================================================
# Tables and sizes
# ==================================================================

tables:
	$(MAKE) -j $(JOBS) $(TABLE_FILES)

$(TABLES)/%.csv: lib/kilnsize/tables.tcl $(LIMITS)
	$(KILNSIZE) tables -spec $(SPEC) -out $(TABLES) -corner $*

sizes: $(OUT)/sizes.tcl

$(OUT)/sizes.tcl: $(TABLE_FILES) $(LIB) $(SPEC) $(LIMITS)
	$(KILNSIZE) size -spec $(SPEC) -out $(OUT) -tables $(TABLES) -views ""

# ==================================================================
# Views from the sizes alone
# ==================================================================

DRAW = KILN_SIZES=$(OUT)/sizes.tcl KILN_OUT=$(OUT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/kiln_opamp.tcl < /dev/null > $(OUT)/magic.log 2>&1 || \
	    { tail -30 $(OUT)/magic.log; exit 1; }

netlist: $(OUT)/kiln_opamp.spice

$(OUT)/kiln_opamp.spice: $(OUT)/sizes.tcl $(VIEW_LIB)
	$(KILNSIZE) netlist -sizes $< -out $@

layout: $(OUT)/kiln_opamp.gds

$(OUT)/kiln_opamp.gds: $(OUT)/sizes.tcl $(LAYOUT) $(VIEW_LIB)
	$(DRAW)

# Both views again from the sizes.tcl in place, damaged or not. The target
# has no prerequisites, so no file time can start kilnsize size.
redraw:
	$(KILNSIZE) netlist -sizes $(OUT)/sizes.tcl -out $(OUT)/kiln_opamp.spice
	$(DRAW)

# The committed views are renewed with `make views` after a change, so that
# signoff's rebuilt check compares them with what CI builds.
views: netlist
	cp $(OUT)/sizes.tcl views/kiln_opamp.sizes.tcl
	cp $(OUT)/kiln_opamp.spice views/kiln_opamp.spice

# ==================================================================
# Checks
# ==================================================================

check: $(OUT)/sizes.tcl
	$(KILNSIZE) check -spec $(SPEC) -tables $(TABLES) -sizes $<

suites: $(TABLE_FILES) $(OUT)/kiln_opamp.gds
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/opamp.toml -j $(JOBS)

pending:
	@echo "== signoff/pending"; cat signoff/pending

# Each step is timed, and the pending list is printed whatever the verdict.
test:
	@set -e; for goal in tables sizes netlist check layout suites; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$goal; \
	    echo "== time: $$goal $$(($$(date +%s) - start)) s"; \
	done
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory signoff || status=$$?; \
	echo "== time: signoff $$(($$(date +%s) - start)) s"; \
	$(MAKE) --no-print-directory pending; \
	cat build/tests/summary.txt; \
	exit $$status

clean:
	rm -rf build
