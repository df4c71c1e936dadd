# sar_comparator: preamp with offset storage and double-tail latch, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_comparator.tcl

set build build/layout/comparator
file mkdir $build/devices
addpath $build/devices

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

# The serpentine's end contacts stop at local interconnect, so metal1 is added over each.
proc contact_metal {x1 y1 x2 y2} {
    rect viali [expr {$x1 + 0.09}] [expr {$y1 + 0.09}] [expr {$x2 - 0.09}] [expr {$y2 - 0.09}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.03}] [expr {$x2 - 0.05}] [expr {$y2 - 0.03}]
}

# metal1 up to metal4, with enough metal3 for its minimum area
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Inner nets keep their names in the extraction, so benches can reach them. The label is the
# schematic's hierarchical name as the extraction writes it (Xpreamp/dp becomes xpreamp_dp),
# since Magic takes no slash in a label.
proc name_net {name layer x y} {
    box values $x $y $x $y
    label [string tolower [string map {/ _} $name]] c $layer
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

proc place {name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent $x $y
    return [box values]
}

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

# contacts of a generated MOSFET: source column on the left (s), drain on the right (d)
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
    lassign [extent [dict get $cell polycont]] - b - d
    set gy [expr {($b + $d) / 2.0}]
    lassign [extent [dict get $cell metal1]] - metal_bottom - metal_top
    return [dict create sx $sx sy $sy dx $dx dy $dy gy $gy metal_top $metal_top metal_bottom $metal_bottom]
}

# MOSFET with its gate contact on one side and its guard ring strapped in metal1 on the other.
# The dictionary holds the contacts, the bounding box and the y of the ring's metal1 strip.
proc fet {type w l gate_side} {
    if {$gate_side eq "top"} {
        set name [device sky130_fd_pr__$type w $w l $l nf 1 topc 1 botc 0 viagb 100]
    } else {
        set name [device sky130_fd_pr__$type w $w l $l nf 1 topc 0 botc 1 viagt 100]
    }
    if {![info exists ::fet_cache($name)]} {
        set t [terminals $name]
        lassign [bounds $name] left bottom right top
        if {$gate_side eq "top"} {
            set ring [expr {[dict get $t metal_bottom] + 0.115}]
        } else {
            set ring [expr {[dict get $t metal_top] - 0.115}]
        }
        set ::fet_cache($name) [dict merge $t [dict create name $name left $left bottom $bottom right $right top $top ring $ring]]
    }
    return $::fet_cache($name)
}

proc fet_place {f x y} {
    place [dict get $f name] $x $y
}

# absolute place of a contact (s or d) or of the gate contact
proc cx {f x side} { return [expr {$x + [dict get $f ${side}x]}] }
proc cy {f y side} { return [expr {$y + [dict get $f ${side}y]}] }

# contact strapped in metal1 to the device's own guard ring
proc tie {f x y side} {
    set x1 [cx $f $x $side]
    wire metal1 0.23 $x1 [cy $f $y $side] $x1 [expr {$y + [dict get $f ring]}]
}

# gate strapped in metal1 to one of its own contacts
proc tie_gate {f x y side} {
    set x1 [cx $f $x $side]
    set gy [expr {$y + [dict get $f gy]}]
    wire metal1 0.23 $x $gy $x1 $gy
    wire metal1 0.23 $x1 $gy $x1 [cy $f $y $side]
}

# a metal2 stub from (x, y) to a metal3 track at track_y
proc stub {x y track_y {width 0.26}} {
    wire metal2 $width $x $y $x $track_y
    via2 $x $track_y
}

proc span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# ---------------------------------------------------------------------------
# Logic rows: PMOS over NMOS, a channel of metal3 tracks between them and the supply rails outside.
# Every gate leaves its contact into the channel on a metal1 jog, PMOS to the left and NMOS to the
# right (the other way round in a mirrored column), and every other contact reaches the track of
# its net on a metal2 stub. A PMOS contact on VDD and an NMOS contact on VSS go straight to the
# rails. Each column is {x pmos nmos mirrored}, a device {type w l left gate right} or {}; rows
# are the channel's tracks from the top down, each a list of nets that share it.
proc logic_block {columns rows y_top} {
    set p_height 0
    set n_height 0
    foreach column $columns {
        lassign $column x pspec nspec
        if {[llength $pspec]} {
            lassign $pspec type w l
            set f [fet $type $w $l bottom]
            set p_height [expr {max($p_height, [dict get $f top] - [dict get $f bottom])}]
        }
        if {[llength $nspec]} {
            lassign $nspec type w l
            set f [fet $type $w $l top]
            set n_height [expr {max($n_height, [dict get $f top] - [dict get $f bottom])}]
        }
    }
    set vdd_y $y_top
    set p_bottom [expr {$vdd_y - 0.6 - $p_height}]
    set p_jog [expr {$p_bottom - 0.5}]
    set track_y0 [expr {$p_jog - 0.9}]
    set k 0
    set track [dict create]
    set order [dict create]
    foreach row $rows {
        foreach net $row {
            dict set track $net [expr {$track_y0 - 0.8 * $k}]
            dict set order $net $k
        }
        incr k
    }
    set n_jog [expr {$track_y0 - 0.8 * ($k - 1) - 0.9}]
    set n_top [expr {$n_jog - 0.5}]
    set vss_y [expr {$n_top - $n_height - 0.6}]
    set taps [dict create]
    set well {1e9 1e9 -1e9 -1e9}
    set left 1e9
    set right -1e9

    foreach column $columns {
        lassign $column x pspec nspec mirrored
        set jog [expr {$mirrored ? -1.6 : 1.6}]
        set contact [dict create]
        if {[llength $pspec]} {
            lassign $pspec type w l pleft pgate pright
            set p [fet $type $w $l bottom]
            set py [expr {$p_bottom - [dict get $p bottom]}]
            fet_place $p $x $py
            set left [expr {min($left, $x + [dict get $p left])}]
            set right [expr {max($right, $x + [dict get $p right])}]
            set well [extent [list $well [list [expr {$x + [dict get $p left]}] [expr {$py + [dict get $p bottom]}] [expr {$x + [dict get $p right]}] [expr {$py + [dict get $p top]}]]]]
            set ring_y [expr {$py + [dict get $p ring]}]
            rect metal1 [expr {$x - 0.15}] [expr {$ring_y - 0.115}] [expr {$x + 0.15}] $vdd_y
            foreach side {s d} net [list $pleft $pright] {
                if {$net eq "VDD"} {
                    tie $p $x $py $side
                } else {
                    dict set contact p$side [list $net [cx $p $x $side] [cy $p $py $side]]
                }
            }
            set gy [expr {$py + [dict get $p gy]}]
            set gx [expr {$x - $jog}]
            wire metal1 0.3 $x [expr {$gy - 0.15}] $x $p_jog
            wire metal1 0.3 $x $p_jog $gx $p_jog
            via1 $gx $p_jog
            dict lappend taps $pgate [list $gx $p_jog p]
        }
        if {[llength $nspec]} {
            lassign $nspec type w l nleft ngate nright
            set n [fet $type $w $l top]
            set ny [expr {$n_top - [dict get $n top]}]
            fet_place $n $x $ny
            set left [expr {min($left, $x + [dict get $n left])}]
            set right [expr {max($right, $x + [dict get $n right])}]
            set ring_y [expr {$ny + [dict get $n ring]}]
            rect metal1 [expr {$x - 0.15}] [expr {$ring_y + 0.115}] [expr {$x + 0.15}] $vss_y
            foreach side {s d} net [list $nleft $nright] {
                if {$net eq "VSS"} {
                    tie $n $x $ny $side
                } else {
                    dict set contact n$side [list $net [cx $n $x $side] [cy $n $ny $side]]
                }
            }
            set gy [expr {$ny + [dict get $n gy]}]
            set gx [expr {$x + $jog}]
            wire metal1 0.3 $x [expr {$gy + 0.15}] $x $n_jog
            wire metal1 0.3 $x $n_jog $gx $n_jog
            via1 $gx $n_jog
            dict lappend taps $ngate [list $gx $n_jog n]
        }

        # contacts: a PMOS and an NMOS contact on one net are joined straight through the channel
        foreach side {s d} {
            set pc [expr {[dict exists $contact p$side] ? [dict get $contact p$side] : {}}]
            set nc [expr {[dict exists $contact n$side] ? [dict get $contact n$side] : {}}]
            foreach c [list $pc $nc] {
                if {[llength $c]} { via1 [lindex $c 1] [lindex $c 2] }
            }
            if {[llength $pc] && [llength $nc] && [lindex $pc 0] eq [lindex $nc 0]} {
                lassign $pc net px py
                lassign $nc - nx ny
                wire metal2 0.26 $px $py $px $ny
                rect metal2 [expr {min($px, $nx) - 0.13}] [expr {$ny - 0.18}] [expr {max($px, $nx) + 0.13}] [expr {$ny + 0.18}]
                dict lappend taps $net [list $px $py p]
            } else {
                if {[llength $pc] && [llength $nc] && abs([lindex $pc 1] - [lindex $nc 1]) < 0.6 &&
                        [dict get $order [lindex $pc 0]] >= [dict get $order [lindex $nc 0]]} {
                    error "logic_block: track of [lindex $pc 0] must lie above that of [lindex $nc 0]"
                }
                foreach c [list $pc $nc] kind {p n} {
                    if {[llength $c]} { dict lappend taps [lindex $c 0] [list [lindex $c 1] [lindex $c 2] $kind] }
                }
            }
        }
    }

    # stubs down from the PMOS row and up from the NMOS row
    set track_x [dict create]
    dict for {net list} $taps {
        if {![dict exists $track $net]} { error "logic_block: no track for $net" }
        foreach tap $list {
            lassign $tap x y -
            stub $x $y [dict get $track $net]
            dict lappend track_x $net $x
        }
    }
    rect nwell {*}$well
    return [dict create track $track track_x $track_x vdd_y $vdd_y vss_y $vss_y left $left right $right bottom [expr {$vss_y - 0.25}]]
}

