# vdc_core layout from the kit's device generators; run from build/layout by `make layout`

set top vdc_core
set nmos sky130_fd_pr__nfet_g5v0d10v5
set pmos sky130_fd_pr__pfet_g5v0d10v5
set xhigh sky130_fd_pr__res_xhigh_po_0p69
set highpo sky130_fd_pr__res_high_po_0p35
set mim sky130_fd_pr__cap_mim_m3_1

# track grid of the routing channels (um)
set pitch 0.8
set margin 1.0
set spine_pitch 0.8
set startup_room 40.0

load $top
select top cell
units microns
snap internal

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.19
    square m4 $x $y 0.19
    square via3 $x $y 0.16
}

# Place a generated device with its bounding box at left x and top y; returns its box.
proc place {name device left top args} {
    select top cell
    box position 0um 0um
    magic::gencell sky130::$device $name {*}$args
    units microns
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [grid [expr {$left - $x1}]]
    set dy [grid [expr {$top - $y2}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    units microns
    select cell $name
    set bbox [box values]
    select top cell
    return $bbox
}

# Each terminal gets a via up to metal2 and a stub to its net's track in the channel
# above the row (resistor bottoms: below). A stub is recorded here and drawn once the
# channel's tracks are known.
set stubs {}

proc stub {channel net x y side} {
    global stubs
    lappend stubs [list $channel $net $x $y $side]
}

# nets that a row uses in its channels, in track order
proc channel_nets {devices index} {
    set nets {}
    foreach device $devices {
        set terminal [lindex [lindex $device end] $index]
        if {$terminal ne "" && [lsearch $nets $terminal] < 0} {lappend nets $terminal}
    }
    return $nets
}

set cursor 0.0
set left 0.0
set bars {}
set tracks [dict create]

# A row of MOS devices, top-aligned so that their guard rings line up under one metal1 bar.
# Each device: name kind w l {drain gate source}
proc mos_row {row devices} {
    global cursor left pitch margin nmos pmos bars tracks
    set nets {}
    foreach device $devices {
        foreach net [lindex $device end] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    set index 0
    foreach net $nets {
        dict set tracks $row.above $net [grid [expr {$cursor - $margin - $index * $pitch}]]
        incr index
    }
    set row_top [grid [expr {$cursor - 2 * $margin - ($index - 1) * $pitch}]]
    set x $left
    set bottom $row_top
    foreach device $devices {
        lassign $device name kind w l terminals
        lassign $terminals drain gate source
        if {$kind eq "p"} {
            set cell $pmos
            set gate_offset 0.32
            set ring_offset 0.475
        } else {
            set cell $nmos
            set gate_offset 0.275
            set ring_offset 0.325
        }
        lassign [place $name $cell $x $row_top w $w l $l nf 1 guard 1 viagt 100] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set side [expr {$l / 2.0 + 0.145}]
        set contact_y [expr {$cy + max(0.0, $w / 2.0 - 0.35)}]
        stub $row.above $drain [expr {$cx - $side}] $contact_y left
        stub $row.above $source [expr {$cx + $side}] $contact_y right
        stub $row.above $gate $cx [expr {$cy + $w / 2.0 + $gate_offset + 0.1}] centre
        set x $x2
        set bottom [expr {min($bottom, $y1)}]
        set ring_y [expr {$row_top - $ring_offset}]
    }
    if {$kind eq "p"} {set supply VDDH} else {set supply VSS}
    lappend bars [list $supply $ring_y $x]
    set cursor $bottom
}

# A row of resistors of one length, tops in the channel above and bottoms in the one below.
# Each resistor: name device length {top bottom}
proc res_row {row devices} {
    global cursor left pitch margin bars tracks
    set above [channel_nets $devices 0]
    set below [channel_nets $devices 1]
    set index 0
    foreach net $above {
        dict set tracks $row.above $net [grid [expr {$cursor - $margin - $index * $pitch}]]
        incr index
    }
    set row_top [grid [expr {$cursor - 2 * $margin - ($index - 1) * $pitch}]]
    set x $left
    foreach device $devices {
        lassign $device name cell length terminals
        lassign $terminals upper lower
        lassign [place $name $cell $x $row_top l $length guard 1 viagt 100] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set end [expr {$length / 2.0 + 0.9975}]
        stub $row.above $upper $cx [expr {$cy + $end}] centre
        stub $row.below $lower $cx [expr {$cy - $end}] centre
        set x $x2
        set bottom $y1
    }
    lappend bars [list VSS [expr {$row_top - 0.265}] $x]
    set index 0
    foreach net $below {
        dict set tracks $row.below $net [grid [expr {$bottom - $margin - $index * $pitch}]]
        incr index
    }
    set cursor [grid [expr {$bottom - $margin - ($index - 1) * $pitch}]]
}

# PMOS mirror units, interdigitated about M15 with a dummy at each end
mos_row mirror {
    {dp1 p 8 4 {VDDH VDDH VDDH}}
    {xm14a p 8 4 {p14 pgate VDDH}}
    {xm7a p 8 4 {p7 pgate VDDH}}
    {xm5 p 8 4 {p5 pgate VDDH}}
    {xm15 p 8 4 {p15 pgate VDDH}}
    {xm6 p 8 4 {p6 pgate VDDH}}
    {xm7b p 8 4 {p7 pgate VDDH}}
    {xm14b p 8 4 {p14 pgate VDDH}}
    {dp2 p 8 4 {VDDH VDDH VDDH}}
}

# PMOS cascodes in the same order
mos_row cascode {
    {dp3 p 8 1 {VDDH VDDH VDDH}}
    {xm16a p 8 1 {IBEA pcasc p14}}
    {xm11a p 8 1 {VREF pcasc p7}}
    {xm9 p 8 1 {ncasc pcasc p5}}
    {xm17 p 8 1 {IBTB pcasc p15}}
    {xm10 p 8 1 {pgate pcasc p6}}
    {xm11b p 8 1 {VREF pcasc p7}}
    {xm16b p 8 1 {IBEA pcasc p14}}
    {dp4 p 8 1 {VDDH VDDH VDDH}}
}

# room for the start-up group under the PMOS rows, next to pgate; the group itself is drawn last
set startup_top $cursor
set cursor [grid [expr {$cursor - $startup_room}]]

# NMOS cascodes, each 16/1 as two 8/1 halves
mos_row ncascode {
    {dn1 n 8 1 {VSS VSS VSS}}
    {xm3a n 8 1 {ngate ncasc n1}}
    {xm4a n 8 1 {n4 ncasc n2}}
    {xm12a n 8 1 {pcasc pcasc n4}}
    {xm12b n 8 1 {pcasc pcasc n4}}
    {xm4b n 8 1 {n4 ncasc n2}}
    {xm3b n 8 1 {ngate ncasc n1}}
    {dn2 n 8 1 {VSS VSS VSS}}
}

# cascode bias resistors Rc and Rn, three 82 um strips each, dummies at the ends
res_row rbias [list \
    [list dr3 $highpo 82 {VSS VSS}] \
    [list xrc1 $highpo 82 {pgate rc1}] \
    [list xrc2 $highpo 82 {rc2 rc1}] \
    [list xrc3 $highpo 82 {rc2 pcasc}] \
    [list xrn1 $highpo 82 {ncasc rn1}] \
    [list xrn2 $highpo 82 {rn2 rn1}] \
    [list xrn3 $highpo 82 {rn2 ngate}] \
    [list dr4 $highpo 82 {VSS VSS}]]

# K pair: M1 at the centre of the 3 x 3 array, dummies all round
mos_row centroid0 {
    {dk1 n 8 2 {VSS VSS VSS}}
    {dk2 n 8 2 {VSS VSS VSS}}
    {dk3 n 8 2 {VSS VSS VSS}}
    {dk4 n 8 2 {VSS VSS VSS}}
    {dk5 n 8 2 {VSS VSS VSS}}
}

mos_row centroid1 {
    {dk6 n 8 2 {VSS VSS VSS}}
    {xm2a n 8 2 {n2 ngate ksource}}
    {xm2b n 8 2 {n2 ngate ksource}}
    {xm2c n 8 2 {n2 ngate ksource}}
    {dk7 n 8 2 {VSS VSS VSS}}
}

mos_row centroid2 {
    {dk8 n 8 2 {VSS VSS VSS}}
    {xm2d n 8 2 {n2 ngate ksource}}
    {xm1 n 8 2 {n1 ngate VSS}}
    {xm2e n 8 2 {n2 ngate ksource}}
    {dk9 n 8 2 {VSS VSS VSS}}
}

mos_row centroid3 {
    {dk10 n 8 2 {VSS VSS VSS}}
    {xm2f n 8 2 {n2 ngate ksource}}
    {xm2g n 8 2 {n2 ngate ksource}}
    {xm2h n 8 2 {n2 ngate ksource}}
    {dk11 n 8 2 {VSS VSS VSS}}
}

mos_row centroid4 {
    {dk12 n 8 2 {VSS VSS VSS}}
    {dk13 n 8 2 {VSS VSS VSS}}
    {dk14 n 8 2 {VSS VSS VSS}}
    {dk15 n 8 2 {VSS VSS VSS}}
    {dk16 n 8 2 {VSS VSS VSS}}
}

# VREF stack: M8 in one 40 um finger with M13 beside it, and the ksource clamp M18.
# Five 8/2 units fall in another bin of the kit's model and put VREF 2 mV low at the fast
# corner, so M8 stays one device as in the schematic.
mos_row vref {
    {xm8 n 40 2 {n8 n8 VSS}}
    {xm13 n 1.15 5.7 {VREF VREF n8}}
    {xm18 n 0.42 4 {ksource ksource VSS}}
}

# R in one segment between two dummy strips
res_row rref [list \
    [list dr1 $xhigh 25.5 {VSS VSS}] \
    [list xr1 $xhigh 25.5 {ksource VSS}] \
    [list dr2 $xhigh 25.5 {VSS VSS}]]

# VREF hold capacitor, top plate on VREF. Its tracks keep 2 um from the plates, because
# unrelated metal3 must stay 1.34 um from the MIM layer; the bottom plate is reached through
# the generator's metal4 strip on its right side.
set cap_gap 2.0
dict set tracks hold.above VREF [grid [expr {$cursor - $margin}]]
set cap_top [grid [expr {$cursor - $margin - $cap_gap}]]
lassign [place xcref $mim $left $cap_top w 16 l 16] x1 y1 x2 y2
set cap_x [expr {($x1 + $x2) / 2.0}]
set cap_y [expr {($y1 + $y2) / 2.0}]
set vref_track [dict get $tracks hold.above VREF]
rect m4 [expr {$cap_x - 4.3}] [expr {$cap_y + 7.0}] [expr {$cap_x - 3.7}] $vref_track
via3 [expr {$cap_x - 4.0}] $vref_track
lappend stubs [list hold.above VREF [expr {$cap_x - 4.0}] 0 none]
dict set tracks hold.below VSS [grid [expr {$y1 - $cap_gap}]]
set vss_track [dict get $tracks hold.below VSS]
rect m4 [expr {$cap_x + 8.43}] $vss_track [expr {$cap_x + 8.91}] [expr {$cap_y - 8.0}]
via3 [expr {$cap_x + 8.67}] $vss_track
lappend stubs [list hold.below VSS [expr {$cap_x + 8.67}] 0 none]
set cursor [grid [expr {$vss_track - $margin}]]

# start-up and power-down, drawn last as their own group
set cursor $startup_top

# The chain runs right to left in the first row and left to right in the second, so su1
# meets at the left edge and every other chain node joins neighbours.
mos_row startup_p1 {
    {xms1a p 0.42 20 {su1 VREF su0}}
    {xms0 p 0.42 20 {su0 su0 sw}}
    {xms2 p 0.42 1 {sw ENHB VDDH}}
}

mos_row startup_p2 {
    {xms1b p 0.42 20 {su1 VREF su2}}
    {xms1c p 0.42 20 {su2 VREF su3}}
    {xms1d p 0.42 20 {su3 VREF kick}}
    {xmd1 p 1 0.5 {pgate ENH VDDH}}
}

mos_row startup_n {
    {xms6 n 0.42 1 {VSS ENHB kick}}
    {xms3 n 8 2 {kick ngate VSS}}
    {xms4 n 0.42 10 {pgate kick inject}}
    {xms5 n 0.42 1 {inject ENH VSS}}
    {xmd2 n 1 0.5 {ngate ENHB VSS}}
    {xmd3 n 1 0.5 {VREF ENHB VSS}}
}

if {$cursor < $startup_top - $startup_room} {
    error "the start-up group needs [expr {$startup_top - $cursor}] um, more than its room"
}
puts [format "start-up group: %.2f of %.2f um" [expr {$startup_top - $cursor}] $startup_room]

# stubs and vias up to the channel tracks
foreach item $stubs {
    lassign $item channel net x y side
    set track [dict get $tracks $channel $net]
    if {$side eq "none"} continue
    via1 $x $y
    switch $side {
        left {set x1 [expr {$x - 0.16}]; set x2 [expr {$x + 0.04}]}
        right {set x1 [expr {$x - 0.04}]; set x2 [expr {$x + 0.16}]}
        default {set x1 [expr {$x - 0.1}]; set x2 [expr {$x + 0.1}]}
    }
    if {$track > $y} {
        rect m2 $x1 $y $x2 $track
    } else {
        rect m2 $x1 $track $x2 $y
    }
    via2 [expr {($x1 + $x2) / 2.0}] $track
}

# One metal2 spine a net on the left, the ports outermost. A net that stays in one channel
# (the start-up chain, n4, n8, the resistor taps) keeps a short track between its own stubs
# instead, which keeps the slow start-up nodes light.
set ports {VDDH VSS ENH ENHB VREF IBEA IBTB}
set channel_count [dict create]
dict for {channel nets} $tracks {
    dict for {net y} $nets {dict incr channel_count $net}
}
set inner {}
dict for {net count} $channel_count {
    if {$count > 1 && [lsearch $ports $net] < 0} {lappend inner [list $net $count]}
}
set spines {}
foreach item [lsort -integer -index 1 $inner] {lappend spines [lindex $item 0]}
lappend spines {*}$ports
set spine_x [dict create]
set index 0
foreach net $spines {
    dict set spine_x $net [grid [expr {$left - 2.0 - $index * $spine_pitch}]]
    incr index
}

# tracks from their spine, or their first stub, to their last stub
set reach [dict create]
set start [dict create]
foreach item $stubs {
    lassign $item channel net x y side
    set key "$channel $net"
    if {![dict exists $reach $key] || [dict get $reach $key] < $x} {dict set reach $key $x}
    if {![dict exists $start $key] || [dict get $start $key] > $x} {dict set start $key $x}
}
set spans [dict create]
set local_labels {}
dict for {channel nets} $tracks {
    dict for {net y} $nets {
        set x1 [dict get $reach "$channel $net"]
        if {[dict exists $spine_x $net]} {
            set x0 [dict get $spine_x $net]
            via2 $x0 $y
            dict lappend spans $net $y
        } else {
            set x0 [dict get $start "$channel $net"]
            lappend local_labels [list $net $x0 $y]
        }
        rect m3 [expr {$x0 - 0.19}] [expr {$y - 0.19}] [expr {$x1 + 0.19}] [expr {$y + 0.19}]
    }
}

# guard-ring bars to their supply spine
foreach bar $bars {
    lassign $bar net y x_end
    set x0 [dict get $spine_x $net]
    rect m1 [expr {$x0 - 0.16}] [expr {$y - 0.115}] $x_end [expr {$y + 0.115}]
    via1 $x0 $y
    dict lappend spans $net $y
}

# spines, ports reaching up past the first channel
set layout_top [expr {[grid [dict get $tracks mirror.above VDDH]] + 2.0}]
foreach net $spines {
    set ys [dict get $spans $net]
    if {[lsearch $ports $net] >= 0} {lappend ys $layout_top}
    set x [dict get $spine_x $net]
    rect m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.19}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.19}]
}

# port labels on metal2 patches at the top edge
set number 1
foreach net $ports {
    set x [dict get $spine_x $net]
    rect m2 [expr {$x - 0.15}] [expr {$layout_top - 0.6}] [expr {$x + 0.15}] $layout_top
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$layout_top - 0.6}]]um [grid [expr {$x + 0.15}]]um [grid $layout_top]um
    label $net c m2
    port make $number
    incr number
}

# inner nets named on their spines or tracks, so that the extraction keeps the names benches probe
foreach net $spines {
    if {[lsearch $ports $net] >= 0} continue
    set x [dict get $spine_x $net]
    set y [expr {[tcl::mathfunc::max {*}[dict get $spans $net]]}]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m2
}
foreach item $local_labels {
    lassign $item net x y
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m3
}

select top cell
save $top
writeall force {*}[cellname list children $top]
gds write $top
quit -noprompt
