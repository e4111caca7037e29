# USCAL -- the two commands of the README:
#   make        characterise the default cell set at the default kit's
#               typical corner into build/
#   make check  run the tests (ends with "N passed, N failed")
# Both first install what is missing (.ci/deps).
# Measurements behind the README's choices (not part of the two commands):
#   make stimulus  linear ramp against a driver stage -> reports/stimulus.md
#   make corners   reference proof at all 16 shipped corners -> build/corners.md
#                  (JOBS=n ngspice processes at once, default: the cores)
#   make bench     the LOO pass of scale's fit beside one sample corner's
#                  ngspice run; wall time of one corner and of four corners
#                  in one run against the floor of their ngspice work
#                  (JOBS, default 2)
#   make scale     scale the default cells to tt at 1.47 V, 63 C -> build/scale
#   make scale-proof  hold-out proof of scale on the default cells at three
#                  seeded (V, T) points -> build/scale-proof.md (JOBS, default:
#                  the cores)
#   make scale-design  the designs scale's defaults were chosen from, against
#                  50 hold-out corners -> build/scale-design.md (JOBS)

JOBS ?=

.PHONY: all char check deps clean stimulus corners bench scale scale-proof scale-design

all: char

deps:
	@bash .ci/deps

char: deps
	tclsh bin/uscal char --out build

check: deps
	tclsh tests/all.tcl

stimulus: deps
	tclsh reports/stimulus.tcl

corners: deps
	tclsh reports/corners.tcl $(JOBS)

bench: deps
	tclsh reports/bench_loo.tcl
	tclsh reports/bench.tcl $(JOBS)

scale: deps
	tclsh bin/uscal scale --process tt --vdd 1.47 --temp 63 --out build/scale \
	    $(if $(JOBS),--jobs $(JOBS))

scale-proof: deps
	tclsh reports/scale_proof.tcl $(JOBS)

scale-design: deps
	tclsh reports/scale_design.tcl $(JOBS)

clean:
	rm -rf build
