OUT ?= .
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN := $(shell tclsh tools/cells.tcl drawn)

.PHONY: lib cells abut test sizing signoff check-env clean

lib: check-env cells abut

check-env:
	@test -n "$(PDK_ROOT)" || { echo "acorn: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "acorn: no sky130A kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# device cells are written afresh, so none is left over from an earlier sizing
cells:
	rm -f $(OUT)/mag/sky130_fd_pr__*.mag
	ACORN_OUT=$(OUT) ACORN_CELLS="$(DRAWN)" $(MAGIC) tools/build.tcl </dev/null

abut: cells
	tclsh tools/abut_cdl.tcl $(OUT) $(DRAWN)
	ACORN_OUT=$(OUT) ACORN_CELLS=abut_all $(MAGIC) tools/build.tcl </dev/null

test:
	tclsh tests/all.tcl

# network sizing sweep
SIZING_SOURCES = tools/sizing.tcl char/spice.tcl tcl/network.tcl tcl/rules.tcl $(wildcard tcl/gates/*.tcl)

sizing: check-env
	@points=$$(tclsh tools/sizing.tcl grid) && test -n "$$points" && \
	$(MAKE) --no-print-directory $$(for point in $$points; do echo build/sizing/$$point.row; done)
	tclsh tools/sizing.tcl table build/sizing

build/sizing/%.row: $(SIZING_SOURCES)
	@mkdir -p build/sizing
	tclsh tools/sizing.tcl $(subst _, ,$*) > $@.tmp
	mv $@.tmp $@

signoff:
	signoff run signoff/acorn.toml

clean:
	rm -rf build
