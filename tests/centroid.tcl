# Tests of the centroid check

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests check.tcl]
set cases tests/cases/centroid
set work build/tests/centroid
file delete -force $work

# Run the check on layouts, returning {STATUS OUTPUT}
proc run {args} {
    global work
    set status [catch {exec tclsh tools/centroid.tcl -work $work {*}$args 2>@1} output]
    return [list $status $output]
}

# Check a verdict: exit status and one line that the output must hold
proc expect {name status pattern layouts} {
    lassign [run {*}$layouts] got output
    set ok [expr {$got == $status && [string match *$pattern* $output]}]
    check "$name ([expr {$status ? "fails" : "passes"}], says '$pattern')" {$ok}
    if {!$ok} {
        puts [join [lmap line [split $output \n] {string cat "       " $line}] \n]
    }
    return $output
}

# Layouts that hold
foreach cell {gallery_pair gallery_mirror gallery_mirror_p} {
    if {![file exists build/mag/$cell.mag]} {
        check "$cell is built (run make first)" 0
        continue
    }
    expect "$cell from the tiler" 0 "$cell: 2 devices" build/mag/$cell.mag
}
# Judge the hand-written cases: name, exit status, a line the output must hold, layouts
set table {
    "hand-drawn ABBA quad"
        0 "quad: 2 devices, 0 dummies, pass" quad

    "one unit moved 2 steps in x, centroid off by 1 step"
        1 "FAIL centroids differ by 0.0050 um in x" step_one_x
    "one unit moved 1 step in x, centroid off by half a step"
        0 "agree to 0.0025 um in x" step_half_x
    "one unit moved 2 steps in y, centroid off by 1 step"
        1 "0.0000 um in x and 0.0050 um in y" step_one_y
    "one unit moved 1 step in y, centroid off by half a step"
        0 "0.0000 um in x and 0.0025 um in y" step_half_y

    "AABB, side A left of side B"
        1 "FAIL centroids differ by 4.8000 um" a_left
    "BBAA, side B left of side A"
        1 "FAIL centroids differ by 4.8000 um" b_left

    "one unit alone gives no proof"
        1 "single: 1 devices, 0 dummies, no proof" single

    "missing layout"
        1 "FAIL no layout at tests/cases/centroid/missing.mag" missing
    "empty file"
        1 "FAIL tests/cases/centroid/empty.mag is empty" empty
    "file cut short"
        1 "is not a complete .mag file" truncated
    "garbled transform line"
        1 "unreadable line 'transform 1 0 960' in use u_2" garbled
    "cell of dummies alone, with no ring"
        1 "nounits has no units (no device with two or more distinct terminal nets) and no guard ring" nounits

    "bad layout first, every layout judged"
        1 "2 layouts, 1 pass, 1 fail" {a_left quad}
    "bad layout last, every layout judged"
        1 "2 layouts, 1 pass, 1 fail" {quad b_left}
}
foreach {name status pattern names} $table {
    expect $name $status $pattern [lmap case $names {string cat $cases/ $case .mag}]
}

# Units whose device does not sit at the middle of their box, and units that the check must refuse
set leaf [list -leaf $cases/leaf]
set table {
    "pfets flipped in y, whose gate sits below the middle of the box"
        1 "FAIL centroids differ by 0.0000 um in x and 0.2000 um in y" {} pfet_flip
    "units mirrored in x, whose gate sits left of the middle of the box"
        1 "FAIL centroids differ by 1.0000 um in x" leaf off_mirror
    "leaf cell of two devices refused"
        1 "holds 2 devices, and the check places one device for each unit" leaf ab_one
    "units drawn on one spot refused"
        1 "the devices of units u_1 and u_2 overlap" {} stacked
    "use ids a and a= refused, since the extraction gives both the name Xa"
        1 "both match use a" {} eq_alias

    "lambda file (no magscale), centroid off by one 0.005 um step"
        1 "FAIL centroids differ by 0.0050 um in x" {} lambda_step
    "magscale 1 4 file, centroid off by three quarters of a step"
        0 "agree to 0.0037 um in x" {} quarter_step
    "trailing blank on the magscale line, centroid off by one step"
        1 "FAIL centroids differ by 0.0050 um in x" {} magscale_blank
    "trailing blank on every line"
        0 "trailing_blank: 2 devices, 0 dummies, pass" {} trailing_blank
    "CR LF line ends"
        0 "crlf: 2 devices, 0 dummies, pass" {} crlf
}
foreach {name status pattern options names} $table {
    expect $name $status $pattern [list {*}[expr {$options eq "leaf" ? $leaf : {}}] \
        {*}[lmap case $names {string cat $cases/ $case .mag}]]
}

