# USCAL -- the two commands of the README:
#   make        characterise the default cell set at the default kit's
#               typical corner into build/
#   make check  run the tests (ends with "N passed, N failed")
# Both first install what is missing (.ci/deps).

.PHONY: all char check deps clean

all: char

deps:
	@bash .ci/deps

char: deps
	tclsh bin/uscal char --out build

check: deps
	tclsh tests/all.tcl

clean:
	rm -rf build
