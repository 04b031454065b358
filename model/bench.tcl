#!/usr/bin/env tclsh
# Usage: tclsh model/bench.tcl
# signoff runs it as the model bench and sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root model characterise.tcl]

set folder [signoff_folder bench.tcl]
set char_folder [file join $folder char]

# CHARACTERISATION
if {[catch {characterise $root $char_folder} cpu_seconds]} {
    puts stderr "model/bench.tcl: $cpu_seconds"
    exit 1
}

# MODEL
if {[catch {exec python3 -m model.run --char $char_folder 2>@1} figures]} {
    puts stderr "model/bench.tcl: model.run failed: $figures"
    exit 1
}
puts $figures
puts "char_cpu_seconds = [format %.1f $cpu_seconds]"
