# spec_corners.test --
#
#	The spec values of every corner: the header the project writes for
#	each of the kit's shipped corners (nom_*, operating_conditions,
#	voltage_map, thresholds, derate, units) against that corner's
#	shipped file, read by spec_check.tcl's own reader; the libraries the
#	shared corner run wrote against theirs; and the off-grid corner's
#	library against the values asked for (its own supply, temperature
#	and name; the rest its nearest shipped corner's).  Planted faults in
#	the off-grid header must fail, changes below the reader's 1e-9
#	relative tolerance must pass.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] spec_check.tcl]

namespace eval ::specCorners {
    variable kit [::uscal::kit::load sky130A]
    variable pgs {VPWR VGND VPB VNB}
}

# ::specCorners::HeaderText --
#	The header the project writes for a corner, as Liberty text (a
#	library group with the header only: libbuild::header).
proc ::specCorners::HeaderText {kit cname} {
    variable pgs
    ::uscal::liberty::write [list group library [list uscal_$cname] \
	[::uscal::libbuild::header $kit $cname $pgs]]
}

# Every shipped corner's header, one test each.
dict for {cname c} [dict get $::specCorners::kit corners] {
    test spec-corners-1-$cname "corner $cname: written header as its shipped file's" -body {
	::spec::Problems [::specCorners::HeaderText $::specCorners::kit $cname] \
	    [::uscal::util::readfile [dict get $c liberty]] $::specCorners::pgs
    } -result {}
}

test spec-corners-1.17 {the header check reads what it compares: ss_n40C_1v28's own values} -body {
    set h [::spec::Header [::specCorners::HeaderText $::specCorners::kit ss_n40C_1v28]]
    list [dict get $h nom_voltage] [dict get $h nom_temperature] \
	[dict get $h voltage_map VPWR] [dict get $h default_operating_conditions]
} -result {1.2800000000 -40.000000000 1.2800000000 ss_n40C_1v28}

test spec-corners-1.18 {a header of one corner fails against another corner's file} -body {
    set k $::specCorners::kit
    ::spec::Problems [::specCorners::HeaderText $k ss_n40C_1v28] \
	[::uscal::util::readfile [dict get $k corners ss_n40C_1v35 liberty]] \
	$::specCorners::pgs
} -result {{default_max_transition: 5.0000000000, the shipped header 10.000000000} {nom_voltage: 1.2800000000, the shipped header 1.3500000000} {default_operating_conditions: ss_n40C_1v28, the shipped header ss_n40C_1v35} {operating_conditions ss_n40C_1v35: missing} {voltage_map VPWR: 1.2800000000, the shipped header 1.3500000000} {voltage_map VPB: 1.2800000000, the shipped header 1.3500000000}}

# The libraries of the shared corner run.
namespace eval ::specCorners {
    variable run [::uscal::test::corners]
    variable off [::uscal::corner::name tt 1.47 63]
}
foreach cname $::uscal::test::sampleCorners {
    foreach variant {plain extracted} {
	test spec-corners-2-$cname-$variant "written $variant library at $cname: spec values as its shipped file" -body {
	    ::spec::Problems \
		[::uscal::util::readfile [dict get $::specCorners::run libraries $cname $variant]] \
		[::uscal::util::readfile [dict get $::specCorners::kit corners $cname liberty]]
	} -result {}
    }
}

# The off-grid corner: the values asked for.
namespace eval ::specCorners {
    lassign [::uscal::corner::offgrid $kit tt 1.47 63] okit
    variable nearest [dict get $okit corners $off nearest]
    variable asked [::spec::Asked [::spec::Header [::uscal::util::readfile \
	[dict get $kit corners $nearest liberty]]] $off 1.47 63]
    variable offText [::uscal::util::readfile \
	[dict get $run libraries $off plain]]
}

test spec-corners-3.1 {off-grid corner: name, nearest shipped corner} -body {
    list $::specCorners::off $::specCorners::nearest
} -result {tt_063C_1v47 tt_100C_1v80}

foreach variant {plain extracted} {
    test spec-corners-3.2-$variant "off-grid $variant library: the values asked for, the rest as the nearest corner's" -body {
	::spec::ProblemsOf [::uscal::util::readfile \
	    [dict get $::specCorners::run libraries $::specCorners::off $variant]] \
	    $::specCorners::asked
    } -result {}
}

test spec-corners-3.3 {the off-grid spec holds what was asked} -body {
    set a $::specCorners::asked
    list [dict get $a nom_voltage] [dict get $a nom_temperature] \
	[dict get $a operating_conditions tt_063C_1v47 voltage] \
	[dict get $a operating_conditions tt_063C_1v47 temperature] \
	[dict get $a voltage_map VPWR] [dict get $a voltage_map VGND] \
	[dict get $a slew_derate_from_library]
} -result {1.47 63 1.47 63 1.47 0.0000000000 1.0000000000}

# Planted faults in the off-grid library: each must fail; a change
# within the reader's tolerance (1e-9 relative) must pass.
foreach {name from to want} {
    nom-voltage-nearest {nom_voltage : 1\.47;} {nom_voltage : 1.8;}
	{{nom_voltage: 1.8, the shipped header 1.47}}
    nom-temp-nearest {nom_temperature : 63;} {nom_temperature : 100;}
	{{nom_temperature: 100, the shipped header 63}}
    op-temperature {(\n\s+)temperature : 63;} {\1temperature : 63.001;}
	{{operating_conditions tt_063C_1v47 temperature: 63.001, the shipped header 63}}
    vpwr-map {voltage_map\("VPWR", 1\.47\)} {voltage_map("VPWR", 1.4700001)}
	{{voltage_map VPWR: 1.4700001, the shipped header 1.47}}
    vpwr-map-inside {voltage_map\("VPWR", 1\.47\)} {voltage_map("VPWR", 1.4700000001)}
	{}
    op-name {default_operating_conditions : "tt_063C_1v47";} {default_operating_conditions : "tt_100C_1v80";}
	{{default_operating_conditions: tt_100C_1v80, the shipped header tt_063C_1v47}}
} {
    test spec-corners-4-$name "off-grid library, planted $name" -body {
	if {![regsub $from $::specCorners::offText $to text]} {
	    error "the edit did not apply: $from"
	}
	::spec::ProblemsOf $text $::specCorners::asked
    } -result $want
}

test spec-corners-5.1 {kit::conditions at the off-grid corner: its own supply and temperature, the nearest's thresholds} -body {
    lassign [::uscal::corner::offgrid $::specCorners::kit tt 1.47 63] k n
    set c [::uscal::kit::conditions $k $n]
    set near [::uscal::kit::conditions $k tt_100C_1v80]
    list [dict get $c vdd] [dict get $c temp] \
	[expr {[dict remove $c vdd temp corner] eq [dict remove $near vdd temp corner]}]
} -result {1.47 63.0 1}

cleanupTests
