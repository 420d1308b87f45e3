# cavmix_load: rppd loads, interleaved PMOS bleeders and the output MIM caps

# Each bleeder row holds 13 units of 12 fingers on one diffusion (A on out_p, B on out_n).
# Units end on vdd strips, which neighbouring units share.
set rows {ABABABABABABA BABABABABABAB BABABABABABAB ABABABABABABA}
set row_pitch 8.4
set finger 0.88
set unit_fingers 12
set first_strip [expr {-78 * $finger}]
set last_strip [expr {-$first_strip}]

# Track centres above each row, and the rows where out_p takes the near track
set near 3.25
set far 4.05
set track 0.4
set p_near {0 2}

# Trunk x on the left, mirrored on the right
set vbp_x 73.0
set out_x 75.0
set vdd_x 77.0
set ring_x 80.0

# Rails, resistors and caps (y)
set rail_offset -3.0
set res_x 3.5
set res_y 37.0
set cap_y 60.0
set cap_x 65.5

units internal
source [file join [file dirname [info script]] common.tcl]

# A tap line of contacts: diffusion and metal1 0.3 um wide
proc tap {contact diffusion x1 y1 x2 y2} {
    box values [expr {$x1 + 0.07}]um [expr {$y1 + 0.07}]um [expr {$x2 - 0.07}]um [expr {$y2 - 0.07}]um
    paint $contact
    box grow c 0.07um
    paint $diffusion
    paint m1
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# One bleeder row: 156 fingers of 4 um with the gates strapped on top. The generator's
# source strips are the odd ones, which carry out_p or out_n, so they get the vias.
load cavmix_load_row -silent
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict create w 4 l 0.5 nf [expr {13 * $unit_fingers}] m 1 guard 0 \
    topc 1 botc 0 conn_gates 1 gate_ring 0 viasrc -30 viadrn 0 viagate 0 doports 0 \
    full_metal 1 poverlap 0 doverlap 1 ccols 1 diffcov 100 polycov 100]

# Two dummy fingers at each row end share the row's end strip and have every terminal on vdd
load cavmix_load_dummy -silent
box values 0 0 0 0
sg13g2::sg13_lv_pmos_draw [dict create w 4 l 0.5 nf 2 m 1 guard 0 \
    topc 1 botc 0 conn_gates 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0 \
    full_metal 1 poverlap 0 doverlap 1 ccols 1 diffcov 100 polycov 100]
rect m1 -1.01 -2.9 1.01 1.835
rect m1 -0.57 1.835 1.01 2.205

# Load resistor in its own substrate ring
load cavmix_load_res -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] {w 4 l 6.6 bar 0 guard 1 doports 0}]

# Output caps to vdd and the IF cap across the outputs
load cavmix_load_cap_out -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 24.5 l 24.5 guard 0 doports 0}]

load cavmix_load_cap_if -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 16 l 16 guard 0 doports 0}]

load cavmix_load -silent
box values 0 0 0 0

proc track_y {net row} {
    global near far p_near row_pitch
    set p_is_near [expr {$row in $p_near}]
    set is_p [expr {$net eq "out_p"}]
    return [expr {$row * $row_pitch + ($p_is_near == $is_p ? $near : $far)}]
}

# Bleeder rows
set row 0
foreach pattern $rows {
    set y0 [expr {$row * $row_pitch}]
    place cavmix_load_row 0 $y0
    place cavmix_load_dummy [expr {$last_strip + $finger}] $y0
    place cavmix_load_dummy [expr {$first_strip - $finger}] $y0 h

    # Gate strap widened and run out to both vbp trunks above the dummies' gates
    rect m1 $first_strip [expr {$y0 + 2.045}] $last_strip [expr {$y0 + 2.73}]
    rect m1 [expr {-$vbp_x - 0.25}] [expr {$y0 + 2.43}] [expr {$vbp_x + 0.25}] [expr {$y0 + 2.73}]

    # vdd strips down to the rail, out strips up to their tracks
    for {set strip 0} {$strip <= 156} {incr strip} {
        set x [expr {$first_strip + $strip * $finger}]
        if {$strip % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [expr {$y0 - 2.9}] [expr {$x + 0.13}] [expr {$y0 - 2.0}]
        } else {
            set unit [expr {$strip / $unit_fingers}]
            set net [expr {[string index $pattern $unit] eq "A" ? "out_p" : "out_n"}]
            set y [track_y $net $row]
            rect m2 [expr {$x - 0.14}] [expr {$y0 + 0.6}] [expr {$x + 0.14}] [expr {$y + 0.2}]
            via 2 $x $y
        }
    }
    incr row
}

# Tracks in metal3, out_p run to the left trunk and out_n to the right
for {set row 0} {$row < 4} {incr row} {
    set y [track_y out_p $row]
    rect m3 [expr {-$out_x - 0.25}] [expr {$y - $track / 2}] [expr {$last_strip + 0.2}] [expr {$y + $track / 2}]
    via 3 -$out_x $y
    set y [track_y out_n $row]
    rect m3 [expr {$first_strip - 0.2}] [expr {$y - $track / 2}] [expr {$out_x + 0.25}] [expr {$y + $track / 2}]
    via 3 $out_x $y
}

