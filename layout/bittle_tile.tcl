# make layout runs this in build/layout, where it writes the three cells and bittle_tile.gds

units microns
snap internal
drc off

set cell_width 7.95
set row_height 2.11
set tail_width 5.40
set tap_height 1.50

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the shape and its image about the cell's vertical axis
proc pair {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

proc tag {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# bit cell
# y = 0 is the supply edge shared with the row below, y = row_height the wordline edge
load bittle_bitcell -force
set axis [expr {$cell_width / 2}]
set right [expr {$cell_width - 3.77}]

# diffusion: read stack, access and pull-down, pull-up
pair ndiff 0.275 0.26 1.115 1.71
pair ndiff 1.585 0.26 2.135 0.975
pair ndiff 1.585 0.975 2.425 1.71
pair pdiff 2.945 -0.145 3.365 1.22
pair nwell 2.765 -0.33 $axis $row_height

# gates: storage node band (read 0.15, pull-down 0.30, pull-up 0.50), wordlines
pair poly 0.145 0.75 1.35 0.90
pair poly 1.35 0.60 2.60 0.90
pair poly 2.60 0.40 3.85 0.90
rect poly 1.455 1.295 [expr {$cell_width - 1.455}] 1.445
pair poly -0.135 1.295 1.245 1.445
pair poly -0.135 1.295 0.135 2.00
rect poly [expr {$axis - 0.135}] 1.295 [expr {$axis + 0.135}] 1.63

# contacts to diffusion and poly
pair ndc 0.615 0.30 0.785 0.47
pair ndc 1.90 0.30 2.07 0.47
pair ndc 1.92 1.01 2.09 1.18
pair ndc 0.615 1.50 0.785 1.67
pair ndc 1.92 1.50 2.09 1.67
pair pdc 3.07 1.01 3.24 1.18
pair pdc 3.07 -0.085 3.24 0.085
pair pc 3.60 0.67 3.77 0.84
rect pc [expr {$axis - 0.085}] 1.38 [expr {$axis + 0.085}] 1.55
pair pc -0.085 1.75 0.085 1.92

# local interconnect
pair li 0.535 0.30 0.865 0.47
pair li 1.82 0.30 2.15 0.47
pair li 0.535 1.50 2.17 1.67
pair li 0.615 0.80 0.785 1.67
pair li 1.84 1.01 3.32 1.18
pair li 3.52 0.67 3.85 0.84
pair li -0.085 1.67 0.085 2.00
rect li 2.99 -0.085 [expr {$cell_width - 2.99}] 0.085
rect li [expr {$axis - 0.165}] 1.38 [expr {$axis + 0.165}] 1.55

# cross-coupling: q on local interconnect, qb on metal 1
rect li 3.32 1.01 [expr {$right + 0.17}] 1.18
rect li $right 0.67 [expr {$right + 0.17}] 1.18
rect mcon 3.60 0.67 3.77 0.84
rect mcon [expr {$cell_width - 3.24}] 1.01 [expr {$cell_width - 3.07}] 1.18
rect m1 3.54 0.98 [expr {$cell_width - 3.01}] 1.21
rect m1 3.54 0.64 3.83 1.21

# rails and bitline landings
# a via is drawn with the border that Magic keeps around its cut (0.055 for via1, 0.04 for via2)
pair mcon 0.615 0.30 0.785 0.47
pair mcon 1.90 0.30 2.07 0.47
pair mcon 0.615 0.80 0.785 0.97
pair mcon -0.085 1.75 0.085 1.92
rect mcon [expr {$axis - 0.085}] 1.38 [expr {$axis + 0.085}] 1.55
rect mcon [expr {$axis - 0.085}] -0.085 [expr {$axis + 0.085}] 0.085
rect m1 -0.2 -0.13 [expr {$cell_width + 0.2}] 0.13
rect m1 -0.2 0.27 [expr {$cell_width + 0.2}] 0.50
rect m1 -0.2 1.35 [expr {$cell_width + 0.2}] 1.58
rect m1 -0.2 1.72 [expr {$cell_width + 0.2}] 1.95
pair m1 0.555 0.725 0.845 1.045
pair via1 0.57 0.755 0.83 1.015
rect via1 [expr {$axis - 0.13}] -0.13 [expr {$axis + 0.13}] 0.13
pair m2 0.55 0 0.85 $row_height
rect m2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] $row_height
save bittle_bitcell

# row tail and clamp, at the right of the four columns
load bittle_tail -force

# tail (XWL gate) and clamp (gate on VSSV)
rect ndiff 0.80 0.26 3.80 0.94
rect ndiff 4.27 0.26 4.69 1.29
rect poly 0.39 0.525 3.93 0.675
rect poly 0.39 0.525 0.67 1.10
rect poly 4.14 0.525 4.82 1.025
rect poly 4.82 0.22 5.10 1.025

# VSSV above the gates, VSS below
for {set k 0} {$k < 6} {incr k} {
    set x [expr {0.95 + 0.5 * $k}]
    rect ndc $x 0.30 [expr {$x + 0.17}] 0.47
    rect ndc $x 0.73 [expr {$x + 0.17}] 0.90
    rect mcon $x 0.30 [expr {$x + 0.17}] 0.47
    rect mcon $x 0.73 [expr {$x + 0.17}] 0.90
}

# clamp, and the gate contacts
rect ndc 4.395 0.30 4.565 0.47
rect ndc 4.395 1.08 4.565 1.25
rect pc 4.88 0.30 5.05 0.47
rect pc 0.44 0.85 0.61 1.02
rect li 0.87 0.30 3.70 0.47
rect li 0.87 0.73 3.70 0.90
rect li 3.53 0.73 3.70 1.25
rect li 3.53 1.08 4.645 1.25
rect li 4.315 0.30 5.13 0.47
rect li 0.36 0.85 0.69 1.02
rect mcon 4.395 0.30 4.565 0.47
rect mcon 4.88 0.30 5.05 0.47
rect mcon 0.44 0.85 0.61 1.02

# VSSV rail, VSS strap to the VSS column, XWL down from metal 3
rect m1 0 0.27 $tail_width 0.50
rect m1 0.84 0.70 3.73 0.96
rect m1 0.365 0.79 0.685 1.08
rect via1 0.395 0.805 0.655 1.065
rect via1 2.02 0.70 2.28 0.96
rect m2 0.34 0.75 0.71 1.12
rect via2 0.385 0.795 0.665 1.075
rect m3 0.30 0.77 0.75 1.10
save bittle_tail

# tile: rows mirror about the supply rail (even rows upright) and about the wordline edge
load bittle_tile -force
set tile_width [expr {4 * $cell_width + $tail_width}]
set top [expr {4 * $row_height}]

proc place {name x row} {
    global row_height
    if {$row % 2 == 0} {
        getcell $name child 0 0 parent ${x}um [expr {$row * $row_height}]um
    } else {
        getcell $name v child 0 0 parent ${x}um [expr {($row + 1) * $row_height}]um
    }
}

# local y of a row's feature in the tile
proc row_y {row y} {
    global row_height
    if {$row % 2 == 0} {
        return [expr {$row * $row_height + $y}]
    }
    return [expr {($row + 1) * $row_height - $y}]
}

proc row_rect {layer row x1 y1 x2 y2} {
    set a [row_y $row $y1]
    set b [row_y $row $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        place bittle_bitcell [expr {$column * $cell_width}] $row
    }
    place bittle_tail [expr {4 * $cell_width}] $row
}

# rails through the tail column, XWL on metal 3
for {set row 0} {$row < 4} {incr row} {
    row_rect m1 $row -0.2 0.27 $tile_width 0.50
    row_rect m1 $row -0.2 1.35 $tile_width 1.58
    row_rect m1 $row -0.2 1.72 $tile_width 1.95
    row_rect m3 $row -0.2 0.77 $tile_width 1.10
}
foreach y [list 0 [expr {2 * $row_height}] $top] {
    rect m1 -0.2 [expr {$y - 0.13}] $tile_width [expr {$y + 0.13}]
}

# substrate and well taps, below and above the rows
proc tap_rect {layer x1 d1 x2 d2} {
    global edge side
    set a [expr {$edge + $side * $d1}]
    set b [expr {$edge + $side * $d2}]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

foreach side {-1 1} {
    set edge [expr {$side < 0 ? 0 : $top}]
    for {set column 0} {$column < 4} {incr column} {
        set center [expr {($column + 0.5) * $cell_width}]
        tap_rect nwell [expr {$center - 1.21}] 0 [expr {$center + 1.21}] 0.75
        tap_rect nsd [expr {$center - 0.205}] 0.29 [expr {$center + 0.205}] 0.54
        tap_rect nsc [expr {$center - 0.085}] 0.33 [expr {$center + 0.085}] 0.50
        tap_rect li [expr {$center - 0.085}] 0 [expr {$center + 0.085}] 0.58
    }
    tap_rect psd 0.20 1.10 [expr {$tile_width - 0.20}] 1.40
    for {set x 0.40} {$x < $tile_width - 0.50} {set x [expr {$x + 0.50}]} {
        tap_rect psc $x 1.165 [expr {$x + 0.17}] 1.335
        tap_rect mcon $x 1.165 [expr {$x + 0.17}] 1.335
    }
    tap_rect li 0.32 1.165 [expr {$tile_width - 0.32}] 1.335
    tap_rect m1 -0.2 1.12 $tile_width 1.38
    tap_rect via1 [expr {4 * $cell_width + 2.02}] 1.12 [expr {4 * $cell_width + 2.28}] 1.38
}

# supply and bitline columns over the whole tile
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $cell_width}]
    rect m2 [expr {$x + 0.55}] -$tap_height [expr {$x + 0.85}] [expr {$top + $tap_height}]
    rect m2 [expr {$x + $cell_width - 0.85}] -$tap_height [expr {$x + $cell_width - 0.55}] [expr {$top + $tap_height}]
    rect m2 [expr {$x + $axis - 0.15}] -$tap_height [expr {$x + $axis + 0.15}] [expr {$top + $tap_height}]
}
set vss_x [expr {4 * $cell_width + 2.0}]
rect m2 $vss_x -$tap_height [expr {$vss_x + 0.3}] [expr {$top + $tap_height}]