# metal3 tracks of a block from their taps to any extra ends
proc draw_tracks {block {ends {}}} {
    set track [dict get $block track]
    dict for {net y} $track {
        set xs {}
        if {[dict exists $block track_x $net]} { set xs [dict get $block track_x $net] }
        if {[dict exists $ends $net]} { lappend xs {*}[dict get $ends $net] }
        if {[llength $xs] == 0} continue
        lassign [span $xs] x1 x2
        wire metal3 0.34 $x1 $y $x2 $y
    }
}

proc rails {block x1 x2} {
    wire metal1 0.5 $x1 [dict get $block vdd_y] $x2 [dict get $block vdd_y]
    wire metal1 0.5 $x1 [dict get $block vss_y] $x2 [dict get $block vss_y]
}

load sar_comparator
units microns

# ---------------------------------------------------------------------------
# floorplan

# The preamp's matched devices stand in ten columns about x = 0, the storage capacitors and the
# latch below them are mirrored about the same axis, and the resistor strings stand upright on
# the left. The phase generator and the input switches sit above the preamp, away from dp, dn,
# OUTP and OUTN. Verticals beside the columns, mirrored: dp and dn out to the capacitors, cm, TAIL.
set column_pitch 5.0
set exit_x 26.0
set cm_x 27.0
set tail_x 28.0

# right-hand verticals down to the bus above the capacitors, then the supplies
set spine(rst_on) 30.0
set spine(rst_onb) 30.8
set spine(mid) 31.6
set spine(SAMPLE) 32.6
set spine(VSS) 34.0
set spine(VDD) 35.2
set edge_right 37.0
# the lower rails reach supply spines on both sides
set left_spine(VSS) -34.0
set left_spine(VDD) -35.2

# ---------------------------------------------------------------------------
# preamp: tail, input pair, cascodes and loads

# A is the dn side (XINP, XCASN, XLDN), B the dp side, D a dummy. The pattern is common-centroid
# and turns into itself mirrored with A and B exchanged, and each finger is drawn as the mirror
# image of its partner across the axis.
set pattern {D A B B A B A A B D}
set pair [fet pfet_01v8_lvt 2 0.5 top]
set cascode [fet pfet_01v8_lvt 2 0.5 top]
set load [fet nfet_01v8_lvt 2 2 top]
set tail [fet pfet_01v8 1 2 top]

set vbp_y 0.0
set tail_y [expr {$vbp_y - 0.7 - [dict get $tail top]}]
set ch(tail) [expr {$tail_y + [dict get $tail bottom] - 0.7}]
# INP is TOP while the converter decides, so its track keeps a free row from each neighbour
set ch(INP) [expr {$ch(tail) - 1.6}]
set ch(VTH) [expr {$ch(INP) - 1.6}]
set pair_y [expr {$ch(VTH) - 0.7 - [dict get $pair top]}]
set ch(tail2) [expr {$pair_y + [dict get $pair bottom] - 0.7}]
set ch(casn) [expr {$ch(tail2) - 0.8}]
set ch(casp) [expr {$ch(casn) - 0.8}]
set ch(cm2) [expr {$ch(casp) - 0.8}]
set cascode_y [expr {$ch(cm2) - 0.7 - [dict get $cascode top]}]
set ch(dn) [expr {$cascode_y + [dict get $cascode bottom] - 0.7}]
set ch(cm) [expr {$ch(dn) - 0.8}]
set ch(dp) [expr {$ch(cm) - 0.8}]
set load_y [expr {$ch(dp) - 0.7 - [dict get $load top]}]

foreach net {tail INP VTH tail2 casn casp cm2 dn dp cm} { set ch_x($net) {} }
proc ch_tap {net x y} {
    stub $x $y $::ch($net) 0.2
    lappend ::ch_x($net) $x
}

