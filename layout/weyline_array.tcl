set rows 16
set columns 16
set width 4.84    ;# two 6T half islands and a read stack whose vss contact is shared at the right side
set height 3.535  ;# vss rail to vdd rail, each shared with the mirrored row

# source contacts of the two halves, whose islands lie one diffusion spacing apart
set half_q 0.26
set half_qb 1.985
set read_x 3.71   ;# read bitline contact, at the left end of the read stack
set read_bitline 4.015

# the write wordline stops half a metal1 space short of the cell's left edge. The array
# bridges every boundary where two left edges meet except the byte boundary
set wordline_end 0.07
set byte_columns 8
set drop_x 0.73   ;# wwl_hi's via stack, in the middle of the metal2 gap between vss and wbl

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a wordline's poly contact, its li pad and the mcon up to the metal1 wordline
proc wordline_contact {x y1 y2} {
    rect li [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    rect pc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# a bitline's diffusion contact at x, up through li and metal1 to its metal2
# line at line_x, which runs the height h of the cell
proc bitline_contact {x line_x h} {
    rect li [expr {$x - 0.085}] 1.215 [expr {$x + 0.085}] 1.565
    rect ndc [expr {$x - 0.085}] 1.305 [expr {$x + 0.085}] 1.475
    rect mcon [expr {$x - 0.085}] 1.305 [expr {$x + 0.085}] 1.475
    rect m1 [expr {min($x, $line_x) - 0.13}] 1.22 [expr {max($x, $line_x) + 0.13}] 1.56
    rect m2 [expr {$line_x - 0.13}] 0 [expr {$line_x + 0.13}] $h
    rect via1 [expr {$line_x - 0.13}] 1.26 [expr {$line_x + 0.13}] 1.52
}

proc draw_bitcell {} {
    global width height half_q half_qb read_x read_bitline wordline_end
    set w $width
    set h $height

    # wells and taps
    rect nwell -0.5 2.45 [expr {$w + 0.5}] [expr {$h + 0.5}]
    rect psd -0.3 -0.145 [expr {$w + 0.3}] 0.145
    rect nsd -0.3 [expr {$h - 0.145}] [expr {$w + 0.3}] [expr {$h + 0.145}]
    foreach y [list 0 $h] {
        rect li -0.3 [expr {$y - 0.085}] [expr {$w + 0.3}] [expr {$y + 0.085}]
        rect m1 -0.17 [expr {$y - 0.17}] [expr {$w + 0.17}] [expr {$y + 0.17}]
    }
    foreach x [list 0 [expr {$w / 4}] [expr {$w / 2}] [expr {$w * 3 / 4}] $w] {
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        rect psc $x1 -0.085 $x2 0.085
        rect mcon $x1 -0.085 $x2 0.085
        rect nsc $x1 [expr {$h - 0.085}] $x2 [expr {$h + 0.085}]
        rect mcon $x1 [expr {$h - 0.085}] $x2 [expr {$h + 0.085}]
    }

    # the two halves, M2 M4 M5 on q and M1 M3 M6 on qb, are the same island moved sideways.
    # neither shares its diffusion with a neighbour, so both end 0.265 past the outer gates
    # in every cell, at the edge of the array too
    foreach dx [list $half_q $half_qb] {
        # the step in the diffusion lies 0.25 past the M2 gate and 0.075 short of the M5 gate
        set positions [lmap value {-0.125 0 0.14 0.44 0.58 0.64 0.69 0.765 0.78 0.915 1.065 1.205 1.33} {
            expr {$value + $dx}
        }]
        lassign $positions edge source gate_left gate_right node pgate_right step access_left pnode wordline access_right bitline end

        # pull-down and access device
        rect ndiff $edge 1.11 $step 1.81
        rect ndiff $step 1.11 $end 1.66
        rect poly $gate_left 0.98 $gate_right 2.45
        rect poly $access_left 0.67 $access_right 1.79

        # pull-up
        rect pdiff $edge 2.70 [expr {$pnode + 0.125}] 3.12
        rect poly $gate_left 2.45 $pgate_right 3.25

        # supplies
        rect li [expr {$source - 0.085}] -0.085 [expr {$source + 0.085}] 1.42
        rect li [expr {$source - 0.085}] 2.745 [expr {$source + 0.085}] $h
        rect ndc [expr {$source - 0.085}] 1.17 [expr {$source + 0.085}] 1.34
        rect pdc [expr {$source - 0.085}] 2.825 [expr {$source + 0.085}] 2.995

        # storage node
        rect li [expr {$node - 0.085}] 1.09 [expr {$node + 0.085}] 1.51
        rect li [expr {$node - 0.085}] 1.34 [expr {$pnode + 0.085}] 1.51
        rect li [expr {$pnode - 0.085}] 1.34 [expr {$pnode + 0.085}] 3.075
        rect ndc [expr {$node - 0.085}] 1.17 [expr {$node + 0.085}] 1.34
        rect pdc [expr {$pnode - 0.085}] 2.825 [expr {$pnode + 0.085}] 2.995

        # write wordline and write bitline contacts
        wordline_contact $wordline 0.75 0.92
        bitline_contact $bitline $bitline $h
    }

    # read select M8 and read buffer M7, 0.25 apart because Magic asks that of diffusion past any gate
    set select_left [expr {$read_x + 0.14}]
    set buffer_left [expr {$select_left + 0.55}]
    rect ndiff [expr {$read_x - 0.125}] 1.11 [expr {$w + 0.145}] 2.11
    rect poly $select_left 0.30 [expr {$select_left + 0.3}] 2.24
    rect poly $buffer_left 0.98 [expr {$buffer_left + 0.3}] 2.45
    rect li [expr {$w - 0.085}] -0.085 [expr {$w + 0.085}] 1.42
    rect ndc [expr {$w - 0.085}] 1.17 [expr {$w + 0.085}] 1.34

    # read wordline contact, and the read bitline contact with a metal1 jog that
    # keeps rbl away from wblb
    wordline_contact [expr {$select_left + 0.15}] 0.38 0.55
    bitline_contact $read_x $read_bitline $h

    # gate q: from node q in li, on to M7 in poly under node qb
    set pnode_q [expr {$half_q + 0.78}]
    set gate_qb_half [expr {$half_qb + 0.29}]
    rect li [expr {$pnode_q - 0.085}] 2.11 [expr {$gate_qb_half + 0.085}] 2.28
    rect li [expr {$gate_qb_half - 0.085}] 2.025 [expr {$gate_qb_half + 0.085}] 2.365
    rect pc [expr {$gate_qb_half - 0.085}] 2.11 [expr {$gate_qb_half + 0.085}] 2.28
    rect poly [expr {$half_qb + 0.64}] 2.45 [expr {$buffer_left + 0.3}] 2.60

    # gate qb: from node qb in metal1 over node q
    set gate_q_half [expr {$half_q + 0.29}]
    set pnode_qb [expr {$half_qb + 0.78}]
    rect li [expr {$gate_q_half - 0.085}] 2.025 [expr {$gate_q_half + 0.085}] 2.365
    rect pc [expr {$gate_q_half - 0.085}] 2.11 [expr {$gate_q_half + 0.085}] 2.28
    rect mcon [expr {$gate_q_half - 0.085}] 2.11 [expr {$gate_q_half + 0.085}] 2.28
    rect mcon [expr {$pnode_qb - 0.085}] 2.11 [expr {$pnode_qb + 0.085}] 2.28
    rect m1 [expr {$gate_q_half - 0.145}] 2.08 [expr {$pnode_qb + 0.145}] 2.31

    # wordlines, the read wordline below the write wordline, which screens the storage nodes from it
    rect m1 0 0.35 $w 0.58
    rect m1 $wordline_end 0.72 $w 0.95

    # vss between the read bitlines of neighbouring columns
    foreach x [list 0 $w] {
        rect m2 [expr {$x - 0.13}] -0.17 [expr {$x + 0.13}] $h
        rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    }
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# a cell's span in y placed in a row, turned over in odd rows
proc row_span {row low high} {
    global height
    if {$row % 2} {
        set base [expr {($row + 1) * $height}]
        return [list [expr {$base - $high}] [expr {$base - $low}]]
    }
    set base [expr {$row * $height}]
    return [list [expr {$base + $low}] [expr {$base + $high}]]
}

# via1 and via2 stacked, with metal1 and metal2 long in x for both vias' one-sided enclosure.
# metal3 is widened to 0.33 around via2, which a 0.3 line does not enclose
proc via_stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.23}] [expr {$y - 0.14}] [expr {$x + 0.23}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

load weyline_bitcell
draw_bitcell
select top cell
units microns
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2

# odd columns and odd rows are mirrored, so neighbours share contacts, rails and wells
load weyline_array
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $width}]
        set y [expr {$row * $height}]
        getcell weyline_bitcell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        if {$column % 2} {
            sideways
        }
        if {$row % 2} {
            upsidedown
        }
        # a flip turns the cell about its bounding box, so put that box back in place
        set x1 [expr {$column % 2 ? $x + $width - $cell_x2 : $x + $cell_x1}]
        set y1 [expr {$row % 2 ? $y + $height - $cell_y2 : $y + $cell_y1}]
        move to [format %.3fum $x1] [format %.3fum $y1]
        identify xr${row}c${column}
    }
}
select clear

