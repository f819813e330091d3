# SIZES (um)
set input_w 4          ;# one of four fingers of a W 16 input device
set input_l 2
set tail_w 3
set tail_l 15
set fold_w 5
set fold_l 7
set pcas_w 6
set pcas_l 0.5
set ncas_w 2
set ncas_l 1
set sink_w 3.2
set sink_l 4.5
set pair_w 4           ;# one of two fingers of a W 8 CMFB pair device
set pair_l 2
set load_w 12
set load_l 2
set diode_w 3.14
set diode_l 4.5

# CAPACITORS
set cap_size 8
set c1_units 16        ;# a side
set c2_units 14        ;# a side
set cap_columns 6      ;# active columns, inside the dummy ring, in facing pairs

# GRID
set track_pitch 0.8
set spine_pitch 1.0
set cap_pitch_x 10.5
set cap_pitch_channel 17.5
set cap_pitch_y 9.0
set cap_track_pitch 1.6

drc off
undo disable
load rq_bq2

# DRAWING HELPERS
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $width / 2.0}] [expr {$y - $width / 2.0}] \
        [expr {$x2 + $width / 2.0}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y1 - $width / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y2 + $width / 2.0}]
}

# One cut with its landing pads: via1 (m1 to m2), via2 (m2 to m3), via3 (m3 to m4)
proc via {type x y} {
    switch $type {
        via1 { set layers {m1 m2}; set cut 0.26; set pad 0.32 }
        via2 { set layers {m2 m3}; set cut 0.28; set pad 0.5 }
        via3 { set layers {m3 m4}; set cut 0.32; set pad 0.5 }
    }
    foreach layer $layers {
        rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    rect $type [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
}

# Tap ring from the kit's guard ring procedure, box on the contact centre lines, with m1 on top
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        if {$ay == $by} {
            hwire m1 $ay $ax $bx 0.23
            rect mcon [expr {$ax + 0.4}] [expr {$ay - 0.085}] [expr {$bx - 0.4}] [expr {$ay + 0.085}]
        } else {
            vwire m1 $ax $ay $by 0.23
            rect mcon [expr {$ax - 0.085}] [expr {$ay + 0.4}] [expr {$ax + 0.085}] [expr {$by - 0.4}]
        }
    }
}

# ROWS
# A row is a list of units {device w l source gate drain}. Sources and drains drop onto
# m3 tracks in the channel above the row, gates onto tracks in the channel below.
# Track ends are kept per net and drawn once every row is placed.
set tracks {}
set unit_count 0

proc track_y {channel net} {
    upvar $channel list
    set index [lsearch -exact [dict get $list nets] $net]
    return [expr {[dict get $list base] + [dict get $list step] * $index}]
}

