# Sacpa power core, written to build/mag/sacpa_core.gds (make layout, from the project root)

# device sizes (um), w then l, with the kind (rppd or rsil) first for the bypass series resistor
set cell_nx 10
set ballast {0.5 2}
set bypass_res {rppd 20 0.5}
set bypass_cap {20 20}
set ref_nx 1
set mirror_res {0.5 45}
set bias_res {0.5 1}
set decouple_cap {36 36}
set odd_res {1 0.5}

# floorplan (um)
set base_strap 3
set base_riser 2.5
set cap_clear 5
set collector_strap 4
set collector_taps 2
set riser_overlap 6.5
set damping_span 3
set vss_bus 8
set ref_line 1.5
set tile_gap 8

# Via towers from Metal1 up to the top metals. Their lower metals stay small, because Magic
# charges every level of a stack with its own fringe.
set tower_core 0.8
set collector_core 1.8
set collector_pad 4

# We assumed 10 mA average and 30 mA peak in each power transistor (20 and 60 mA a cell), and
# allowed about 1 mA/um of Metal1, 0.35 mA for each cut of Via1 to Via4 and 5 mA/um of the 3 um
# TopMetal2 at average current. These are our own figures, not the kit's. At most two fingers
# (about 2 mA) reach a tap along the 2.3 um Metal1 riser, and each tap holds 16 cuts of Via1 to
# Via4, 4 of TopVia1 and 2 of TopVia2. The 4 um strap carries 5 mA/um where the winding lands
# at one end, and half that where it lands between the transistors.

source mag/sacpa_lib.tcl

pcell core_npn npn13G2 Nx=$cell_nx
pcell core_npn_ref npn13G2 Nx=$ref_nx
resistor core_ballast rppd $ballast
resistor core_bypass_res [lindex $bypass_res 0] [lrange $bypass_res 1 2]
capacitor core_bypass_cap $bypass_cap
resistor core_mirror_res rppd $mirror_res
resistor core_bias_res rppd $bias_res
capacitor core_decouple_cap $decouple_cap
resistor core_odd_res rppd $odd_res
# npn13G2 outline and strips, from its PCell: fingers 1.85 apart
set span [expr {1.85 * ($cell_nx - 1)}]
set ref_span [expr {1.85 * ($ref_nx - 1)}]
set ref_collector_top [expr {$ref_nx > 1 ? 1.46 : 1.25}]

lassign $ballast ballast_w ballast_l
lassign $bypass_res series_kind series_w series_l
lassign $bypass_cap bypass_w bypass_l
lassign $mirror_res mirror_w mirror_l
lassign $bias_res bias_w bias_l
lassign $decouple_cap decouple_w decouple_l
lassign $odd_res odd_w odd_l

# contact metal starts 0.13 beyond an rppd body, 0.07 beyond an rsil body
set series_end [expr {$series_kind eq "rsil" ? 0.07 : 0.13}]

# Columns of a tile: mirror, instance, instance. The two instances sit side by side so that
# the base and collector straps span one pair only.
set column [expr {max($span + 6.7, $bypass_w + 1.2, max($series_w, 4) + $ballast_w + 8.5) + 2}]
set mirror_column [expr {max(4.5 + $decouple_w + 1.5, 14 + $ref_span)}]
set first_x [expr {$mirror_column + 2}]
set second_x [expr {$first_x + $column + 2}]
set tile [expr {$second_x + $column}]
set width [expr {4 * $tile + 5 * $tile_gap}]

# rows, from the base strap at the bottom edge to the collector strap at the top edge
set cap_top [expr {$base_strap + $cap_clear + max($bypass_l, $decouple_l)}]
set res_y [expr {$cap_top + 5.6}]
set ref_y [expr {max($res_y + max($ballast_l, $series_l, $bias_l) + 1.5, $base_strap + 2 + $mirror_l + 0.8)}]
set vss_y [expr {$ref_y + $ref_line + 1.5}]
set vss_top [expr {$vss_y + $vss_bus}]
set q_y [expr {$vss_top + 1 + 3.33}]
set tap_y [expr {$q_y + 1.15 + $collector_core / 2.0}]
set collector_y [expr {$tap_y - max($collector_core + 0.7, $tower_pad) / 2.0}]
set height [expr {$collector_y + $collector_strap}]

