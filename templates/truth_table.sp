* USCAL DC truth-table deck (templates/truth_table.sp), corner {{CORNER}}
*
* Every cell below is placed once per state of its inputs, each input tied
* to 0 V or to the supply, its output left open on its own node; one
* operating point then gives the output level of every cell in every
* state, so the models load once.  Filled by tests/cells.test, which
* reads the expected level of each node from the cell's Liberty function.
.lib "{{MODEL_LIB}}" {{MODEL_SECTION}}
.temp {{TEMP}}
.param vdd={{VDD}}
Vvdd vdd 0 {vdd}

{{NETLISTS}}

* one instance per cell and input state
{{INSTANCES}}

.control
set num_threads=1
op
{{PRINTS}}
echo "@@done"
.endc
.end
