# Amplifier saturation figure of the dropout deck

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set work [file join $root build tests amp_saturation]
file delete -force $work
file mkdir $work

# Stop on a missing tool, kit or file
if {[auto_execok ngspice] eq ""} {
    puts "amp_saturation: FAIL ngspice is not on PATH"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts "amp_saturation: FAIL PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set cells {vref erramp passdev divider cout supply}
set sources [list $library [file join $root benches dropout.sp]]
foreach cell $cells {
    lappend sources [file join $root netlist $cell.spice]
}
foreach path $sources {
    if {![file readable $path]} {
        puts "amp_saturation: FAIL cannot read $path"
        exit 1
    }
}
signoff_spiceinit $work

set amplifier [read_text [file join $root netlist erramp.spice]]
set deck [split [read_text [file join $root benches dropout.sp]] \n]

# Sort the amplifier's transistors by type, with their drain and source nets
set ports {vin vin gnd 0 vref xdut.vref fb xdut.fb gate xdut.gate nbias xdut.nbias}
set listed(n) {}
set listed(p) {}
foreach line [split $amplifier \n] {
    if {[regexp {^(x\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__([np])fet_01v8_lvt } $line -> device drain source type]} {
        lappend listed($type) $device
        foreach terminal {drain source} {
            set net [set $terminal]
            set $terminal [expr {[dict exists $ports $net] ? [dict get $ports $net] : "xdut.xamp.$net"}]
        }
        set terminals($device) [list $drain $source $type]
    }
}

# Compare the deck's two device lists with the netlist
puts "device lists"
set lists [regexp -all -inline -line {^foreach device (.*)$} [join $deck \n]]
check "dropout.sp holds two device lists" {[llength $lists] == 4}
foreach {-> names} $lists type {n p} {
    set missing [lmap device $listed($type) {expr {$device in $names ? [continue] : $device}}]
    set extra [lmap device $names {expr {$device in $listed($type) ? [continue] : $device}}]
    check "the ${type}fet list holds all [llength $listed($type)] ${type}fets of erramp and no other (missing: $missing, extra: $extra)" \
        {[llength $missing] == 0 && [llength $extra] == 0}
}

# Write a deck on the kit's tt models with one amplifier copy
proc write_deck {name temp amplifier body} {
    global library work root cells
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel "Amplifier saturation test $name"
    puts $channel ".lib $library tt"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=1.8"
    foreach cell $cells {
        set file [expr {$cell eq "erramp" ? [file join $work $amplifier.spice] : [file join $root netlist $cell.spice]}]
        puts $channel ".include $file"
    }
    puts $channel [join $body \n]
    close $channel
    return $path
}

# Write the deck's own circuit with a probe of every listed device at VIN 1.55 V
# The probe takes VDS from the node voltages, apart from the model's own vds.
proc probe_body {} {
    global deck terminals listed
    set start [lsearch -exact $deck .control]
    set body [lrange $deck 1 [expr {$start - 1}]]
    lappend body .control "set num_threads=1" "alter vsupply dc = 1.55" op
    foreach device [concat $listed(n) $listed(p)] {
        lassign $terminals($device) drain source type
        set node(d) [expr {$drain eq "0" ? 0 : "v($drain)"}]
        set node(s) [expr {$source eq "0" ? 0 : "v($source)"}]
        set vds [expr {$type eq "n" ? "$node(d) - $node(s)" : "$node(s) - $node(d)"}]
        lappend body "let vds_$device = $vds"
        lappend body "let vdsat_$device = @m.xdut.xamp.$device.msky130_fd_pr__${type}fet_01v8_lvt\[vdsat\]"
        lappend body "print vds_$device vdsat_$device"
    }
    lappend body .endc .end
    return $body
}

# Run one deck, keep its log and return its output
proc run {path} {
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file rootname $path].log w]
    puts $channel $output
    close $channel
    return $output
}

# Work out the least margin from a probe's output
proc probe_least {output} {
    global listed
    set probe [printed_figures $output]
    set least {}
    set named none
    foreach device [concat $listed(n) $listed(p)] {
        set vds [pick $probe vds_$device]
        set vdsat [pick $probe vdsat_$device]
        if {$vds eq {} || $vdsat eq {}} {
            return [list {} "no $device in the probe"]
        }
        set value [expr {1e3 * ($vds - $vdsat)}]
        if {$least eq {} || $value < $least} {
            set least $value
            set named $device
        }
    }
    return [list $least $named]
}

# Write the amplifier copies
set channel [open [file join $work unedited.spice] w]
puts -nonewline $channel $amplifier
close $channel
set removed [regsub -line {^xload_b4 .*\n} $amplifier {}]
check "removed copy drops xload_b4" {$removed ne $amplifier}
set channel [open [file join $work removed.spice] w]
puts -nonewline $channel $removed
close $channel

# Compare the deck with the probe where a pfet and where an nfet has the least margin
# At 27 C the drive units are closest to triode and at 85 C the sink units.
foreach {temp family} {27 xdrive 85 xsink} {
    puts "dropout.sp at tt, $temp C"
    set output [run [write_deck deck_$temp $temp unedited [lrange $deck 1 end]]]
    set margin [pick [printed_figures $output] amp_saturation_mv]
    set least none
    regexp -line {^least amplifier margin in (\S+)$} $output -> least
    lassign [probe_least [run [write_deck probe_$temp $temp unedited [probe_body]]]] hand named
    set shown [expr {$hand eq {} ? {none} : [format %.4f $hand]}]
    # The deck reaches VIN 1.55 V from its 1.8 V point and the probe directly,
    # so the two solutions differ within the solver's tolerance, about 0.1 mV.
    check "deck prints $margin mV in $least, probe $shown mV in $named" \
        {$margin ne {} && $hand ne {} && abs($margin - $hand) < 0.5}
    check "the least margin is in the $family units" {[string match $family* $least] && [string match $family* $named]}
}

# Check that a device missing from the netlist fails the row
puts "dropout.sp without xload_b4"
set output [run [write_deck removed 27 removed [lrange $deck 1 end]]]
set margin [pick [printed_figures $output] amp_saturation_mv]
check "removed prints $margin mV, below the row's 20 mV" {$margin ne {} && $margin < 20}

puts "amp_saturation tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
