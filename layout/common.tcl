# Drawing procedures that the block scripts in layout/ share. Coordinates are in um; the kit's
# via procedures read the box in internal units, so the scripts set `units internal` first.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# A square via of the given size (0.2 um, the kit's cut with its enclosure, unless told)
proc via {level x y {size 0.2}} {
    set half [expr {$size / 2}]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sg13g2::via${level}_draw
}

# Odd rows are flipped, so that neighbouring rows face each other; row_y lists the rows' y
proc row_at {row offset} {
    global row_y
    set sign [expr {$row % 2 ? -1 : 1}]
    return [expr {[lindex $row_y $row] + $sign * $offset}]
}

# A cell holding one thin-oxide NMOS of nf fingers of w um at L = 0.13 um, drawn by the kit's
# generator with no guard ring and full metal on every stripe
proc nmos_cell {cell w nf conn_gates viasrc viadrn} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict create w $w l 0.13 nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates $conn_gates gate_ring 0 viasrc $viasrc viadrn $viadrn viagate 0 doports 0 \
        full_metal 1 poverlap 0 doverlap 1 ccols 1 diffcov 100 polycov 100]
}
