# deck.test --
#
#	The decks' shape, without running them:
#	  - copies (deck::copies, deck::corners): netlist variants of one
#	    cell side by side in one deck, each with its own subcircuit,
#	    instance, sources, loads and measures; a window run again when
#	    any copy's output has not settled; a copy's results read back by
#	    measure::copy; a copy of another cell refused;
#	  - the playbacks' plan (verify::plan): the same netlist is one copy
#	    for every playback that claims the same arcs, another netlist a
#	    copy of its own, other arcs a deck of their own, one table of
#	    other indices the same deck;
#	  - the step rule (deck::time_step): the settle time over the kit's
#	    settle_steps, within time_step and time_step_max, just inside
#	    and past each bound;
#	  - a path's window (path::Settle): each instance's settle time at
#	    its load, the output's and its fanout's input capacitance.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ::deckTest {
    variable kit [::uscal::kit::load sky130A]
    variable cond [::uscal::kit::conditions $kit tt_025C_1v80]
    variable nand [::uscal::cells::load [::uscal::cells::path sky130A usc_nand2_2]]
    # A second netlist of the same cell: its first finger doubled in
    # length, as a stand-in for another variant.
    regsub {(XMN0 [^\n]* l=)0\.15} [dict get $nand netlist] {\10.30} text
    variable other [::uscal::cells::with_netlist $nand $text "usc_nand2_2, XMN0 longer"]
    variable arcs [lrange [::uscal::arcs::of_cell $nand] 0 0]
    variable grids {{{0.0531329} {0.0041970}}}
}

# --- 1. copies ----------------------------------------------------------

test deck-1.1 {copies: one variant has no suffix; several get theirs, made safe for ngspice names and told apart} -body {
    set n $::deckTest::nand
    list [lmap c [::uscal::deck::copies [dict create plain $n]] {lindex $c 0}] \
	[lmap c [::uscal::deck::copies [dict create plain $n extracted $n]] {lindex $c 0}] \
	[lmap c [::uscal::deck::copies [dict create ok-inv $n OK_INV $n ok.inv $n]] {lindex $c 0}]
} -result {{{}} {_plain _extracted} {_ok_inv _ok_inv2 _ok_inv3}}

test deck-1.2 {a deck of two copies: two subcircuits, instances, supplies, sources, loads and measure sets (in each of the three windows); the retry's condition names both outputs} -body {
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$::deckTest::arcs $::deckTest::grids \
	[::uscal::deck::copies [dict create plain $::deckTest::nand x $::deckTest::other]]] deck
    list [regexp -all -line {^\.subckt usc_nand2_2_(plain|x) A B VGND VNB VPB VPWR Y$} $deck] \
	[regexp -all -line {^\.ends usc_nand2_2_(plain|x)$} $deck] \
	[regexp -all -line {^Xdut_(plain|x) n_A_\1 n_B_\1 0 0 pwr_\1 pwr_\1 n_Y_\1 usc_nand2_2_\1$} $deck] \
	[regexp -all -line {^Vpwr_(plain|x) vdd pwr_\1 0$} $deck] \
	[regexp -all -line {^meas tran supply_r_(plain|x) integ i\(Vpwr_\1\) from=50e-12 to=} $deck] \
	[regexp -all -line {^Vin_[AB]_(plain|x) n_[AB]_\1 0 PULSE} $deck] \
	[regexp -all -line {^Cload_Y_(plain|x) n_Y_\1 0 } $deck] \
	[regexp -all -line {^meas tran delay_r_(plain|x) trig v\(n_A_\1\) val=0\.9 rise=1 targ v\(n_Y_\1\) val=0\.9 fall=1$} $deck] \
	[regexp -all -line {^alter @vin_a_(plain|x)\[pulse\] = \[ 0 1\.8 } $deck] \
	[regexp -line {^if abs\(level_r_plain - 0\) gt 0\.036 \| abs\(level_r_x - 0\) gt 0\.036$} $deck] \
	[regexp {l=0\.30} $deck]
} -result {2 2 2 2 6 4 2 6 2 1 1}

