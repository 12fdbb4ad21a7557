# tank_core drawn from the kit's device generators; writes build/layout/tank_core.mag and .gds

# device sizes: total width and finger count, as in the schematic
set pair_w 96
set pair_l 0.13
set pair_nf 24
set tail_w 256
set tail_l 2
set tail_nf 16
set diode_w 16
set diode_l 2
set diode_nf 1
set var_w 1230
set var_l 0.2
set var_nf 246
set var_rows 6
set mim_w 26
set mim_l 13.5
set mim_m 2

# Tank paths per half at the sizes above, by hand, from the kit's sheet and via figures
# ("SG13G2 Process Specification", section 2.13 for TopMetal2 11, TopMetal1 18, Metal2 to
# Metal5 88 mohm/sq, section 2.14 for TopVia2 1.1, TopVia1 2.2, Via1 to Via4 9 ohm a cut and
# 15 ohm a gate contact). The port sits on TopMetal2 at the top edge of the MIM column, and
# TopMetal2 and TopMetal1 in parallel give 6.8 mohm/sq.
#   port to the MIM top plates, 0.0095 ohm: the plates along the 32 um column, loaded evenly
#   (3 mohm), 165 TopVia2 cuts over it (7 mohm)
#   port to the varactor gates, 0.07 ohm: the plates up over the bank (5 mohm), 231 TopVia2
#   (5 mohm), 1248 TopVia1 (2 mohm), 1344 cuts each of Via4, Via3 and Via2 in seven gate bands
#   (20 mohm), 1164 Via1 (8 mohm), 492 gate contacts (30 mohm)
#   port to the pair's gates, 0.9 ohm for all, 9.9 ohm to the farthest unit: the plates down to
#   the pair (10 mohm), 40 TopVia2 and 66 TopVia1 on the own half's metal5 bus (60 mohm), up to
#   20 um of that bus (0.64 ohm), then per unit 12 Via4 (0.75 ohm), 8 Via3 and 8 Via2 (2.25 ohm),
#   4 Via1 (2.25 ohm) and 4 gate contacts (3.75 ohm)
# Between the halves the MIM bottom plates meet through the metal5 plate (0.06 ohm) and the
# varactors' channels through their contacts, vias and the vtune sheets (0.06 ohm).

# geometry of the kit's generator (sg13g2::ruleset)
set diffcont [dict get $sg13g2::ruleset gate_to_diffcont]
set polycont [dict get $sg13g2::ruleset gate_to_polycont]

# finger widths
set pair_wf [expr {double($pair_w) / $pair_nf}]
set tail_wf [expr {double($tail_w) / $tail_nf}]
set diode_wf [expr {double($diode_w) / $diode_nf}]
set var_wf [expr {double($var_w) / $var_nf}]

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# via stack from metal$from to metal$to over one rectangle
proc via_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

# Single cuts on a grid over a rectangle. The extraction reads a via box back from the GDS as one
# contact with one node at its centre, which squeezes a whole plate's current through that point,
# so the tank nets lay their vias as grids of single cuts: TopVia1 0.5 um, TopVia2 1.2 um and Via1
# to Via4 0.3 um apart.
proc cuts {layer x1 y1 x2 y2} {
    switch $layer {
        via5 {set size 0.62; set pitch 0.92}
        via6 {set size 1.9; set pitch 2.1}
        default {set size 0.2; set pitch 0.49}
    }
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set columns [expr {int(($x2 - $x1 - $size) / $pitch + 1e-6) + 1}]
    set rows [expr {int(($y2 - $y1 - $size) / $pitch + 1e-6) + 1}]
    if {$columns < 1 || $rows < 1} {
        error "no $layer cut fits in [format %.3f [expr {$x2 - $x1}]] x [format %.3f [expr {$y2 - $y1}]] um"
    }
    set left [on_grid [expr {($x1 + $x2 - ($columns - 1) * $pitch - $size) / 2.0}]]
    set bottom [on_grid [expr {($y1 + $y2 - ($rows - 1) * $pitch - $size) / 2.0}]]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$left + $column * $pitch}]
            set y [expr {$bottom + $row * $pitch}]
            box values $x $y [expr {$x + $size}] [expr {$y + $size}]
            paint $layer
        }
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

