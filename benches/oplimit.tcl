#!/usr/bin/env tclsh
# Usage: tclsh benches/oplimit.tcl [--parts afe,dfe,back,cmos] [--states s1,s2]
# signoff runs it as the oplimit bench and sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]

set parts {afe dfe back cmos}
set only_states {}
foreach {option value} $argv {
    switch -- $option {
        --parts  { set parts [split $value ,] }
        --states { set only_states [split $value ,] }
        default  { puts stderr "oplimit.tcl: unknown option $option"; exit 2 }
    }
}

source [file join $root benches bench.tcl]
set folder [signoff_folder oplimit.tcl]

# STATES
# Every setting appears in both values, and every pair of AFE settings meets in one state.
# Trims go to both ends of their signed range, +31 in s1 and -32 in s4.
set states {
    s1 {vga 63 att 0 mvppd 1000 h1 31 trim 31  dlev 63 ctle 7 rstn 1}
    s2 {vga 0  att 1 mvppd 1000 h1 0  trim 0   dlev 0  ctle 0 rstn 0}
    s3 {vga 63 att 1 mvppd 200  h1 0  trim 0   dlev 0  ctle 0 rstn 1}
    s4 {vga 0  att 0 mvppd 200  h1 31 trim -32 dlev 63 ctle 7 rstn 0}
}
if {[llength $only_states]} {
    set kept {}
    foreach {name state} $states {
        if {$name in $only_states} { lappend kept $name $state }
    }
    set states $kept
}

# TIMING
set ui_ps 62.5
set edge_ps 15.0
set clock_swing 0.2
set stop_ps {afe 1000.0 dfe 1000.0 back 1000.0 cmos 2500.0}

# PARTS
# The CML lane finds no operating point as a whole, nor the AFE with the clock receiver in one
# deck, though each converges alone (note "Device voltages of the lane, measured in four
# parts"). So the lane is cut where the data enter the DFE, where they leave it, and at the c2c
# outputs.
set part_models {
    afe  {bias rx_afe}
    dfe  {bias rx_dfe}
    back {bias rx_demux c2c}
    cmos {rx_clktree rx_tree rx_err}
}

# LANE BODY
# The parts are cut from the body of rx_lane, so they follow its port lists. A part keeps the
# instances of its subcircuits and the wire loads on their nets.
proc part_body {body models} {
    set kept {}
    set nets {}
    foreach line $body {
        lassign [instance_model $line] nodes model
        if {$model in $models} {
            lappend kept $line
            foreach node $nodes { dict set nets $node 1 }
        }
    }
    foreach line $body {
        lassign [instance_model $line] nodes model
        if {$model eq "cparasitic" && [dict exists $nets [lindex $nodes 0]]} { lappend kept $line }
    }
    return [list $kept [lsort [dict keys $nets]]]
}

set lane_body [subckt_body [file join $root spice rx_lane.spice] rx_lane]
foreach part [dict keys $part_models] {
    lassign [part_body $lane_body [dict get $part_models $part]] body nets
    dict set part_body $part $body
    dict set part_nets $part $nets
}

# Signal nets that two parts share, and the clock receiver's line in rx_dfe.
proc shared_nets {first second} {
    global part_nets
    set shared {}
    foreach net [dict get $part_nets $second] {
        if {$net in [dict get $part_nets $first] && ![regexp {^(vcc|vdd|vss|rstn|vbn|vgn|vterm)} $net]} {
            lappend shared $net
        }
    }
    return $shared
}
set dfe_inputs [shared_nets afe dfe]
set back_inputs [shared_nets dfe back]
set cmos_inputs [shared_nets back cmos]
set clock_line {}
foreach line [subckt_body [file join $root spice rx_dfe.spice] rx_dfe] {
    if {[lindex [instance_model $line] 1] eq "clk_rx"} { set clock_line $line }
}
if {$clock_line eq ""} {
    puts stderr "oplimit.tcl: no clk_rx instance in spice/rx_dfe.spice"
    exit 1
}

# SOURCES
proc data_pwl {bits high ui edge start} {
    set points [list 0 $start [format %.3fp [expr {$edge / 2.0}]] [expr {[lindex $bits 0] ? $high : -$high}]]
    set last [lindex $bits 0]
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {$bit != $last} {
            set begin [expr {$index * $ui - $edge / 2.0}]
            lappend points [format %.3fp $begin] [expr {$last ? $high : -$high}]
            lappend points [format %.3fp [expr {$begin + $edge}]] [expr {$bit ? $high : -$high}]
            set last $bit
        }
    }
    return $points
}

