# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gain_core.tcl

set out build/layout
file mkdir $out
load gain_core
snap internal

# drawing primitives, in um on the 5 nm grid

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {level x y} {
    set lower [lindex {metal1 metal2 metal3} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4} [expr {$level - 1}]]
    set pad [lindex {0.38 0.4 0.4} [expr {$level - 1}]]
    square $lower $x $y $pad
    square $upper $x $y $pad
    square via$level $x $y [lindex {0.26 0.28 0.32} [expr {$level - 1}]]
}

# generated cells are made once for each parameter set
proc device {type args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $made($key)
}

proc place {cell orient x y} {
    load gain_core
    box 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
    }
}

# a stub is remembered here and drawn to its track once the column is done
proc stub {net x y {layer metal2}} {
    global stubs column
    lappend stubs($column) [list $net $x $y $layer]
}

# rows

proc new_column {name {bottom 0.0}} {
    global column left top right
    set column $name
    set top($name) $bottom
    set right($name) $left
}

proc next_row {height} {
    global column top
    set y [expr {$top($column) + $height / 2.0}]
    set top($column) [expr {$top($column) + $height + 2.0}]
    return $y
}

proc extent {x} {
    global column right
    if {$x > $right($column)} { set right($column) $x }
}

# one MOS: drain, gate, source, bulk; slots give the stub heights of source and drain, and
# the gate is taken from the top or the bottom contact row
proc mos {type total l nf nets x y {slots {-0.25 0.25}} {gate top}} {
    lassign $nets drain gate_net source bulk
    set w [expr {double($total) / $nf}]
    set pitch [expr {$l + 0.29}]
    set ring [expr {$nf * $pitch / 2.0 + 0.655}]
    set p [string match p* $type]
    set pad [expr {$p ? 0.32 : 0.275}]
    set strap [expr {$p ? 0.83 : 0.785}]
    place [device $type w $w l $l nf $nf guard 1 topc 1 botc 1 viagb 100] 0 $x $y

    # gate rows, both where the kit alternates the contacts of short fingers
    if {$l < 0.26} {
        set sides {1 -1}
    } else {
        set sides [expr {$gate eq "top" ? 1 : -1}]
    }
    set gx [expr {$x + $ring + 0.6}]
    foreach side $sides {
        set gy [expr {$y + $side * ($w / 2.0 + $pad)}]
        rect metal1 [expr {$x - $nf * $pitch / 2.0}] [expr {$gy - 0.115}] $gx [expr {$gy + 0.115}]
        via 1 $gx $gy
        stub $gate_net $gx $gy
    }

    # source and drain stripes
    foreach net [list $source $drain] slot $slots parity {0 1} {
        set sy [expr {$y + $slot * $w}]
        set first ""
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set sx [expr {$x + ($i - $nf / 2.0) * $pitch}]
            via 1 $sx $sy
            if {$first eq ""} { set first $sx }
        }
        stub $net $first $sy
    }

    # bulk from the bottom ring strap
    set by [expr {$y - $w / 2.0 - $strap}]
    set bx [expr {$x + $ring - 0.35}]
    via 1 $bx $by
    stub $bulk $bx $by
    extent [expr {$gx + 0.2}]
}

proc mos_row {type total l nf nets} {
    global left
    set w [expr {double($total) / $nf}]
    set ring [expr {$nf * ($l + 0.29) / 2.0 + 0.655}]
    set y [next_row [expr {$w + 2.2}]]
    mos $type $total $l $nf $nets [expr {$left + $ring + 0.2}] $y
}

# two matched devices side by side, the first gated from the top and the second from the bottom
proc pair_row {type total l nf first second} {
    global left
    set w [expr {double($total) / $nf}]
    set ring [expr {$nf * ($l + 0.29) / 2.0 + 0.655}]
    set y [next_row [expr {$w + 2.2}]]
    set x1 [expr {$left + $ring + 0.2}]
    set x2 [expr {$x1 + 2 * $ring + 2.5}]
    mos $type $total $l $nf $first $x1 $y {-0.375 -0.125} top
    mos $type $total $l $nf $second $x2 $y {0.125 0.375} bottom
}

