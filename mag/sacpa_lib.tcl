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
