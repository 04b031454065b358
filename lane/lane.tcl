#!/usr/bin/env tclsh
# Usage: tclsh lane/lane.tcl [--channel long|short]
# signoff runs it as the lane bench and sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
# LANE_CHANNEL=short in the environment does what --channel short does (make lane-short).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches bench.tcl]
source [file join $root lane gearbox.tcl]
source [file join $root model characterise.tcl]

# OPTIONS
set channel [expr {[info exists env(LANE_CHANNEL)] ? $env(LANE_CHANNEL) : "long"}]
foreach {option value} $argv {
    switch -- $option {
        --channel { set channel $value }
        default   { puts stderr "lane.tcl: unknown option $option"; exit 2 }
    }
}
if {$channel ni {long short}} {
    puts stderr "lane.tcl: --channel is long or short"
    exit 2
}

set folder [signoff_folder lane.tcl]

# CHARACTERISATION, MODEL AND TRAINING
# The blocks are characterised at this corner, rx_ctrl trains on the model built from them,
# and the transistor lane then runs on the codes it settled on, with the clock phase that the
# model takes from the characterised clock and data paths. dlev goes back to zero in the
# transistor lane, so each error bit must equal its paired data bit.
proc run_python {what args} {
    if {[catch {exec python3 {*}$args 2>@1} output]} {
        puts stderr "lane.tcl: $what failed: $output"
        exit 1
    }
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "lane.tcl: no $name in:\n$text"
        exit 1
    }
    return $value
}

set char [file join $folder char]
if {[catch {characterise $root $char} message]} {
    puts stderr "lane.tcl: characterisation failed: $message"
    exit 1
}
set codes_file [file join $folder codes.txt]
set training [run_python training -m logic.train --char $char --channel $channel --swing 800 --out $codes_file]
set codes [dict create]
foreach name {vga_code att ctle_code h1_code trim_de trim_do trim_ee trim_eo dlev_code} {
    dict set codes $name [expr {int([figure $training $name])}]
}
set trained_dlev [dict get $codes dlev_code]
dict set codes dlev_code 0
dict set codes mute 0
set codes_origin "trained by rx_ctrl on the model at $env(SIGNOFF_CORNER), $channel channel, 800 mVppd (dlev $trained_dlev in training, 0 here)"

set phase [run_python "clock phase" -m model.lane phase --char $char --channel $channel --swing 800 --codes $codes_file]
set clock_phase_ps [figure $phase clock_phase_ps]
set aperture_ps [figure $phase latch_aperture_ps]
set phase_origin "from the model's eye centre and the characterised clock path at $env(SIGNOFF_CORNER)"

# The main cursor is held against the error latch's clocked threshold of the code that training
# settled on, because that is the level the AGC loop drives the data to.
set threshold [run_python "dlev threshold" -m model.lane threshold --char $char --code $trained_dlev]
set threshold_mv [figure $threshold dlev_threshold_mv]

# TIMING
# Bit k leaves the source in [k UI, (k+1) UI). The lane powers up from zero: supplies and
# codes ramp over ramp_ns while the bench data and clock already run, and rstn is released
# reset_cycles bench clock periods later, once the bias has settled (8.1 ns; the bias bench
# gives 5.5 to 8.5 ns after the ramp). The branches are compared from 2 ns after the release,
# when the dividers and the demux have made their first full slots. The CMOS tree holds 17
# branch slots (8.5 ns), and the gearbox's word_clk rises 1 ns after every second clk_250
# edge, so the first word whose bits all came after the release is sampled 26.6 ns (tt) to
# 27.3 ns (slow) after it. The word sampled 8 ns earlier takes its first half from tree
# outputs launched about 7.6 ns after the release at tt, less than the tree's 17 slots, so
# it is not compared. The word is compared from 21 ns after the release.
# The summer eye, its cursors and the model agreement take only the decisions from where the
# measurement finds the summers settled (measure/lane.py prints its criterion). That needs a
# PRBS7 period and a 4 ns window (159 decisions, 19.9 ns) at each summer, so the summers must
# settle within 8.6 ns of the release, or the eye figures are left out and their rows read
# as not measured.
set ui_ps 62.5
set edge_ps 15.0
set ramp_ns 1.0
set reset_cycles 64
set compare_after_ns 2.0
set word_after_ns 21.0
set stop_after_ns 28.5