# Guard rings of 1 um test tiles, resistor strings, MIM arrays and cells nested in rings
set table {
    "closed ring of 10 tiles and no units"
        0 "ring 1: 10 tiles, 4.0000 x 3.0000 um at 0.0000 0.0000, hole 2.0000 x 1.0000 um of 2.0000 um2, closed*ring_closed: 0 devices, 0 dummies, 1 ring, pass" ring_closed
    "one tile moved one 0.005 um step along the ring, leaving a gap"
        1 "ring 1: 10 tiles, 4.0000 x 3.0000 um at 0.0000 0.0000, FAIL open, no hole" ring_gap
    "one tile moved out by 0.995 um, still sharing 0.005 um of edge with each neighbour"
        0 "ring 1: 10 tiles, 4.0000 x 3.9950 um at 0.0000 -0.9950, hole 2.0000 x 1.9950 um of 2.9950 um2, closed" ring_edge
    "one tile moved out by 1 um, touching its neighbours at the corners only"
        1 "ring 1: 9 tiles, 4.0000 x 3.0000 um at 0.0000 0.0000, FAIL open, no hole*ring 2: 1 tile, 1.0000 x 1.0000 um at 1.0000 -1.0000, FAIL open, no hole" ring_corner
    "open U"
        1 "ring 1: 8 tiles, 4.0000 x 3.0000 um at 0.0000 0.0000, FAIL open, no hole" ring_u
    "figure eight"
        1 "ring 1: 13 tiles, 5.0000 x 3.0000 um at 0.0000 0.0000, FAIL 2 holes, more than one" ring_eight
    "two closed rings"
        0 "ring_two: 0 devices, 0 dummies, 2 rings, pass" ring_two
    "closed ring left of an open one"
        1 "closed*ring 2: 8 tiles, 4.0000 x 3.0000 um at 5.0000 0.0000, FAIL open*ring_closed_open: 0 devices, 0 dummies, 2 rings, FAIL" ring_closed_open
    "open ring left of a closed one"
        1 "ring 1: 8 tiles, 4.0000 x 3.0000 um at 0.0000 0.0000, FAIL open*closed*ring_open_closed: 0 devices, 0 dummies, 2 rings, FAIL" ring_open_closed

    "string of 4 segments, half units at k and 7-k"
        0 "string_four: 4 devices, 2 dummies, pass" string_four
    "string with the first two half units swapped"
        1 "FAIL centroids differ by 0.7000 um in x and 0.0000 um in y" string_swap_left
    "string with the last two half units swapped"
        1 "FAIL centroids differ by 0.7000 um in x and 0.0000 um in y" string_swap_right
    "string of one unit per segment"
        1 "string_single: 4 devices, 2 dummies, FAIL" string_single
    "string whose first inner net is a port, so it joins nothing"
        1 "string_port_mid: 5 devices, 2 dummies, FAIL" string_port_mid
    "string whose first inner net also reaches the left dummy, so it joins nothing"
        1 "string_third: 6 devices, 1 dummies, FAIL" string_third

    "MIM capacitors ABBA on one bottom plate, a dummy at each end"
        0 "mim_quad: 2 devices, 2 dummies, pass" mim_quad
    "MIM A unit moved 2 steps right, centroid off by 1 step"
        1 "FAIL centroids differ by 0.0050 um in x and 0.0000 um in y" mim_step
    "MIM B unit moved 2 steps left, centroid off by 1 step"
        1 "FAIL centroids differ by 0.0050 um in x and 0.0000 um in y" mim_step_b
    "MIM A unit moved 1 step right, centroid off by half a step"
        0 "agree to 0.0025 um in x and 0.0000 um in y" mim_half

    "ring around a nested ABBA quad"
        0 "ring_quad: 2 devices, 0 dummies, 1 ring, pass" ring_quad
    "ring around a nested quad whose centroid is 1 step off in x"
        1 "FAIL centroids differ by 0.0050 um in x and 0.0000 um in y" ring_step
    "ring around the same quad turned by 90 degrees, 1 step off in y"
        1 "FAIL centroids differ by 0.0000 um in x and 0.0050 um in y" ring_turned
    "ring with a gap around a nested ABBA quad"
        1 "FAIL open, no hole*ring_quad_gap: 2 devices, 0 dummies, 1 ring, FAIL" ring_quad_gap
    "ring around a turned ring around a quad, three levels"
        0 "ring_ring_quad: 2 devices, 0 dummies, 2 rings, pass" ring_ring_quad
    "ring around a turned ring around a quad 1 step off in x, three levels"
        1 "FAIL centroids differ by 0.0000 um in x and 0.0050 um in y" ring_ring_step

    "ring tile with a garbled diffusion line"
        1 "ring_cut_tile.mag:6: unreadable line 'rect 0 117 200' under << psubdiff >>" ring_cut
    "use of a cell that has no layout"
        1 "FAIL no layout of cell lost (use pair in tests/cases/centroid/nest_missing.mag)" nest_missing
    "use of an empty cell"
        1 "empty.mag is empty" nest_empty
    "use of a cell with a garbled transform line"
        1 "garbled.mag:41: unreadable line 'transform 1 0 960' in use u_2" nest_garbled
    "cell that holds itself"
        1 "FAIL cell nest_self holds itself (nest_self > nest_self)" nest_self
    "ring tile without diffusion"
        1 "FAIL ring tile ring_5 (ring_bare_tile) has no tap diffusion" ring_bare
    "use whose transform skews"
        1 "use u_1 has a transform that neither turns by a right angle nor mirrors" skew
    "cell quad read from two files"
        1 "cell quad is read from both" twice
}
foreach {name status pattern names} $table {
    expect $name $status $pattern [list {*}$leaf {*}[lmap case $names {string cat $cases/ $case .mag}]]
}

