# Reference operating point deck tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set work [file join $root build tests vref_op]
file delete -force $work
file mkdir $work

# Stop on a missing tool, kit or file
if {[auto_execok ngspice] eq ""} {
    puts "vref_op: FAIL ngspice is not on PATH"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts "vref_op: FAIL PDK_ROOT is not set"
    exit 1
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
foreach path [list $library [file join $root netlist vref.spice] [file join $root benches vref_op.sp]] {
    if {![file readable $path]} {
        puts "vref_op: FAIL cannot read $path"
        exit 1
    }
}

signoff_spiceinit $work

# Read the product netlist and the deck
set channel [open [file join $root netlist vref.spice]]
set product [read $channel]
close $channel
set channel [open [file join $root benches vref_op.sp]]
set deck [split [read $channel] \n]
close $channel

# Devices the deck holds in saturation
set nfets {xbeta_in xbeta_out1 xbeta_out2 xbeta_out3 xbeta_out4 xbeta_out5 xbeta_out6 xbeta_out7 xbeta_out8
    xbeta_casc1 xbeta_casc2 xbeta_casc3 xbeta_casc4 xbeta_casc5 xbeta_casc6 xbeta_casc7 xbeta_casc8
    xbeta_ncdiode1 xbeta_ncdiode2 xcasc_sink xvgs_sense xvgs_follow1 xvgs_follow2 xvgs_follow3 xvgs_follow4 xvgs_follow5 xvgs_follow6 xvgs_follow7 xvgs_follow8
    xvgs_follow9 xvgs_follow10 xvgs_follow11 xvgs_follow12 xvgs_follow13 xvgs_follow14 xvgs_follow15 xref xbias}
set pfets {xbeta_pin xbeta_pout xbeta_ncsrc xvgs_pin xvgs_pout xsum_beta1 xsum_beta2 xsum_beta3 xsum_beta4 xsum_vgs
    xbias_p xcasc_diode xbeta_pcout1 xbeta_pcout2 xbeta_pcout3 xbeta_pcout4 xbeta_ncsrcc1 xbeta_ncsrcc2
    xvgs_pcout1 xvgs_pcout2 xvgs_pcout3 xvgs_pcout4 xbias_pc1 xbias_pc2 xbias_pc3 xbias_pc4
    xsum_betac1_1 xsum_betac1_2 xsum_betac1_3 xsum_betac1_4 xsum_betac2_1 xsum_betac2_2 xsum_betac2_3 xsum_betac2_4
    xsum_betac3_1 xsum_betac3_2 xsum_betac3_3 xsum_betac3_4 xsum_betac4_1 xsum_betac4_2 xsum_betac4_3 xsum_betac4_4
    xsum_vgsc1 xsum_vgsc2 xsum_vgsc3 xsum_vgsc4}

# Write a copy of the netlist with edits applied, each a regsub on one line
# An edit that matches nothing leaves the copy unedited, so it is reported.
proc copy {name edits} {
    global product work
    set text $product
    set applied 1
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $text $replacement text]} {
            set applied 0
        }
    }
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $applied
}

# Write a deck at tt, 27 C and 1.8 V on one netlist copy
proc corner_deck {name copy title body} {
    global library work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $title
    puts $channel ".lib $library tt"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    puts $channel ".include [file join $work $copy.spice]"
    puts $channel [join $body \n]
    close $channel
    return $path
}