proc add_track {net y x} {
    global tracks
    set key "$net $y"
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] x1 x2
        dict set tracks $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc row {y0 kind xc units} {
    global track_pitch unit_count
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set gap 1.2

    # channel nets, supply nearest the ring
    set top [list $supply]
    set bottom {}
    set width [expr {-$gap}]
    set wmax 0
    foreach unit $units {
        lassign $unit device w l source gate drain
        foreach net [list $source $drain] { if {$net ni $top} { lappend top $net } }
        if {$gate ni $bottom} { lappend bottom $gate }
        set width [expr {$width + $l + 0.58 + $gap}]
        set wmax [expr {max($wmax, $w)}]
    }

    set ring_x1 [expr {$xc - $width / 2 - 1.0}]
    set ring_x2 [expr {$xc + $width / 2 + 1.0}]
    set ring_y1 [expr {$y0 - 1.3}]
    set ring_y2 [expr {$y0 + $wmax + 1.0}]
    set upper [dict create nets $top base [expr {$ring_y2 + 1.0}] step $track_pitch]
    set lower [dict create nets $bottom base [expr {$ring_y1 - 1.0}] step [expr {-$track_pitch}]]

    # devices and their stubs
    # Offsets are the kit generator's with the gate contact below: diffusion 0.29 past
    # the gate, source and drain m1 0.145 past it, and the cell box edge at the poly end
    # (nfet) or the well edge (pfet).
    set x [expr {$xc - $width / 2}]
    foreach unit $units {
        lassign $unit device w l source gate drain
        set ox [expr {$x + $l / 2.0 + 0.29}]
        if {$kind eq "n"} {
            set oy [expr {$y0 + $w / 2.0 - 0.155}]
            set llx [expr {$ox - $l / 2.0 - 0.29}]
            set lly [expr {$oy - $w / 2.0 - 0.285}]
            set gy [expr {$y0 - 0.275}]
        } else {
            set oy [expr {$y0 + $w / 2.0 - 0.18}]
            set llx [expr {$ox - $l / 2.0 - 0.47}]
            set lly [expr {$oy - $w / 2.0 - 0.32}]
            set gy [expr {$y0 - 0.32}]
        }
        box values [um $llx] [um $lly] [um $llx] [um $lly]
        magic::gencell sky130::sky130_fd_pr__${device}_01v8 M[incr unit_count] \
            w $w l $l nf 1 guard 0 topc 0 botc 1

        set sy [expr {$y0 + $w - 0.2}]
        foreach net [list $source $drain] sx [list [expr {$ox - $l / 2.0 - 0.145}] [expr {$ox + $l / 2.0 + 0.145}]] {
            set ty [track_y upper $net]
            via via1 $sx $sy
            vwire m2 $sx $sy $ty 0.3
            via via2 $sx $ty
            add_track $net $ty $sx
        }
        set ty [track_y lower $gate]
        via via1 $ox $gy
        vwire m2 $ox $gy $ty 0.3
        via via2 $ox $ty
        add_track $gate $ty $ox
        set x [expr {$x + $l + 0.58 + $gap}]
    }

    # guard ring, tied at both top corners
    ring $kind $ring_x1 $ring_y1 $ring_x2 $ring_y2
    set ty [track_y upper $supply]
    foreach sx [list $ring_x1 $ring_x2] {
        via via1 $sx $ring_y2
        vwire m2 $sx $ring_y2 $ty 0.3
        via via2 $sx $ty
        add_track $supply $ty $sx
    }

    # height used, from the lowest track to the highest
    set low [expr {[dict get $lower base] - $track_pitch * ([llength $bottom] - 1)}]
    set high [expr {[dict get $upper base] + $track_pitch * ([llength $top] - 1)}]
    return [list $low $high]
}

# Stack rows upward from y, each clear of the one below
proc stack {yvar xc kind units} {
    upvar $yvar y
    global track_pitch
    set bottom_tracks {}
    foreach unit $units {
        set gate [lindex $unit 4]
        if {$gate ni $bottom_tracks} { lappend bottom_tracks $gate }
    }
    set y0 [expr {$y + 1.3 + 1.0 + $track_pitch * ([llength $bottom_tracks] - 1) + 0.8}]
    lassign [row $y0 $kind $xc $units] low high
    set y [expr {$high + 0.8}]
}

# TRANSCONDUCTOR
# Output devices sit at the spine end of their rows, to keep the output tracks short.
# Input fingers 1 2 4 3 3 4 2 1 1 2 4 3 3 4 2 1 (XM1 to XM4) put both pairs on one centroid.
# Folding sources A B B - A A B (XM13 to XM15, XM16 to XM18) about a centre dummy do the same.
proc ota {yvar xc net} {
    upvar $yvar y
    global input_w input_l tail_w tail_l fold_w fold_l pcas_w pcas_l ncas_w ncas_l sink_w sink_l
    foreach name {inap inan inbp inbn outp outn cmc foldp foldn taila tailb sinkp sinkn} {
        set $name [dict get $net $name]
    }

    stack y $xc n [list \
        [list nfet $sink_w $sink_l VSS $cmc $sinkp] \
        [list nfet $sink_w $sink_l VSS $cmc $sinkn] \
        [list nfet $ncas_w $ncas_l $sinkp VBNC $outp] \
        [list nfet $ncas_w $ncas_l $sinkn VBNC $outn]]

    set a [list nfet $tail_w $tail_l VSS VBN $taila]
    set b [list nfet $tail_w $tail_l VSS VBN $tailb]
    stack y $xc n [list $b $a $b $a]
    stack y $xc n [list $a $b $a $b]

    set finger(1) [list nfet $input_w $input_l $taila $inap $foldn]
    set finger(2) [list nfet $input_w $input_l $taila $inan $foldp]
    set finger(3) [list nfet $input_w $input_l $tailb $inbp $foldn]
    set finger(4) [list nfet $input_w $input_l $tailb $inbn $foldp]
    set dummy [list nfet $input_w $input_l VSS VSS VSS]
    set units [list $dummy]
    foreach index {1 2 4 3 3 4 2 1 1 2 4 3 3 4 2 1} { lappend units $finger($index) }
    lappend units $dummy
    stack y $xc n $units

    set a [list pfet $fold_w $fold_l VDD VBP $foldp]
    set b [list pfet $fold_w $fold_l VDD VBP $foldn]
    set dummy [list pfet $fold_w $fold_l VDD VDD VDD]
    set casp [list pfet $pcas_w $pcas_l $foldp VBPC $outp]
    set casn [list pfet $pcas_w $pcas_l $foldn VBPC $outn]
    stack y $xc p [list $dummy $a $b $b $dummy $a $a $b $dummy $casp $casn]
}