proc clock_pwl {swing period edge stop start} {
    set points [list 0 $start [format %.3fp [expr {$edge / 2.0}]] $swing]
    for {set begin [expr {$period / 2.0 - $edge / 2.0}]} {$begin < $stop} {set begin [expr {$begin + $period / 2.0}]} {
        set level [lindex $points end]
        lappend points [format %.3fp $begin] $level [format %.3fp [expr {$begin + $edge}]] [expr {-$level}]
    }
    return $points
}

proc negate {points} {
    set out {}
    foreach {time volts} $points { lappend out $time [expr {-$volts}] }
    return $out
}

proc pwl_line {name plus points} {
    return "$name $plus 0 pwl([join $points { }])"
}

proc bit_value {state port} {
    if {![regexp {^(vga_k|ctle_c|h1|trim_\w\w|dlev)_(\d+)$} $port -> field index]} { return "" }
    switch -glob -- $field {
        vga_k  { set code [dict get $state vga]; set width 6 }
        ctle_c { set code [dict get $state ctle]; set width 3 }
        h1     { set code [dict get $state h1]; set width 5 }
        trim_* { set code [dict get $state trim]; set width 6 }
        dlev   { set code [dict get $state dlev]; set width 6 }
    }
    if {$code < 0} { set code [expr {$code + (1 << $width)}] }
    return [expr {($code >> $index) & 1}]
}

# Supplies, codes, reset, and the 50 ohm AC-coupled data source and bench clock. Both start
# at their mean, so the operating point charges each coupling capacitor to its steady-state
# voltage and the transient starts balanced.
proc top_lines {state nets stop} {
    global ui_ps edge_ps clock_swing
    set lines {}
    set bits [prbs7 [expr {int($stop / $ui_ps) + 2}]]
    foreach net $nets {
        set bit [bit_value $state $net]
        if {$bit ne ""} {
            lappend lines "v$net $net 0 {vdd*$bit}"
            continue
        }
        switch -regexp -- $net {
            {^vcc}   { lappend lines "v$net $net 0 {vcc}" }
            {^vdd}   { lappend lines "v$net $net 0 {vdd}" }
            {^vss$}  { lappend lines "vvss vss 0 0" }
            {^att$}  { lappend lines "vatt att 0 {vdd*[dict get $state att]}" }
            {^mute$} { lappend lines "vmute mute 0 0" }
            {^rstn$} { lappend lines "vrstn rstn_src 0 {vdd*[dict get $state rstn]}" "rrstn rstn_src rstn 200" }
            {^padp$} {
                # open-circuit swing is twice the matched-load swing
                set points [data_pwl $bits [expr {[dict get $state mvppd] / 2000.0}] $ui_ps $edge_ps 0]
                lappend lines [pwl_line vsrcp srcp $points] "rsrcp srcp drvp 50" "cacp drvp padp 100n"
                lappend lines [pwl_line vsrcn srcn [negate $points]] "rsrcn srcn drvn 50" "cacn drvn padn 100n"
            }
            {^clkp$} {
                set points [clock_pwl $clock_swing [expr {2 * $ui_ps}] $edge_ps $stop 0]
                lappend lines [pwl_line vclkp clksp $points] "rclkp clksp clkdp 50" "cclkp clkdp clkp 100n"
                lappend lines [pwl_line vclkn clksn [negate $points]] "rclkn clksn clkdn 50" "cclkn clkdn clkn 100n"
            }
        }
    }
    return $lines
}

