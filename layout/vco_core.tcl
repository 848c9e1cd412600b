# VCO core layout

# Sizes from ip/vco_core.spice
set unit_side 5.2
set bias_length 110.0

# Draw in um on Magic's 5 nm grid
proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    units internal
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Cuts are painted last, because paint over a cut would break it
set pending_cuts {}
array set cut_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set cut_layers {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
array set cut_margin {mcon 0.06 via1 0.06 via2 0.06 via3 0.09 via4 0.22}

proc cut {kind x y {width 0} {height 0}} {
    global pending_cuts
    lappend pending_cuts [list $kind $x $y $width $height]
}

# Stack cuts from one layer up to another
proc stack {from to x y} {
    set kinds {mcon via1 via2 via3 via4}
    set levels {li m1 m2 m3 m4 m5}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        cut [lindex $kinds $i] $x $y
    }
}

proc flush_cuts {} {
    global pending_cuts cut_size cut_layers cut_margin
    foreach item $pending_cuts {
        lassign $item kind x y width height
        set w [expr {max($width, $cut_size($kind)) / 2.0}]
        set h [expr {max($height, $cut_size($kind)) / 2.0}]
        set m $cut_margin($kind)
        foreach layer $cut_layers($kind) {
            set grow [expr {$layer eq "li" ? 0.0 : $m}]
            rect $layer [expr {$x - $w - $grow}] [expr {$y - $h - $grow}] [expr {$x + $w + $grow}] [expr {$y + $h + $grow}]
        }
    }
    foreach item $pending_cuts {
        lassign $item kind x y width height
        set w [expr {max($width, $cut_size($kind)) / 2.0}]
        set h [expr {max($height, $cut_size($kind)) / 2.0}]
        rect $kind [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }
    set pending_cuts {}
}

# Make a kit device cell, centred on its origin
proc device {gencell args} {
    return [magic::gencell_makecell sky130::$gencell {*}$args]
}

proc place {cell x y {orient 0}} {
    if {$orient eq "0"} {
        return [getcell $cell child 0 0 parent [um $x] [um $y]]
    }
    return [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
}

proc start_cell {name} {
    cellname create $name
    load $name
    select top cell
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Draw a substrate tap strip with its li past the cut at both ends
proc tap_strip {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.08}] [expr {$x2 - 0.05}] [expr {$y2 - 0.08}]
    set ym [expr {($y1 + $y2) / 2.0}]
    rect psc [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}]
}

# Bank unit
# Two MIMs with their top plates outside, the switch between their bottom
# plates and a snaked bias resistor under each MIM. The unit is drawn for
# the left (outp) half and mirrored about its centre line.
set snake_stripes 9
set snake_width 6.99
# Magic measures the snake on its centre line, 0.39 um short per bend
set snake_length [expr {($bias_length + 0.39 * ($snake_stripes - 1)) / $snake_stripes}]
set mim_half [expr {$unit_side / 2.0 + 0.93}]
set mim_half_height [expr {$unit_side / 2.0 + 0.2}]
set column_width [expr {max($snake_width, 2 * $mim_half)}]
set centre_gap 3.4
set unit_width [expr {2 * (0.6 + $column_width) + $centre_gap}]
set unit_height 20.5
set track_pitch 0.6
set resistor_bottom 6.6
set switch_y 14.5

proc track_y {index} {
    global track_pitch
    return [expr {0.45 + $track_pitch * $index}]
}

# Bit and bias tracks, with vss shields
# A bias line held at vss beside a falling bit line is pulled below vss,
# and b4 held high beside the rising b3 is pushed above vdd, because the
# bits are driven through about 1 kOhm. Tracks 4 and 6 are shields at vss
# between b3 and b4 and between b4 and bias0.
set bank_tracks {b0 b1 b2 b3 vss b4 vss bias0 bias1 bias2 bias3 bias4}
proc bit_track {bit} {
    global bank_tracks
    return [lsearch $bank_tracks b$bit]
}
proc bias_track {bit} {
    global bank_tracks
    return [lsearch $bank_tracks bias$bit]
}

