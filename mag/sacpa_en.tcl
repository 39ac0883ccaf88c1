# Sacpa enable network, written to build/mag/sacpa_en.gds (make build/mag/sacpa_en.gds)

source mag/sacpa_lib.tcl

# device sizes (um): w and fingers, all at the minimum length, one finger each
set gate_l 0.13
set input_n {2 1}
set input_p {16 1}
set inverter_n {1 1}
set inverter_p {2 1}
set reset {2 1}
set pulse {20 1}
set shunt {10 1}
set driver_clamp {20 1}
set bias_clamp {8 1}
set timer_res {0.5 10}
set timer_cap {10 10}
set delay_res {0.5 20}

proc mos {name kind size} {
    global gate_l
    lassign $size w ng
    pcell $name $kind w=${w}u,l=${gate_l}u,ng=$ng
}

mos en_nmos_input nmos $input_n
mos en_pmos_input pmos $input_p
mos en_nmos_in nmos $inverter_n
mos en_pmos_in pmos $inverter_p
mos en_nmos_reset nmos $reset
mos en_pmos_pulse pmos $pulse
mos en_nmos_shunt nmos $shunt
mos en_nmos_driver nmos $driver_clamp
mos en_nmos_bias nmos $bias_clamp
resistor en_timer_res rppd $timer_res
resistor en_delay_res rppd $delay_res
capacitor en_timer_cap $timer_cap

proc finger_width {size} {
    return [expr {[lindex $size 0] / double([lindex $size 1])}]
}

# PCell finger pitch: contact strip 0.16 and 0.11 to the gate on either side
set pitch [expr {0.38 + $gate_l}]

# rows (um): active tops, the VSS rail between them, the VDD12 rail on top. The single
# fingers hang from the row tops, the driver clamps and the pulse pair longest.
set rail 2
set n_top [expr {[finger_width $driver_clamp] + 1.5}]
set vss_y [expr {$n_top + 0.75}]
set p_top [expr {$n_top + 3.5 + [finger_width $pulse]}]
set iref_y [expr {$p_top + 0.75}]
set vdd_y [expr {$p_top + 1.5}]
set height [expr {$vdd_y + $rail}]
set eni_y [expr {$vss_y + $rail + 0.15}]

proc strip {x k} {
    global pitch
    return [expr {$x + 0.07 + $pitch * $k}]
}

proc active_right {x ng} {
    global pitch
    return [expr {$x + 0.3 + $pitch * $ng}]
}

proc last_odd {ng} {
    return [expr {$ng % 2 ? $ng : $ng - 1}]
}

# Metal1 on every second strip, from first, between y1 and y2
proc strips {x ng first y1 y2} {
    for {set k $first} {$k <= $ng} {incr k 2} {
        set s [strip $x $k]
        rect m1 $s $y1 [expr {$s + 0.16}] $y2
    }
}

# Poly bar over the active top, with its contact left of the device and a via to Metal2.
# Returns the via centre.
proc gate {x top ng} {
    global pitch gate_l
    set gx [expr {$x - 0.45}]
    set gy [expr {$top + 0.33}]
    rect poly [expr {$x - 0.6}] [expr {$top + 0.18}] \
        [expr {$x + 0.34 + $pitch * ($ng - 1) + $gate_l}] [expr {$top + 0.48}]
    rect pc [expr {$gx - 0.08}] [expr {$gy - 0.08}] [expr {$gx + 0.08}] [expr {$gy + 0.08}]
    rect m1 [expr {$gx - 0.17}] [expr {$gy - 0.17}] [expr {$gx + 0.17}] [expr {$gy + 0.17}]
    rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    rect m2 [expr {$gx - 0.175}] [expr {$gy - 0.175}] [expr {$gx + 0.175}] [expr {$gy + 0.175}]
    return [list $gx $gy]
}

# One device with its top aligned at top: gate on top, even strips up to up_y, odd strips
# down to a bar 0.5 under the active, which reaches right to bar_right when given
proc device {cell x top size up_y {bar_right ""}} {
    lassign $size w ng
    set bottom [expr {$top - [finger_width $size]}]
    place $cell $x $bottom
    strips $x $ng 0 $top $up_y
    strips $x $ng 1 [expr {$bottom - 0.5}] $bottom
    set right [expr {[strip $x [last_odd $ng]] + 0.16}]
    if {$bar_right ne ""} {
        set right $bar_right
    }
    rect m1 [strip $x 1] [expr {$bottom - 0.5}] $right [expr {$bottom - 0.2}]
    return [gate $x $top $ng]
}

