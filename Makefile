CONFIG := signoff/revdtc.toml
B ?=
C ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LEAVES := revdtc_bias revdtc_pre revdtc_vdtc revdtc_cp revdtc_pass
CELLS := $(LEAVES) revdtc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := $(CELLS:%=build/layout/%.gds)
LEF := build/layout/revdtc.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
MERGED := $(CELLS:%=build/extracted/%.merged.spice)
# error bench samples of `make mc`: the typical record, and the one at VREF 1.0 V, ss_cold
MC_SAMPLES ?= 200
MC_LOW_SAMPLES ?= 100

# cores for `make mc` (empty: signoff's own choice)
MC_JOBS ?=

# `make layout` and `make extract` (and `make test`, which runs both) remake
# every cell whatever the timestamps: a planted fault runs them in a copy of
# the project and its build folder, whose times need not be the patch's order
ifneq ($(filter layout extract test,$(MAKECMDGOALS)),)
REMAKE_LAYOUT := FORCE
endif
ifneq ($(filter extract test,$(MAKECMDGOALS)),)
REMAKE_EXTRACT := FORCE
endif

.PHONY: sim test test-measure test-model model model-params layout extract layout-png signoff bench plots datasheet-plots crossings mc error-sweep FORCE
.DELETE_ON_ERROR:

# function bench at typical
sim: $(MERGED)
	signoff sim $(CONFIG) function --corner tt

test: test-measure test-model model layout extract signoff

test-measure:
	tclsh tests/measure.test.tcl
	tclsh tests/merge_fingers.test.tcl
	tclsh tests/datasheet_plots.test.tcl
	tclsh tests/model_bench.test.tcl

# the real-number model's own tests: the loop against the closed form, with each of
# K_PRE, K_VDTC, I_CP, fs and Cc doubled in turn to show that the test catches it
test-model:
	tclsh tests/model/run.tcl -doubled

# the model alone for the chip team, in Icarus: start-up, both load steps and a VREF
# change on model/params/tt.txt, each figure beside its limit
model:
	tclsh model/run_chip.tcl

# the model's parameter file at tt for the chip team, from the model bench's
# block decks (generated; commit it with the run it names in its header)
model-params: $(MERGED)
	signoff sim $(CONFIG) model_params --corner tt --out build/model_params
	mkdir -p model/params
	cp build/model_params/spec/model_params/tt/params_vref1.2.txt model/params/tt.txt

# DRAWN CELLS
# The five leaves from their scripts, then the top cell from their GDS, with
# its LEF, into build/layout; each remade when its script or a leaf changes.
layout: $(GDS) $(LEF)

# one cell's script in Magic, its log in build/layout/CELL.log
magic_cell = mkdir -p build/layout; rm -f build/layout/$(1).gds; \
	$(MAGIC) layout/$(1).tcl < /dev/null > build/layout/$(1).log 2>&1 \
	    || { cat build/layout/$(1).log; echo "layout: $(1) failed" >&2; exit 1; }; \
	test -s build/layout/$(1).gds || { echo "layout: no build/layout/$(1).gds" >&2; exit 1; }; \
	tail -n 1 build/layout/$(1).log

$(LEAVES:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl $(REMAKE_LAYOUT)
	@$(call magic_cell,$*)

build/layout/revdtc.gds $(LEF) &: layout/revdtc.tcl $(LEAVES:%=build/layout/%.gds) $(REMAKE_LAYOUT)
	@rm -f $(LEF); $(call magic_cell,revdtc)
	@test -s $(LEF) || { echo "layout: no $(LEF)" >&2; exit 1; }

# The netlists that the sign-off simulates for the drawn cells: Magic's
# extraction (signoff extract, matched to the schematic; the empty variable
# asks for Magic's netlist, not the merged one) of every leaf and of the whole
# regulator, with the parallel fingers of each device merged into one instance.
extract: $(MERGED)

# One call for all six: any change of a source remakes the top cell's, which
# is most of the time (4.2 of 5.7 s).
$(EXTRACTED) &: $(GDS) $(CELLS:%=circuits/%.spice) signoff/top.toml $(REMAKE_EXTRACT)
	@rm -rf $(EXTRACTED) build/extracted/log
	signoff extract -D extracted= --out build/extracted/log signoff/top.toml $(CELLS)

$(MERGED): build/extracted/%.merged.spice: build/extracted/%.spice tools/merge_fingers.tcl
	tclsh tools/merge_fingers.tcl $< $@

# layout pictures for the documents (needs the klayout module)
layout-png: $(GDS)
	@for cell in $(CELLS); do \
	    $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

signoff: $(MERGED) $(LEF)
	tclsh tools/signoff_all.tcl

# one bench at one corner: make bench B=step C=ss_hot
bench: $(if $(B),$(MERGED))
	@test -n "$(B)" || { echo "make bench: name a bench, e.g. make bench B=step C=tt" >&2; exit 2; }
	tclsh tools/bench.tcl $(CONFIG) $(B) $(C)

# datasheet plots (needs gnuplot)
plots: $(MERGED)
	tclsh tools/plots.tcl

# the datasheet's plots from their runs: the step at the worst corner of the
# undershoot row, the load curve at tt, the mismatch record of `make mc`
# (build/mc) and the model's loop gain at tt (needs gnuplot)
datasheet-plots: $(MERGED)
	signoff sim $(CONFIG) step --corner ff_hot --out build/datasheet/step
	signoff sim $(CONFIG) loadcurve --corner tt --out build/datasheet/loadcurve
	signoff sim $(CONFIG) model --corner tt --out build/datasheet/model
	tclsh tools/datasheet_plots.tcl step_worst build/datasheet/step loadreg build/datasheet/loadcurve \
	    error_mc build/mc model_loop build/datasheet/model/spec/model/tt

# block benches at the crossings of the ranges, on the schematics
# (tools/crossings.toml lists no layout), outside CI (about 8 minutes on
# 3 cores); writes build/crossings/table.md
crossings:
	tclsh tools/crossings.tcl

# error bench at VREF 1.0 V, 0.1, 1 and 20 mA, 20 mismatch samples a point at
# every corner, outside CI and at low priority; the table in build/sweep/mc.md
error-sweep: $(MERGED)
	nice -n 10 signoff sim $(CONFIG) error --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20 \
	    --at vref=1.0 --at iload0_ma=0.1,1,20 $(if $(MC_JOBS),-j $(MC_JOBS)) --out build/sweep; \
	status=$$?; tclsh tools/mc.tcl build/sweep || exit 1; exit $$status

# error bench at 1 mA, outside CI and at low priority: 200 mismatch samples at
# tt and ff_cold into build/mc, 100 at VREF 1.0 V and ss_cold (the lowest
# preprocessing current) into build/mc_vref1.0; each record is written even
# when a sample misses the row
mc: $(MERGED)
	nice -n 10 signoff sim $(CONFIG) error --corner tt,ff_cold --samples $(MC_SAMPLES) \
	    $(if $(MC_JOBS),-j $(MC_JOBS)) --out build/mc; \
	status=$$?; tclsh tools/mc.tcl build/mc || exit 1; \
	nice -n 10 signoff sim $(CONFIG) error --corner ss_cold --at vref=1.0 --samples $(MC_LOW_SAMPLES) \
	    $(if $(MC_JOBS),-j $(MC_JOBS)) --out build/mc_vref1.0; \
	low=$$?; tclsh tools/mc.tcl build/mc_vref1.0 || exit 1; \
	[ $$status -eq 0 ] && exit $$low; exit $$status