# The cell's mirror, with its reference transistor in the transistor row beside the cell
proc mirror {x0 k} {
    global mirror_w mirror_l bias_w bias_l decouple_w decouple_l ref_span ref_collector_top
    global cap_top res_y ref_y vss_y vss_top q_y tower_core tower_pad
    set qx [expr {$x0 + 7}]
    set left [expr {$qx - 0.925}]
    set right [expr {$qx + $ref_span + 0.925}]

    # reference transistor, collector on REF
    place core_npn_ref $qx $q_y
    rect m3 $left [expr {$vss_top - 0.5}] $right [expr {$q_y + 0.77}]
    rect via2 [expr {$qx - 0.85}] [expr {$q_y - 0.7}] [expr {$qx + $ref_span + 0.85}] [expr {$q_y + 0.7}]
    set sx [expr {$right + 3.2}]
    rect m1 $qx [expr {$q_y + 1.01}] [expr {$sx + 1.5}] [expr {$q_y + $ref_collector_top}]
    stack 1 2 $sx [expr {$q_y - 0.5}] [expr {$sx + 1.5}] [expr {$q_y + $ref_collector_top}]
    rect m2 $sx $ref_y [expr {$sx + 1.5}] [expr {$q_y + $ref_collector_top}]

    # REF to base through the long rppd, beside the decoupling cap
    set mx [expr {$x0 + 1}]
    set my [expr {$ref_y - 0.8 - $mirror_l}]
    place core_mirror_res $mx $my
    rect m1 $mx [expr {$my + $mirror_l + 0.13}] [expr {$mx + $mirror_w}] [expr {$ref_y + 1.2}]
    rect via1 $mx [expr {$ref_y + 0.2}] [expr {$mx + $mirror_w}] [expr {$ref_y + 1.2}]
    rect m1 $mx [expr {$my - 0.43}] [expr {$x0 + 3}] [expr {$my - 0.13}]
    rect m1 [expr {$x0 + 2.2}] [expr {$my - 0.43}] [expr {$x0 + 3}] [expr {$q_y - 1.02}]
    rect m1 [expr {$x0 + 2.2}] [expr {$q_y - 1.26}] $qx [expr {$q_y - 1.02}]

    # decoupling cap, bottom plate up to the VSS bus
    set dx [expr {$x0 + 4.5}]
    set dy [expr {$cap_top - $decouple_l}]
    place core_decouple_cap $dx $dy
    rect m5 [expr {$dx + 1}] $cap_top [expr {$dx + 8}] [expr {$vss_y + 1}]

    # VB: top plate to the bias rppd on TopMetal1, with the pin on the lead
    set bx [expr {$dx + $decouple_w - 4}]
    set vx [expr {$bx + $bias_w / 2.0}]
    set vy [expr {$cap_top + 1.8 + $tower_pad / 2.0}]
    tower $vx $vy $tower_core 6
    pin VB$k m6 [expr {$vx - $tower_pad / 2.0}] [expr {$cap_top - 2}] [expr {$vx + $tower_pad / 2.0}] $vy
    place core_bias_res $bx $res_y
    rect m1 $bx [expr {$cap_top + 3}] [expr {$bx + $bias_w}] [expr {$res_y - 0.13}]
    rect m1 $bx [expr {$res_y + $bias_l + 0.13}] [expr {$bx + $bias_w}] [expr {$ref_y + 1.2}]
    rect via1 $bx [expr {$ref_y + 0.2}] [expr {$bx + $bias_w}] [expr {$ref_y + 1.2}]
}

