# sar_core: DAC array with dummy ring, bottom-plate drivers and sampling gate, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_core.tcl

set build build/core
file mkdir $build/devices
addpath $build/devices

# unit grid of the array, in um; unit (0, 0) is the lower left active unit
set pitch_x 8.0
set pitch_y 4.4
set side 16
proc ux {c} { return [expr {$c * $::pitch_x}] }
proc uy {r} { return [expr {$r * $::pitch_y}] }

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A generated device: its cell is written out once so that the script can read back where the
# generator put the contacts (the diffusion and poly contacts move with w, l and the gate contacts).
proc device {type args} {
    set params [dict merge [sky130::${type}_defaults] $args]
    set params [sky130::${type}_check $params]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[cellname list exists $name] == 0} {
        set saved_units [units]
        units internal
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        popstack
        units {*}$saved_units
        set edit [cellname list self]
        load $name
        save $::build/devices/$name
        load $edit
    }
    return $name
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    return [box values]
}

# shapes of a generated cell by layer, in um about its origin
proc shapes {name} {
    set file [open $::build/devices/$name.mag]
    set scale 0.01
    set layer ""
    set result [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\w+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $file
    return $result
}

proc extent {boxes} {
    set result {1e9 1e9 -1e9 -1e9}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lassign $result a b c d
        set result [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $result
}

# contacts of a generated MOSFET: source column on the left, drain on the right
proc terminals {name} {
    set cell [shapes $name]
    set diff {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $cell $layer]} { set diff [dict get $cell $layer] }
    }
    set left {}
    set right {}
    foreach box $diff {
        if {[lindex $box 2] < 0} { lappend left $box } else { lappend right $box }
    }
    lassign [extent $left] a b c d
    set sx [expr {($a + $c) / 2.0}]
    set sy [expr {($b + $d) / 2.0}]
    lassign [extent $right] a b c d
    set dx [expr {($a + $c) / 2.0}]
    set dy [expr {($b + $d) / 2.0}]
    set gate_y {}
    foreach box [dict get $cell polycont] {
        lappend gate_y [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    }
    lassign [extent [dict get $cell metal1]] - metal_bottom - metal_top
    return [dict create sx $sx sy $sy dx $dx dy $dy gate_y $gate_y metal_top $metal_top metal_bottom $metal_bottom]
}

# MOSFET with its gate contact on one side and its guard ring strapped in metal1 on the other
proc mosfet {type w l gate_side} {
    if {$gate_side eq "top"} {
        return [device $type w $w l $l nf 1 topc 1 botc 0 viagb 100]
    }
    return [device $type w $w l $l nf 1 topc 0 botc 1 viagt 100]
}

load sar_core
units microns

# ---------------------------------------------------------------------------
# capacitor array

# Binary groups by quadrant position (i, j), counted outwards from the array centre, so every
# group is mirrored about both axes. Group g is the plate B<g>: B8 has 128 units and B1 one,
# B0 is the termination unit.
proc group {c r} {
    set i [expr {$c >= 8 ? $c - 8 : 7 - $c}]
    set j [expr {$r >= 8 ? $r - 8 : 7 - $r}]
    if {$i == 0 && $j == 0} {
        if {$c == $r} { return 2 }
        if {$c == 8} { return 1 }
        return 0
    }
    if {($i + $j) % 2 == 1} { return 8 }
    if {$i % 2 == 1} { return 7 }
    set a [expr {$i / 2}]
    set b [expr {$j / 2}]
    if {($a + $b) % 2 == 1} { return 6 }
    if {$a % 2 == 1} { return 5 }
    if {$a == 2 && $b == 2} { return 3 }
    return 4
}

set unit [device sky130_fd_pr__cap_mim_m3_1 w 2.6 l 2.6]
set cap [shapes $unit]
lassign [extent [dict get $cap metal3]] plate_left - plate_right -
lassign [extent [dict get $cap mimcapcontact]] a - b -
set top_x [expr {($a + $b) / 2.0}]
set top_right $b
lassign [extent [dict get $cap via3]] strip_left - - -
for {set c -1} {$c <= $side} {incr c} {
    for {set r -1} {$r <= $side} {incr r} {
        place $unit [ux $c] [uy $r]
    }
}

# dummy ring: top plate joined to the bottom plate contact, plates joined around the ring
for {set c -1} {$c <= $side} {incr c} {
    foreach r [list -1 $side] {
        rect metal4 [expr {[ux $c] + $top_right - 0.2}] [expr {[uy $r] - 0.4}] [expr {[ux $c] + $strip_left + 0.1}] [expr {[uy $r] + 0.4}]
        if {$c < $side} {
            rect metal3 [expr {[ux $c] + $plate_right - 0.05}] [expr {[uy $r] - 0.5}] [expr {[ux [expr {$c + 1}]] + $plate_left + 0.05}] [expr {[uy $r] + 0.5}]
        }
    }
}
for {set r 0} {$r < $side} {incr r} {
    foreach c [list -1 $side] {
        rect metal4 [expr {[ux $c] + $top_right - 0.2}] [expr {[uy $r] - 0.4}] [expr {[ux $c] + $strip_left + 0.1}] [expr {[uy $r] + 0.4}]
    }
}
for {set r -1} {$r < $side} {incr r} {
    foreach c [list -1 $side] {
        rect metal3 [expr {[ux $c] - 1.0}] [expr {[uy $r] + 1.45}] [expr {[ux $c] + 1.0}] [expr {[uy [expr {$r + 1}]] - 1.45}]
    }
}

# bottom plates: a metal3 stub from each unit to its group's metal2 track in the channel on its right
set bus_top -7.6
set bus_pitch 0.8
set driver_groups {8 7 6 5 4 3 2 1 0}
foreach g $driver_groups {
    set bus_y($g) [expr {$bus_top - $bus_pitch * [lsearch $driver_groups $g]}]
    set bus_x1($g) 1e9
    set bus_x2($g) -1e9
}
for {set c 0} {$c < $side} {incr c} {
    set present {}
    for {set r 0} {$r < $side} {incr r} {
        set g [group $c $r]
        if {[lsearch $present $g] < 0} { lappend present $g }
        set top_row($g) $r
    }
    set present [lsort -integer -decreasing $present]
    foreach g $present {
        set slot [lsearch $present $g]
        set x [expr {[ux $c] + $plate_right + 0.3 + 0.45 * $slot}]
        for {set r 0} {$r < $side} {incr r} {
            if {[group $c $r] != $g} continue
            rect metal3 [expr {[ux $c] + $plate_right - 0.05}] [expr {[uy $r] - 0.2}] [expr {$x + 0.19}] [expr {[uy $r] + 0.2}]
            via2 $x [uy $r]
        }
        wire metal2 0.3 $x [uy $top_row($g)] $x $bus_y($g)
        via2 $x $bus_y($g)
        set bus_x1($g) [expr {min($bus_x1($g), $x)}]
        set bus_x2($g) [expr {max($bus_x2($g), $x)}]
    }
}

# Top plates: one metal4 spine over each column, as wide as a via4 pad and running through every
# gap, so every unit sees the same metal of TOP around it. A balanced binary tree in metal5 joins
# the spines over the top four rows, where TOP's own plates and spines shield it; drawn above the
# ring instead, the tree added about 20 fF from TOP to VSS.
set spine_bottom [expr {[uy 0] - $pitch_y / 2.0}]
set spine_top [expr {[uy [expr {$side - 1}]] + $pitch_y / 2.0}]
set feed_x {}
for {set c 0} {$c < $side} {incr c} {
    set x [expr {[ux $c] + $top_x}]
    wire metal4 1.18 $x $spine_bottom $x $spine_top
    lappend feed_x $x
}
set level_row [expr {$side - 4}]
foreach x $feed_x {
    via4 $x [uy $level_row]
}
while {[llength $feed_x] > 1} {
    set level_y [uy $level_row]
    incr level_row
    set next_x {}
    foreach {left right} $feed_x {
        set middle [expr {($left + $right) / 2.0}]
        wire metal5 1.6 $left $level_y $right $level_y
        if {[llength $feed_x] > 2} {
            wire metal5 1.6 $middle $level_y $middle [uy $level_row]
        }
        lappend next_x $middle
    }
    set feed_x $next_x
}
set root_y $level_y
set root_x [lindex $feed_x 0]

# ---------------------------------------------------------------------------
# bottom-plate drivers below the array, one inverter a column, supplied from VREF

set vref_y -15.0
set driver_pitch 16.0
set gap 2.0
set vss_y 1e9
set port 1
foreach g $driver_groups {
    set units [expr {$g == 0 ? 1 : 1 << ($g - 1)}]
    set scale [expr {max(1, $units / 16)}]
    set p [mosfet sky130_fd_pr__pfet_01v8 [expr {2.0 * $scale}] 0.15 bottom]
    set n [mosfet sky130_fd_pr__nfet_01v8 [expr {0.42 * $scale}] 2 top]
    set slot [lsearch $driver_groups $g]
    set x [expr {$driver_pitch * $slot}]
    set driver_x($g) $x

    # PMOS hung from the VREF rail, NMOS a fixed gap below it
    set pt [terminals $p]
    lassign [place $p 0 0] - b - t
    delete
    set py [expr {$vref_y - 0.6 - $t}]
    lassign [place $p $x $py] - p_bottom - -
    set nt [terminals $n]
    lassign [place $n 0 0] - b - t
    delete
    set ny [expr {$p_bottom - $gap - $t}]
    lassign [place $n $x $ny] - n_bottom - -
    set vss_y [expr {min($vss_y, $n_bottom - 0.6)}]
    set n_y($g) $ny
    set n_metal_bottom($g) [expr {$ny + [dict get $nt metal_bottom]}]

    # sources and guard rings to the rails
    set sx [expr {$x + [dict get $pt sx]}]
    wire metal1 0.23 $sx [expr {$py + [dict get $pt sy]}] $sx $vref_y
    wire metal1 0.3 $x [expr {$py + [dict get $pt metal_top] - 0.1}] $x $vref_y
    set n_source($g) [list [expr {$x + [dict get $nt sx]}] [expr {$ny + [dict get $nt sy]}]]

    # gates joined, input taken out to the left in metal2
    set pg [expr {$py + [lindex [dict get $pt gate_y] 0]}]
    set ng [expr {$ny + [lindex [dict get $nt gate_y] 0]}]
    wire metal1 0.3 $x $pg $x $ng
    set jog [expr {$p_bottom - $gap / 2.0}]
    wire metal1 0.3 $x $jog [expr {$x - 2.5}] $jog
    via1 [expr {$x - 2.5}] $jog
    set input($g) [list [expr {$x - 2.5}] $jog]

    # output: PMOS drain up to the plate's bus, down to the NMOS drain
    set pdx [expr {$x + [dict get $pt dx]}]
    set pdy [expr {$py + [dict get $pt dy]}]
    set ndx [expr {$x + [dict get $nt dx]}]
    set ndy [expr {$ny + [dict get $nt dy]}]
    via1 $pdx $pdy
    via1 $ndx $ndy
    wire metal2 0.26 $pdx $bus_y($g) $pdx $ndy
    wire metal2 0.26 $pdx $ndy $ndx $ndy
    via2 $pdx $bus_y($g)
    set bus_x1($g) [expr {min($bus_x1($g), $pdx)}]
    set bus_x2($g) [expr {max($bus_x2($g), $pdx)}]
}

foreach g $driver_groups {
    wire metal3 0.4 $bus_x1($g) $bus_y($g) $bus_x2($g) $bus_y($g)
    lassign $n_source($g) sx sy
    wire metal1 0.23 $sx $sy $sx $vss_y
    wire metal1 0.3 $driver_x($g) [expr {$n_metal_bottom($g) + 0.1}] $driver_x($g) $vss_y
    lassign $input($g) ix iy
    wire metal2 0.3 $ix $iy $ix [expr {$vss_y - 1.5}]
    pin BP_N$g metal2 [expr {$ix - 0.15}] [expr {$vss_y - 1.5}] [expr {$ix + 0.15}] [expr {$vss_y - 1.0}] $port
    incr port
}

set right_x [expr {[ux $side] + 3.0}]
set left_x [expr {[ux -1] - 1.5}]
wire metal1 0.5 -3.0 $vref_y $right_x $vref_y
wire metal1 0.5 $left_x $vss_y $right_x $vss_y
pin VREF metal1 $right_x [expr {$vref_y - 0.25}] [expr {$right_x + 0.5}] [expr {$vref_y + 0.25}] $port
incr port

# dummy ring to VSS down the left side
set ring_x [expr {[ux -1] + 0.5}]
wire metal3 0.6 $ring_x [uy -1] $ring_x $vss_y
via2 $ring_x $vss_y
via1 $ring_x $vss_y
pin VSS metal1 [expr {$left_x - 0.5}] [expr {$vss_y - 0.25}] $left_x [expr {$vss_y + 0.25}] $port
incr port

# ---------------------------------------------------------------------------
# sampler above the array, gate and dummies at the top of the tree's trunk

# columns: PMOS above, NMOS below, nets of the left contact, gate and right contact
set sampler {
    {pfet_01v8 0.84 0.15 VDD SAMPLE X1 nfet_01v8 0.42 0.15 VSS SAMPLE X1}
    {pfet_01v8 0.84 0.15 SAMPLE VSS X2 nfet_01v8 0.42 0.15 SAMPLE VDD X2}
    {pfet_01v8 1.68 0.15 VDD X1 S nfet_01v8 0.84 0.15 VSS X1 S}
    {pfet_01v8 1.68 0.15 VDD X2 SB nfet_01v8 0.84 0.15 VSS X2 SB}
    {pfet_01v8_lvt 4 0.35 VIN SB TOP nfet_01v8 1 1 VIN S TOP}
    {pfet_01v8_lvt 2 0.35 TOP S TOP nfet_01v8 0.5 1 TOP SB TOP}
}
set tracks {VSS TOP VIN SB S X2 X1 SAMPLE VDD}
set column_pitch 5.0
set first_x [expr {$root_x - 2.5 - 4 * $column_pitch}]
set svss_y [expr {[uy $side] + 3.0}]

# NMOS row hung above the sampler's VSS rail
set n_height 0
foreach column $sampler {
    lassign $column - - - - - - ntype nw nl
    set n [mosfet sky130_fd_pr__$ntype $nw $nl top]
    lassign [place $n 0 0] - b - t
    delete
    set n_height [expr {max($n_height, $t - $b)}]
}
set ntop [expr {$svss_y + 0.6 + $n_height}]
set n_jog [expr {$ntop + 0.5}]
set track_y0 [expr {$n_jog + 0.9}]
set track_pitch 0.8
foreach net $tracks {
    set track_y($net) [expr {$track_y0 + $track_pitch * [lsearch $tracks $net]}]
    set track_x1($net) 1e9
    set track_x2($net) -1e9
}
set p_jog [expr {$track_y(VDD) + 0.9}]
set pbottom [expr {$p_jog + 0.5}]
set svdd_y -1e9

proc tap {net x y} {
    via2 $x $::track_y($net)
    wire metal2 0.26 $x $y $x $::track_y($net)
    set ::track_x1($net) [expr {min($::track_x1($net), $x)}]
    set ::track_x2($net) [expr {max($::track_x2($net), $x)}]
}

set k 0
foreach column $sampler {
    lassign $column ptype pw pl pleft pgate pright ntype nw nl nleft ngate nright
    set x [expr {$first_x + $column_pitch * $k}]
    incr k
    set p [mosfet sky130_fd_pr__$ptype $pw $pl bottom]
    set n [mosfet sky130_fd_pr__$ntype $nw $nl top]
    set pt [terminals $p]
    set nt [terminals $n]
    lassign [place $p 0 0] - b - t
    delete
    set py [expr {$pbottom - $b}]
    lassign [place $p $x $py] - - - p_top
    lassign [place $n 0 0] - b - t
    delete
    set ny [expr {$ntop - $t}]
    place $n $x $ny
    set svdd_y [expr {max($svdd_y, $p_top + 0.6)}]
    lappend p_rings [list $x [expr {$py + [dict get $pt metal_top] - 0.1}]]
    lappend n_rings [list $x [expr {$ny + [dict get $nt metal_bottom] + 0.1}]]

    # contacts: a pair on the same net is joined straight through the channel
    foreach side_name {s d} pnet [list $pleft $pright] nnet [list $nleft $nright] {
        set px [expr {$x + [dict get $pt ${side_name}x]}]
        set pyc [expr {$py + [dict get $pt ${side_name}y]}]
        set nx [expr {$x + [dict get $nt ${side_name}x]}]
        set nyc [expr {$ny + [dict get $nt ${side_name}y]}]
        via1 $px $pyc
        via1 $nx $nyc
        if {$pnet eq $nnet} {
            wire metal2 0.26 $px $pyc $px $nyc
            rect metal2 [expr {min($px, $nx) - 0.13}] [expr {$nyc - 0.18}] [expr {max($px, $nx) + 0.13}] [expr {$nyc + 0.18}]
            tap $pnet $px $pyc
        } else {
            tap $pnet $px $pyc
            tap $nnet $nx $nyc
        }
    }

    # gates: out of the gate contact, along the jog row and into the channel
    set pg [expr {$py + [lindex [dict get $pt gate_y] 0]}]
    wire metal1 0.3 $x [expr {$pg - 0.15}] $x $p_jog
    wire metal1 0.3 $x $p_jog [expr {$x - 1.6}] $p_jog
    via1 [expr {$x - 1.6}] $p_jog
    tap $pgate [expr {$x - 1.6}] $p_jog
    set ng [expr {$ny + [lindex [dict get $nt gate_y] 0]}]
    wire metal1 0.3 $x [expr {$ng + 0.15}] $x $n_jog
    wire metal1 0.3 $x $n_jog [expr {$x + 1.6}] $n_jog
    via1 [expr {$x + 1.6}] $n_jog
    tap $ngate [expr {$x + 1.6}] $n_jog
}

# rails, guard rings strapped to them
set s_left [expr {$first_x - 4.0}]
set s_right [expr {$first_x + $column_pitch * ($k - 1) + 3.0}]
wire metal1 0.5 $s_left $svdd_y $s_right $svdd_y
wire metal1 0.5 $s_left $svss_y $s_right $svss_y
foreach ring $p_rings {
    lassign $ring x y
    wire metal1 0.3 $x $y $x $svdd_y
}
foreach ring $n_rings {
    lassign $ring x y
    wire metal1 0.3 $x $y $x $svss_y
}
set supply_x [expr {$s_left + 0.5}]
via1 $supply_x $svdd_y
wire metal2 0.3 $supply_x $svdd_y $supply_x $track_y(VDD)
via2 $supply_x $track_y(VDD)
via1 $supply_x $svss_y
wire metal2 0.3 $supply_x $svss_y $supply_x $track_y(VSS)
via2 $supply_x $track_y(VSS)
set track_x1(VDD) $supply_x
set track_x1(VSS) $supply_x

# sampler ground onto the dummy ring's top row
foreach c {4 8} {
    set x [expr {[ux $c] + $plate_right + 1.8}]
    via1 $x $svss_y
    wire metal2 0.3 $x $svss_y $x [uy $side]
    via2 $x [uy $side]
}

# trunk from the tree's root up to the TOP track
wire metal5 1.6 $root_x $root_y $root_x $track_y(TOP)
via4 $root_x $track_y(TOP)
via3 $root_x $track_y(TOP)
set track_x1(TOP) [expr {min($track_x1(TOP), $root_x)}]
set track_x2(TOP) [expr {max($track_x2(TOP), $root_x)}]

set pin_x [expr {$s_left - 1.0}]
foreach net {SAMPLE VIN} {
    set track_x1($net) $pin_x
}
foreach net $tracks {
    wire metal3 0.4 $track_x1($net) $track_y($net) $track_x2($net) $track_y($net)
}
foreach net {VIN SAMPLE} {
    pin $net metal3 [expr {$pin_x - 0.2}] [expr {$track_y($net) - 0.2}] [expr {$pin_x + 0.3}] [expr {$track_y($net) + 0.2}] $port
    incr port
}
pin TOP metal3 [expr {$track_x2(TOP) - 0.3}] [expr {$track_y(TOP) - 0.2}] [expr {$track_x2(TOP) + 0.2}] [expr {$track_y(TOP) + 0.2}] $port
incr port
pin VDD metal1 [expr {$s_left - 0.5}] [expr {$svdd_y - 0.25}] $s_left [expr {$svdd_y + 0.25}] $port
incr port

# ---------------------------------------------------------------------------

select top cell
gds write $build/sar_core.gds
quit -noprompt
