#!/usr/bin/env tclsh
# Usage: tclsh lane/lane.tcl [--channel long|short] [--stop NS]
# signoff runs it as the lane bench and sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
# LANE_CHANNEL=short in the environment does what --channel short does (make lane-short).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lane codes.tcl]

# OPTIONS
set channel [expr {[info exists env(LANE_CHANNEL)] ? $env(LANE_CHANNEL) : "long"}]
set stop_ns 26.0
foreach {option value} $argv {
    switch -- $option {
        --channel { set channel $value }
        --stop    { set stop_ns $value }
        default   { puts stderr "lane.tcl: unknown option $option"; exit 2 }
    }
}
if {$channel ni {long short}} {
    puts stderr "lane.tcl: --channel is long or short"
    exit 2
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "lane.tcl: $name is not set"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
foreach file [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file readable $file]} {
        puts stderr "lane.tcl: cannot read $file"
        exit 2
    }
}

# TIMING
# Bit k leaves the source in [k UI, (k+1) UI).
set ui_ps 62.5
set edge_ps 15.0
set compare_ns 10.0
set word_compare_ns 14.0

# BRANCH MAP
# Branch b of the demux carries bits 8n + order(b); each error bit is paired with the data
# bit of one branch. Both follow from the demux wiring in spice/rx_demux.spice.
set branch_order 0,1,2,3,4,5,6,7
set error_pairs err_e=6,err_o=7
set bits [expr {int(ceil($stop_ns * 1000.0 / $ui_ps)) + 2}]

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

proc pwl_points {sequence high low ui edge} {
    set points [list 0 [expr {[lindex $sequence 0] ? $high : $low}]]
    set last [lindex $sequence 0]
    set index 0
    foreach bit $sequence {
        if {$bit != $last} {
            set start [expr {$index * $ui - $edge / 2.0}]
            lappend points [format %.4fp $start] [expr {$last ? $high : $low}]
            lappend points [format %.4fp [expr {$start + $edge}]] [expr {$bit ? $high : $low}]
            set last $bit
        }
        incr index
    }
    return $points
}

set sequence [prbs7 $bits]
set fh [open [file join $folder sent_bits.txt] w]
puts $fh "# index bit"
set index 0
foreach bit $sequence {
    puts $fh "$index $bit"
    incr index
}
close $fh

# CODE SOURCES
proc bit_sources {prefix value width} {
    set lines {}
    for {set i 0} {$i < $width} {incr i} {
        set bit [expr {($value >> $i) & 1}]
        lappend lines "v${prefix}_$i ${prefix}_$i 0 {vdd*$bit}"
    }
    return [join $lines \n]
}

proc signed_bits {value width} {
    return [expr {$value < 0 ? $value + (1 << $width) : $value}]
}

set code_lines [join [list \
    [bit_sources vga_k [dict get $codes vga_code] 6] \
    "vatt att 0 {vdd*[dict get $codes att]}" \
    [bit_sources ctle_c [dict get $codes ctle_code] 3] \
    "vmute mute 0 {vdd*[dict get $codes mute]}" \
    [bit_sources h1 [dict get $codes h1_code] 5] \
    [bit_sources trim_de [signed_bits [dict get $codes trim_de] 6] 6] \
    [bit_sources trim_do [signed_bits [dict get $codes trim_do] 6] 6] \
    [bit_sources trim_ee [signed_bits [dict get $codes trim_ee] 6] 6] \
    [bit_sources trim_eo [signed_bits [dict get $codes trim_eo] 6] 6] \
    [bit_sources dlev [dict get $codes dlev_code] 6]] \n]

proc ports {prefix width} {
    set names {}
    for {set i 0} {$i < $width} {incr i} { lappend names ${prefix}_$i }
    return $names
}
set code_ports [concat [ports vga_k 6] att [ports ctle_c 3] mute [ports h1 5] \
    [ports trim_de 6] [ports trim_do 6] [ports trim_ee 6] [ports trim_eo 6] [ports dlev 6]]

