# USCAL -- the two commands of the README:
#   make        characterise the default cell set at the default kit's
#               typical corner into build/
#   make check  run the tests (ends with "N passed, N failed")
# Both first install what is missing (.ci/deps).
# Measurements behind the README's choices (not part of the two commands):
#   make stimulus  linear ramp against a driver stage -> reports/stimulus.md
#   make corners   reference proof at all 16 shipped corners -> build/corners.md
#                  (JOBS=n ngspice processes at once, default 4)
#   make bench     wall time of one corner and of four corners in one run
#                  against the floor of their ngspice work (JOBS, default 2)

JOBS ?=

.PHONY: all char check deps clean stimulus corners bench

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
	tclsh reports/bench.tcl $(JOBS)

clean:
	rm -rf build
