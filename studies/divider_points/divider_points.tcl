#!/usr/bin/env tclsh
# Divider false-point sweeps

namespace eval points {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # corners as signoff names them: name, process, resistor and capacitor corner
    variable corners {
        {tt tt typ} {ss ss typ} {ff ff typ} {sf sf typ} {fs fs typ}
        {fs_res_low fs low} {sf_res_high sf high}
    }
    variable supplies {1.55 1.8 1.95}
    variable codes 32
    variable sense_level 1.2
    variable kinds {op_cold op_hot op_room temp sense sense_fine}

    # A false point leaves a node volts away, so these limits sit well above the
    # solver's tolerance and far below any false point seen in this kit.
    variable range_limit 1e-3
    variable middle_limit 1e-4
    variable bend_limit 1e-4
}

# Expand one section of the model library with whole paths, as signoff does
proc points::section_lines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            set inside 0
        } elseif {[lindex $words 0] eq ".lib"} {
            lappend lines {*}[section_lines [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[lindex $words 0] eq ".include"} {
            lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match ".*" $line]} {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "section $name found $found times in $path"
    }
    return $lines
}

# Swap the passive corner into a process section, as signoff does
proc points::model_lines {process passive} {
    global env
    set lines [section_lines [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] $process]
    if {$passive ne "typ"} {
        set lines [lmap line $lines {
            string map [list res_nom res_$passive cap_nom cap_$passive \
                res_typical__cap_typical res_${passive}__cap_$passive] $line
        }]
    }
    return $lines
}

# List the divider's inner nodes from its netlist: {string tree middles}
proc points::inner_nodes {text} {
    variable codes
    set string_nodes {}
    set tree_nodes {fb}
    set middles {}
    foreach net [lsort -unique [regexp -all -inline {\m(?:tap\d+|seg\d+_mid|lvl\d+_\d+)\M} $text]] {
        if {[regexp {^lvl} $net]} {
            lappend tree_nodes xdiv.$net
        } else {
            lappend string_nodes xdiv.$net
        }
        if {[regexp {^seg(\d+)_mid$} $net -> k]} {
            lappend middles $k
        }
    }
    if {[llength $string_nodes] < $codes || [llength $tree_nodes] < $codes - 1} {
        error "the netlist lacks the taps or the tree nodes"
    }
    return [list $string_nodes $tree_nodes $middles]
}

# Write the checks of one analysis: node range, middle nodes and fb steps
proc points::check_lines {kind nodes} {
    lassign $nodes string_nodes tree_nodes middles
    set lines {}
    lappend lines "let low = v(fb)" "let high = v(fb) - v(sense)" "let middle = 0 * v(fb)"
    foreach node [concat $string_nodes $tree_nodes] {
        lappend lines "let node = v($node)" \
            "let low = low + (node - low) * (node lt low)" \
            "let over = node - v(sense)" \
            "let high = high + (over - high) * (over gt high)"
    }
    foreach k $middles {
        lappend lines "let node = abs(v(xdiv.seg${k}_mid) - 0.5 * (v(xdiv.tap$k) + v(xdiv.tap[expr {$k + 1}])))" \
            "let middle = middle + (node - middle) * (node gt middle)"
    }
    lappend lines "let low_v = vecmin(low)" "let high_v = vecmax(high)" "let middle_v = vecmax(middle)" \
        "let points = length(v(fb))" "let current = -i(vsense)" "let current_v = vecmax(abs(current))"
    if {[string match op_* $kind]} {
        lappend lines "let step_v = 0" "let bend_v = 0" "let fb_first = v(fb)" "let fb_last = v(fb)"
    } else {
        lappend lines "let fbv = v(fb)" "let fb_first = fbv\[0\]" "let fb_last = fbv\[points - 1\]" \
            "let step_v = vecmax(abs(fbv\[1, points - 1\] - fbv\[0, points - 2\]))" \
            "let bend_v = vecmax(abs(fbv\[2, points - 1\] - 2 * fbv\[1, points - 2\] + fbv\[0, points - 3\]))"
    }
    lappend lines "echo \"row $kind \$supply \$t4 \$t3 \$t2 \$t1 \$t0 \$&points \$&step_v \$&bend_v \$&low_v \$&high_v\
\$&middle_v \$&fb_first \$&fb_last \$&current_v\"" "destroy all"
    return $lines
}

