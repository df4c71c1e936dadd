# sar_threshold: trim ladder, tap selector and VTH decoupling, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_threshold.tcl

set build build/layout/threshold
file mkdir $build/devices
addpath $build/devices

# Column grid of the fine units, set by the level-1 switches below them (2.46 um wide with their
# guard rings), one under each tap.
set pitch 2.48
set columns 66
proc cx {c} { return [expr {$c * $::pitch}] }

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

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A generated device: its cell is written out once so that the script can read back where the
# generator put the contacts.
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

# bounding box of a generated cell about its origin
proc bounds {name} {
    set saved [place $name 0 0]
    delete
    return $saved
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

# Magic extracts these as res_high_po_1p41, which the kit's models define as res_high_po at
# w = 1.41 um, the schematic's device.
proc resistor {l args} {
    return [device sky130_fd_pr__res_high_po_1p41 l $l guard 0 {*}$args]
}

# The serpentine's end contacts stop at local interconnect, so metal1 is added over each.
proc contact_metal {x1 y1 x2 y2} {
    rect viali [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.03}] [expr {$x2 - 0.05}] [expr {$y2 - 0.03}]
}

load sar_threshold
units microns

# ---------------------------------------------------------------------------
# fine row: the 64 units between the coarse strings in columns 1 to 64, dummies in 0 and 65

# Column p holds XRF<p> (t<p> to t<p-1>) for p up to 63 and XRTU in column 64, so tap t<k>
# joins columns k and k+1 and its wire runs down the gap between them. The joins alternate
# between the bottom (odd k) and the top (even k), which leaves t0 and ct_unit at the top.
set unit [resistor 5.18]
set unit_cell [shapes $unit]
set heads [lsort -real -index 1 [dict get $unit_cell xpolycontact]]
lassign [lindex $heads 0] - bottom_y1 - bottom_y2
lassign [lindex $heads end] - top_y1 - top_y2
lassign [extent [dict get $unit_cell metal1]] head_x1 - head_x2 -
set fine_y 0.0
for {set c 0} {$c < $columns} {incr c} {
    place $unit [cx $c] $fine_y
}
set head_top(bottom) [expr {$fine_y + $bottom_y2 - 0.03}]
set head_bottom(bottom) [expr {$fine_y + $bottom_y1 + 0.03}]
set head_top(top) [expr {$fine_y + $top_y2 - 0.03}]
set head_bottom(top) [expr {$fine_y + $top_y1 + 0.03}]
proc gap {k} { return [expr {[cx $k] + $::pitch / 2.0}] }

set tap_via_y [expr {$head_bottom(bottom) - 0.9}]
for {set k 0} {$k < 64} {incr k} {
    set side [expr {$k % 2 ? "bottom" : "top"}]
    set x [gap $k]
    set left [expr {$k == 0 ? $x - 0.1 : [cx $k] + $head_x1}]
    rect metal1 $left $head_bottom($side) [expr {[cx [expr {$k + 1}]] + $head_x2}] $head_top($side)
    wire metal1 0.2 $x $head_top($side) $x $tap_via_y
    via1 $x $tap_via_y
    set input_x(0,$k) $x
}

# ---------------------------------------------------------------------------
# coarse strings: sixteen serpentines of four legs above columns 1 to 64, a dummy leg at each end

# Four legs of 143.37 um extract as exactly 571.89 um, the schematic's segment. Top (T) and bottom
# (B) segments alternate T B B T so that both strings have the same centroid, and every
# serpentine is drawn the same way round: in on its left leg, out on its right, both at the bottom.
# The generator keeps its legs 0.48 um apart, closer than the fine columns, so each serpentine is
# centred on its four columns and the dummies stand as far from the end legs as the serpentines
# stand from each other.
set segment [resistor 143.37 snake 1 nx 4]
set segment_cell [shapes $segment]
lassign [bounds $segment] - segment_bottom - -
set ends [lsort -real -index 0 [dict get $segment_cell xpolycontact]]
lassign [lindex $ends 0] in_x1 - in_x2 -
lassign [lindex $ends end] out_x1 - out_x2 -
set in_offset [expr {($in_x1 + $in_x2) / 2.0}]
set out_offset [expr {($out_x1 + $out_x2) / 2.0}]
set contact_half [expr {($out_x2 - $out_x1) / 2.0}]
set track_b_y [expr {$head_top(top) + 1.0}]
set track_t_y [expr {$track_b_y + 0.9}]
set coarse_y [expr {$track_t_y + 1.4 - $segment_bottom}]
set order {T B B T T B B T T B B T T B B T}
set chain(T) {}
set chain(B) {}
for {set s 0} {$s < 16} {incr s} {
    set x [expr {([cx [expr {4 * $s + 1}]] + [cx [expr {4 * $s + 4}]]) / 2.0}]
    set in_x($s) [expr {$x + $in_offset}]
    set out_x($s) [expr {$x + $out_offset}]
    place $segment $x $coarse_y
    foreach box [dict get $segment_cell xpolycontact] {
        lassign $box x1 y1 x2 y2
        contact_metal [expr {$x + $x1}] [expr {$coarse_y + $y1}] [expr {$x + $x2}] [expr {$coarse_y + $y2}]
    }
    lappend chain([lindex $order $s]) $s
}
set contact_bottom [expr {$coarse_y + $segment_bottom + 0.03}]

