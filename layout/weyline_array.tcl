# the 8T bit cell under the sky130A logic rules, and the 16 x 16 weyline_array

set rows 16
set columns 16
set width 4.66    ;# three diffusion islands, their vss contacts shared at both sides
set height 3.535  ;# vss rail to vdd rail, each shared with the mirrored row

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc draw_bitcell {} {
    global width height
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
    foreach x [list 0 1.165 2.33 3.495 $w] {
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
        rect psc $x1 -0.085 $x2 0.085
        rect mcon $x1 -0.085 $x2 0.085
        rect nsc $x1 [expr {$h - 0.085}] $x2 [expr {$h + 0.085}]
        rect mcon $x1 [expr {$h - 0.085}] $x2 [expr {$h + 0.085}]
    }

    # the two halves, M2 M4 M5 on q and M1 M3 M6 on qb, are the same shape moved sideways
    foreach dx {0 1.765} {
        # the step in the diffusion lies 0.25 past the M2 gate and 0.075 short of the M5 gate
        set positions [lmap value {-0.145 0 0.14 0.44 0.58 0.64 0.69 0.765 0.78 0.915 1.065 1.205 1.35} {
            expr {$value + $dx}
        }]
        lassign $positions edge source gate_left gate_right node pgate_right step access_left pnode wordline access_right bitline end

        # pull-down and access device
        rect ndiff $edge 1.11 $step 1.81
        rect ndiff $step 1.11 $end 1.66
        rect poly $gate_left 0.98 $gate_right 2.45
        rect poly $access_left 0.30 $access_right 1.79

        # pull-up
        rect pdiff $edge 2.70 [expr {$pnode + 0.145}] 3.12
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

        # write wordline contact
        rect li [expr {$wordline - 0.17}] 0.38 [expr {$wordline + 0.17}] 0.55
        rect pc [expr {$wordline - 0.085}] 0.38 [expr {$wordline + 0.085}] 0.55
        rect mcon [expr {$wordline - 0.085}] 0.38 [expr {$wordline + 0.085}] 0.55

        # write bitline contact
        rect li [expr {$bitline - 0.085}] 1.215 [expr {$bitline + 0.085}] 1.565
        rect m1 [expr {$bitline - 0.13}] 1.22 [expr {$bitline + 0.13}] 1.56
        rect ndc [expr {$bitline - 0.085}] 1.305 [expr {$bitline + 0.085}] 1.475
        rect mcon [expr {$bitline - 0.085}] 1.305 [expr {$bitline + 0.085}] 1.475
    }

    # read buffer M7 and read select M8, 0.25 apart because Magic asks that of diffusion past any gate
    rect ndiff 3.385 1.11 [expr {$w + 0.145}] 2.11
    rect poly 3.67 0.67 3.97 2.24
    rect poly 4.22 0.98 4.52 2.45
    rect li [expr {$w - 0.085}] -0.085 [expr {$w + 0.085}] 1.42
    rect ndc [expr {$w - 0.085}] 1.17 [expr {$w + 0.085}] 1.34
    rect li 3.65 0.75 3.99 0.92
    rect pc 3.735 0.75 3.905 0.92
    rect mcon 3.735 0.75 3.905 0.92
    rect li 3.445 1.215 3.615 1.565
    rect m1 3.40 1.22 3.66 1.56
    rect ndc 3.445 1.305 3.615 1.475
    rect mcon 3.445 1.305 3.615 1.475

    # gate q: from node q in li, on to M7 in poly under node qb
    rect li 0.695 2.11 2.14 2.28
    rect li 1.97 2.025 2.14 2.365
    rect pc 1.97 2.11 2.14 2.28
    rect poly 2.405 2.45 4.52 2.60

    # gate qb: from node qb in metal1 over node q
    rect li 0.205 2.025 0.375 2.365
    rect pc 0.205 2.11 0.375 2.28
    rect mcon 0.205 2.11 0.375 2.28
    rect mcon 2.46 2.11 2.63 2.28
    rect m1 0.145 2.08 2.69 2.31

    # wordlines
    rect m1 0 0.35 $w 0.58
    rect m1 0 0.72 $w 0.95

    # bitlines, and vss between the read bitlines of neighbouring columns
    foreach x {1.205 2.97 3.53} {
        rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $h
        rect via1 [expr {$x - 0.13}] 1.26 [expr {$x + 0.13}] 1.52
    }
    foreach x [list 0 $w] {
        rect m2 [expr {$x - 0.13}] -0.17 [expr {$x + 0.13}] $h
        rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    }
}

proc label_at {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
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

# wordline pins on the left
for {set row 0} {$row < $rows} {incr row} {
    foreach {name low high} {wwl 0.35 0.58 rwl 0.72 0.95} {
        if {$row % 2} {
            set y1 [expr {($row + 1) * $height - $high}]
        } else {
            set y1 [expr {$row * $height + $low}]
        }
        label_at $name$row m1 -0.5 $y1 0 [expr {$y1 + $high - $low}]
    }
}

# bitline pins at the bottom
for {set column 0} {$column < $columns} {incr column} {
    foreach {name offset} {wbl 1.205 wblb 2.97 rbl 3.53} {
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
