# Block characterisation for the statistical model, written as plain tables into one folder.

if {![llength [info procs write_spiceinit]]} {
    source [file join [file dirname [file normalize [info script]]] .. benches bench.tcl]
}

# SETTINGS
namespace eval char {
    variable ref_vga 32
    variable ref_att 0
    variable ref_ctle 4
    variable freq_step 50e6
    variable freq_points 800
    variable h1_input 0.35               ;# summer input that decides the odd latch against the even h1
    variable sweep_stop 0.2              ;# latch threshold sweep, summer input
    variable sweep_step 0.005
    variable hold_trims {24 31 -32}      ;# trim codes that break a holding latch's symmetry
    variable ramp_ns 20.0
    variable settle_ns 3.0
    variable clock_swing 0.2
    variable aperture_input 0.1          ;# summer input step, either side
    variable aperture_first -30.0        ;# ps from the decision estimate, at the summer input
    variable aperture_step 2.0
    variable aperture_periods 16
    variable ampm_cases {
        {200 0 0} {200 0 63} {200 1 0} {200 1 63}
        {1000 0 0} {1000 0 63} {1000 1 0} {1000 1 63}
    }
    variable sensitivity_sure 0.1        ;# summer input of the sure bits
    variable sensitivity_reach 0.05      ;# summer input either side of the static threshold the search covers
    variable sensitivity_decisions 10    ;# searched decisions after a zero and after a one
    variable sensitivity_held 0.075      ;# held level that counts as resolved, about half a sure one
    variable clocked_codes {0 16 32 48 63}
    variable clocked_reach 4e-3          ;# widest dlev slope the search covers, V a code
    variable clocked_decisions 10        ;# searched decisions, each code after zeros and after ones
    variable clocked_ratio 0.6           ;# each search step against the one before
    variable clocked_sure 0.15           ;# the sure decision before every searched one
    variable clocked_settle 3            ;# decision pairs after a code change
    variable dfe_ports {inp inn clkp clkn de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn sum_ep
        sum_en sum_op sum_on}
    variable cpu_seconds 0.0
}

proc char::fail {message} {
    error "characterise: $message"
}

proc char::env_value {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        char::fail "$name is not set"
    }
    return $env($name)
}

proc char::number {name} {
    set value [char::env_value $name]
    if {![string is double -strict $value]} {
        char::fail "$name is not a number: $value"
    }
    return $value
}

# CODE BUSES
proc char::bits {code width} {
    if {$code < 0} { set code [expr {$code + (1 << $width)}] }
    set bits {}
    for {set i 0} {$i < $width} {incr i} { lappend bits [expr {($code >> $i) & 1}] }
    return $bits
}

proc char::sources {prefix width} {
    set lines {}
    for {set i 0} {$i < $width} {incr i} { lappend lines "v${prefix}_$i ${prefix}_$i 0 0" }
    return [join $lines \n]
}

proc char::alters {prefix code width} {
    variable vdd
    set lines {}
    set i 0
    foreach bit [char::bits $code $width] {
        lappend lines "alter v${prefix}_$i dc=[expr {$bit * $vdd}]"
        incr i
    }
    return [join $lines \n]
}

proc char::ports {prefix width} {
    set names {}
    for {set i 0} {$i < $width} {incr i} { lappend names ${prefix}_$i }
    return [join $names { }]
}

proc char::ac_line {} {
    variable freq_step
    variable freq_points
    return "ac lin $freq_points [expr {$freq_step}] [expr {$freq_step * $freq_points}]"
}

# DECK RUNNER
# A deck runs in the work folder beside the kit's .spiceinit. Its CPU time is added up, and an
# ngspice error, a failed operating point or a missing output ends the characterisation.
# User and system seconds of a deck that has run, 0 where its time was not written.
proc char::cpu_of {name} {
    variable work
    if {[catch {open [file join $work $name.cpu]} fh]} { return 0.0 }
    set times [read $fh]
    close $fh
    if {[llength $times] == 2 && [string is double -strict [lindex $times 0]] && [string is double -strict [lindex $times 1]]} {
        return [expr {[lindex $times 0] + [lindex $times 1]}]
    }
    return 0.0
}

proc char::run {name text outputs} {
    return [lindex [char::run_all [list [list $name $text $outputs]]] 0]
}

# Decks that need nothing from each other run side by side, one ngspice each; the text of
# each log comes back in their order.
proc char::run_all {decks} {
    char::start $decks
    return [char::finish $decks]
}

# Starts decks in the background, so that a deck that needs nothing from those running can
# go on beside them.
proc char::start {decks} {
    variable work
    set script {}
    foreach deck $decks {
        lassign $deck name text outputs
        set fh [open [file join $work $name.sp] w]
        puts $fh $text
        close $fh
        foreach output $outputs { file delete -force [file join $work $output] }
        file delete -force [file join $work $name.status] [file join $work $name.cpu]
        append script "( { time ngspice -b $name.sp > $name.log 2>&1 ; } 2> $name.cpu ; echo \$? > $name.status ) > /dev/null 2>&1 & "
    }
    exec bash -c "cd '$work' || exit 1; TIMEFORMAT='%U %S'; $script"
}

# Waits for started decks and checks them; the text of each log comes back in their order.
proc char::finish {decks} {
    variable work
    variable cpu_seconds
    foreach deck $decks {
        set name [lindex $deck 0]
        set status [file join $work $name.status]
        while {![file exists $status] || [file size $status] == 0} { after 500 }
    }

    set texts {}
    foreach deck $decks {
        lassign $deck name text outputs
        set log [file join $work $name.log]
        set cpu_seconds [expr {$cpu_seconds + [char::cpu_of $name]}]
        set status ""
        if {![catch {open [file join $work $name.status]} fh]} {
            set status [string trim [read $fh]]
            close $fh
        }
        if {$status ne "0"} { char::fail "$name: ngspice failed (exit status '$status'); see $log" }
        if {[catch {open $log} fh]} { char::fail "$name: no log; see $work" }
        set text [read $fh]
        close $fh
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|DC solution failed|transient op started|no such vector} $line]} {
                char::fail "$name: ngspice reported: [string trim $line]; see $log"
            }
        }
        foreach output $outputs {
            if {![file exists [file join $work $output]]} { char::fail "$name: no $output; see $log" }
        }
        lappend texts $text
    }
    return $texts
}

