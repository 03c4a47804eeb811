#!/usr/bin/env tclsh
# AC check of the gate capacitance

set study_dir [file dirname [file normalize [info script]]]
set scratch [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "/tmp/passdev_width/gate_ac"}]]
set core [expr {$argc > 1 ? [lindex $argv 1] : "0"}]
set study_log [expr {$argc > 2 ? [lindex $argv 2] : "/tmp/passdev_width/w600/results/gate_cap_tt/gate_cap/tt/run.log"}]

proc read_figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {[regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
            dict set result $name $value
        }
    }
    return $result
}

set tags {load noload}

# name the first figure of the lone device that its log lacks
proc missing_figure {lone} {
    global tags
    foreach tag $tags {
        foreach name {gate pass cgg overlap ac ac_real ac_imag} unit {v ua pf pf pf ps us} {
            if {![dict exists $lone ${name}_${tag}_$unit]} {
                return ${name}_${tag}_$unit
            }
        }
    }
    return {}
}

# compare the lone device with the gate_cap bench
proc bench_cells {lone bench} {
    global tags
    set cells_total {}
    set cells_ratio {}
    foreach tag $tags {
        set total [expr {[dict get $bench cgg_${tag}_pf] + [dict get $bench overlap_${tag}_pf]}]
        lappend cells_total [format "%.4f pF" $total]
        lappend cells_ratio [format "%.4f" [expr {[dict get $lone ac_${tag}_pf] / $total}]]
    }
    return [list $cells_total $cells_ratio]
}

# stop here when another script sources this one for its procs
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

# start ngspice as signoff does
source [file join [file dirname [file normalize [info script]]] .. .. tests check.tcl]
signoff_spiceinit $scratch

# run the lone device
set log [file join $scratch gate_ac.log]
puts "running gate_ac.sp on core $core, log in $log"
cd $scratch
if {[catch {exec taskset -c $core ngspice -b [file join $study_dir gate_ac.sp] > $log 2>@1} message]} {
    puts "ngspice failed: $message"
    exit 1
}
set lone [read_figures $log]
set missing [missing_figure $lone]
if {$missing ne {}} {
    puts "no figure $missing in $log"
    exit 1
}

# read the gate_cap bench of the study, if it was run
set bench {}
if {[file exists $study_log]} {
    set bench [read_figures $study_log]
    puts "gate_cap figures from $study_log"
} else {
    puts "no gate_cap log at $study_log, so only the lone device is compared"
}

# print the comparison
puts ""
puts "| figure | 5 mA | bleeder alone |"
puts "|---|---|---|"
set rows {
    "gate" gate_%s_v "%.4f V"
    "pass current" pass_%s_ua "%.2f uA"
    "cgg at the operating point" cgg_%s_pf "%.4f pF"
    "cgg with cgso and cgdo" total "%.4f pF"
    "AC capacitance at 1 MHz" ac_%s_pf "%.4f pF"
    "real part of the gate admittance" ac_real_%s_ps "%.2f pS"
    "imaginary part of the gate admittance" ac_imag_%s_us "%.4f uS"
    "real over imaginary part" ratio_real "%.1e"
    "AC over cgg" ratio_cgg "%.3f"
    "AC over cgg with cgso and cgdo" ratio_total "%.4f"
}
foreach {title name format} $rows {
    set cells {}
    foreach tag $tags {
        set total [expr {[dict get $lone cgg_${tag}_pf] + [dict get $lone overlap_${tag}_pf]}]
        switch $name {
            total { set value $total }
            ratio_real { set value [expr {1e-6 * [dict get $lone ac_real_${tag}_ps] / [dict get $lone ac_imag_${tag}_us]}] }
            ratio_cgg { set value [expr {[dict get $lone ac_${tag}_pf] / [dict get $lone cgg_${tag}_pf]}] }
            ratio_total { set value [expr {[dict get $lone ac_${tag}_pf] / $total}] }
            default { set value [dict get $lone [format $name $tag]] }
        }
        lappend cells [format $format $value]
    }
    puts "| $title | [join $cells { | }] |"
}

if {$bench ne {}} {
    lassign [bench_cells $lone $bench] cells_total cells_ratio
    puts "| gate_cap bench, cgg with cgso and cgdo | [join $cells_total { | }] |"
    puts "| AC over the gate_cap bench | [join $cells_ratio { | }] |"
}