# Top plate centre of the outp MIM, from the unit's left edge
proc plate_x {} {
    global unit_width centre_gap mim_half
    return [expr {$unit_width / 2.0 - $centre_gap / 2.0 - $mim_half - 0.73}]
}

proc draw_bank_unit {name bit} {
    global unit_side snake_length snake_stripes snake_width mim_half mim_half_height
    global unit_width resistor_bottom switch_y centre_gap
    set mim [device sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]
    set switch [device sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 1 guard 0]
    set resistor [device sky130_fd_pr__res_high_po_0p35 w 0.35 l $snake_length nx $snake_stripes snake 1 guard 0]
    start_cell $name

    set xm [expr {$unit_width / 2.0}]
    set top [expr {$resistor_bottom + $snake_length}]
    set ym [expr {$top - $mim_half_height}]

    # Place the switch and run its gate to the bit's track
    place $switch $xm $switch_y
    set gate [expr {$switch_y - 4.39}]
    rect m1 [expr {$xm - 0.15}] [expr {[track_y [bit_track $bit]] - 0.19}] [expr {$xm + 0.15}] [expr {$gate + 0.1}]
    rect m1 [expr {$xm - 0.15}] [expr {$switch_y + 4.16}] [expr {$xm + 0.15}] [expr {$switch_y + 4.5}]
    cut via1 $xm [track_y [bit_track $bit]]

    foreach side {-1 1} {
        set edge [expr {$xm + $side * $centre_gap / 2.0}]
        set orient [expr {$side < 0 ? "0" : "h"}]
        place $mim [expr {$edge + $side * $mim_half}] $ym $orient
        place $resistor [expr {$edge + $side * $snake_width / 2.0}] [expr {$resistor_bottom + $snake_length / 2.0}] $orient

        # Join bottom plate, switch and resistor top
        set via_x [expr {$xm + $side * 1.0}]
        set strip [expr {$xm + $side * 0.22}]
        rect m3 [expr {min($edge, $xm + $side * 0.65)}] [expr {$ym - 0.3}] [expr {max($edge, $xm + $side * 0.65)}] [expr {$ym + 0.3}]
        stack m1 m3 $via_x $ym
        rect m1 [expr {min($edge + $side * 0.1, $strip + $side * 0.115)}] [expr {$ym - 0.19}] [expr {max($edge + $side * 0.1, $strip + $side * 0.115)}] [expr {$ym + 0.19}]
        set contact_x [expr {$edge + $side * 0.175}]
        cut mcon $contact_x [expr {$top - 1.4}]
        rect m1 [expr {$contact_x - 0.16}] [expr {$ym - 0.19}] [expr {$contact_x + 0.16}] [expr {$top - 1.2}]

        # Run the resistor bottom to the bit's bias track
        set far [expr {$edge + $side * $snake_width}]
        set drop [expr {$far - $side * 0.175}]
        cut mcon $drop [expr {$resistor_bottom + 0.4}]
        rect m1 [expr {$drop - 0.16}] [expr {[track_y [bias_track $bit]] - 0.19}] [expr {$drop + 0.16}] [expr {$resistor_bottom + 0.5}]
        cut via1 $drop [track_y [bias_track $bit]]

        # Drop the strap onto the top plate
        cut via4 [expr {$xm + $side * ($xm - [plate_x])}] $ym 1.6 1.6
    }
    flush_cuts
}

# Bank array
# Three rows of eleven, bit per place, row 0 at the bottom. Every bit is
# symmetric about both axes, with b0 at the centre and two places empty.
set bank_rows {
    {4 3 4 3 4 1 4 3 4 3 4}
    {4 2 4 2 - 0 - 2 4 2 4}
    {4 3 4 3 4 1 4 3 4 3 4}
}
set array_width [expr {11 * $unit_width}]
set axis [expr {$array_width / 2.0}]
set strap_half 0.8