# A value that a deck echoed as "name = value".
proc char::value {text name deck} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]
        || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        char::fail "$deck: no numeric $name in the log"
    }
    return $value
}

proc char::header {title} {
    global env
    variable root
    return "* $title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/rx_afe.spice
.include $root/spice/rx_dfe.spice
.include $root/spice/rx_demux.spice

* SUPPLIES AND BIAS
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vvss vss 0 0
xbias vbn vgn vterm vcc vdd vss bias"
}

# FRONT END
# ngspice finds no operating point for the front end and the DFE in one deck (nor with the
# clock receiver removed), so the front end is measured open at the 30 fF wire and the DFE
# input on its own. measure_char.py joins them as a Thevenin source and its load, with the
# open voltage for every code and the output impedance for every CTLE code. The VGA codes do
# not reach the CTLE output stage, so they use the impedance at ref_ctle.
proc char::afe_circuit {} {
    return "
* SOURCE
* 50 ohm a side, AC-coupled, so the pads keep the vterm common mode
vs s 0 dc 0 ac 1
es sp 0 s 0 0.5
en sn 0 s 0 -0.5
rsp sp cp 50
rsn sn cn 50
ccp cp padp 10n
ccn cn padn 10n

* CODES
[char::sources vga_k 6]
vatt att 0 0
[char::sources ctle_c 3]
vmute mute 0 0

* FRONT END AND WIRE TO THE DFE
xafe padp padn [char::ports vga_k 6] att [char::ports ctle_c 3] mute inp inn vterm vbn vgn vcc vdd vss rx_afe
xwire_p inp vss cparasitic C=30f
xwire_n inn vss cparasitic C=30f
iout inp inn dc 0 ac 0"
}