# Bias pin on the drain strips, from the bottom edge up to 0.2 under the active
proc clamp_pin {name x top size} {
    lassign $size w ng
    set bottom [expr {$top - [finger_width $size]}]
    set left [expr {[strip $x 1] + 0.08 - 0.3}]
    set right [expr {[strip $x [last_odd $ng]] + 0.08 + 0.3}]
    pin $name m1 $left 0 $right [expr {$bottom - 0.2}]
}

# Metal1 to Metal3 on a 0.4 pad centred on (x, y)
proc jump {x y} {
    stack 1 3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pitch_of {size} {
    global pitch
    return [expr {0.3 + $pitch * [lindex $size 1] + 0.9}]
}

load sacpa_en -silent

# columns: two inverters, then the clamps, the shunt, the reset and the delay stage along the NMOS row
set x_in1 1.5
set inverter_right [expr {[active_right 0 [lindex $inverter_p 1]] + 0.5}]
set enb_x [expr {$x_in1 + $inverter_right}]
set x_in2 [expr {$enb_x + 1.2}]
set eni_x [expr {$x_in2 + $inverter_right}]
set x_clamp1 [expr {$eni_x + 1.2}]
for {set k 1} {$k <= 4} {incr k} {
    set x_clamp($k) [expr {$x_clamp1 + ($k - 1) * [pitch_of $bias_clamp]}]
}
set x_driver [expr {$x_clamp(4) + [pitch_of $bias_clamp]}]
set x_delayed [expr {$x_driver + [pitch_of $driver_clamp]}]
set x_shunt [expr {$x_delayed + [pitch_of $driver_clamp]}]
set x_reset [expr {$x_shunt + [pitch_of $shunt]}]
set end_x [expr {[active_right $x_reset [lindex $reset 1]] + 0.6}]
set x_delay [expr {$end_x + 1.2}]
set edd_x [expr {$x_delay + $inverter_right}]
set x_in4 [expr {$edd_x + 1.2}]
set edb_x [expr {$x_in4 + $inverter_right}]

# The pulse pair sits over the shunt, so that IREF drops straight from the top of MPB
# onto the shunt's drain.
set iref_x [expr {[strip $x_shunt 1] + 0.08}]
set x_pulse_b [expr {$iref_x - [strip 0 0] - 0.08}]
set x_pulse_a [expr {$x_pulse_b - [pitch_of $pulse]}]

# timer: ENI lead, resistor, capacitor, then the delay capacitor at the right end. The
# resistor's head sits just under the VDD12 rail, and both capacitors span the VSS rail's
# height, where their bottom plates join it, with the delay resistor under them.
set lead_x [expr {$edb_x + 1}]
set res_x [expr {$lead_x + 0.6}]
set res_y [expr {$p_top + 0.93 - [lindex $timer_res 1] - 0.13}]
set cap_x [expr {$res_x + [lindex $timer_res 0] + 1.1}]
set cap_y [expr {$n_top - [finger_width $reset] - 1.4}]
set delay_cap_x [expr {$cap_x + [lindex $timer_cap 0] + 1.8}]
set width [expr {$delay_cap_x + [lindex $timer_cap 0] + 1}]
set rail_end [expr {$edb_x - 0.6}]
set well_y [expr {$p_top - [finger_width $pulse] - 0.4}]

# rails with their taps
rect m1 0 $vss_y $rail_end [expr {$vss_y + $rail}]
pin VSS m1 0 $vss_y 1 [expr {$vss_y + $rail}]
rect ptap 0.5 [expr {$vss_y + 0.4}] [expr {$rail_end - 0.5}] [expr {$vss_y + $rail - 0.4}]
rect ptapc 0.6 [expr {$vss_y + 0.5}] [expr {$rail_end - 0.6}] [expr {$vss_y + $rail - 0.5}]
rect m1 0 $vdd_y $width $height
pin VDD12 m1 0 $vdd_y 1 $height
set well_right [expr {[active_right $x_in4 [lindex $inverter_p 1]] + 0.6}]
rect nwell 0.5 $well_y $well_right $height
rect ntap 1 [expr {$vdd_y + 0.5}] [expr {$well_right - 0.5}] [expr {$height - 0.5}]
rect ntapc 1.1 [expr {$vdd_y + 0.6}] [expr {$well_right - 0.6}] [expr {$height - 0.6}]

# input buffer
set up_n [expr {$vss_y + 0.1}]
set up_p [expr {$vdd_y + 0.1}]
lassign [device en_nmos_input $x_in1 $n_top $input_n $up_n [expr {$enb_x + 0.2}]] en_x en_n
lassign [device en_pmos_input $x_in1 $p_top $input_p $up_p [expr {$enb_x + 0.2}]] en_x en_p
device en_nmos_in $x_in2 $n_top $inverter_n $up_n [expr {$eni_x + 0.2}]
device en_pmos_in $x_in2 $p_top $inverter_p $up_p [expr {$eni_x + 0.2}]
rect m2 [expr {$en_x - 0.2}] $en_n [expr {$en_x + 0.2}] $en_p
pin EN m2 0 [expr {$vss_y + 0.8}] [expr {$en_x + 0.2}] [expr {$vss_y + 1.2}]

# clamps, shunt and both resets, all on ENB but the delayed driver clamp
for {set k 1} {$k <= 4} {incr k} {
    device en_nmos_bias $x_clamp($k) $n_top $bias_clamp $up_n
    clamp_pin VB$k $x_clamp($k) $n_top $bias_clamp
}
set delayed_bar [expr {[strip $x_delayed [last_odd [lindex $driver_clamp 1]]] + 0.16}]
device en_nmos_driver $x_driver $n_top $driver_clamp $up_n $delayed_bar
set delayed [device en_nmos_driver $x_delayed $n_top $driver_clamp $up_n]
clamp_pin VBD $x_driver $n_top $driver_clamp

# The driver clamps' fingers reach more than 20 um below the rail's tie (LU.b), so a substrate
# tie runs down midway in the 0.9 gap between the two, 0.3 from either active, its Metal1 joined
# to the delayed clamp's source strip. It runs from 0.2 above the fingers' foot (0.4 above
# the drain bar) to 0.1 under their top, clear of the gate contact.
set tie_x [expr {([active_right $x_driver [lindex $driver_clamp 1]] + $x_delayed) / 2.0}]
set tie_bottom [expr {$n_top - [finger_width $driver_clamp] + 0.2}]
rect ptapc [expr {$tie_x - 0.15}] $tie_bottom [expr {$tie_x + 0.15}] [expr {$n_top - 0.1}]
rect m1 [expr {$tie_x - 0.15}] $tie_bottom [expr {[strip $x_delayed 0] + 0.16}] [expr {$n_top - 0.1}]
device en_nmos_shunt $x_shunt $n_top $shunt $up_n
clamp_pin IREF $x_shunt $n_top $shunt
device en_nmos_reset $x_reset $n_top $reset $up_n [expr {$end_x + 0.2}]
set last [device en_nmos_reset $x_delay $n_top $reset $up_n [expr {$edd_x + 0.2}]]
set n_gate [expr {$n_top + 0.33}]

# ENB steps up to Metal3 over the delayed clamp, whose gate is on EDB
set bridge_left [expr {$x_delayed - 1.35}]
set bridge_right [expr {$x_shunt - 1.35}]
rect m2 [expr {$enb_x - 0.2}] [expr {$n_gate - 0.175}] [expr {$bridge_left + 0.2}] [expr {$n_gate + 0.175}]
rect m2 [expr {$bridge_right - 0.2}] [expr {$n_gate - 0.175}] [expr {[lindex $last 0] + 0.175}] [expr {$n_gate + 0.175}]
foreach x [list $bridge_left $bridge_right] {
    stack 2 3 [expr {$x - 0.2}] [expr {$n_gate - 0.2}] [expr {$x + 0.2}] [expr {$n_gate + 0.2}]
}
rect m3 $bridge_left [expr {$n_gate - 0.2}] $bridge_right [expr {$n_gate + 0.2}]

# pulse pair: MPA's drain and MPB's right strip share the chg bar, MPB's left strip carries IREF
set a [device en_pmos_pulse $x_pulse_a $p_top $pulse $up_p]
set b [device en_pmos_pulse $x_pulse_b $p_top $pulse [expr {$iref_y + 0.3}]]
set chg_y [expr {$p_top - [finger_width $pulse] - 0.5}]
rect m1 [strip $x_pulse_a 1] $chg_y [expr {[strip $x_pulse_b 1] + 0.16}] [expr {$chg_y + 0.3}]

# The pulse fingers' far ends lie more than 20 um from the rail's tie (LU.a), so an n-well
# tie runs down beside MPA, its Metal1 joined to MPA's source strip.
set tie_bottom [expr {$p_top - [finger_width $pulse] + 0.2}]
rect ntap [expr {$x_pulse_a - 1.05}] $tie_bottom [expr {$x_pulse_a - 0.55}] [expr {$p_top - 0.1}]
rect ntapc [expr {$x_pulse_a - 0.95}] [expr {$tie_bottom + 0.1}] [expr {$x_pulse_a - 0.65}] [expr {$p_top - 0.2}]
rect m1 [expr {$x_pulse_a - 1.05}] $tie_bottom [expr {[strip $x_pulse_a 0] + 0.16}] [expr {$p_top - 0.1}]
set p_gate [expr {$p_top + 0.33}]
rect m2 [expr {$enb_x - 0.2}] [expr {$p_gate - 0.175}] [expr {[lindex $a 0] + 0.175}] [expr {$p_gate + 0.175}]

# ENB from the first inverter to both gate lines
set n_drain [expr {$n_top - [finger_width $inverter_n] - 0.35}]
set p_drain [expr {$p_top - [finger_width $inverter_p] - 0.35}]
set input_n_drain [expr {$n_top - [finger_width $input_n] - 0.35}]
jump $enb_x $input_n_drain
jump $enb_x [expr {$p_top - [finger_width $input_p] - 0.35}]
rect m3 [expr {$enb_x - 0.2}] [expr {$input_n_drain - 0.2}] [expr {$enb_x + 0.2}] [expr {$p_gate + 0.2}]
stack 2 3 [expr {$enb_x - 0.2}] [expr {$n_gate - 0.2}] [expr {$enb_x + 0.2}] [expr {$n_gate + 0.2}]
stack 2 3 [expr {$enb_x - 0.2}] [expr {$p_gate - 0.2}] [expr {$enb_x + 0.2}] [expr {$p_gate + 0.2}]

# ENI from the second inverter to the foot of the resistor
jump $eni_x $n_drain
jump $eni_x $p_drain
rect m3 [expr {$eni_x - 0.2}] [expr {$n_drain - 0.2}] [expr {$eni_x + 0.2}] [expr {$p_drain + 0.2}]
stack 2 3 [expr {$eni_x - 0.2}] $eni_y [expr {$eni_x + 0.2}] [expr {$eni_y + 0.4}]
rect m2 [expr {$eni_x - 0.2}] $eni_y [expr {$lead_x + 0.2}] [expr {$eni_y + 0.4}]
rect m2 [expr {$lead_x - 0.2}] $eni_y [expr {$lead_x + 0.2}] [expr {$res_y - 0.05}]
rect m2 [expr {$lead_x - 0.2}] [expr {$res_y - 0.45}] [expr {$res_x + 0.5}] [expr {$res_y - 0.05}]
place en_timer_res $res_x $res_y
rect via1 [expr {$res_x + 0.15}] [expr {$res_y - 0.38}] [expr {$res_x + 0.35}] [expr {$res_y - 0.18}]

# IREF from the top of MPB down to the shunt
jump $iref_x [expr {$iref_y + 0.2}]
set shunt_drain [expr {$n_top - [finger_width $shunt] - 0.4}]
jump $iref_x $shunt_drain
rect m3 [expr {$iref_x - 0.2}] [expr {$shunt_drain - 0.2}] [expr {$iref_x + 0.2}] [expr {$iref_y + 0.4}]

# END: reset drain, MPB gate, resistor head, capacitor top plate and RD on one column. The
# lead to the resistor head runs above the PMOS gate line, clear of the delay inverter's gate.
set reset_drain [expr {$n_top - [finger_width $reset] - 0.35}]
jump $end_x $reset_drain
set top_y [expr {$p_gate + 0.2}]
rect m3 [expr {$end_x - 0.2}] 0.05 [expr {$end_x + 0.2}] $top_y
stack 2 3 [expr {$end_x - 0.2}] [expr {$p_gate - 0.2}] [expr {$end_x + 0.2}] $top_y
set head [expr {$res_y + [lindex $timer_res 1] + 0.13}]
rect m2 [expr {[lindex $b 0] - 0.175}] [expr {$p_gate - 0.175}] [expr {$end_x + 0.2}] [expr {$p_gate + 0.175}]
rect m2 [expr {$end_x - 0.2}] $p_gate [expr {$end_x + 0.2}] [expr {$head + 0.3}]
rect m2 [expr {$end_x - 0.2}] [expr {$p_gate + 0.45}] [expr {$res_x + 0.5}] [expr {$head + 0.3}]
rect via1 [expr {$res_x + 0.15}] [expr {$head + 0.05}] [expr {$res_x + 0.35}] [expr {$head + 0.25}]
place en_timer_cap $cap_x $cap_y
# the lead to CT's top plate runs just above the ENI line, inside the plate
set plate_y [expr {$eni_y + 1.5}]
tower $end_x $plate_y 0.8 6
rect m6 [expr {$end_x - $tower_pad / 2.0}] [expr {$plate_y - $tower_pad / 2.0}] [expr {$cap_x + 2}] [expr {$plate_y + $tower_pad / 2.0}]

# delay inverter
lassign [device en_nmos_in $x_in4 $n_top $inverter_n $up_n [expr {$edb_x + 0.2}]] in4_x
device en_pmos_in $x_in4 $p_top $inverter_p $up_p [expr {$edb_x + 0.2}]

# EDD: MTD drain, inverter gates, then RD and CD through a tower. The tower sits 0.25 under
# MTD's drain bar so that its Metal1 clears MTD's source strip.
set edd_y [expr {$reset_drain - 0.25}]
tower $edd_x $edd_y 0.8 7
rect m3 [expr {$edd_x - 0.2}] $edd_y [expr {$edd_x + 0.2}] [expr {$p_gate + 0.2}]
foreach y [list $n_gate $p_gate] {
    stack 2 3 [expr {$edd_x - 0.2}] [expr {$y - 0.2}] [expr {$edd_x + 0.2}] [expr {$y + 0.2}]
    rect m2 $edd_x [expr {$y - 0.175}] [expr {$in4_x + 0.175}] [expr {$y + 0.175}]
}

# EDB from the delay inverter along the bottom edge to the delayed clamp's gate
jump $edb_x $n_drain
jump $edb_x $p_drain
rect m3 [expr {$edb_x - 0.2}] [expr {$n_drain - 0.2}] [expr {$edb_x + 0.2}] [expr {$p_drain + 0.2}]
rect m2 [expr {$edb_x - 0.2}] 0.05 [expr {$edb_x + 0.2}] $n_drain
set delayed_x [lindex $delayed 0]
rect m2 [expr {$delayed_x - 0.175}] 0.05 [expr {$edb_x + 0.2}] 0.35
rect m2 [expr {$delayed_x - 0.175}] 0.05 [expr {$delayed_x + 0.175}] $n_gate

# RD is longer than the block is high, so it lies on its side under both capacitors. Turned by
# 90, its body runs right from rd_x, centred on edd_y, with a contact head 0.28 beyond each end.
set rd_x [expr {$res_x + 1.7}]
set rd_y [expr {$edd_y + 0.25}]
setbox $rd_x $rd_y $rd_x $rd_y
getcell en_delay_res 90 child 0 0
set rd_left [expr {$rd_x - 0.28}]
set rd_right [expr {$rd_x + [lindex $delay_res 1] + 0.28}]

# END along the bottom edge to the left head of RD
rect m3 [expr {$end_x - 0.2}] 0.05 [expr {$rd_left + 0.2}] 0.45
rect m3 [expr {$rd_left - 0.2}] 0.05 [expr {$rd_left + 0.2}] $edd_y
jump $rd_left $edd_y

# EDD to the right head of RD on Metal4, and over CT to CD's top plate on TopMetal2
rect m4 $edd_x [expr {$edd_y - 0.2}] $rd_right [expr {$edd_y + 0.2}]
stack 1 4 [expr {$rd_right - 0.2}] [expr {$edd_y - 0.2}] [expr {$rd_right + 0.2}] [expr {$edd_y + 0.2}]
place en_timer_cap $delay_cap_x $cap_y
rect m7 $edd_x [expr {$edd_y - $tower_pad / 2.0}] [expr {$delay_cap_x + 2.5}] [expr {$edd_y + $tower_pad / 2.0}]
rect via6 [expr {$delay_cap_x + 0.5}] [expr {$cap_y + 0.5}] [expr {$delay_cap_x + 2.5}] [expr {$cap_y + 2.5}]

# capacitor bottom plates to VSS at the end of the rail
set sink [expr {$rail_end - 1}]
stack 1 5 $sink [expr {$vss_y + 0.25}] $rail_end [expr {$vss_y + $rail - 0.25}]
rect m5 $sink [expr {$vss_y + 0.25}] [expr {$delay_cap_x + 1}] [expr {$vss_y + $rail - 0.25}]

finish sacpa_en $width $height