for {set c 0} {$c < 10} {incr c} {
    set x [expr {($c - 4.5) * $column_pitch}]
    set side [lindex $pattern $c]
    if {$x < 0} {
        set outer s
        set inner d
    } else {
        set outer d
        set inner s
    }
    fet_place $pair $x $pair_y
    fet_place $cascode $x $cascode_y
    fet_place $load $x $load_y

    # sources on their rings: the cascode's well is its own source, the load's ring is VSS
    tie $cascode $x $cascode_y $inner
    tie $load $x $load_y $inner
    if {$side eq "D"} {
        foreach f [list $pair $cascode $load] y [list $pair_y $cascode_y $load_y] {
            tie $f $x $y $outer
            tie $f $x $y $inner
            tie_gate $f $x $y $outer
        }
        # the dummy cascode's well reaches VDD through the dummy pair above it
        set px [cx $pair $x $inner]
        via1 $px [cy $pair $pair_y $inner]
        via1 $px [cy $cascode $cascode_y $inner]
        wire metal2 0.2 $px [cy $pair $pair_y $inner] $px [cy $cascode $cascode_y $inner]
        continue
    }
    if {$side eq "A"} {
        set gate INP
        set output dn
    } else {
        set gate VTH
        set output dp
    }

    # pair: gate up, source down to TAIL, drain straight down onto the cascode's source
    set gy [expr {$pair_y + [dict get $pair gy]}]
    via1 $x $gy
    wire metal2 0.2 $x $gy $x $ch($gate)
    via2 $x $ch($gate)
    lappend ch_x($gate) $x
    set sx [cx $pair $x $outer]
    via1 $sx [cy $pair $pair_y $outer]
    ch_tap tail2 $sx [cy $pair $pair_y $outer]
    set dx [cx $pair $x $inner]
    via1 $dx [cy $pair $pair_y $inner]
    via1 $dx [cy $cascode $cascode_y $inner]
    wire metal2 0.2 $dx [cy $pair $pair_y $inner] $dx [cy $cascode $cascode_y $inner]
    set node [expr {$side eq "A" ? "casn" : "casp"}]
    via2 $dx $ch($node)
    lappend ch_x($node) $dx

    # cascode: gate up to cm, drain down to its output
    set gy [expr {$cascode_y + [dict get $cascode gy]}]
    via1 $x $gy
    wire metal2 0.2 $x $gy $x $ch(cm2)
    via2 $x $ch(cm2)
    lappend ch_x(cm2) $x
    set ox [cx $cascode $x $outer]
    via1 $ox [cy $cascode $cascode_y $outer]
    ch_tap $output $ox [cy $cascode $cascode_y $outer]

    # load: gate up to cm, drain up to the output, source on its ring
    set gy [expr {$load_y + [dict get $load gy]}]
    via1 $x $gy
    wire metal2 0.2 $x $gy $x $ch(cm)
    via2 $x $ch(cm)
    lappend ch_x(cm) $x
    set lx [cx $load $x $outer]
    via1 $lx [cy $load $load_y $outer]
    ch_tap $output $lx [cy $load $load_y $outer]
}

# tail: five unit copies about the axis, sources on their rings, gates up to VBP
set tail_left 1e9
for {set k -2} {$k <= 2} {incr k} {
    set x [expr {$k * $column_pitch}]
    fet_place $tail $x $tail_y
    set tail_left [expr {min($tail_left, $x + [dict get $tail left])}]
    set drain [expr {$x < 0 ? "d" : "s"}]
    set source [expr {$x < 0 ? "s" : "d"}]
    tie $tail $x $tail_y $source
    set gy [expr {$tail_y + [dict get $tail gy]}]
    via1 $x $gy
    wire metal2 0.2 $x $gy $x $vbp_y
    via2 $x $vbp_y
    via1 [cx $tail $x $drain] [cy $tail $tail_y $drain]
    ch_tap tail [cx $tail $x $drain] [cy $tail $tail_y $drain]
}
wire metal3 0.34 [expr {-2 * $column_pitch}] $vbp_y $edge_right $vbp_y
pin VBP metal3 [expr {$edge_right - 0.5}] [expr {$vbp_y - 0.15}] $edge_right [expr {$vbp_y + 0.15}] 5

# wells: one on VDD under each of the tail and pair rows, kept from the channel between them
# where INP runs; each cascode has its own from the generator
set array_left [expr {-4.5 * $column_pitch + [dict get $pair left]}]
set array_right [expr {4.5 * $column_pitch + [dict get $pair right]}]
rect nwell $array_left [expr {$pair_y + [dict get $pair bottom]}] $array_right [expr {$pair_y + [dict get $pair top]}]
rect nwell [expr {-2 * $column_pitch + [dict get $tail left]}] [expr {$tail_y + [dict get $tail bottom]}] \
    [expr {2 * $column_pitch + [dict get $tail right]}] [expr {$tail_y + [dict get $tail top]}]

# rings to the supplies
set pair_ring [expr {$pair_y + [dict get $pair ring]}]
set tail_ring [expr {$tail_y + [dict get $tail ring]}]
wire metal1 0.23 $array_left $pair_ring $spine(VDD) $pair_ring
wire metal1 0.23 $tail_left $tail_ring $spine(VDD) $tail_ring
foreach y [list $pair_ring $tail_ring] {
    via1 $spine(VDD) $y
    lappend spine_y(VDD) $y
}

# TAIL and cm join their two tracks on both sides; dp leaves on the left, dn on the right
foreach s {-1 1} {
    set x [expr {$s * $tail_x}]
    wire metal2 0.3 $x $ch(tail) $x $ch(tail2)
    via2 $x $ch(tail)
    via2 $x $ch(tail2)
    lappend ch_x(tail) $x
    lappend ch_x(tail2) $x
    set x [expr {$s * $cm_x}]
    wire metal2 0.3 $x $ch(cm) $x $ch(cm2)
    via2 $x $ch(cm)
    via2 $x $ch(cm2)
    lappend ch_x(cm) $x
    lappend ch_x(cm2) $x
}
lappend ch_x(dn) $exit_x
lappend ch_x(dp) [expr {-$exit_x}] $exit_x

# ---------------------------------------------------------------------------
# resistor strings: 16 segments and two dummies side by side, left of the columns

# Each segment is a two-leg serpentine with both heads at the bottom. Legs of 110.51 um extract
# as 216.99 um, the nearest that the grid gives to the schematic's 217 um. Segments 1 to 16 hold
# N P P N N P P N ..., so both strings share their centroid, and each string runs from its output
# (N1 in segment 1, P1 in segment 2) to cm (segments 16 and 15). Neighbouring heads are joined by
# metal1 straps, the others by metal2 at two levels, N below P.
set segment [device sky130_fd_pr__res_high_po_0p35 l 110.51 snake 1 nx 2 guard 0]
set segment_pitch 1.66
set cell [shapes $segment]
lassign [bounds $segment] - segment_bottom segment_right -
set segment_heads [lsort -real -index 0 [dict get $cell xpolycontact]]
set res_y [expr {$ch(dn) + 2.4 - $segment_bottom}]
set res_right [expr {-$tail_x - 1.5}]
set heads {}
for {set k 0} {$k < 18} {incr k} {
    set x [expr {$res_right - $segment_right - (17 - $k) * $segment_pitch}]
    place $segment $x $res_y
    foreach box $segment_heads {
        lassign $box x1 y1 x2 y2
        lappend heads [list [expr {$x + ($x1 + $x2) / 2.0}] [expr {$res_y + ($y1 + $y2) / 2.0}] [expr {$res_y + $y1}] [expr {$res_y + $y2}]]
        contact_metal [expr {$x + $x1}] [expr {$res_y + $y1}] [expr {$x + $x2}] [expr {$res_y + $y2}]
    }
}
set head_bottom [lindex $heads 0 2]