# a poly resistor turned to lie along x; in a row of its own its head stubs step out of the
# ring, and in an array the units share their ring straps, so the stubs stay inside
proc resistor {type l nets x y mode} {
    set w [dict get {0p35 0.35 1p41 1.41 2p85 2.85 5p73 5.73} $type]
    set head [expr {$l / 2.0 + 1.0}]
    set ring [expr {$l / 2.0 + 2.73}]
    set strap [expr {$w / 2.0 + 0.565}]
    place [device res_high_po_$type l $l guard 1 viagl 100 viagr 100] 90 $x $y
    lassign $nets a b
    if {$mode eq "array"} {
        global lane_nets lane_ends
        set step [expr {$w > 2 ? 1.0 : 0.3}]
        foreach net [list $a $b] hx [list [expr {$x - $head}] [expr {$x + $head}]] \
                hy [list [expr {$y + $step}] [expr {$y - $step}]] {
            via 1 $hx $hy
            if {[lsearch $lane_nets $net] >= 0} {
                lappend lane_ends($net) $hx $hy
            } else {
                stub $net $hx $hy
            }
        }
    } else {
        set out [expr {$w / 2.0 + 1.15}]
        foreach net [list $a $b] side {-1 1} {
            set hx [expr {$x + $side * $head}]
            set sy [expr {$y - $side * $out}]
            via 1 $hx $y
            rect metal2 [expr {$hx - 0.15}] [expr {min($y, $sy) - 0.15}] [expr {$hx + 0.15}] [expr {max($y, $sy) + 0.15}]
            stub $net $hx $sy
        }
        set rx [expr {$x + $ring - 0.4}]
        via 1 $rx [expr {$y + $strap}]
        stub VSS $rx [expr {$y + $strap}]
    }
    extent [expr {$x + $ring}]
}

proc resistor_row {type l nets} {
    global left
    set w [dict get {0p35 0.35 1p41 1.41 2p85 2.85 5p73 5.73} $type]
    set y [next_row [expr {$w + 2.9}]]
    resistor $type $l $nets [expr {$left + $l / 2.0 + 2.9}] $y row
}

# units on a shared ring strap, dummies at both ends, the ring tied at both ends; the nodes
# between two units of a chain stay inside the array on metal3 lanes over the resistor bodies
proc resistor_array {type l units} {
    global left column top lane_nets lane_ends
    set lane_nets {}
    array unset lane_ends
    foreach nets $units {
        foreach net $nets {
            if {[regexp {\.(FB|IN|RG)[0-9]+$} $net]} { lappend lane_nets $net }
        }
    }
    set w [dict get {0p35 0.35 1p41 1.41 2p85 2.85 5p73 5.73} $type]
    set pitch [expr {$w + 1.13}]
    set strap [expr {$w / 2.0 + 0.565}]
    set x [expr {$left + $l / 2.0 + 2.9}]
    set y0 [expr {$top($column) + $pitch / 2.0}]
    set units [list {VSS VSS} {*}$units {VSS VSS}]
    set y $y0
    foreach nets $units {
        resistor $type $l $nets $x $y array
        set y [expr {$y + $pitch}]
    }
    set rx [expr {$x + $l / 2.0 + 2.33}]
    foreach sy [list [expr {$y0 - $strap}] [expr {$y - $pitch + $strap}]] {
        via 1 $rx $sy
        stub VSS $rx $sy
    }
    set top($column) [expr {$y + 2.0}]

    # lanes at 0.9 um over the bodies, the first free one for each node
    set taken {}
    foreach net [lsort -unique $lane_nets] {
        lassign $lane_ends($net) x1 y1 x2 y2

        # neighbours joined at one end: a short metal3 jumper beside the heads
        if {$x1 == $x2 && abs($y1 - $y2) < $pitch + 1.0} {
            set jx [expr {$x1 + ($x1 < $x ? 0.8 : -0.8)}]
            foreach hy [list $y1 $y2] {
                rect metal2 [expr {min($x1, $jx)}] [expr {$hy - 0.15}] [expr {max($x1, $jx)}] [expr {$hy + 0.15}]
                via 2 $jx $hy
            }
            rect metal3 [expr {$jx - 0.2}] [expr {min($y1, $y2)}] [expr {$jx + 0.2}] [expr {max($y1, $y2)}]
            continue
        }
        set low [expr {min($y1, $y2) - 0.6}]
        set high [expr {max($y1, $y2) + 0.6}]
        for {set k 0} {$k < 9} {incr k} {
            set lx [expr {$x + ($k - 4) * 0.9}]
            set free 1
            foreach span $taken {
                lassign $span tk tlow thigh
                if {$tk == $k && $tlow < $high && $thigh > $low} { set free 0; break }
            }
            if {$free} { break }
        }
        if {!$free} { error "no lane left for $net" }
        lappend taken [list $k $low $high]
        foreach {hx hy} $lane_ends($net) {
            rect metal2 [expr {min($hx, $lx)}] [expr {$hy - 0.15}] [expr {max($hx, $lx)}] [expr {$hy + 0.15}]
            via 2 $lx $hy
        }
        rect metal3 [expr {$lx - 0.2}] [expr {min($y1, $y2)}] [expr {$lx + 0.2}] [expr {max($y1, $y2)}]
    }
}