# Write the loops over VIN and every code, around a body of lines
proc points::code_loops {body} {
    variable supplies
    set lines [list "foreach supply $supplies" "alter vvin dc = \$supply"]
    foreach bit {4 3 2 1 0} {
        lappend lines "foreach t$bit 0 \$supply" "alter vtrim$bit dc = \$t$bit"
    }
    return [list {*}$lines {*}$body {*}[lrepeat 6 end]]
}

# Write the deck of one corner
proc points::write_deck {path netlist name process passive} {
    variable sense_level
    set channel [open $netlist]
    set nodes [inner_nodes [read $channel]]
    close $channel
    set lines [list "Divider false points at $name" {*}[model_lines $process $passive] ".temp 27"]
    lappend lines ".include $netlist" "" \
        "vvin vin 0 1.8" "vsense sense 0 $sense_level" \
        "vtrim0 trim0 0 0" "vtrim1 trim1 0 0" "vtrim2 trim2 0 0" "vtrim3 trim3 0 0" "vtrim4 trim4 0 0" \
        "xdiv vin 0 sense fb trim0 trim1 trim2 trim3 trim4 divider" "" ".control" "set num_threads=1"
    set body {}
    foreach {kind analysis} {
        op_cold {{option temp=-20} op}
        op_hot {{option temp=85} op}
        op_room {{option temp=27} op}
        temp {{dc temp -20 85 1}}
        sense {{dc vsense 0 1.95 5m}}
        sense_fine {{dc vsense 1.1 1.3 0.5m}}
    } {
        lappend body {*}$analysis {*}[check_lines $kind $nodes]
    }
    lappend lines {*}[code_loops $body] "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write the impedance deck: 1 A into fb with sense at AC ground, tt
proc points::write_impedance_deck {path netlist} {
    variable sense_level
    set lines [list "Divider feedback-node impedance" {*}[model_lines tt typ] ".temp 27"]
    lappend lines ".include $netlist" "" \
        "vvin vin 0 1.8" "vsense sense 0 dc $sense_level ac 0" "iprobe 0 fb dc 0 ac 1" \
        "vtrim0 trim0 0 0" "vtrim1 trim1 0 0" "vtrim2 trim2 0 0" "vtrim3 trim3 0 0" "vtrim4 trim4 0 0" \
        "xdiv vin 0 sense fb trim0 trim1 trim2 trim3 trim4 divider" "" ".control" "set num_threads=1"
    set body [list "ac dec 20 1 10g" \
        "let resistance = mag(v(fb))\[0\]" "let corner_level = resistance / sqrt(2)" \
        "meas ac pole when vm(fb)=\$&corner_level" \
        "let capacitance = 1 / (2 * pi * resistance * pole)" \
        "echo \"impedance \$supply \$t4 \$t3 \$t2 \$t1 \$t0 \$&resistance \$&pole \$&capacitance\"" \
        "destroy all"]
    lappend lines {*}[code_loops $body] "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Turn the trim levels of a row into its code
proc points::row_code {levels} {
    set code 0
    foreach level $levels {
        set code [expr {2 * $code + ($level != 0)}]
    }
    return $code
}

# Tell a finite number from anything else, NaN included
proc points::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Find the lines of a log that void a run, as signoff does
proc points::log_errors {text} {
    regexp -all -line -inline \
        {^\s*(?:Error|ERROR|Fatal|FATAL)\M.*$|^\s*(?:Undefined parameter|Too few|Too many).*$|^.*(?:error:|simulation\(s\) aborted|Timestep too small|no such command|is not a valid|Unable to open).*$} $text
}

# Judge the log of one corner: {problems flagged summary room}
# The summary holds the worst of each sweep and field with its VIN and code,
# and room holds fb and the current of every op_room row.
proc points::judge {text} {
    variable supplies
    variable codes
    variable kinds
    variable range_limit
    variable middle_limit
    variable bend_limit
    set problems [lmap line [log_errors $text] {string cat "ngspice: " [string trim $line]}]
    set flagged {}
    set summary {}
    set room {}
    set rows [regexp -all -line -inline {^row .*$} $text]
    set expected [expr {[llength $supplies] * $codes * [llength $kinds]}]
    if {[llength $rows] != $expected} {
        lappend problems "[llength $rows] rows of $expected"
    }
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        lassign $fields -> kind supply t4 t3 t2 t1 t0 points step bend low high middle fb_first fb_last current
        set numbers [lrange $fields 2 end]
        if {[llength $fields] != 17 || $kind ni $kinds
                || [llength [lmap value $numbers {expr {[number $value] ? $value : [continue]}}]] != 15} {
            lappend problems "garbled row: $row"
            continue
        }
        set code [row_code [list $t4 $t3 $t2 $t1 $t0]]
        if {$kind eq "op_room"} {
            dict set room $supply $code [list $fb_first $current]
        }
        foreach {field value pick} [list step $step max bend $bend max low $low min high $high max middle $middle max] {
            set key [list $kind $field]
            if {![dict exists $summary $key]
                    || ($pick eq "max" ? $value > [lindex [dict get $summary $key] 0]
                        : $value < [lindex [dict get $summary $key] 0])} {
                dict set summary $key [list $value $supply $code]
            }
        }
        if {$low < -$range_limit || $high > $range_limit || $middle > $middle_limit || $bend > $bend_limit} {
            lappend flagged "$kind VIN $supply code $code: lowest node $low V, highest over sense $high V,\
middle $middle V, fb bend $bend V"
        }
    }
    return [list $problems $flagged $summary $room]
}

# Read the impedance rows: {problems {supply code resistance pole capacitance}...}
proc points::impedances {text} {
    variable supplies
    variable codes
    set problems [lmap line [log_errors $text] {string cat "ngspice: " [string trim $line]}]
    set found {}
    set rows [regexp -all -line -inline {^impedance .*$} $text]
    if {[llength $rows] != [llength $supplies] * $codes} {
        lappend problems "[llength $rows] impedance rows of [expr {[llength $supplies] * $codes}]"
    }
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        lassign $fields -> supply t4 t3 t2 t1 t0 resistance pole capacitance
        if {[llength $fields] != 10 || ![number $resistance] || ![number $pole] || ![number $capacitance]} {
            lappend problems "garbled row: $row"
            continue
        }
        lappend found [list $supply [row_code [list $t4 $t3 $t2 $t1 $t0]] $resistance $pole $capacitance]
    }
    return [list $problems $found]
}