# BACK PART INPUTS
# With the latch clock balanced at DC no operating point is found, so the back part takes its
# clock from the real clock receiver driven DC-coupled, through 50 ohm a side, at the common
# mode that the receiver sets on its own inputs (an operating point of the bias cell and the
# receiver alone). Each data pair comes from the output stage of a dfe_core latch: collector
# loads and tail as XR7 to XR9, XQ11 and XR6 in xschem/dfe_core.sch, one Nx=1 device a side
# for the two units of its track pair, its bases switched 100 mV either side of the summer level.
proc back_drivers {nets clock_cm stop} {
    global clock_line ui_ps edge_ps clock_swing
    set lines {}
    set points [clock_pwl $clock_swing [expr {2 * $ui_ps}] $edge_ps $stop $clock_swing]
    lassign [instance_model $clock_line] clock_nodes
    lassign $clock_nodes clock_p clock_n
    lappend lines "vvcc vcc 0 {vcc}"
    lappend lines [pwl_line vclkp clksp $points] "rclkp clksp clkdp 50" "vcmp $clock_p clkdp $clock_cm"
    lappend lines [pwl_line vclkn clksn [negate $points]] "rclkn clksn clkdn 50" "vcmn $clock_n clkdn $clock_cm"
    lappend lines $clock_line

    set offset 0
    foreach net $nets {
        if {![regexp {^(\w+)_p$} $net -> stem] || "${stem}_n" ni $nets} { continue }
        incr offset 3
        set bits [lrange [prbs7 [expr {int($stop / 125.0) + 2 + $offset}]] $offset end]
        set points {}
        set negative {}
        foreach {time volts} [data_pwl $bits 0.1 125.0 $edge_ps [expr {[lindex $bits 0] ? 0.1 : -0.1}]] {
            set high [expr {$volts > 0}]
            lappend points $time [expr {$high ? "{vcc-0.15}" : "{vcc-0.35}"}]
            lappend negative $time [expr {$high ? "{vcc-0.35}" : "{vcc-0.15}"}]
        }
        lappend lines [pwl_line vdrv_${stem}_p drv_${stem}_p $points] [pwl_line vdrv_${stem}_n drv_${stem}_n $negative]
        lappend lines "xout_${stem}_1 ${stem}_n drv_${stem}_p tail_$stem vss npn13G2 Nx=1"
        lappend lines "xout_${stem}_2 ${stem}_p drv_${stem}_n tail_$stem vss npn13G2 Nx=1"
        lappend lines "xout_${stem}_rp top_$stem ${stem}_p vss rppd w=4e-6 l=1.27e-6 m=1 b=0"
        lappend lines "xout_${stem}_rn top_$stem ${stem}_n vss rppd w=4e-6 l=1.27e-6 m=1 b=0"
        lappend lines "xout_${stem}_rt vcc top_$stem vss rppd w=10e-6 l=0.88e-6 m=1 b=0"
        lappend lines "xout_${stem}_qt tail_$stem vbn te_$stem vss npn13G2 Nx=4"
        lappend lines "xout_${stem}_re te_$stem vss vss rppd w=1e-6 l=0.5e-6 m=4 b=0"
    }
    return $lines
}

# DFE PART INPUTS
# The DFE part takes its data from the CTLE's output stage: pair, collector loads, degeneration
# and tails as XQ1 to XQ4, XR1 to XR5 in xschem/ctle.sch, its bases switched 150 mV either side
# of the VGA output level. Its clock is the AC-coupled bench clock.
proc dfe_drivers {nets stop} {
    global ui_ps edge_ps
    lassign $nets minus plus
    set bits [prbs7 [expr {int($stop / $ui_ps) + 2}]]
    set points {}
    set negative {}
    foreach {time volts} [data_pwl $bits 0.15 $ui_ps $edge_ps [expr {[lindex $bits 0] ? 0.15 : -0.15}]] {
        set high [expr {$volts > 0}]
        lappend points $time [expr {$high ? "{vcc-0.35}" : "{vcc-0.65}"}]
        lappend negative $time [expr {$high ? "{vcc-0.65}" : "{vcc-0.35}"}]
    }
    return [list "vvcc vcc 0 {vcc}" \
        [pwl_line vdrv_p drv_p $points] [pwl_line vdrv_n drv_n $negative] \
        "xout_r1 vcc $plus vss rppd w=6u l=2.62u m=1 b=0" \
        "xout_r2 vcc $minus vss rppd w=6u l=2.62u m=1 b=0" \
        "xout_q1 $minus drv_p out_e1 vss npn13G2 Nx=4" \
        "xout_q2 $plus drv_n out_e2 vss npn13G2 Nx=4" \
        "xout_r3 out_e2 out_e1 vss rppd w=2u l=1.27u m=1 b=0" \
        "xout_q3 out_e1 vbn out_t1 vss npn13G2 Nx=4" \
        "xout_q4 out_e2 vbn out_t2 vss npn13G2 Nx=4" \
        "xout_r4 out_t1 vss vss rppd w=1u l=0.5u m=4 b=0" \
        "xout_r5 out_t2 vss vss rppd w=1u l=0.5u m=4 b=0"]
}