# a MIM turned half round, so the top plate faces the bus; the bottom plate leaves through
# a metal3 tab and a metal2 stub under the capacitor
proc mim {size nets} {
    global left
    lassign $nets top_net bottom_net
    set y [next_row [expr {$size + 0.4}]]
    set x [expr {$left + $size / 2.0 + 2.2}]
    place [device cap_mim_m3_1 w $size l $size] 180 $x $y
    set edge [expr {$x - $size / 2.0 - 0.93}]
    set by [expr {$y - $size / 2.0 + 0.6}]
    rect metal3 [expr {$edge - 1.1}] [expr {$by - 0.3}] [expr {$edge + 0.05}] [expr {$by + 0.3}]
    via 2 [expr {$edge - 0.6}] $by
    stub $bottom_net [expr {$edge - 0.6}] $by
    stub $top_net [expr {$x + $size / 2.0}] $y metal4
    extent [expr {$x + $size / 2.0 + 0.93}]
}

# bus beside the finished column: one metal3 track a net
proc bus {} {
    global column stubs right left track_x track_low track_high power used
    set nets {}
    foreach item $stubs($column) { lappend nets [lindex $item 0] }
    set nets [lsort -unique $nets]
    set ordered [concat [lsearch -all -inline $nets VSS] [lsearch -all -inline $nets VDD] \
        [lsearch -all -inline -not -regexp $nets {^VSS$|^VDD$}]]
    set x [expr {$right($column) + 1.5}]
    foreach net $ordered {
        set width [expr {[lsearch $power $net] >= 0 ? 1.5 : 0.4}]
        set x [expr {$x + $width / 2.0}]
        set track_x($column,$net) $x
        set x [expr {$x + $width / 2.0 + 0.5}]
    }
    foreach item $stubs($column) {
        lassign $item net sx sy layer
        set tx $track_x($column,$net)
        if {$layer eq "metal2"} {
            rect metal2 $sx [expr {$sy - 0.15}] $tx [expr {$sy + 0.15}]
            via 2 $tx $sy
        } else {
            rect metal4 $sx [expr {$sy - 0.3}] $tx [expr {$sy + 0.3}]
            via 3 $tx $sy
            lappend used [list [expr {min($sx, $tx) - 0.2}] [expr {$sy - 0.3}] [expr {max($sx, $tx) + 0.2}] [expr {$sy + 0.3}]]
        }
        set key $column,$net
        if {![info exists track_low($key)] || $sy < $track_low($key)} { set track_low($key) $sy }
        if {![info exists track_high($key)] || $sy > $track_high($key)} { set track_high($key) $sy }
    }
    set left [expr {$x + 3.0}]
}

set power {VDD VSS}
set lane_nets {}
set ports {VDD VSS PRE A9 A3 OUT9 OUT3 OUT1 V_X9 V_X3 V_X1 IB9 IB3 IB1}
set left 0.0

# stage nets: the stage ports map to the core's nets, the rest are local to the stage
proc net {stage name} {
    set shared {VDD VSS PRE PBIAS PTAIL PAIR_BULK}
    if {[lsearch $shared $name] >= 0} { return $name }
    switch $name {
        V_X { return [expr {$stage == 9 ? "V_X9" : "V_X3"}] }
        DRIVE - LOAD { return A$stage }
        OUT { return OUT$stage }
        IB { return IB$stage }
    }
    return $stage.$name
}