# terminals: a segment's own track, or a strap to its neighbour in the next group
proc terminal {x track_y} {
    wire metal1 0.3 $x $::contact_bottom $x $track_y
    via1 $x $track_y
}
proc strap {x1 x2} {
    rect metal1 [expr {$x1 - $::contact_half}] $::contact_bottom [expr {$x2 + $::contact_half}] [expr {$::contact_bottom + 0.6}]
}

set edge_left -4.0
set left_vss_x -2.4
set right_vss_x [expr {[cx 65] + 2.4}]
foreach string {T B} {
    set chain_y [expr {$string eq "T" ? $track_t_y : $track_b_y}]
    foreach previous [lrange $chain($string) 0 end-1] s [lrange $chain($string) 1 end] {
        if {$previous == $s - 1} {
            strap $out_x($previous) $in_x($s)
        } else {
            terminal $out_x($previous) $chain_y
            terminal $in_x($s) $chain_y
            wire metal2 0.3 $out_x($previous) $chain_y $in_x($s) $chain_y
        }
    }
}

# ends of the strings, whose k-th segments are XRT<k> and XRB<k>: VREF into XRT0, t0 into XRB0,
# XRT7 into ct_unit, XRB7 to VSS
set first_t [lindex $chain(T) 0]
terminal $in_x($first_t) $track_t_y
wire metal2 0.3 $edge_left $track_t_y $in_x($first_t) $track_t_y
set first_b [lindex $chain(B) 0]
terminal $in_x($first_b) $track_b_y
wire metal1 0.3 [cx 1] $head_bottom(top) [cx 1] $track_b_y
via1 [cx 1] $track_b_y
wire metal2 0.3 [cx 1] $track_b_y $in_x($first_b) $track_b_y
set last_t [lindex $chain(T) end]
set jog_y [expr {($head_bottom(top) + $head_top(top)) / 2.0}]
wire metal1 0.3 $out_x($last_t) $contact_bottom $out_x($last_t) $jog_y
rect metal1 [expr {$out_x($last_t) - 0.15}] $head_bottom(top) [cx 64] $head_top(top)
set last_b [lindex $chain(B) end]
terminal $out_x($last_b) $track_b_y
wire metal2 0.3 $out_x($last_b) $track_b_y $right_vss_x $track_b_y
via1 $right_vss_x $track_b_y

# dummy legs, each as long as a serpentine leg
set dummy [resistor 143.37]
set dummy_cell [shapes $dummy]
set dummy_x(0) [expr {$in_x(0) - ($in_x(1) - $out_x(0))}]
set dummy_x(65) [expr {$out_x(15) + ($in_x(1) - $out_x(0))}]
foreach c {0 65} {
    place $dummy $dummy_x($c) $coarse_y
}
set dummy_heads [lsort -real -index 1 [dict get $dummy_cell xpolycontact]]

# ---------------------------------------------------------------------------
# VSS down both sides: dummies, the last bottom segment and the tree's first ground rail

proc tie_vss {centre x y1 y2} {
    set edge [expr {$x < $centre ? $centre + $::head_x1 : $centre + $::head_x2}]
    rect metal1 [expr {min($x, $edge) - 0.15}] $y1 [expr {max($x, $edge) + 0.15}] $y2
}
foreach c {0 65} x [list $left_vss_x $right_vss_x] {
    foreach side {top bottom} {
        tie_vss [cx $c] $x $head_bottom($side) $head_top($side)
    }
    foreach box $dummy_heads {
        lassign $box - y1 - y2
        tie_vss $dummy_x($c) $x [expr {$coarse_y + $y1 + 0.03}] [expr {$coarse_y + $y2 - 0.03}]
    }
}