# vdd rails of ntap below each row and above the last
for {set rail 0} {$rail <= 4} {incr rail} {
    set y [expr {$rail * $row_pitch + $rail_offset}]
    tap nsc nsd -70.8 [expr {$y - 0.15}] 70.8 [expr {$y + 0.15}]
    rect m1 [expr {-$vdd_x - 0.25}] [expr {$y - 0.15}] [expr {$vdd_x + 0.25}] [expr {$y + 0.15}]
    foreach side {-1 1} {
        via 1 [expr {$side * $vdd_x}] $y
    }
}
rect nwell -71.5 [expr {$rail_offset - 0.7}] 71.5 [expr {4 * $row_pitch + $rail_offset + 0.7}]

# vbp trunks in metal2 at both ends of the rows
set vbp_top [expr {3 * $row_pitch + 2.73}]
foreach side {-1 1} {
    set x [expr {$side * $vbp_x}]
    rect m2 [expr {$x - 0.25}] 2.43 [expr {$x + 0.25}] $vbp_top
    for {set row 0} {$row < 4} {incr row} {
        via 1 $x [expr {$row * $row_pitch + 2.58}]
    }
}

# Load resistors side by side, vdd end down to the top rail and out end up to metal3
set top_rail [expr {4 * $row_pitch + $rail_offset}]
set out_y [expr {$res_y + 5.2}]
foreach side {-1 1} net {out_p out_n} {
    set x [expr {$side * $res_x}]
    place cavmix_load_res $x $res_y
    rect m2 [expr {$x - 0.3}] [expr {$top_rail - 0.15}] [expr {$x + 0.3}] [expr {$res_y - 3.4}]
    via 1 $x $top_rail
    rect m2 [expr {$x - 0.3}] [expr {$res_y + 3.4}] [expr {$x + 0.3}] [expr {$out_y + 0.2}]
    via 2 $x $out_y
    rect m3 $x [expr {$out_y - 0.2}] [expr {$side * ($out_x + 0.25)}] [expr {$out_y + 0.2}]
    via 3 [expr {$side * $out_x}] $out_y

    # Resistor ring tied to the outer ring in metal1
    rect m1 [expr {$side * ($res_x + 2.5)}] [expr {$res_y - 0.15}] [expr {$side * $ring_x}] [expr {$res_y + 0.15}]
}

# Output caps with bottom plates on the vdd trunks and top plates up from the out trunks
set island_y [expr {$cap_y - 12.85 - 1.7}]
foreach side {-1 1} {
    set x [expr {$side * $cap_x}]
    place cavmix_load_cap_out $x $cap_y

    set xv [expr {$side * $vdd_x}]
    rect m2 [expr {$xv - 0.25}] $rail_offset [expr {$xv + 0.25}] [expr {$cap_y - 8.0}]
    via 2 $xv [expr {$cap_y - 8.2}]
    via 3 $xv [expr {$cap_y - 8.2}]
    via 4 $xv [expr {$cap_y - 8.2}]
    foreach layer {m3 m4} {
        rect $layer [expr {$xv - 0.25}] [expr {$cap_y - 8.45}] [expr {$xv + 0.25}] [expr {$cap_y - 7.95}]
    }

    set xo [expr {$side * $out_x}]
    rect m4 [expr {$xo - 0.25}] [track_y out_p 0] [expr {$xo + 0.25}] [expr {$island_y + 0.2}]
    via 4 $xo $island_y
    rect m5 [expr {$xo - 0.6}] [expr {$island_y - 0.6}] [expr {$xo + 0.6}] [expr {$island_y + 0.6}]
    via 5 $xo $island_y 0.62
    rect m6 [expr {$xo - 0.82}] [expr {$island_y - 0.82}] [expr {$xo + 0.82}] [expr {$cap_y - 10}]
}

# IF cap: top plate joined to the left cap's top plate, bottom plate to the right cap's
place cavmix_load_cap_if 0 $cap_y
rect m6 [expr {-$cap_x + 11}] [expr {$cap_y - 1}] -7 [expr {$cap_y + 1}]
set join_x [expr {$cap_x - 17}]
rect m5 8 [expr {$cap_y - 1}] [expr {$join_x + 0.6}] [expr {$cap_y + 1}]
via 5 $join_x $cap_y 0.62
rect m6 [expr {$join_x - 0.82}] [expr {$cap_y - 1}] [expr {$cap_x - 11}] [expr {$cap_y + 1}]

# Substrate ring of ptap
set ring_bottom -5.0
set ring_top [expr {$cap_y + 15.0}]
foreach {x1 y1 x2 y2} [list \
        -$ring_x $ring_bottom $ring_x $ring_bottom \
        -$ring_x $ring_top $ring_x $ring_top \
        -$ring_x $ring_bottom -$ring_x $ring_top \
        $ring_x $ring_bottom $ring_x $ring_top] {
    tap psc psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}

# Port labels
proc port_label {net layer x y index} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net c $layer
    port make
    port $net index $index
}
port_label vdd m2 -$vdd_x 10.0 1
port_label out_p m4 -$out_x 10.0 2
port_label out_n m4 $out_x 10.0 3
port_label vbp m2 -$vbp_x 10.0 4
port_label vss m1 -$ring_x 10.0 5

file mkdir build/gds
gds write build/gds/cavmix_load.gds
quit -noprompt
