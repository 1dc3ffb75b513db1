# Menvig array core in Magic: bit cell, edge dummy, row footer and the 16 x 16 array

set width 4.9
set height 3.765
set centre [expr {$width / 2}]

# heights in a cell, VSS rail at 0 and VDD rail at height
set wl_low 0.33
set wl_high 0.55
set access_y 0.81
set pulldown_y 1.875
set pullup_y 3.255
set low_link_y 2.575
set high_link_y 2.915
set well_low 2.7
set src_low 1.36
set src_high 3.6

# distances out from the cell's centre line
set storage_u 2.195
set access_u 1.225
set pulldown_u 1.94
set pullup_u 1.6
set gate_contact_u 1.75
set bitline_u 0.255

# Bitlines side by side coupled 0.7 fF a cell, a fifth of their load, which
# the falling line drags the other down with during a read. They run apart on
# Metal3, with a Metal2 jog from the drain contacts.
set bitline_wire_u 1.1

# footer cell
set footer_width 5.76
set footer_x 3.4
set footer_y 1.3
set clamp_x 5.215
set select_x 1.7
set select_y 1.995

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# a box on one half of the cell, given outward from the centre line
proc half {side layer u1 y1 u2 y2} {
    global centre
    if {$side < 0} {
        rect $layer [expr {$centre - $u2}] $y1 [expr {$centre - $u1}] $y2
    } else {
        rect $layer [expr {$centre + $u1}] $y1 [expr {$centre + $u2}] $y2
    }
}

proc both {layer u1 y1 u2 y2} {
    half -1 $layer $u1 $y1 $u2 $y2
    half 1 $layer $u1 $y1 $u2 $y2
}

# Taps sit centred on a rail, where the flipped neighbour draws the same one.
# Substrate taps are 0.7 um long to meet the minimum pSD area (pSD.k).
proc tap {diffusion contact x y length {contacts 0}} {
    set reach [expr {$length / 2}]
    rect $diffusion [expr {$x - $reach}] [expr {$y - 0.15}] [expr {$x + $reach}] [expr {$y + 0.15}]
    foreach offset $contacts {
        set xc [expr {$x + $offset}]
        rect $contact [expr {$xc - 0.08}] [expr {$y - 0.08}] [expr {$xc + 0.08}] [expr {$y + 0.08}]
    }
}

proc place {cell x y {flip ""}} {
    if {$flip eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $flip child 0 0 parent $x $y
    }
}

# The generator silently shifts a device that has only one gate contact off.
# Both are off here, so each device must come out centred, drain at drain_x.
proc device {type w l fingers drain_x} {
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $fingers \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0]
    load $cell
    select top cell
    findlabel [expr {$fingers > 1 ? "D0" : "D"}]
    lassign [box values] x y
    if {abs($x - $drain_x) > 0.001 || abs($y) > 0.001} {
        error "$type w=$w l=$l has its drain at $x $y, not at $drain_x 0"
    }
    return $cell
}

proc new_cell {name} {
    load $name
    select top cell
}

# Vias are painted 0.2 um square, which Magic cuts as one 0.19 um via; a
# wider area gets a row of cuts at the minimum pitch.
proc via_stack {x y {cuts 1}} {
    set reach [expr {0.1 + 0.205 * ($cuts - 1)}]
    rect m1 [expr {$x - $reach - 0.05}] [expr {$y - 0.155}] [expr {$x + $reach + 0.05}] [expr {$y + 0.155}]
    rect m2 [expr {$x - $reach - 0.05}] [expr {$y - 0.25}] [expr {$x + $reach + 0.05}] [expr {$y + 0.25}]
    rect via1 [expr {$x - $reach}] [expr {$y - 0.1}] [expr {$x + $reach}] [expr {$y + 0.1}]
    rect via2 [expr {$x - $reach}] [expr {$y - 0.1}] [expr {$x + $reach}] [expr {$y + 0.1}]
}

