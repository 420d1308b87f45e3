# cavmix_gm: the transconductor pair, its replica stack and the ct decoupling

# Two rows of nine 4-finger units with a shared track channel between them. Both rows
# hold the same pattern, so each column is one device and its stubs run straight
# across the channel.
set pitch 3.0
set pattern ABBARABBA
set row_y {0 7.2}
set drains {-0.51 0.51}
set grounds {-1.02 0 1.02}
set track 0.3

# Column nets (drain gate) and the channel slot of each net, bottom to top
set nets [dict create A {cs_p rf_p} B {cs_n rf_n} R {rep_mid ct}]
set slot [dict create cs_p 2.1 rf_p 2.7 ct 3.3 rep_mid 3.9 rf_n 4.5 cs_n 5.1]

set centre [expr {4 * $pitch}]
set last_unit [expr {8 * $pitch}]

# The kit's via procedures read the box in internal units
units internal
source [file join [file dirname [info script]] common.tcl]

# Stacked vias, with a pad on each metal between them for the minimum area
proc stack {from to x y} {
    for {set level $from} {$level <= $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Row 1 is flipped (row_at), so that both rows face the channel with their gates

proc ptap {x1 y1 x2 y2} {
    box values [expr {min($x1, $x2) - 0.08}]um [expr {min($y1, $y2) - 0.08}]um \
        [expr {max($x1, $x2) + 0.08}]um [expr {max($y1, $y2) + 0.08}]um
    paint psc
    box grow c 0.07um
    paint psd
    paint m1
}

proc label_at {net layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# Pair unit: 4 fingers of 2 um, ground stripes at both ends and in the middle, drain
# vias at the top of the two inner stripes, gate strapped on top
nmos_cell cavmix_gm_unit 2 4 1 -40 0

# Replica unit: the same with 2.1 um fingers
nmos_cell cavmix_gm_replica 2.1 4 1 -40 0

# Dummy: one finger, every terminal on vss
nmos_cell cavmix_gm_dummy 2 1 0 0 0
rect m1 -0.385 -1.0 0.385 1.2

# MR2: one quad pair cut to 16 fingers, in one diffusion
nmos_cell cavmix_gm_cascode 2 16 1 -40 0

load cavmix_gm_match -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict create w 6 l 0.89 nx 1 m 1 bar 0 guard 0]

load cavmix_gm_isolation -silent
box values 0 0 0 0
sg13g2::rppd_draw [dict create w 2 l 1.4 nx 1 m 1 bar 0 guard 0]

load cavmix_gm_decoupling -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [dict create w 48 l 48 m 1 guard 0 doports 0]]

load cavmix_gm -silent
box values 0 0 0 0

# Array: units, ground stripes down to the row's tap, column stubs across the channel
for {set row 0} {$row < 2} {incr row} {
    set flip [expr {$row % 2 ? "v" : "0"}]
    for {set i 0} {$i < 9} {incr i} {
        set x0 [expr {$i * $pitch}]
        set kind [string index $pattern $i]
        box values 0 0 0 0
        if {$kind eq "R"} {
            # the wider unit is moved down so that its gate strap lines up with the others
            getcell cavmix_gm_replica $flip child 0 0 parent ${x0}um [row_at $row -0.05]um
        } else {
            getcell cavmix_gm_unit $flip child 0 0 parent ${x0}um [row_at $row 0]um
        }
        foreach dx $grounds {
            set x [expr {$x0 + $dx}]
            rect m1 [expr {$x - 0.13}] [row_at $row -2.0] [expr {$x + 0.13}] [row_at $row -0.9]
        }
        rect m1 [expr {$x0 - 0.15}] [row_at $row 1.05] [expr {$x0 + 0.15}] [row_at $row 1.5]
        via 1 $x0 [row_at $row 1.35]
    }

    # End dummies, tied by metal1 to the row's tap
    foreach x [list -2.235 [expr {$last_unit + 2.235}]] {
        box values 0 0 0 0
        getcell cavmix_gm_dummy $flip child 0 0 parent ${x}um [row_at $row 0]um
        rect m1 [expr {$x - 0.385}] [row_at $row -2.0] [expr {$x + 0.385}] [row_at $row 1.2]
    }
}

set top_row [lindex $row_y 1]
for {set i 0} {$i < 9} {incr i} {
    set x0 [expr {$i * $pitch}]
    lassign [dict get $nets [string index $pattern $i]] drain gate
    foreach dx $drains {
        set x [expr {$x0 + $dx}]
        rect m2 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] [expr {$top_row - 0.3}]
        via 2 $x [dict get $slot $drain]
    }
    rect m2 [expr {$x0 - 0.1}] 1.2 [expr {$x0 + 0.1}] [expr {$top_row - 1.2}]
    via 2 $x0 [dict get $slot $gate]
}