# head of a segment's left (l) or right (r) leg
proc head {k side} { return [lindex $::heads [expr {2 * $k + ($side eq "r")}]] }
proc strap1 {a b} {
    lassign [head $a r] x1 - y1 y2
    lassign [head $b l] x2
    rect metal1 [expr {$x1 - 0.125}] [expr {$y1 + 0.03}] [expr {$x2 + 0.125}] [expr {$y2 - 0.03}]
}
proc strap2 {a a_side b b_side level} {
    lassign [head $a $a_side] x1 y
    lassign [head $b $b_side] x2
    set y [expr {$y + 0.5 * $level}]
    via1 $x1 $y
    via1 $x2 $y
    wire metal2 0.26 $x1 $y $x2 $y
}
foreach {a b} {4 5 8 9 12 13 2 3 6 7 10 11 14 15} { strap1 $a $b }
foreach {a b} {1 4 5 8 9 12 13 16} { strap2 $a r $b l -1 }
foreach {a b} {3 6 7 10 11 14} { strap2 $a r $b l 1 }
strap2 15 r 16 r 1

# outputs and cm leave the heads downwards in metal1, under the joins
foreach k {1 2 16} side {l l r} net {dn dp cm} {
    lassign [head $k $side] x - y1
    set y [expr {$head_bottom - 0.8}]
    wire metal1 0.25 $x $y1 $x $y
    via1 $x $y
    ch_tap $net $x $y
}

# dummies: both heads to VSS on the load row's rail
set load_ring [expr {$load_y + [dict get $load ring]}]
set vss_x {}
foreach k {0 17} {
    lassign [head $k l] x1 y1
    lassign [head $k r] x2 y2
    rect metal1 [expr {$x1 - 0.125}] [expr {[lindex [head $k l] 2] + 0.03}] [expr {$x2 + 0.125}] [expr {[lindex [head $k l] 3] - 0.03}]
    set x [expr {($x1 + $x2) / 2.0}]
    via1 $x $y1
    via1 $x $load_ring
    wire metal2 0.26 $x $y1 $x $load_ring
    lappend vss_x $x
}

# ---------------------------------------------------------------------------
# channel tracks of the preamp

foreach net {tail INP VTH tail2 casn casp cm2 dn dp cm} {
    lassign [span $ch_x($net)] x1 x2
    wire metal3 0.34 $x1 $ch($net) $x2 $ch($net)
}

wire metal1 0.23 [expr {[lindex $vss_x 0] - 0.2}] $load_ring $spine(VSS) $load_ring
via1 $spine(VSS) $load_ring
lappend spine_y(VSS) $load_ring

# ---------------------------------------------------------------------------
# bus above the storage capacitors: the reset phases and the reset level for both sides

set load_bottom [expr {$load_y + [dict get $load bottom]}]
set bus(rst_onb) [expr {$load_bottom - 0.8}]
set bus(rst_on) [expr {$bus(rst_onb) - 0.8}]
set bus(mid) [expr {$bus(rst_on) - 0.8}]
set rail_vdd_y [expr {$bus(mid) - 1.0}]
set rail_vss_y [expr {$rail_vdd_y - 0.8}]
set feed_y [expr {$rail_vss_y - 1.0}]
# the bus reaches as far left as right, so dp and dn cross it alike
foreach net {rst_on rst_onb mid} {
    via2 $spine($net) $bus($net)
    set bus_x($net) [list $spine($net) [expr {-$spine($net)}]]
}

# ---------------------------------------------------------------------------
# storage capacitors side by side about the axis, XCSN drawn as the mirror image of XCSP

set storage [device sky130_fd_pr__cap_mim_m3_1 w 12 l 12]
set cell [shapes $storage]
lassign [extent [dict get $cell metal3]] plate_x1 plate_y1 plate_x2 plate_y2
lassign [extent [dict get $cell mimcapcontact]] contact_x1 contact_y1 contact_x2 contact_y2
set storage_x [expr {1.07 + $plate_x2}]
set storage_y [expr {$feed_y - 2.0 - $plate_y2}]
place $storage [expr {-$storage_x}] $storage_y
place $storage $storage_x $storage_y h
set contact_mid_y [expr {$storage_y + ($contact_y1 + $contact_y2) / 2.0}]

# each side: preamp output in on a metal3 tab at the top, the top plate (latch input) out on
# metal4 to its reset switches and down to the latch
foreach s {-1 1} output {dp dn} input {OUTP OUTN} {
    set x [expr {$s * $storage_x}]
    # both exits start at the upper of the two output tracks
    wire metal2 0.3 [expr {$s * $exit_x}] $ch(dn) [expr {$s * $exit_x}] $feed_y
    via2 [expr {$s * $exit_x}] $ch($output)
    via2 [expr {$s * $exit_x}] $feed_y
    wire metal3 0.6 [expr {$s * $exit_x}] $feed_y $x $feed_y
    rect metal3 [expr {$x - 0.5}] [expr {$storage_y + $plate_y2 - 0.1}] [expr {$x + 0.5}] $feed_y
    set plate_x($input) $x
}

# reset switches beside each capacitor: the PMOS outside, the NMOS nearer the plate. Both sources
# and both gates go up to the bus, and both drains meet in metal1 and rise to the top plate.
set switch_p [fet pfet_01v8 0.42 0.5 top]
set switch_n [fet nfet_01v8 0.42 0.5 top]
set switch_y [expr {$contact_mid_y + 2.0}]
foreach s {-1 1} input {OUTP OUTN} {
    set pn_x [expr {$s * ($storage_x + $plate_x2 + 3.5)}]
    set pp_x [expr {$s * ($storage_x + $plate_x2 + 7.0)}]
    set outer [expr {$s < 0 ? "s" : "d"}]
    set inner [expr {$s < 0 ? "d" : "s"}]
    fet_place $switch_p $pp_x $switch_y
    fet_place $switch_n $pn_x $switch_y
    foreach f [list $switch_p $switch_n] x [list $pp_x $pn_x] gate {rst_onb rst_on} source_side [list $outer $inner] drain_side [list $inner $outer] {
        set gy [expr {$switch_y + [dict get $f gy]}]
        via1 $x $gy
        stub $x $gy $bus($gate) 0.2
        lappend bus_x($gate) $x
        set sx [cx $f $x $source_side]
        via1 $sx [cy $f $switch_y $source_side]
        stub $sx [cy $f $switch_y $source_side] $bus(mid) 0.2
        lappend bus_x(mid) $sx
        set drain_at($x) [list [cx $f $x $drain_side] [cy $f $switch_y $drain_side]]
    }
    lassign $drain_at($pp_x) x1 y
    lassign $drain_at($pn_x) x2
    wire metal1 0.23 $x1 $y $x2 $y
    set stack_x [expr {($x1 + $x2) / 2.0}]
    stack $stack_x $y
    wire metal4 0.6 $stack_x $y [expr {$plate_x($input) - $s * 2.0}] $y

    # rings: the NMOS's up to the VSS rail in metal1 on the plate's side, the PMOS's on the outer
    # side in metal2, past the VSS rail to the VDD rail
    set ring_y [expr {$switch_y + [dict get $switch_n ring]}]
    set strap_x [expr {$pn_x - $s * 1.3}]
    wire metal1 0.23 $pn_x $ring_y $strap_x $ring_y
    wire metal1 0.23 $strap_x $ring_y $strap_x $rail_vss_y
    set ring_y [expr {$switch_y + [dict get $switch_p ring]}]
    set strap_x [expr {$pp_x + $s * 1.3}]
    wire metal1 0.23 $pp_x $ring_y $strap_x $ring_y
    via1 $strap_x $ring_y
    via1 $strap_x $rail_vdd_y
    wire metal2 0.26 $strap_x $ring_y $strap_x $rail_vdd_y
}
foreach net {rst_on rst_onb mid} {
    lassign [span $bus_x($net)] x1 x2
    wire metal3 0.34 $x1 $bus($net) $x2 $bus($net)
}

