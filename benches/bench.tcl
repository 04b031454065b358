# The run folder that signoff gives a command bench, after checking that the header, the
# netlist and the folder are all set and readable. A missing one ends the script with 2.
proc signoff_folder {script} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "$script: $name is not set"
            exit 2
        }
    }
    foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $file]} {
            puts stderr "$script: cannot read $file"
            exit 2
        }
    }
    file mkdir $env(SIGNOFF_DIR)
    return $env(SIGNOFF_DIR)
}

# PRBS7 from the all-ones state, x^7 + x^6 + 1.
proc prbs7 {count} {
    set state 0x7f
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend out $bit
    }
    return $out
}

# The kit's .spiceinit, written into a run folder with absolute paths and one ngspice thread,
# for decks that a bench runs there by hand.
proc write_spiceinit {folder} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set fh [open [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [string map [list {$PDK_ROOT/$PDK} $pdk_root/ihp-sg13g2 {$PDK_ROOT} $pdk_root] [read $fh]]
    close $fh
    set fh [open [file join $folder .spiceinit] w]
    puts $fh $init
    puts $fh "set num_threads=1"
    close $fh
}

# NETLIST TEXT
# Lines of a SPICE file with continuations joined and comments dropped.
proc logical_lines {path} {
    set fh [open $path]
    set lines {}
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $fh
    return $lines
}

proc subckt_body {path name} {
    set body {}
    set inside 0
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[lindex $words 1] eq $name}] }
            .ends   { set inside 0 }
            default { if {$inside} { lappend body $line } }
        }
    }
    if {![llength $body]} { error "no $name body in $path" }
    return $body
}

proc subckt_ports {path name} {
    foreach line [logical_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "no subcircuit $name in $path"
}

# Nodes and model of an instance line, its parameters left out.
proc instance_model {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] < 0} { lappend words $word }
    }
    return [list [lrange $words 1 end-1] [lindex $words end]]
}
