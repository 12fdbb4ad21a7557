# tank_core drawn from the kit's device generators; writes build/layout/tank_core.mag and .gds

# device sizes: total width and finger count, as in the schematic
set pair_w 48
set pair_l 0.13
set pair_nf 12
set tail_w 192
set tail_l 1
set tail_nf 24
set diode_w 12
set diode_l 1
set diode_nf 2
set var_w 380
set var_l 0.5
set var_nf 76
set var_rows 2
set mim_side 26.8
set mim_m 2

# geometry of the kit's generator (sg13g2::ruleset)
set diffcont [dict get $sg13g2::ruleset gate_to_diffcont]
set polycont [dict get $sg13g2::ruleset gate_to_polycont]

# finger widths
set pair_wf [expr {double($pair_w) / $pair_nf}]
set tail_wf [expr {double($tail_w) / $tail_nf}]
set diode_wf [expr {double($diode_w) / $diode_nf}]
set var_wf [expr {double($var_w) / $var_nf}]

# floorplan in um, from the bottom tap strip up; x = 0 is the axis of symmetry
# Poly ends 0.37 um past a finger, and each row keeps 1 um from there to its vss tap strips.
set tail_half [expr {max($tail_wf, $diode_wf) / 2.0 + 0.37}]
set tail_y [expr {0.62 + 1.0 + $tail_half}]
set middle_tap [expr {$tail_y + $tail_half + 1.0}]
set pair_y [expr {$middle_tap + 0.62 + 1.0 + $pair_wf / 2.0 + 0.37}]
set top_tap [expr {$pair_y + $pair_wf / 2.0 + 0.37 + 1.0}]
set taps [list 0 $middle_tap $top_tap]
set well_y [expr {$top_tap + 0.62 + 2.0}]
set unit_gap 0.5
set tank_x 4.0
set mim_gap 4.0

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# via stack from metal$from to metal$to over one rectangle
proc via_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

# p+ tap strip with its metal1
proc tap_strip {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# one generated NMOS with its lower-left corner at x y; returns its centre
# From l = 0.42 um up the generator runs the stripe vias to 0.105 um of the gate strap
# on metal2 (M2.b), so there they cover 90 % of the stripe.
proc place_nmos {name x y w l nf} {
    set cover [expr {$l >= 0.42 ? 90 : 100}]
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf guard 0 conn_gates 1 doports 0 \
        viasrc $cover viadrn $cover
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc cell_width {l nf} {
    global diffcont
    return [expr {$nf * ($l + 2 * $diffcont) + 0.3}]
}

# x of source/drain stripe k (0 to nf) and of gate k (0 to nf-1)
proc stripe_x {cx l nf k} {
    global diffcont
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 2 * $diffcont)}]
}

proc gate_x {cx l nf k} {
    global diffcont
    return [expr {$cx + ($k - ($nf - 1) / 2.0) * ($l + 2 * $diffcont)}]
}

