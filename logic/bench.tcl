#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root model characterise.tcl]

set folder [signoff_folder logic/bench.tcl]

# TOOLS
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
    puts stderr "logic/bench.tcl: iverilog or vvp is not installed"
    exit 2
}
if {[catch {exec python3 -c "import cocotb, cocotb_tools.runner" 2>@1} message]} {
    puts stderr "logic/bench.tcl: cocotb cannot be imported: $message"
    exit 2
}

# CHARACTERISATION
set char [file join $folder char]
if {[catch {characterise $root $char} message]} {
    puts stderr "logic/bench.tcl: characterisation failed: $message"
    exit 1
}

# COCOTB CASES
cd $root
set status [catch {exec python3 -m logic.run --char $char --out [file join $folder logic] 2>@1} output]
puts $output
if {$status} {
    puts stderr "logic/bench.tcl: the logic bench did not run to its end"
    exit 1
}
foreach name {cases failures} {
    if {![regexp -line "^$name = (\\d+)$" $output]} {
        puts stderr "logic/bench.tcl: no '$name' line from the logic bench"
        exit 1
    }
}
