# cavmix_quad: the switching quad in common centroid

# Unit, row and track geometry (um)
set pitch 3.0
set rows {ABCDDCBA BDACCADB CADBBDAC DCBAABCD}
set row_y {0 12.8 20.0 32.8}
set drains {-1.02 0 1.02}
set sources {-0.51 0.51}
set track 0.3

# Each switch's drain, gate and source nets
set nets [dict create \
    A {out_p lo_qp cs_p} \
    B {out_n lo_qn cs_p} \
    C {out_n lo_qp cs_n} \
    D {out_p lo_qn cs_n}]

# Track centres above (out, lo) and below (cs) each row, near track first, and the rows
# where the p net takes the near track
set near_far [dict create out {2.0 3.3} lo {4.45 5.75} cs {-1.65 -2.95}]
set p_near [dict create out {0 3} lo {0 2} cs {0 2}]

# Trunk x at the left (p nets) and right (n nets), mirrored about the array centre
set centre [expr {3.5 * $pitch}]
set trunk [dict create cs_p -2.6 out_p -4.6 lo_qp -6.6]
foreach net {cs_ out_ lo_q} {
    dict set trunk ${net}n [expr {2 * $centre - [dict get $trunk ${net}p]}]
}

# The kit's via procedures read the box in internal units
units internal
source [file join [file dirname [info script]] common.tcl]

# Odd rows are flipped (row_at), so that rows face each other with their LO tracks or their
# cs tracks and no LO track runs beside a cs track.

# The outer out track runs beside the inner LO track, so the p and n order changes from
# row to row until each out net has run beside each LO net once.
proc track_y {net row} {
    global near_far p_near
    set kind [lindex [split $net _] 0]
    set near [expr {$row in [dict get $p_near $kind]}]
    set far [expr {([string index $net end] eq "p") != $near}]
    return [row_at $row [lindex [dict get $near_far $kind] $far]]
}

# Unit: 4 fingers of 2 um, drain at both ends, gate strapped on top. Drain vias sit at
# the top and source vias at the bottom of the contacts, so that metal2 of drain and
# source overlaps less along the fingers.
nmos_cell cavmix_quad_unit 2 4 1 +40 -40

# Dummy: one finger, every terminal on vss
nmos_cell cavmix_quad_dummy 2 1 0 0 0
rect m1 -0.385 -1.0 0.385 1.2

load cavmix_quad -silent
box values 0 0 0 0
set last_unit [expr {7 * $pitch}]
set dummy_offset 2.235

# Units, their stripes, gate vias and taps onto the tracks
set row 0
foreach pattern $rows {
    set y0 [lindex $row_y $row]
    set flip [expr {$row % 2 ? "v" : "0"}]
    for {set i 0} {$i < 8} {incr i} {
        set x0 [expr {$i * $pitch}]
        lassign [dict get $nets [string index $pattern $i]] drain gate source
        box values 0 0 0 0
        getcell cavmix_quad_unit $flip child 0 0 parent ${x0}um ${y0}um

        foreach dx $drains {
            set x [expr {$x0 + $dx}]
            rect m2 [expr {$x - 0.1}] [row_at $row 0.3] [expr {$x + 0.1}] [row_at $row 3.45]
            via 2 $x [track_y $drain $row]
        }
        foreach dx $sources {
            set x [expr {$x0 + $dx}]
            rect m2 [expr {$x - 0.1}] [row_at $row -3.1] [expr {$x + 0.1}] [row_at $row -0.5]
            via 2 $x [track_y $source $row]

            rect m1 [expr {$x - 0.15}] [row_at $row 1.05] [expr {$x + 0.15}] [row_at $row 1.5]
            via 1 $x [row_at $row 1.35]
            rect m2 [expr {$x - 0.1}] [row_at $row 1.2] [expr {$x + 0.1}] [row_at $row 5.9]
            via 2 $x [track_y $gate $row]
        }
    }

    # End dummies, tied by metal1 to the ring
    foreach {x edge} [list -$dummy_offset -3.55 [expr {$last_unit + $dummy_offset}] [expr {$last_unit + 3.55}]] {
        box values 0 0 0 0
        getcell cavmix_quad_dummy $flip child 0 0 parent ${x}um ${y0}um
        rect m1 $x [row_at $row -1.0] $edge [row_at $row 1.2]
    }
    incr row
}

# Tracks in metal3, each run on to its own trunk
set left -1.2
set right [expr {$last_unit + 1.2}]
foreach net [dict keys $trunk] {
    set xt [dict get $trunk $net]
    for {set row 0} {$row < 4} {incr row} {
        set y [track_y $net $row]
        rect m3 [expr {min($left, $xt - 0.25)}] [expr {$y - $track / 2}] \
            [expr {max($right, $xt + 0.25)}] [expr {$y + $track / 2}]
        via 3 $xt $y
    }
}

# Trunks in metal4, labelled at the top
set bottom -3.2
set top [row_at 3 -3.2]
foreach net [dict keys $trunk] {
    set xt [dict get $trunk $net]
    rect m4 [expr {$xt - 0.25}] $bottom [expr {$xt + 0.25}] $top
    box values [expr {$xt - 0.25}]um [expr {$top - 0.5}]um [expr {$xt + 0.25}]um ${top}um
    label $net c m4
    port make
}

# Substrate ring of ptap
set ring_left -3.4
set ring_right [expr {$last_unit + 3.4}]
set ring_bottom -1.95
set ring_top [row_at 3 -1.95]
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    box values [expr {$x1 - 0.08}]um [expr {$y1 - 0.08}]um [expr {$x2 + 0.08}]um [expr {$y2 + 0.08}]um
    paint psc
    box grow c 0.07um
    paint psd
    paint m1
}
box values [expr {$ring_left - 0.15}]um [expr {$ring_bottom + 1.0}]um [expr {$ring_left + 0.15}]um [expr {$ring_bottom + 1.5}]um
label vss c m1
port make

# Ports in schematic order
foreach net {cs_p cs_n lo_qp lo_qn out_p out_n vss} index {1 2 3 4 5 6 7} {
    port $net index $index
}

file mkdir build/gds
gds write build/gds/cavmix_quad.gds
quit -noprompt
