CONFIG := signoff/revdtc.toml
B ?=
C ?= tt

.PHONY: sim test test-measure signoff bench plots

# function bench at typical
sim:
	signoff sim $(CONFIG) function --corner tt

test: test-measure signoff

test-measure:
	tclsh tests/measure.test.tcl

signoff:
	tclsh tools/signoff_all.tcl

# one bench at one corner: make bench B=step C=ss_hot
bench:
	@test -n "$(B)" || { echo "make bench: name a bench, e.g. make bench B=step C=tt" >&2; exit 2; }
	tclsh tools/bench.tcl $(CONFIG) $(B) $(C)

# datasheet plots (needs gnuplot)
plots:
	tclsh tools/plots.tcl
