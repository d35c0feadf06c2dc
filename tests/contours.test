package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require dogwatch

set scratch [file join [file dirname $here] build tests contours]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::here cases contours_$name.csv]
}

# ROWS
# A hyperbolic contour (s - s0)(h - h0) = c traced along every angle of a full plan
proc contour_rows {cell edges s0 h0 c} {
    set pi [expr {acos(-1.0)}]
    set relaxed 1016.67
    set base [dict create cell $cell corner tt_025C_1v80 netlist cells/$cell.spice pin D related CLK \
        edges $edges side none age none clock_slew_ns 0.01 data_slew_ns 0.5 load_pf 0.00131045 \
        input_rise 50 input_fall 50 output_rise 50 output_fall 50 lower_rise 20 upper_rise 80 \
        lower_fall 20 upper_fall 80 derate 1 pushout 10 cqref_ps 279.4 relaxed_ps $relaxed]
    set rows [list \
        [dict merge $base [dict create angle 0 role s0 setup_ps $s0 hold_ps $relaxed low_ps [expr {$s0 - 0.2}] high_ps $s0 probes 13]] \
        [dict merge $base [dict create angle 90 role h0 setup_ps $relaxed hold_ps $h0 low_ps [expr {$h0 - 0.2}] high_ps $h0 probes 12]]]
    foreach angle {45 35 55 20 70 10 80 27 62} {
        set a [expr {$angle * $pi / 180.0}]
        set radius [expr {sqrt($c / (cos($a) * sin($a)))}]
        set role [expr {$angle in {27 62} ? "unseen" : "traced"}]
        lappend rows [dict merge $base [dict create angle $angle role $role \
            setup_ps [format %.9g [expr {$s0 + $radius * cos($a)}]] hold_ps [format %.9g [expr {$h0 + $radius * sin($a)}]] \
            low_ps [format %.9g [expr {$radius - 0.2}]] high_ps [format %.9g $radius] probes 8]]
    }
    return [lmap row $rows {lmap column $dogwatch::contours::columns {dict get $row $column}}]
}

set rows [concat [contour_rows contours_flop rise_fall 70 -30 900] [contour_rows contours_flop fall_rise 65 -20 400]]
set round [file join $scratch round.csv]
dogwatch::contours::write $round "contours.test" $rows

# Rows of one contour as read back, by edge pair
proc read_contour {path edges} {
    dict for {key rows} [dogwatch::contours::read $path] {
        if {[dict get [lindex $rows 0] edges] eq $edges} {
            return $rows
        }
    }
    error "no $edges contour in $path"
}

# ROUND TRIP

test round-keys {each contour comes back under its own key} -body {
    dict keys [dogwatch::contours::read $round]
} -result {contours_flop|D|CLK|rise_fall|none|0.01|0.5 contours_flop|D|CLK|fall_rise|none|0.01|0.5}

test round-fields {every field comes back as written} -body {
    set back {}
    dict for {key contour} [dogwatch::contours::read $round] {
        foreach row $contour {
            lappend back [lmap column $dogwatch::contours::columns {dict get $row $column}]
        }
    }
    expr {$back eq $rows}
} -result 1

test round-lines {rows carry their line in the file} -body {
    lmap row [read_contour $round fall_rise] {dict get $row line}
} -result {14 15 16 17 18 19 20 21 22 23 24}

test round-model {the model of a read contour is its hyperbola} -body {
    lassign [dogwatch::contours::model [read_contour $round rise_fall]] model unseen
    list [dict get $model form] [format %.3f [dict get $model c]] [dict get $model s0] [dict get $model h0] \
        [lmap point $unseen {lindex $point 0}]
} -result {hyperbola 900.000 70 -30 {27.0 62.0}}

test round-conventions {conventions of one contour} -body {
    dogwatch::contours::conventions_of [read_contour $round rise_fall]
} -result {input_rise 50.0 input_fall 50.0 output_rise 50.0 output_fall 50.0 lower_rise 20.0 upper_rise 80.0 lower_fall 20.0 upper_fall 80.0 derate 1.0 pushout 10.0}

# GARBLED FILES

test read-short-row {a short row fails with its line} -body {
    dogwatch::contours::read [case short_row]
} -returnCodes error -match glob -result {*contours_short_row.csv:4: 29 fields, expected 30}