# Odd-mode damping between two bases, centred on x. The base straps end on its towers.
proc damping {x} {
    global odd_w odd_l base_strap tower_core damping_span
    set rx [expr {$x - $odd_w / 2.0}]
    set ry [expr {$base_strap / 2.0 - $odd_l / 2.0}]
    set half [expr {$tower_core / 2.0}]
    set x1 [expr {$x - $damping_span}]
    set x2 [expr {$x + $damping_span}]
    place core_odd_res $rx $ry
    foreach tx [list $x1 $x2] {
        tower $tx [expr {$base_strap / 2.0}] $tower_core 7
        rect m1 [expr {$tx - $half}] [expr {$ry - 0.43}] [expr {$tx + $half}] [expr {$ry + $odd_l + 0.43}]
    }
    rect m1 $x1 [expr {$ry - 0.43}] [expr {$rx + $odd_w - 0.02}] [expr {$ry - 0.13}]
    rect m1 [expr {$rx + 0.02}] [expr {$ry + $odd_l + 0.13}] $x2 [expr {$ry + $odd_l + 0.43}]
}

# One power cell with its mirror, k from 1 to 4, in tile coordinates with the mirror side at 0.
# Cells 2 and 3 meet at the centre with their instance sides. Each outer pair is damped under
# the inner cell's mirror, halfway along the run between the two first risers, so that the
# outer and inner base straps come out about equally long.
proc cell {k left mirrored} {
    global origin flip tile tile_gap column mirror_column first_x second_x
    global bypass_w base_riser base_strap collector_y collector_strap collector_taps
    global tower_pad damping_span
    if {$mirrored} {
        set origin [expr {$left + $tile}]
        set flip -1
    } else {
        set origin $left
        set flip 1
    }
    mirror 0 $k
    instance core $first_x
    instance core $second_x
    tie [expr {$mirror_column + 1}]
    tie [expr {$first_x + $column + 1}]

    set riser [expr {$first_x + ($column + $bypass_w) / 2.0 - 0.55 - $base_riser}]
    set outer [expr {($riser - $tile_gap) / 2.0}]
    set reach [expr {$damping_span - $tower_pad / 2.0}]
    if {$k == 2 || $k == 3} {
        damping $outer
        set strap_left [expr {$outer + $reach}]
        set strap_right [expr {$tile + $tile_gap / 2.0 - $reach}]
    } else {
        set strap_left $riser
        set strap_right [expr {$tile + $tile_gap + $outer - $reach}]
    }
    pin B$k m7 $strap_left 0 $strap_right $base_strap

    set c1 [expr {[tap_x $first_x 0] - [tap_half]}]
    set c2 [expr {[tap_x $second_x [expr {$collector_taps - 1}]] + [tap_half]}]
    pin C$k m7 $c1 $collector_y $c2 [expr {$collector_y + $collector_strap}]
}

load sacpa_core -silent

# cells 3 and 4 mirror cells 2 and 1 about the centre, so both combiner branches match
for {set k 1} {$k <= 4} {incr k} {
    set left [expr {$tile_gap + ($k - 1) * ($tile + $tile_gap)}]
    cell $k $left [expr {$k > 2}]
}
set origin 0
set flip 1

# shared VSS bus and reference line
rect {m3 m4 m5 m6} 0 $vss_y $width $vss_top
rect via3 0.1 [expr {$vss_y + 0.1}] [expr {$width - 0.1}] [expr {$vss_top - 0.1}]
rect via4 0.1 [expr {$vss_y + 0.1}] [expr {$width - 0.1}] [expr {$vss_top - 0.1}]
rect via5 0.5 [expr {$vss_y + 0.5}] [expr {$width - 0.5}] [expr {$vss_top - 0.5}]
pin VSS m6 0 $vss_y 6 $vss_top
rect m2 0 $ref_y $width [expr {$ref_y + $ref_line}]
pin REF m2 0 $ref_y 3 [expr {$ref_y + $ref_line}]
for {set k 0} {$k <= 4} {incr k} {
    tie [expr {$tile_gap / 2.0 + $k * ($tile + $tile_gap)}]
}

# odd-mode damping between the two centre cells, in the middle gap
damping [expr {$width / 2.0}]

finish sacpa_core $width $height