# COMMON-MODE FEEDBACK
proc cmfb {yvar xc net} {
    upvar $yvar y
    global tail_w tail_l pair_w pair_l load_w load_l diode_w diode_l
    foreach name {outp outn refp refn cmc sense refer tail1 tail2} {
        set $name [dict get $net $name]
    }

    stack y $xc n [list \
        [list nfet $tail_w $tail_l VSS VBN $tail1] \
        [list nfet $diode_w $diode_l VSS $cmc $cmc] \
        [list nfet $tail_w $tail_l VSS VBN $tail2]]

    set finger(1) [list nfet $pair_w $pair_l $tail1 $outp $sense]
    set finger(2) [list nfet $pair_w $pair_l $tail1 $refp $refer]
    set finger(3) [list nfet $pair_w $pair_l $tail2 $outn $sense]
    set finger(4) [list nfet $pair_w $pair_l $tail2 $refn $refer]
    set dummy [list nfet $pair_w $pair_l VSS VSS VSS]
    set units [list $dummy]
    foreach index {1 2 3 4 4 3 2 1} { lappend units $finger($index) }
    lappend units $dummy
    stack y $xc n $units

    set dummy [list pfet $load_w $load_l VDD VDD VDD]
    stack y $xc p [list $dummy \
        [list pfet $load_w $load_l VDD $sense $cmc] \
        [list pfet $load_w $load_l VDD $sense $sense] \
        [list pfet $load_w $load_l VDD $refer $refer] \
        [list pfet $load_w $load_l VDD $sense $cmc] \
        $dummy]
}

# TRANSISTOR COLUMN
set xc 45              ;# centre line of the rows
set y 0
cmfb y $xc {outp OUTP outn OUTN refp INP refn INN cmc CMC2 sense cm2.sense refer cm2.refer tail1 cm2.tail1 tail2 cm2.tail2}
cmfb y $xc {outp MIDP outn MIDN refp INP refn INN cmc CMC1 sense cm1.sense refer cm1.refer tail1 cm1.tail1 tail2 cm1.tail2}
ota y $xc {inap MIDP inan OUTP inbp OUTN inbn MIDN outp OUTP outn OUTN cmc CMC2
    foldp gm2.foldp foldn gm2.foldn taila gm2.taila tailb gm2.tailb sinkp gm2.sinkp sinkn gm2.sinkn}
ota y $xc {inap INP inan OUTP inbp OUTN inbn INN outp MIDP outn MIDN cmc CMC1
    foldp gm1.foldp foldn gm1.foldn taila gm1.taila tailb gm1.tailb sinkp gm1.sinkp sinkn gm1.sinkn}