# Compare device centroids with a hand calculation
#   A test_resistor unit's body spans 0.175 to 0.525 um in x and 2.16 to 4.16 um in y, and the
#   units stand 0.7 um apart, so every segment of string_four, at positions k and 7-k, sits at
#   0.7 * 3.5 + 0.35 = 2.8 um and 3.16 um. A test_mim unit's plate spans 0.6 to 2.6 um, and the
#   A units of mim_quad stand at 0 and 9.6 um, so both capacitors sit at 4.8 + 1.6 = 6.4 um and 1.6 um.
#   The quad's devices sit at 4.8 and 1.5 um (960 and 300 in 0.005 um units), and ring_ring_quad
#   turns ring_quad by transform 0 -1 1000 1 0 200, so they land at 1000 - 300 = 700 and
#   960 + 200 = 1160 units, which is 3.5 and 5.8 um.
foreach {case pattern handx handy devices} {
    string_four {device (t\d/t\d)/VSUBS .* centroid +(\S+) +(\S+) um} 2.8 3.16 4
    mim_quad {device (c[ab])/bot .* centroid +(\S+) +(\S+) um} 6.4 1.6 2
    ring_ring_quad {device D=inner/pair/(d[ab]) .* centroid +(\S+) +(\S+) um} 3.5 5.8 2
} {
    lassign [run {*}$leaf $cases/$case.mag] status output
    set found 0
    foreach line [split $output \n] {
        if {[regexp $pattern $line -> name x y]} {
            incr found
            check [format "%s %s at %s %s um, hand %.4f %.4f um" $case $name $x $y $handx $handy] \
                {abs($x - $handx) < 0.0001 && abs($y - $handy) < 0.0001}
        }
    }
    check "$case printed $devices devices" {$found == $devices}
}