# Channel tracks in metal3; p nets leave on the left, n nets on the right
set left_end -4.6
set right_end [expr {$last_unit + 4.6}]
foreach {net x1 x2} [list \
        cs_p $left_end [expr {$last_unit + 0.66}] \
        rf_p -4.6 [expr {$last_unit + 0.15}] \
        rf_n [expr {$pitch - 0.15}] [expr {$last_unit + 4.6}] \
        cs_n [expr {$pitch - 0.66}] $right_end] {
    set y [dict get $slot $net]
    rect m3 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
}

# Replica column: ct and rep_mid step up to metal4 beside it
set ct_x [expr {$centre + 0.9}]
set rep_x [expr {$centre - 0.9}]
set y [dict get $slot ct]
rect m3 [expr {$centre - 0.15}] [expr {$y - $track / 2}] [expr {$ct_x + 0.15}] [expr {$y + $track / 2}]
via 3 $ct_x $y
set y [dict get $slot rep_mid]
rect m3 [expr {$rep_x - 0.15}] [expr {$y - $track / 2}] [expr {$centre + 0.66}] [expr {$y + $track / 2}]
via 3 $rep_x $y

# Substrate ring of ptap, with a bar between the array and MR2
set ring_left -3.4
set ring_right [expr {$last_unit + 3.4}]
set ring_bottom -2.0
set ring_middle [row_at 1 -2.0]
set ring_top 14.8
foreach {x1 y1 x2 y2} [list \
        $ring_left $ring_bottom $ring_right $ring_bottom \
        $ring_left $ring_middle $ring_right $ring_middle \
        $ring_left $ring_top $ring_right $ring_top \
        $ring_left $ring_bottom $ring_left $ring_top \
        $ring_right $ring_bottom $ring_right $ring_top] {
    ptap $x1 $y1 $x2 $y2
}

# MR2 above the array: drains (ct) joined in metal1 below it, sources (rep_mid) in
# metal3 above it, gate (vgq) out to the right in metal2
set cascode_y 11.8
box values 0 0 0 0
getcell cavmix_gm_cascode 0 child 0 0 parent ${centre}um ${cascode_y}um
set ct_bar [expr {$cascode_y - 1.7}]
set rep_bar [expr {$cascode_y + 2.0}]
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$centre - 4.08 + 0.51 * $k}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.13}] [expr {$ct_bar - 0.2}] [expr {$x + 0.13}] [expr {$cascode_y - 0.9}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$cascode_y + 0.3}] [expr {$x + 0.1}] $rep_bar
        via 2 $x $rep_bar
    }
}
rect m1 [expr {$centre - 4.21}] [expr {$ct_bar - 0.2}] [expr {$centre + 4.21}] [expr {$ct_bar + 0.2}]
stack 1 3 $ct_x $ct_bar
rect m3 [expr {$centre - 3.72}] [expr {$rep_bar - $track / 2}] [expr {$centre + 3.72}] [expr {$rep_bar + $track / 2}]
via 3 $rep_x $rep_bar
rect m4 [expr {$rep_x - 0.15}] [dict get $slot rep_mid] [expr {$rep_x + 0.15}] $rep_bar

set gate_x [expr {$centre + 4.35}]
set gate_y [expr {$cascode_y + 1.3}]
rect m1 [expr {$centre + 3.9}] [expr {$cascode_y + 1.045}] [expr {$gate_x + 0.15}] [expr {$cascode_y + 1.5}]
via 1 $gate_x $gate_y
rect m2 $gate_x [expr {$gate_y - 0.15}] $right_end [expr {$gate_y + 0.15}]

