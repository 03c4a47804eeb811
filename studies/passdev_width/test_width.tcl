#!/usr/bin/env tclsh
# Pass device width tests

set here [file dirname [file normalize [info script]]]
source [file join $here run_width.tcl]
source [file join $here gate_ac.tcl]
source [file join $here .. .. tests check.tcl]

# The case logs are kept as .txt and copied in as run.log, because the
# repository ignores *.log files.
set cases [file normalize [file join $here .. .. tests cases passdev_width]]
set work [file normalize [file join $here .. .. build tests passdev_width]]
file delete -force $work
file mkdir $work

# make a run folder from a case log and a case netlist, either of which may be left out
proc run_folder {name log cells} {
    global cases work
    set run [file join $work $name]
    file mkdir $run
    if {$log ne {}} {
        file copy [file join $cases $log.txt] [file join $run run.log]
    }
    if {$cells ne {}} {
        file copy [file join $cases $cells.spice] [file join $run cells.spice]
    }
    return $run
}

# Read a run as the driver does. An error raised while reading stops the
# driver through its bgerror, so it is returned here as the problem.
proc read_case {bench width name log cells} {
    set run [run_folder $name $log $cells]
    if {[catch {read_run $bench $width $run} answer]} {
        return [list "error: $answer" {}]
    }
    return $answer
}

# compare two dicts of figures as text
proc same_figures {found expected} {
    expr {[lsort -stride 2 -index 0 $found] eq [lsort -stride 2 -index 0 $expected]}
}

# read a full log of each bench exactly
lassign [read_case dropout 600 dropout_full dropout_full cells_m60] problem result
check "dropout log with every figure gives no problem" {$problem eq {}}
check "dropout log gives exactly its figures and the device of the least margin" {[same_figures $result {
    trim_code 23 trim_vout_v 1.19754 vout_18_v 1.19734 vout_155_v 1.19677 gate_155_v 1.24492
    vout_shift_pct 0.0474064 amp_saturation_mv 203.039 amp_device xdrive3
}]}
lassign [read_case loop 600 loop_full loop_full cells_m60] problem result
check "loop log with every figure gives no problem" {$problem eq {}}
check "loop log gives exactly its figures and both crossing counts" {[same_figures $result {
    loop_gain_dc_db 60.8742 loop_gain_1k_db 47.8621 phase_margin_deg 79.5384 crossover_hz 252890
    bleeder_phase_margin_deg 66.4064 loaded_worst_hz 252890 loaded_crossings 1
    bleeder_worst_hz 240704 bleeder_crossings 1
}]}
lassign [read_case gate_cap 600 gate_cap_full gate_cap_full cells_m60] problem result
check "gate_cap log with every figure gives no problem" {$problem eq {}}
check "gate_cap log gives exactly its figures" {[same_figures $result {
    trim_code 16 trim_vout_v 1.20053
    cgg_noload_pf 0.235119 overlap_noload_pf 0.324612 gm_noload_ms 0.412247 pass_noload_ua 16.7305
    gate_noload_v 0.853766 vout_noload_v 1.20053
    cgg_load_pf 0.419643 overlap_load_pf 0.331992 gm_load_ms 54.2175 pass_load_ua 5018.14
    gate_load_v 1.15301 vout_load_v 1.20031
}]}

# check that a missing, garbled or unnamed figure fails the point
foreach {bench log title} {
    dropout dropout_no_gate "dropout log without gate_155_v"
    dropout dropout_garbled_gate "dropout log with gate_155_v = 1.24.492"
    dropout dropout_nan_gate "dropout log with gate_155_v = nan"
    dropout dropout_no_device "dropout log that names no amplifier device"
    dropout empty "dropout log with no figure"
    loop loop_no_bleeder_crossing "loop log without the bleeder loop's crossing count"
    loop loop_garbled_crossing "loop log with the least margin at 2528.9.0 Hz"
    loop empty "loop log with no figure"
    gate_cap gate_cap_no_overlap "gate_cap log without overlap_load_pf"
    gate_cap empty "gate_cap log with no figure"
} {
    lassign [read_case $bench 600 ${bench}_$log $log cells_m60] problem
    puts "$title: [expr {$problem eq {} ? "no problem" : $problem}]"
    check "$title fails" {$problem ne {}}
}
lassign [read_case dropout 600 no_log {} cells_m60] problem
check "run folder without run.log fails" {$problem ne {}}
lassign [read_case dropout 600 no_cells dropout_full {}] problem
check "run folder without cells.spice fails" {$problem ne {}}