# DC bus left of the array, one met4 line a signal
# vss and vdd run either side of b4, as shields from b3 and bias0
set bus_signals {b4 vss vmid tail_bias b0 b1 b2 b3 vdd bias0 bias1 bias2 bias3 bias4}
proc bus_x {signal} {
    global bus_signals
    return [expr {-3.0 - 1.6 * [lsearch $bus_signals $signal]}]
}

# Tank lines under the array
# Each half has an upper line A and a lower line B. On the left A is outp and
# B is outn, on the right the reverse, so the two sides are mirror images and
# the lines cross over once on the axis.
set line_a -3.0
set line_b -22.9
set fixed_side 12.4
set fixed_y -12.95

# Straps of outp on the left and of outn on the right end on line A
proc strap_end {x} {
    global unit_width axis line_a line_b strap_half
    set outp [expr {fmod($x, $unit_width) < $unit_width / 2.0}]
    set left [expr {$x < $axis}]
    set y [expr {$outp == $left ? $line_a : $line_b}]
    cut via4 $x $y 1.6 1.6
    return [expr {$y - $strap_half}]
}

proc draw_bank {} {
    global bank_rows unit_width unit_height array_width strap_half bank_tracks
    set rows [llength $bank_rows]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $unit_height}]
        set column 0
        foreach bit [lindex $bank_rows $row] {
            if {$bit ne "-"} {
                place bank_unit$bit [expr {$column * $unit_width}] $y0
            }
            incr column
        }

        # Run the gate and bias tracks out to their bus lines
        set k 0
        foreach signal $bank_tracks {
            set y [expr {$y0 + [track_y $k]}]
            incr k
            rect m2 [bus_x $signal] [expr {$y - 0.15}] $array_width [expr {$y + 0.15}]
            stack m2 m4 [bus_x $signal] $y
        }

        # Tie the row's substrate rail to vss at the bus
        set y [expr {$y0 + 20.0}]
        tap_strip 0 [expr {$y - 0.2}] $array_width [expr {$y + 0.2}]
        rect li [bus_x vss] [expr {$y - 0.12}] 0.05 [expr {$y + 0.12}]
        stack li m4 [bus_x vss] $y
    }

    # Strap the MIM top plates, one pair a column
    set top [expr {$rows * $unit_height}]
    for {set column 0} {$column < 11} {incr column} {
        foreach x [list [expr {$column * $unit_width + [plate_x]}] [expr {($column + 1) * $unit_width - [plate_x]}]] {
            rect m5 [expr {$x - $strap_half}] [strap_end $x] [expr {$x + $strap_half}] $top
        }
    }
}

