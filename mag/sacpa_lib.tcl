# Procedures shared by the Sacpa Magic scripts, sourced from the project root

set out build/mag
file mkdir $out/pcells

# A TopMetal pad of 2.1 holds one TopVia2
set tower_pad 2.1

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# Tile coordinates: x runs from the tile's own left edge, mirrored when flip is -1
set origin 0
set flip 1

proc gx {x} {
    global origin flip
    return [expr {$origin + $flip * $x}]
}

proc setbox {x1 y1 x2 y2} {
    set a [gx $x1]
    set b [gx $x2]
    box [um [expr {min($a, $b)}]] [um $y1] [um [expr {max($a, $b)}]] [um $y2]
}

proc rect {layers x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    foreach layer $layers {
        paint $layer
    }
}

# Metal from level low to level high over the box, with the vias between. TopVia1 is set
# in further because TopMetal1 must enclose it by 0.42. A stack stays 1.8 above a cmim,
# because the PCell's TopMetal1 plate can reach within 0.03 of the MIM edge (24u x 24u).
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.35 : 0.06}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# A via tower centred on (cx, cy), from Metal1 to level high (6 or 7). The Metal1 to Metal5
# core is core wide and holds the TopVia1 cuts, which the TopMetal pad encloses by 0.42 or more.
proc tower {cx cy core high} {
    global tower_pad
    set half [expr {$core / 2.0}]
    set pad [expr {max($core + 0.7, $tower_pad) / 2.0}]
    for {set level 1} {$level <= 5} {incr level} {
        rect m$level [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }
    for {set level 6} {$level <= $high} {incr level} {
        rect m$level [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]
    }
    for {set level 1} {$level <= 4} {incr level} {
        rect via$level [expr {$cx - $half + 0.06}] [expr {$cy - $half + 0.06}] \
            [expr {$cx + $half - 0.06}] [expr {$cy + $half - 0.06}]
    }
    rect via5 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    if {$high == 7} {
        rect via6 [expr {$cx - $pad + 0.06}] [expr {$cy - $pad + 0.06}] \
            [expr {$cx + $pad - 0.06}] [expr {$cy + $pad - 0.06}]
    }
}

proc place {cell x y} {
    global flip
    setbox $x $y $x $y
    if {$flip > 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell h child 0 0
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit PCells, one KLayout run each
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

proc pcell {name device params} {
    global out
    exec -ignorestderr klayout -zz -rd device=$device -rd cell=$name -rd params=$params \
        -rd out=$out/pcells/$name.gds -r mag/sacpa_pcell.py
    gds read $out/pcells/$name.gds
}

proc resistor {name device size} {
    pcell $name $device w=[lindex $size 0]u,l=[lindex $size 1]u,b=0
}

proc capacitor {name size} {
    pcell $name cmim w=[lindex $size 0]u,l=[lindex $size 1]u
}

# Power transistor instances, as drawn in the core and the driver

# Collector tap k of the power transistor in the instance at x0, and the half size of its pad
proc tap_x {x0 k} {
    global span collector_taps
    return [expr {$x0 + 1 + 3.35 + $span * ($k + 0.5) / $collector_taps}]
}

proc tap_half {} {
    global collector_core collector_pad tower_pad
    return [expr {max($collector_core + 0.7, $tower_pad, $collector_pad) / 2.0}]
}

# One power transistor with its ballast, bypass cap and the bypass's series resistor, from
# the PCells PREFIX_npn, PREFIX_ballast, PREFIX_bypass_res and PREFIX_bypass_cap. The sizes,
# rows and tap counts are the calling script's globals.
proc instance {prefix x0} {
    global column span bypass_w bypass_l series_w series_l series_end ballast_w ballast_l
    global cap_top res_y vss_top q_y tap_y collector_taps collector_core base_riser riser_overlap
    global tower_core tower_pad
    set qx [expr {$x0 + 1 + 3.35}]
    set xc [expr {$x0 + ($column - $bypass_w) / 2.0}]
    set left [expr {$qx - 0.925}]
    set right [expr {$qx + $span + 0.925}]
    set sx [expr {$x0 + 1}]
    set lx [expr {$sx + max($series_w, 4) + 3.5}]

    # transistor, emitter down to VSS, collector up through its taps
    place ${prefix}_npn $qx $q_y
    rect m3 $left [expr {$vss_top - 0.5}] $right [expr {$q_y + 0.77}]
    rect via2 [expr {$qx - 0.85}] [expr {$q_y - 0.7}] [expr {$qx + $span + 0.85}] [expr {$q_y + 0.7}]
    rect m1 $left [expr {$q_y + 1.02}] $right [expr {$tap_y + $collector_core / 2.0 + 0.35}]
    set pad [expr {max($collector_core + 0.7, $tower_pad) / 2.0}]
    set half [tap_half]
    for {set k 0} {$k < $collector_taps} {incr k} {
        set tx [tap_x $x0 $k]
        tower $tx $tap_y $collector_core 7
        rect {m6 m7} [expr {$tx - $half}] [expr {$tap_y - $pad}] [expr {$tx + $half}] [expr {$tap_y + $pad}]
        rect via6 [expr {$tx - $half + 0.06}] [expr {$tap_y - $pad + 0.06}] \
            [expr {$tx + $half - 0.06}] [expr {$tap_y + $pad - 0.06}]
    }

    # bypass cap, top plate up to the base strap
    set cap_y [expr {$cap_top - $bypass_l}]
    set cap_right [expr {$xc + $bypass_w - 0.55}]
    place ${prefix}_bypass_cap $xc $cap_y
    rect m7 [expr {$cap_right - $base_riser}] 0 $cap_right [expr {$cap_y + $riser_overlap}]
    rect via6 [expr {$cap_right - $base_riser}] [expr {$cap_y + 0.55}] $cap_right [expr {$cap_y + $riser_overlap}]

    # top plate down to the ballast on TopMetal1
    set bx [expr {$lx + $ballast_w / 2.0}]
    set by [expr {$cap_top + 1.8 + $tower_pad / 2.0}]
    tower $bx $by $tower_core 6
    rect m6 [expr {$bx - $tower_pad / 2.0}] [expr {$cap_top - 2}] [expr {$bx + $tower_pad / 2.0}] $by

    # bottom plate up to the series resistor
    rect m5 [expr {min($sx, $xc)}] $cap_top [expr {max($sx + 4, $xc + 1)}] [expr {$cap_top + 4.8}]
    stack 1 5 $sx [expr {$cap_top + 1.8}] [expr {$sx + 4}] [expr {$cap_top + 4.8}]

    # ballast and series resistor, their upper ends on the transistor base
    place ${prefix}_bypass_res $sx $res_y
    place ${prefix}_ballast $lx $res_y
    set lead [expr {$sx + min($series_w, 4)}]
    rect m1 $sx [expr {$cap_top + 3}] $lead [expr {$res_y - $series_end}]
    rect m1 $lx [expr {$cap_top + 3}] [expr {$lx + $ballast_w}] [expr {$res_y - 0.13}]
    rect m1 $sx [expr {$res_y + $series_l + $series_end}] $lead [expr {$q_y - 1.1}]
    rect m1 $lx [expr {$res_y + $ballast_l + 0.13}] [expr {$lx + $ballast_w}] [expr {$q_y - 1.1}]
    rect m1 [expr {min($sx, $qx - 0.975)}] [expr {$q_y - 1.26}] \
        [expr {max($lx + $ballast_w, $qx + $span + 0.975)}] [expr {$q_y - 1.02}]
}

# Substrate ties under the VSS bus
proc tie {x} {
    global vss_y vss_top
    rect ptap [expr {$x - 0.6}] [expr {$vss_y + 0.4}] [expr {$x + 0.6}] [expr {$vss_top - 0.4}]
    rect ptapc [expr {$x - 0.5}] [expr {$vss_y + 0.5}] [expr {$x + 0.5}] [expr {$vss_top - 0.5}]
    stack 1 3 [expr {$x - 0.5}] [expr {$vss_y + 0.5}] [expr {$x + 0.5}] [expr {$vss_top - 0.5}]
}

# Write the top cell and the size line that make prints
proc finish {name width height} {
    global out
    puts [format "%s: %.2f x %.2f um" $name $width $height]
    gds write $out/$name.gds
    quit -noprompt
}

# PCells keep their own layers
gds readonly true
gds rescale false
