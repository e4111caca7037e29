# function.test --
#
#	Liberty functions (function.tcl) and the timing arcs derived from
#	them (arcs.tcl): precedence, syntax errors, sense and sensitising
#	side inputs.

source [file join [file dirname [file normalize [info script]]] common.tcl]

test function-1.0 {truth table: precedence or < and < xor < not} -body {
    list [::uscal::function::truthtable {A|B&C} {A B C}] \
	[::uscal::function::truthtable {A^B&C} {A B C}] \
	[::uscal::function::truthtable {!A^B} {A B}]
} -result {{0 1 0 1 0 1 1 1} {0 0 0 0 0 1 1 0} {1 0 0 1}}

test function-1.1 {truth table: postfix not, juxtaposition, + and *} -body {
    list [::uscal::function::truthtable {A B' + C} {A B C}] \
	[::uscal::function::truthtable {(A*B)'} {A B}]
} -result {{0 1 0 0 1 1 1 1} {1 1 1 0}}

test function-1.2 {truth table: a name that is no input} -body {
    ::uscal::function::truthtable {A & IQ} {A}
} -returnCodes error -result {function "A & IQ": "IQ" is not an input pin (A)}

test function-1.3 {truth table: syntax error} -body {
    ::uscal::function::truthtable {(A & B} {A B}
} -returnCodes error -result {function "(A & B": missing ")"}

test function-2.1 {pins in order of first use} -body {
    ::uscal::function::pins {!((A1&B1)|(A2&B1))}
} -result {A1 B1 A2}

test arcs-1.1 {the inverter: one negative_unate arc, no side inputs} -body {
    ::uscal::arcs::of_cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
} -result {{cell usc_inv_1 related A pin Y timing_sense negative_unate timing_type combinational side {}}}

test arcs-1.2 {an inverting mux: data arcs negative_unate, select non_unate, sensitising sides} -body {
    set c [dict create name m pins {A0 {direction input} A1 {direction input}
	S {direction input} Y {direction output function "!((A0&!S)|(A1&S))"}}]
    lmap a [::uscal::arcs::of_cell $c] {
	list [dict get $a related] [dict get $a timing_sense] [dict get $a side]
    }
} -result {{A0 negative_unate {S 0 A1 0}} {S non_unate {A0 0 A1 1}} {A1 negative_unate {A0 0 S 1}}}

test arcs-1.3 {a function that names no input is an error naming cell and pin} -body {
    set c [dict create name m pins {A {direction input} Y {direction output function "A&Q"}}]
    ::uscal::arcs::of_cell $c
} -returnCodes error -result {cell m pin Y: function uses "Q", which is no input}

cleanupTests
