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

test arcs-1.1 {the inverter: one negative_unate arc, no side inputs, no when} -body {
    ::uscal::arcs::of_cell [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
} -result {{cell usc_inv_1 related A pin Y timing_sense negative_unate timing_type combinational side {} when {} sdf_cond {}}}

test arcs-1.2 {an inverting mux: every sensitising state, S both senses, sides in pin order} -body {
    set c [dict create name m pins {A0 {direction input} A1 {direction input}
	S {direction input} Y {direction output function "!((A0&!S)|(A1&S))"}}]
    lmap a [::uscal::arcs::of_cell $c] {
	list [dict get $a related] [dict get $a timing_sense] [dict get $a side] \
	    [dict get $a when] [dict get $a sdf_cond]
    }
} -result {{A0 negative_unate {A1 0 S 0} !A1&!S {A1 == 1'b0 && S == 1'b0}}\
	   {A0 negative_unate {A1 1 S 0} A1&!S {A1 == 1'b1 && S == 1'b0}}\
	   {A1 negative_unate {A0 0 S 1} !A0&S {A0 == 1'b0 && S == 1'b1}}\
	   {A1 negative_unate {A0 1 S 1} A0&S {A0 == 1'b1 && S == 1'b1}}\
	   {S negative_unate {A0 0 A1 1} !A0&A1 {A0 == 1'b0 && A1 == 1'b1}}\
	   {S positive_unate {A0 1 A1 0} A0&!A1 {A0 == 1'b1 && A1 == 1'b0}}}

test arcs-1.4 {a22oi: three sensitising states per input, all negative_unate} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_a22oi_1]]
    set n {}
    foreach a [::uscal::arcs::of_cell $c] {
	dict incr n "[dict get $a related] [dict get $a timing_sense]"
    }
    set n
} -result {{A1 negative_unate} 3 {A2 negative_unate} 3 {B1 negative_unate} 3 {B2 negative_unate} 3}

test arcs-1.5 {groups: conditional ones first (one per state), then one unconditional per related pin and sense} -body {
    set c [dict create name x pins {A {direction input} B {direction input}
	X {direction output function "(A&!B)|(!A&B)"}}]
    lmap g [::uscal::arcs::groups [::uscal::arcs::of_cell $c]] {
	list [dict get $g related] [dict get $g timing_sense] [dict get $g when] [dict get $g arcs]
    }
} -result {{A positive_unate !B 0} {A negative_unate B 1} {A positive_unate {} 0}\
	   {A negative_unate {} 1} {B positive_unate !A 2} {B negative_unate A 3}\
	   {B positive_unate {} 2} {B negative_unate {} 3}}

test arcs-1.6 {groups: a related pin with one sensitising state gets only the unconditional group} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_nand2_2]]
    lmap g [::uscal::arcs::groups [::uscal::arcs::of_cell $c]] {
	list [dict get $g related] [dict get $g when] [dict get $g arcs]
    }
} -result {{A {} 0} {B {} 1}}

test arcs-1.7 {groups: the unconditional group of an input with several states holds them all} -body {
    set c [::uscal::cells::load [::uscal::cells::path sky130A usc_a22oi_1]]
    set g [lsearch -inline -index 1 [lmap g [::uscal::arcs::groups [::uscal::arcs::of_cell $c]] {
	list [dict get $g related] [dict get $g when] [dict get $g arcs]
    }] {}]
    set g
} -result {A1 {} {0 1 2}}

test arcs-1.3 {a function that names no input is an error naming cell and pin} -body {
    set c [dict create name m pins {A {direction input} Y {direction output function "A&Q"}}]
    ::uscal::arcs::of_cell $c
} -returnCodes error -result {cell m pin Y: function uses "Q", which is no input}

cleanupTests