proc draw_cell {name dummy} {
    global width height centre wl_low wl_high access_y pulldown_y pullup_y
    global low_link_y high_link_y well_low src_low src_high
    global storage_u access_u pulldown_u pullup_u gate_contact_u bitline_u bitline_wire_u
    global access pulldown pullup
    new_cell $name

    # devices, right half mirrored
    foreach side {-1 1} flip {"" h} {
        place $access [expr {$centre + $side * $access_u}] $access_y $flip
        place $pulldown [expr {$centre + $side * $pulldown_u}] $pulldown_y $flip
        place $pullup [expr {$centre + $side * $pullup_u}] $pullup_y $flip
    }

    # well, rails and taps
    rect nwell [expr {$centre - 2.655}] $well_low [expr {$centre + 2.655}] [expr {$height + 0.39}]
    rect m1 0 -0.15 $width 0.15
    rect m1 0 [expr {$height - 0.15}] $width [expr {$height + 0.15}]
    tap psd psc $centre 0 0.7
    tap nsd nsc $centre $height 0.42

    # word line and access gate contacts
    if {$dummy} {
        rect m1 0.18 $wl_low [expr {$width - 0.18}] $wl_high
    } else {
        rect m1 0 $wl_low $width $wl_high
    }
    set contact_y [expr {($wl_low + $wl_high) / 2}]
    both poly [expr {$access_u - 0.15}] [expr {$contact_y - 0.15}] \
        [expr {$access_u + 0.15}] [expr {$access_y - 0.25}]
    both pc [expr {$access_u - 0.08}] [expr {$contact_y - 0.08}] \
        [expr {$access_u + 0.08}] [expr {$contact_y + 0.08}]

    # storage columns through the three drains
    both m1 [expr {$storage_u - 0.13}] [expr {$access_y - 0.08}] \
        [expr {$storage_u + 0.13}] [expr {$pullup_y + 0.08}]

    # pull-down to pull-up gate in poly
    both poly 1.845 [expr {$pulldown_y + 0.62}] 2.005 [expr {$pullup_y - 0.245}]

    # Cross-coupling. Each gate contact reaches the far storage column on
    # Metal1, the left one at low_link_y and the right one above it, which is
    # the only place where the two halves differ.
    foreach side {-1 1} link_y [list $low_link_y $high_link_y] {
        set inner [expr {$gate_contact_u - 0.08}]
        set outer [expr {$gate_contact_u + 0.08}]
        half $side poly [expr {$inner - 0.07}] [expr {$link_y - 0.15}] [expr {$outer + 0.07}] [expr {$link_y + 0.15}]
        half $side pc $inner [expr {$link_y - 0.08}] $outer [expr {$link_y + 0.08}]
        set near [expr {$centre + $side * ($outer + 0.05)}]
        set far [expr {$centre - $side * ($storage_u + 0.13)}]
        rect m1 [expr {min($near, $far)}] [expr {$link_y - 0.08}] \
            [expr {max($near, $far)}] [expr {$link_y + 0.08}]
    }

    # source bar over both pull-down sources
    set source_u [expr {$pulldown_u - 0.255}]
    set bar_u [expr {$dummy ? $storage_u + 0.13 : $source_u + 0.13}]
    rect m1 [expr {$centre - $bar_u}] [expr {$pulldown_y - 0.38}] \
        [expr {$centre + $bar_u}] [expr {$pulldown_y + 0.38}]

    # pull-up sources to the VDD rail
    set supply_u [expr {$pullup_u - 0.595}]
    both m1 [expr {$supply_u - 0.13}] [expr {$pullup_y - 0.08}] \
        [expr {$supply_u + 0.13}] $height

    # bitline contact pads
    both m1 [expr {$bitline_u - 0.15}] [expr {$access_y - 0.08}] \
        [expr {$bitline_u + 0.15}] [expr {$access_y + 0.23}]

    if {$dummy} {
        # Every terminal of the dummy goes to VDD, so that each device has its
        # drain, gate and source on one net and LVS drops it. Only Metal1
        # differs from the bit cell.
        both m1 [expr {$bitline_u - 0.15}] $wl_high \
            [expr {$bitline_u + 0.15}] [expr {$pulldown_y - 0.38}]
        both m1 [expr {$supply_u - 0.13}] [expr {$pullup_y - 0.08}] \
            [expr {$storage_u + 0.13}] [expr {$pullup_y + 0.08}]
        return
    }

    # source line on Metal2, two rows of Via1 on the bar
    rect m2 0 $src_low $width $src_high
    rect via1 [expr {$centre - 1.6}] [expr {$pulldown_y - 0.35}] \
        [expr {$centre + 1.6}] [expr {$pulldown_y + 0.35}]

    # bitlines on Metal3
    set pad_y [expr {$access_y + 0.085}]
    foreach side {-1 1} {
        set x [expr {$centre + $side * $bitline_u}]
        set wire [expr {$centre + $side * $bitline_wire_u}]
        rect via1 [expr {$x - 0.1}] [expr {$pad_y - 0.1}] [expr {$x + 0.1}] [expr {$pad_y + 0.1}]
        rect via2 [expr {$wire - 0.1}] [expr {$pad_y - 0.1}] [expr {$wire + 0.1}] [expr {$pad_y + 0.1}]

        # A jog as tall as the via pads would run 1.3 um along the source
        # line at 0.215 um, under the 0.24 um that a wide Metal2 line needs.
        rect m2 [expr {$x - 0.15}] [expr {$pad_y - 0.25}] [expr {$x + 0.15}] [expr {$pad_y + 0.25}]
        rect m2 [expr {$wire - 0.15}] [expr {$pad_y - 0.25}] [expr {$wire + 0.15}] [expr {$pad_y + 0.25}]
        rect m2 [expr {min($x, $wire)}] [expr {$pad_y - 0.15}] [expr {max($x, $wire)}] [expr {$pad_y + 0.15}]
        rect m3 [expr {$wire - 0.1}] 0 [expr {$wire + 0.1}] $height
    }

    # ports
    set left [expr {$centre - $bitline_wire_u}]
    set right [expr {$centre + $bitline_wire_u}]
    tag BL m3 [expr {$left - 0.05}] 2.0 [expr {$left + 0.05}] 2.1
    tag BLB m3 [expr {$right - 0.05}] 2.0 [expr {$right + 0.05}] 2.1
    tag WL m1 0.1 0.4 0.2 0.48
    tag SRC m2 0.1 2.0 0.2 2.1
    tag VDD m1 0.1 [expr {$height - 0.05}] 0.2 [expr {$height + 0.05}]
    tag VSS m1 0.1 -0.05 0.2 0.05
}