# R1 and R2 beside the channel, turned so that the rf end faces the array
set match_x 5.2
set match_y 3.6
set ct_run 16.0
foreach {net side} [list rf_p -1 rf_n 1] {
    set x [expr {$side < 0 ? -$match_x : $last_unit + $match_x}]
    box values 0 0 0 0
    getcell cavmix_gm_match 90 child 0 0 parent ${x}um ${match_y}um
    stack 1 2 [expr {$x - $side * 0.725}] [dict get $slot $net]
    set outer [expr {$x + $side * 0.725}]
    stack 1 3 $outer $match_y
    rect m4 [expr {$outer - 0.25}] $match_y [expr {$outer + 0.25}] $ct_run
}

# ct in metal4 over the top of the ring, on to R3 and to C1's top plate
set isolation_x [expr {$last_unit + 8.5}]
set isolation_y 15.0
rect m4 [expr {$ct_x - 0.15}] [dict get $slot ct] [expr {$ct_x + 0.15}] $ct_run
rect m4 [expr {-$match_x - 0.725 - 0.25}] [expr {$ct_run - 0.5}] [expr {$isolation_x + 0.25}] [expr {$ct_run + 0.5}]
box values 0 0 0 0
getcell cavmix_gm_isolation 0 child 0 0 parent ${isolation_x}um ${isolation_y}um
stack 1 3 $isolation_x [expr {$isolation_y + 0.98}]

# C1 above everything: bottom plate to the ring's top bar, top plate to ct through a
# TopMetal1 tab that lands on a Metal5 island over the ct run
set cap_y [expr {$ct_run + 1.6 + 24.6}]
box values 0 0 0 0
getcell cavmix_gm_decoupling 0 child 0 0 parent ${centre}um ${cap_y}um
set island_x [expr {$centre + 10.0}]
rect m5 [expr {$island_x - 1.5}] [expr {$ct_run - 0.9}] [expr {$island_x + 1.5}] [expr {$ct_run + 0.6}]
box values [expr {$island_x - 1.3}]um [expr {$ct_run - 0.4}]um [expr {$island_x - 0.3}]um [expr {$ct_run + 0.4}]um
paint via4
box values [expr {$island_x + 0.4}]um [expr {$ct_run - 0.45}]um [expr {$island_x + 1.2}]um [expr {$ct_run + 0.35}]um
paint via5
rect m6 [expr {$island_x - 0.1}] [expr {$ct_run - 0.9}] [expr {$island_x + 1.7}] [expr {$cap_y - 23.0}]

rect m1 $ring_left [expr {$ring_top - 0.3}] $ring_right [expr {$ring_top + 0.3}]
foreach x {-1.0 1.0 3.0 5.0 7.0} {
    stack 1 4 $x $ring_top
}
rect m5 -1.5 [expr {$ring_top - 0.3}] 7.5 [expr {$cap_y - 24.0}]

# Ports in schematic order
set rf_label [expr {-$match_x + 0.725 + 0.3}]
label_at rf_p m3 $rf_label 2.55 [expr {$rf_label + 0.3}] 2.85
set rf_label [expr {$last_unit + $match_x - 0.725 - 0.6}]
label_at rf_n m3 $rf_label 4.35 [expr {$rf_label + 0.3}] 4.65
label_at cs_p m3 $left_end 1.95 [expr {$left_end + 0.3}] 2.25
label_at cs_n m3 [expr {$right_end - 0.3}] 4.95 $right_end 5.25
label_at ct m4 0.0 [expr {$ct_run - 0.4}] 1.0 [expr {$ct_run + 0.4}]
label_at ib_rep m1 [expr {$isolation_x - 0.5}] [expr {$isolation_y - 1.06}] \
    [expr {$isolation_x + 0.5}] [expr {$isolation_y - 0.9}]
label_at vgq m2 [expr {$right_end - 0.3}] [expr {$gate_y - 0.15}] $right_end [expr {$gate_y + 0.15}]
label_at vss m1 [expr {$ring_left - 0.15}] 0.0 [expr {$ring_left + 0.15}] 0.5
foreach net {rf_p rf_n cs_p cs_n ct ib_rep vgq vss} index {1 2 3 4 5 6 7 8} {
    port $net index $index
}

file mkdir build/gds
gds write build/gds/cavmix_gm.gds
quit -noprompt