# Run ngspice on the decks, at most jobs at once: {name log...}
proc points::run_decks {decks jobs} {
    variable queue $decks
    variable running 0
    variable logs {}
    for {set k 0} {$k < $jobs} {incr k} {
        start_next
    }
    while {$running > 0} {
        vwait [namespace current]::running
    }
    return $logs
}

proc points::start_next {} {
    variable queue
    variable running
    global env
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue name deck]
    set folder [file dirname $deck]
    set here [pwd]
    cd $folder
    # Without stdbuf a warning on stderr can land inside a printed row.
    set channel [open "|env SPICE_USERINIT_DIR=$folder stdbuf -oL ngspice -b [file tail $deck] 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $name $folder]
    incr running
    puts "started $name"
}

proc points::collect {channel name folder} {
    variable running
    variable logs
    dict append logs $name [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        dict append logs $name "\nError: ngspice exited with an error\n"
    }
    set log [open [file join $folder ngspice.log] w]
    puts -nonewline $log [dict get $logs $name]
    close $log
    puts "finished $name"
    incr running -1
    start_next
}

# Write the start-up file that signoff gives ngspice
proc points::write_spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1"
    close $channel
}

proc points::main {argv} {
    variable root
    variable corners
    variable supplies
    variable codes
    variable sense_level
    global env
    set run_root [file join $root build studies divider_points]
    set netlist [file join $root netlist divider.spice]
    set chosen [lmap corner $corners {lindex $corner 0}]
    set jobs 2
    if {[llength $argv] % 2} {
        set argv -help
    }
    foreach {option value} $argv {
        switch -- $option {
            -netlist {set netlist [file normalize $value]}
            -run {set run_root [file normalize $value]}
            -corners {set chosen [split $value ,]}
            -jobs {set jobs $value}
            default {
                puts stderr "usage: divider_points.tcl ?-netlist FILE? ?-run FOLDER? ?-corners A,B? ?-jobs N?"
                exit 1
            }
        }
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "error: PDK_ROOT is not set"
        exit 1
    }
    if {![file readable $netlist]} {
        puts stderr "error: cannot read $netlist"
        exit 1
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "error: bad job count $jobs"
        exit 1
    }

    # write one folder for each corner and one for the impedance
    set decks {}
    foreach name $chosen {
        set corner [lsearch -inline -index 0 $corners $name]
        if {$corner eq ""} {
            puts stderr "error: unknown corner $name"
            exit 1
        }
        set folder [file join $run_root $name]
        file delete -force $folder
        file mkdir $folder
        write_spiceinit $folder
        write_deck [file join $folder divider_points.spice] $netlist {*}$corner
        lappend decks $name [file join $folder divider_points.spice]
    }
    set folder [file join $run_root impedance]
    file delete -force $folder
    file mkdir $folder
    write_spiceinit $folder
    write_impedance_deck [file join $folder impedance.spice] $netlist
    lappend decks impedance [file join $folder impedance.spice]
    set logs [run_decks $decks $jobs]

    # judge every corner
    set failures 0
    set flagged_count 0
    set table {}
    foreach name $chosen {
        lassign [judge [dict get $logs $name]] problems flagged summary room
        foreach problem [lrange $problems 0 9] {
            puts "FAIL $name: $problem"
        }
        foreach line [lrange $flagged 0 9] {
            puts "FLAG $name $line"
        }
        if {[llength $problems] + [llength $flagged] > 20} {
            puts "... [llength $problems] problems and [llength $flagged] flagged points at $name in all"
        }
        incr failures [llength $problems]
        incr flagged_count [llength $flagged]
        dict set table $name $summary
        if {$name eq "tt"} {
            set tt_room $room
        }
    }

    # print the worst of each corner and sweep
    puts "\nWorst of each corner and sweep over VIN [join $supplies {, }] V and codes 0 to [expr {$codes - 1}]"
    puts [format "| %-11s | %-10s | %11s | %11s | %11s | %13s | %10s |" corner sweep "fb step mV" "fb bend uV" \
        "lowest mV" "over sense mV" "middle uV"]
    dict for {name summary} $table {
        foreach kind $points::kinds {
            set cells {}
            foreach {field scale} {step 1e3 bend 1e6 low 1e3 high 1e3 middle 1e6} {
                if {[dict exists $summary [list $kind $field]]} {
                    lappend cells [format %.4f [expr {$scale * [lindex [dict get $summary [list $kind $field]] 0]}]]
                } else {
                    lappend cells none
                }
            }
            puts [format "| %-11s | %-10s | %11s | %11s | %11s | %13s | %10s |" $name $kind {*}$cells]
        }
    }

    # print fb at tt, 27 degC, VIN 1.8 V
    if {[info exists tt_room] && [dict exists $tt_room 1.8]} {
        puts "\nfb at tt, 27 degC, VIN 1.8 V, sense at $sense_level V"
        foreach code {0 15 16 17 31} {
            if {[dict exists $tt_room 1.8 $code]} {
                lassign [dict get $tt_room 1.8 $code] fb current
                puts [format "code %2d: fb %.6f V, divider current %.5f uA" $code $fb [expr {1e6 * $current}]]
            }
        }
    }

    # print the impedance at fb
    lassign [impedances [dict get $logs impedance]] problems found
    foreach problem [lrange $problems 0 9] {
        puts "FAIL impedance: $problem"
    }
    incr failures [llength $problems]
    puts "\nImpedance at fb, tt, 27 degC, sense at AC ground"
    set worst {}
    foreach entry $found {
        lassign $entry supply code resistance pole capacitance
        set line [format "VIN %s V code %2d: R %.2f kohm, pole %.3f MHz, C %.1f fF" $supply $code \
            [expr {1e-3 * $resistance}] [expr {1e-6 * $pole}] [expr {1e15 * $capacitance}]]
        if {$code == 16} {
            puts $line
        }
        if {![dict exists $worst $supply] || $resistance > [lindex [dict get $worst $supply] 0]} {
            dict set worst $supply [list $resistance $line]
        }
    }
    dict for {supply entry} $worst {
        puts "[lindex $entry 1] (largest R at this VIN)"
    }

    # report the verdict
    if {$failures > 0 || $flagged_count > 0} {
        puts "\ndivider_points: $failures problems, $flagged_count flagged points"
        exit 1
    }
    puts "\ndivider_points: no false point in [llength $chosen] corners"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    points::main $argv
}