proc draw_tank {} {
    global axis array_width line_a line_b fixed_side fixed_y strap_half
    foreach y [list $line_a $line_b] {
        rect m4 0 [expr {$y - $strap_half}] [expr {$axis - 1.0}] [expr {$y + $strap_half}]
        rect m4 [expr {$axis + 1.0}] [expr {$y - $strap_half}] $array_width [expr {$y + $strap_half}]
    }

    # Join the fixed MIMs' top plates to line B and bottom plates to line A
    set mim [device sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side]
    set half [expr {$fixed_side / 2.0 + 0.93}]
    foreach side {-1 1} {
        set xc [expr {$axis + $side * (6.0 + $half)}]
        place $mim $xc $fixed_y [expr {$side < 0 ? "0" : "h"}]
        set outer [expr {$xc + $side * ($half - 0.4)}]
        set inner [expr {$xc + $side * ($half - $fixed_side)}]
        rect m4 [expr {min($outer, $inner)}] $line_b [expr {max($outer, $inner)}] [expr {$fixed_y - $fixed_side / 2.0 + 0.5}]
        set strip [expr {$xc - $side * ($half - 0.26)}]
        rect m4 [expr {$strip - 0.24}] [expr {$fixed_y + $fixed_side / 2.0}] [expr {$strip + 0.24}] $line_a
    }

    # Cross over, outp on met5 and outn on met3
    set middle [expr {($line_a + $line_b) / 2.0}]
    set left [expr {$axis - 1.9}]
    set right [expr {$axis + 1.9}]
    rect m5 [expr {$left - 0.8}] [expr {$middle - 0.8}] [expr {$left + 0.8}] $line_a
    rect m5 [expr {$left - 0.8}] [expr {$middle - 0.8}] [expr {$right + 0.8}] [expr {$middle + 0.8}]
    rect m5 [expr {$right - 0.8}] $line_b [expr {$right + 0.8}] [expr {$middle + 0.8}]
    cut via4 $left $line_a
    cut via4 $right $line_b
    rect m3 [expr {$right - 0.5}] [expr {$middle - 0.5}] [expr {$right + 0.5}] $line_a
    rect m3 [expr {$left - 0.5}] [expr {$middle - 0.5}] [expr {$right + 0.5}] [expr {$middle + 0.5}]
    rect m3 [expr {$left - 0.5}] $line_b [expr {$left + 0.5}] [expr {$middle + 0.5}]
    cut via3 $right $line_a 1.0 1.0
    cut via3 $left $line_b 1.0 1.0
}

# Cross-coupled pair
# Each device is split in two halves on a diagonal of its quad. The quad's
# channel holds two lines split on the axis: the upper is outp on the left
# and outn on the right, the lower the reverse. Every drain lands on the
# line next to it and every gate on the far one.
proc ring_half {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# One half of a device, with its drains on the odd strips. outer is +1 when
# the device's outer end is at +y.
proc pair_half {cell nf xc yc outer drain_y gate_y source_y} {
    set w 10.0
    set pitch 0.64
    place $cell $xc $yc
    set first [expr {$xc - $nf * $pitch / 2.0}]
    set last [expr {$xc + $nf * $pitch / 2.0}]
    set inner [expr {-$outer}]

    # Bar the gate pads at both ends
    foreach end [list $outer $inner] {
        rect m1 [expr {$first + 0.16}] [expr {$yc + $end * ($w / 2.0 + 0.16)}] [expr {$last - 0.16}] [expr {$yc + $end * ($w / 2.0 + 0.5)}]
    }

    # Bar drains and sources on met2
    rect m2 [expr {$first + $pitch - 0.19}] [expr {$yc + $inner * ($w / 2.0 - 0.06)}] [expr {$last - $pitch + 0.19}] [expr {$yc + $inner * ($w / 2.0 - 0.44)}]
    rect m2 [expr {$first - 0.19}] [expr {$yc + $outer * ($w / 2.0 - 0.06)}] [expr {$last + 0.19}] [expr {$yc + $outer * ($w / 2.0 - 0.44)}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$k % 2} {
            cut via1 $x [expr {$yc + $inner * ($w / 2.0 - 0.25)}]
            rect m2 [expr {$x - 0.15}] [expr {$yc + $inner * ($w / 2.0 - 0.1)}] [expr {$x + 0.15}] $drain_y
            cut via2 $x $drain_y
        } else {
            cut via1 $x [expr {$yc + $outer * ($w / 2.0 - 0.25)}]
            rect m2 [expr {$x - 0.15}] [expr {$yc + $outer * ($w / 2.0 - 0.1)}] [expr {$x + 0.15}] $source_y
            cut via2 $x $source_y
            # Gate tabs of the two rows take alternate source strips
            if {$k > 0 && $k < $nf && $k % 4 == ($outer > 0 ? 2 : 0)} {
                set y [expr {$yc + $inner * ($w / 2.0 + 0.33)}]
                cut via1 $x $y
                rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $gate_y
                cut via2 $x $gate_y
            }
        }
    }
}

