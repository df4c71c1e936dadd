# sar_bias: beta multiplier with its start-up, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_bias.tcl

set build build/layout/bias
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

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# inner nets keep their names in the extraction, so benches can reach them
proc name_net {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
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
    lassign [extent [dict get $cell polycont]] - b - d
    set gy [expr {($b + $d) / 2.0}]
    lassign [extent [dict get $cell metal1]] - metal_bottom - metal_top
    return [dict create sx $sx sy $sy dx $dx dy $dy gy $gy metal_top $metal_top metal_bottom $metal_bottom]
}

# MOSFET with its gate contact on top and its guard ring strapped in metal1 along the bottom
proc mosfet {type w l} {
    return [device $type w $w l $l nf 1 topc 1 botc 0 viagb 100]
}

# Channels of metal3 tracks run above each row of devices. A terminal reaches its net's track
# by a metal2 stub, and the tracks reach the spines at the sides of the array.
proc tap {channel net x y} {
    set track_y [dict get $::track $channel $net]
    wire metal2 0.26 $x $y $x $track_y
    via2 $x $track_y
    dict lappend ::track_x $channel,$net $x
}

proc track {channel net} {
    set track_y [dict get $::track $channel $net]
    set spine_x $::spine($net)
    set xs [concat [dict get $::track_x $channel,$net] $spine_x]
    wire metal3 0.4 [tcl::mathfunc::min {*}$xs] $track_y [tcl::mathfunc::max {*}$xs] $track_y
    via2 $spine_x $track_y
    lappend ::spine_y($net) $track_y
}

load sar_bias
units microns

# ---------------------------------------------------------------------------
# resistor: four segments side by side in one guard ring, wired as a serpentine

# Magic extracts these as res_high_po_1p41, which the kit's models define as res_high_po at
# w = 1.41 um, the schematic's device.
set resistor [device sky130_fd_pr__res_high_po_1p41 l 307.9 nx 4 viagt 100]
place $resistor 0 0
set cell [shapes $resistor]
set top_heads {}
set bottom_heads {}
foreach box [lsort -real -index 0 [dict get $cell xpolycontact]] {
    lassign $box x1 y1 x2 y2
    set head [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    if {$y1 > 0} { lappend top_heads $head } else { lappend bottom_heads $head }
}
lassign [extent [dict get $cell metal1]] - - ring_right ring_top
set ring_y [expr {$ring_top - 0.115}]
set resistor_top [lindex [extent [dict get $cell psubdiff]] 3]

# serpentine: r1 and r3 at the bottom, r2 at the top, src and VSS at the top ends
proc strap {a b} {
    lassign $a x1 y
    lassign $b x2 -
    wire metal1 0.5 $x1 $y $x2 $y
}
foreach {a b} {0 1 2 3} net {r1 r3} {
    strap [lindex $bottom_heads $a] [lindex $bottom_heads $b]
    name_net $net metal1 {*}[lindex $bottom_heads $a]
}
strap [lindex $top_heads 1] [lindex $top_heads 2]
name_net r2 metal1 {*}[lindex $top_heads 1]

# last head up to the ring, which is VSS
lassign [lindex $top_heads 3] x y
wire metal1 0.5 $x $y $x $ring_y

# ---------------------------------------------------------------------------
# floorplan

# spines in metal2, four between the resistor and the devices and two on the right
set spine(src) 4.6
set spine(VSS) 5.4
set spine(VBP) 6.2
set spine(started) 7.0
set spine(vbn) 34.6
set spine(VDD) 35.4

set device_pitch 5.0
set row_pitch 10.4
set x0 12.5
set track_pitch 0.8

# nets of each channel's tracks, nearest its row first
set channel_nets(pmos) {VDD VBP vbn started}
set channel_nets(nmos) {VSS src VBP vbn}
set track [dict create]
set track_x [dict create]

# ---------------------------------------------------------------------------
# PMOS row: the VBP diode XMP2 and the mirror XMP1 side by side in the middle

# name, L, source, gate, drain
set pmos_row {
    {XSS 2 VDD VBP started}
    {XMP1 2 VDD VBP vbn}
    {XMP2 2 VDD VBP VBP}
    {XSI 1 VDD started vbn}
}

set pmos_track0 [expr {$resistor_top - 2.6}]
set k 0
foreach net $channel_nets(pmos) {
    dict set track pmos $net [expr {$pmos_track0 + $track_pitch * $k}]
    incr k
}
set pmos_top [expr {$pmos_track0 - 0.7}]

set k 0
set well_left 1e9
set well_right -1e9
foreach entry $pmos_row {
    lassign $entry - l source gate drain
    set p [mosfet sky130_fd_pr__pfet_01v8 1 $l]
    set t [terminals $p]
    lassign [place $p 0 0] - b - top
    delete
    set x [expr {$x0 - 2.5 + $device_pitch * $k}]
    set y [expr {$pmos_top - $top}]
    lassign [place $p $x $y] left bottom right -
    set well_left [expr {min($well_left, $left)}]
    set well_right [expr {max($well_right, $right)}]
    set well_bottom $bottom
    set well_top [expr {$y + $top}]
    set pmos_ring_y [expr {$y + [dict get $t metal_bottom] + 0.115}]

    foreach side {s d} net [list $source $drain] {
        set cx [expr {$x + [dict get $t ${side}x]}]
        set cy [expr {$y + [dict get $t ${side}y]}]
        via1 $cx $cy
        tap pmos $net $cx $cy
    }
    set gy [expr {$y + [dict get $t gy]}]
    via1 $x $gy
    tap pmos $gate $x $gy
    incr k
}

# one well under the row, guard rings strapped to VDD
rect nwell $well_left $well_bottom $well_right $well_top
wire metal1 0.23 $well_left $pmos_ring_y $spine(VDD) $pmos_ring_y
via1 $spine(VDD) $pmos_ring_y
lappend spine_y(VDD) $pmos_ring_y

# ---------------------------------------------------------------------------
# NMOS pair: XMN1 at the centre of its eight copies, 3 by 3

set n [mosfet sky130_fd_pr__nfet_01v8 4 2]
set t [terminals $n]
lassign [place $n 0 0] - n_bottom - n_top
delete

set nmos_top [expr {$well_bottom - 4.2}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$nmos_top - $r * $row_pitch - $n_top}]
    set channel nmos$r
    set k 0
    foreach net $channel_nets(nmos) {
        dict set track $channel $net [expr {$y + $n_top + 0.7 + $track_pitch * $k}]
        incr k
    }
    for {set c 0} {$c < 3} {incr c} {
        set x [expr {$x0 + $device_pitch * $c}]
        place $n $x $y
        if {$r == 1 && $c == 1} {
            set source VSS
            set drain vbn
        } else {
            set source src
            set drain VBP
        }
        foreach side {s d} net [list $source $drain] {
            set cx [expr {$x + [dict get $t ${side}x]}]
            set cy [expr {$y + [dict get $t ${side}y]}]
            via1 $cx $cy
            tap $channel $net $cx $cy
        }
        set gy [expr {$y + [dict get $t gy]}]
        via1 $x $gy
        tap $channel vbn $x $gy
    }

    # guard rings strapped to VSS along the row
    set ring_row_y [expr {$y + [dict get $t metal_bottom] + 0.115}]
    wire metal1 0.23 $spine(VSS) $ring_row_y [expr {$x0 + 2 * $device_pitch}] $ring_row_y
    via1 $spine(VSS) $ring_row_y
    lappend spine_y(VSS) $ring_row_y
    set nmos_bottom [expr {$y + $n_bottom}]
}