# CMOS PART INPUTS
# The CMOS part is fed at the c2c outputs by the c2c's own last two inverters and output wire
# (XMBN, XMBP, XMEN, XMEP and XCW9 in xschem/c2c.sch). The first inverter is driven with 80 ps
# edges. With 30 ps ideal edges the output overshot vdd by 0.11 V through the gate-drain
# capacitance, while the real c2c output in the back part stays within 0.03 V of the rails. The back part loads the same nets
# with the tree's input gates and wire, as rx_lane does for the branches left out.
proc cmos_drivers {nets stop} {
    set edge 80.0
    set lines {}
    foreach net $nets {
        if {$net eq "ck2"} {
            set points [list 0 0]
            for {set begin 200.0} {$begin < $stop} {set begin [expr {$begin + 250.0}]} {
                set level [lindex $points end]
                lappend points [format %.1fp $begin] $level [format %.1fp [expr {$begin + $edge}]] [expr {$level ? 0 : 1}]
            }
        } else {
            # data change near the rising ck2 edges, a different pattern on each net
            set skip [string length $net]
            set bits [lrange [prbs7 [expr {int($stop / 500.0) + 2 + $skip}]] $skip end]
            set points [list 0 [lindex $bits 0]]
            set last [lindex $bits 0]
            for {set index 1} {$index < [llength $bits]} {incr index} {
                set bit [lindex $bits $index]
                set begin [expr {200.0 + ($index - 1) * 500.0 - 20.0}]
                if {$begin >= $stop} { break }
                if {$bit != $last} {
                    lappend points [format %.1fp $begin] $last [format %.1fp [expr {$begin + $edge}]] $bit
                    set last $bit
                }
            }
        }
        set gate {}
        foreach {time level} $points { lappend gate $time "{vdd*$level}" }
        lappend lines [pwl_line vg_$net g_$net $gate]
        lappend lines "xpren_$net b_$net g_$net vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1"
        lappend lines "xprep_$net b_$net g_$net vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1"
        lappend lines "xdrvn_$net $net b_$net vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1"
        lappend lines "xdrvp_$net $net b_$net vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1"
        lappend lines "xdrvw_$net $net vss cparasitic C=3f"
    }
    return $lines
}

# SPICEINIT
# Decks run in the run folder, with the kit's .spiceinit written out with absolute paths.
write_spiceinit $folder

set includes [list $env(SIGNOFF_NETLIST) {*}[lsort [glob [file join $root spice rx_*.spice]]]]
set netlists {}
foreach file $includes { lappend netlists --netlist $file }

# DECK
proc write_deck {label sources body stop} {
    global folder env includes netlists
    set deck [file join $folder $label.sp]
    set fh [open $deck w]
    puts $fh "* oplimit $label: device voltages over an operating point and a short transient
.include $env(SIGNOFF_HEADER)
[join [lmap file $includes {string cat ".include " $file}] \n]

* SOURCES
[join $sources \n]

* PART OF THE LANE
[join $body \n]
"
    close $fh

    # Only the device terminals are saved and written.
    if {[catch {exec python3 -m measure.oplimit --nodes {*}$netlists --netlist $deck 2>@1} nodes]} {
        puts stderr "oplimit.tcl: $label: $nodes"
        exit 1
    }
    set vectors [lmap node [split $nodes \n] {string cat "v($node)"}]
    set lines {}
    for {set i 0} {$i < [llength $vectors]} {incr i 8} {
        lappend lines [join [lrange $vectors $i [expr {$i + 7}]] { }]
    }
    set list [join $lines "\n+ "]
    set fh [open $deck a]
    puts $fh ".save $list
.control
op
set wr_singlescale
set wr_vecnames
wrdata ${label}_op.txt $list
tran 1p [format %.0fp $stop] 0 2p
wrdata ${label}_tran.txt $list
.endc
.end"
    close $fh
    return $deck
}

# RUN
proc run_deck {label deck} {
    global folder
    set log [file join $folder $label.log]
    set started [clock milliseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set fh [open $log]
    set text [read $fh]
    close $fh
    # An operating point that only the transient op finds is counted as failed, because a node
    # without a DC path is then set by its capacitors.
    set problem ""
    if {$status} { set problem "ngspice exited: $message" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|DC solution failed|transient op started} $line]} {
            set problem [string trim $line]
            break
        }
    }
    foreach suffix {op tran} {
        if {![file exists [file join $folder ${label}_$suffix.txt]]} { set problem "no ${label}_$suffix.txt" }
    }
    puts "$label: [format %.1f $seconds] s"
    if {$problem ne ""} {
        puts "$label failed: $problem"
        return 0
    }
    return 1
}