# A quad of two devices about yq. Returns the y of the upper and lower split
# lines and of the top and bottom outer lines.
proc pair_quad {cell nf yq} {
    global axis
    lassign [ring_half $cell] hx hy
    set upper [expr {$yq + 0.75}]
    set lower [expr {$yq - 0.75}]
    set top_row [expr {$yq + 1.5 + $hy}]
    set bottom_row [expr {$yq - 1.5 - $hy}]
    set top_line [expr {$top_row + $hy + 1.0}]
    set bottom_line [expr {$bottom_row - $hy - 1.0}]
    foreach side {-1 1} {
        set xc [expr {$axis + $side * $hx}]
        # Drain the top row to the upper line, the bottom row to the lower
        pair_half $cell $nf $xc $top_row 1 $upper $lower $top_line
        pair_half $cell $nf $xc $bottom_row -1 $lower $upper $bottom_line
    }

    # Draw the split lines and the outer lines
    set reach 11.5
    foreach y [list $upper $lower] {
        rect m3 [expr {$axis - $reach}] [expr {$y - 0.3}] [expr {$axis - 0.5}] [expr {$y + 0.3}]
        rect m3 [expr {$axis + 0.5}] [expr {$y - 0.3}] [expr {$axis + $reach}] [expr {$y + 0.3}]
    }
    foreach y [list $top_line $bottom_line] {
        rect m3 [expr {$axis - 2 * $hx - 1.0}] [expr {$y - 0.3}] [expr {$axis + 2 * $hx + 1.0}] [expr {$y + 0.3}]
    }

    # Tie the rings on li under the channel to a stack on the left
    set x [expr {$axis - 2 * $hx}]
    rect li [expr {$axis - 15.0}] [expr {$yq - 0.2}] [expr {$x + 0.1}] [expr {$yq + 0.2}]
    rect li [expr {$x - 0.085}] [expr {$bottom_row + $hy}] [expr {$x + 0.085}] [expr {$top_row - $hy}]
    stack li m3 [expr {$axis - 14.6}] $yq
    return [list $upper $lower $top_line $bottom_line]
}

# Finger rows
# Every finger is its own nf=1 device. Its gate, drain and source each run
# on met2 to a met3 line above (up) or below (down) the row; the drain is
# the right strip and the source the left.
proc finger {model w l x y gate drain source up down} {
    set cell [device $model w $w l $l nf 1 guard 0]
    place $cell $x $y
    set a [expr {($l + 0.29) / 2.0}]
    set g [expr {max($l / 2.0, 0.19)}]
    foreach end {1 -1} {
        rect m1 [expr {$x - $g}] [expr {$y + $end * ($w / 2.0 + 0.16)}] [expr {$x + $g}] [expr {$y + $end * ($w / 2.0 + 0.52)}]
    }
    foreach {net side} [list $gate 0 $drain 1 $source -1] {
        set dir [expr {[dict exists $up $net] ? 1 : -1}]
        set target [dict get [expr {$dir > 0 ? $up : $down}] $net]
        if {$side == 0} {
            set yv [expr {$y + $dir * ($w / 2.0 + 0.33)}]
            set xs $x
            cut via1 $x $yv
        } else {
            set yv [expr {$y + $dir * max($w / 2.0 - 0.25, 0.0)}]
            set strip [expr {$x + $side * $a}]
            set xs [expr {$x + $side * ($a + 0.5)}]
            cut via1 [expr {$strip + $side * 0.06}] $yv
            rect m2 [expr {min($strip - $side * 0.13, $xs + $side * 0.15)}] [expr {$yv - 0.19}] [expr {max($strip - $side * 0.13, $xs + $side * 0.15)}] [expr {$yv + 0.19}]
        }
        rect m2 [expr {$xs - 0.15}] [expr {min($yv, $target)}] [expr {$xs + 0.15}] [expr {max($yv, $target)}]
        cut via2 $xs $target
    }
}