# The VGA codes at each att and the CTLE codes run as three decks side by side, each from the
# reference codes; the first also gives the common mode handed to the DFE decks.
proc char::frontend {} {
    variable ref_vga
    variable ref_att
    variable ref_ctle
    variable vdd
    set ac [char::ac_line]
    set parts {}
    foreach {att first last} {0 0 31 0 32 63 1 0 31 1 32 63} {
        set outputs {}
        set steps [list "alter vatt dc=[expr {$att * $vdd}]"]
        for {set code $first} {$code <= $last} {incr code} {
            set file fe_vga_${att}_$code.txt
            lappend outputs $file
            lappend steps [char::alters vga_k $code 6] $ac \
                "let h = (v(inp) - v(inn)) / (v(padp) - v(padn))" "wrdata $file h"
            if {$code == $ref_vga} {
                lappend outputs zin_$att.txt
                lappend steps "let z = (v(padp) - v(padn)) / ((v(sp) - v(cp)) / 50)" "wrdata zin_$att.txt z"
            }
            lappend steps "destroy all"
        }
        lappend parts [list frontend_vga${att}_$first $outputs $steps]
    }
    set outputs {}
    set steps {}
    for {set code 0} {$code < 8} {incr code} {
        lappend outputs fe_ctle_$code.txt zout_$code.txt
        lappend steps [char::alters ctle_c $code 3] $ac \
            "let h = (v(inp) - v(inn)) / (v(padp) - v(padn))" "wrdata fe_ctle_$code.txt h" "destroy all" \
            "alter vs ac=0" "alter iout ac=1" $ac \
            "let z = v(inp) - v(inn)" "wrdata zout_$code.txt z" "destroy all" \
            "alter vs ac=1" "alter iout ac=0"
    }
    lappend parts [list frontend_ctle $outputs $steps]

    set decks {}
    foreach part $parts {
        lassign $part name outputs steps
        # common mode handed to the DFE decks, at the reference codes
        set op [expr {$name eq "frontend_vga0_0" ? "op
let out_cm = (v(inp) + v(inn)) / 2
echo \"out_cm = \$&out_cm\"
destroy all" : ""}]
        lappend decks [list $name "[char::header "front end open at the DFE wire, $name"]
[char::afe_circuit]

.control
save v(padp) v(padn) v(inp) v(inn) v(sp) v(cp)
set wr_singlescale
set wr_vecnames
option numdgt=8
[char::alters vga_k $ref_vga 6]
alter vatt dc=[expr {$ref_att * $vdd}]
[char::alters ctle_c $ref_ctle 3]
$op
[join $steps \n]
.endc
.end" $outputs]
    }
    set texts [char::run_all $decks]
    return [char::value [lindex $texts 0] out_cm frontend_vga0_0]
}

# DFE
# bias and the real rx_dfe, its data input set by ideal sources about the CTLE's output
# common mode and its clock held static through 50 ohm a side. With ckn high the even data
# and error latches track and the odd ones hold, and with ckp high the other way round.
# ngspice redoes the operating point for every DC sweep and every outer step, at several CPU
# seconds each, so the DC characteristics are read in one slow transient instead, with the
# codes and the input stepped and ramped by PWL sources.
proc char::pwl {points} {
    set words {}
    foreach {time value} $points { lappend words [format %.7gn $time] $value }
    return "pwl([join $words { }])"
}

# The schedule: a list of segments {kind code} with their times, and every source's points.
proc char::dfe_schedule {part first hold_trim} {
    variable vdd
    variable clock_swing
    variable h1_input
    variable sweep_stop
    variable ramp_ns
    variable settle_ns
    set held [expr {2 * $clock_swing}]
    set edge 2.0

    if {$part eq "thresholds"} {
        set state [dict create h1 0 dlev 0 trim_even 0 trim_odd $hold_trim vck -$held vd -$sweep_stop \
            seg 0 win 0]
    } else {
        set state [dict create h1 0 dlev 0 trim_even $hold_trim trim_odd 0 vck $held vd $h1_input \
            seg 0 win 0]
    }
    set points [dict create]
    dict for {name value} $state { dict set points $name [list 0 $value] }
    set now 0.0
    set segments {}

    # Every source keeps its level until now and then moves to the new one within an edge.
    set step {{changes} {
        upvar state state points points now now edge edge
        dict for {name value} $changes {
            if {[dict get $state $name] != $value} {
                if {[lindex [dict get $points $name] end-1] < $now} {
                    dict lappend points $name $now [dict get $state $name]
                }
                dict lappend points $name [expr {$now + $edge}] $value
                dict set state $name $value
            }
        }
        set now [expr {$now + $edge}]
    }}
    set hold {{ns} { upvar now now; set now [expr {$now + $ns}] }}
    set ramp {{name target ns} {
        upvar state state points points now now
        if {[lindex [dict get $points $name] end-1] < $now} {
            dict lappend points $name $now [dict get $state $name]
        }
        dict lappend points $name [expr {$now + $ns}] $target
        dict set state $name $target
        set now [expr {$now + $ns}]
    }}

    # trim thresholds, even phase tracking, a ramp up and a ramp down for every code
    set cases {}
    if {$part eq "thresholds"} {
        foreach code {-32 -16 0 16 31} { lappend cases trim $code }
    }
    set index $first
    foreach {kind code} $cases {
        apply $step [dict create dlev 0 trim_even $code]
        apply $hold $settle_ns
        foreach pass {up down} {
            incr index
            apply $step [dict create seg $index win 1]
            set target [expr {[dict get $state vd] < 0 ? $sweep_stop : -$sweep_stop}]
            apply $ramp vd $target $ramp_ns
            apply $step [dict create win 0]
            lappend segments $index $kind $code
        }
    }

    # h1, odd phase tracking, the even latches holding
    set codes [expr {$part eq "h1" ? {0 8 16 24 31} : {}}]
    foreach code $codes {
        foreach {side level} [list p $h1_input n -$h1_input] {
            incr index
            apply $step [dict create h1 $code vd $level seg $index]
            apply $hold $settle_ns
            apply $step [dict create win 1]
            apply $hold 1.0
            apply $step [dict create win 0]
            lappend segments $index h1$side $code
        }
    }
    return [list $points $segments $now]
}

proc char::dfe_circuit {cm points} {
    variable vdd
    set lines {}
    foreach {bus width control} {h1 5 h1 dlev 6 dlev trim_de 6 trim_even trim_ee 6 trim_even
        trim_do 6 trim_odd trim_eo 6 trim_odd} {
        for {set i 0} {$i < $width} {incr i} {
            set bit_points {}
            foreach {time code} [dict get $points $control] {
                lappend bit_points $time [expr {$vdd * [lindex [char::bits $code $width] $i]}]
            }
            lappend lines "v${bus}_$i ${bus}_$i 0 [char::pwl $bit_points]"
        }
    }
    return "
* DATA INPUT
vcm cm 0 $cm
vd dd 0 [char::pwl [dict get $points vd]] ac 1
eip inp cm dd 0 0.5
ein inn cm dd 0 -0.5

* CLOCK
* static, 50 ohm a side, vck differential
vcc_clock cmc 0 {0.66*vcc}
vck ckd 0 [char::pwl [dict get $points vck]]
ecp cs_p cmc ckd 0 0.5
ecn cs_n cmc ckd 0 -0.5
rcp cs_p clkp 50
rcn cs_n clkn 50

* CODES
[join $lines \n]

* SEGMENT MARKERS
vseg seg 0 [char::pwl [dict get $points seg]]
vwin win 0 [char::pwl [dict get $points win]]

* DFE
xdfe [join $char::dfe_ports { }]
+ [char::ports h1 5] [char::ports trim_de 6] [char::ports trim_do 6]
+ [char::ports trim_ee 6] [char::ports trim_eo 6] [char::ports dlev 6] vbn vgn vcc vdd vss rx_dfe"
}

# Thresholds are read where the tracking latch's output crosses zero while the summer input
# ramps slowly, as the mean of a ramp up and a ramp down. The npn13G2 self-heating lags the
# ramp by hundreds of ps and moved the data latch's crossing by about 6 mV either way at tt,
# the error latch's by under 1 mV. The mean also stands for the balanced data of the lane,
# whose pattern keeps both sides of a pair at one temperature.
# These are static thresholds. They leave out the clock kick, the latch's memory of its last
# decision and the regeneration near threshold. The dlev thresholds are therefore taken on
# the clock (the clocked deck below), where the decided threshold was about 55% of the static
# one at code 63 (note "Error latch threshold from dlev").
# The holding latches get a trim code of hold_trim, because a holding latch with nothing to
# break its symmetry stopped the operating point.
# h1 is the static step on the even summer output when the odd latch, tracking a summer
# input of h1_input, has fully decided one or zero, less the same at code 0. Its settling
# within the UI is left out (the dfe_timing bench measures it).
proc char::dfe_deck {part cm first hold_trim} {
    variable ramp_ns
    variable sweep_stop
    variable sweep_step
    # one time step for every sweep_step of the ramps
    set max_step [format %.4gn [expr {$ramp_ns * $sweep_step / (2.0 * $sweep_stop)}]]
    lassign [char::dfe_schedule $part $first $hold_trim] points segments stop
    set save "save v(inp) v(inn) v(sum_ep) v(sum_en) v(de_p) v(de_n) v(do_p) v(do_n) v(ee_p) v(ee_n)
+ i(eip) i(ein) v(seg) v(win)"
    set tran "tran $max_step [format %.7gn $stop] 0 $max_step
let y = v(sum_ep) - v(sum_en)
let de = v(de_p) - v(de_n)
let ee = v(ee_p) - v(ee_n)
let do = v(do_p) - v(do_n)
wrdata dfe_$part.txt v(seg) v(win) y de ee do"
    if {$part eq "thresholds"} {
        set title "DFE input, summer and latch thresholds, even phase tracking"
        set small "[char::ac_line]
let y = (i(ein) - i(eip)) / 2 / (v(inp) - v(inn))
wrdata dfe_yin.txt y
let s = (v(sum_ep) - v(sum_en)) / (v(inp) - v(inn))
wrdata dfe_summer.txt s
destroy all"
    } else {
        set title "DFE h1, odd phase tracking"
        set small ""
    }
    set deck "[char::header $title]
[char::dfe_circuit $cm $points]
.option method=gear

.control
$save
set wr_singlescale
set wr_vecnames
option numdgt=8
$small
$tran
.endc
.end"
    return [list $deck $segments]
}

# The clock is not switched within one run, because the latches that went into hold
# regenerated into a NaN there. An operating point with a holding latch failed for some
# trim codes and input levels and not for others, so a failed deck is tried again with the
# next code of hold_trims.
proc char::dfe {cm} {
    variable work
    variable hold_trims
    set lines {}
    set first 0
    foreach part {thresholds h1} {
        set outputs [expr {$part eq "thresholds" ? {dfe_yin.txt dfe_summer.txt dfe_thresholds.txt} : {dfe_h1.txt}}]
        set problems {}
        foreach hold_trim $hold_trims {
            lassign [char::dfe_deck $part $cm $first $hold_trim] deck segments
            if {![catch {char::run dfe_$part $deck $outputs} message]} {
                set problems {}
                break
            }
            file rename -force [file join $work dfe_$part.log] [file join $work dfe_${part}_hold_$hold_trim.log]
            lappend problems "hold trim $hold_trim: $message"
        }
        if {[llength $problems]} { char::fail [join $problems "\n"] }
        lappend lines "# $part: holding latches at trim code $hold_trim"
        foreach {index kind code} $segments {
            lappend lines "$index $kind $code"
            set first $index
        }
    }
    set fh [open [file join $work dfe_segments.txt] w]
    puts $fh "# segment kind code"
    puts $fh [join $lines \n]
    close $fh
}

# BENCH CLOCK
# The lane's bench clock from a crossing at t = 0, so the coupling capacitors hold no
# differential charge, then a crossing every UI from 55 ps on.
proc char::bench_clock {crossings} {
    variable clock_swing
    set s $clock_swing
    set points [list 0 0 7.5p $s]
    for {set k 0} {$k < $crossings} {incr k} {
        set t [expr {55.0 + $k * 62.5}]
        set level [expr {$k % 2 ? $s : -$s}]
        lappend points [format %.1fp $t] [expr {-$level}] [format %.1fp [expr {$t + 15.0}]] $level
    }
    set negative {}
    foreach {t v} $points { lappend negative $t [expr {-$v}] }
    return "* BENCH CLOCK
* 50 ohm a side, AC-coupled, 15 ps edges
vcp cs_p 0 pwl([join $points { }])
vcn cs_n 0 pwl([join $negative { }])
rcp cs_p cr_p 50
rcn cs_n cr_n 50
ccp cr_p clkp 100n
ccn cr_n clkn 100n"
}

# CLOCK
# The bench clock as in the lane, into clk_rx with the lane's loads on ckp and ckn: the DFE
# latches and the demux stages, dividers and error retimers of rx_demux. The data are held.
proc char::clock {cm} {
    return [list clock "[char::header {clock receiver delay with the lane's clock loads}]

* DATA HELD
vip inp 0 [expr {$cm + 0.05}]
vin inn 0 [expr {$cm - 0.05}]

[char::bench_clock 6]

* CODES
vtz tz 0 0
vrstn rstn 0 {vdd}

* DFE AND DEMUX
xdfe [join $char::dfe_ports { }]
+ [lrepeat 35 tz] vbn vgn vcc vdd vss rx_dfe
xdmx de_p de_n do_p do_n ee_p ee_n eo_p eo_n ckp ckn rstn b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n
+ b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n ck2_p ck2_n err_e_p err_e_n err_o_p err_o_n
+ vbn vgn vcc vdd vss rx_demux

.control
save v(cs_p) v(cs_n) v(ckp) v(ckn)
tran 1p 400p
let src = v(cs_p) - v(cs_n)
let ck = v(ckp) - v(ckn)
let sum = 0
let count = 0
foreach edge 3
  foreach sense rise fall
    let ts = -1
    let tc = -1
    meas tran ts when src=0 \$sense=\$edge
    meas tran tc when ck=0 \$sense=1 from=\$&ts
    if ts < 0 or tc < ts
      echo \"clock edge \$sense \$edge not found\"
      quit 1
    end
    let sum = sum + tc - ts
    let count = count + 1
  end
end
let delay_ps = sum / count * 1e12
echo \"clock_delay_ps = \$&delay_ps\"
.endc
.end" {}]
}

# EVEN DATA LATCH
# The rx_dfe deck's end for the aperture and sensitivity decks: codes at zero, the even latch's
# clock, summer and output written to NAME.txt.
proc char::even_latch_run {name stop} {
    return "* CODES
vtz tz 0 0

* DFE
xdfe [join $char::dfe_ports { }]
+ [lrepeat 35 tz] vbn vgn vcc vdd vss rx_dfe

.control
save v(ckp) v(ckn) v(sum_ep) v(sum_en) v(de_p) v(de_n)
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1p [format %.1fp $stop]
let ck = v(ckp) - v(ckn)
let y = v(sum_ep) - v(sum_en)
let de = v(de_p) - v(de_n)
wrdata $name.txt ck y de
.endc
.end"
}

# LATCH APERTURE
# The even data latch decides at the rising ckp-ckn crossing. In every clock period the
# summer input steps from low to high at a time that moves by aperture_step from one period
# to the next, and the step falls again after the decision. The decision read late in the
# hold turns from one to zero where the summer output's rising crossing passes the latch's
# effective sampling instant. The clock is the lane's bench clock into rx_dfe alone, without
# the demux loads, and every offset is taken from this deck's own clock crossing.
proc char::aperture {cm clock_delay} {
    variable aperture_input
    variable aperture_first
    variable aperture_step
    variable aperture_periods
    set periods [expr {$aperture_periods + 2}]

    # input steps, 15 ps edges centred on the step time, low again 45 ps after the decision
    set low [expr {-$aperture_input}]
    set data [list 0 $low]
    for {set k 2} {$k < $periods} {incr k} {
        set decision [expr {125.0 * $k + $clock_delay}]
        set rise [expr {$decision + $aperture_first + ($k - 2) * $aperture_step}]
        set fall [expr {$decision + 45.0}]
        lappend data [format %.2fp [expr {$rise - 7.5}]] $low [format %.2fp [expr {$rise + 7.5}]] $aperture_input
        lappend data [format %.2fp [expr {$fall - 7.5}]] $aperture_input [format %.2fp [expr {$fall + 7.5}]] $low
    }
    set stop [expr {125.0 * $periods + 10.0}]
    return [list aperture "[char::header {data latch aperture against the clock crossing}]

* DATA INPUT
vcm cm 0 $cm
vd dd 0 pwl([join $data { }])
eip inp cm dd 0 0.5
ein inn cm dd 0 -0.5

[char::bench_clock [expr {2 * $periods + 1}]]

[char::even_latch_run aperture $stop]" {aperture.txt}]
}

# AM TO PM
# The method of benches/ampm.sp for a few cases: zeros, then ones, 15 ps edges, the delay from
# the source's zero crossing to the CTLE output's. The DFE input is a resistor and a
# capacitor a side, fitted to its admittance at 8 GHz.
proc char::ampm {load_r load_c} {
    variable ampm_cases
    variable ref_ctle
    # codes as parameters, because reset undoes alter
    set circuit [string map [list "vs s 0 dc 0 ac 1" \
        "vs s 0 pwl(0 0 15p {-swing} 300p {-swing} 315p {swing})"] [char::afe_circuit]]
    set params {}
    foreach {prefix width} {vga_k 6 ctle_c 3} {
        for {set i 0} {$i < $width} {incr i} {
            set circuit [string map [list "v${prefix}_$i ${prefix}_$i 0 0\n" "v${prefix}_$i ${prefix}_$i 0 {vdd*b_${prefix}_$i}\n"] $circuit]
            lappend params "b_${prefix}_$i=0"
        }
    }
    set circuit [string map [list "vatt att 0 0\n" "vatt att 0 {vdd*b_att}\n"] $circuit]
    lappend params b_att=0
    if {[regexp -all {b_(vga_k|ctle_c|att)} $circuit] != 10 || [string first "pwl(0 0 15p" $circuit] < 0} {
        char::fail "ampm: the front end's source and code lines were not found"
    }

    set steps {}
    set i 0
    foreach bit [char::bits $ref_ctle 3] { lappend steps "alterparam b_ctle_c_$i = $bit"; incr i }
    foreach case $ampm_cases {
        lassign $case mv att code
        set tag ${mv}_${att}_$code
        lappend steps "alterparam b_att = $att"
        set i 0
        foreach bit [char::bits $code 6] { lappend steps "alterparam b_vga_k_$i = $bit"; incr i }
        lappend steps "alterparam swing = [expr {$mv / 1000.0}]" "reset" \
            "tran 1p 400p" "let vin = v(sp) - v(sn)" "let vout = v(inp) - v(inn)" \
            "let t_in = -1" "let t_out = -1" \
            "meas tran t_in when vin=0 rise=1 td=200p" "meas tran t_out when vout=0 rise=1 td=200p" \
            "if t_in < 0 or t_out < t_in" "  echo \"ampm case $tag failed\"" "  quit 1" "end" \
            "let d = (t_out - t_in) * 1e12" "echo \"ampm_$tag = \$&d\"" "destroy all"
    }
    return [list ampm "[char::header {am-to-pm from the pads to the CTLE output}]
.param swing=0.8 [join $params { }]
$circuit

* DFE INPUT
rload_p inp vss $load_r
cload_p inp vss $load_c
rload_n inn vss $load_r
cload_n inn vss $load_c

.control
save v(sp) v(sn) v(inp) v(inn)
[join $steps \n]
.endc
.end" {}]
}

proc char::ampm_rows {text} {
    variable ampm_cases
    set rows {}
    foreach case $ampm_cases {
        lassign $case mv att code
        lappend rows $mv $att $code [char::value $text ampm_${mv}_${att}_$code ampm]
    }
    return $rows
}

# DATA LATCH SENSITIVITY
# The even data latch in rx_dfe on the lane's bench clock, fed a bit stream at the lane's rate
# with 15 ps edges centred between the decisions. Every searched bit is held for two bits, the
# odd one before it and the even one decided, and sits between sure bits of the other sign:
# the even latch's own decision before it, which the latch remembers, and the odd bit after
# it, which arrives during the hold as the next bit does in the lane. The searched level is
# found as in the clocked dlev deck, late in each hold a capacitor stepped against the held
# decision, once after sure zeros and once after sure ones, from the latch's static threshold
# at trim 0. measure_char.py reads the summer output at each decision and the held output at
# the end of the hold.
proc char::sensitivity {cm clock_delay threshold_v gain} {
    variable sensitivity_sure
    variable sensitivity_reach
    variable sensitivity_decisions
    variable sensitivity_held
    variable clocked_ratio
    set sure $sensitivity_sure
    set centre [expr {$threshold_v / $gain}]
    set first_step [expr {1.2 * $sensitivity_reach * (1 - $clocked_ratio)}]

    # bits: {sure level, searched, step, reset, schedule kind}
    set bits {}
    foreach level [list -$sure -$sure -$sure $sure $sure $sure] kind {{} {} sure {} sure {}} {
        lappend bits [list $level 0 0.0 0 $kind]
    }
    foreach after {-1 1} {
        set step $first_step
        set other [expr {$after * $sure}]
        for {set k 0} {$k < $sensitivity_decisions} {incr k} {
            lappend bits [list $other 0 $step [expr {$k == 0}] sure] [list $other 1 $step 0 {}] \
                [list $other 1 $step 0 [list search $after]] [list $other 0 $step 0 {}]
            set step [expr {$step * $clocked_ratio}]
        }
    }
    lappend bits [list $sure 0 0.0 0 {}] [list $sure 0 0.0 0 {}]

    # bit s is centred on the even decision s / 2 for even s, and its sources move at its
    # leading edge, the reset in the sure bit before a search
    set first [expr {125.0 + $clock_delay}]
    set points [dict create oth [list 0 -$sure] sel {0 0} step {0 0.0} reset {0 0}]
    set previous [lindex $bits 0]
    set rows {}
    set s 0
    foreach bit $bits {
        lassign $bit level searched step reset kind
        set centre_ps [expr {$first + ($s - 2) * 62.5}]
        set edge [expr {$centre_ps - 31.25}]
        foreach name {oth sel step} old [lrange $previous 0 2] value [list $level $searched $step] {
            if {$s > 0 && $old != $value} {
                dict lappend points $name [format %.2fp [expr {$edge - 7.5}]] $old [format %.2fp [expr {$edge + 7.5}]] $value
            }
        }
        if {$reset} {
            dict lappend points reset [format %.2fp [expr {$centre_ps - 20.0}]] 0 [format %.2fp [expr {$centre_ps - 18.0}]] 1 \
                [format %.2fp [expr {$centre_ps + 18.0}]] 1 [format %.2fp [expr {$centre_ps + 20.0}]] 0
        }
        if {$kind ne ""} {
            set after [expr {[lindex $kind 0] eq "search" ? [lindex $kind 1] : ($level > 0 ? 1 : -1)}]
            lappend rows "[expr {$s / 2}] [format %.3f $centre_ps] [lindex $kind 0] $after"
        }
        set previous $bit
        incr s
    }
    set stop [expr {$first + ($s - 2) * 62.5 + 10.0}]
    set fh [open [file join $char::work sensitivity_schedule.txt] w]
    puts $fh "# decision decision_ps kind after"
    puts $fh [join $rows \n]
    close $fh
    return [list sensitivity "[char::header {data latch sensitivity on the clock}]

* DATA INPUT
* the searched level while sel is high, the sure level while it is low
vcm cm 0 $cm
voth oth 0 pwl([join [dict get $points oth] { }])
vsel sel 0 pwl([join [dict get $points sel] { }])
bd dd 0 v=v(lev)*v(sel)+v(oth)*(1-v(sel))
eip inp cm dd 0 0.5
ein inn cm dd 0 -0.5

* LEVEL SEARCH
* lev is set to the centre in the reset window and stepped 40 to 58 ps after each searched
* decision, every 250 ps from the fourth even decision: down after a zero if the latch holds a
* one of more than $sensitivity_held V, and after a one if it does not hold a zero of as much
vcentre centre 0 $centre
vstep step 0 pwl([join [dict get $points step] { }])
vreset reset 0 pwl([join [dict get $points reset] { }])
vupdate update 0 pulse(0 1 [format %.2fp [expr {$first + 375.0 + 40.0}]] 2p 2p 16p 250p)
blev 0 lev i=1e-12*(v(reset)*(v(centre)-v(lev))/5e-12-v(update)*v(step)*tanh((v(de_p)-v(de_n)+$sensitivity_held*v(oth)/$sure)/0.02)/18e-12)
clev lev 0 1p
rlev lev centre 1e12

[char::bench_clock [expr {$s + 4}]]

[char::even_latch_run sensitivity $stop]" {sensitivity.txt}]
}

# The data latch's threshold at trim 0 (V) and the summer's gain at its lowest frequency, from
# the tables already written.
proc char::latch_start {folder} {
    set threshold ""
    set fh [open [file join $folder trim.txt]]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "data" && [lindex $line 1] == 0} { set threshold [expr {[lindex $line 2] * 1e-3}] }
    }
    close $fh
    set gain ""
    set fh [open [file join $folder summer.txt]]
    foreach line [split [read $fh] \n] {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} {
            set gain [expr {hypot([lindex $line 1], [lindex $line 2])}]
            break
        }
    }
    close $fh
    if {$threshold eq "" || $gain eq "" || $gain <= 0} { char::fail "no data threshold at trim 0 or no summer gain in $folder" }
    return [list $threshold $gain]
}

# CLOCKED DLEV THRESHOLD
# The even error latch as benches/errlatch.sp drives it: the clock through clk_rx from 50 ohm,
# the data from the summer's 150 ohm and 30 fF, dlev from idac and the output into err_retime.
# Every searched decision follows a sure one, because the latch remembers its last decision by
# a few mV, and every code is searched after sure zeros and after sure ones.
# Pair j holds a searched decision at the rising ckp near tck + 2 j per and a sure one a period
# later. A ramp through the threshold needs about 40 decisions for 1 mV at full code, at
# about 1.4 CPU s a decision, so the level is searched instead: late in each hold the
# capacitor on lev is stepped against the decision, by a step that shrinks by clocked_ratio
# from one decision to the next, and before a search it is set to the search's centre. The
# markers and the search's settings move 220 ps into pair j - 1, while the sure level is on
# the data, and the sure level moves 80 ps into it, while the searched level is.
proc char::clocked_schedule {searches} {
    variable clocked_sure
    variable clocked_settle
    variable clocked_ratio
    set pairs {}
    set code -1
    set index 0
    set segments {}
    foreach search $searches {
        lassign $search search_code after centre first count
        set oth [expr {$after * $clocked_sure}]
        if {$search_code != $code} {
            set code $search_code
            for {set k 0} {$k < $clocked_settle} {incr k} {
                lappend pairs [list $oth $code $centre 0.0 1 0 0]
            }
        }
        incr index
        set step $first
        for {set k 0} {$k < $count} {incr k} {
            lappend pairs [list $oth $code $centre $step [expr {$k == 0}] $index 1]
            set step [expr {$step * $clocked_ratio}]
        }
        lappend segments $index $code $after
    }
    set last [lindex $pairs end]
    lappend pairs [lreplace $last 3 6 0.0 0 0 0] [lreplace $last 3 6 0.0 0 0 0]

    set names {oth code centre step reset seg win}
    set points [dict create]
    set first [lindex $pairs 0]
    foreach name $names value $first {
        dict set points $name [list 0 [expr {$name eq "reset" ? 0 : $value}]]
    }
    set previous $first
    set j 0
    foreach pair $pairs {
        set at [expr {0.25 * ($j - 1)}]
        foreach name $names old $previous value $pair {
            if {$name eq "reset"} {
                if {$value && $j > 0} {
                    dict lappend points reset [expr {$at + 0.220}] 0 [expr {$at + 0.222}] 1 \
                        [expr {$at + 0.244}] 1 [expr {$at + 0.246}] 0
                }
            } elseif {$old != $value} {
                set start [expr {$at + ($name eq "oth" ? 0.080 : 0.220)}]
                dict lappend points $name $start $old [expr {$start + 0.02}] $value
            }
        }
        set previous $pair
        incr j
    }
    return [list $points $segments [expr {0.25 * $j + 0.1}]]
}

proc char::clocked_deck {name searches} {
    variable vdd
    lassign [char::clocked_schedule $searches] points segments stop
    set lines {}
    for {set i 0} {$i < 6} {incr i} {
        set bit_points {}
        foreach {time code} [dict get $points code] {
            lappend bit_points $time [expr {$vdd * [lindex [char::bits $code 6] $i]}]
        }
        lappend lines "vdlev_$i dlev_$i 0 [char::pwl $bit_points]"
    }
    set deck "[char::header {error latch threshold on the clock}]

* CLOCK
* 8 GHz, 400 mVppd from 50 ohm a side, ckn high in the operating point so the latch tracks
vcp cs_p 0 pulse({0.66*vcc-0.2} {0.66*vcc+0.2} 100p 15p 15p 47.5p 125p)
vcn cs_n 0 pulse({0.66*vcc+0.2} {0.66*vcc-0.2} 100p 15p 15p 47.5p 125p)
rcp cs_p clkp 50
rcn cs_n clkn 50
xclk clkp clkn ckp ckn vcas vcas_out vbn vcc vss clk_rx

* DLEV
[join $lines \n]
vtz tz 0 0
xdac [lrepeat 29 tz] [char::ports dlev 6]
+ pk1 pk2 pk3 pk4 pk5 pk6 itrp itrn pk7 pk8 idlev pk9 vgn vdd vss idac
* outputs that feed other latches, held at a cascode emitter level
vpk1 pk1 0 0.8
vpk2 pk2 0 0.8
vpk3 pk3 0 1
vpk4 pk4 0 1
vpk5 pk5 0 1
vpk6 pk6 0 1
vpk7 pk7 0 1
vpk8 pk8 0 1
vpk9 pk9 0 1

* LEVEL SEARCH
* lev is set to the centre in the reset window and stepped against the held decision in the
* update window, 34 to 52 ps into the hold
vcentre centre 0 [char::pwl [dict get $points centre]]
vstep step 0 [char::pwl [dict get $points step]]
vreset reset 0 [char::pwl [dict get $points reset]]
vupdate update 0 pulse(0 1 150p 2p 2p 16p 250p)
blev 0 lev i=1e-12*(v(reset)*(v(centre)-v(lev))/5e-12-v(update)*v(step)*tanh((v(qp)-v(qn))/0.02)/18e-12)
clev lev 0 1p
rlev lev centre 1e12

* DATA
* the searched level while sq is high, the sure level while it is low
voth oth 0 [char::pwl [dict get $points oth]]
vsq sq 0 pulse(1 -1 150p 20p 20p 105p 250p)
bsp sp 0 v={vcc-0.25}+(v(lev)*(1+v(sq))+v(oth)*(1-v(sq)))/4
bsn sn 0 v={vcc-0.25}-(v(lev)*(1+v(sq))+v(oth)*(1-v(sq)))/4
xrsp sp dp 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
xrsn sn dn 0 rppd w=4e-6 l=2.04e-6 m=1 b=0
csp dp 0 30f
csn dn 0 30f

* ERROR LATCH AND ERR_RETIME
xdut dp dn ckn ckp qp qn itrp itrn idlev vcas_out vbn vcc vss cml_latch
vmp mp 0 {vcc-0.9}
vmn mn 0 {vcc-1.1}
xret qp qn ckp ckn mp mn mn mp rqp rqn vbn vcc vss err_retime

* SEGMENT MARKERS
vseg seg 0 [char::pwl [dict get $points seg]]
vwin win 0 [char::pwl [dict get $points win]]

.control
save v(lev) v(sq) v(ckp) v(ckn) v(qp) v(qn) v(seg) v(win)
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p [format %.6gn $stop] 0 5p
let ck = v(ckp) - v(ckn)
let vq = v(qp) - v(qn)
wrdata $name.txt v(seg) v(win) v(lev) v(sq) ck vq
.endc
.end"
    char::run $name $deck [list $name.txt]
    set fh [open [file join $char::work ${name}_segments.txt] w]
    puts $fh "# segment code after"
    foreach {index code after} $segments { puts $fh "$index $code $after" }
    close $fh
}

# Each search starts halfway between -15 mV and clocked_reach a code beyond the threshold at
# code 0, with a first step that reaches both ends with a fifth to spare.
proc char::clocked {measure} {
    variable clocked_codes
    variable clocked_reach
    variable clocked_decisions
    variable clocked_ratio
    set searches {}
    foreach code $clocked_codes {
        set low -0.015
        set high [expr {$clocked_reach * $code + 0.015}]
        set first [expr {1.2 * ($high - $low) / 2 * (1 - $clocked_ratio)}]
        foreach after {-1 1} {
            lappend searches [list $code $after [expr {($low + $high) / 2}] $first $clocked_decisions]
        }
    }
    char::clocked_deck clocked $searches
    if {[catch {exec {*}$measure clocked 2>@1} message]} { char::fail "measure_char.py clocked: $message" }
}

# TABLES
proc char::write_table {path header rows width} {
    set fh [open $path w]
    puts $fh $header
    set line {}
    foreach value $rows {
        lappend line $value
        if {[llength $line] == $width} {
            puts $fh [join $line { }]
            set line {}
        }
    }
    close $fh
    if {[llength $line]} { char::fail "$path: a row of [llength $line] values, not $width" }
}

proc characterise {root folder} {
    set char::root $root
    set char::vcc [char::number SIGNOFF_VCC]
    set char::vdd [char::number SIGNOFF_VDD]
    set corner [char::env_value SIGNOFF_CORNER]
    set temp [char::number SIGNOFF_TEMP]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable [char::env_value $name]]} { char::fail "cannot read $name" }
    }
    set char::cpu_seconds 0.0
    file mkdir $folder
    set char::work [file join $folder work]
    file mkdir $char::work
    write_spiceinit $char::work

    # SIMULATIONS
    # The clocked dlev deck needs nothing from the other decks, so a second tclsh runs it beside
    # them; its table, log and CPU time land in the same folders.
    set clocked_child [open "|[list [info nameofexecutable] [file join $root model characterise.tcl] clocked $root $folder] 2>@1" r]
    # the clock deck runs beside the DFE decks, and the last three side by side
    set cm [char::frontend]
    set clock [list [char::clock $cm]]
    char::start $clock
    char::dfe $cm
    set clock_delay [char::value [lindex [char::finish $clock] 0] clock_delay_ps clock]

    # frequency tables, and the DFE load for the am-to-pm deck
    set measure [list python3 [file join $root model measure_char.py] --work $char::work --out $folder]
    foreach step {frontend dfe} {
        if {[catch {exec {*}$measure $step 2>@1} message]} { char::fail "measure_char.py $step: $message" }
    }
    if {[catch {exec {*}$measure load 2>@1} load]} { char::fail "measure_char.py load: $load" }
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]] || ![string is double -strict [lindex $load 1]]} {
        char::fail "measure_char.py load: $load"
    }
    set texts [char::run_all [list [char::aperture $cm $clock_delay] \
        [char::sensitivity $cm $clock_delay {*}[char::latch_start $folder]] [char::ampm {*}$load]]]
    set ampm [char::ampm_rows [lindex $texts 2]]
    set sensitivity_cpu [char::cpu_of sensitivity]
    if {[catch {exec {*}$measure aperture 2>@1} aperture] || ![string is double -strict $aperture]} {
        char::fail "measure_char.py aperture: $aperture"
    }
    if {[catch {exec {*}$measure sensitivity 2>@1} message]} { char::fail "measure_char.py sensitivity: $message" }

    set clocked_output [read $clocked_child]
    if {[catch {close $clocked_child} message]} {
        char::fail "clocked dlev deck: [string trim $clocked_output] ($message)"
    }
    set clocked_cpu [char::cpu_of clocked]
    set char::cpu_seconds [expr {$char::cpu_seconds + $clocked_cpu}]

    # WRITE
    char::write_table [file join $folder ampm.txt] "# swing_mvppd att vga_code delay_ps" $ampm 4
    set fh [open [file join $folder delays.txt] w]
    puts $fh "# key value"
    puts $fh "clock_delay_ps [format %.3f $clock_delay]"
    puts $fh "latch_aperture_ps [format %.3f $aperture]"
    close $fh
    set fh [open [file join $folder char_info.txt] w]
    puts $fh "# key value"
    puts $fh "corner $corner"
    puts $fh "ref_vga $char::ref_vga"
    puts $fh "ref_att $char::ref_att"
    puts $fh "ref_ctle $char::ref_ctle"
    puts $fh "freq_step_hz [expr {$char::freq_step}]"
    puts $fh "freq_stop_hz [expr {$char::freq_step * $char::freq_points}]"
    puts $fh "vcc $char::vcc"
    puts $fh "vdd $char::vdd"
    puts $fh "temp $temp"
    puts $fh "# DFE input for the am-to-pm deck, a side: [lindex $load 0] ohm, [lindex $load 1] F"
    puts $fh "# CPU seconds: [format %.1f $char::cpu_seconds]"
    puts $fh "# of which the clocked dlev thresholds [format %.1f $clocked_cpu] and the latch sensitivity [format %.1f $sensitivity_cpu]"
    close $fh
    return $char::cpu_seconds
}

# CLOCKED DECK ALONE
# characterise starts this file as a second tclsh with "clocked ROOT FOLDER".
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ne "clocked"} {
        puts stderr "usage: tclsh model/characterise.tcl clocked ROOT FOLDER"
        exit 2
    }
    lassign $argv - char::root folder
    set char::vcc [char::number SIGNOFF_VCC]
    set char::vdd [char::number SIGNOFF_VDD]
    set char::work [file join $folder work]
    char::clocked [list python3 [file join $char::root model measure_char.py] --work $char::work --out $folder]
    exit 0
}