# ---------------------------------------------------------------------------
# transmission-gate tree below the fine row, TRIM0 at the taps

# Each level is a row of NMOS (gates up to the level's select tracks) over a row of PMOS (gates
# down to a second pair of tracks), with the ground and supply rails between them. A branch
# takes its input down a metal2 line onto the NMOS source and on to the PMOS source; its drain
# line runs on down to the output bus, and the even branch's line carries on as the next
# level's input. The select buffers of each level stand at the right end of its rows.
set tg_n [mosfet sky130_fd_pr__nfet_01v8 0.42 0.5 top]
set tg_p [mosfet sky130_fd_pr__pfet_01v8 0.42 0.5 bottom]
set inv_n [mosfet sky130_fd_pr__nfet_01v8 0.5 0.15 top]
set inv_p [mosfet sky130_fd_pr__pfet_01v8 1 0.15 bottom]
foreach cell [list $tg_n $tg_p $inv_n $inv_p] {
    set term($cell) [terminals $cell]
    set bbox($cell) [bounds $cell]
    set cell_shapes [shapes $cell]
    foreach layer {nwell pwell} {
        if {[dict exists $cell_shapes $layer]} { set well($cell) [extent [dict get $cell_shapes $layer]] }
    }
}
proc term_of {cell key} { return [dict get $::term($cell) $key] }
proc height {cell} { return [expr {[lindex $::bbox($cell) 3] - [lindex $::bbox($cell) 1]}] }

# NMOS hung from the row's bottom edge and PMOS from its top edge, so the guard-ring straps line up
# with the rails whatever the device's width
proc pair {n p x} {
    global n_bottom p_top n_well p_well
    set ny [expr {$n_bottom - [lindex $::bbox($n) 1]}]
    set py [expr {$p_top - [lindex $::bbox($p) 3]}]
    place $n $x $ny
    place $p $x $py
    lassign $::well($n) a b c d
    set n_well [extent [list $n_well [list [expr {$x + $a}] [expr {$ny + $b}] [expr {$x + $c}] [expr {$ny + $d}]]]]
    lassign $::well($p) a b c d
    set p_well [extent [list $p_well [list [expr {$x + $a}] [expr {$py + $b}] [expr {$x + $c}] [expr {$py + $d}]]]]
    return [list $ny $py]
}

proc track_reach {key x} {
    global track_x1 track_x2
    set track_x1($key) [expr {min($track_x1($key), $x)}]
    set track_x2($key) [expr {max($track_x2($key), $x)}]
}

proc gate_to_track {key x y} {
    via1 $x $y
    wire metal2 0.2 $x $y $x $::track_y($key)
    via2 $x $::track_y($key)
    track_reach $key $x
}

set inv_a_x [expr {$right_vss_x + 3.0}]
set inv_b_x [expr {$inv_a_x + 4.0}]
set supply_vss_x [expr {$inv_b_x + 3.0}]
set supply_vdd_x [expr {$supply_vss_x + 1.2}]
set edge_right [expr {$supply_vdd_x + 2.0}]
set level_top [expr {$tap_via_y - 0.6}]
set n_height [expr {max([height $tg_n], [height $inv_n])}]

