package require tcltest 2
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
set checkout [file dirname $here]
lappend auto_path [file join $checkout lib]
package require dogwatch

set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary dogwatch-release-[pid]]
set library_team liberty/tt_025C_1v80/dw_dfxtp_1.lib
set library_kit liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib

# The record names the checkout's commit, which a copy does not have
proc dogwatch::release::commit {root} {
    return copy
}

proc case {name} {
    return [file join $::here cases release_$name]
}

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc take {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# COPY OF THE PROJECT
# The project's netlist, configs, header, decks and code, with stand-in libraries, an
# extracted netlist and device models from cases/, and the canned signoff reports
proc fresh {{kit_report kit_report}} {
    set root [file join $::scratch root]
    file delete -force $::scratch
    foreach folder {cells config liberty/tt_025C_1v80 decks lib/dogwatch signoff build/extracted
            build/signoff/team-release build/signoff/kit-release pdk/sky130A/libs.tech/combined/corners
            pdk/sky130A/libs.ref/sky130_fd_pr/spice} {
        file mkdir [file join $root $folder]
    }
    foreach path {cells/dw_dfxtp_1.spice config/dfxtp.tcl config/corners.tcl liberty/header.lib} {
        file copy [file join $::checkout $path] [file join $root $path]
    }
    foreach folder {decks lib/dogwatch} {
        foreach path [glob -directory [file join $::checkout $folder] -types f *] {
            file copy $path [file join $root $folder]
        }
    }
    foreach cell {dw_dfxtp_1 sky130_fd_sc_hd__dfxtp_1} {
        file copy [case $cell.lib] [file join $root liberty tt_025C_1v80 $cell.lib]
        file copy [case $cell.contour.csv] [file join $root liberty tt_025C_1v80 $cell.contour.csv]
        put [file join $root liberty tt_025C_1v80 $cell.between.csv] "# stand-in between-point results of $cell\n"
    }
    file copy [case sky130_fd_sc_hd__dfxtp_1.spice] [file join $root build extracted sky130_fd_sc_hd__dfxtp_1.spice]
    file copy [case models.lib.spice] [file join $root pdk sky130A libs.tech combined sky130.lib.spice]
    file copy [case models_tt.spice] [file join $root pdk sky130A libs.tech combined corners tt.spice]
    file copy [case models_device.spice] [file join $root pdk sky130A libs.ref sky130_fd_pr spice release_device.spice]
    file copy [case team.toml] [file join $root signoff team-release.toml]
    file copy [case kit.toml] [file join $root signoff kit-release.toml]
    file copy [case pending] [file join $root signoff pending]
    file copy [case team_report.json] [file join $root build signoff team-release report.json]
    file copy [case $kit_report.json] [file join $root build signoff kit-release report.json]
    set ::env(PDK_ROOT) [file join $root pdk]
    return $root
}

proc record {root} {
    dogwatch::release::record $root {signoff/team-release.toml signoff/kit-release.toml} \
        [file join $root reports signoff.md]
}

proc verify {root} {
    lindex [dogwatch::release::verify $root [file join $root reports signoff.md]] 0
}

proc recorded {root} {
    record $root
    return $root
}

# Replaces text in a file of the copy, once
proc edit {root path old new} {
    set file [file join $root $path]
    set text [take $file]
    if {[string first $old $text] < 0} {
        error "$path holds no '$old'"
    }
    put $file [string map [list $old $new] $text]
}

set saved_pdk $::env(PDK_ROOT)

# DIGESTS

test digest-text {a known text has its known sha256} -body {
    dogwatch::release::digest_text abc
} -result ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad

test digest-folder-content {an edited file changes the digest of its folder} -setup {
    file delete -force $scratch
    put [file join $scratch folder a.sp] one
    put [file join $scratch folder b.sp] two
} -body {
    set before [dogwatch::release::digest_folder [file join $scratch folder]]
    put [file join $scratch folder b.sp] three
    expr {$before ne [dogwatch::release::digest_folder [file join $scratch folder]]}
} -result 1

test digest-folder-rename {a renamed file changes the digest of its folder, its contents unchanged} -setup {
    file delete -force $scratch
    put [file join $scratch folder a.sp] one
    put [file join $scratch folder b.sp] two
} -body {
    set before [dogwatch::release::digest_folder [file join $scratch folder]]
    file rename [file join $scratch folder b.sp] [file join $scratch folder c.sp]
    expr {$before ne [dogwatch::release::digest_folder [file join $scratch folder]]}
} -result 1

test digest-folder-nested {a file in a subfolder counts under its relative name} -setup {
    file delete -force $scratch
    put [file join $scratch folder a.sp] one
    put [file join $scratch folder sub b.sp] two
} -body {
    set before [dogwatch::release::digest_folder [file join $scratch folder]]
    file rename [file join $scratch folder sub] [file join $scratch folder other]
    expr {$before ne [dogwatch::release::digest_folder [file join $scratch folder]]}
} -result 1

test digest-folder-empty {an empty folder has no digest} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch empty]
} -body {
    dogwatch::release::digest_folder [file join $scratch empty]
} -returnCodes error -match glob -result {*holds no file}

