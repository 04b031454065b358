set script [file normalize [info script]]
set root [file dirname [file dirname $script]]

proc fail {message} {
    puts stderr "reset.tcl: $message"
    exit 1
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build reset]
}
file mkdir $folder

# TOOLS AND SOURCES
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set sources [list [file join $root rtl rx_ctrl_pkg.sv] [file join $root rtl rx_ctrl.sv] [file join $root logic reset_tb.sv]]
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}

# COMPILE AND RUN
set image [file join $folder reset_tb.vvp]
file delete -force $image
if {[catch {exec iverilog -g2012 -s reset_tb -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed:\n$output"
}
set log [open [file join $folder reset.log] w]
puts $log $output
close $log

# COUNT
set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
if {[llength $counts] != 2} {
    fail "no single unknown_outputs line in the simulation output:\n$output"
}
puts "unknown_outputs = [lindex $counts 1]"