foreach net {VDD VSS} rail_y [list $rail_vdd_y $rail_vss_y] {
    wire metal1 0.3 $left_spine($net) $rail_y $spine($net) $rail_y
    via1 $left_spine($net) $rail_y
    via1 $spine($net) $rail_y
    lappend spine_y($net) $rail_y
    lappend left_spine_y($net) $rail_y
}

# ---------------------------------------------------------------------------
# latch input pair: a common-centroid quad under the capacitors

# XINP (A, gate OUTP, drain DN) at top left and bottom right, XINN (B) at the other corners.
# The gates face the channel between the rows, where OUTP and OUTN each take one short stub and
# one long one. Drains leave away from it. Above the quad DN and DP share a track split at the
# axis. Below it they must cross, so they run on either side of TAIL1, whose track reaches as
# far each way, and each output sees the same length of it.
set quad_top [fet nfet_01v8_lvt 2.5 1 bottom]
set quad_bottom [fet nfet_01v8_lvt 2.5 1 top]
set quad_x 3.0
set dn_x -19.0
set en_x -21.0
set setn_x -20.0
set clock_x 1.6

set plate_bottom [expr {$storage_y + $plate_y1}]
set q(DN,a) [expr {$plate_bottom - 1.7}]
set q(DP,a) $q(DN,a)
set q(TAIL1,a) [expr {$q(DN,a) - 0.8}]
set quad_top_y [expr {$q(TAIL1,a) - 0.7 - [dict get $quad_top top]}]
set q(OUTP) [expr {$quad_top_y + [dict get $quad_top bottom] - 0.7}]
set q(OUTN) [expr {$q(OUTP) - 0.8}]
set quad_bottom_y [expr {$q(OUTN) - 0.7 - [dict get $quad_bottom top]}]
set q(DN,b) [expr {$quad_bottom_y + [dict get $quad_bottom bottom] - 0.7}]
set q(TAIL1,b) [expr {$q(DN,b) - 0.8}]
set q(DP,b) [expr {$q(TAIL1,b) - 0.8}]
foreach key [array names q] { set q_x($key) {} }

foreach row {a b} f [list $quad_top $quad_bottom] y [list $quad_top_y $quad_bottom_y] {
    foreach s {-1 1} {
        set x [expr {$s * $quad_x}]
        fet_place $f $x $y
        if {($row eq "a") == ($s < 0)} {
            set gate OUTP
            set output DN
        } else {
            set gate OUTN
            set output DP
        }
        set outer [expr {$s < 0 ? "s" : "d"}]
        set inner [expr {$s < 0 ? "d" : "s"}]
        # the two rows' gate stubs on one side stand 0.5 um apart
        set gx [expr {$row eq "a" ? $x - $s * 0.25 : $x + $s * 0.25}]
        set gy [expr {$y + [dict get $f gy]}]
        via1 $gx $gy
        stub $gx $gy $q($gate) 0.2
        lappend q_x($gate) $gx
        foreach side [list $outer $inner] net [list TAIL1 $output] {
            set px [cx $f $x $side]
            via1 $px [cy $f $y $side]
            stub $px [cy $f $y $side] $q($net,$row) 0.2
            lappend q_x($net,$row) $px
        }
    }
}

# top plates down to the gate tracks in metal4. OUTP's runs on past its via as far as OUTN's.
foreach input {OUTP OUTN} s {-1 1} {
    set x $plate_x($input)
    wire metal4 0.6 $x $contact_mid_y $x $q(OUTN)
    via3 $x $q($input)
    lappend q_x($input) $x
}

# TAIL1 joins its tracks on both sides; DN leaves on the left, DP on the right
foreach s {-1 1} {
    set x [expr {$s * ($quad_x + 2.2)}]
    via2 $x $q(TAIL1,a)
    via2 $x $q(TAIL1,b)
    wire metal2 0.26 $x $q(TAIL1,a) $x $q(TAIL1,b)
    lappend q_x(TAIL1,a) $x
    lappend q_x(TAIL1,b) $x
}
foreach row {a b} {
    lappend q_x(DN,$row) $dn_x
    lappend q_x(DP,$row) [expr {-$dn_x}]
}

# quad rings to VSS
foreach f [list $quad_top $quad_bottom] y [list $quad_top_y $quad_bottom_y] {
    set ring_y [expr {$y + [dict get $f ring]}]
    wire metal1 0.23 $left_spine(VSS) $ring_y $spine(VSS) $ring_y
    via1 $left_spine(VSS) $ring_y
    via1 $spine(VSS) $ring_y
    lappend spine_y(VSS) $ring_y
    lappend left_spine_y(VSS) $ring_y
}

# ---------------------------------------------------------------------------
# latch tail: two long devices in series, mirrored about the axis, gates down to EN

set latch_tail [fet nfet_01v8 0.42 8 bottom]
set latch_tail_x 7.0
set latch_tail_y [expr {$q(DP,b) - 0.7 - [dict get $latch_tail top]}]
set en_y [expr {$latch_tail_y + [dict get $latch_tail bottom] - 0.7}]
foreach s {-1 1} {
    set x [expr {$s * $latch_tail_x}]
    fet_place $latch_tail $x $latch_tail_y
    set gy [expr {$latch_tail_y + [dict get $latch_tail gy]}]
    via1 $x $gy
    stub $x $gy $en_y 0.26
}
set x [cx $latch_tail -$latch_tail_x s]
via1 $x [cy $latch_tail $latch_tail_y s]
stub $x [cy $latch_tail $latch_tail_y s] $q(TAIL1,b) 0.26
lappend q_x(TAIL1,b) $x [expr {-$x}]
set x1 [cx $latch_tail -$latch_tail_x d]
set x2 [cx $latch_tail $latch_tail_x s]
set y [cy $latch_tail $latch_tail_y s]
via1 $x1 $y
via1 $x2 $y
wire metal2 0.26 $x1 $y $x2 $y
tie $latch_tail $latch_tail_x $latch_tail_y d
set ring_y [expr {$latch_tail_y + [dict get $latch_tail ring]}]
wire metal1 0.23 $left_spine(VSS) $ring_y $spine(VSS) $ring_y
via1 $left_spine(VSS) $ring_y
via1 $spine(VSS) $ring_y
lappend spine_y(VSS) $ring_y
lappend left_spine_y(VSS) $ring_y
wire metal3 0.34 $en_x $en_y $latch_tail_x $en_y

foreach key [array names q] {
    lassign [span $q_x($key)] x1 x2
    wire metal3 0.34 $x1 $q($key) $x2 $q($key)
}

# DN and DP down the sides to the regeneration block
foreach key {DN,a DN,b} { via2 $dn_x $q($key) }
foreach key {DP,a DP,b} { via2 [expr {-$dn_x}] $q($key) }

# ---------------------------------------------------------------------------
# regeneration: precharge, regeneration and isolation pairs mirrored about the axis