# BRANCH MAP
# Branch b of the demux carries bits 8n + (order(b) + rotation) mod 8, and each error bit is
# paired with the data bit of one branch. The cyclic order and the pairs follow from the demux
# wiring in spice/rx_demux.spice. The rotation moves with the channel's delay and with the
# divider phase that the reset release sets, so the measurement finds the one rotation common
# to all eight branches and prints it; a branch wired out of order still shows as errors.
set branch_order 0,1,2,3,4,5,6,7
set error_pairs err_e=6,err_o=7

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

# RESET
# rstn is released 100 ps after a falling edge of the bench clock. The CML dividers take a
# release between 45 and 110 ps after a falling edge of the latch clock into the same phase at
# every corner, and the latch clock lags the bench clock by the clock receiver's delay.
set clock_delay_ps [expr {$clock_phase_ps + $ui_ps / 2.0}]
set rstn_ps [expr {$clock_delay_ps + $edge_ps / 2.0 + $ui_ps + ($reset_cycles - 1) * 2 * $ui_ps + 100.0 - 25.0}]
set rstn_ns [expr {$rstn_ps / 1000.0}]
set compare_ns [expr {$rstn_ns + $compare_after_ns}]
set word_compare_ns [expr {$rstn_ns + $word_after_ns}]
set stop_ns [expr {$rstn_ns + $stop_after_ns}]
set bits [expr {int(ceil($stop_ns * 1000.0 / $ui_ps)) + 2}]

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
proc ramp {level} {
    global ramp_ns
    return "pwl(0 0 ${ramp_ns}n {$level})"
}

proc bit_sources {prefix value width} {
    set lines {}
    for {set i 0} {$i < $width} {incr i} {
        set bit [expr {($value >> $i) & 1}]
        lappend lines "v${prefix}_$i ${prefix}_$i 0 [ramp "vdd*$bit"]"
    }
    return [join $lines \n]
}

proc signed_bits {value width} {
    return [expr {$value < 0 ? $value + (1 << $width) : $value}]
}