# Write a probe that prints vds from the node voltages, vdsat and the pull-up currents
proc probe_deck {name copy} {
    global product nfets pfets
    set ports {vin vin gnd 0 vref vref nbias nbias}
    foreach line [split $product \n] {
        if {[regexp {^(x\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__([np])fet_01v8_lvt } $line -> device drain source type]} {
            foreach terminal {drain source} {
                set net [set $terminal]
                set $terminal [expr {[dict exists $ports $net] ? [dict get $ports $net] : "xdut.$net"}]
            }
            set terminals($device) [list $drain $source $type]
        }
    }
    set body {"" "vsupply vin 0 dc \{vdd\}" "xdut vin 0 vref nbias vref" "" ".control" "set num_threads=1" "op"}
    foreach device [concat $nfets $pfets] {
        lassign $terminals($device) drain source type
        set node(d) [expr {$drain eq "0" ? 0 : "v($drain)"}]
        set node(s) [expr {$source eq "0" ? 0 : "v($source)"}]
        set vds [expr {$type eq "n" ? "$node(d) - $node(s)" : "$node(s) - $node(d)"}]
        lappend body "let vds_$device = $vds"
        lappend body "let vdsat_$device = @m.xdut.$device.msky130_fd_pr__${type}fet_01v8_lvt\[vdsat\]"
        lappend body "print vds_$device vdsat_$device"
    }
    foreach chain {beta vgs} {
        lappend body "let id_$chain = @m.xdut.x${chain}_up4.msky130_fd_pr__pfet_01v8_lvt\[id\]"
        lappend body "print id_$chain"
    }
    lappend body ".endc" "" ".end"
    corner_deck $name $copy "Reference device operating point probe" $body
}

# Run decks four at a time, one ngspice thread each
proc collect {name channel} {
    global outputs running
    append outputs($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
    }
}
proc run_all {paths} {
    global outputs running work
    set running 0
    foreach path $paths {
        while {$running >= 4} {
            vwait running
        }
        set name [file rootname [file tail $path]]
        set outputs($name) {}
        set channel [open |[list ngspice -b $path 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        incr running
    }
    while {$running > 0} {
        vwait running
    }
    foreach path $paths {
        set name [file rootname [file tail $path]]
        set channel [open [file join $work $name.log] w]
        puts $channel $outputs($name)
        close $channel
    }
}

# Read every printed figure and the named device of one run
proc printed {name} {
    global outputs
    set result [printed_figures $outputs($name)]
    if {[regexp -line {^least margin in (\S+)$} $outputs($name) -> device]} {
        dict set result device $device
    }
    return $result
}

# Make the copies
# The units of xsum_betac1 at W 0.42 um and L 4 um need so much gate voltage
# that they push their mirror device xsum_beta1 into triode. xcasc_sink with
# its gate on vin pulls pcasc to ground and sits in triode itself.
set edits {
    unedited {}
    pfet_out {{^(xsum_betac1_\d .*) w=2 l=1$} {\1 w=0.42 l=4} {^(xsum_betac1_\d .*) w=2 l=1$} {\1 w=0.42 l=4}
        {^(xsum_betac1_\d .*) w=2 l=1$} {\1 w=0.42 l=4} {^(xsum_betac1_\d .*) w=2 l=1$} {\1 w=0.42 l=4}}
    nfet_out {{^xcasc_sink pcasc beta_nc } {xcasc_sink pcasc vin }}
    beta_short {{^xbeta_up[23] .*\n} {} {^xbeta_up[23] .*\n} {} {^xbeta_up4 beta_u3 } {xbeta_up4 beta_u1 }}
    vgs_short {{^xvgs_up[23] .*\n} {} {^xvgs_up[23] .*\n} {} {^xvgs_up4 vgs_u3 } {xvgs_up4 vgs_u1 }}
    removed {{^xbeta_out8 .*\n} {}}
    no_pullup {{^xvgs_up4 .*\n} {}}
}
set body [lrange $deck 1 end]
set paths {}
puts "copies"
foreach {name edit} $edits {
    check "$name copy takes its edits" {[copy $name $edit]}
    lappend paths [corner_deck $name $name [lindex $deck 0] $body]
}
foreach name {unedited beta_short vgs_short} {
    lappend paths [probe_deck probe_$name $name]
}

# Run the decks and probes
set start [clock milliseconds]
run_all $paths
puts "  ran [llength $paths] decks in [expr {([clock milliseconds] - $start) / 1000.0}] s"
foreach {name edit} $edits {
    set result($name) [printed $name]
}

# Check the unedited netlist
puts "vref_op.sp on the reference"
set margin [pick $result(unedited) saturation_margin_mv]
set least [pick $result(unedited) device]
set startup [pick $result(unedited) startup_ua]
check "unedited prints a positive margin: $margin mV in $least" {$margin ne {} && $margin > 0}
check "unedited prints startup_ua $startup, below 1 uA" {$startup ne {} && $startup < 1}

# Work out the least margin from the probe's node voltages
set probe [printed probe_unedited]
set hand {}
set named {}
foreach device [concat $nfets $pfets] {
    set vds [pick $probe vds_$device]
    set vdsat [pick $probe vdsat_$device]
    if {$vds eq {} || $vdsat eq {}} {
        set hand {}
        set named "no $device in the probe"
        break
    }
    set value [expr {1e3 * ($vds - $vdsat)}]
    if {$hand eq {} || $value < $hand} {
        set hand $value
        set named $device
    }
}
check "unedited margin $margin mV, probe [expr {$hand eq {} ? {none} : [format %.4f $hand]}] mV in $named" {$margin ne {} && $hand ne {} && abs($margin - $hand) < 0.1}
check "unedited names $least, probe $named" {$least eq $named}

# Check the worst-pick in each device list
set margin [pick $result(pfet_out) saturation_margin_mv]
set least [pick $result(pfet_out) device]
check "pfet_out prints $margin mV in $least, xsum_beta1 out of saturation" {$margin ne {} && $margin < 0 && $least eq "xsum_beta1"}
set margin [pick $result(nfet_out) saturation_margin_mv]
set least [pick $result(nfet_out) device]
check "nfet_out prints $margin mV in $least, xcasc_sink out of saturation" {$margin ne {} && $margin < 0 && $least eq "xcasc_sink"}

# Check that a shortened chain raises startup_ua and is the one reported
foreach {name chain other} {beta_short beta vgs vgs_short vgs beta} {
    set value [pick $result($name) startup_ua]
    set probe [printed probe_$name]
    set own [pick $probe id_$chain]
    set rest [pick $probe id_$other]
    check "$name raises startup_ua from $startup to $value uA" {$value ne {} && $startup ne {} && $value > 1.5 * $startup}
    if {$own ne {} && $rest ne {}} {
        set own [format %.6g [expr {1e6 * abs($own)}]]
        set rest [format %.6g [expr {1e6 * abs($rest)}]]
    }
    check "$name reports the $chain chain: probe $chain $own uA, $other $rest uA" \
        {$value ne {} && $own ne {} && $rest ne {} && $own > $rest && abs($value - $own) < 1e-4 * $own}
}

# Check that a missing device fails the rows
set margin [pick $result(removed) saturation_margin_mv]
check "removed (no xbeta_out8) prints $margin mV, below the row's 20 mV" {$margin ne {} && $margin < 20}
set value [pick $result(no_pullup) startup_ua]
check "no_pullup (no xvgs_up4) prints startup_ua $value, above the row's 1 uA" {$value ne {} && $value > 1}

puts "vref_op tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