set nmos nfet_01v8
set pmos pfet_01v8
set regeneration [logic_block [list \
    [list -15 [list $pmos 0.42 0.15 VDD SETA SETN] [list $nmos 0.42 0.15 VSS SETA SETN] 0] \
    [list -10 [list $pmos 1.68 0.15 TAIL2 SETB SETA] [list $nmos 0.84 0.15 VSS SETB SETA] 0] \
    [list -5 [list $pmos 0.42 0.15 VDD CMPCLK DN] [list $nmos 0.84 0.15 VSS DN SETA] 0] \
    [list 0 [list $pmos 2 0.15 VDD CLKB TAIL2] {} 0] \
    [list 5 [list $pmos 0.42 0.15 DP CMPCLK VDD] [list $nmos 0.84 0.15 SETB DP VSS] 1] \
    [list 10 [list $pmos 1.68 0.15 SETB SETA TAIL2] [list $nmos 0.84 0.15 SETB SETA VSS] 1] \
    [list 15 [list $pmos 0.42 0.15 RESETN SETB VDD] [list $nmos 0.42 0.15 RESETN SETB VSS] 1] \
] {TAIL2 CMPCLK {DN DP} SETA SETB {DN_under DP_under} {SETN CLKB RESETN}} [expr {$en_y - 1.0}]]
set track [dict get $regeneration track]

# SETA runs beside the DN and DP tracks, so SETB gets the same neighbours below it: a second
# piece of each, as long as the first.
lassign [span [dict get $regeneration track_x DN]] - dn_end
draw_tracks $regeneration [dict create DN $dn_x DP [expr {-$dn_x}] SETN $setn_x RESETN [expr {-$setn_x}] \
    CLKB [expr {1.0 - $clock_x}] DN_under [list $dn_x $dn_end] DP_under [list [expr {-$dn_x}] [expr {-$dn_end}]]]
rails $regeneration $left_spine(VDD) $spine(VDD)
foreach net {DN DP} x [list $dn_x [expr {-$dn_x}]] {
    wire metal2 0.3 $x $q($net,a) $x [dict get $track ${net}_under]
    via2 $x [dict get $track $net]
    via2 $x [dict get $track ${net}_under]
}

# ---------------------------------------------------------------------------
# clocks, enable, set-reset latch and output buffer

set misc [logic_block [list \
    [list -17.5 [list $pmos 0.84 0.15 VDD SAMPLE EN] [list $nmos 0.42 0.15 VSS SAMPLE EN] 0] \
    [list -12.5 [list $pmos 0.42 0.35 VDD SETN HOLD] [list $nmos 0.84 0.35 NDA SETN HOLD] 0] \
    [list -7.5 [list $pmos 0.42 0.35 HOLD HOLDB VDD] [list $nmos 0.84 0.35 NDA HOLDB VSS] 0] \
    [list -2.5 [list $pmos 0.84 0.15 VDD CMPCLK CLKB] [list $nmos 0.42 0.15 VSS CMPCLK CLKB] 0] \
    [list 2.5 [list $pmos 0.42 0.35 VDD HOLD HOLDB] [list $nmos 0.84 0.35 VSS HOLD NDB] 1] \
    [list 7.5 [list $pmos 0.42 0.35 HOLDB RESETN VDD] [list $nmos 0.84 0.35 HOLDB RESETN NDB] 1] \
    [list 12.5 [list $pmos 0.84 0.35 VDD HOLDB DEC] [list $nmos 0.42 0.35 VSS HOLDB DEC] 0] \
] {{EN HOLD RESETN} {SETN HOLDB} {NDA CLKB NDB DEC} CMPCLK SAMPLE} [expr {[dict get $regeneration bottom] - 1.2}]]
set misc_track [dict get $misc track]
set dec_x 15.0
set bottom_y [expr {[dict get $misc bottom] - 1.5}]
draw_tracks $misc [dict create EN $en_x SETN $setn_x RESETN [expr {-$setn_x}] CLKB -$clock_x CMPCLK $clock_x SAMPLE $spine(SAMPLE) DEC $dec_x]
rails $misc $left_spine(VDD) $spine(VDD)

proc riser {x y1 y2} {
    wire metal2 0.3 $x $y1 $x $y2
    via2 $x $y1
    via2 $x $y2
}
riser $en_x $en_y [dict get $misc_track EN]
riser $setn_x [dict get $track SETN] [dict get $misc_track SETN]
riser [expr {-$setn_x}] [dict get $track RESETN] [dict get $misc_track RESETN]
riser -$clock_x [dict get $track CLKB] [dict get $misc_track CLKB]
riser $clock_x [dict get $track CMPCLK] [dict get $misc_track CMPCLK]
wire metal2 0.3 $clock_x [dict get $misc_track CMPCLK] $clock_x $bottom_y
wire metal2 0.3 $dec_x [dict get $misc_track DEC] $dec_x $bottom_y
via2 $dec_x [dict get $misc_track DEC]
pin CMPCLK metal2 [expr {$clock_x - 0.15}] $bottom_y [expr {$clock_x + 0.15}] [expr {$bottom_y + 0.5}] 4
pin DEC metal2 [expr {$dec_x - 0.15}] $bottom_y [expr {$dec_x + 0.15}] [expr {$bottom_y + 0.5}] 6

foreach block [list $regeneration $misc] {
    foreach net {VDD VSS} {
        set y [dict get $block [string tolower $net]_y]
        via1 $left_spine($net) $y
        via1 $spine($net) $y
        lappend spine_y($net) $y
        lappend left_spine_y($net) $y
    }
}
foreach net {VDD VSS} {
    lassign [span $left_spine_y($net)] y1 y2
    wire metal2 0.6 $left_spine($net) $y1 $left_spine($net) $y2
}

# ---------------------------------------------------------------------------
# input switches above the tail, INP and VTH down to the pair beside the tail's middle copy

set inp_x 2.5
set vth_x 14.5
set gutter(S3) 23.0
set gutter(S1) 24.0
set gutter(S2) 25.0
set gutter(join_on) 26.0
set gutter(join_onb) 27.0
set switches [logic_block [list \
    [list 6 [list $pmos 0.42 0.5 TOP join_onb INP] [list $nmos 0.42 0.5 TOP join_on INP] 0] \
    [list 11 {} [list $nmos 0.42 1 INP S2 VTH] 0] \
    [list 16 {} [list $nmos 0.42 0.5 VTH s2b VTH] 0] \
    [list 21 [list $pmos 0.84 0.15 VDD S2 s2b] [list $nmos 0.42 0.15 VSS S2 s2b] 0] \
] {TOP INP s2b VTH S2 join_on join_onb} [expr {$vbp_y + 1.2 + 13.0}]]
set switch_track [dict get $switches track]
# TOP's pin stands at the switches, because every fF of TOP's wiring adds to the array's
# parasitic. VTH lies between S2 and s2b over the same length, so their edges cancel on it.
lassign [span [dict get $switches track_x S2]] s2_x1
draw_tracks $switches [dict create TOP [expr {[lindex [dict get $switches track_x TOP] 0] - 1.0}] \
    INP $inp_x VTH [list $vth_x $edge_right] S2 $gutter(S2) s2b [list $s2_x1 $gutter(S2)] \
    join_on $gutter(join_on) join_onb $gutter(join_onb)]
