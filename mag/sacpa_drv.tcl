# Sacpa driver, written to build/mag/sacpa_drv.gds

# device sizes (um), w then l
set cell_nx 10
set ballast {0.5 2.6}
set bypass_res {11 0.5}
set bypass_cap {20 20}

# floorplan (um)
set instances 3
set base_strap 3
set base_riser 2.5
set cap_clear 5
set collector_strap 6
set collector_taps 3
set riser_overlap 6.5
set vss_bus 8
set gap 2

# via tower cores
set tower_core 0.8
set collector_core 1.8

# The driver runs class A at about 28 mA and up to 45 mA at the hot slow corner, so each
# transistor carries up to 15 mA. Three collector taps give each tap the core's 5 mA. Their
# pads abut into one TopMetal1 bar, because 4 um pads at this pitch would stand closer than
# the TopMetal1 spacing. The Metal1 rail still carries two fingers to an outer tap, 3 mA at
# the hot slow corner. The 6 um TopMetal2 strap carries under 5 mA/um at 28 mA fed from one
# end, and under 4 mA/um at 45 mA fed between the transistors.
set span [expr {1.85 * ($cell_nx - 1)}]
set collector_pad [expr {$span / $collector_taps}]

source mag/sacpa_lib.tcl

pcell drv_npn npn13G2 Nx=$cell_nx
resistor drv_ballast rppd $ballast
resistor drv_bypass_res rppd $bypass_res
capacitor drv_bypass_cap $bypass_cap

lassign $ballast ballast_w ballast_l
lassign $bypass_res series_w series_l
lassign $bypass_cap bypass_w bypass_l

# rppd contact metal beyond the body
set series_end 0.13

# columns
set column [expr {max($span + 6.7, $bypass_w + 1.2, max($series_w, 4) + $ballast_w + 8.5) + 2}]
set pitch [expr {$column + $gap}]
set width [expr {$instances * $pitch + $gap}]

# rows, from the IN strap at the bottom edge to the OUT strap at the top edge
set cap_top [expr {$base_strap + $cap_clear + $bypass_l}]
set res_y [expr {$cap_top + 5.6}]
set vss_y [expr {$res_y + max($ballast_l, $series_l) + 1.5}]
set vss_top [expr {$vss_y + $vss_bus}]
set q_y [expr {$vss_top + 1 + 3.33}]
set tap_y [expr {$q_y + 1.15 + $collector_core / 2.0}]
set collector_y [expr {$tap_y - max($collector_core + 0.7, $tower_pad) / 2.0}]
set height [expr {$collector_y + $collector_strap}]

load sacpa_drv -silent

for {set k 0} {$k < $instances} {incr k} {
    instance drv [expr {$gap + $k * $pitch}]
}
for {set k 0} {$k <= $instances} {incr k} {
    tie [expr {$gap / 2.0 + $k * $pitch}]
}

# VSS bus
rect {m3 m4 m5 m6} 0 $vss_y $width $vss_top
rect via3 0.1 [expr {$vss_y + 0.1}] [expr {$width - 0.1}] [expr {$vss_top - 0.1}]
rect via4 0.1 [expr {$vss_y + 0.1}] [expr {$width - 0.1}] [expr {$vss_top - 0.1}]
rect via5 0.5 [expr {$vss_y + 0.5}] [expr {$width - 0.5}] [expr {$vss_top - 0.5}]
pin VSS m6 0 $vss_y 6 $vss_top

# IN across the base risers, OUT across the collector taps
set last [expr {$gap + ($instances - 1) * $pitch}]
set riser [expr {$gap + ($column + $bypass_w) / 2.0 - 0.55 - $base_riser}]
pin IN m7 $riser 0 [expr {$riser + ($instances - 1) * $pitch + $base_riser}] $base_strap
set out_left [expr {[tap_x $gap 0] - [tap_half]}]
set out_right [expr {[tap_x $last [expr {$collector_taps - 1}]] + [tap_half]}]
pin OUT m7 $out_left $collector_y $out_right [expr {$collector_y + $collector_strap}]

finish sacpa_drv $width $height