# Compare the hand-drawn ring with its hand calculation in tests/cases/centroid/README.md
set hand [format "ring 1: %d tiles, %.4f x %.4f um at %.4f %.4f, hole %.4f x %.4f um of %.4f um2, closed" \
    14 5.0 4.0 10.0 5.0 3.0 2.0 6.0]
expect "hand-drawn ring of 14 turned and mirrored tiles" 0 $hand [list {*}$leaf $cases/hand/ring_hand.mag]

# Cases that the check gets wrong, each listed in signoff/pending as buttile:test:centroid_NAME
set misses [listed_misses buttile:test:centroid_]
set missed 0
set table {
    two_pairs_shared "two ABBA pairs side by side that share their source, each centred on its own"
        0 "two_pairs_shared: 4 devices, 0 dummies, pass"
    off_ends "an ABBA pair with an end unit on each side whose drain and source sit on one of the pair's drains"
        0 "off_ends: 4 devices, 0 dummies, pass"
}
foreach {id name status pattern} $table {
    lassign [run $cases/$id.mag] got output
    set ok [expr {$got == $status && [string match *$pattern* $output]}]
    if {!$ok && $id in $misses} {
        puts "  MISS $name (listed as buttile:test:centroid_$id; should pass, says: [lindex [regexp -all -inline {FAIL[^\n]*} $output] 0])"
        incr missed
    } else {
        check "$name (passes, says '$pattern')" {$ok}
    }
}

# Keep a layout named ..mag from leading the work folder out of itself
set odd build/tests/centroid_names
file delete -force $odd
file mkdir $odd/work
file copy $cases/quad.mag $odd/...mag
set status [catch {exec tclsh tools/centroid.tcl -work $odd/work/inner $odd/...mag 2>@1} output]
check "layout named ...mag refused" {$status && [string match "*cell name '..' holds*" $output]}
check "work folder kept after ...mag" {[file isdirectory $odd/work]}

# Refuse a call with no layout or a bad option
expect "no layout named" 1 "usage:" {}
expect "unknown option" 1 "unknown option -grid" {-grid 1 x.mag}

# Compare gallery_pair with a hand calculation from its drawn grid
#   x: a 0.8 um tap, a 2.4 um dummy, then units at 3.2, 5.6, 8.0 and 10.4 um.
#   Side A takes 3.2 and 10.4 in the ABBA row and 5.6 and 8.0 in the BAAB row,
#   so its units average 6.8 um, and side B averages the same.
#   y: channels of 1 and 6 tracks (0.2 um margin, 0.6 um pitch) below the dummy
#   row and the first unit row put the unit rows at 0.8 + 3.2 + 3.8 = 7.8 um and
#   7.8 + 3.2 + 3.8 = 14.8 um, averaging 11.3 um.
#   The gate of nfet_unit runs from 0.7 to 1.7 um in x and 0.5 to 2.5 um in y,
#   so each unit's device stands 1.2 um right of and 1.5 um above its origin.
set handx [expr {6.8 + 1.2}]
set handy [expr {11.3 + 1.5}]
if {[file exists build/mag/gallery_pair.mag]} {
    lassign [run build/mag/gallery_pair.mag] status output
    set found 0
    foreach line [split $output \n] {
        if {[regexp {device D=(d[ab]) .* centroid +(\S+) +(\S+) um} $line -> side x y]} {
            incr found
            check [format "gallery_pair side %s at %s %s um, hand %.4f %.4f um" $side $x $y $handx $handy] \
                {abs($x - $handx) < 0.01 && abs($y - $handy) < 0.01}
        }
    }
    check "gallery_pair printed both sides" {$found == 2}
}

puts "centroid tests: [expr {$count - $failures}] of $count passed, $missed listed misses"
exit [expr {$failures ? 1 : 0}]