# DATA AND CLOCK SOURCES
# The bench driver is 800 mVppd into a matched load, so its open-circuit swing is twice that.
set swing 0.4
set data_p [pwl_points $sequence $swing [expr {-$swing}] $ui_ps $edge_ps]
set data_n {}
foreach {time volts} $data_p { lappend data_n $time [expr {-$volts}] }
set clock_delay_ps [expr {$clock_phase_ps + $ui_ps / 2.0}]
set clock_swing 0.2

# RESET
# rstn is released once the bias and the AC coupling have settled, 100 ps after a falling
# edge of the bench clock. The CML dividers take a release between 45 and 110 ps after a
# falling edge of the latch clock into the same phase at every corner, and the latch clock
# lags the bench clock by the clock receiver's delay.
set rstn_ps [expr {$clock_delay_ps + $edge_ps / 2.0 + $ui_ps + 7 * 125.0 + 100.0 - 25.0}]
set rstn_ns [expr {$rstn_ps / 1000.0}]

# WORD GEARBOX
set vvp [file join $folder rx_gearbox.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl rx_gearbox.sv]} message]} {
    puts stderr "lane.tcl: iverilog failed: $message"
    exit 1
}
set gearbox_inputs [concat d_clk250 d_rstn d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 [lrepeat 56 d_zero]]
set gearbox_outputs {}
for {set i 0} {$i < 128} {incr i} { lappend gearbox_outputs w$i }
lappend gearbox_outputs word_clk_d

set stop_ps [expr {$stop_ns * 1000.0}]
set deck [file join $folder lane.sp]
set deck_text "* ilium-rx transistor lane, $channel channel, 800 mVppd PRBS7
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/rx_afe.spice
.include $root/spice/rx_dfe.spice
.include $root/spice/rx_demux.spice
.include $root/spice/rx_tree.spice
.include $root/spice/rx_lane.spice
.include $root/channel/$channel.spice

* SUPPLIES
vcc_afe vcc_afe 0 {vcc}
vcc_dfe vcc_dfe 0 {vcc}
vcc_dmx vcc_dmx 0 {vcc}
vcc_c2c vcc_c2c 0 {vcc}
vdd vdd 0 {vdd}
vdd_tree vdd_tree 0 {vdd}

* BENCH DRIVER AND CHANNEL
vsrcp srcp 0 pwl([join $data_p { }])
vsrcn srcn 0 pwl([join $data_n { }])
rsrcp srcp drvp 50
rsrcn srcn drvn 50
cacp drvp chp 100n
cacn drvn chn 100n
xchp chp padp chan_$channel
xchn chn padn chan_$channel

* BENCH CLOCK
vclkp clksp 0 pulse(-$clock_swing $clock_swing [format %.3fp $clock_delay_ps] 15p 15p 47.5p 125p)
vclkn clksn 0 pulse($clock_swing -$clock_swing [format %.3fp $clock_delay_ps] 15p 15p 47.5p 125p)
rclkp clksp clkdp 50
rclkn clksn clkdn 50
cclkp clkdp clkp 100n
cclkn clkdn clkn 100n

* RESET
vrstn rstn_src 0 pwl(0 0 [format %.2fp $rstn_ps] 0 [format %.2fp [expr {$rstn_ps + 50.0}]] {vdd})
rrstn rstn_src rstn 200

* CODES
$code_lines

* LANE
xlane padp padn clkp clkn rstn [join $code_ports { }]
+ b0 b1 b2 b3 b4 b5 b6 b7 err_e err_o ck2
+ q0 q1 q2 q3 q4 q5 q6 q7 eq_e eq_o clk250
+ sum_ep sum_en sum_op sum_on ckp ckn vterm
+ vcc_afe vcc_dfe vcc_dmx vcc_c2c vdd vdd_tree 0 rx_lane