for {set bit 0} {$bit < 6} {incr bit} {
    set branches [expr {64 >> $bit}]
    set sel sel$bit
    set selb selb$bit

    # select tracks above the NMOS and below the PMOS, then the output bus
    set track_y(n,$sel) [expr {$level_top - 0.4}]
    set track_y(n,$selb) [expr {$level_top - 1.2}]
    set n_top [expr {$level_top - 1.8}]
    set n_bottom [expr {$n_top - $n_height}]
    set rail_vss_y [expr {$n_bottom + [term_of $tg_n metal_bottom] - [lindex $bbox($tg_n) 1] + 0.1}]
    set p_top [expr {$n_bottom - 1.0}]
    set rail_vdd_y [expr {$p_top + [term_of $tg_p metal_top] - [lindex $bbox($tg_p) 3] - 0.1}]
    set p_bottom [expr {$p_top - [height $inv_p]}]
    set track_y(p,$selb) [expr {$p_bottom - 0.6}]
    set track_y(p,$sel) [expr {$p_bottom - 1.4}]
    # VTH, the last bus, keeps clear of the select tracks, which swing while VTH settles
    set bus_y [expr {$p_bottom - ($bit == 5 ? 3.4 : 2.2)}]
    foreach key [array names track_y] {
        set track_x1($key) 1e9
        set track_x2($key) -1e9
    }
    set n_well {1e9 1e9 -1e9 -1e9}
    set p_well {1e9 1e9 -1e9 -1e9}

    # branches: the odd one of each pair passes the upper input while its select bit is high
    for {set i 0} {$i < $branches} {incr i} {
        set sx $input_x($bit,$i)
        set x [expr {$sx - [term_of $tg_n sx]}]
        lassign [pair $tg_n $tg_p $x] ny py
        set n_gate [expr {$i % 2 ? $sel : $selb}]
        set p_gate [expr {$i % 2 ? $selb : $sel}]
        gate_to_track n,$n_gate $x [expr {$ny + [lindex [term_of $tg_n gate_y] 0]}]
        gate_to_track p,$p_gate $x [expr {$py + [lindex [term_of $tg_p gate_y] 0]}]

        set nsy [expr {$ny + [term_of $tg_n sy]}]
        set psy [expr {$py + [term_of $tg_p sy]}]
        via1 $sx $nsy
        via1 $sx $psy
        wire metal2 0.2 $sx [expr {$level_top + 0.6}] $sx $psy

        set dx [expr {$x + [term_of $tg_n dx]}]
        set ndy [expr {$ny + [term_of $tg_n dy]}]
        set pdy [expr {$py + [term_of $tg_p dy]}]
        via1 $dx $ndy
        via1 $dx $pdy
        via2 $dx $bus_y
        set drain_x($i) $dx
        if {$i % 2 == 0 && $bit < 5} {
            wire metal2 0.2 $dx $ndy $dx [expr {$bus_y - 0.6}]
            set input_x([expr {$bit + 1}],[expr {$i / 2}]) $dx
        } else {
            wire metal2 0.2 $dx $ndy $dx $bus_y
        }
    }
    for {set i 0} {$i < $branches} {incr i 2} {
        wire metal3 0.3 $drain_x($i) $bus_y $drain_x([expr {$i + 1}]) $bus_y
    }

    # select buffers: A inverts TRIM into selb, B inverts selb into sel
    foreach buffer {a b} x [list $inv_a_x $inv_b_x] in [list TRIM$bit $selb] out [list $selb $sel] {
        lassign [pair $inv_n $inv_p $x] ny py
        set nsx [expr {$x + [term_of $inv_n sx]}]
        wire metal1 0.23 $nsx [expr {$ny + [term_of $inv_n sy]}] $nsx $rail_vss_y
        set psx [expr {$x + [term_of $inv_p sx]}]
        wire metal1 0.23 $psx [expr {$py + [term_of $inv_p sy]}] $psx $rail_vdd_y

        set dx [expr {$x + [term_of $inv_n dx]}]
        via1 $dx [expr {$ny + [term_of $inv_n dy]}]
        via1 $dx [expr {$py + [term_of $inv_p dy]}]
        wire metal2 0.2 $dx $track_y(n,$out) $dx $track_y(p,$out)
        foreach side {n p} {
            via2 $dx $track_y($side,$out)
            track_reach $side,$out $dx
        }

        # gates out past the guard ring on the left, joined in metal2
        set gx [expr {$x - 1.5}]
        set n_jog [expr {$n_top + 0.3}]
        set p_jog [expr {$p_bottom - 0.25}]
        set ng [expr {$ny + [lindex [term_of $inv_n gate_y] 0]}]
        set pg [expr {$py + [lindex [term_of $inv_p gate_y] 0]}]
        rect metal1 [expr {$x - 0.15}] $ng [expr {$x + 0.15}] $n_jog
        wire metal1 0.3 $x $n_jog $gx $n_jog
        via1 $gx $n_jog
        rect metal1 [expr {$x - 0.15}] $pg [expr {$x + 0.15}] $p_jog
        wire metal1 0.3 $x $p_jog $gx $p_jog
        via1 $gx $p_jog
        wire metal2 0.2 $gx $n_jog $gx $p_jog
        if {$buffer eq "a"} {
            wire metal2 0.2 $gx $p_jog $gx $bus_y
            via2 $gx $bus_y
            wire metal3 0.3 $gx $bus_y $edge_right $bus_y
            pin $in metal3 [expr {$edge_right - 0.5}] [expr {$bus_y - 0.15}] $edge_right [expr {$bus_y + 0.15}] [expr {8 - $bit}]
        } else {
            gate_to_track n,$in $gx $n_jog
        }
    }

    foreach key [array names track_y] {
        wire metal3 0.3 $track_x1($key) $track_y($key) $track_x2($key) $track_y($key)
    }

    # wells and rails
    rect pwell {*}$n_well
    rect nwell {*}$p_well
    set rail_left [expr {$bit == 0 ? $left_vss_x - 0.15 : $input_x($bit,0) - 1.2}]
    wire metal1 0.3 $rail_left $rail_vss_y $supply_vss_x $rail_vss_y
    via1 $supply_vss_x $rail_vss_y
    wire metal1 0.3 [expr {$input_x($bit,0) - 1.2}] $rail_vdd_y $supply_vdd_x $rail_vdd_y
    via1 $supply_vdd_x $rail_vdd_y
    if {$bit == 0} {
        set dummy_top [expr {$coarse_y + [lindex $dummy_heads end 3]}]
        wire metal1 0.3 $left_vss_x $rail_vss_y $left_vss_x $dummy_top
        wire metal1 0.3 $right_vss_x $rail_vss_y $right_vss_x $dummy_top
        set supply_top [expr {$rail_vss_y + 0.5}]
    }

    unset track_y track_x1 track_x2
    set level_top [expr {$bus_y - 0.6}]
}
set vth_y $bus_y
set vth_x1 $drain_x(0)

