OUT ?= .
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
DRAWN := $(shell tclsh tools/cells.tcl drawn)
JOBS ?= $(shell nproc)

LIB_tt = acorn_tt_025C_1v80
LIB_ss = acorn_ss_100C_1v60
CORNERS ?= tt ss
EXTRACTED = $(OUT)/build/extracted
CHAR = $(OUT)/build/char
CHAR_SOURCES = $(wildcard char/*.tcl) tcl/network.tcl tcl/rules.tcl $(wildcard tcl/gates/*.tcl)

.PHONY: lib cells abut slices pins liberty corners verilog benches sim test sizing study comparison signoff check-env clean
.SECONDARY:

# the typical Liberty with the other views
lib: check-env cells abut slices
	$(MAKE) --no-print-directory -j$(JOBS) liberty CORNERS=tt OUT=$(OUT)
	$(MAKE) --no-print-directory verilog OUT=$(OUT)

corners: check-env
	$(MAKE) --no-print-directory -j$(JOBS) liberty CORNERS="$(CORNERS)" OUT=$(OUT)
	$(MAKE) --no-print-directory verilog OUT=$(OUT)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "acorn: PDK_ROOT is not set"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "acorn: no sky130A kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }

# Magic runs under tools/watched.sh, which ends it when make is stopped. The
# build removes a device cell only after it has written the cells, and only
# when no layout uses it any more.
BUILD = tools/watched.sh $$PPID env ACORN_OUT=$(OUT)

cells:
	$(BUILD) ACORN_CELLS="$(DRAWN)" $(MAGIC) tools/build.tcl </dev/null

abut: cells
	tclsh tools/abut_cdl.tcl $(OUT) $(DRAWN)
	$(BUILD) ACORN_CELLS=abut_all $(MAGIC) tools/build.tcl </dev/null

# The 4-bit adder macro and the single bit tiled from the leaf cells, with
# their schematics. fa1 is built for its own bench, which a fault in the bit
# replays in place of an adder quarter.
slices:
	tclsh tools/slice_cdl.tcl $(OUT) fa 4
	tclsh tools/slice_cdl.tcl $(OUT) fa 1
	$(BUILD) ACORN_CELLS="fa4 fa1" $(MAGIC) tools/build.tcl </dev/null

# characterisation: one job for each cell and corner on the netlist that
# signoff extracts
$(foreach corner,$(CORNERS),$(if $(LIB_$(corner)),,$(error acorn: unknown corner '$(corner)' (corners: tt, ss))))

liberty: $(foreach corner,$(CORNERS),$(OUT)/lib/$(LIB_$(corner)).lib)

$(EXTRACTED)/%.spice: $(OUT)/mag/%.mag
	signoff extract signoff/acorn.toml -D views=$(OUT) --to $(EXTRACTED) --out $(OUT)/build/work/extract-$* $* >/dev/null

$(CHAR)/tt/%.result: $(EXTRACTED)/%.spice $(CHAR_SOURCES)
	@mkdir -p $(dir $@)
	tclsh char/characterise.tcl $* tt $< $(OUT)/lef/$*.lef $@

$(CHAR)/ss/%.result: $(EXTRACTED)/%.spice $(CHAR_SOURCES)
	@mkdir -p $(dir $@)
	tclsh char/characterise.tcl $* ss $< $(OUT)/lef/$*.lef $@

$(OUT)/lib/$(LIB_tt).lib: $(DRAWN:%=$(CHAR)/tt/%.result)
	tclsh char/liberty.tcl tt $@ $^

$(OUT)/lib/$(LIB_ss).lib: $(DRAWN:%=$(CHAR)/ss/%.result)
	tclsh char/liberty.tcl ss $@ $^

# A corner not built under OUT is read from the committed lib/: each specify
# delay takes its minimum and typical from tt and its maximum from ss.
verilog:
	tclsh tools/verilog.tcl $(OUT)/verilog $(foreach corner,tt ss,$(firstword $(wildcard $(OUT)/lib/$(LIB_$(corner)).lib) lib/$(LIB_$(corner)).lib))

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

# Bench decks: hold steps from Zb's capacitance at both corners in the
# extracted netlists. CI writes them under build/views and holds the
# committed decks equal.
benches: $(DRAWN:%=$(EXTRACTED)/%.spice)
	@mkdir -p $(OUT)/benches $(OUT)/build/benches
	tclsh benches/zb.tcl capacitance tt $^ > $(OUT)/build/benches/flips.tmp
	tclsh benches/zb.tcl capacitance ss $^ >> $(OUT)/build/benches/flips.tmp
	mv $(OUT)/build/benches/flips.tmp $(OUT)/build/benches/flips.txt
	tclsh benches/wavefront.tcl write $(OUT)/benches/wavefront.sp $(OUT)/build/benches/flips.txt $(DRAWN)
	tclsh benches/wavefront.tcl write $(OUT)/benches/wavefront_th23.sp $(OUT)/build/benches/flips.txt th23_1
	tclsh benches/hold_margin.tcl write $(OUT)/benches/hold_margin.sp $(DRAWN)
	tclsh benches/null_wait.tcl write $(OUT)/benches/null_wait.sp $(DRAWN)
	tclsh benches/adder.tcl write $(OUT)/benches $(foreach corner,tt ss,$(firstword $(wildcard $(OUT)/lib/$(LIB_$(corner)).lib) lib/$(LIB_$(corner)).lib))
	tclsh benches/fa1.tcl write $(OUT)/benches/fa1.sp $(foreach corner,tt ss,$(firstword $(wildcard $(OUT)/lib/$(LIB_$(corner)).lib) lib/$(LIB_$(corner)).lib))

# Benches at one corner on the extracted netlists of build/views, which the
# configuration reads. Those views come from make lib, make corners and make
# benches with OUT=build/views, not from the set-up's make lib.
SIM_BENCHES = wavefront noise null_wait adder_chain adder_ci0_a0 adder_ci0_a1 adder_ci1_a0 adder_ci1_a1 fa1
SIM_VIEWS = $(foreach cell,$(DRAWN) fa4 fa1,build/views/mag/$(cell).mag build/views/lef/$(cell).lef) \
	$(foreach corner,tt ss,build/views/lib/$(LIB_$(corner)).lib) $(DRAWN:%=build/views/verilog/%.v)

sim:
	@test -n "$(CORNER)" || { echo "acorn: make sim needs CORNER=tt or CORNER=ss"; exit 1; }
	@case "$(CORNER)" in tt|ss) ;; *) echo "acorn: unknown corner '$(CORNER)' for make sim (corners: tt, ss)"; exit 1;; esac
	@for path in $(SIM_VIEWS); do test -f $$path || { echo "acorn: make sim needs $$path; run make lib OUT=build/views, make corners OUT=build/views and make benches OUT=build/views first"; exit 1; }; done
	for bench in $(SIM_BENCHES); do signoff sim signoff/acorn.toml $$bench --corner $(CORNER) || exit 1; done

# sizing study on the extracted netlists: every variant of a cell at one
# corner in one deck, folders named CELL-CORNER
STUDY = $(OUT)/build/study
STUDY_RUNS = $(foreach cell,$(DRAWN),$(foreach corner,tt ss,$(STUDY)/$(cell)-$(corner)/rows))

$(STUDY)/%/rows: tools/study.tcl tools/comparison.tcl $(DRAWN:%=$(EXTRACTED)/%.spice)
	tclsh tools/study.tcl run $(dir $@) $(word 1,$(subst -, ,$*)) $(EXTRACTED)/$(word 1,$(subst -, ,$*)).spice $(word 2,$(subst -, ,$*))

study: check-env
	$(MAKE) --no-print-directory -j$(JOBS) $(STUDY_RUNS) OUT=$(OUT)
	tclsh tools/study.tcl table $(STUDY_RUNS)

# Each drawn cell against the kit cell a user would otherwise pick, both as
# signoff extracts them, one run folder for each pair and corner. The page
# names the command and the tree.
COMPARISON = $(OUT)/build/comparison
COMPARED = th23_1:sky130_fd_sc_hd__maj3_1 th12_1:sky130_fd_sc_hd__or2_1 \
	th13_1:sky130_fd_sc_hd__or3_1 th33_1:sky130_fd_sc_hd__and3_1
COMPARISON_RUNS = $(foreach pair,$(COMPARED),$(foreach corner,tt ss,$(COMPARISON)/$(firstword $(subst :, ,$(pair)))-$(corner)/result))

$(EXTRACTED)/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/acorn.toml -D views=$(OUT) --to $(EXTRACTED) --out $(OUT)/build/work/extract-sky130_fd_sc_hd__$* sky130_fd_sc_hd__$* >/dev/null

# Drawn cell, kit cell and corner. The project's Liberty is read but not a
# prerequisite, so a comparison never starts the characterisation.
define COMPARISON_RUN
$(COMPARISON)/$(1)-$(3)/result: tools/comparison.tcl $(EXTRACTED)/$(1).spice $(EXTRACTED)/$(2).spice $(OUT)/lef/$(1).lef
	@mkdir -p $$(dir $$@)
	tclsh tools/comparison.tcl run $$(dir $$@) $(3) $(1) $(EXTRACTED)/$(1).spice $(2) $(EXTRACTED)/$(2).spice $(OUT)/lef/$(1).lef $(firstword $(wildcard $(OUT)/lib/$(LIB_$(3)).lib) lib/$(LIB_$(3)).lib)
	cp $$(dir $$@)$(3).result $$@
endef
$(foreach pair,$(COMPARED),$(foreach corner,tt ss,$(eval $(call COMPARISON_RUN,$(firstword $(subst :, ,$(pair))),$(lastword $(subst :, ,$(pair))),$(corner)))))

comparison: check-env
	tclsh tools/comparison.tcl pairs $(COMPARED)
	$(MAKE) --no-print-directory -j2 $(COMPARISON_RUNS) OUT=$(OUT)
	tclsh tools/comparison.tcl doc doc/comparison.rst "make comparison OUT=$(OUT)" $(COMPARISON_RUNS)

# pin access by the project's reader and by OpenROAD on the same LEF files
pins:
	tclsh tools/pin_access.tcl $(OUT)
	ACORN_LEF=$(OUT)/lef ACORN_REPORT=$(OUT)/build/pin_openroad/report.txt openroad -exit -no_init tools/pin_access_openroad.tcl

signoff:
	signoff run signoff/acorn.toml

clean:
	rm -rf build