# SPINES
# Every net that leaves its channel, or is named at the top, gets a vertical m2 line right
# of the rows. VSS is the rightmost, so the capacitor plate bar reaches it without crossing.
set ports {INP INN OUTP OUTN VBN VBNC VBP VBPC VDD VSS}
set names {MIDP MIDN CMC1 CMC2}
set channels {}
set right 0
dict for {key span} $tracks {
    lassign $key net
    dict lappend channels $net [lindex $key 1]
    set right [expr {max($right, [lindex $span 1])}]
}
# Quiet nets sit between the four capacitor nets, which also get wider spacing.
set order {VBN MIDP VBNC MIDN VBP OUTP VBPC OUTN VDD INP CMC1 INN CMC2}
set spine_nets {}
dict for {net ys} $channels {
    if {([llength $ys] > 1 || $net in $ports || $net in $names) && $net ni $order && $net ne "VSS"} {
        lappend spine_nets $net
    }
}
lappend spine_nets {*}$order VSS
set spine_x [dict create]
set x [expr {$right + 2.0}]
foreach net $spine_nets {
    set wide [expr {$net in {MIDP MIDN OUTP OUTN} ? $spine_pitch : 0}]
    set x [expr {$x + $wide}]
    dict set spine_x $net $x
    set x [expr {$x + $spine_pitch + $wide}]
}
set spine_right $x

dict for {key span} $tracks {
    lassign $key net y
    lassign $span x1 x2
    if {[dict exists $spine_x $net]} {
        set x2 [dict get $spine_x $net]
        via via2 $x2 $y
    }
    hwire m3 $y $x1 $x2 0.4
}

# CAPACITOR ARRAY
# Units are paired by point symmetry about the array centre, and each pair is one
# capacitor's P and N units, so C1 and C2 each share the array centroid and Q sets
# by unit count. Pair types are spread evenly, and each pair is turned so that the
# P units' centroid stays nearest the centre, which matches P to N as well.
set rows [expr {int(ceil(2.0 * ($c1_units + $c2_units) / $cap_columns))}]
set cells [expr {$rows * $cap_columns}]
set pairs [expr {$cells / 2}]
set plan [lrepeat $cells DUMMY]
array set want [list C1 $c1_units C2 $c2_units]
array set sides {C1 {MIDP MIDN} C2 {OUTP OUTN}}
array set placed {C1 0 C2 0}
array set sum_x {C1 0 C2 0}
array set sum_y {C1 0 C2 0}
for {set pair 0} {$pair < $pairs} {incr pair} {
    set best ""
    set lag 0
    foreach type {C1 C2} {
        set behind [expr {double($want($type)) * ($pair + 1) / $pairs - $placed($type)}]
        if {$placed($type) < $want($type) && $behind > $lag} {
            set best $type
            set lag $behind
        }
    }
    if {$best eq ""} { continue }
    set dx [expr {$pair % $cap_columns - ($cap_columns - 1) / 2.0}]
    set dy [expr {$pair / $cap_columns - ($rows - 1) / 2.0}]
    lassign $sides($best) first second
    if {hypot($sum_x($best) + $dx, $sum_y($best) + $dy) > hypot($sum_x($best) - $dx, $sum_y($best) - $dy)} {
        lassign [list $second $first] first second
        set dx [expr {-$dx}]
        set dy [expr {-$dy}]
    }
    set sum_x($best) [expr {$sum_x($best) + $dx}]
    set sum_y($best) [expr {$sum_y($best) + $dy}]
    lset plan $pair $first
    lset plan [expr {$cells - 1 - $pair}] $second
    incr placed($best)
}

# Active columns face each other in pairs across a channel of m3 tracks; the left
# column of a pair is flipped so that its top plates open onto the channel. Each
# channel alternates its track order, so no P track runs beside its own N track.
set cap_x0 [expr {$spine_right + 8.0}]
set cap_y0 6.0
set total_columns [expr {$cap_columns + 2}]
set total_rows [expr {$rows + 2}]
set half_plate 4.93     ;# the unit's bottom plate is 9.86 by 8.4
set bus_y [dict create MIDP -2.0 OUTP -4.0 MIDN -6.0 OUTN -8.0]
set bus_x [dict create]
set column_x {}
set x $cap_x0
for {set column 0} {$column < $total_columns} {incr column} {
    lappend column_x $x
    set x [expr {$x + ($column % 2 ? $cap_pitch_channel : $cap_pitch_x)}]
}
set top_y [expr {$cap_y0 + ($total_rows - 1) * $cap_pitch_y + 4.2}]
set channel_used [dict create]

