# USCAL -- the two commands of the README:
#   make        characterise the default cell set at the default kit's
#               typical corner into build/
#   make check  run the tests (ends with "N passed, N failed")
# Both first install what is missing (.ci/deps).
# Measurements behind the README's choices (not part of the two commands):
#   make stimulus  linear ramp against a driver stage -> reports/stimulus.md

.PHONY: all char check deps clean stimulus

all: char

deps:
	@bash .ci/deps

char: deps
	tclsh bin/uscal char --out build

check: deps
	tclsh tests/all.tcl

stimulus: deps
	tclsh reports/stimulus.tcl

clean:
	rm -rf build