# vdd rails joined by a strap on the left
set top [expr {$rows * $height}]
rect m2 -1.0 [expr {$height - 0.3}] -0.6 [expr {$top - $height + 0.3}]
for {set row 1} {$row < $rows} {incr row 2} {
    set y [expr {$row * $height}]
    rect m1 -1.0 [expr {$y - 0.17}] 0 [expr {$y + 0.17}]
    rect via1 -0.93 [expr {$y - 0.13}] -0.67 [expr {$y + 0.13}]
}
label_at vdd m2 -1.0 [expr {$top / 2 - 0.2}] -0.6 [expr {$top / 2 + 0.2}]
label_at vss m2 -0.13 -0.5 0.13 -0.17

# write wordlines split at the byte boundary
for {set row 0} {$row < $rows} {incr row} {
    lassign [row_span $row 0.72 0.95] y1 y2
    for {set column 0} {$column < $columns} {incr column 2} {
        if {$column != $byte_columns} {
            set x [expr {$column * $width}]
            rect m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        }
    }

    # wwl_hi over the low byte in metal3, down to the high byte's metal1 at its first column.
    # The via1 pad is flush with the wordline's rwl side and overhangs the far side, because
    # rwl is only one metal1 space away
    set x [expr {$byte_columns * $width + $drop_x}]
    lassign [row_span $row 0.72 0.98] y1 y2
    via_stack $x [expr {($y1 + $y2) / 2}]
    lassign [row_span $row 0.685 0.985] y1 y2
    rect m3 -0.5 $y1 $x $y2
}

# wordline pins on the left
for {set row 0} {$row < $rows} {incr row} {
    foreach {name layer low high} {rwl m1 0.35 0.58 wwl_lo m1 0.72 0.95 wwl_hi m3 0.685 0.985} {
        lassign [row_span $row $low $high] y1 y2
        label_at $name$row $layer -0.5 $y1 0 $y2
    }
}

# bitline pins at the bottom
for {set column 0} {$column < $columns} {incr column} {
    foreach {name offset} [list wbl [expr {$half_q + 1.205}] wblb [expr {$half_qb + 1.205}] rbl $read_bitline] {
        if {$column % 2} {
            set x [expr {($column + 1) * $width - $offset}]
        } else {
            set x [expr {$column * $width + $offset}]
        }
        label_at $name$column m2 [expr {$x - 0.13}] -0.5 [expr {$x + 0.13}] 0
    }
}

file mkdir build/layout
gds write build/layout/weyline_array.gds
quit -noprompt