# A row of fingers from x0, where a "tap" entry is a tap column
proc finger_row {fingers x0 y pitch up down {tap psd}} {
    set x $x0
    set height 0
    foreach entry $fingers {
        if {$entry ne "tap"} {
            set height [expr {max($height, [lindex $entry 1])}]
        }
    }
    set reach [expr {$height / 2.0 + 1.2}]
    foreach entry $fingers {
        if {$entry eq "tap"} {
            tap_column $x [expr {$y - $reach}] [expr {$y + $reach}] $tap
        } else {
            lassign $entry model w l gate drain source
            finger $model $w $l $x $y $gate $drain $source $up $down
        }
        set x [expr {$x + $pitch}]
    }
    return [list [expr {$x0 - $pitch / 2.0}] [expr {$x - $pitch / 2.0}] $reach]
}

proc tap_column {x y1 y2 {tap psd}} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    rect $tap [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    rect li [expr {$x - 0.12}] [expr {$y1 + 0.05}] [expr {$x + 0.12}] [expr {$y2 - 0.05}]
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
}

# Tap strip across a row, tied on met3 to its bus line
proc tap_row {x1 x2 y net {tap psd}} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    set x1 [expr {$x1 - 1.0}]
    rect $tap $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect li $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    stack li m3 [expr {$x1 + 0.4}] $y
    bus_line $net $y [expr {$x1 + 0.4}]
}

# A met3 line from a bus line to x
proc bus_line {net y x} {
    rect m3 [bus_x $net] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    cut via3 [bus_x $net] $y
}

# Lines of a channel, from the top down at a pitch of 1 um
proc channel {nets top} {
    set lines {}
    set y $top
    foreach net $nets {
        dict set lines $net $y
        set y [expr {$y - 1.0}]
    }
    return $lines
}

proc draw_lines {lines x1 x2} {
    global bus_signals
    dict for {net y} $lines {
        if {[lsearch $bus_signals $net] >= 0} {
            bus_line $net $y $x2
        } else {
            rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        }
    }
}

# Pair under line B, the pfet quad above the nfet quad. Straps reach line B
# on met4, and the met5 straps of the middle column run on down to the pair.
set quad_p -39.9
set quad_n -69.7
set tail_riser 16.5