proc nets {stage names} {
    set result {}
    foreach name $names { lappend result [net $stage $name] }
    return $result
}

# half the order by largest remainder, odd units in the middle, then mirrored
proc centroid {counts} {
    set half {}
    set middle {}
    set total 0
    foreach {name count} $counts {
        set done($name) 0
        incr total [expr {$count / 2}]
        if {$count % 2} { lappend middle $name }
    }
    for {set k 1} {$k <= $total} {incr k} {
        set best ""
        foreach {name count} $counts {
            set lag [expr {$k * ($count / 2) / double($total) - $done($name)}]
            if {$best eq "" || $lag > $best_lag} { set best $name; set best_lag $lag }
        }
        incr done($best)
        lappend half $best
    }
    return [concat $half $middle [lreverse $half]]
}

# a stage's 2.5 kohm units: feedback, input and (gain 1) ground legs
proc legs {stage} {
    set legs {}
    set names {SUM FB1 FB2 FB3 FB4 FB5 FB6 FB7 FB8 LOAD}
    for {set i 0} {$i < 9} {incr i} { lappend legs F [lrange $names $i [expr {$i + 1}]] }
    set inputs [dict get {9 1 3 3 1 9} $stage]
    set names [list PRE]
    for {set i 1} {$i < $inputs} {incr i} { lappend names IN$i }
    lappend names SUM
    for {set i 0} {$i < $inputs} {incr i} { lappend legs I [lrange $names $i [expr {$i + 1}]] }
    if {$stage == 1} {
        set names {SUM RG1 RG2 RG3 RG4 RG5 RG6 RG7 RG8 RG9 RG10 RG11 VSS}
        for {set i 0} {$i < 12} {incr i} { lappend legs G [lrange $names $i [expr {$i + 1}]] }
    }
    return $legs
}

# units that touch the summing node or the output take the places nearest the centre, and the
# rest follow their chain from one end of the array to the other
proc rank {unit} {
    if {[lsearch $unit SUM] >= 0} { return 0 }
    if {[lsearch $unit LOAD] >= 0} { return 1 }
    return 2
}

proc stage_array {stage} {
    set counts {}
    foreach {leg unit} [legs $stage] {
        if {![info exists count($leg)]} { set count($leg) 0 }
        incr count($leg)
        lappend pool($leg) [list [rank $unit] $unit]
    }
    foreach leg {F I G} { if {[info exists count($leg)]} { lappend counts $leg $count($leg) } }
    set order [centroid $counts]

    # gain 1 keeps its input units together, from the summing node outward, and joins them with
    # short jumpers. Lanes across the array gave each inner node about 5 fF against 2 fF here,
    # and that wiring delays range 1 by a time constant that no MIM unit follows.
    if {$stage == 1} {
        set sides [centroid [list F [expr {$count(F) - 1}] G $count(G)]]
        set half [expr {[llength $sides] / 2}]
        set order [concat [lrange $sides 0 [expr {$half - 1}]] F [lrepeat $count(I) J] [lrange $sides $half end]]
        set chain [list SUM]
        for {set i [expr {$count(I) - 1}]} {$i > 0} {incr i -1} { lappend chain IN$i }
        lappend chain PRE
        set first [lsearch $order J]
        for {set j 0} {$j < $count(I)} {incr j} {
            set pair [lrange $chain $j [expr {$j + 1}]]
            if {$j % 2} { set pair [lreverse $pair] }
            set at([expr {$first + $j}]) [nets $stage $pair]
        }
        unset count(I)
    }

    set middle [expr {([llength $order] - 1) / 2.0}]
    foreach leg [array names count] {
        set places {}
        foreach index [lsearch -all $order $leg] { lappend places [list $index [expr {abs($index - $middle)}]] }
        set places [lsort -real -index 1 $places]
        set units [lsort -integer -index 0 $pool($leg)]
        set near 0
        foreach unit $units { if {[lindex $unit 0] < 2} { incr near } }
        set rest [lsort -integer -index 0 [lrange $places $near end]]
        foreach place [concat [lrange $places 0 [expr {$near - 1}]] $rest] unit $units {
            set at([lindex $place 0]) [nets $stage [lindex $unit 1]]
        }
    }
    set units {}
    for {set i 0} {$i < [llength $order]} {incr i} { lappend units $at($i) }
    resistor_array 1p41 9.65 $units
}

