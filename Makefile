# acorn-slice: NCL threshold gates for sky130A
OUT ?= .
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN := $(shell tclsh tools/cells.tcl drawn)

.PHONY: lib cells abut test signoff check-env clean

lib: check-env cells abut

check-env:
	@test -n "$(PDK_ROOT)" || { echo "acorn: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "acorn: no sky130A kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# each drawn cell: layout, LEF and extracted SPICE; device cells are
# written afresh, so none is left over from an earlier sizing
cells:
	rm -f $(OUT)/mag/sky130_fd_pr__*.mag
	ACORN_OUT=$(OUT) ACORN_CELLS="$(DRAWN)" $(MAGIC) tools/build.tcl </dev/null

abut: cells
	tclsh tools/abut_cdl.tcl $(OUT) $(DRAWN)
	ACORN_OUT=$(OUT) ACORN_CELLS=abut_all $(MAGIC) tools/build.tcl </dev/null

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/acorn.toml

clean:
	rm -rf build