# CLOCK COMMON MODE
proc clock_common_mode {} {
    global folder env includes lane_body clock_line
    set bias_line ""
    foreach line $lane_body {
        if {[lindex [instance_model $line] 1] eq "bias"} { set bias_line $line }
    }
    lassign [instance_model $bias_line] bias_nodes
    set supplies {}
    foreach node [concat $bias_nodes [lindex [instance_model $clock_line] 0]] {
        if {[regexp {^vcc} $node]} { lappend supplies "v$node $node 0 {vcc}" }
        if {[regexp {^vdd} $node]} { lappend supplies "v$node $node 0 {vdd}" }
        if {$node eq "vss"} { lappend supplies "vvss vss 0 0" }
    }
    set clock_p [lindex [instance_model $clock_line] 0 0]
    set table [file join $folder clock_cm.txt]
    file delete -force $table
    set deck [file join $folder clock_cm.sp]
    set fh [open $deck w]
    puts $fh "* oplimit: common mode of the clock receiver's inputs
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[join [lsort -unique $supplies] \n]
$bias_line
$clock_line
.control
op
print v($clock_p) > $table
.endc
.end"
    close $fh
    catch {exec sh -c "cd '$folder' && ngspice -b '$deck'" > [file join $folder clock_cm.log] 2>@1}
    if {![file exists $table]} { return "" }
    set fh [open $table]
    set text [read $fh]
    close $fh
    if {![regexp -line {=\s*(\S+)\s*$} $text -> value] || ![string is double -strict $value]} { return "" }
    return $value
}

# The back and CMOS parts see only rstn, so they run once for each rstn level.
set measured {}
set failures {}
set clock_cm ""
if {"back" in $parts} {
    set clock_cm [clock_common_mode]
    if {$clock_cm eq ""} {
        puts stderr "oplimit.tcl: no operating point for the clock receiver alone; see clock_cm.log"
        exit 1
    }
    puts "clock receiver input common mode: $clock_cm V"
}
foreach part $parts {
    set levels {}
    foreach {name state} $states {
        if {$part in {back cmos}} {
            if {[dict get $state rstn] in $levels} { continue }
            lappend levels [dict get $state rstn]
        }
        set label ${part}_$name
        set stop [dict get $stop_ps $part]
        set body [dict get $part_body $part]
        set nets [dict get $part_nets $part]
        switch -- $part {
            afe {
                # The CTLE outputs carry their wires only. The summer input bases that load them
                # in the lane draw a few uA.
                set sources [top_lines $state $nets $stop]
            }
            dfe {
                set sources [concat [top_lines $state $nets $stop] [dfe_drivers [lsort $dfe_inputs] $stop]]
                foreach net $back_inputs { lappend body "xload_$net $net vss cparasitic C=10f" }
            }
            back {
                foreach net $cmos_inputs { lappend body "xload_$net $net vss cparasitic C=16f" }
                set sources [concat [top_lines $state $nets $stop] \
                    [back_drivers $back_inputs $clock_cm $stop]]
            }
            cmos {
                set body [concat $body [cmos_drivers $cmos_inputs $stop]]
                set sources [top_lines $state $nets $stop]
            }
        }
        set deck [write_deck $label $sources $body $stop]
        if {![run_deck $label $deck]} {
            # A part that fails once fails the same way in its other states, at minutes each.
            lappend failures $label
            break
        }
        lappend measured --run $deck [file join $folder ${label}_op.txt] [file join $folder ${label}_tran.txt]
    }
}

# MEASURE
# Figures of the runs that finished are printed even when another run failed. The back part's
# clock receiver is the lane's own, so its devices are counted under their names in rx_lane.
set aliases {}
foreach line $lane_body {
    if {[lindex [instance_model $line] 1] eq "rx_dfe"} {
        set clock_name [string tolower [lindex $clock_line 0]]
        lappend aliases --alias $clock_name=[string tolower [lindex $line 0]].$clock_name
    }
}
if {[llength $measured]} {
    set measure [list python3 -m measure.oplimit {*}$netlists {*}$measured {*}$aliases \
        --report [file join $folder oplimit_devices.txt]]
    if {[catch {exec {*}$measure 2>@1} output]} {
        puts stderr "oplimit.tcl: measurement failed: $output"
        exit 1
    }
    puts $output
}
if {[llength $failures]} {
    puts stderr "oplimit.tcl: no result from [join $failures {, }]"
    exit 1
}