# one slice a stage: its compensation and padding units, its transistors and its resistor
# array, side by side so the summing node, compensation node and output stay inside the slice
set used {}
foreach stage {9 3 1} {
    new_column caps$stage [dict get {9 45.0 3 67.0 1 71.0} $stage]
    foreach size [dict get {9 {8 8 8 5.6 8 8} 3 {8 5.6} 1 {5.2}} $stage] {
        mim $size [nets $stage {SUM VSS}]
    }

    # bridge across the gain-1 input chain, whose inner nodes would delay the onset of range 1
    if {$stage == 1} { mim 2.1 [nets $stage {SUM PRE}] }

    foreach size [dict get {9 {11.4 10.6} 3 {11.4 11.4 11.4 11.4 11.4 2.8} 1 {11.4 11.4 11.4 11.4 11.4 11.4 11.4 7.9}} $stage] {
        mim $size [nets $stage {COMP DRIVE}]
    }
    bus

    new_column stage$stage
    mos_row nfet_01v8 2 1 1 [nets $stage {IB IB VSS VSS}]
    mos_row nfet_01v8 8 1 1 [nets $stage {PBIAS IB VSS VSS}]
    mos_row nfet_01v8 8 1 1 [nets $stage {PTAIL IB VSS VSS}]
    mos_row pfet_01v8 10 0.5 1 [nets $stage {PBIAS PBIAS VDD VDD}]
    mos_row pfet_01v8 40 1 4 [nets $stage {PTAIL PTAIL VDD VDD}]
    mos_row pfet_01v8 160 1 16 [nets $stage {TAIL PTAIL VDD VDD}]
    pair_row pfet_01v8_lvt 40 1 8 [nets $stage {MIRROR SUM TAIL PAIR_BULK}] [nets $stage {FIRST V_X TAIL PAIR_BULK}]
    pair_row nfet_01v8_lvt 32 2 2 [nets $stage {MIRROR MIRROR VSS VSS}] [nets $stage {FIRST MIRROR VSS VSS}]
    mos_row nfet_01v8_lvt 144 0.5 18 [nets $stage {DRIVE FIRST LIMIT VSS}]
    resistor_row 2p85 0.6 [nets $stage {COMP FIRST}]
    mos_row pfet_01v8 180 0.5 18 [nets $stage {DRIVE PBIAS VDD VDD}]
    resistor_row 5p73 35.8 [nets $stage {LOAD OUT}]
    if {$stage == 1} {
        mos_row nfet_01v8 110 0.5 22 [nets $stage {VDD VSS DRIVE VSS}]
        mos_row pfet_01v8_lvt 8 0.5 4 [nets $stage {DUMMY_DRAIN LOAD DUMMY_SOURCE DUMMY_SOURCE}]
        mos_row pfet_01v8 12.5 0.5 2 [nets $stage {DUMMY_SOURCE PBIAS VDD VDD}]
        resistor_row 0p35 11 [nets $stage {VSS DUMMY_DRAIN}]
    } else {
        mos_row nfet_01v8 110 0.5 22 [nets $stage {VDD FOLLOW_BIAS DRIVE VSS}]
        mos_row pfet_01v8 5 0.5 1 [nets $stage {FOLLOW_BIAS PBIAS VDD VDD}]
        mos_row nfet_01v8 4 0.5 1 [nets $stage {FOLLOW_BIAS FOLLOW_BIAS KNEE VSS}]
        resistor_row 0p35 12.8 [nets $stage {VSS KNEE}]
    }
    mos_row nfet_01v8 600 0.25 30 [nets $stage {LIMIT LIMIT_BIAS VSS VSS}]
    mos_row pfet_01v8 20 0.5 2 [nets $stage {LIMIT_BIAS PBIAS VDD VDD}]
    mos_row nfet_01v8 16 0.25 1 [nets $stage {LIMIT_BIAS LIMIT_BIAS VSS VSS}]
    bus

    new_column resistors$stage [dict get {9 61.0 3 58.0 1 36.0} $stage]
    stage_array $stage
    bus
}

