#!/usr/bin/env tclsh
# Usage: tclsh benches/dcpath.tcl [CELL ...]
# signoff runs it as the dcpath bench and sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

set cells {bias clk_rx rx_term vga vga_dac ctle dfe_core cml_latch idac err_retime demux2 demux2_2g
    div2 c2c cmos_demux2 cmos_div2 cmos_flop}
if {[llength $argv]} { set cells $argv }

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
set folder [signoff_folder dcpath.tcl]

# PORT LISTS
set fh [open $env(SIGNOFF_NETLIST)]
set text [string map {"\n+" " "} [read $fh]]
close $fh
set ports {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
        dict set ports [string tolower $cell] [lmap word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} continue
            string tolower $word
        }]
    }
}

# LEVELS
# CML levels are those of "Levels and headroom" in the architecture. Until the bias and clock
# receiver cells have run, their outputs take the values below; after that, their own.
set levels {
    vbn      0.95
    vgn      0.5
    vterm    {vcc-0.8}
    vcas     {vcc*0.56}
    vcas_out {vcc*0.75}
    clock    {vcc-1.0}
}
set data_level {
    vga       {vterm}
    ctle      {vcc-0.5}
    dfe_core  {vcc-0.25}
    cml_latch {vcc-0.25}
    demux2    {vcc-0.2}
    demux2_2g {vcc-0.2}
    err_retime {vcc-0.2}
    c2c       {vcc-0.2}
}
# divider outputs at the demux are follower outputs, one Vbe under the latch level
set divider_level {vcc-1.1}
set level_nodes {
    bias   {vbn vbn vgn vgn vterm vterm}
    clk_rx {vcas vcas vcas_out vcas_out clock ckp}
}

# Outputs are left open. Their directions come from the PININFO lines of the xschem netlists,
# which signoff's copy drops.
proc output_ports {cell} {
    global root
    set outputs {}
    set path [file join $root build xschem $cell.spice]
    if {![file readable $path]} { return {} }
    set fh [open $path]
    set text [string map {"\n*+" " "} [read $fh]]
    close $fh
    foreach {-> port} [regexp -all -inline {(\S+):O\M} $text] { lappend outputs [string tolower $port] }
    return $outputs
}

proc side {port} {
    if {[string index $port end] eq "p"} { return "+0.05" }
    return "-0.05"
}

proc level {name} {
    global levels
    set value [dict get $levels $name]
    return [expr {[string is double $value] ? $value : "{$value}"}]
}

# Each input is held through 1 kohm at its level, with 50 mV either side on a differential
# pair so that every latch and flop has a defined state. A port that carries a DAC current is
# held through 10 kohm at a cascode emitter level, 0.6 V.
proc port_lines {cell state} {
    global ports data_level divider_level levels
    set lines {}
    set outputs [output_ports $cell]
    foreach port [dict get $ports $cell] {
        if {$port in $outputs} { continue }
        set source "vp_$port"
        switch -regexp -- $port {
            {^vcc} { lappend lines "$source $port 0 {vcc}"; continue }
            {^vdd} { lappend lines "$source $port 0 {vdd}"; continue }
            {^vss$} { lappend lines "$source $port 0 0"; continue }
            {^rstn$} { set value 0; set ohms 200 }
            {^(k\d|att|c\d|mute|h1_\d|trim_\w\w_\d|dlev_\d)$} {
                set value [expr {[dict get $state code] ? "{vdd}" : 0}]
                set ohms 200
            }
            {^(vbn|vgn|vterm|vcas|vcas_out)$} {
                set value [level $port]
                set ohms 1k
            }
            {^(ta|tb|tpad|ttap|ih1_\w|itr\w*|idlev\w*)$} { set value 0.6; set ohms 10k }
            {^(ck|clk|ckt|ckh)(p|n)?$} {
                # the bench clock reaches clk_rx AC-coupled, so its inputs stay open
                if {$cell eq "clk_rx"} { continue }
                if {$cell in {cmos_demux2 cmos_div2 cmos_flop}} {
                    set value 0
                } else {
                    set side [side [expr {$port in {ckp ckt} ? "p" : "n"}]]
                    set value "{[string trim [level clock] {{}}]$side}"
                }
                set ohms 1k
            }
            {^(mp|mn|fp|fn|cp|cn)$} {
                set side [side $port]
                set value "{$divider_level$side}"
                set ohms 1k
            }
            {^(dp|dn|inp|inn|padp|padn|tapp|tapn)$} {
                # the pads reach rx_term AC-coupled
                if {![dict exists $data_level $cell]} { continue }
                set base [dict get $data_level $cell]
                if {$base eq "vterm"} { set base [string trim [level vterm] {{}}] }
                set side [side $port]
                set value "{$base$side}"
                set ohms 1k
            }
            {^d$} { set value "{vdd}"; set ohms 1k }
            default {
                puts "$cell: port $port left open"
                continue
            }
        }
        lappend lines "$source ${port}_held 0 $value" "rp_$port ${port}_held $port $ohms"
    }
    return $lines
}

proc has_codes {cell} {
    global ports
    foreach port [dict get $ports $cell] {
        if {[regexp {^(k\d|c\d|h1_\d|trim_\w\w_\d|dlev_\d)$} $port]} { return 1 }
    }
    return 0
}

# SPICEINIT
write_spiceinit $folder

# RUN
set failures {}
set runs 0
foreach cell $cells {
    if {![dict exists $ports $cell]} {
        puts stderr "dcpath.tcl: $cell is not in $env(SIGNOFF_NETLIST)"
        exit 1
    }
    set states [expr {[has_codes $cell] ? {code0 {code 0} full {code 1}} : {dc {code 0}}}]
    foreach {name state} $states {
        set label ${cell}_$name
        set deck [file join $folder $label.sp]
        set table [file join $folder $label.txt]
        file delete -force $table
        set fh [open $deck w]
        puts $fh "* dcpath $label: operating point of $cell alone, inputs held, no rshunt
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)

* HELD PORTS
[join [port_lines $cell $state] \n]

* CELL
xdut [join [dict get $ports $cell] { }] $cell

.control
op
print all > $table
.endc
.end"
        close $fh
        incr runs
        set log [file join $folder $label.log]
        catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" > $log 2>@1}
        set fh [open $log]
        set text [read $fh]
        close $fh
        # An operating point that only the transient op finds is counted as failed, because a
        # node without a DC path is then set by its capacitors.
        set converged [expr {[file exists $table]
            && ![regexp -nocase {DC solution failed|simulation\(s\) aborted|Transient op} $text]}]
        if {$converged} {
            set fh [open $table]
            set values [read $fh]
            close $fh
            if {[regexp -nocase {\m(nan|inf)\M} $values]} { set converged 0 }
        }
        if {!$converged} {
            lappend failures "$cell $name"
            puts "$label: no operating point, see $log"
            continue
        }
        puts "$label: converged"

        # The bias and clock receiver outputs become the levels of the cells after them.
        if {[dict exists $level_nodes $cell]} {
            foreach {name node} [dict get $level_nodes $cell] {
                if {[regexp -line "^$node = (\\S+)" $values -> value]} { dict set levels $name [format %.4f $value] }
            }
        }
    }
}

set fh [open [file join $folder dcpath_failures.txt] w]
puts $fh "# cell state"
foreach failure $failures { puts $fh $failure }
close $fh
puts "dc_runs = $runs"
puts "dc_failures = [llength $failures]"
if {[llength $failures]} {
    puts stderr "dcpath.tcl: no operating point for [join $failures {, }]"
    exit 1
}