proc track_slot {channel net} {
    set order [expr {$channel % 2 ? {MIDN OUTN MIDP OUTP} : {MIDP OUTP MIDN OUTN}}]
    return [expr {[lsearch -exact $order $net] - 1.5}]
}

for {set column 0} {$column < $total_columns} {incr column} {
    set ox [lindex $column_x $column]
    set flip [expr {$column % 2 && $column <= $cap_columns}]
    set side [expr {$flip ? 1 : -1}]
    set channel [expr {($column - 1) / 2}]
    set channel_x($channel) [expr {$ox + $side * $cap_pitch_channel / 2.0}]

    # bottom plates, one strip for each column and closed up where no channel runs
    set strip_right [expr {$ox + $half_plate}]
    if {!$flip && $column < $total_columns - 1} {
        set strip_right [expr {[lindex $column_x [expr {$column + 1}]] - $half_plate}]
    }
    rect m3 [expr {$ox - $half_plate}] [expr {$cap_y0 - 4.2}] $strip_right [expr {$top_y + 1.0}]

    for {set level 0} {$level < $total_rows} {incr level} {
        set oy [expr {$cap_y0 + $level * $cap_pitch_y}]
        set net DUMMY
        if {$column > 0 && $column <= $cap_columns && $level > 0 && $level <= $rows} {
            set net [lindex $plan [expr {($level - 1) * $cap_columns + $column - 1}]]
        }
        box values [um [expr {$ox - $half_plate}]] [um [expr {$oy - 4.2}]] [um [expr {$ox - $half_plate}]] [um [expr {$oy - 4.2}]]
        set unit C[incr unit_count]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $unit w $cap_size l $cap_size nx 1 ny 1
        if {$flip} {
            select cell $unit
            sideways
            select clear
        }

        if {$net eq "DUMMY"} {
            # top plate onto the bottom plate contact strip, so the dummy is shorted
            rect m4 [expr {$ox - $side * 3.0}] [expr {$oy - 0.5}] [expr {$ox - $side * 4.5}] [expr {$oy + 0.5}]
            continue
        }

        # top plate across into the channel and onto its net's track, left and right
        # columns at different heights so their stubs never meet
        set tx [expr {$channel_x($channel) + [track_slot $channel $net] * $cap_track_pitch}]
        set sy [expr {$oy + $side * 2.0}]
        hwire m4 $sy [expr {$ox + $side * 4.2}] $tx 1.0
        via via3 $tx $sy
        dict lappend channel_used "$channel $net" $sy
    }
}
dict for {key ys} $channel_used {
    lassign $key channel net
    set tx [expr {$channel_x($channel) + [track_slot $channel $net] * $cap_track_pitch}]
    set by [dict get $bus_y $net]
    vwire m3 $tx $by [tcl::mathfunc::max {*}$ys] 0.4
    via via3 $tx $by
    if {![dict exists $bus_x $net] || [dict get $bus_x $net] < $tx} { dict set bus_x $net $tx }
}

# buses under the array to the spines, and the plate bar to VSS
dict for {net by} $bus_y {
    set sx [dict get $spine_x $net]
    hwire m4 $by [expr {$sx + 0.6}] [dict get $bus_x $net] 0.6
    via via3 [expr {$sx + 0.6}] $by
    hwire m3 $by $sx [expr {$sx + 0.6}] 0.5
    via via2 $sx $by
    dict lappend channels $net $by
}
set bar_y [expr {$top_y + 0.5}]
set vss_x [dict get $spine_x VSS]
hwire m3 $bar_y $vss_x [lindex $column_x end] 1.0
via via2 $vss_x $bar_y
dict lappend channels VSS $bar_y

foreach net $spine_nets {
    set ys [dict get $channels $net]
    vwire m2 [dict get $spine_x $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}

# LABELS
# Ports in the order of the schematic, then the inner nets that decks probe
set index 0
foreach net [concat $ports $names] {
    set x [dict get $spine_x $net]
    set y [tcl::mathfunc::max {*}[dict get $channels $net]]
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal2
    if {$net in $ports} {
        port make [incr index]
    }
}

file mkdir build/layout
gds write build/layout/rq_bq2.gds
quit -noprompt