# filter capacitors of the three ranges, ABC CBA ABC CBA between dummies
new_column filter
mim 21.8 {VSS VSS}
foreach stage {9 3 1 1 3 9 9 3 1 1 3 9} { mim 21.8 [list OUT$stage VSS] }
mim 21.8 {VSS VSS}
bus

# bias bypass
new_column bypass
foreach stage {9 3 1} { mim 50 [list IB$stage VSS] }
mim 70 {VDD PBIAS}
mim 70 {VDD PTAIL}

# well bias of the input pairs, VDD through about 37 kohm with 10 pF to VSS
mim 70 {PAIR_BULK VSS}
resistor_row 0p35 35.8 {VDD PAIR_BULK}
bus

# a stage's own nets that leave their column (summing and compensation nodes) and the amplifier
# outputs meet on metal4 straps at the height of their stubs, where only their own slice lies
# between the tracks; the rest meet on trunks above every column, as do the ports

proc free_height {x1 x2 target} {
    global used
    for {set step 0} {$step < 400} {incr step} {
        set y [expr {$target + (($step % 2) ? -1 : 1) * ($step / 2) * 0.1}]
        set clear 1
        foreach box $used {
            lassign $box bx1 by1 bx2 by2
            if {$bx2 < $x1 - 0.5 || $bx1 > $x2 + 0.5} { continue }
            if {$by2 > $y - 0.8 && $by1 < $y + 0.8} { set clear 0; break }
        }
        if {$clear} { return $y }
    }
    error "no free height for a strap near $target"
}

set columns {caps9 stage9 resistors9 caps3 stage3 resistors3 caps1 stage1 resistors1 filter bypass}
set band -1e9
foreach name $columns { set band [expr {max($band, $top($name))}] }
set band [expr {$band + 3.0}]
foreach key [array names track_x] {
    lassign [split $key ,] name net
    lappend seen($net) $name
}
set y $band
foreach net [lsort [array names seen]] {
    if {[llength $seen($net)] < 2 && [lsearch $ports $net] < 0} { continue }
    set local [regexp {^(.\..*|A[931])$} $net]
    set width [expr {[lsearch $power $net] >= 0 ? 2.0 : 0.6}]
    set x1 1e9
    set x2 -1e9
    set heights {}
    foreach name $seen($net) {
        set tx $track_x($name,$net)
        set x1 [expr {min($x1, $tx - 1.0)}]
        set x2 [expr {max($x2, $tx + 1.0)}]
        lappend heights $track_low($name,$net) $track_high($name,$net)
    }
    if {$local} {
        set heights [lsort -real $heights]
        set ty [free_height $x1 $x2 [lindex $heights [expr {[llength $heights] / 2}]]]
    } else {
        set ty [expr {$y + $width / 2.0}]
        set y [expr {$y + $width + 0.6}]
    }
    foreach name $seen($net) {
        set key $name,$net
        set tx $track_x($key)
        set track_low($key) [expr {min($track_low($key), $ty)}]
        set track_high($key) [expr {max($track_high($key), $ty)}]
        via 3 $tx $ty
    }
    rect metal4 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
    lappend used [list $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]]
    set trunk($net) [list $x1 $ty]
}
foreach key [array names track_x] {
    set width [expr {[lsearch $power [lindex [split $key ,] 1]] >= 0 ? 1.5 : 0.4}]
    set tx $track_x($key)
    rect metal3 [expr {$tx - $width / 2.0}] [expr {$track_low($key) - 0.5}] \
        [expr {$tx + $width / 2.0}] [expr {$track_high($key) + 0.5}]
}

# ports, labelled on their trunks; V_X1 is not used inside the core
set trunk(V_X1) [list -6.0 [expr {$y + 0.3}]]
rect metal4 -6.0 $y -4.0 [expr {$y + 0.6}]
set index 1
foreach net $ports {
    lassign $trunk($net) x y
    box [q [expr {$x + 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.5}]]um [q [expr {$y + 0.1}]]um
    label $net c metal4
    port make $index
    incr index
}

select top cell
box 0 0 0 0
gds write $out/gain_core.gds
puts "gain_core written to $out/gain_core.gds"
quit -noprompt