rails $switches [dict get $switches left] $spine(VDD)
foreach net {VDD VSS} {
    set y [dict get $switches [string tolower $net]_y]
    via1 $spine($net) $y
    lappend spine_y($net) $y
}
riser $inp_x [dict get $switch_track INP] $ch(INP)
riser $vth_x [dict get $switch_track VTH] $ch(VTH)
lappend ch_x(INP) $inp_x
lappend ch_x(VTH) $vth_x
foreach net {INP VTH} {
    lassign [span $ch_x($net)] x1 x2
    wire metal3 0.34 $x1 $ch($net) $x2 $ch($net)
}
set y [dict get $switch_track TOP]
set x [expr {[lindex [dict get $switches track_x TOP] 0] - 1.0}]
pin TOP metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.5}] [expr {$y + 0.17}] 1
set y [dict get $switch_track VTH]
pin VTH metal3 [expr {$edge_right - 0.5}] [expr {$y - 0.15}] $edge_right [expr {$y + 0.15}] 2
set switches_top [expr {[dict get $switches vdd_y] + 0.25}]

# ---------------------------------------------------------------------------
# reset level: five diode-connected PMOS in a column, each in its own well on its source

set divider [fet pfet_01v8 0.42 10 top]
set divider_x 16.0
set divider_pitch 4.0
set divider_top [expr {$switches_top + 2.0 + 4 * $divider_pitch - [dict get $divider bottom]}]
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$divider_top - $k * $divider_pitch}]
    fet_place $divider $divider_x $y
    set source [expr {$k % 2 ? "d" : "s"}]
    set drain [expr {$k % 2 ? "s" : "d"}]
    tie $divider $divider_x $y $source
    tie_gate $divider $divider_x $y $drain
    set divider_at($k,s) [list [cx $divider $divider_x $source] [cy $divider $y $source]]
    set divider_at($k,d) [list [cx $divider $divider_x $drain] [cy $divider $y $drain]]
    set divider_ring($k) [expr {$y + [dict get $divider ring]}]
}
for {set k 0} {$k < 4} {incr k} {
    lassign $divider_at($k,d) x y1
    lassign $divider_at([expr {$k + 1}],s) - y2
    via1 $x $y1
    via1 $x $y2
    wire metal2 0.26 $x $y1 $x $y2
}
wire metal1 0.23 $divider_x $divider_ring(0) $spine(VDD) $divider_ring(0)
via1 $spine(VDD) $divider_ring(0)
lappend spine_y(VDD) $divider_ring(0)
lassign $divider_at(4,d) x y
wire metal1 0.23 $x $y $spine(VSS) $y
via1 $spine(VSS) $y
lappend spine_y(VSS) $y

# mid from XMID3's drain to its spine, and up to the MIM that holds it
lassign $divider_at(2,d) mid_x y1
lassign $divider_at(3,s) - y2
set mid_y [expr {($y1 + $y2) / 2.0}]
via2 $mid_x $mid_y
wire metal3 0.34 $mid_x $mid_y $spine(mid) $mid_y
via2 $spine(mid) $mid_y

# ---------------------------------------------------------------------------
# MIM capacitors of the top region, bottom plates to VSS on metal3 tabs

# A capacitor whose bottom plate (metal3) has its lower left corner at (left, bottom). Returns the
# plate and the centre of the top plate's contact.
proc mim {size left bottom args} {
    set cap [device sky130_fd_pr__cap_mim_m3_1 w $size l $size {*}$args]
    set cell [shapes $cap]
    lassign [extent [dict get $cell metal3]] a b c d
    set x [expr {$left - $a}]
    set y [expr {$bottom - $b}]
    place $cap $x $y
    set plate [list $left $bottom [expr {$x + $c}] [expr {$y + $d}]]
    lassign [extent [dict get $cell mimcapcontact]] a b c d
    return [list $plate [expr {$x + ($a + $c) / 2.0}] [expr {$y + ($b + $d) / 2.0}]]
}

# XCMID above the divider, its top plate straight above mid so that the metal4 keeps clear of
# the bottom plate's strip on the capacitor's right edge
set cap [device sky130_fd_pr__cap_mim_m3_1 w 8 l 8]
set cell [shapes $cap]
lassign [extent [dict get $cell mimcapcontact]] a - c -
lassign [extent [dict get $cell metal3]] plate_left
lassign [mim 8 [expr {$mid_x - ($a + $c) / 2.0 + $plate_left}] [expr {$divider_top + 3.0}]] cmid_plate x y
lassign $cmid_plate a b c d
stack $mid_x $mid_y
wire metal4 0.6 $mid_x $mid_y $mid_x $y
set tab_y [expr {($b + $d) / 2.0}]
wire metal3 0.8 $c $tab_y $spine(VSS) $tab_y
via2 $spine(VSS) $tab_y
lappend spine_y(VSS) $tab_y

# damping: XRDAMP stands on the cm vertical, XCDAMP beside it
set damping_r [device sky130_fd_pr__res_high_po_0p35 l 51 guard 0]
set cell [shapes $damping_r]
set damping_heads [lsort -real -index 1 [dict get $cell xpolycontact]]
lassign [lindex $damping_heads 0] - y1 - y2
set damping_y [expr {$switches_top + 1.0 - $y1}]
place $damping_r -$cm_x $damping_y
set y [expr {$damping_y + ($y1 + $y2) / 2.0}]
via1 -$cm_x $y
wire metal2 0.3 -$cm_x $ch(cm) -$cm_x $y
lassign [lindex $damping_heads end] - y1 - y2
set cmd_y [expr {$damping_y + ($y1 + $y2) / 2.0}]
stack -$cm_x $cmd_y
lassign [mim 30 [expr {-$cm_x + 3.0}] [expr {$switches_top + 2.0}]] cdamp_plate x y
lassign $cdamp_plate a b c d
set corner_x [expr {$a + 3.0}]
wire metal4 0.6 -$cm_x $cmd_y $corner_x $cmd_y
wire metal4 0.6 $corner_x $cmd_y $corner_x $y
set tab_y [expr {$b + 6.0}]
wire metal3 0.8 $c $tab_y $spine(VSS) $tab_y
via2 $spine(VSS) $tab_y
lappend spine_y(VSS) $tab_y
set top_region_y [expr {max($d, [lindex $cmid_plate 3]) + 2.5}]

# ---------------------------------------------------------------------------
# phase generator: the delay chain, its capacitors above it, then the reset and join gates

