#!/usr/bin/env tclsh
# Usage: tclsh tests/compare_redraw.tcl [--built DIR] [--references DIR] [CELL ...]
# Compares each redrawn cell's netlist (build/xschem) with its netlist before the redraw
# (tests/cases/redraw). With no cell named, every cell kept there is compared.

set root [file normalize [file join [file dirname [info script]] ..]]
set references [file join $root tests cases redraw]
set built [file join $root build xschem]
set out [file join $root build redraw]

set cells {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        --built      { set argv [lassign $argv built] }
        --references { set argv [lassign $argv references] }
        default      { lappend cells $word }
    }
}
file mkdir $out
if {[llength $cells] == 0} {
    foreach file [lsort [glob -nocomplain -directory $references *.spice]] {
        lappend cells [file rootname [file tail $file]]
    }
}
if {[llength $cells] == 0} {
    puts stderr "compare_redraw: no reference netlist in $references"
    exit 2
}

set failed 0
foreach cell $cells {
    set before [file join $references $cell.spice]
    set after [file join $built $cell.spice]
    set missing [lmap file [list $before $after] {expr {[file readable $file] ? [continue] : $file}}]
    if {[llength $missing] > 0} {
        puts "$cell: cannot read [join $missing {, }]"
        incr failed
        continue
    }
    set report [file join $out $cell.txt]
    file delete -force $report
    catch {exec netgen -batch lvs "$after $cell" "$before $cell" \
        [file join $root tests redraw_setup.tcl] $report > [file join $out $cell.log] 2>@1}
    if {![file readable $report]} {
        puts "$cell: netgen wrote no report"
        incr failed
        continue
    }
    set fh [open $report]
    set text [read $fh]
    close $fh
    if {[string first "Circuits match uniquely." $text] < 0} {
        puts "$cell: MISMATCH (see $report)"
        incr failed
    } elseif {[string first "Property errors were found." $text] >= 0} {
        puts "$cell: PROPERTY ERRORS (see $report)"
        incr failed
    } else {
        puts "$cell: match"
    }
}
puts "[expr {[llength $cells] - $failed}] matched, $failed failed"
exit [expr {$failed > 0}]