test digest-file-missing {a missing file has no digest} -body {
    dogwatch::release::digest_file [file join $scratch none.sp]
} -returnCodes error -match glob -result {no readable file*}

# CONFIGURATIONS

test configuration-cells {the cells of a list spread over lines, with a comment} -setup {
    set root [fresh]
} -body {
    dogwatch::release::configuration $root signoff/team-release.toml
} -result {name team-release path signoff/team-release.toml cells dw_dfxtp_1}

test configuration-garbled {a cells value that is not a list of strings fails} -setup {
    set root [fresh]
    edit $root signoff/kit-release.toml {["sky130_fd_sc_hd__dfxtp_1"]} {[sky130_fd_sc_hd__dfxtp_1]}
} -body {
    dogwatch::release::configuration $root signoff/kit-release.toml
} -returnCodes error -match glob -result {*is not a list of strings}

test configuration-no-library {a cell of the configuration with no library fails by name} -setup {
    set root [fresh]
    edit $root signoff/kit-release.toml {["sky130_fd_sc_hd__dfxtp_1"]} {["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]}
} -body {
    record $root
} -returnCodes error -result {signoff/kit-release.toml: cell sky130_fd_sc_hd__edfxtp_1 has no committed library (liberty/CORNER/sky130_fd_sc_hd__edfxtp_1.lib)}

test configuration-corner-missing {a cell with no library at a corner where another cell has one fails by name} -setup {
    set root [fresh]
    file mkdir [file join $root liberty ss_100C_1v60]
    file copy [case dw_dfxtp_1.lib] [file join $root liberty ss_100C_1v60 dw_dfxtp_1.lib]
    edit $root signoff/team-release.toml {"dw_dfxtp_1",} {"dw_dfxtp_1", "sky130_fd_sc_hd__dfxtp_1",}
    edit $root signoff/kit-release.toml {["sky130_fd_sc_hd__dfxtp_1"]} {["dw_dfxtp_1"]}
} -body {
    dogwatch::release::libraries $root [dogwatch::release::configuration $root signoff/team-release.toml]
} -returnCodes error -match glob -result {*cell sky130_fd_sc_hd__dfxtp_1 has no library at ss_100C_1v60*}

# RECORD

test record-summary {a record from the canned reports, one open item on the team's} -setup {
    set root [fresh]
} -body {
    record $root
} -result {{{team-release: SIGNOFF OPEN, 1 open item} {kit-release: SIGNOFF PASS, 0 open items}} 1}

test record-first-line {the record says in its first line what generated it} -setup {
    set root [recorded [fresh]]
} -body {
    lindex [split [take [file join $root reports signoff.md]] \n] 0
} -result {<!-- Generated by `dogwatch release record`; rebuild with make release, do not edit. -->}

test record-open-item {the open item is recorded with the key of its pending row} -setup {
    set root [recorded [fresh]]
} -body {
    dict get [dogwatch::release::parse [file join $root reports signoff.md]] configurations team-release items
} -result {{arcs dw_dfxtp_1/tt_025C_1v80/setup|hold fail team-release:arcs:dw_*/tt_025C_1v80/setup*}}

test record-inputs {each library records its own netlist and config, the shared inputs, and ngspice} -setup {
    set root [recorded [fresh]]
} -body {
    dict keys [dict get [dogwatch::release::parse [file join $root reports signoff.md]] configurations kit-release libraries $library_kit]
} -result [list $library_kit liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.contour.csv \
    liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.between.csv build/extracted/sky130_fd_sc_hd__dfxtp_1.spice \
    config/dfxtp.tcl config/corners.tcl liberty/header.lib decks/ lib/dogwatch/ \
    {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} {$PDK_ROOT/sky130A/libs.tech/combined sources of section tt} \
    {ngspice -v}]

test record-figures {the contour figures and the kit median error come from report.json} -setup {
    set root [recorded [fresh]]
} -body {
    set fields [dict get [dogwatch::release::parse [file join $root reports signoff.md]] configurations kit-release fields]
    lmap name {verdict spec.contour_error spec.contour_points kit_median_error_tt_025C_1v80_extracted_pct} {dict get $fields $name}
} -result {{SIGNOFF PASS} 1.459 250 5.2}

test record-fail {a report of SIGNOFF FAIL is recorded, and the record says it can't stand} -setup {
    set root [fresh kit_fail_report]
} -body {
    record $root
} -result {{{team-release: SIGNOFF OPEN, 1 open item} {kit-release: SIGNOFF FAIL, 0 open items}} 0}

test record-no-report {a configuration that signoff has not run fails} -setup {
    set root [fresh]
    file delete [file join $root build signoff kit-release report.json]
} -body {
    record $root
} -returnCodes error -match glob -result {no signoff report at *kit-release/report.json; run signoff first}

test record-garbled-report {a truncated report.json fails} -setup {
    set root [fresh]
    put [file join $root build signoff kit-release report.json] [string range [take [case kit_report.json]] 0 200]
} -body {
    record $root
} -returnCodes error -match glob -result {*report.json is not JSON*}

test record-library-not-read {a library that the signoff run did not read fails} -setup {
    set root [fresh]
    edit $root build/signoff/kit-release/report.json $library_kit liberty/tt_025C_1v80/other.lib
} -body {
    record $root
} -returnCodes error -result "$library_kit: the last signoff run of kit-release did not read it"

test record-library-rewritten {a library rewritten after the signoff run fails} -setup {
    set root [fresh]
    edit $root $library_team "cell (dw_dfxtp_1)" "cell (dw_dfxtp_1) { area : 20.0192; }"
} -body {
    record $root
} -returnCodes error -result "$library_team: $library_team is not the file that the last signoff run of team-release read; run it again"

test record-row-gone {an open item whose row is no longer on signoff/pending fails} -setup {
    set root [fresh]
    edit $root signoff/pending "team-release:arcs:" "# team-release:arcs:"
} -body {
    record $root
} -returnCodes error -match glob -result {team-release: open item arcs dw_dfxtp_1/tt_025C_1v80/setup|hold: no row of signoff/pending*}

test record-row-twice {two rows with the check and reason of an open item fail} -setup {
    set root [fresh]
    set text [take [file join $root signoff pending]]
    append text "team-release:arcs:dw_dfxtp_1/*    the setup and hold tables are left out of the written library\n"
    put [file join $root signoff pending] $text
} -body {
    record $root
} -returnCodes error -match glob -result {*share its reason, so its row can't be told}

# VERIFY

test verify-clean {a record just written verifies, one line a library} -setup {
    set root [recorded [fresh]]
} -body {
    dogwatch::release::verify $root [file join $root reports signoff.md]
} -result [list {} [list "$library_team: 12 inputs as recorded, SIGNOFF OPEN (team-release)" \
    "$library_kit: 12 inputs as recorded, SIGNOFF PASS (kit-release)"]]

test verify-netlist {an edited netlist fails, naming it} -setup {
    set root [recorded [fresh]]
    set file [file join $root cells dw_dfxtp_1.spice]
    put $file "[take $file]* edited\n"
} -body {
    verify $root
} -result [list "$library_team: cells/dw_dfxtp_1.spice differs from the record"]

test verify-between {edited between-point results fail, naming them} -setup {
    set root [recorded [fresh]]
    edit $root liberty/tt_025C_1v80/dw_dfxtp_1.between.csv "stand-in" "edited"
} -body {
    verify $root
} -result [list "$library_team: liberty/tt_025C_1v80/dw_dfxtp_1.between.csv differs from the record"]

test record-between-missing {a library without its between-point results is not recorded} -setup {
    set root [fresh]
    file delete [file join $root liberty tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1.between.csv]
} -body {
    record $root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfxtp_1.between.csv: no readable file at *}

test verify-extracted {a different extraction of a kit cell fails, naming it} -setup {
    set root [recorded [fresh]]
    edit $root build/extracted/sky130_fd_sc_hd__dfxtp_1.spice "VPWR Q" "VPWR Q\nC0 Q VGND 0.1f"
} -body {
    verify $root
} -result [list "$library_kit: build/extracted/sky130_fd_sc_hd__dfxtp_1.spice differs from the record"]

test verify-extraction-missing {a kit cell that was not extracted fails, naming its netlist} -setup {
    set root [recorded [fresh]]
    file delete [file join $root build extracted sky130_fd_sc_hd__dfxtp_1.spice]
} -body {
    verify $root
} -match glob -result [list "$library_kit: build/extracted/sky130_fd_sc_hd__dfxtp_1.spice: no readable file at *"]

test verify-deck {an edited deck fails on every library} -setup {
    set root [recorded [fresh]]
    set file [file join $root decks contour.sp]
    put $file "[take $file]\n"
} -body {
    verify $root
} -result [list "$library_team: decks/ differs from the record" "$library_kit: decks/ differs from the record"]

test verify-deck-renamed {a renamed deck fails, its contents unchanged} -setup {
    set root [recorded [fresh]]
    file rename [file join $root decks delay.sp] [file join $root decks delays.sp]
} -body {
    verify $root
} -result [list "$library_team: decks/ differs from the record" "$library_kit: decks/ differs from the record"]

test verify-code {an edited file of lib/dogwatch fails} -setup {
    set root [recorded [fresh]]
    set file [file join $root lib dogwatch table.tcl]
    put $file "[take $file]\n"
} -body {
    verify $root
} -result [list "$library_team: lib/dogwatch/ differs from the record" "$library_kit: lib/dogwatch/ differs from the record"]

test verify-models {other device models fail} -setup {
    set root [recorded [fresh]]
    set file [file join $root pdk sky130A libs.tech combined sky130.lib.spice]
    put $file "[take $file]\n"
} -body {
    verify $root
} -result [list "$library_team: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice differs from the record" \
    "$library_team: \$PDK_ROOT/sky130A/libs.tech/combined sources of section tt differs from the record" \
    "$library_kit: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice differs from the record" \
    "$library_kit: \$PDK_ROOT/sky130A/libs.tech/combined sources of section tt differs from the record"]

test verify-model-source {an edited file that the model section includes fails, the combined file unchanged} -setup {
    set root [recorded [fresh]]
    edit $root pdk/sky130A/libs.ref/sky130_fd_pr/spice/release_device.spice "vto=0.4" "vto=0.41"
} -body {
    verify $root
} -result [list "$library_team: \$PDK_ROOT/sky130A/libs.tech/combined sources of section tt differs from the record" \
    "$library_kit: \$PDK_ROOT/sky130A/libs.tech/combined sources of section tt differs from the record"]

test verify-model-source-missing {a missing file that the model section includes fails, naming it} -setup {
    set root [recorded [fresh]]
    file delete [file join $root pdk sky130A libs.ref sky130_fd_pr spice release_device.spice]
} -body {
    verify $root
} -match glob -result [list "$library_team: *corners/tt.spice:3: included file *release_device.spice is missing or unreadable" \
    "$library_kit: *corners/tt.spice:3: included file *release_device.spice is missing or unreadable"]

test record-model-section {a corner whose process has no section in the models fails by name} -setup {
    set root [fresh]
    edit $root pdk/sky130A/libs.tech/combined/sky130.lib.spice ".lib tt" ".lib typical"
} -body {
    record $root
} -returnCodes error -match glob -result {*sources of section tt: *sky130.lib.spice has no section tt}

test verify-ngspice {another ngspice version line fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "| ngspice -v | ngspice-" "| ngspice -v | ngspice-0"
} -body {
    verify $root
} -result [list "$library_team: ngspice -v differs from the record" "$library_kit: ngspice -v differs from the record"]

test verify-fail {a recorded SIGNOFF FAIL fails} -setup {
    set root [recorded [fresh kit_fail_report]]
} -body {
    verify $root
} -result {{kit-release: recorded verdict 'SIGNOFF FAIL', not SIGNOFF PASS or SIGNOFF OPEN}}

test verify-row-removed {an OPEN whose row was removed from signoff/pending fails} -setup {
    set root [recorded [fresh]]
    edit $root signoff/pending "team-release:arcs:" "# team-release:arcs:"
} -body {
    verify $root
} -result {{team-release: open item arcs dw_dfxtp_1/tt_025C_1v80/setup|hold is covered by team-release:arcs:dw_*/tt_025C_1v80/setup*, which is not on signoff/pending}}

test verify-open-without-items {an OPEN with no open item recorded fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "| arcs | dw_dfxtp_1/tt_025C_1v80/setup\\|hold | fail | team-release:arcs:dw_*/tt_025C_1v80/setup* |\n" ""
} -body {
    verify $root
} -result {{team-release: SIGNOFF OPEN with no open item recorded}}

test verify-pass-with-items {a PASS with an open item recorded fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "| verdict | SIGNOFF OPEN |" "| verdict | SIGNOFF PASS |"
} -body {
    verify $root
} -result {{team-release: SIGNOFF PASS recorded with open items}}

test verify-not-recorded {a committed library that is not recorded fails} -setup {
    set root [recorded [fresh]]
    file mkdir [file join $root liberty ss_100C_1v60]
    file copy [case dw_dfxtp_1.lib] [file join $root liberty ss_100C_1v60 dw_dfxtp_1.lib]
} -body {
    verify $root
} -result {{liberty/ss_100C_1v60/dw_dfxtp_1.lib: committed but not recorded}}

test verify-gone {a recorded library that is gone fails} -setup {
    set root [recorded [fresh]]
    file delete [file join $root $library_kit]
} -body {
    verify $root
} -result [list "$library_kit: recorded in kit-release but no longer committed"]

test verify-figure {a record without its contour figure fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "| spec.contour_points | 250 |\n" ""
} -body {
    verify $root
} -result {{team-release: no value of spec.contour_points} {kit-release: no value of spec.contour_points}}

test verify-input-dropped {a library whose record lacks an input fails} -setup {
    set root [recorded [fresh]]
    set text [take [file join $root reports signoff.md]]
    regsub {\| cells/dw_dfxtp_1.spice \| [0-9a-f]+ \|\n} $text {} text
    put [file join $root reports signoff.md] $text
} -body {
    verify $root
} -result [list "$library_team: cells/dw_dfxtp_1.spice is not recorded"]

# GARBLED OR MISSING RECORD

test verify-no-record {a missing record fails} -setup {
    set root [fresh]
} -body {
    verify $root
} -returnCodes error -match glob -result {no release record at *}

test verify-missing-section {a record without a configuration's open items fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "### Open items of kit-release\n\n| check | item | status | pending row |\n|---|---|---|---|\n\n" ""
} -body {
    verify $root
} -returnCodes error -match glob -result {*configuration kit-release has no section of open items}

test verify-missing-library-section {a record without a library's section fails} -setup {
    set root [recorded [fresh]]
    set text [take [file join $root reports signoff.md]]
    put [file join $root reports signoff.md] [string range $text 0 [string first "### $library_kit" $text]-1]
} -body {
    verify $root
} -returnCodes error -match glob -result {*configuration kit-release records no library}

test verify-first-line {a record whose first line is not the generator's fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "<!-- Generated by `dogwatch release record`" "<!-- Written"
} -body {
    verify $root
} -returnCodes error -match glob -result {*the first line does not say that dogwatch release record generated it}

test verify-garbled-digest {a digest that is not sha256 fails} -setup {
    set root [recorded [fresh]]
    set text [take [file join $root reports signoff.md]]
    regsub {(\| config/corners.tcl \| )[0-9a-f]{8}} $text {\1xyz} text
    put [file join $root reports signoff.md] $text
} -body {
    verify $root
} -returnCodes error -match glob -result {*is not a sha256 digest of config/corners.tcl}

test verify-garbled-row {a table row with a cell too many fails} -setup {
    set root [recorded [fresh]]
    edit $root reports/signoff.md "| verdict | SIGNOFF PASS |" "| verdict | SIGNOFF PASS | yes |"
} -body {
    verify $root
} -returnCodes error -match glob -result {*a row of 3 cells in a table of 2}

test verify-unknown-section {a section the record never writes fails} -setup {
    set root [recorded [fresh]]
    set file [file join $root reports signoff.md]
    put $file "[take $file]\n### Notes\n\nNone.\n"
} -body {
    verify $root
} -returnCodes error -match glob -result {*unexpected section 'Notes'}

file delete -force $scratch
set ::env(PDK_ROOT) $saved_pdk
tcltest::cleanupTests