* WORD GEARBOX
aword_in \[clk250 rstn q0 q1 q2 q3 q4 q5 q6 q7\] \[d_clk250 d_rstn d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7\] word_adc
.model word_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
azero d_zero word_low
.model word_low d_pulldown(load=0)
agearbox \[[join $gearbox_inputs { }]\]
+ \[[join $gearbox_outputs { }]\] word_gearbox
.model word_gearbox d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]
aword_out \[w0 w1 w2 w3 w4 w5 w6 w7 w64 w65 w66 w67 w68 w69 w70 w71 word_clk_d\]
+ \[word0 word1 word2 word3 word4 word5 word6 word7 word64 word65 word66 word67 word68 word69 word70 word71 word_clk\] word_dac
.model word_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* START STATE

.tran 1p [format %.1fp $stop_ps] 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata lane_wave.txt v(padp) v(padn) v(vterm) v(sum_ep) v(sum_en) v(sum_op) v(sum_on) v(ckp) v(ckn)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(err_e) v(err_o) v(ck2)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clk250)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
+ v(word64) v(word65) v(word66) v(word67) v(word68) v(word69) v(word70) v(word71) v(word_clk)
+ i(vcc_afe) i(vcc_dfe) i(vcc_dmx) i(vcc_c2c) i(vdd) i(vdd_tree)
.endc
.end"

# START STATE
# Newton does not find the lane's operating point from zero, and a transient start would leave
# the 100 nF coupling capacitors uncharged. The start deck is the lane as DC sees it, without
# the coupling capacitors and the gearbox, powered up by a transient with the supplies ramped
# over 10 ns. Its final node voltages become nodesets for the real operating point.
set start_deck [file join $folder lane_start.sp]
set start_table [file join $folder lane_start.txt]
set start_lines {}
set keep 1
foreach line [split $deck_text \n] {
    if {[regexp {^c(ac|clk)[pn] } $line]} { continue }
    if {$line eq "* WORD GEARBOX"} { set keep 0 }
    if {[string match .tran* $line]} {
        lappend start_lines .control "optran 1 0 0 20p 50n 10n" op "print all > $start_table" .endc .end
        break
    }
    if {$keep} { lappend start_lines $line }
}
set fh [open $start_deck w]
puts $fh [join $start_lines \n]
close $fh
file delete -force $start_table
set start_log [file join $folder lane_start.log]
if {[catch {exec ngspice -b $start_deck > $start_log 2>@1} message] || ![file exists $start_table]} {
    puts stderr "lane.tcl: the start deck failed; see $start_log"
    exit 1
}
set nodesets {}
set fh [open $start_table]
foreach line [split [read $fh] \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]
        && ![string match *#* $name] && ![string match *branch* $name]} {
        lappend nodesets ".nodeset v($name)=$value"
    }
}
close $fh
set fh [open $deck w]
puts $fh [string map [list "* START STATE\n" "* START STATE\n[join $nodesets \n]\n"] $deck_text]
close $fh

# RUN
set started [clock milliseconds]
set log [file join $folder lane.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "lane.tcl: ngspice failed: $message; see $log"
    exit 1
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set fh [open $log]
set text [read $fh]
close $fh
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted} $line]} {
        puts stderr "lane.tcl: ngspice reported: $line; see $log"
        exit 1
    }
}

# MEASURE
set measure [list python3 -m measure.lane --wave [file join $folder lane_wave.txt] \
    --sent [file join $folder sent_bits.txt] --ui-ps $ui_ps --start-ns $compare_ns --word-start-ns $word_compare_ns \
    --order $branch_order --error-pairs $error_pairs --vcc $env(SIGNOFF_VCC) --vdd $env(SIGNOFF_VDD)]
if {[catch {exec {*}$measure 2>@1} figures]} {
    puts stderr "lane.tcl: measurement failed: $figures"
    exit 1
}
puts $figures
puts "clock_phase_ps = $clock_phase_ps"
puts "run_seconds = $seconds"