set chain [logic_block [list \
    [list -17.5 [list $pmos 0.84 0.15 VDD SAMPLE sb0] [list $nmos 0.42 0.15 VSS SAMPLE sb0] 0] \
    [list -12.5 [list $pmos 0.84 0.15 VDD sb0 S0] [list $nmos 0.42 0.15 VSS sb0 S0] 0] \
    [list -7.5 [list $pmos 0.84 2 VDD S0 d1] [list $nmos 0.42 2 VSS S0 d1] 0] \
    [list -2.5 [list $pmos 0.84 0.15 VDD d1 S1] [list $nmos 0.42 0.15 VSS d1 S1] 0] \
    [list 2.5 [list $pmos 0.84 2 VDD S1 d2] [list $nmos 0.42 2 VSS S1 d2] 0] \
    [list 7.5 [list $pmos 0.84 0.15 VDD d2 S2] [list $nmos 0.42 0.15 VSS d2 S2] 0] \
    [list 12.5 [list $pmos 0.84 2 VDD S2 d3] [list $nmos 0.42 2 VSS S2 d3] 0] \
    [list 17.5 [list $pmos 0.84 0.15 VDD d3 S3] [list $nmos 0.42 0.15 VSS d3 S3] 0] \
] {{sb0 d1 d2 d3} {S0 S1} S2 S3 SAMPLE} [expr {$top_region_y + [dict get $switches vdd_y] - [dict get $switches bottom]}]]
set chain_track [dict get $chain track]
draw_tracks $chain [dict create S1 $gutter(S1) S2 $gutter(S2) S3 $gutter(S3) SAMPLE $edge_right]
set y [dict get $chain_track SAMPLE]
pin SAMPLE metal3 [expr {$edge_right - 0.5}] [expr {$y - 0.15}] $edge_right [expr {$y + 0.15}] 3
via2 $spine(SAMPLE) $y
set spine_top(SAMPLE) $y

# delay capacitors XCD1 to XCD3, each over the middle of its node's track
set delay_bottom [expr {[dict get $chain vdd_y] + 2.0}]
set strap_y [expr {$delay_bottom + 4.0 + 0.3 + 2.5}]
foreach net {d1 d2 d3} {
    # the via goes in the widest gap between the track's stubs
    set taps [lsort -real [dict get $chain track_x $net]]
    set gap 0
    foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
        if {$b - $a > $gap} {
            set gap [expr {$b - $a}]
            set x [expr {($a + $b) / 2.0}]
        }
    }
    set y [dict get $chain_track $net]
    lassign [mim 4 [expr {$x - 2.6}] $delay_bottom] plate cap_x cap_y
    lassign $plate a b c d
    via3 $x $y
    wire metal4 0.6 $x $y $x $cap_y
    rect metal3 [expr {$c - 1.0}] $d [expr {$c - 0.2}] $strap_y
    set strap_x1 [expr {min([info exists strap_x1] ? $strap_x1 : 1e9, $c - 1.0)}]
}
wire metal3 0.8 $strap_x1 $strap_y $spine(VSS) $strap_y
via2 $spine(VSS) $strap_y
lappend spine_y(VSS) $strap_y

set gates [logic_block [list \
    [list -12.5 [list $pmos 0.42 0.15 VDD S1 rst_onb] [list $nmos 0.42 0.15 rst_onb S1 rsta] 0] \
    [list -7.5 [list $pmos 0.42 0.15 VDD S3 rst_onb] [list $nmos 0.42 0.15 rsta S3 VSS] 0] \
    [list -2.5 [list $pmos 0.84 0.15 VDD rst_onb rst_on] [list $nmos 0.42 0.15 VSS rst_onb rst_on] 0] \
    [list 2.5 [list $pmos 0.84 0.15 VDD S1 joina] [list $nmos 0.42 0.15 VSS S1 join_on] 0] \
    [list 7.5 [list $pmos 0.84 0.15 joina S3 join_on] [list $nmos 0.42 0.15 VSS S3 join_on] 0] \
    [list 12.5 [list $pmos 0.84 0.15 VDD join_on join_onb] [list $nmos 0.42 0.15 VSS join_on join_onb] 0] \
] {rst_onb {rsta joina} S1 S3 rst_on join_on join_onb} [expr {$strap_y + 1.5 + [dict get $chain vdd_y] - [dict get $chain bottom]}]]
set gates_track [dict get $gates track]
draw_tracks $gates [dict create S1 $gutter(S1) S3 $gutter(S3) rst_onb $spine(rst_onb) rst_on $spine(rst_on) \
    join_on $gutter(join_on) join_onb $gutter(join_onb)]
foreach net {rst_on rst_onb} {
    via2 $spine($net) [dict get $gates_track $net]
    set spine_top($net) [dict get $gates_track $net]
}
set spine_top(mid) $mid_y

foreach net {S1 S3} {
    riser $gutter($net) [dict get $chain_track $net] [dict get $gates_track $net]
}
riser $gutter(S2) [dict get $chain_track S2] [dict get $switch_track S2]
foreach net {join_on join_onb} {
    riser $gutter($net) [dict get $gates_track $net] [dict get $switch_track $net]
}
foreach block [list $chain $gates] {
    rails $block [dict get $block left] $spine(VDD)
    foreach net {VDD VSS} {
        set y [dict get $block [string tolower $net]_y]
        via1 $spine($net) $y
        lappend spine_y($net) $y
    }
}

# ---------------------------------------------------------------------------
# names of the inner nets that benches probe

foreach input {OUTP OUTN} {
    name_net $input metal4 $plate_x($input) [expr {$q(OUTP) + 1.0}]
}
foreach net {tail casn casp cm dn dp} key {tail2 casn casp cm dn dp} {
    name_net Xpreamp/$net metal3 [expr {0.5 * $column_pitch}] $ch($key)
}
name_net Xpreamp/INP metal3 [expr {0.5 * $column_pitch}] $ch(INP)
name_net Xpreamp/mid metal3 [expr {$spine(mid) - 1.0}] $bus(mid)
name_net Xpreamp/rst_on metal3 [expr {$spine(rst_on) - 1.0}] $bus(rst_on)
name_net Xpreamp/rst_onb metal3 [expr {$spine(rst_onb) - 1.0}] $bus(rst_onb)
name_net Xpreamp/S2 metal3 [expr {$gutter(S2) - 1.0}] [dict get $chain_track S2]
name_net Xpreamp/join_on metal3 [expr {$gutter(join_on) - 1.0}] [dict get $gates_track join_on]
name_net Xpreamp/join_onb metal3 [expr {$gutter(join_onb) - 1.0}] [dict get $gates_track join_onb]
name_net Xpreamp/cmd metal1 -$cm_x $cmd_y
foreach net {DN DP SETA SETB} {
    lassign [span [dict get $regeneration track_x $net]] x1 x2
    name_net Xlatch/$net metal3 [expr {($x1 + $x2) / 2.0}] [dict get $track $net]
}
foreach net {HOLD HOLDB} {
    lassign [span [dict get $misc track_x $net]] x1 x2
    name_net Xlatch/$net metal3 [expr {($x1 + $x2) / 2.0}] [dict get $misc_track $net]
}
name_net Xlatch/EN metal3 0 $en_y
name_net Xlatch/TAIL1 metal3 0 $q(TAIL1,a)

# ---------------------------------------------------------------------------
# spines and supply pins

foreach net {rst_on rst_onb mid} {
    wire metal2 0.3 $spine($net) $spine_top($net) $spine($net) $bus($net)
}
wire metal2 0.3 $spine(SAMPLE) $spine_top(SAMPLE) $spine(SAMPLE) [dict get $misc_track SAMPLE]
via2 $spine(SAMPLE) [dict get $misc_track SAMPLE]
foreach net {VDD VSS} index {7 8} {
    lassign [span $spine_y($net)] y1 y2
    wire metal2 0.6 $spine($net) $bottom_y $spine($net) $y2
    pin $net metal2 [expr {$spine($net) - 0.3}] $bottom_y [expr {$spine($net) + 0.3}] [expr {$bottom_y + 0.5}] $index
}

select top cell
gds write $build/sar_comparator.gds
quit -noprompt