test read-bad-number {a setup that is no number fails with its line} -body {
    dogwatch::contours::read [case bad_number]
} -returnCodes error -match glob -result {*contours_bad_number.csv:3: setup_ps is not a number: '72.2ps'}

test read-bad-role {an unknown role fails with its line} -body {
    dogwatch::contours::read [case bad_role]
} -returnCodes error -match glob -result {*contours_bad_role.csv:5: unknown role 'guessed'}

test read-bad-header {columns in another order fail at the header line} -body {
    dogwatch::contours::read [case bad_header]
} -returnCodes error -match glob -result {*contours_bad_header.csv:2: unexpected columns}

test read-no-rows {a header without rows fails} -body {
    dogwatch::contours::read [case no_rows]
} -returnCodes error -match glob -result {*contours_no_rows.csv: no contour rows}

test read-no-header {a file of comments fails} -body {
    dogwatch::contours::read [case no_header]
} -returnCodes error -match glob -result {*contours_no_header.csv: no header line}

test read-missing {a missing file fails by name} -body {
    dogwatch::contours::read [case absent]
} -returnCodes error -match glob -result {contour file *contours_absent.csv not found}

# CONVENTIONS AND MODEL

test conventions-disagree {rows of one contour that disagree on a threshold fail} -body {
    set contour [read_contour $round rise_fall]
    lset contour 3 [dict replace [lindex $contour 3] lower_rise 20.000000002]
    dogwatch::contours::conventions_of $contour
} -returnCodes error -match glob -result {contour rows at lines 3 and 6 disagree on lower_rise}

test conventions-close {rows that differ by less than 1e-9 agree} -body {
    set contour [read_contour $round rise_fall]
    lset contour 3 [dict replace [lindex $contour 3] lower_rise 20.0000000005]
    dict get [dogwatch::contours::conventions_of $contour] lower_rise
} -result 20.0

test conventions-first {a disagreeing first row fails too} -body {
    set contour [read_contour $round rise_fall]
    lset contour 0 [dict replace [lindex $contour 0] pushout 5]
    dogwatch::contours::conventions_of $contour
} -returnCodes error -match glob -result {*lines 3 and 4 disagree on pushout}

test model-no-s0 {a contour without its s0 row fails} -body {
    dogwatch::contours::model [lrange [read_contour $round rise_fall] 1 end]
} -returnCodes error -match glob -result {contour at line 4 has no s0 or h0 row}

test model-no-h0 {a contour without its h0 row fails} -body {
    set contour [read_contour $round rise_fall]
    dogwatch::contours::model [lreplace $contour 1 1]
} -returnCodes error -match glob -result {contour at line 3 has no s0 or h0 row}

# ROLES
# Rows added to a read contour on its hyperbola, each with the role it is given

proc added_row {contour angle role line} {
    set pi [expr {acos(-1.0)}]
    set a [expr {$angle * $pi / 180.0}]
    set radius [expr {sqrt(900.0 / (cos($a) * sin($a)))}]
    dict replace [lindex $contour 2] angle $angle role $role high_ps $radius line $line
}

test model-role-traced {a traced row at 4.5 degrees enters the fit and an unseen row at 6.25 is an unseen point} -body {
    set contour [read_contour $round rise_fall]
    lappend contour [added_row $contour 4.5 traced 30] [added_row $contour 6.25 unseen 31]
    lassign [dogwatch::contours::model $contour] model unseen
    list [dict get $model angles] [lmap point $unseen {lindex $point 0}]
} -result {{4.5 10.0 20.0 35.0 45.0 55.0 70.0 80.0} {27.0 62.0 6.25}}

test model-role-zero {a traced row at 0 degrees is refused by the fit, not taken as s0} -body {
    set contour [read_contour $round rise_fall]
    lappend contour [dict replace [lindex $contour 0] role traced setup_ps 80 line 30]
    dogwatch::contours::model $contour
} -returnCodes error -result {ray angle 0.0 is outside 0 to 90 degrees}

test model-role-tightness {a tightness row takes no part in the fit or the unseen points} -body {
    set contour [read_contour $round rise_fall]
    set wide [dict replace [added_row $contour 40 tightness 30] high_ps 500]
    expr {[dogwatch::contours::model [linsert $contour 3 $wide]] eq [dogwatch::contours::model $contour]}
} -result 1

test model-second-s0 {a contour with two s0 rows fails at the second} -body {
    set contour [read_contour $round rise_fall]
    lappend contour [dict replace [lindex $contour 0] setup_ps 71 line 30]
    dogwatch::contours::model $contour
} -returnCodes error -result {contour at line 30 has a second s0 row}