# tracks to the spines
foreach net $channel_nets(pmos) {
    track pmos $net
}
foreach channel {nmos0 nmos1 nmos2} {
    foreach net {src VBP vbn} {
        track $channel $net
    }
}
track nmos1 VSS

# ---------------------------------------------------------------------------
# capacitors below the devices: XCS (started to VSS) and the VBP decoupling XC1 (VBP to VDD)

# Top plate out to the left in metal4, bottom plate out in metal3. Other metal3 must keep
# 1.34 um from the plate, so the top plate's via3 stands well clear of it.
proc capacitor {size left top top_net bottom_net bottom_side} {
    set cap [device sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set cell [shapes $cap]
    lassign [extent [dict get $cell metal3]] plate_left plate_bottom plate_right plate_top
    lassign [extent [dict get $cell mimcapcontact]] contact_left - - -
    set x [expr {$left - $plate_left}]
    set y [expr {$top - $plate_top}]
    place $cap $x $y

    set via_x [expr {$x + $plate_left - 1.8}]
    set exit_y [expr {$y + 2.0}]
    wire metal4 0.6 $via_x $exit_y [expr {$x + $contact_left + 0.5}] $exit_y
    via3 $via_x $exit_y
    wire metal3 0.4 $::spine($top_net) $exit_y $via_x $exit_y
    via2 $::spine($top_net) $exit_y
    lappend ::spine_y($top_net) $exit_y

    set stub_y [expr {$y - 2.0}]
    if {$bottom_side eq "left"} {
        wire metal3 0.4 $::spine($bottom_net) $stub_y [expr {$x + $plate_left + 0.2}] $stub_y
    } else {
        wire metal3 0.4 [expr {$x + $plate_right - 0.2}] $stub_y $::spine($bottom_net) $stub_y
    }
    via2 $::spine($bottom_net) $stub_y
    lappend ::spine_y($bottom_net) $stub_y
    return [expr {$y + $plate_bottom}]
}

set cap_left 9.8
set xcs_bottom [capacitor 10 $cap_left [expr {$nmos_bottom - 2.0}] started VSS left]
capacitor 22 $cap_left [expr {$xcs_bottom - 2.0}] VBP VDD right

# ---------------------------------------------------------------------------
# resistor ends to the spines

# src from the first segment's head over the ring to its spine
lassign [lindex $top_heads 0] x y
set jumper_y [expr {$resistor_top + 0.7}]
via1 $x $y
wire metal2 0.26 $x $y $x $jumper_y
wire metal2 0.26 $x $jumper_y $spine(src) $jumper_y
lappend spine_y(src) $jumper_y

# the ring (and the last segment's head) to VSS
wire metal1 0.23 [expr {$ring_right - 0.3}] $ring_y $spine(VSS) $ring_y
via1 $spine(VSS) $ring_y
lappend spine_y(VSS) $ring_y

# ---------------------------------------------------------------------------
# spines, ports and net names

foreach net {src VSS VBP started vbn VDD} {
    set ys $spine_y($net)
    wire metal2 0.3 $spine($net) [tcl::mathfunc::min {*}$ys] $spine($net) [tcl::mathfunc::max {*}$ys]
}

set port 1
foreach net {VBP VDD VSS} {
    set x $spine($net)
    set y [tcl::mathfunc::max {*}$spine_y($net)]
    pin $net metal2 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] $y $port
    incr port
}
foreach net {src started vbn} {
    name_net $net metal2 $spine($net) [expr {[tcl::mathfunc::max {*}$spine_y($net)] - 0.2}]
}

# ---------------------------------------------------------------------------

select top cell
gds write $build/sar_bias.gds
quit -noprompt