# Footer: four 0.75 um fingers, drains on SRC, with the clamp beside them
proc draw_footer {} {
    global footer_width footer_x footer_y clamp_x select_x select_y src_high
    global footer clamp
    new_cell row_footer
    place $footer $footer_x $footer_y
    place $clamp $clamp_x $footer_y

    # VSS rail, source bar and taps
    rect m1 0 -0.15 $footer_width 0.15
    rect m1 0 -0.15 [expr {$clamp_x + 0.415}] 0.37
    tap psd psc $footer_x 0 1.4 {-0.51 0 0.51}
    foreach offset {-0.51 0.51} {
        set x [expr {$footer_x + $offset}]
        rect m1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$footer_y + 0.305}]
    }
    rect m1 [expr {$clamp_x + 0.155}] 0 [expr {$clamp_x + 0.415}] [expr {$footer_y + 0.08}]

    # drains to the Metal2 source line
    foreach offset {-1.02 0 1.02} {
        set x [expr {$footer_x + $offset}]
        rect m1 [expr {$x - 0.13}] 0.55 [expr {$x + 0.13}] [expr {$footer_y + 0.305}]
        rect via1 [expr {$x - 0.1}] 0.6 [expr {$x + 0.1}] 1.55
    }
    rect m2 [expr {$footer_x - 1.15}] 0.55 $footer_width $src_high

    # clamp gate and drain to the last footer drain
    set clamp_drain [expr {$clamp_x - 0.285}]
    rect poly [expr {$clamp_x - 0.15}] [expr {$footer_y + 0.245}] [expr {$clamp_x + 0.15}] [expr {$footer_y + 0.545}]
    rect pc [expr {$clamp_x - 0.08}] [expr {$footer_y + 0.315}] [expr {$clamp_x + 0.08}] [expr {$footer_y + 0.475}]
    rect m1 [expr {$footer_x + 0.89}] [expr {$footer_y - 0.08}] [expr {$clamp_drain + 0.13}] [expr {$footer_y + 0.08}]
    rect m1 [expr {$clamp_drain - 0.13}] [expr {$footer_y - 0.08}] [expr {$clamp_drain + 0.13}] [expr {$footer_y + 0.475}]
    rect m1 [expr {$clamp_drain - 0.13}] [expr {$footer_y + 0.315}] [expr {$clamp_x + 0.13}] [expr {$footer_y + 0.475}]

    # select line: poly bar over the fingers, Metal3 to the edge
    set bar_y [expr {$footer_y + 0.375 + 0.17}]
    rect poly [expr {$footer_x - 0.915}] $bar_y [expr {$footer_x + 0.915}] [expr {$bar_y + 0.3}]
    foreach offset {-0.765 -0.255 0.255 0.765} {
        set x [expr {$footer_x + $offset}]
        rect pc [expr {$x - 0.08}] [expr {$bar_y + 0.07}] [expr {$x + 0.08}] [expr {$bar_y + 0.23}]
    }
    rect m1 [expr {$select_x - 0.15}] [expr {$bar_y + 0.07}] [expr {$footer_x + 0.915}] [expr {$bar_y + 0.23}]
    via_stack $select_x $select_y
    rect m3 0 [expr {$select_y - 0.11}] [expr {$select_x + 0.15}] [expr {$select_y + 0.11}]

    tag SRC m2 [expr {$footer_width - 0.2}] 2.0 [expr {$footer_width - 0.1}] 2.1
    tag SL m3 0.1 [expr {$select_y - 0.05}] 0.2 [expr {$select_y + 0.05}]
    tag VSS m1 0.1 0.1 0.2 0.2
}