test deck-1.3 {a deck of one copy names nothing with a suffix} -body {
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$::deckTest::arcs $::deckTest::grids] deck
    list [regexp -line {^Xdut n_A n_B 0 0 pwr pwr n_Y usc_nand2_2$} $deck] \
	[regexp -line {^\.subckt usc_nand2_2 } $deck] \
	[regexp -line {^if abs\(level_r - 0\) gt 0\.036$} $deck]
} -result {1 1 1}

test deck-1.4 {a copy of another cell, or one without its .subckt, is refused} -body {
    set inv [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set c1 [catch {::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$::deckTest::arcs $::deckTest::grids [list [list _a $::deckTest::nand] [list _b $inv]]} m1]
    set broken [dict replace $::deckTest::nand netlist "* nothing\n"]
    set c2 [catch {::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$::deckTest::arcs $::deckTest::grids [list [list _a $::deckTest::nand] [list _b $broken]]} m2]
    list $c1 [string match "cell usc_nand2_2: copy _b is usc_inv_1*" $m1] \
	$c2 [string match "cell usc_nand2_2: no .subckt usc_nand2_2 in its netlist*" $m2]
} -result {1 1 1 1}

test deck-1.5 {measure::copy: one copy's values, without its suffix; the other copy's are not read} -body {
    set text "@@point 0\ndelay_r_plain       =  1.000000e-11 targ= 1\ndelay_r_x           =  2.000000e-11 targ= 1\nlevel_r_plain = 0.0\n@@point 1\ndelay_r_x = 3e-11\n"
    set res [::uscal::measure::parse $text]
    list [dict get [::uscal::measure::copy $res _plain] 0 values] \
	[dict get [::uscal::measure::copy $res _x] 0 values] \
	[dict get [::uscal::measure::copy $res _plain] 1 values] \
	[expr {[::uscal::measure::copy $res {}] eq $res}]
} -result {{delay_r 1.000000e-11 level_r 0.0} {delay_r 2.000000e-11} {} 1}

# --- 2. the playbacks' plan ---------------------------------------------------

test deck-2.1 {verify::plan: the same netlist in two playbacks of the same arcs is one copy; another netlist is a second copy; all in one deck} -body {
    set res [::uscal::test::char]
    set lib [::uscal::liberty::subset [::uscal::liberty::parse_file [dict get $res plain]] usc_nand2_2]
    lassign [::uscal::verify::plan $::deckTest::kit tt_025C_1v80 [list \
	[list a $lib [dict create usc_nand2_2 $::deckTest::nand]] \
	[list b $lib [dict create usc_nand2_2 $::deckTest::nand]] \
	[list c $lib [dict create usc_nand2_2 $::deckTest::other]]]] jobs plans
    list [llength $jobs] [dict get [lindex $jobs 0] id] \
	[lmap t {a b c} {lindex [dict get $plans $t] 0 end}] \
	[regexp -all -line {^Xdut_} [dict get [lindex $jobs 0] deck]]
} -result {1 verify.a+b+c.usc_nand2_2 {_a _a _c} 2}

test deck-2.2 {verify::plan: a library that claims other arcs (a flipped sense) gets a deck of its own} -body {
    set res [::uscal::test::char]
    set text [::uscal::util::readfile [dict get $res plain]]
    set lib [::uscal::liberty::subset [::uscal::liberty::parse_string $text] usc_inv_1]
    regsub -all {timing_sense : "negative_unate"} $text {timing_sense : "positive_unate"} flipped
    set flib [::uscal::liberty::subset [::uscal::liberty::parse_string $flipped] usc_inv_1]
    set inv [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    lassign [::uscal::verify::plan $::deckTest::kit tt_025C_1v80 [list \
	[list ok $lib [dict create usc_inv_1 $inv]] [list flip $flib [dict create usc_inv_1 $inv]]]] jobs
    lsort [lmap j $jobs {dict get $j id}]
} -result {verify.flip.usc_inv_1 verify.ok.usc_inv_1}

test deck-2.3 {verify::plan: a group's grid is the one most of its four tables share: a library with index_1 and index_2 swapped in one cell_rise table is played back in the plain library's deck, one job for both} -body {
    set res [::uscal::test::char]
    set lib [::uscal::liberty::subset [::uscal::liberty::parse_file [dict get $res plain]] usc_xor2_1]
    # The first timing group of pin X, its cell_rise's indices swapped.
    set cell [::uscal::liberty::cell $lib usc_xor2_1]
    set pi [lsearch -exact [lmap k [lindex $cell 3] {lrange $k 1 2}] {pin X}]
    set ti [lsearch -exact -index 1 [lindex $cell 3 $pi 3] timing]
    set t [lindex $cell 3 $pi 3 $ti]
    set gi [lsearch -exact -index 1 [lindex $t 3] cell_rise]
    set g [lindex $t 3 $gi]
    set a1 [lsearch -exact -index 1 [lindex $g 3] index_1]
    set a2 [lsearch -exact -index 1 [lindex $g 3] index_2]
    lset cell 3 $pi 3 $ti 3 $gi 3 $a1 2 [lindex $g 3 $a2 2]
    lset cell 3 $pi 3 $ti 3 $gi 3 $a2 2 [lindex $g 3 $a1 2]
    set swapped [::uscal::liberty::set_cell $lib $cell]
    set cells [dict create usc_xor2_1 [::uscal::cells::load [::uscal::cells::path sky130A usc_xor2_1]]]
    lassign [::uscal::verify::plan $::deckTest::kit tt_025C_1v80 [list [list plain $lib $cells]]] alone
    lassign [::uscal::verify::plan $::deckTest::kit tt_025C_1v80 [list [list plain $lib $cells] \
	[list swapped $swapped $cells]]] both
    set tab [lindex [::uscal::liberty::find_groups [lindex [::uscal::liberty::find_groups \
	[::uscal::liberty::find_path $swapped cell usc_xor2_1 pin X] timing] 0] cell_rise] 0]
    list [llength $both] [dict get [lindex $both 0] id] \
	[expr {[dict get [lindex $both 0] deck] eq [dict get [lindex $alone 0] deck]}] \
	[expr {[::uscal::liberty::table_index $tab 1] eq [::uscal::liberty::table_index \
	    [lindex [::uscal::liberty::find_groups $t cell_rise] 0] 2]}]
} -result {1 verify.plain+swapped.usc_xor2_1 1 1}

# --- 3. the step rule -----------------------------------------------------------

test deck-3.1 {the step: the settle time over settle_steps; time_step below, time_step_max above, each just past and inside} -body {
    set k $::deckTest::kit
    set n [dict get $k settle_steps]
    set lo [dict get $k time_step]
    set hi [dict get $k time_step_max]
    set out {}
    foreach {settle want} [list \
	[expr {$n * $lo * 0.99}] $lo [expr {$n * $lo * 1.01}] [expr {$lo * 1.01}] \
	[expr {$n * $hi * 0.99}] [expr {$hi * 0.99}] [expr {$n * $hi * 1.01}] $hi \
	0.5e-9 [expr {0.5e-9 / $n}]] {
	lappend out [expr {abs([::uscal::deck::time_step $k $settle] - $want) < 1e-18}]
    }
    set out
} -result {1 1 1 1 1}

test deck-3.2 {the step of a deck's points: finer at the grid's smallest load than at its largest, as the kit's rule gives} -body {
    set arcs $::deckTest::arcs
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand $arcs \
	{{{0.0531329} {0.0005 0.295725}}}] deck
    set steps [lsort -unique -real [lmap {- s} [regexp -all -inline -line {^tran (\S+) } $deck] {set s}]]
    set k $::deckTest::kit
    set settle0 [expr {[dict get $k settle_base] + [dict get $k settle_at_max_load] * 0.0005 / 0.295725}]
    set settle1 [expr {[dict get $k settle_base] + [dict get $k settle_at_max_load]}]
    list [llength $steps] \
	[expr {abs([lindex $steps 0] - [::uscal::deck::time_step $k $settle0]) < 1e-15}] \
	[expr {abs([lindex $steps 1] - [::uscal::deck::time_step $k $settle1]) < 1e-15}]
} -result {2 1 1}

# --- 4. a path's window ----------------------------------------------------------

test deck-4.1 {path::Settle: an inverter at its grid's largest load settles as a grid point does; no load, the settle base; a fanout of two adds two input capacitances} -body {
    set k $::deckTest::kit
    set c $::deckTest::cond
    set inv [::uscal::cells::load [::uscal::cells::path sky130A usc_inv_1]]
    set cells [dict create usc_inv_1 $inv]
    set one [dict create name one insts {{u0 usc_inv_1 {A in Y out}}}]
    set arc [lindex [::uscal::arcs::of_cell $inv] 0]
    set maxload [expr {[lindex [::uscal::char::grid $k tt_025C_1v80 $inv $arc] 2 end] * [dict get $c cap_scale]}]
    set base [dict get $k settle_base]
    set atmax [dict get $k settle_at_max_load]
    # u0 drives u1 and u2; each of them an open output.
    set fan [dict create name fan insts {{u0 usc_inv_1 {A in Y n}} {u1 usc_inv_1 {A n Y out}}
	{u2 usc_inv_1 {A n Y m}}}]
    set twin [::uscal::kit::twin_cell $k tt_025C_1v80 sky130_fd_sc_hd__inv_1]
    set cin [expr {[::uscal::liberty::attr_value [::uscal::liberty::find_path $twin pin A] capacitance]
	* [dict get $c cap_scale]}]
    list [expr {abs([::uscal::path::Settle $k $c $cells $one $maxload] - ($base + $atmax)) < 1e-15}] \
	[expr {abs([::uscal::path::Settle $k $c $cells $one 0.0] - $base) < 1e-15}] \
	[expr {abs([::uscal::path::Settle $k $c $cells $fan 0.0]
		   - (3 * $base + $atmax * 2 * $cin / $maxload)) < 1e-15}]
} -result {1 1 1}

# --- 5. the measures beside the grid ----------------------------------------

test deck-5.1 {leakage: one operating point per input state, each copy's supply current printed, gmin small for the point and ngspice's own restored after it} -body {
    set arcs [::uscal::arcs::of_cell $::deckTest::nand]
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$arcs [lrepeat [llength $arcs] {{0.0531329} {0.0041970}}] \
	[::uscal::deck::copies [dict create plain $::deckTest::nand x $::deckTest::other]] \
	{leakage}] deck points extras
    list [llength $extras] [lsort -unique [lmap x $extras {dict get $x kind}]] \
	[lmap x $extras {::uscal::arcs::when [dict get $x state]}] \
	[regexp -all -line {^option gmin=1e-18 abstol=1e-18$} $deck] \
	[regexp -all -line {^option gmin=1e-12 abstol=1e-12$} $deck] \
	[regexp -all -line {^let leakage_(plain|x) = i\(Vpwr_\1\)$} $deck] \
	[regexp -line {alter @vin_a_plain\[pulse\] = \[ 1\.8 1\.8 [^\n]*\nalter @vin_b_plain\[pulse\] = \[ 0 0 } $deck]
} -result {4 leakage {!A&!B !A&B A&!B A&B} 4 4 8 1}

test deck-5.2 {input energy: each input toggles in the states where the output does not follow it, at every slew of its arc; the output's level is measured} -body {
    set arcs [::uscal::arcs::of_cell $::deckTest::nand]
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$arcs [lrepeat [llength $arcs] {{0.01 0.0531329} {0.0005 0.0041970}}] {} {input_energy}] \
	deck points extras
    list [lmap x $extras {list [dict get $x pin] [dict get $x slew] [::uscal::arcs::when [dict get $x state]]}] \
	[regexp -all {\nmeas tran supply_[rf] integ i\(Vpwr\) from=50e-12 to=(\S+)\nmeas tran level_[rf]_Y find v\(n_Y\) at=\1\n} $deck] \
	[regexp -all -line {^alter cload_y = 5\.000000e-16$} $deck]
} -result {{{A 0.01 !B} {A 0.0531329 !B} {B 0.01 !A} {B 0.0531329 !A}} 8 16}

test deck-5.3 {max_capacitance: one bisection per arc at the related pin's max_transition (the grid's largest slew, 1.5 ns, the header's default_max_transition), from the grid's smallest load to twice its largest (no guess given), in steps enough for 0.5 %; each trial's window as its load needs; both edges judged against default_max_transition} -body {
    set arcs [::uscal::arcs::of_cell $::deckTest::nand]
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$arcs [lrepeat [llength $arcs] {{0.01 1.5} {0.0005 0.295725}}] {} {max_capacitance}] \
	deck points extras
    list [lmap x $extras {list [dict get $x arc] [dict get $x low] [dict get $x high]}] \
	[regexp -all -line {^\* 1\.5 ns \(the related pin's max_transition\)} $deck] \
	[regexp -all -line {^let lo = ln\(5\.000000e-16\)$} $deck] \
	[regexp -all -line {^let hi = ln\(5\.914500e-13\)$} $deck] \
	[regexp -all -line {^while step < 11$} $deck] \
	[regexp -all -line {^  if \$tr_r_v gt 1\.500000e-09 \| \$tr_f_v gt 1\.500000e-09$} $deck] \
	[regexp -all -line {^  tran \S+ \$&tstop$} $deck] \
	[regexp -all -line {^  let tstop = 5\.560000e-09 \+ 2\.028912e\+04 \* cw$} $deck] \
	[regexp -all -line {^print maxcap$} $deck]
} -result {{{0 0.0005 0.59145} {1 0.0005 0.59145}} 2 2 2 2 2 4 2 2}

test deck-5.5 {max_capacitance: a grid's third element, the guess, sets the search's top} -body {
    set arcs [::uscal::arcs::of_cell $::deckTest::nand]
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$arcs [lrepeat [llength $arcs] {{0.01 1.5} {0.0005 0.295725} 0.1}] {} {max_capacitance}] \
	deck points extras
    list [lmap x $extras {dict get $x high}] \
	[regexp -all -line {^let hi = ln\(2\.000000e-13\)$} $deck] \
	[regexp -all -line {^while step < 11$} $deck]
} -result {{0.2 0.2} 2 2}

test deck-5.6 {max_capacitance: the search's input slew is the related pin's max_transition as the library writes it: the header's default_max_transition (1.5 ns) where the pin's grid runs past it (0.5, 5 ns: between two grid slews), else the grid's largest slew (1.2 ns); the related input's ramps follow it, the other input's level stays} -body {
    set arcs [::uscal::arcs::of_cell $::deckTest::nand]
    lassign [::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$arcs {{{0.01 1.2} {0.0005 0.295725}} {{0.01 0.5 5.0} {0.0005 0.295725}}} {} \
	{max_capacitance}] deck points extras
    set out {}
    foreach x $extras {
	set i [dict get $x i]
	regexp "\n(\\* point $i: max_capacitance .*?\nprint maxcap)\n" $deck -> block
	regexp {input_net_transition\n\* (\S+) ns} $block -> slew
	lappend out [list [::uscal::arcs::name [lindex $arcs [dict get $x arc]]] $slew \
	    [regexp -all -line {^alter @vin_(\w)\[pulse\] = \[ (0 1\.8|1\.8 0) 50e-12 (\S+) \3 } $block -> pin - r] \
	    $pin $r]
    }
    set out
} -result {{{A->Y (negative) [B]} 1.2 2 a 2.000000e-09} {{B->Y (negative) [A]} 1.5 2 b 2.500000e-09}}

test deck-5.4 {an unknown measure beside the grid is refused, naming those there are} -body {
    ::uscal::deck::cell $::deckTest::kit $::deckTest::cond $::deckTest::nand \
	$::deckTest::arcs $::deckTest::grids {} {leakage noise}
} -returnCodes error -result {cell usc_nand2_2: no measure "noise" (leakage, input_energy, max_capacitance)}

cleanupTests