# ports
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $cell_width}]
    tag BL$column metal2 [expr {$x + 0.70}] [expr {-$tap_height + 0.2}]
    tag BLB$column metal2 [expr {$x + $cell_width - 0.70}] [expr {-$tap_height + 0.2}]
}
for {set row 0} {$row < 4} {incr row} {
    tag VSSV$row metal1 0.1 [row_y $row 0.385]
    tag WWL$row metal1 0.1 [row_y $row 1.465]
    tag RWL$row metal1 0.1 [row_y $row 1.835]
    tag XWL$row metal3 0.2 [row_y $row 0.935]
}
tag VDDA metal1 0.1 0
tag VSS metal1 0.1 [expr {-1.25}]

# storage nodes, named as the flat extraction names the schematic's
# Magic drops the layer of a label over bare subcell geometry, so each sits on a patch of local interconnect
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $cell_width}]
        set y [row_y $row 1.095]
        rect li [expr {$x + 2.515}] [expr {$y - 0.085}] [expr {$x + 2.685}] [expr {$y + 0.085}]
        rect li [expr {$x + $cell_width - 2.685}] [expr {$y - 0.085}] [expr {$x + $cell_width - 2.515}] [expr {$y + 0.085}]
        tag xc${row}_${column}_q locali [expr {$x + 2.6}] $y
        tag xc${row}_${column}_qb locali [expr {$x + $cell_width - 2.6}] $y
    }
}
save bittle_tile

select top cell
expand
gds write bittle_tile.gds
quit -noprompt
