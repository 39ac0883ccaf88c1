# Sacpa bias mirror, written to build/mag/sacpa_bias.gds (make build/mag/sacpa_bias.gds)

# device sizes (um), w then l
set ref_nx 1
set mirror_res {0.5 45}
set bias_res {0.5 1}
set decouple_cap {36 36}

# floorplan (um)
set ref_line 1.5
set tower_core 0.8
set cap_margin 0.6
set column_gap 1.2
set vss_bus 3
set vss_right 22

source mag/sacpa_lib.tcl

pcell bias_npn npn13G2 Nx=$ref_nx
resistor bias_mirror_res rppd $mirror_res
resistor bias_res rppd $bias_res
capacitor bias_cap $decouple_cap

lassign $mirror_res mirror_w mirror_l
lassign $bias_res bias_w bias_l
lassign $decouple_cap decouple_w decouple_l

# The cap fills the lower left. The long rppd stands in a column on its right, and the
# transistor, the bias rppd and the VSS bus share the strip above the cap.
set cap_top [expr {$cap_margin + $decouple_l}]
set mx [expr {$cap_margin * 2 + $decouple_w + $column_gap}]
set my 0.8
set width [expr {$mx + $mirror_w + 0.6 + $ref_line}]
set height [expr {ceil($my + $mirror_l + 0.61 + 0.5)}]
set ref_y [expr {$height - $ref_line}]
set ref_x [expr {$width - $ref_line}]
set strip_y [expr {$cap_top + 1.8}]
set qx [expr {$mx - 0.2 - 1 - 3.35}]
set qy [expr {$strip_y - 0.8 + 3.33 + 0.6}]
set vx [expr {$vss_right + 2.75}]
set vy [expr {$strip_y + $tower_pad / 2.0}]
set bx [expr {$vx - $bias_w / 2.0}]
set by [expr {$vy + 1.8}]

load sacpa_bias -silent

# REF along the top edge and down the right edge
rect m2 0 $ref_y $width $height
rect m2 $ref_x 0 $width $height

# decoupling cap
place bias_cap $cap_margin $cap_margin

# VSS bus with its substrate ties, tied down to the cap's bottom plate
set bus_top [expr {$strip_y + $vss_bus}]
rect ptap 0.4 [expr {$strip_y + 0.4}] [expr {$vss_right - 0.4}] [expr {$bus_top - 0.4}]
rect ptapc 0.5 [expr {$strip_y + 0.5}] [expr {$vss_right - 0.5}] [expr {$bus_top - 0.5}]
stack 1 5 0 $strip_y $vss_right $bus_top
rect m5 0 $cap_top $vss_right $bus_top

# reference transistor, emitter to the bus on Metal3, collector up to REF
place bias_npn $qx $qy
rect via2 [expr {$qx - 0.85}] [expr {$qy - 0.7}] [expr {$qx + 0.85}] [expr {$qy + 0.7}]
rect m3 [expr {$vss_right - 2}] [expr {$qy - 0.785}] [expr {$qx + 0.925}] [expr {$qy + 0.77}]
rect m1 [expr {$qx - 0.4}] [expr {$qy + 1.01}] [expr {$qx + 0.4}] [expr {$height - 0.1}]
rect via1 [expr {$qx - 0.4}] [expr {$ref_y + 0.1}] [expr {$qx + 0.4}] [expr {$height - 0.1}]

# mirror rppd, lower end on REF, upper end round to the base
place bias_mirror_res $mx $my
set head [expr {$my + $mirror_l + 0.13}]
set lane [expr {$qx + 3.5}]
rect m1 $mx 0.1 $width [expr {$my - 0.13}]
rect via1 [expr {$ref_x + 0.1}] 0.15 [expr {$width - 0.1}] [expr {$my - 0.18}]
rect m1 $lane $head [expr {$mx + $mirror_w}] [expr {$head + 0.3}]
rect m1 $lane [expr {$qy - 1.26}] [expr {$lane + 0.3}] [expr {$head + 0.3}]
rect m1 $qx [expr {$qy - 1.26}] [expr {$lane + 0.3}] [expr {$qy - 1.02}]

# VB: cap top plate up to the bias rppd on TopMetal1, with the pin on the lead
tower $vx $vy $tower_core 6
pin VB m6 [expr {$vx - $tower_pad / 2.0}] [expr {$cap_top - 2}] [expr {$vx + $tower_pad / 2.0}] $vy
place bias_res $bx $by
rect m1 $bx $vy [expr {$bx + $bias_w}] [expr {$by - 0.13}]
rect m1 $bx [expr {$by + $bias_l + 0.13}] [expr {$bx + $bias_w}] [expr {$height - 0.1}]
rect via1 $bx [expr {$ref_y + 0.1}] [expr {$bx + $bias_w}] [expr {$height - 0.1}]

pin REF m2 $ref_x $ref_y $width $height
pin VSS m5 0 $strip_y $vss_right $bus_top

finish sacpa_bias $width $height