# Poly bars across the gate heads at both ends of a device, joining its fingers' gates. Metal
# straps carry the current; the bars only let the extraction see one gate node per device and
# keep the tank nets' resistor network small.
proc gate_bars {cx cy w l nf} {
    set head [expr {max($l, 0.3) / 2.0}]
    set x1 [expr {[gate_x $cx $l $nf 0] - $head}]
    set x2 [expr {[gate_x $cx $l $nf [expr {$nf - 1}]] + $head}]
    foreach side {-1 1} {
        set edge [expr {$cy + $side * $w / 2.0}]
        paint_box poly $x1 [expr {$edge + $side * 0.14}] $x2 [expr {$edge + $side * 0.37}]
    }
}

# via2 from stripe k onto the metal3 track between y1 and y2
proc stripe_via {cx l nf k y1 y2} {
    set x [stripe_x $cx $l $nf $k]
    paint_box via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

proc gate_via {x y} {
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# three metal3 tracks over a row of finger width wf: lower, middle and upper, as offsets from its centre
proc tracks {wf} {
    set edge [expr {$wf / 2.0 - 0.25}]
    set third [expr {(2 * $edge - 0.8) / 3.0}]
    return [list [expr {-$edge}] [expr {-$edge + $third}] [expr {-$third / 2.0}] [expr {$third / 2.0}] \
        [expr {$edge - $third}] $edge]
}

# group sizes that add up to count and read the same from both ends
proc symmetric_groups {count groups} {
    set sizes [lrepeat $groups [expr {$count / $groups}]]
    set extra [expr {$count % $groups}]
    set middle [expr {$groups / 2}]
    if {$extra % 2} {
        if {$groups % 2 == 0} {
            error "$count units do not split symmetrically into $groups groups"
        }
        lset sizes $middle [expr {[lindex $sizes $middle] + 1}]
        incr extra -1
    }
    for {set step 1} {$extra > 0} {incr step} {
        foreach index [list [expr {$middle - $step}] [expr {$middle + $step - ($groups % 2 == 0)}]] {
            lset sizes $index [expr {[lindex $sizes $index] + 1}]
        }
        incr extra -2
    }
    return $sizes
}

foreach {count fingers} [list $pair_nf 4 $tail_nf 2 $var_nf $var_rows] {
    if {$count % $fingers != 0} {
        error "finger count $count does not split into groups of $fingers"
    }
}

# floorplan in um, from the bottom tap strip up; x = 0 is the axis of symmetry
# Poly ends 0.37 um past a finger. The pair's gate pads reach 0.915 um past its fingers.
set tail_half [expr {max($tail_wf, $diode_wf) / 2.0 + 0.37}]
set tail_y [expr {0.62 + 1.0 + $tail_half}]
set middle_tap [expr {$tail_y + $tail_half + 1.0}]
set pair_reach [expr {$pair_wf / 2.0 + 0.915}]
set pair_y [expr {$middle_tap + 0.62 + 1.0 + $pair_reach}]
set top_tap [expr {$pair_y + $pair_reach + 1.0}]
set taps [list 0 $middle_tap $top_tap]
set unit_gap 0.5

# MIM columns: C1 left of the axis on tankp, C2 right on tankn, one Metal5 bottom plate under both
set cap_w [expr {$mim_w + 1.2}]
set cap_l [expr {$mim_l + 1.2}]
set mim_gap 0.8
set mim_y [expr {$top_tap + 0.62 + 1.0}]
set mim_top [expr {$mim_y + $mim_m * $cap_l}]
set mim_edge [expr {$mim_gap / 2.0 + $cap_w - 0.6}]

# varactor bank: rows of row_nf fingers per half, gate bands between and beside the rows
# Six rows of 41 keep a half's bank 24 um wide, inside its tank plate.
set row_nf [expr {$var_nf / $var_rows}]
set var_cell [cell_width $var_l $row_nf]
set var_gap 2.0
set var_pitch [expr {$var_wf + $var_gap}]
set x_in 1.21
set x_out [expr {$x_in + $var_cell}]
set tap_x [expr {$x_out + 1.21}]
set well_half [expr {$tap_x + 1.31}]
set well_y [expr {$mim_top + 2.0}]
set bank_y [expr {$well_y + 1.0}]
set bank_top [expr {$bank_y + $var_rows * $var_pitch + $var_gap}]
set well_top [expr {$bank_top + 1.0}]

# pair row
set pair_cell [cell_width $pair_l 2]
set pitch [expr {$pair_cell + $unit_gap}]
set units [expr {$pair_nf + 2}]
set first [expr {-($units - 1) * $pitch / 2.0}]
set pair_edge [expr {-$first + $pair_cell / 2.0}]
set active_edge [expr {$pair_edge - $pitch}]
set link_x [expr {$pair_edge + 0.8}]

# tank plates on TopMetal1 and TopMetal2, one per half; TopMetal2 keeps 5 um off the axis (TM2.bR)
# Each plate must stay under 30 um wide, or the kit's rules ask for slits in it (Slt.c).
set plate_x [expr {max($mim_edge, $x_out + 0.32, $active_edge + 0.32)}]
if {$plate_x - 1.0 >= 30.0} {
    error "tank plates [format %.2f [expr {$plate_x - 1.0}]] um wide would need slits"
}
set plate_y1 [expr {$pair_y - $pair_reach - 0.5}]
set plate_y2 [expr {$bank_top + 0.5}]
set vss_x [expr {max($link_x + 1.5, $mim_edge + 1.6, $well_half + 0.5)}]

file mkdir build/layout
cd build/layout
load tank_core
units microns
snap internal
box values 0 0 0 0

# tail row: MT in two-finger units, MD's single fingers interdigitated
set tail_units [expr {$tail_nf / 2}]
set pattern {}
set group 0
foreach size [symmetric_groups $tail_units [expr {$diode_nf + 1}]] {
    if {$group > 0} {lappend pattern D}
    for {set unit 0} {$unit < $size} {incr unit} {lappend pattern T}
    incr group
}
set tail_cell [cell_width $tail_l 2]
set diode_cell [cell_width $diode_l 1]
set row_width [expr {$tail_units * $tail_cell + $diode_nf * $diode_cell + ([llength $pattern] - 1) * $unit_gap}]
lassign [tracks $tail_wf] itail_low itail_high vss_low vss_high drain_low drain_high
set x [expr {-$row_width / 2.0}]
set gate_line [expr {$tail_y + $tail_wf / 2.0 + $polycont}]
set index 0
foreach kind $pattern {
    if {$kind eq "T"} {
        lassign [place_nmos mt$index $x [expr {$tail_y - $tail_wf / 2.0 - 0.37}] $tail_wf $tail_l 2] cx cy
        stripe_via $cx $tail_l 2 0 [expr {$tail_y + $drain_low}] [expr {$tail_y + $drain_high}]
        stripe_via $cx $tail_l 2 2 [expr {$tail_y + $drain_low}] [expr {$tail_y + $drain_high}]
        stripe_via $cx $tail_l 2 1 [expr {$tail_y + $vss_low}] [expr {$tail_y + $vss_high}]
        gate_via [gate_x $cx $tail_l 2 0] $gate_line
        gate_via [gate_x $cx $tail_l 2 1] $gate_line
        set x [expr {$x + $tail_cell + $unit_gap}]
    } else {
        lassign [place_nmos md$index $x [expr {$tail_y - $diode_wf / 2.0 - 0.37}] $diode_wf $diode_l 1] cx cy
        stripe_via $cx $diode_l 1 0 [expr {$tail_y + $itail_low}] [expr {$tail_y + $itail_high}]
        stripe_via $cx $diode_l 1 1 [expr {$tail_y + $vss_low}] [expr {$tail_y + $vss_high}]
        # A diode gate strip lower than the tail's reaches the gate line by a metal3 stub. A metal4
        # link joins the gate line to the itail track below.
        set strip [expr {$tail_y + $diode_wf / 2.0 + $polycont}]
        gate_via $cx $strip
        paint_box m3 [expr {$cx - 0.3}] [expr {$strip - 0.145}] [expr {$cx + 0.3}] [expr {$gate_line + 0.145}]
        paint_box m4 [expr {$cx - 0.4}] [expr {$tail_y + $itail_low}] [expr {$cx + 0.4}] [expr {$gate_line + 0.145}]
        paint_box via3 [expr {$cx - 0.31}] [expr {$tail_y + $itail_low + 0.1}] [expr {$cx + 0.31}] [expr {$tail_y + $itail_high - 0.1}]
        paint_box via3 [expr {$cx - 0.31}] [expr {$gate_line - 0.1}] [expr {$cx + 0.31}] [expr {$gate_line + 0.1}]
        lappend diode_x $cx
        set x [expr {$x + $diode_cell + $unit_gap}]
    }
    incr index
}
# The itail track and the gate line end past the outer gate vias, which keeps them clear of the
# links to the pair at the ends of a row of long fingers.
set tail_edge [expr {($row_width - $tail_cell) / 2.0 + [gate_x 0 $tail_l 2 1] + 0.3}]
paint_box m3 [expr {-$link_x - 0.5}] [expr {$tail_y + $drain_low}] [expr {$link_x + 0.5}] [expr {$tail_y + $drain_high}]
paint_box m3 [expr {-$vss_x - 0.5}] [expr {$tail_y + $vss_low}] [expr {$vss_x + 0.5}] [expr {$tail_y + $vss_high}]
paint_box m3 [expr {-$tail_edge}] [expr {$tail_y + $itail_low}] $tail_edge [expr {$tail_y + $itail_high}]
paint_box m3 [expr {-$tail_edge}] [expr {$gate_line - 0.145}] $tail_edge [expr {$gate_line + 0.145}]

# pair row: ABBA common centroid, a shorted dummy at each end
# Drains of A (M1) and gates of B (M2) are tankp, the rest tankn. Each active unit carries a
# metal4 strip on its gate net that joins its gate pads at both finger ends, the other device's
# drain track and that net's metal5 bus: tankp above the row centre, tankn below.
set pattern D
for {set group 0} {$group < $pair_nf / 4} {incr group} {lappend pattern A B B A}
lappend pattern D
lassign [tracks $pair_wf] lower_low lower_high source_low source_high upper_low upper_high
set gate_top [expr {$pair_y + $pair_wf / 2.0 + $polycont}]
set gate_bottom [expr {$pair_y - $pair_wf / 2.0 - $polycont}]
set index 0
foreach kind $pattern {
    set cx [expr {$first + $index * $pitch}]
    place_nmos m$kind$index [expr {$cx - $pair_cell / 2.0}] [expr {$pair_y - $pair_wf / 2.0 - 0.37}] $pair_wf $pair_l 2
    set half [expr {$pair_cell / 2.0}]
    if {$kind eq "D"} {
        # every terminal on vss, down to the tap strip below the row
        paint_box m2 [expr {$cx - $half}] [expr {$gate_bottom - 0.145}] [expr {$cx + $half}] [expr {$gate_top + 0.145}]
        paint_box m1 [expr {$cx - $half}] $middle_tap [expr {$cx + $half}] [expr {$gate_top + 0.105}]
        incr index
        continue
    }
    if {$kind eq "A"} {
        set drain [list $upper_low $upper_high]
        set other [list $lower_low $lower_high]
        set bus [list [expr {-$pair_reach + 0.1}] -0.25]
    } else {
        set drain [list $lower_low $lower_high]
        set other [list $upper_low $upper_high]
        set bus [list 0.25 [expr {$pair_reach - 0.1}]]
    }
    foreach k {0 2} {
        stripe_via $cx $pair_l 2 $k [expr {$pair_y + [lindex $drain 0]}] [expr {$pair_y + [lindex $drain 1]}]
    }
    stripe_via $cx $pair_l 2 1 [expr {$pair_y + $source_low}] [expr {$pair_y + $source_high}]
    gate_bars $cx $pair_y $pair_wf $pair_l 2
    set strap_x [expr {$half - 0.15}]
    foreach side {-1 1} {
        set near [expr {$pair_y + $side * ($pair_wf / 2.0 + 0.115)}]
        set far [expr {$pair_y + $side * $pair_reach}]
        paint_box m2 [expr {$cx - $strap_x}] $near [expr {$cx + $strap_x}] $far
        paint_box m3 [expr {$cx - $strap_x}] $near [expr {$cx + $strap_x}] $far
        via_stack 2 4 [expr {$cx - $strap_x + 0.06}] [expr {$near + $side * 0.05}] \
            [expr {$cx + $strap_x - 0.06}] [expr {$far - $side * 0.05}]
    }
    paint_box m4 [expr {$cx - 0.5}] [expr {$pair_y - $pair_reach}] [expr {$cx + 0.5}] [expr {$pair_y + $pair_reach}]
    paint_box via3 [expr {$cx - 0.4}] [expr {$pair_y + [lindex $other 0] + 0.05}] [expr {$cx + 0.4}] [expr {$pair_y + [lindex $other 1] - 0.05}]
    paint_box via4 [expr {$cx - 0.4}] [expr {$pair_y + [lindex $bus 0]}] [expr {$cx + 0.4}] [expr {$pair_y + [lindex $bus 1]}]
    incr index
}
paint_box m3 [expr {-$active_edge}] [expr {$pair_y + $upper_low}] $active_edge [expr {$pair_y + $upper_high}]
paint_box m3 [expr {-$link_x - 0.5}] [expr {$pair_y + $source_low}] [expr {$link_x + 0.5}] [expr {$pair_y + $source_high}]
paint_box m3 [expr {-$active_edge}] [expr {$pair_y + $lower_low}] $active_edge [expr {$pair_y + $lower_high}]
paint_box m5 [expr {-$active_edge}] [expr {$pair_y + 0.15}] $active_edge [expr {$pair_y + $pair_reach}]
paint_box m5 [expr {-$active_edge}] [expr {$pair_y - $pair_reach}] $active_edge [expr {$pair_y - 0.15}]
cuts via5 [expr {-$active_edge}] [expr {$pair_y + 0.15}] -1.4 [expr {$pair_y + $pair_reach}]
cuts via5 1.4 [expr {$pair_y - $pair_reach}] $active_edge [expr {$pair_y - 0.15}]

# tail to the pair's sources at both ends of the rows
foreach side {-1 1} {
    set x [expr {$side * $link_x}]
    paint_box m3 [expr {$x - 0.5}] [expr {$tail_y + $drain_low}] [expr {$x + 0.5}] [expr {$pair_y + $source_high}]
}

# substrate taps on vss, below, between and above the rows
foreach y $taps {
    tap_strip [expr {-$vss_x + 1.0}] $y [expr {$vss_x - 1.0}] [expr {$y + 0.62}]
    foreach side {-1 1} {
        set x [expr {$side * $vss_x}]
        paint_box m1 [expr {min($x - 0.5, $side * ($vss_x - 1.1))}] $y [expr {max($x + 0.5, $side * ($vss_x - 1.1))}] [expr {$y + 0.62}]
        via_stack 1 4 [expr {$x - 0.4}] [expr {$y + 0.11}] [expr {$x + 0.4}] [expr {$y + 0.51}]
    }
}

# MIM tank capacitors, each half a column of mim_m units against the pair
foreach {name side} {c1 -1 c2 1} {
    set x [expr {$side > 0 ? $mim_gap / 2.0 : -$mim_gap / 2.0 - $cap_w}]
    for {set unit 0} {$unit < $mim_m} {incr unit} {
        set y [on_grid [expr {$mim_y + $unit * $cap_l}]]
        box values [on_grid $x] $y [on_grid $x] $y
        magic::gencell sg13g2::cap_cmim ${name}_$unit w $mim_w l $mim_l
    }
}
paint_box m5 [expr {-$vss_x - 0.5}] $mim_y [expr {$vss_x + 0.5}] $mim_top

# vss spines, from the bottom tap to the MIM bottom plate
foreach side {-1 1} {
    set x [expr {$side * $vss_x}]
    paint_box m4 [expr {$x - 0.5}] [lindex $taps 0] [expr {$x + 0.5}] $mim_top
    paint_box via3 [expr {$x - 0.4}] [expr {$tail_y + $vss_low + 0.1}] [expr {$x + 0.4}] [expr {$tail_y + $vss_high - 0.1}]
    paint_box via4 [expr {$x - 0.4}] [expr {$mim_y + 0.5}] [expr {$x + 0.4}] [expr {$mim_top - 0.5}]
}

# varactor bank: each half in rows, mirrored about the axis, in one isolated p-well
# Every row's gates are strapped at both finger ends by the gate bands, which climb to a metal5
# plate per half through via arrays along their whole length. Sources and drains sit on metal3 and
# metal4 sheets over the rows that run to p-tap columns at both ends, the inner column shared by
# the halves, so the channel current of one half reaches the other across the axis.
for {set row 0} {$row < $var_rows} {incr row} {
    set cy [expr {$bank_y + $var_gap + $var_wf / 2.0 + $row * $var_pitch}]
    set sheet [expr {$var_wf / 2.0 - 0.6}]
    foreach {half side} {1 -1 2 1} {
        set cx [expr {$side * ($x_in + $var_cell / 2.0)}]
        place_nmos mv${half}_$row [expr {$cx - $var_cell / 2.0}] [expr {$cy - $var_wf / 2.0 - 0.37}] $var_wf $var_l $row_nf
        for {set k 0} {$k <= $row_nf} {incr k} {
            stripe_via $cx $var_l $row_nf $k [expr {$cy - $sheet}] [expr {$cy + $sheet}]
        }
        gate_bars $cx $cy $var_wf $var_l $row_nf
        paint_box m3 0 [expr {$cy - $sheet}] [expr {$side * $tap_x}] [expr {$cy + $sheet}]
        paint_box m4 0 [expr {$cy - $sheet}] [expr {$side * $tap_x}] [expr {$cy + $sheet}]
        paint_box via3 [expr {$side * $x_in}] [expr {$cy - $sheet + 0.05}] [expr {$side * $x_out}] [expr {$cy + $sheet - 0.05}]
    }
}
for {set band 0} {$band <= $var_rows} {incr band} {
    set low [expr {$bank_y + $band * $var_pitch}]
    set high [expr {$low + $var_gap}]
    foreach side {-1 1} {
        set x1 [expr {$side * ($x_in + 0.15)}]
        set x2 [expr {$side * ($x_out - 0.15)}]
        foreach layer {m1 m2 m3 m4} {
            paint_box $layer $x1 [expr {$low + 0.115}] $x2 [expr {$high - 0.115}]
        }
        # The generator's own Via1 rows sit within 0.32 um of the fingers; these keep 0.3 um
        # off them, so that no array of more than three rows forms at 0.22 um spacing (V1.b1).
        cuts via1 [expr {$x1 + $side * 0.1}] [expr {$low + 0.62}] [expr {$x2 - $side * 0.1}] [expr {$high - 0.62}]
        foreach layer {via2 via3 via4} {
            cuts $layer [expr {$x1 + $side * 0.1}] [expr {$low + 0.165}] [expr {$x2 - $side * 0.1}] [expr {$high - 0.165}]
        }
    }
}
foreach side {-1 1} {
    paint_box m5 [expr {$side * $x_in}] $bank_y [expr {$side * $x_out}] $bank_top
    cuts via5 [expr {$side * ($x_in + 0.3)}] $bank_y [expr {$side * $x_out}] $bank_top
}

# p-tap columns on vtune, at both ends of every row
foreach x [list [expr {-$tap_x}] 0 $tap_x] {
    tap_strip [expr {$x - 0.31}] $bank_y [expr {$x + 0.31}] $bank_top
    paint_box m2 [expr {$x - 0.3}] [expr {$bank_y + 0.1}] [expr {$x + 0.3}] [expr {$bank_top - 0.1}]
    paint_box via1 [expr {$x - 0.1}] [expr {$bank_y + 0.2}] [expr {$x + 0.1}] [expr {$bank_top - 0.2}]
    paint_box via2 [expr {$x - 0.1}] [expr {$bank_y + 0.2}] [expr {$x + 0.1}] [expr {$bank_top - 0.2}]
    paint_box m3 [expr {$x - 0.5}] $bank_y [expr {$x + 0.5}] $bank_top
    paint_box via3 [expr {$x - 0.3}] [expr {$bank_y + 0.2}] [expr {$x + 0.3}] [expr {$bank_top - 0.2}]
    paint_box m4 [expr {$x - 0.5}] $bank_y [expr {$x + 0.5}] $bank_top
}

# isolated p-well
# The generator's deep n-well fails nmosi.b and nmosi.d, so it is painted 0.3 um wider: the n-well
# ring then overlaps it by 0.665 um (0.62) and every active sits at least 1.3 um inside (1.24).
box values [on_grid [expr {-$well_half}]] [on_grid $well_y] [on_grid $well_half] [on_grid $well_top]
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

# tank plates: TopMetal1 over the MIM top plates, the pair and the bank, TopMetal2 above it with
# TopVia2 over their whole overlap
foreach side {-1 1} {
    paint_box m6 [expr {$side * 1.0}] $plate_y1 [expr {$side * $plate_x}] $plate_y2
    paint_box m7 [expr {$side * 2.5}] $plate_y1 [expr {$side * $plate_x}] $plate_y2
    cuts via6 [expr {$side * 2.5}] $plate_y1 [expr {$side * $plate_x}] $plate_y2
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}
set port_x [expr {($plate_x + 2.5) / 2.0}]
pin tankp metal7 [expr {-$port_x - 1.0}] [expr {$mim_top - 1.0}] [expr {-$port_x + 1.0}] [expr {$mim_top + 1.0}]
pin tankn metal7 [expr {$port_x - 1.0}] [expr {$mim_top - 1.0}] [expr {$port_x + 1.0}] [expr {$mim_top + 1.0}]
pin vtune metal4 -0.5 $bank_y 0.5 [expr {$bank_y + 1.0}]
pin itail metal4 [expr {[lindex $diode_x 0] - 0.4}] [expr {$tail_y + $itail_low}] [expr {[lindex $diode_x 0] + 0.4}] [expr {$tail_y + $itail_high}]
pin vdd metal1 [expr {-$well_half - 0.1}] [expr {$well_y + 2.0}] [expr {-$well_half + 0.04}] [expr {$well_y + 4.0}]
pin vss metal4 [expr {-$vss_x - 0.5}] [expr {$tail_y + $vss_low}] [expr {-$vss_x + 0.5}] [expr {$tail_y + $vss_high}]

cellname delete "(UNNAMED)"
writeall force
gds write tank_core
quit -noprompt