test model-second-h0 {a contour with two h0 rows fails at the second} -body {
    set contour [read_contour $round rise_fall]
    lappend contour [dict replace [lindex $contour 1] hold_ps -29 line 30]
    dogwatch::contours::model $contour
} -returnCodes error -result {contour at line 30 has a second h0 row}

test model-unknown-role {a row with an unknown role fails with its line} -body {
    set contour [read_contour $round rise_fall]
    dogwatch::contours::model [linsert $contour 3 [added_row $contour 40 guessed 30]]
} -returnCodes error -result {contour row at line 30 has unknown role 'guessed'}

test read-roles {every role of a contour row is read back} -body {
    set role_column [lsearch -exact $dogwatch::contours::columns role]
    set written [contour_rows contours_flop rise_fall 70 -30 900]
    lappend written [lreplace [lindex $written 2] $role_column $role_column tightness]
    set path [file join $scratch roles.csv]
    dogwatch::contours::write $path "contours.test" $written
    lsort -unique [lmap row [read_contour $path rise_fall] {dict get $row role}]
} -result {h0 s0 tightness traced unseen}

test role-codes {the codes 0 to 4 give the roles in their order} -body {
    lmap code {0 1 2 3 4} {dogwatch::contours::role_of [dict create angle 45 role $code]}
} -result {s0 h0 traced unseen tightness}

test role-name {a role given by name is kept} -body {
    dogwatch::contours::role_of {angle 45 role unseen}
} -result unseen

test role-code-high {code 5 is refused} -body {
    dogwatch::contours::role_of {angle 45 role 5}
} -returnCodes error -result {unknown role code '5'}

test role-code-low {code -1 is refused} -body {
    dogwatch::contours::role_of {angle 45 role -1}
} -returnCodes error -result {unknown role code '-1'}

test role-unknown-name {an unknown name is refused} -body {
    dogwatch::contours::role_of {angle 45 role guessed}
} -returnCodes error -result {unknown contour row role 'guessed'}

test role-garbled-code {a code that is no whole number is refused} -body {
    dogwatch::contours::role_of {angle 45 role 2.0}
} -returnCodes error -result {unknown contour row role '2.0'}

test role-missing {a search without a role fails with its angle} -body {
    dogwatch::contours::role_of {angle 45 s 80 h 20}
} -returnCodes error -result {search at 45 degrees has no role}

# UNSEEN ERRORS BY ANGLE
# Unseen points moved off the hyperbola: the first contour misses more at 27 degrees,
# the second at 62, so each angle must name its own worst contour.
proc moved_rows {rows moves} {
    set angle_column [lsearch -exact $dogwatch::contours::columns angle]
    set high_column [lsearch -exact $dogwatch::contours::columns high_ps]
    lmap row $rows {
        set angle [lindex $row $angle_column]
        if {[dict exists $moves $angle]} {
            lset row $high_column [expr {[lindex $row $high_column] + [dict get $moves $angle]}]
        }
        set row
    }
}

set moved [file join $scratch moved.csv]
dogwatch::contours::write $moved "contours.test" [concat \
    [moved_rows [contour_rows contours_flop rise_fall 70 -30 900] {27 1.5 62 -0.3}] \
    [moved_rows [contour_rows contours_flop fall_rise 65 -20 400] {27 -0.7 62 2.0}]]

test unseen-by-angle {each angle gives its worst miss, its count and the contour} -body {
    lmap entry [dogwatch::contours::unseen_by_angle [dogwatch::contours::read $moved]] {
        lassign $entry angle worst count where
        list $angle [format %.3f $worst] $count $where
    }
} -result {{27 1.500 2 contours_flop|D|CLK|rise_fall|none|0.01|0.5} {62 2.000 2 contours_flop|D|CLK|fall_rise|none|0.01|0.5}}

test unseen-by-angle-exact {points on the fit miss by nothing} -body {
    lmap entry [dogwatch::contours::unseen_by_angle [dogwatch::contours::read $round]] {
        format %.6f [lindex $entry 1]
    }
} -result {0.000000 0.000000}

# tcltest resets its counters in cleanupTests, so the count is taken first
set failed $::tcltest::numTests(Failed)
tcltest::cleanupTests
if {$failed > 0} {
    exit 1
}
