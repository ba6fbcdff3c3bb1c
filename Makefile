CONFIG := signoff/revdtc.toml
B ?=
C ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LEAVES := revdtc_bias revdtc_pre revdtc_vdtc revdtc_cp revdtc_pass
CELLS := $(LEAVES) revdtc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test test-measure test-model model model-params layout extract layout-png signoff bench plots datasheet-plots crossings mc

# function bench at typical
sim:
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
model-params: extract
	signoff sim $(CONFIG) model_params --corner tt --out build/model_params
	mkdir -p model/params
	cp build/model_params/spec/model_params/tt/params_vref1.2.txt model/params/tt.txt

# drawn cells, rebuilt from their scripts every time into build/layout: the
# five leaves, then the top cell from their GDS, with its LEF
layout:
	@mkdir -p build/layout
	@for cell in $(CELLS); do \
	    rm -f build/layout/$$cell.gds; \
	    $(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 \
	        || { cat build/layout/$$cell.log; echo "layout: $$cell failed" >&2; exit 1; }; \
	    test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds" >&2; exit 1; }; \
	    tail -n 1 build/layout/$$cell.log; \
	done
	@test -s build/layout/revdtc.lef || { echo "layout: no build/layout/revdtc.lef" >&2; exit 1; }

# the netlists that the sign-off simulates for the drawn cells: Magic's
# extraction (signoff extract, matched to the schematic; the empty variable
# asks for Magic's netlist, not the merged one) of every leaf and of the whole
# regulator, with the parallel fingers of each device merged into one instance
extract: layout
	@rm -rf build/extracted
	signoff extract -D extracted= --out build/extracted/log signoff/top.toml $(CELLS)
	@for cell in $(CELLS); do \
	    tclsh tools/merge_fingers.tcl build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# layout pictures for the documents (needs the klayout module)
layout-png: layout
	@for cell in $(CELLS); do \
	    $(PYTHON_EXE) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

signoff:
	tclsh tools/signoff_all.tcl

# one bench at one corner: make bench B=step C=ss_hot
bench:
	@test -n "$(B)" || { echo "make bench: name a bench, e.g. make bench B=step C=tt" >&2; exit 2; }
	tclsh tools/bench.tcl $(CONFIG) $(B) $(C)

# datasheet plots (needs gnuplot)
plots:
	tclsh tools/plots.tcl

# the datasheet's plots from their runs: the step at the worst corner of the
# undershoot row, the load curve at tt, the mismatch record of `make mc`
# (build/mc) and the model's loop gain at tt (needs gnuplot)
datasheet-plots:
	signoff sim $(CONFIG) step --corner ff_hot --out build/datasheet/step
	signoff sim $(CONFIG) loadcurve --corner tt --out build/datasheet/loadcurve
	signoff sim $(CONFIG) model --corner tt --out build/datasheet/model
	tclsh tools/datasheet_plots.tcl step_worst build/datasheet/step loadreg build/datasheet/loadcurve \
	    error_mc build/mc model_loop build/datasheet/model/spec/model/tt

# block benches at the crossings of the ranges, outside CI (about 8 minutes on
# 3 cores); writes build/crossings/table.md
crossings:
	tclsh tools/crossings.tcl

# error bench, 200 mismatch samples at tt and ff_cold, outside CI and at low
# priority; the record is written even when a sample misses the row
mc:
	nice -n 10 signoff sim $(CONFIG) error --corner tt,ff_cold --samples 200 --out build/mc; \
	status=$$?; tclsh tools/mc.tcl build/mc || exit 1; exit $$status