set code_lines [join [list \
    [bit_sources vga_k [dict get $codes vga_code] 6] \
    "vatt att 0 [ramp "vdd*[dict get $codes att]"]" \
    [bit_sources ctle_c [dict get $codes ctle_code] 3] \
    "vmute mute 0 [ramp "vdd*[dict get $codes mute]"]" \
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
set clock_swing 0.2

# WORD GEARBOX
set vvp [file join $folder rx_gearbox.vvp]
if {[catch {gearbox_compile $root $vvp} message]} {
    puts stderr "lane.tcl: iverilog failed: $message"
    exit 1
}
set gearbox_inputs [gearbox_inputs]
set gearbox_outputs [gearbox_outputs]

# START LEVELS
# The 100 nF coupling capacitors would take microseconds to charge through 50 ohm, and a
# capacitor given its charge at t=0 puts the pads at their common mode while the supplies are
# still at zero, which ends in a NaN inside the VBIC model. So the bench sources carry the
# receivers' common mode as a DC level that ramps with the supplies, and the capacitors stay
# uncharged. Behind an AC coupling the source's DC level is free, so the receivers see the
# same signal as from a source at zero. The common modes come from an operating point of the
# receivers at this corner.
regsub -all {pwl\(0 0 [0-9.]+n (\{[^\}]*\})\)} $code_lines {\1} dc_code_lines
set receivers [dict create \
    pad_cm [list "xafe padp padn [join [lrange $code_ports 0 10] { }] outp outn vterm vbn vgn vcc vdd 0 rx_afe" \
                padp padn] \
    clock_cm [list "xclk clkp clkn ckp ckn vcas vcas_out vbn vcc 0 clk_rx" clkp clkn]]
# One deck a receiver, because ngspice steps gmin over the whole circuit and the two converge
# only apart.
dict for {name receiver} $receivers {
    lassign $receiver instance positive negative
    set levels_deck [file join $folder lane_$name.sp]
    set fh [open $levels_deck w]
    puts $fh "* ilium-rx lane input common mode ($name)
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/rx_afe.spice

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
$dc_code_lines

xbias vbn vgn vterm vcc vdd 0 bias
$instance

.control
op
let $name = (v($positive) + v($negative)) / 2
echo \"$name = \$&$name\"
.endc
.end"
    close $fh
    set levels_log [file join $folder lane_$name.log]
    catch {exec ngspice -b $levels_deck > $levels_log 2>@1}
    set fh [open $levels_log]
    set text [read $fh]
    close $fh
    if {![regexp "\n$name = (\\S+)" $text -> value] || ![string is double -strict $value]
        || $value <= 0.5 || $value >= $env(SIGNOFF_VCC)} {
        puts stderr "lane.tcl: no $name from its operating point; see $levels_log"
        exit 1
    }
    set $name $value
}

# TWO DECKS
# The lane runs as two decks, so that the CMOS back end is not stepped at the 1.2 ps that the
# 16 Gb/s front end needs. The CML deck holds everything up to the c2c outputs, where branch 0
# and the two error bits carry the same 16 fF of input gates and wire as branches 1 to 7, and
# ck2 the 3 fF that the first divider's clock input draws in the CMOS deck. The CMOS deck then
# runs the clock tree, branch 0's tree, the error flops and the word gearbox from those four
# waveforms and the reset, taken from the CML deck within 10 mV. The tree's kickback into the
# c2c outputs is the only coupling that this leaves out.
set lane_path [file join $root spice rx_lane.spice]
set lane_ports [subckt_ports $lane_path rx_lane]
set cmos_models {rx_clktree rx_tree rx_err}
set cml_lines {}
set cmos_lines {}
set cmos_nets {}
foreach line [subckt_body $lane_path rx_lane] {
    lassign [instance_model $line] nodes model
    if {$model in $cmos_models} {
        lappend cmos_lines $line
        foreach node $nodes { dict set cmos_nets $node 1 }
    }
}
set handed {b0 err_e err_o ck2 rstn}
foreach line [subckt_body $lane_path rx_lane] {
    lassign [instance_model $line] nodes model
    if {$model in $cmos_models} { continue }
    set net [lindex $nodes 0]
    if {$model eq "cparasitic" && [dict exists $cmos_nets $net] && $net ni $handed} {
        lappend cmos_lines $line
    } else {
        lappend cml_lines $line
    }
}
foreach net {b0 err_e err_o} { lappend cml_lines "xload_$net $net vss cparasitic C=16f" }
lappend cml_lines "xload_ck2 ck2 vss cparasitic C=3f"
set cmos_outputs {q0 q1 q2 q3 q4 q5 q6 q7 eq_e eq_o clk250 vdd_tree}
set cml_ports {}
foreach port $lane_ports {
    if {$port ni $cmos_outputs} { lappend cml_ports $port }
}
set cmos_ports {ck2 rstn b0 err_e err_o q0 q1 q2 q3 q4 q5 q6 q7 eq_e eq_o clk250 vdd vdd_tree vss}
proc line_nets {lines} {
    set nets {}
    foreach line $lines {
        foreach node [lindex [instance_model $line] 0] { dict set nets $node 1 }
    }
    return [dict keys $nets]
}
set cml_nets [line_nets $cml_lines]
foreach net [line_nets $cmos_lines] {
    if {$net in $cml_nets && $net ni [concat $handed vdd vss]} {
        puts stderr "lane.tcl: net $net of rx_lane is in both decks but not handed over"
        exit 1
    }
}
set cml_nodes [lreplace $cml_ports end end 0]
set cmos_nodes [lreplace $cmos_ports end end 0]
if {[lindex $cml_ports end] ne "vss"} {
    puts stderr "lane.tcl: rx_lane's last port is not vss"
    exit 1
}

proc wrap {words} {
    set lines {}
    for {set i 0} {$i < [llength $words]} {incr i 12} {
        lappend lines [join [lrange $words $i [expr {$i + 11}]] { }]
    }
    return [join $lines "\n+ "]
}

proc supply_lines {names} {
    set lines {}
    foreach name $names {
        set level [expr {[string match vcc* $name] ? "vcc" : "vdd"}]
        lappend lines "$name $name 0 [ramp $level]"
    }
    return [join $lines \n]
}

set stop_ps [expr {$stop_ns * 1000.0}]

# CML DECK
# With no XSPICE device in it, ngspice would keep its default trtol of 7, so the deck sets the
# 1 that the single lane deck ran at (note "The lane's time step under the word gearbox").
set cml_vectors {v(padp) v(padn) v(vterm) v(sum_ep) v(sum_en) v(sum_op) v(sum_on) v(ckp) v(ckn)
    v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(err_e) v(err_o) v(ck2) v(rstn)
    vcc_afe#branch vcc_dfe#branch vcc_dmx#branch vcc_c2c#branch vdd#branch}
set cml_columns [string map {vcc_afe#branch i(vcc_afe) vcc_dfe#branch i(vcc_dfe) vcc_dmx#branch i(vcc_dmx)
    vcc_c2c#branch i(vcc_c2c) vdd#branch i(vdd)} $cml_vectors]
set cml_text "* ilium-rx transistor lane to the c2c outputs, $channel channel, 800 mVppd PRBS7
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/rx_afe.spice
.include $root/spice/rx_dfe.spice
.include $root/spice/rx_demux.spice
.include $root/channel/$channel.spice

.subckt rx_lane_cml [wrap $cml_ports]
[join $cml_lines \n]
.ends rx_lane_cml

* SUPPLIES
[supply_lines {vcc_afe vcc_dfe vcc_dmx vcc_c2c vdd}]

* BENCH DRIVER AND CHANNEL
vsrcp srcp 0 pwl([join $data_p { }])
vsrcn srcn 0 pwl([join $data_n { }])
vcmp cmp srcp [ramp $pad_cm]
vcmn cmn srcn [ramp $pad_cm]
rsrcp cmp drvp 50
rsrcn cmn drvn 50
cacp drvp chp 100n
cacn drvn chn 100n
xchp chp padp chan_$channel
xchn chn padn chan_$channel

* BENCH CLOCK
vclkp clksp 0 pulse(-$clock_swing $clock_swing [format %.3fp $clock_delay_ps] 15p 15p 47.5p 125p)
vclkn clksn 0 pulse($clock_swing -$clock_swing [format %.3fp $clock_delay_ps] 15p 15p 47.5p 125p)
vclkcmp clkcmp clksp [ramp $clock_cm]
vclkcmn clkcmn clksn [ramp $clock_cm]
rclkp clkcmp clkdp 50
rclkn clkcmn clkdn 50
cclkp clkdp clkp 100n
cclkn clkdn clkn 100n

* RESET
vrstn rstn_src 0 pwl(0 0 [format %.2fp $rstn_ps] 0 [format %.2fp [expr {$rstn_ps + 50.0}]] {vdd})
rrstn rstn_src rstn 200

* CODES
$code_lines

* LANE
xlane [wrap $cml_nodes]
+ rx_lane_cml

* RUN
* From zero, with Gear integration (note 'Lane start: a power-up transient from zero').
.option method=gear trtol=1
.tran 1p [format %.1fp $stop_ps] 0 2p uic
.control
save [wrap $cml_vectors]
run
set wr_singlescale
set wr_vecnames
wrdata lane_cml_wave.txt [wrap $cml_columns]
.endc
.end"

# CMOS DECK
# The XSPICE gearbox would set trtol to 1 here too. This deck gives only the decided bits and
# the CMOS supply current, so it runs at ngspice's default of 7 and a step of at most 10 ps.
set cmos_columns {v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clk250)
    v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
    v(word64) v(word65) v(word66) v(word67) v(word68) v(word69) v(word70) v(word71) v(word_clk)
    i(vdd) i(vdd_tree)}
set cmos_vectors [string map {i(vdd) vdd#branch i(vdd_tree) vdd_tree#branch} $cmos_columns]
set cmos_text "* ilium-rx transistor lane from the c2c outputs, CMOS back end and word gearbox
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/rx_tree.spice

.subckt rx_lane_cmos [wrap $cmos_ports]
[join $cmos_lines \n]
.ends rx_lane_cmos

* SUPPLIES
[supply_lines {vdd vdd_tree}]

* C2C OUTPUTS AND RESET FROM THE CML DECK
.include lane_cmos_sources.spice

* BACK END
xback [wrap $cmos_nodes]
+ rx_lane_cmos

* WORD GEARBOX
* The gearbox's reset is asynchronous, and Verilog applies it only on a falling edge. A rstn
* that is low from t=0 has none, and clk_250 stands still during reset, so the gearbox's copy
* of rstn falls once while the supplies are still near zero.
vrstn_rtl rstn_rtl 0 pwl(0 0 10p {vdd} 20p {vdd} 30p 0 [format %.2fp $rstn_ps] 0 [format %.2fp [expr {$rstn_ps + 50.0}]] {vdd})
aword_in \[clk250 rstn_rtl q0 q1 q2 q3 q4 q5 q6 q7\] \[d_clk250 d_rstn d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7\] word_adc
.model word_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
azero d_zero word_low
.model word_low d_pulldown(load=0)
agearbox \[[join $gearbox_inputs { }]\]
+ \[[join $gearbox_outputs { }]\] word_gearbox
.model word_gearbox d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]
aword_out \[w0 w1 w2 w3 w4 w5 w6 w7 w64 w65 w66 w67 w68 w69 w70 w71 word_clk_d\]
+ \[word0 word1 word2 word3 word4 word5 word6 word7 word64 word65 word66 word67 word68 word69 word70 word71 word_clk\] word_dac
.model word_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* RUN
.option method=gear
.tran 1p [format %.1fp $stop_ps] 0 10p uic
.control
save [wrap $cmos_vectors]
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata lane_cmos_wave.txt [wrap $cmos_columns]
.endc
.end"

foreach {name text} [list lane_cml.sp $cml_text lane_cmos.sp $cmos_text] {
    set fh [open [file join $folder $name] w]
    puts $fh $text
    close $fh
}

# RUN
# ngspice runs in the run folder and names the gearbox and the wave files without a path,
# because it lowercases model parameters, paths included.
proc run_deck {folder name} {
    if {[catch {exec bash -c "cd '$folder' && TIMEFORMAT='%U %S %R' && { time ngspice -b $name.sp > $name.log 2>&1 ; } 2> $name.cpu"} message]} {
        puts stderr "lane.tcl: ngspice failed on $name.sp: $message; see [file join $folder $name.log]"
        exit 1
    }
    set fh [open [file join $folder $name.log]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted} $line]} {
            puts stderr "lane.tcl: ngspice reported: $line; see [file join $folder $name.log]"
            exit 1
        }
    }
    set fh [open [file join $folder $name.cpu]]
    set times [read $fh]
    close $fh
    if {[llength $times] != 3} {
        puts stderr "lane.tcl: no CPU time for $name.sp"
        exit 1
    }
    lassign $times user system wall
    return [list [expr {$user + $system}] $wall]
}

lassign [run_deck $folder lane_cml] cml_cpu cml_wall
set handover [run_python "hand-over to the CMOS deck" -m lane.waves sources --wave [file join $folder lane_cml_wave.txt] \
    --nets [join $handed ,] --tolerance-mv 10.0 --out [file join $folder lane_cmos_sources.spice]]
lassign [run_deck $folder lane_cmos] cmos_cpu cmos_wall
run_python "wave merge" -m lane.waves merge --first [file join $folder lane_cml_wave.txt] \
    --second [file join $folder lane_cmos_wave.txt] --sum "i(vdd)" --out [file join $folder lane_wave.txt]
set cpu_seconds [expr {$cml_cpu + $cmos_cpu}]
set wall [expr {$cml_wall + $cmos_wall}]

# MEASURE
set measure [list python3 -m measure.lane --wave [file join $folder lane_wave.txt] \
    --sent [file join $folder sent_bits.txt] --ui-ps $ui_ps --start-ns $compare_ns --word-start-ns $word_compare_ns \
    --order $branch_order --error-pairs $error_pairs --vcc $env(SIGNOFF_VCC) --vdd $env(SIGNOFF_VDD) \
    --aperture-ps $aperture_ps --threshold-mv $threshold_mv]
if {[catch {exec {*}$measure 2>@1} figures]} {
    puts stderr "lane.tcl: measurement failed: $figures"
    exit 1
}
puts $figures

# MODEL AGAINST TRANSISTORS
# The model's eye is taken over the same sent bits as the transistors' settled eye. A lane
# with no settled eye window has no agreement figure either, so its row reads as not measured.
if {[figure $figures eye_settled] == 1} {
    set eye_height [figure $figures eye_height_mv]
    set first_bit [expr {int([figure $figures eye_first_bit])}]
    set last_bit [expr {int([figure $figures eye_last_bit])}]
    set agreement [run_python "model comparison" -m model.lane agree --char $char --channel $channel --swing 800 \
        --codes $codes_file --sent [file join $folder sent_bits.txt] --eye-height-mv $eye_height \
        --first-bit $first_bit --last-bit $last_bit]
    puts $agreement
} else {
    puts stderr "lane.tcl: the summers never settled within the run, so no eye and no model agreement"
}
puts "codes: $codes_origin"
puts "clock phase: $phase_origin"
puts $training
puts $phase
puts $threshold
puts "reset_release_ns = [format %.3f $rstn_ns]"
puts "pad_cm_start_v = [format %.4f $pad_cm]"
puts "clock_cm_start_v = [format %.4f $clock_cm]"
puts "cpu_seconds = [format %.1f $cpu_seconds]"
puts "cpu_seconds_cml = [format %.1f $cml_cpu]"
puts "cpu_seconds_cmos = [format %.1f $cmos_cpu]"
puts $handover
puts "wall_seconds = $wall"
puts "simulated_ns = [format %.3f $stop_ns]"