# via2 from stripe k onto the metal3 track between y1 and y2
proc stripe_via {cx l nf k y1 y2} {
    set x [stripe_x $cx $l $nf $k]
    paint_box via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

proc gate_via {x y} {
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

foreach {count fingers} [list $pair_nf 4 $tail_nf 2 $var_nf $var_rows] {
    if {$count % $fingers != 0} {
        error "finger count $count does not split into groups of $fingers"
    }
}

# the varactor rows set the width, the isolated well and the vss spines just outside it
set row_nf [expr {$var_nf / $var_rows}]
set var_cell [cell_width $var_l $row_nf]
set inner [expr {$tank_x + 1.5}]
set outer [expr {$inner + $var_cell}]
set vtune_x [expr {$outer + 1.0}]
set well_half [expr {$vtune_x + 1.5}]
set vss_x [expr {$well_half + 2.0}]
set row_pitch [expr {$var_wf + 2.56}]

file mkdir build/layout
cd build/layout
load tank_core
units microns
snap internal
box values 0 0 0 0

# tail row: MT in two-finger units, MD's single fingers interdigitated
set tail_units [expr {$tail_nf / 2}]
set groups [expr {$diode_nf + 1}]
if {$tail_units % $groups != 0} {
    error "$tail_units tail units do not split into $groups groups around the diode fingers"
}
set tail_cell [cell_width $tail_l 2]
set diode_cell [cell_width $diode_l 1]
set pattern {}
for {set group 0} {$group < $groups} {incr group} {
    if {$group > 0} {lappend pattern D}
    for {set unit 0} {$unit < $tail_units / $groups} {incr unit} {lappend pattern T}
}
set row_width [expr {$tail_units * $tail_cell + $diode_nf * $diode_cell + ([llength $pattern] - 1) * $unit_gap}]
set x [expr {-$row_width / 2.0}]
set gate_line [expr {$tail_y + $tail_wf / 2.0 + $polycont}]
set index 0
foreach kind $pattern {
    if {$kind eq "T"} {
        lassign [place_nmos mt$index $x [expr {$tail_y - $tail_wf / 2.0 - 0.37}] $tail_wf $tail_l 2] cx cy
        stripe_via $cx $tail_l 2 0 [expr {$tail_y + 1.1}] [expr {$tail_y + 2.5}]
        stripe_via $cx $tail_l 2 2 [expr {$tail_y + 1.1}] [expr {$tail_y + 2.5}]
        stripe_via $cx $tail_l 2 1 [expr {$tail_y - 0.7}] [expr {$tail_y + 0.7}]
        gate_via [gate_x $cx $tail_l 2 0] $gate_line
        gate_via [gate_x $cx $tail_l 2 1] $gate_line
        set x [expr {$x + $tail_cell + $unit_gap}]
    } else {
        lassign [place_nmos md$index $x [expr {$tail_y - $diode_wf / 2.0 - 0.37}] $diode_wf $diode_l 1] cx cy
        stripe_via $cx $diode_l 1 0 [expr {$tail_y - 2.5}] [expr {$tail_y - 1.1}]
        stripe_via $cx $diode_l 1 1 [expr {$tail_y - 0.7}] [expr {$tail_y + 0.7}]
        # diode gate strip sits lower than the tail's: a metal3 stub up to the gate line,
        # and a metal4 link down to the itail track
        set strip [expr {$tail_y + $diode_wf / 2.0 + $polycont}]
        gate_via $cx $strip
        paint_box m3 [expr {$cx - 0.3}] [expr {$strip - 0.145}] [expr {$cx + 0.3}] [expr {$gate_line + 0.145}]
        paint_box m4 [expr {$cx - 0.4}] [expr {$tail_y - 2.5}] [expr {$cx + 0.4}] [expr {$gate_line + 0.145}]
        paint_box via3 [expr {$cx - 0.3}] [expr {$tail_y - 2.4}] [expr {$cx + 0.3}] [expr {$tail_y - 1.2}]
        paint_box via3 [expr {$cx - 0.2}] [expr {$strip}] [expr {$cx + 0.2}] [expr {$gate_line + 0.1}]
        lappend diode_x $cx
        set x [expr {$x + $diode_cell + $unit_gap}]
    }
    incr index
}
set tail_edge [expr {$row_width / 2.0}]
paint_box m3 [expr {-$tail_edge}] [expr {$tail_y + 1.1}] $tail_edge [expr {$tail_y + 2.5}]
paint_box m3 [expr {-$vss_x - 0.5}] [expr {$tail_y - 0.7}] [expr {$vss_x + 0.5}] [expr {$tail_y + 0.7}]
paint_box m3 [expr {-$tail_edge}] [expr {$tail_y - 2.5}] $tail_edge [expr {$tail_y - 1.1}]
paint_box m3 [expr {-$tail_edge}] [expr {$gate_line - 0.145}] $tail_edge [expr {$gate_line + 0.145}]

# pair row: ABBA common centroid, a shorted dummy at each end
set pair_cell [cell_width $pair_l 2]
set pattern D
for {set group 0} {$group < $pair_nf / 4} {incr group} {lappend pattern A B B A}
lappend pattern D
set pitch [expr {$pair_cell + $unit_gap}]
set first [expr {-([llength $pattern] - 1) * $pitch / 2.0}]
set gate_top [expr {$pair_y + $pair_wf / 2.0 + $polycont}]
set gate_bottom [expr {$pair_y - $pair_wf / 2.0 - $polycont}]
set index 0
foreach kind $pattern {
    set cx [expr {$first + $index * $pitch}]
    place_nmos m$kind$index [expr {$cx - $pair_cell / 2.0}] [expr {$pair_y - $pair_wf / 2.0 - 0.37}] $pair_wf $pair_l 2
    switch $kind {
        A {
            stripe_via $cx $pair_l 2 0 [expr {$pair_y + 0.85}] [expr {$pair_y + 1.75}]
            stripe_via $cx $pair_l 2 2 [expr {$pair_y + 0.85}] [expr {$pair_y + 1.75}]
            gate_via $cx $gate_top
        }
        B {
            stripe_via $cx $pair_l 2 0 [expr {$pair_y - 1.75}] [expr {$pair_y - 0.85}]
            stripe_via $cx $pair_l 2 2 [expr {$pair_y - 1.75}] [expr {$pair_y - 0.85}]
            gate_via $cx $gate_bottom
        }
        D {
            # every terminal on vss, down to the tap strip below the row
            set half [expr {$pair_cell / 2.0}]
            paint_box m2 [expr {$cx - $half}] [expr {$gate_bottom - 0.145}] [expr {$cx + $half}] [expr {$gate_top + 0.145}]
            paint_box m1 [expr {$cx - $half}] $middle_tap [expr {$cx + $half}] [expr {$gate_top + 0.105}]
        }
    }
    if {$kind ne "D"} {
        stripe_via $cx $pair_l 2 1 [expr {$pair_y - 0.45}] [expr {$pair_y + 0.45}]
    }
    incr index
}
set pair_edge [expr {-$first + $pair_cell / 2.0}]
paint_box m3 [expr {-$pair_edge}] [expr {$pair_y + 0.85}] $pair_edge [expr {$pair_y + 1.75}]
paint_box m3 [expr {-$pair_edge}] [expr {$pair_y - 0.45}] $pair_edge [expr {$pair_y + 0.45}]
paint_box m3 [expr {-$pair_edge}] [expr {$pair_y - 1.75}] $pair_edge [expr {$pair_y - 0.85}]
paint_box m3 [expr {-$pair_edge}] [expr {$gate_top - 0.145}] $pair_edge [expr {$gate_top + 0.145}]
paint_box m3 [expr {-$pair_edge}] [expr {$gate_bottom - 0.145}] $pair_edge [expr {$gate_bottom + 0.145}]

# substrate taps on vss, below, between and above the rows
foreach y $taps {
    tap_strip [expr {-$vss_x + 1.0}] $y [expr {$vss_x - 1.0}] [expr {$y + 0.62}]
    foreach side {-1 1} {
        set x [expr {$side * $vss_x}]
        paint_box m1 [expr {min($x - 0.5, $side * ($vss_x - 1.1))}] $y [expr {max($x + 0.5, $side * ($vss_x - 1.1))}] [expr {$y + 0.62}]
        via_stack 1 4 [expr {$x - 0.4}] [expr {$y + 0.11}] [expr {$x + 0.4}] [expr {$y + 0.51}]
    }
}

# tail to the pair's sources, tank spines through the pair row
paint_box m4 -0.4 [expr {$tail_y + 1.1}] 0.4 [expr {$pair_y + 0.45}]
paint_box via3 -0.3 [expr {$tail_y + 1.2}] 0.3 [expr {$tail_y + 2.4}]
paint_box via3 -0.3 [expr {$pair_y - 0.35}] 0.3 [expr {$pair_y + 0.35}]
set well_top [expr {$well_y + 2.0 + $var_rows * $row_pitch + 0.62}]
set mim_y [expr {$well_top + 3.0}]
set stack_y [expr {$mim_y - 1.5}]
# tankp on the left, tankn on the right
foreach {side drain gate} [list -1 [expr {$pair_y + 1.3}] $gate_bottom 1 [expr {$pair_y - 1.3}] $gate_top] {
    set x [expr {$side * $tank_x}]
    paint_box m4 [expr {$x - 0.5}] [expr {$gate_bottom - 0.3}] [expr {$x + 0.5}] [expr {$stack_y + 0.5}]
    paint_box via3 [expr {$x - 0.4}] [expr {$drain - 0.35}] [expr {$x + 0.4}] [expr {$drain + 0.35}]
    paint_box via3 [expr {$x - 0.4}] [expr {$gate - 0.1}] [expr {$x + 0.4}] [expr {$gate + 0.1}]
}

# varactor bank: each half in rows, mirrored about the axis, in one isolated p-well
set bank_y [expr {$well_y + 1.0}]
for {set row 0} {$row <= $var_rows} {incr row} {
    set tap_y [expr {$bank_y + $row * $row_pitch}]
    tap_strip [expr {-$outer - 0.3}] $tap_y [expr {$outer + 0.3}] [expr {$tap_y + 0.62}]
    foreach side {-1 1} {
        set x [expr {$side * $vtune_x}]
        paint_box m1 [expr {$x - 0.4}] $tap_y [expr {$x + 0.4}] [expr {$tap_y + 0.62}]
        paint_box m1 [expr {min($x, $side * $outer)}] $tap_y [expr {max($x, $side * $outer)}] [expr {$tap_y + 0.62}]
        via_stack 1 4 [expr {$x - 0.3}] [expr {$tap_y + 0.11}] [expr {$x + 0.3}] [expr {$tap_y + 0.51}]
    }
}
for {set row 0} {$row < $var_rows} {incr row} {
    set cy [expr {$bank_y + $row * $row_pitch + 0.62 + 0.6 + $var_wf / 2.0 + 0.37}]
    set gate_high [expr {$cy + $var_wf / 2.0 + $polycont}]
    set gate_low [expr {$cy - $var_wf / 2.0 - $polycont}]
    foreach {half side} {1 -1 2 1} {
        set cx [expr {$side * ($inner + $var_cell / 2.0)}]
        place_nmos mv${half}_$row [expr {$cx - $var_cell / 2.0}] [expr {$cy - $var_wf / 2.0 - 0.37}] $var_wf $var_l $row_nf
        for {set k 0} {$k <= $row_nf} {incr k} {
            stripe_via $cx $var_l $row_nf $k [expr {$cy - 1.9}] [expr {$cy + 1.9}]
        }
        for {set k 0} {$k < $row_nf} {incr k} {
            gate_via [gate_x $cx $var_l $row_nf $k] $gate_high
            gate_via [gate_x $cx $var_l $row_nf $k] $gate_low
        }
        set x_in [expr {$side * ($tank_x - 0.5)}]
        set x_out [expr {$side * ($vtune_x + 0.5)}]
        set x_row [expr {$side * $inner}]
        paint_box m3 [expr {min($x_out, $x_row)}] [expr {$cy - 1.9}] [expr {max($x_out, $x_row)}] [expr {$cy + 1.9}]
        paint_box m3 [expr {$side * $outer}] [expr {$gate_high - 0.145}] $x_in [expr {$gate_high + 0.145}]
        paint_box m3 [expr {$side * $outer}] [expr {$gate_low - 0.145}] $x_in [expr {$gate_low + 0.145}]
        set x [expr {$side * $tank_x}]
        foreach gate [list $gate_high $gate_low] {
            paint_box via3 [expr {$x - 0.4}] [expr {$gate - 0.1}] [expr {$x + 0.4}] [expr {$gate + 0.1}]
        }
        set x [expr {$side * $vtune_x}]
        paint_box via3 [expr {$x - 0.3}] [expr {$cy - 1.8}] [expr {$x + 0.3}] [expr {$cy + 1.8}]
    }
}
foreach side {-1 1} {
    set x [expr {$side * $vtune_x}]
    paint_box m4 [expr {$x - 0.5}] [expr {$bank_y - 0.1}] [expr {$x + 0.5}] [expr {$bank_y + $var_rows * $row_pitch + 0.72}]
}

# isolated p-well
# The generator's deep n-well fails nmosi.b and nmosi.d, so it is painted 0.3 um wider: the n-well
# ring then overlaps it by 0.665 um (0.62) and every active sits at least 1.3 um inside (1.24).
box values [expr {-$well_half}] $well_y $well_half $well_top
sg13g2::deep_nwell_draw
paint_box dnwell [expr {-$well_half - 0.3}] [expr {$well_y - 0.3}] [expr {$well_half + 0.3}] [expr {$well_top + 0.3}]
set dnwell_w [expr {2 * $well_half + 0.6}]
set dnwell_l [expr {$well_top - $well_y + 0.6}]
puts "deep n-well drawn: w = [format %.2f $dnwell_w] um, l = [format %.2f $dnwell_l] um"

# the isolbox of the stage netlist stands for this well, so it must carry the same size
set netlist [open ../../spice/resonator.sp]
set stage [read $netlist]
close $netlist
if {![regexp {isolbox l=([0-9.]+)u w=([0-9.]+)u} $stage -> iso_l iso_w]
    || abs($iso_l - $dnwell_l) > 0.005 || abs($iso_w - $dnwell_w) > 0.005} {
    error "spice/resonator.sp needs isolbox l=[format %.2f $dnwell_l]u w=[format %.2f $dnwell_w]u"
}

# MIM tank capacitors: C1 left on tankp, C2 right on tankn, bottom plates on vss
set mim_cell [expr {$mim_side + 1.2}]
foreach {name side} {c1 -1 c2 1} {
    set x [expr {$side > 0 ? $mim_gap / 2.0 : -$mim_gap / 2.0 - $mim_cell}]
    for {set unit 0} {$unit < $mim_m} {incr unit} {
        set y [on_grid [expr {$mim_y + $unit * ($mim_cell + 2.0)}]]
        box values [on_grid $x] $y [on_grid $x] $y
        magic::gencell sg13g2::cap_cmim ${name}_$unit w $mim_side l $mim_side
    }
    set mim_top [expr {$mim_y + $mim_m * $mim_cell + ($mim_m - 1) * 2.0}]
    set edge [expr {$side > 0 ? $x + $mim_cell : $x}]
    paint_box m5 [expr {min($edge, $side * ($vss_x + 0.5))}] $mim_y [expr {max($edge, $side * ($vss_x + 0.5))}] $mim_top
    set x [expr {$side * $vss_x}]
    paint_box via4 [expr {$x - 0.4}] [expr {$mim_y + 0.5}] [expr {$x + 0.4}] [expr {$mim_top - 0.5}]
    set x [expr {$side * $tank_x}]
    paint_box m5 [expr {$x - 0.5}] [expr {$stack_y - 0.5}] [expr {$x + 0.5}] [expr {$stack_y + 0.5}]
    paint_box via4 [expr {$x - 0.4}] [expr {$stack_y - 0.4}] [expr {$x + 0.4}] [expr {$stack_y + 0.4}]
    paint_box via5 [expr {$x - 0.35}] [expr {$stack_y - 0.35}] [expr {$x + 0.35}] [expr {$stack_y + 0.35}]
    paint_box m6 [expr {$x - 1.0}] [expr {$stack_y - 1.0}] [expr {$x + 1.0}] [expr {$mim_top - 1.2}]
}

# vss spines, from the bottom tap to the MIM bottom plates
foreach side {-1 1} {
    set x [expr {$side * $vss_x}]
    paint_box m4 [expr {$x - 0.5}] [lindex $taps 0] [expr {$x + 0.5}] $mim_top
    paint_box via3 [expr {$x - 0.4}] [expr {$tail_y - 0.6}] [expr {$x + 0.4}] [expr {$tail_y + 0.6}]
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}
pin tankp metal4 [expr {-$tank_x - 0.5}] [expr {$pair_y + 3.0}] [expr {-$tank_x + 0.5}] [expr {$pair_y + 4.0}]
pin tankn metal4 [expr {$tank_x - 0.5}] [expr {$pair_y + 3.0}] [expr {$tank_x + 0.5}] [expr {$pair_y + 4.0}]
pin vtune metal4 [expr {-$vtune_x - 0.5}] $bank_y [expr {-$vtune_x + 0.5}] [expr {$bank_y + 1.0}]
pin itail metal4 [expr {[lindex $diode_x 0] - 0.4}] [expr {$tail_y - 2.5}] [expr {[lindex $diode_x 0] + 0.4}] [expr {$tail_y - 1.1}]
pin vdd metal1 [expr {-$well_half - 0.1}] [expr {$well_y + 2.0}] [expr {-$well_half + 0.04}] [expr {$well_y + 4.0}]
pin vss metal4 [expr {-$vss_x - 0.5}] [expr {$tail_y - 0.7}] [expr {-$vss_x + 0.5}] [expr {$tail_y + 0.7}]

cellname delete "(UNNAMED)"
writeall force
gds write tank_core
quit -noprompt