# ---------------------------------------------------------------------------
# VTH decoupling: two 27 x 27 um MIM capacitors under the VTH bus, bottom plates to VSS

set mim [device sky130_fd_pr__cap_mim_m3_1 w 27 l 27]
set mim_cell [shapes $mim]
lassign [bounds $mim] mim_x1 mim_y1 mim_x2 mim_y2
lassign [extent [dict get $mim_cell mimcapcontact]] top_x1 top_y1 top_x2 top_y2
set mim_y [expr {$vth_y - 2.0 - $mim_y2}]
set mim_gap 3.0
set vss_strap_y [expr {$mim_y + $mim_y1 - 2.5}]
foreach k {0 1} {
    set x [expr {$vth_x1 + 2.0 - $mim_x1 + $k * ($mim_x2 - $mim_x1 + $mim_gap)}]
    place $mim $x $mim_y
    set top_x [expr {$x + ($top_x1 + $top_x2) / 2.0}]
    rect metal4 [expr {$top_x - 1.5}] [expr {$mim_y + $top_y2 - 1.0}] [expr {$top_x + 1.5}] [expr {$vth_y + 0.3}]
    via3 [expr {$top_x - 0.5}] $vth_y
    via3 [expr {$top_x + 0.5}] $vth_y
    rect metal3 [expr {$x - 3.0}] $vss_strap_y [expr {$x + 3.0}] [expr {$mim_y + $mim_y1 + 0.5}]
}
wire metal3 1.0 $vth_x1 $vss_strap_y $supply_vss_x $vss_strap_y
via2 $supply_vss_x $vss_strap_y

# ---------------------------------------------------------------------------
# supply spines, ports

set supply_bottom [expr {$vss_strap_y - 1.5}]
wire metal2 0.6 $supply_vss_x $supply_top $supply_vss_x $supply_bottom
wire metal2 0.6 $supply_vdd_x $supply_top $supply_vdd_x $supply_bottom
wire metal3 0.3 $edge_left $vth_y $vth_x1 $vth_y

pin VREF metal2 $edge_left [expr {$track_t_y - 0.15}] [expr {$edge_left + 0.5}] [expr {$track_t_y + 0.15}] 1
pin VTH metal3 $edge_left [expr {$vth_y - 0.15}] [expr {$edge_left + 0.5}] [expr {$vth_y + 0.15}] 2
pin VDD metal2 [expr {$supply_vdd_x - 0.3}] $supply_bottom [expr {$supply_vdd_x + 0.3}] [expr {$supply_bottom + 0.5}] 9
pin VSS metal2 [expr {$supply_vss_x - 0.3}] $supply_bottom [expr {$supply_vss_x + 0.3}] [expr {$supply_bottom + 0.5}] 10

# ---------------------------------------------------------------------------

select top cell
gds write $build/sar_threshold.gds
quit -noprompt