# check that the run simulated the width it is filed under
foreach {width cells expected} {
    300 cells_m30 pass
    300 cells_m60 fail
    600 cells_m60 pass
    600 cells_m30 fail
    600 cells_m600 fail
} {
    lassign [read_case dropout $width width_${width}_$cells dropout_full $cells] problem
    check "$width um run with [string map {cells_m m=} $cells] in cells.spice is a $expected" \
        {($problem eq {}) == ($expected eq "pass")}
}

# judge the exit of signoff sim and the run folders it left
set spec build/signoff/supply.sim.dropout/spec
set met "row amp_saturation, met on the schematic: 203.039 mV (at least 20) at fs temp=27.0 wellsel=1.0"
set missed "row amp_saturation, missed on the schematic: 12.5 mV (at least 20) at fs temp=27.0 wellsel=1.0"
set unmeasured "row amp_saturation, not measured"
set novalue "1 of 1 runs gave no value: fs temp=27.0 wellsel=1.0"
foreach {code output runs expected title} [list \
    0 $met {one} pass "clean exit with one run" \
    1 $missed {one} pass "exit 1 with a missed row" \
    1 $met {one} fail "exit 1 without a missed row" \
    2 $missed {one} fail "exit 2 with a missed row" \
    -1 $met {one} fail "exit that is not a child status" \
    0 $unmeasured {one} fail "clean exit with a row not measured" \
    0 $novalue {one} fail "clean exit with a run that gave no value" \
    0 $met {} fail "clean exit with no run folder" \
    0 $met {one two} fail "clean exit with two run folders"] {
    set problem [run_problem $code $output $runs $spec]
    check "$title is a $expected" {($problem eq {}) == ($expected eq "pass")}
}

# mark gates and phase margins just past and just inside their limits
foreach {gate marked} {1.4001 1 1.3999 0 1.40 0 1.3999 0 1.4001 1} {
    set cell [gate_cell $gate]
    check "gate of $gate V is [expr {$marked ? {} : {not }}]marked ($cell)" {[string match "* \\*" $cell] == $marked}
}
foreach {margin marked} {44.99 1 45.01 0 45.0 0 45.01 0 44.99 1} {
    set cell [margin_cell $margin]
    check "phase margin of $margin deg is [expr {$marked ? {} : {not }}]marked ($cell)" \
        {[string match "* \\*" $cell] == $marked}
}

# store the figures of one dropout or loop point of 600 um
proc dropout_point {corner temperature figures} {
    global values
    set values(600,[point_label dropout $corner [list temp=$temperature wellsel=1]]) $figures
}
proc loop_point {corner supply figures} {
    global values
    set values(600,[point_label loop $corner [list vdd=$supply iload=50e-6]]) $figures
}

# pick the highest gate and least margin of two corners, in both orders
set far {gate_155_v 1.35 amp_saturation_mv 90.0 amp_device xdrive2 trim_code 0}
foreach corner_order {{tt fs} {fs tt}} {
    set corners $corner_order
    foreach {tt_point fs_point highest least} {
        {gate_155_v 1.32 amp_saturation_mv 150.0 amp_device xdrive1 trim_code 10}
        {gate_155_v 1.30 amp_saturation_mv 140.0 amp_device xpair_ref1 trim_code 9}
        {1.32 tt} {140.0 fs xpair_ref1}
        {gate_155_v 1.30 amp_saturation_mv 140.0 amp_device xpair_ref1 trim_code 9}
        {gate_155_v 1.32 amp_saturation_mv 150.0 amp_device xdrive1 trim_code 10}
        {1.32 fs} {140.0 tt xpair_ref1}
    } {
        array unset values
        dropout_point tt 27 $tt_point
        dropout_point fs 27 $fs_point
        dropout_point tt -20 [dict replace $far trim_code 28]
        dropout_point fs -20 [dict replace $far trim_code 12]
        lassign [dropout_worst 600 27] worst fewest
        set order "corners $corners, highest gate at [lindex $highest 1]"
        check "$order: highest gate at 27 degC is $highest ($worst)" {$worst eq $highest}
        check "$order: least margin at 27 degC is $least ($fewest)" {$fewest eq $least}
        set range [dropout_range 600 trim_code]
        check "$order: trim codes 9, 10, 12 and 28 span 9 to 28 ($range)" {$range eq {9 28}}
    }
}
array unset values
dropout_point tt 27 {gate_155_v 1.32 amp_saturation_mv 150.0 amp_device xdrive1}
check "a corner with no figures stops the pick" {[catch {dropout_worst 600 27}]}