# height in the array of a cell height in row k, flipped on odd rows
proc row_y {y k} {
    global height
    return [expr {$k % 2 ? ($k + 1) * $height - $y : $k * $height + $y}]
}

proc row_rect {layer x1 y1 x2 y2 k} {
    set a [row_y $y1 $k]
    set b [row_y $y2 $k]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc draw_array {} {
    global width height footer_width wl_low wl_high src_low src_high select_y bitline_wire_u
    new_cell sram_array
    set rows 16
    set columns 16
    set first_x [expr {$footer_width + $width}]
    set right_edge [expr {$footer_width + ($columns + 2) * $width}]
    set top [expr {($rows + 2) * $height}]

    # Row k = 0 and the last row are dummies, as are the columns on each
    # side. Odd rows are flipped, so that each pair of rows shares its VSS or
    # VDD rail, the well and the taps on that rail.
    for {set k 0} {$k < $rows + 2} {incr k} {
        set base [row_y 0 $k]
        set flip [expr {$k % 2 ? "v" : ""}]
        set real [expr {$k > 0 && $k <= $rows}]
        for {set c -1} {$c <= $columns} {incr c} {
            set cell [expr {$real && $c >= 0 && $c < $columns ? "sram_cell" : "sram_dummy"}]
            place $cell [expr {$first_x + $c * $width}] $base $flip
        }
        if {!$real} continue

        # footer, source line over the dummy, word line on Metal3 to column 0
        set row [expr {$k - 1}]
        place row_footer 0 $base $flip
        row_rect m2 $footer_width $src_low $first_x $src_high $k
        set word_y [row_y [expr {($wl_low + $wl_high) / 2}] $k]
        rect m3 0 [expr {$word_y - 0.11}] [expr {$first_x + 0.955}] [expr {$word_y + 0.11}]
        rect m2 [expr {$first_x + 0.245}] [expr {$word_y - 0.25}] [expr {$first_x + 0.955}] [expr {$word_y + 0.25}]
        rect via1 [expr {$first_x + 0.295}] [expr {$word_y - 0.1}] [expr {$first_x + 0.905}] [expr {$word_y + 0.1}]
        rect via2 [expr {$first_x + 0.295}] [expr {$word_y - 0.1}] [expr {$first_x + 0.905}] [expr {$word_y + 0.1}]
        tag WL$row m3 0.1 [expr {$word_y - 0.05}] 0.2 [expr {$word_y + 0.05}]

        # Magic leaves a label out of the GDS when it lies only on a
        # subcell's metal, so the SL label gets Metal3 of its own.
        set label_y [row_y $select_y $k]
        rect m3 0 [expr {$label_y - 0.11}] 0.3 [expr {$label_y + 0.11}]
        tag SL$row m3 0.1 [expr {$label_y - 0.05}] 0.2 [expr {$label_y + 0.05}]
    }

    # bitlines over every row, ports at the row 0 end
    for {set c 0} {$c < $columns} {incr c} {
        set centre_x [expr {$first_x + ($c + 0.5) * $width}]
        foreach name [list BL$c BLB$c] side {-1 1} {
            set x [expr {$centre_x + $side * $bitline_wire_u}]
            rect m3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $top
            tag $name m3 [expr {$x - 0.05}] 0.1 [expr {$x + 0.05}] 0.2
        }
    }

    # VSS spine beside the footers
    rect m2 0 -0.15 1.2 [expr {$top + 0.15}]
    for {set k 0} {$k <= $rows + 2} {incr k 2} {
        set y [expr {$k * $height}]
        if {$k == 0 || $k == $rows + 2} {
            rect m1 0 [expr {$y - 0.15}] $first_x [expr {$y + 0.15}]
            rect via1 0.2 [expr {$y - 0.1}] 1.0 [expr {$y + 0.1}]
        } else {
            rect via1 0.2 [expr {$y - 0.32}] 1.0 [expr {$y + 0.32}]
        }
    }
    tag VSS m2 0.5 [expr {$top / 2}] 0.7 [expr {$top / 2 + 0.2}]

    # VDD spine at the far end
    set spine_x [expr {$right_edge + 0.4}]
    rect m2 $spine_x -0.15 [expr {$spine_x + 1.2}] [expr {$top + 0.15}]
    for {set k 1} {$k <= $rows + 1} {incr k 2} {
        set y [expr {$k * $height}]
        rect m1 $right_edge [expr {$y - 0.15}] [expr {$spine_x + 1.2}] [expr {$y + 0.15}]
        rect via1 [expr {$spine_x + 0.2}] [expr {$y - 0.1}] [expr {$spine_x + 1.0}] [expr {$y + 0.1}]
    }
    tag VDD m2 [expr {$spine_x + 0.5}] [expr {$top / 2}] [expr {$spine_x + 0.7}] [expr {$top / 2 + 0.2}]
}

# Magic waits on standard input after a Tcl error and then exits 0, so every
# error is caught here and turned into exit status 1.
if {[catch {
    units microns
    set access [device sg13_lv_nmos 0.15 1.5 1 -0.97]
    set pulldown [device sg13_lv_nmos 0.9 0.13 1 -0.255]
    set pullup [device sg13_lv_pmos 0.15 0.75 1 -0.595]
    set footer [device sg13_lv_nmos 0.75 0.13 4 -1.02]
    set clamp [device sg13_lv_nmos 0.15 0.13 1 -0.285]

    draw_cell sram_cell 0
    draw_cell sram_dummy 1
    draw_footer
    draw_array

    foreach cell {sram_cell row_footer sram_array} {
        new_cell $cell
        gds write $cell.gds
    }
} message]} {
    puts stderr "sram_core: $message"
    exit 1
}
exit 0