proc draw_pair {} {
    global axis line_a line_b quad_p quad_n tail_riser unit_width
    set pfet [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 10 guard 1]
    set nfet [device sky130_fd_pr__nfet_01v8_lvt w 10 l 0.35 nf 12 guard 1]
    lassign [pair_quad $pfet 10 $quad_p] upper_p lower_p top_p bottom_p
    lassign [pair_quad $nfet 12 $quad_n] upper_n lower_n top_n bottom_n
    lassign [ring_half $pfet] hx hy
    rect nwell [expr {$axis - 2 * $hx - 0.3}] [expr {$bottom_p + 0.5}] [expr {$axis + 2 * $hx + 0.3}] [expr {$top_p - 0.5}]

    foreach side {-1 1} {
        set x [expr {$axis + $side * 10.5}]
        rect m4 [expr {$x - 0.8}] [expr {$lower_n - 0.3}] [expr {$x + 0.8}] $line_b
        cut via3 $x $lower_p
        cut via3 $x $lower_n
        set x [expr {$axis + $side * ($axis - 5 * $unit_width - [plate_x])}]
        rect m5 [expr {$x - 0.8}] [expr {$upper_n - 0.8}] [expr {$x + 0.8}] $line_a
        foreach y [list $upper_p $upper_n] {
            cut via3 $x $y
            cut via4 $x $y
        }
    }

    # Tie pfet sources and ring to vdd, the nfet ring to vss and the nfet
    # sources to the tail riser
    foreach y [list $top_p $bottom_p] {
        bus_line vdd $y [expr {$axis - 7.0}]
    }
    bus_line vdd $quad_p [expr {$axis - 14.6}]
    bus_line vss $quad_n [expr {$axis - 14.6}]
    set x [expr {$axis + $tail_riser}]
    foreach y [list $top_n $bottom_n] {
        rect m3 [expr {$axis + 7.0}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
        cut via3 $x $y
    }
    rect m4 [expr {$x - 0.8}] [expr {$bottom_n - 1.0}] [expr {$x + 0.8}] [expr {$top_n + 0.3}]
    return $bottom_n
}

# Tail, segments, switches and bank selects, from y down
# The rows are, from the top, the select pfets, the select nfets with the
# segment switches, the tail mirror and the source resistors. The channels
# between the rows hold the lines.
proc tail_fingers {} {
    set t {sky130_fd_pr__nfet_01v8 43.2 1 tail_bias tail tail_source}
    set d {sky130_fd_pr__nfet_01v8 43.2 1 vss vss vss}
    foreach k {0 1 2 3 4} w {10.8 21.6 43.2 43.2 43.2} {
        set s($k) [list sky130_fd_pr__nfet_01v8 $w 1 tail_bias segment$k segment${k}_source]
    }
    # Place segments 4 and 3 in mirror pairs about the centre tap, and the
    # three single fingers beside it
    return [list tap $d $t $t $t $t $t $t $s(4) $t tap $t $t $s(3) $t $t $s(4) $t $s(0) $s(2) tap \
                $s(1) $t $t $s(4) $t $t $s(3) $t $t tap $t $s(4) $t $t $t $t $t $t $d tap]
}

proc draw_lower {y0} {
    global axis tail_riser resistor_sizes
    set fet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # Draw the select pfets in one nwell
    set row {tap}
    foreach k {0 1 2 3 4} {
        lappend row [list $pfet 0.84 0.15 b$k bit_n$k vdd] [list $pfet 1 0.15 b$k bias$k vmid]
    }
    lappend row tap
    set y [expr {$y0 - 5.0}]
    set top_line [dict create vdd [expr {$y + 2.7}]]
    set upper [channel {vmid b0 b1 b2 b3 b4 bias0 bias1 bias2 bias3 bias4 bit_n0 bit_n1 bit_n2 bit_n3 bit_n4} [expr {$y - 2.7}]]
    # Keep right of the nfet row below, so that the stubs of the two rows
    # never meet on the lines between them
    lassign [finger_row $row [expr {3.0 + 32 * 2.15}] $y 2.15 $top_line $upper nsd] x1 x2 reach
    rect nwell [expr {$x1 - 1.6}] [expr {$y - $reach - 0.6}] [expr {$x2 + 0.6}] [expr {$y + $reach + 0.6}]
    foreach end {-1 1} {
        tap_row $x1 $x2 [expr {$y + $end * $reach}] vdd nsd
    }
    draw_lines $top_line $x1 $x2
    set right $x2

    # Draw the select nfets and the segment switches
    set row {tap}
    foreach k {0 1 2 3 4} {
        lappend row [list $fet 0.42 0.15 b$k bit_n$k vss] [list $fet 1 0.15 b$k bias$k vss] [list $fet 1 0.15 bit_n$k bias$k vmid]
    }
    lappend row tap
    foreach k {4 4 3 2 1 0} w {24 24 24 12 6 3} {
        lappend row [list $fet $w 0.15 b$k tail segment$k] [list $fet $w 0.15 bias$k vdd segment$k]
    }
    lappend row tap
    set y [expr {[lindex [dict values $upper] end] - 14.2}]
    set middle [channel {tail segment0 segment1 segment2 segment3 segment4 vdd vss vmid} [expr {$y - 14.2}]]
    lassign [finger_row $row 3.0 $y 2.15 $upper $middle] x1 x2 reach
    foreach end {-1 1} {
        tap_row $x1 $x2 [expr {$y + $end * $reach}] vss
    }
    draw_lines $upper $x1 [expr {max($x2, $right)}]

    # Draw the tail mirror and segments right of the switches, so that no two
    # stubs meet on the shared lines
    set row [tail_fingers]
    set y [expr {[lindex [dict values $middle] end] - 23.8}]
    set lower [channel {tail_bias vss tail_source segment0_source segment1_source segment2_source segment3_source segment4_source} [expr {$y - 23.8}]]
    set pitch 3.0
    set start [expr {max($axis - ([llength $row] - 1) / 2 * $pitch, $x2 + 2.5)}]
    lassign [finger_row $row $start $y $pitch $middle $lower] t1 t2 reach
    foreach end {-1 1} {
        tap_row $t1 $t2 [expr {$y + $end * $reach}] vss
    }
    draw_lines $middle $x1 $t2
    draw_lines $lower $t1 $t2

    # Bring the tail riser down from the pair's sources
    set x [expr {$axis + $tail_riser}]
    rect m4 [expr {$x - 0.8}] [expr {[dict get $middle tail] - 0.3}] [expr {$x + 0.8}] $y0
    cut via3 $x [dict get $middle tail]

    # Place the source resistors with their tops level and their bottoms on
    # a vss line. Their stubs sit between the tail fingers' gate and source
    # stubs.
    set top [expr {[lindex [dict values $lower] end] - 2.5}]
    set longest 0
    foreach {net w l} $resistor_sizes {
        set longest [expr {max($longest, $l)}]
    }
    set bottom [expr {$top - $longest - 4.0}]
    set slot 4
    foreach {net w l} $resistor_sizes {
        set cell [device sky130_fd_pr__res_high_po_5p73 w $w l $l wmin 0.35 wmax 30 guard 0]
        set count [expr {int(($w - 1.0) / $pitch) + 1}]
        set first [expr {$start + $slot * $pitch + 0.93}]
        set x [expr {$first + ($count - 1) * $pitch / 2.0}]
        set yc [expr {$top - $l / 2.0 - 1.0}]
        set yb [expr {$yc - $l / 2.0 - 1.0}]
        place $cell $x $yc
        for {set i 0} {$i < $count} {incr i} {
            set xs [expr {$first + $i * $pitch}]
            cut via1 $xs $top
            rect m2 [expr {$xs - 0.15}] $top [expr {$xs + 0.15}] [dict get $lower $net]
            cut via2 $xs [dict get $lower $net]
            cut via1 $xs $yb
            rect m2 [expr {$xs - 0.15}] $bottom [expr {$xs + 0.15}] $yb
            cut via2 $xs $bottom
        }
        set slot [expr {$slot + int(ceil($w / $pitch)) + 1}]
    }
    set x [expr {$start + $slot * $pitch}]
    bus_line vss $bottom $x
    return $bottom
}

# Source resistors by line, w and l
set resistor_sizes {
    segment0_source 1 6.4
    segment1_source 1 2.6
    segment2_source 2 2.6
    tail_source 24 0.52
    segment3_source 4 2.6
    segment4_source 8 2.6
}

# DC bus lines and the ports
proc draw_bus {top bottom} {
    global bus_signals axis line_b strap_half array_width
    foreach net $bus_signals {
        set x [bus_x $net]
        rect m4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
        if {[string match bias* $net]} continue
        label_port $net m4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$bottom + 2.0}]
    }
    label_port outn m4 2.0 [expr {$line_b - $strap_half}] 6.0 [expr {$line_b + $strap_half}]
    label_port outp m4 [expr {$array_width - 6.0}] [expr {$line_b - $strap_half}] [expr {$array_width - 2.0}] [expr {$line_b + $strap_half}]
}

# Build
foreach bit {0 1 2 3 4} {
    draw_bank_unit bank_unit$bit $bit
}
start_cell vco_core
draw_bank
draw_tank
set bottom_n [draw_pair]
set bottom [draw_lower [expr {$bottom_n - 1.0}]]
draw_bus [expr {3 * $unit_height}] [expr {$bottom - 1.0}]
flush_cuts
writeall force
gds write vco_core
quit -noprompt