# pick the least phase margin and the crossover range of four points, in both orders
foreach corner_order {{tt fs} {fs tt}} {
    set corners $corner_order
    foreach {points least} {
        {tt 1.55 79.7 99500 tt 1.95 76.6 357700 fs 1.55 78.3 100500 fs 1.95 77.0 194100} {76.6 tt 1.95}
        {tt 1.55 78.3 194100 tt 1.95 77.0 100500 fs 1.55 76.6 357700 fs 1.95 79.7 99500} {76.6 fs 1.55}
    } {
        array unset values
        foreach {corner supply margin crossover} $points {
            loop_point $corner $supply [list phase_margin_deg $margin crossover_hz $crossover]
        }
        set order "corners $corners, least margin at [lrange $least 1 2]"
        set found [loop_least 600 phase_margin_deg]
        check "$order: least phase margin is $least ($found)" {$found eq $least}
        set range [loop_range 600 crossover_hz]
        check "$order: crossovers span 99500 to 357700 Hz ($range)" {$range eq {99500 357700}}
    }
}

# count a point that crossed 0 dB more than once
foreach {loaded bleeder once} {1 1 1 2 1 0 1 2 0 0 1 0} {
    loop_point tt 1.55 [list loaded_crossings $loaded bleeder_crossings $bleeder]
    set label [point_label loop tt [list vdd=1.55 iload=50e-6]]
    check "$loaded loaded and $bleeder bleeder crossings [expr {$once ? {count} : {do not count}}] as once" \
        {[crossed_once 600 $label] == $once}
}

# pick the smallest box of the row splits, in both orders
set one_row "outline 60 1 49.090 12.580"
set two_rows "outline 60 2 25.690 23.670"
set other "outline 600 1 1.000 1.000"
foreach lines [list [list $one_row $two_rows $other] [list $other $two_rows $one_row]] {
    set best [best_outline 60 [join $lines \n]]
    check "smallest box of 60 fingers is 2 rows of 25.690 x 23.670 um, from [lindex $lines 0]" \
        {[lrange $best 1 end] eq {2 25.690 23.670} && abs([lindex $best 0] - 28.81 * 26.79) < 1e-6}
}
check "no outline of 40 fingers gives no box" {[best_outline 40 [join [list $one_row $two_rows] \n]] eq {}}
check "a garbled outline gives no box" \
    {[catch {best_outline 60 "$two_rows\noutline 60 1 49.090 12.5x0"} best] || $best eq {}}

# read the lone device of gate_ac exactly
set lone [read_figures [file join $cases gate_ac_full.txt]]
check "gate_ac log gives exactly its 14 figures" {[same_figures $lone {
    gate_load_v 1.15232 pass_load_ua 4999.76 cgg_load_pf 0.41948 overlap_load_pf 0.331979
    ac_load_pf 0.74924 ac_real_load_ps 1.11078 ac_imag_load_us 4.70761
    gate_noload_v 0.853195 pass_noload_ua 16.73 cgg_noload_pf 0.235092 overlap_noload_pf 0.324609
    ac_noload_pf 0.559693 ac_real_noload_ps 0.592475 ac_imag_noload_us 3.51666
}]}
check "gate_ac log with every figure misses none" {[missing_figure $lone] eq {}}

# check that a missing or garbled figure of the lone device fails
foreach {log title} {
    gate_ac_no_imag "gate_ac log without ac_imag_noload_us"
    gate_ac_garbled "gate_ac log with cgg_load_pf = 0.419.48"
    gate_ac_nan "gate_ac log with ac_load_pf = nan"
    empty "gate_ac log with no figure"
} {
    set missing [missing_figure [read_figures [file join $cases $log.txt]]]
    puts "$title: [expr {$missing eq {} ? "nothing missing" : "no figure $missing"}]"
    check "$title fails" {$missing ne {}}
}
check "a gate_ac log that does not exist fails" {[catch {read_figures [file join $work none.log]}]}

# compare the lone device with the gate_cap bench
set bench [read_figures [file join $cases gate_cap_full.txt]]
lassign [bench_cells $lone $bench] totals ratios
puts "gate_cap bench totals $totals, AC over the bench $ratios"
check "gate_cap totals are 0.7516 and 0.5597 pF" {$totals eq {{0.7516 pF} {0.5597 pF}}}
check "AC over the gate_cap bench is 0.9968 and 0.9999" {$ratios eq {0.9968 0.9999}}
set bench [read_figures [file join $cases gate_cap_no_overlap.txt]]
check "gate_cap log without overlap_load_pf stops the comparison" {[catch {bench_cells $lone $bench}]}

puts "$count checks, $failures failed"
exit [expr {$failures > 0}]
