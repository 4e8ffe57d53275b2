# ======================================================================
# nv_gmz.tcl  Magic layout of the Gm(s) cell
# ======================================================================
drc off
snap internal
load nv_gmz -force

# ----------------------------------------------------------------------
# Drawing helpers, microns
# ----------------------------------------------------------------------
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { pad m1 $x $y 0.16; pad m2 $x $y 0.16; pad via1 $x $y 0.13 }
proc via2 {x y} { pad m2 $x $y 0.2;  pad m3 $x $y 0.2;  pad via2 $x $y 0.14 }
proc via3 {x y} { pad m3 $x $y 0.35; pad m4 $x $y 0.35; pad via3 $x $y 0.2 }

proc hwire {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Kit device centred on (x, y), turned a quarter when asked
proc place {name device params x y {turn 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    if {$turn} { rotate 90 }
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $x] - $width / 2}] [expr {[um $y] - $height / 2}]
    select clear
}

# ----------------------------------------------------------------------
# MOS generator geometry
# ----------------------------------------------------------------------
# A device has its gate contacts on one side ("up" or "down") and its
# strips free on the other. Offsets are from the generator's centre.
array set diff_shift  {n 0.155 p 0.18}
array set bar_gap     {n 0.16  p 0.205}
array set ring_centre {n 0.81  p 0.835}
array set half_frame  {n 1.14  p 1.31}
array set half_end    {n 1.0   p 1.145}

proc mos_height {kind w} {
    return [expr {$w + 2 * $::half_frame($kind)}]
}

proc mos_width {kind l nf} {
    return [expr {$nf * ($l + 0.29) + 2 * $::half_end($kind)}]
}

# Places a device and returns its geometry: strip positions, the edges of
# its diffusion on the gate and free sides, and its ring on the free side.
# Metal 1 covers the ring on the free side, the gate side or both.
proc mos {name kind w l nf x y gate_side {ring_metal free}} {
    set up [expr {$gate_side eq "up"}]
    set bottom [expr {$ring_metal eq "both" || ($ring_metal eq "free") == $up}]
    set top    [expr {$ring_metal eq "both" || ($ring_metal eq "gate") == $up}]
    if {$ring_metal eq "none"} { set bottom 0; set top 0 }
    place $name ${kind}fet_g5v0d10v5 \
        "w $w l $l nf $nf guard 1 topc $up botc [expr {!$up}] viagb [expr {100 * $bottom}] viagt [expr {100 * $top}]" $x $y
    set side [expr {$up ? 1 : -1}]
    set centre [expr {$y - $side * $::diff_shift($kind)}]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set bar_edge  [expr {$centre + $side * ($w / 2.0 + $::bar_gap($kind))}]
    set free_edge [expr {$centre - $side * $w / 2.0}]
    return [dict create side $side strips $strips gate_y [expr {$bar_edge + $side * 0.115}] \
        free_edge $free_edge gate_edge [expr {$centre + $side * $w / 2.0}] \
        strip_via [expr {$free_edge + $side * 0.16}] \
        ring_free [expr {$y - $side * ($w / 2.0 + $::ring_centre($kind))}]]
}

# Gate bars of every finger joined, and a point on them for a stub
proc gate_bar {device} {
    set strips [dict get $device strips]
    set y [dict get $device gate_y]
    hwire m1 [expr {[lindex $strips 0] + 0.28}] [expr {[lindex $strips end] - 0.28}] $y 0.115
    return [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
}

# Strip joined to the gate bar beside it: a diode, or a dummy's gate
proc tie_gate {device index} {
    set x [lindex [dict get $device strips] $index]
    set side [dict get $device side]
    set inner [expr {$index == 0 ? 1 : -1}]
    rect m1 [expr {$x - 0.115}] [expr {[dict get $device gate_edge] - $side * 0.3}] \
            [expr {$x + $inner * 0.45}] [expr {[dict get $device gate_y] + $side * 0.115}]
}

# Strip tied to the ring on its free side, in metal 1
proc tie_ring {device index} {
    set x [lindex [dict get $device strips] $index]
    rect m1 [expr {$x - 0.115}] [dict get $device ring_free] [expr {$x + 0.115}] \
            [expr {[dict get $device free_edge] + [dict get $device side] * 0.2}]
}

# Strip tied to the ring on its free side, in local interconnect, so
# that metal 1 may cross the ring
proc tie_ring_li {device index} {
    set x [lindex [dict get $device strips] $index]
    rect li [expr {$x - 0.085}] [dict get $device ring_free] [expr {$x + 0.085}] \
            [expr {[dict get $device free_edge] + [dict get $device side] * 0.2}]
}

# ----------------------------------------------------------------------
# Channels: metal 1 lanes between rows, reached by metal 2 stubs
# ----------------------------------------------------------------------
set lane_pitch 0.6

# Lanes of a channel from its lower edge upward, nets joined by | sharing
# one lane at different places; returns the upper edge
proc channel {name nets base} {
    global lane lane_pitch
    set index 0
    foreach shared $nets {
        foreach net [split $shared |] {
            set lane($name,$net) [expr {$base + 0.55 + $index * $lane_pitch}]
        }
        incr index
    }
    return [expr {$base + 1.1 + ($index - 1) * $lane_pitch}]
}

proc land {name net x} {
    global lane_x
    lappend lane_x($name,$net) $x
}

# Metal 2 stub from a point on metal 1 to a lane
proc stub {x y name net} {
    global lane
    via1 $x $y
    vwire m2 $x $y $lane($name,$net)
    via1 $x $lane($name,$net)
    land $name $net $x
}

# The same from a point already on metal 2
proc stub_from_m2 {x y name net} {
    global lane
    vwire m2 $x $y $lane($name,$net)
    via1 $x $lane($name,$net)
    land $name $net $x
}

proc strip_stub {device index name net} {
    stub [lindex [dict get $device strips] $index] [dict get $device strip_via] $name $net
}

proc gate_stub {device name net} {
    set x [gate_bar $device]
    stub $x [dict get $device gate_y] $name $net
}

# ----------------------------------------------------------------------
# Mirror rows: two-level units of L 20, one generator each
# ----------------------------------------------------------------------
# Unit letters: D diode, E reference, S source (PMOS); K sink, F FB sink,
# R reference, B bias sink, L load sink (NMOS); X dummy. Each unit has
# its drain strip on the left, its level 1 strip in the middle and its
# source strip on the right.
array set unit_w     {D 2.5 E 2.5 S 2.5 K 5 F 5 R 5 B 3.2 L 2.5}
array set unit_drain {D IB_GMZ E ref_top S source_top K virtual_ground F FB R nbias
                      B cascode_bias L load_bias}
array set unit_level {D diode_level1 S source_level1 K sink_level1}
array set unit_gate  {D IB_GMZ E IB_GMZ S IB_GMZ K nbias F nbias_quiet R nbias
                      B nbias L nbias}

# Channels by row: the one its strips reach, the one its gates reach
proc mirror_row {kind units y gate_side strip_channel gate_channel dummy_w} {
    global unit_w unit_drain unit_level unit_gate row_ends
    set width 0.0
    foreach unit $units {
        set width [expr {$width + [mos_width $kind 20 [expr {$unit eq "X" ? 1 : 2}]]}]
    }
    set x [expr {$::row_centre - $width / 2.0}]
    set row_ends($y) [list $x [expr {$x + $width}]]
    # Narrower units share the ring line of the row's strip side
    set side [expr {$gate_side eq "up" ? 1 : -1}]
    set ring_y [expr {$y - $side * ($dummy_w / 2.0 + $::ring_centre($kind))}]
    foreach unit $units {
        set nf [expr {$unit eq "X" ? 1 : 2}]
        set w  [expr {$unit eq "X" ? $dummy_w : $unit_w($unit)}]
        set half [expr {[mos_width $kind 20 $nf] / 2.0}]
        set x [expr {$x + $half}]
        set name [string toupper "X${kind}${unit}_[incr ::device_count]"]
        set device [mos $name $kind $w 20 $nf $x \
            [expr {$ring_y + $side * ($w / 2.0 + $::ring_centre($kind))}] $gate_side]
        if {$unit eq "X"} {
            gate_bar $device
            tie_gate $device 0
            tie_ring $device 0
            tie_ring $device 1
        } else {
            tie_ring $device 2
            if {$unit in {D R}} {
                gate_bar $device
                tie_gate $device 0
            } elseif {$unit ne "F"} {
                strip_stub $device 0 $strip_channel $unit_drain($unit)
            }
            if {[info exists unit_level($unit)]} {
                strip_stub $device 1 $strip_channel $unit_level($unit)
            }
            gate_stub $device $gate_channel $unit_gate($unit)
        }
        set x [expr {$x + $half}]
    }
    # Ring line along the strip side
    hwire m1 [lindex $row_ends($y) 0] [lindex $row_ends($y) 1] $ring_y 0.115
    return $ring_y
}

# ----------------------------------------------------------------------
# Floorplan: NMOS mirrors, small devices, PMOS mirrors, bottom to top
# ----------------------------------------------------------------------
set row_centre 0.0
set device_count 0

# NMOS mirrors: sinks and FB sinks interleaved in the outer rows, the
# reference in the middle of the array
set y [channel CN0 {sink_level1 virtual_ground} 0.0]
set n1_y [expr {$y + [mos_height n 5] / 2.0}]
set y [channel CN1 {nbias nbias_quiet shield load_bias|cascode_bias} [expr {$y + [mos_height n 5]}]]
set n2_y [expr {$y + [mos_height n 5] / 2.0}]
set y [channel CN2 {nbias nbias_quiet} [expr {$y + [mos_height n 5]}]]
set n3_y [expr {$y + [mos_height n 5] / 2.0}]
set y [channel CN3 {sink_level1 FB virtual_ground ENB_H nbias start_sense nbias_quiet} \
    [expr {$y + [mos_height n 5]}]]

set ring(n1) [mirror_row n {X K K F K K X} $n1_y up   CN0 CN1 5]
set ring(n2) [mirror_row n {L X R X B}     $n2_y up   CN1 CN2 5]
set ring(n3) [mirror_row n {X K K F K K X} $n3_y down CN3 CN2 5]

# The two FB sinks sit over one another in the middle of the array, so
# one metal 2 column joins their drains and another their level 1 strips,
# over the reference unit; only the upper drain goes on to the FB lane.
set lower_via [expr {$n1_y - 2.5 - 0.155 + 0.16}]
set upper_via [expr {$n3_y + 2.5 + 0.155 - 0.16}]
foreach x [list [expr {$row_centre - 20.29}] $row_centre] {
    via1 $x $lower_via
    via1 $x $upper_via
    vwire m2 $x $lower_via $upper_via
}
stub [expr {$row_centre - 20.29}] $upper_via CN3 FB

# ----------------------------------------------------------------------
# Small rows: switches, start-up, boost amplifier and fold
# ----------------------------------------------------------------------
# The NMOS row stands on one GND line along its foot and the PMOS row hangs
# from one VIN line along its top; the boost amplifier's devices face each
# other across the gap between the rows, so gain and fold stay short.
# Row heights follow the tallest device of each row, W 3 and W 5
set left_edge  [expr {$row_centre - [mos_width p 20 1] - 2.5 * [mos_width p 20 2]}]
set small_ring [expr {$y + 0.45}]
set small_top  [expr {$small_ring + 4.95}]
set gap_top    [expr {$small_top + 2.4}]
set y_load_ring [expr {$gap_top + 7.145}]
set y_probe    [expr {$small_top + 1.0}]
set y_fb       [expr {$small_top + 0.45}]

proc small_n {name w l nf x gate_side {align foot}} {
    set ring_metal [expr {$gate_side eq "up" ? "free" : "gate"}]
    if {$align eq "foot"} {
        set y [expr {$::small_ring + $w / 2.0 + 0.81}]
    } else {
        set y [expr {$::small_top - $w / 2.0 - 1.14}]
    }
    set device [mos $name n $w $l $nf $x $y $gate_side $ring_metal]
    # A raised device's ring reaches the GND line at its left corner
    if {$align ne "foot"} {
        set corner [expr {$x - [mos_width n $l $nf] / 2.0 + 0.4}]
        vwire m1 $corner $::small_ring [expr {$y - $w / 2.0 - 0.81}] 0.115
    }
    return $device
}

proc small_p {name w l nf x {align top}} {
    if {$align eq "top"} {
        set y [expr {$::y_load_ring - $w / 2.0 - 0.835}]
    } else {
        set y [expr {$::gap_top + $w / 2.0 + 1.31}]
        set corner [expr {$x - [mos_width p $l $nf] / 2.0 + 0.5}]
        vwire m1 $corner [expr {$y + $w / 2.0 + 0.835}] $::y_load_ring 0.115
    }
    return [mos $name p $w $l $nf $x $y up gate]
}

# Boost amplifier, common gate device and their switches. The offsets put
# the source cascode's middle strip over the common gate drain, clear of
# the load, and each switch's drain under the net it parks.
# Boost amplifier column as wide as a two-finger L 3 PMOS, so the offsets below hold
set x_input   [expr {$left_edge + [mos_width p 3 2] / 2.0}]
set x_cascode [expr {$x_input + 6.475}]
set x_fold    [expr {$x_cascode + 0.395}]

set input [small_n XINPUT 1.5 0.5 2 $x_input down raised]
gate_stub $input CN3 virtual_ground
tie_ring_li $input 0
tie_ring_li $input 2
set cascode [small_n XCASCODE 1.5 0.5 1 $x_cascode up raised]
strip_stub $cascode 0 CN3 virtual_ground
set off_cascode [small_n XOFF_CASCODE 0.42 0.5 1 [expr {$x_input + 3.685}] down raised]
gate_stub $off_cascode CN3 ENB_H
tie_ring_li $off_cascode 0
set off_fold [small_n XOFF_FOLD 0.42 0.5 1 [expr {$x_cascode + 3.58}] down raised]
gate_stub $off_fold CN3 ENB_H
tie_ring_li $off_fold 0

set load [small_p XLOAD 3.6 1.5 2 $x_input bottom]
set source_cascode [small_p XSOURCE_CASCODE 5 1 2 $x_fold bottom]
set fold [small_p XFOLD 5 0.5 1 [expr {$x_fold + 3.975}] bottom]
set x_fold_strip [lindex [dict get $fold strips] 0]

# gain: input and load middle strips, and the resistor's near head
place XPROBE res_high_po_0p35 {l 1 guard 0} [expr {$x_input + 3.925}] $y_probe 1
rect m1 [expr {$x_input - 0.07}] [expr {[dict get $input free_edge] - 0.2}] \
        [expr {$x_input + 0.07}] [expr {[dict get $load free_edge] + 0.2}]
hwire m1 $x_input [expr {$x_input + 1.375}] $y_probe 0.07

# cascode_gate: far head down to the common gate device, across to its switch
set x_off_cascode [lindex [dict get $off_cascode strips] 1]
vwire m1 $x_cascode [dict get $cascode gate_y] $y_probe 0.07
hwire m1 $x_off_cascode [expr {$x_input + 4.4}] $y_probe 0.07
rect m1 [expr {$x_off_cascode - 0.07}] [expr {[dict get $off_cascode free_edge] - 0.2}] \
        [expr {$x_off_cascode + 0.07}] [expr {$y_probe + 0.07}]

# fold: common gate drain up to the source cascode's middle strip, along
# the strip ends to the fold device, and down to its switch
set y_fold [dict get $source_cascode strip_via]
via1 $x_fold [expr {[dict get $cascode gate_edge] - 0.16}]
via1 $x_fold $y_fold
vwire m2 $x_fold [expr {[dict get $cascode gate_edge] - 0.16}] $y_fold
hwire m2 $x_fold $x_fold_strip $y_fold
via1 $x_fold_strip $y_fold
rect m1 [expr {$x_fold_strip - 0.115}] [expr {[dict get $off_fold free_edge] - 0.2}] \
        [expr {$x_fold_strip + 0.115}] [expr {[dict get $fold free_edge] + 0.2}]

# FB leaves on metal 3 over the boost amplifier
set x_fb_strip [lindex [dict get $fold strips] 1]
via1 $x_fb_strip $y_fold
vwire m2 $x_fb_strip $y_fb $y_fold
via2 $x_fb_strip $y_fb
set fb_m3_end $x_fb_strip

# ----------------------------------------------------------------------
# Small PMOS row: load diode, enable switch, start-up trickle, bias diode,
# kick source
# ----------------------------------------------------------------------
set cp0_base [expr {$y_load_ring + 0.475}]
set y [channel CP0 {GND EN_H IB_GMZ cascode_bias load_bias source_top source_level1 diode_level1} $cp0_base]

gate_stub $load CP0 load_bias
tie_ring_li $load 0
tie_ring_li $load 2
gate_stub $source_cascode CP0 cascode_bias
foreach index {0 2} {
    set x [lindex [dict get $source_cascode strips] $index]
    stub $x [expr {[dict get $source_cascode gate_edge] - 0.16}] CP0 source_top
}
gate_stub $fold CP0 GND

set x [expr {$x_fold + 3.975 + 1.54 + 1.0}]
set load_diode [small_p XLOAD_DIODE 0.84 8 1 [expr {$x + [mos_width p 8 1] / 2.0}]]
gate_bar $load_diode
tie_gate $load_diode 0
tie_ring_li $load_diode 1
gate_stub $load_diode CP0 load_bias
set x [expr {$x + [mos_width p 8 1] + 1.0}]

# The enable switch takes L 1, so its gate and drain reach the same channel
set off_diode [small_p XOFF_DIODE 0.42 1 1 [expr {$x + [mos_width p 1 1] / 2.0}]]
gate_stub $off_diode CP0 EN_H
stub [lindex [dict get $off_diode strips] 0] [expr {[dict get $off_diode gate_edge] - 0.16}] CP0 IB_GMZ
tie_ring_li $off_diode 1
set x [expr {$x + [mos_width p 1 1] + 1.0}]

set start_source [small_p XSTART_SOURCE 1.25 20 2 [expr {$x + [mos_width p 20 2] / 2.0}]]
gate_stub $start_source CP0 IB_GMZ
tie_ring_li $start_source 2
set x [expr {$x + [mos_width p 20 2] + 1.0}]

set bias_diode [small_p XBIAS_DIODE 0.42 20 2 [expr {$x + [mos_width p 20 2] / 2.0}]]
gate_bar $bias_diode
tie_gate $bias_diode 0
tie_ring_li $bias_diode 2
gate_stub $bias_diode CP0 cascode_bias
set x [expr {$x + [mos_width p 20 2] + 1.0}]

set kick_source [small_p XKICK_SOURCE 1 4 1 [expr {$x + [mos_width p 4 1] / 2.0}]]
gate_stub $kick_source CP0 IB_GMZ
tie_ring_li $kick_source 1

# Reference cascode under the middle of the array, next to the reference
# unit, so ref_top stays short and among VIN-referred nets
set ref_cascode [small_p XREF_CASCODE 1 1 1 [expr {$row_centre + 10.145 - 0.645}]]
gate_stub $ref_cascode CP0 cascode_bias
set small_p_right [expr {$row_centre + 10.145 + 1.8}]

# ----------------------------------------------------------------------
# Small NMOS row: switches and start-up, their drains down to the channel
# ----------------------------------------------------------------------
# Switches of L 1 take their gate and drain stubs side by side
set x [expr {$x_cascode + 3.58 + 1.395 + 0.2}]
foreach {name gate drain} {
    XOFF_GROUND ENB_H virtual_ground
    XOFF_NBIAS  ENB_H nbias
    XOFF_START  ENB_H start_sense
} {
    set x [expr {$x + [mos_width n 1 1] / 2.0 + 0.5}]
    set device [small_n $name 0.42 1 1 $x down]
    gate_stub $device CN3 $gate
    stub [lindex [dict get $device strips] 1] [expr {[dict get $device gate_edge] + 0.16}] CN3 $drain
    tie_ring_li $device 0
    set x [expr {$x + [mos_width n 1 1] / 2.0}]
}

# Start-up sense and pull-down under the PMOS drains they meet
set x_trickle [lindex [dict get $start_source strips] 0]
set start_sense [small_n XSTART_SENSE 3 8 1 [expr {$x_trickle + 4.145}] down]
gate_stub $start_sense CN3 nbias
stub $x_trickle [expr {[dict get $start_sense gate_edge] + 0.16}] CN3 start_sense
tie_ring_li $start_sense 1
set x_bias_drain [lindex [dict get $bias_diode strips] 0]
set start [small_n XSTART 0.42 1 1 [expr {$x_bias_drain + 0.645}] down]
gate_stub $start CN3 start_sense
tie_ring_li $start 1

# Kick switch under the kick source's drain, its source down to nbias
set x_kick [lindex [dict get $kick_source strips] 0]
set kick [small_n XKICK 0.42 1 1 [expr {$x_kick + 0.645}] down]
gate_stub $kick CN3 start_sense
stub [lindex [dict get $kick strips] 1] [expr {[dict get $kick gate_edge] + 0.16}] CN3 nbias

# Load pull-down right of the kick source, its drain up to the load_bias lane
set start_load [small_n XSTART_LOAD 0.42 1 1 [expr {$x_kick + 8.535}] down]
gate_stub $start_load CN3 start_sense
strip_stub $start_load 0 CP0 load_bias
tie_ring_li $start_load 1

foreach {upper lower x} [list $start_source $start_sense $x_trickle $bias_diode $start $x_bias_drain \
                             $kick_source $kick $x_kick] {
    rect m1 [expr {$x - 0.115}] [expr {[dict get $lower free_edge] - 0.2}] \
            [expr {$x + 0.115}] [expr {[dict get $upper free_edge] + 0.2}]
}
set small_right [expr {$x_bias_drain + 2.0}]

# nbias from the reference cascode down to its channel
set x [lindex [dict get $ref_cascode strips] 0]
stub $x [dict get $ref_cascode strip_via] CN3 nbias

# ----------------------------------------------------------------------
# PMOS mirrors: reference unit in the middle of the array
# ----------------------------------------------------------------------
set p1_y [expr {$y + [mos_height p 2.5] / 2.0}]
set y [channel CP1 {IB_GMZ ref_top source_level1 source_top} [expr {$y + [mos_height p 2.5]}]]
set p2_y [expr {$y + [mos_height p 2.5] / 2.0}]
set y [channel CP2 {IB_GMZ diode_level1 source_level1 source_top} [expr {$y + [mos_height p 2.5]}]]
set p3_y [expr {$y + [mos_height p 2.5] / 2.0}]
set y [channel CP3 {IB_GMZ} [expr {$y + [mos_height p 2.5]}]]

set ring(p1) [mirror_row p {X S D S D S X} $p1_y up CP0 CP1 2.5]
set ring(p2) [mirror_row p {X S S E S S X} $p2_y up CP1 CP2 2.5]
set ring(p3) [mirror_row p {X S D S D S X} $p3_y up CP2 CP3 2.5]

# ref_top crosses the first row over the free finger of its middle unit
set x [expr {$row_centre + 10.145}]
via1 $x $lane(CP1,ref_top)
land CP1 ref_top $x
set ref_top_foot [expr {[dict get $ref_cascode gate_edge] - 0.16}]
via1 $x $ref_top_foot
vwire m2 $x $ref_top_foot $lane(CP1,ref_top)

# ----------------------------------------------------------------------
# Filters right of the small rows
# ----------------------------------------------------------------------
# MIM capacitor with both plates brought out on metal 3 pads below or
# above it; returns the pad points of the top and bottom plates
proc mim {name w l x y {pad_side -1}} {
    place $name cap_mim_m3_1 "w $w l $l wmax 45 lmax 45" $x $y
    set centre_x [expr {$x - 0.73}]
    set s $pad_side
    set bottom [expr {$y + $s * ($l / 2.0 + 0.2)}]
    # Top plate: metal 4 tab past the edge to a metal 3 island
    # (metal 3 of the top plate keeps 1.34 um from the capacitor)
    set tab_x [expr {$centre_x + $w / 4.0}]
    rect m4 [expr {$tab_x - 0.35}] [expr {$bottom + $s * 2.3}] [expr {$tab_x + 0.35}] [expr {$bottom - $s * 0.6}]
    via3 $tab_x [expr {$bottom + $s * 1.95}]
    # Bottom plate: metal 3 tab
    set bottom_x [expr {$centre_x - $w / 4.0}]
    rect m3 [expr {$bottom_x - 0.35}] [expr {$bottom + $s * 2.3}] [expr {$bottom_x + 0.35}] $bottom
    return [list $tab_x [expr {$bottom + $s * 1.95}] $bottom_x [expr {$bottom + $s * 1.95}]]
}

set x [expr {$small_p_right + 2.0}]

# Filter resistor: twenty legs of 10.05 um, which Magic extracts as 199.3 um
set filter_r_y [expr {$small_ring + 6.4}]
place XFILTER_R res_high_po_0p35 {l 10.05 nx 20 snake 1 guard 0} [expr {$x + 8.3}] $filter_r_y
set filter_r_ends [list [expr {$x + 8.3 - 7.885}] [expr {$x + 8.3 + 7.885}]]
set filter_r_foot [expr {$filter_r_y - 4.0}]
set x [expr {$x + 19.0}]
set filter_y [expr {$small_ring + 8.2}]
set filter_c    [mim XFILTER_C    24   10.67 [expr {$x + 13.0}] $filter_y]
set x [expr {$x + 29.0}]
set filter_y [expr {$small_ring + 6.0}]
set bias_filter [mim XBIAS_FILTER 10   10    [expr {$x + 6.0}]  $filter_y 1]
set x [expr {$x + 15.0}]
set load_filter [mim XLOAD_FILTER 44   11    [expr {$x + 23.0}] $filter_y 1]

# Filter terminals
lassign $filter_c top_x top_y bottom_x bottom_y
via2 $top_x $top_y
stub_from_m2 $top_x $top_y CN3 nbias_quiet
via2 $bottom_x $bottom_y
via1 $bottom_x $small_ring
vwire m2 $bottom_x $bottom_y $small_ring
foreach {filter top_net} [list $bias_filter cascode_bias $load_filter load_bias] {
    lassign $filter top_x top_y bottom_x bottom_y
    via2 $top_x $top_y
    stub_from_m2 $top_x $top_y CP0 $top_net
    via2 $bottom_x $bottom_y
    via1 $bottom_x $y_load_ring
    vwire m2 $bottom_x $bottom_y $y_load_ring
}
foreach x $filter_r_ends net {nbias nbias_quiet} {
    rect mcon [expr {$x - 0.085}] [expr {$filter_r_foot - 0.085}] [expr {$x + 0.085}] [expr {$filter_r_foot + 0.085}]
    pad m1 $x $filter_r_foot 0.16
    pad li $x $filter_r_foot 0.175
    stub $x $filter_r_foot CN3 $net
}

# ----------------------------------------------------------------------
# Spines beside the rows, nearest first
# ----------------------------------------------------------------------
# VIN-referred nets keep to the right spines' inner side and GND-referred
# ones to the outer side, with the GND spine between them.
set spine_gap 0.7
set left_spines  {virtual_ground FB GND load_bias}
set right_spines {VIN IB_GMZ source_top source_level1 diode_level1 cascode_bias GND
                  nbias nbias_quiet ENB_H sink_level1}
set index 0
foreach net $left_spines {
    set spine(left,$net) [expr {$left_edge - 0.85 - $index * $spine_gap}]
    incr index
}
set index 0
foreach net $right_spines {
    set spine(right,$net) [expr {-$left_edge + 0.85 + $index * $spine_gap}]
    incr index
}


# ----------------------------------------------------------------------
# C1: four units in a square, their top plates joined in the middle,
# in a ring of narrow dummy plates on GND. Each top plate is reached by
# a strip over a fifth of its width: Magic counts metal 4 over the bottom
# plate as wiring capacitance beside the device, about 90 fF a unit when
# the whole plate is covered.
# ----------------------------------------------------------------------
set unit_x   33.86
set unit_y   32.4
set c1_right [expr {$spine(left,GND) - 1.0}]
set c1_mid_x [expr {$c1_right - 38.97}]
set c1_mid_y 38.75
foreach {name column row} {XC1_0 -1 -1  XC1_1 1 -1  XC1_2 -1 1  XC1_3 1 1} {
    set cx [expr {$c1_mid_x + $column * $unit_x / 2.0}]
    place $name cap_mim_m3_1 {w 31.5 l 31.5 wmax 40 lmax 40 ccov 20} $cx [expr {$c1_mid_y + $row * $unit_y / 2.0}]
    # Left units turned so their bottom plate contacts face outward
    if {$column < 0} { select cell $name; sideways; select clear }
}
rect m4 [expr {$c1_mid_x - 18.0}] [expr {$c1_mid_y - 0.9}] [expr {$c1_mid_x + 18.0}] [expr {$c1_mid_y + 0.9}]
rect m4 [expr {$c1_mid_x - 0.75}] 0.65 [expr {$c1_mid_x + 0.75}] $c1_mid_y
rect m3 [expr {$c1_mid_x - $unit_x + 0.05}] [expr {$c1_mid_y - 0.5}] [expr {$c1_mid_x + $unit_x - 0.05}] [expr {$c1_mid_y + 0.5}]
rect m3 [expr {$c1_mid_x - 0.5}] [expr {$c1_mid_y - $unit_y + 0.05}] [expr {$c1_mid_x + 0.5}] [expr {$c1_mid_y + $unit_y - 0.05}]

# Dummy plates: metal 4 over each shorts its plates and joins it to the next
proc dummy_plate {name w l x y} {
    place $name cap_mim_m3_1 "w $w l $l wmax 80 lmax 80" $x $y
    rect m4 [expr {$x - $w / 2.0 - 0.535}] [expr {$y - $l / 2.0 - 0.14}] [expr {$x + $w / 2.0 + 0.91}] [expr {$y + $l / 2.0 + 0.14}]
}
dummy_plate XC1_DUMMY_L 2 72.1 [expr {$c1_mid_x - 37.04}] $c1_mid_y
dummy_plate XC1_DUMMY_R 2 72.1 [expr {$c1_mid_x + 37.04}] $c1_mid_y
dummy_plate XC1_DUMMY_T 65.36 2 [expr {$c1_mid_x + 0.3}] [expr {$c1_mid_y + 35.05}]
# The lower side is split where the virtual ground leaves
dummy_plate XC1_DUMMY_BL 28.95 2 [expr {$c1_mid_x - 17.905}] [expr {$c1_mid_y - 35.05}]
dummy_plate XC1_DUMMY_BR 29.55 2 [expr {$c1_mid_x + 18.205}] [expr {$c1_mid_y - 35.05}]
foreach y_sign {-1 1} {
    set corner_y [expr {$c1_mid_y + $y_sign * 35.05}]
    rect m4 [expr {$c1_mid_x - 35.3}] [expr {$corner_y - 0.8}] [expr {$c1_mid_x - 32.7}] [expr {$corner_y + 0.8}]
    rect m4 [expr {$c1_mid_x + 33.6}] [expr {$corner_y - 0.8}] [expr {$c1_mid_x + 35.7}] [expr {$corner_y + 0.8}]
}

# ----------------------------------------------------------------------
# Lanes, spines and supply lines
# ----------------------------------------------------------------------
array set spine_side {virtual_ground left FB left load_bias left GND left}
foreach net $right_spines { if {$net ne "GND"} { set spine_side($net) right } }

proc spine_point {side net y} {
    global spine_points
    lappend spine_points($side,$net) $y
}

foreach key [array names lane_x] {
    lassign [split $key ,] name net
    set xs $lane_x($key)
    if {[info exists spine_side($net)]} {
        set side $spine_side($net)
        lappend xs $spine($side,$net)
        via1 $spine($side,$net) $lane($key)
        spine_point $side $net $lane($key)
    }
    hwire m1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $lane($key)
}

# GND rings of the NMOS rows and the small row, and the lane in CN1 that
# keeps the VIN-referred drain lanes off the NMOS gate lanes, to both
# GND spines
foreach ring_y [list $ring(n1) $ring(n2) $ring(n3) $small_ring $lane(CN1,shield)] {
    hwire m1 $spine(left,GND) $spine(right,GND) $ring_y 0.115
    foreach side {left right} {
        via1 $spine($side,GND) $ring_y
        spine_point $side GND $ring_y
    }
}

# VIN rings of the PMOS rows and the small row
foreach ring_y [list $ring(p1) $ring(p2) $ring(p3) $y_load_ring] {
    hwire m1 $left_edge $spine(right,VIN) $ring_y 0.115
    via1 $spine(right,VIN) $ring_y
    spine_point right VIN $ring_y
}

# FB on metal 3 from the fold device
hwire m3 $spine(left,FB) $fb_m3_end $y_fb
via2 $spine(left,FB) $y_fb
spine_point left FB $y_fb

# Virtual ground from the middle of C1 to its spine on metal 3
via3 $c1_mid_x 1.0
hwire m3 $c1_mid_x $spine(left,virtual_ground) 1.0
via2 $spine(left,virtual_ground) 1.0
spine_point left virtual_ground 1.0

# Dummy ring to the GND spine
set jumper_y [expr {$c1_mid_y + 10.0}]
rect m3 [expr {$c1_right - 1.5}] [expr {$jumper_y - 0.3}] [expr {$spine(left,GND) + 0.2}] [expr {$jumper_y + 0.3}]
via2 $spine(left,GND) $jumper_y
spine_point left GND $jumper_y

foreach key [array names spine_points] {
    lassign [split $key ,] side net
    set ys $spine_points($key)
    vwire m2 $spine($side,$net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ----------------------------------------------------------------------
# One n-well under every PMOS row and the channels between them
# ----------------------------------------------------------------------
rect nwell $left_edge $gap_top $small_p_right $cp0_base
rect nwell $left_edge [expr {$cp0_base - 0.1}] [expr {-$left_edge}] [expr {$p3_y + 2.56}]

# ----------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

proc spine_end {side net} {
    return [tcl::mathfunc::max {*}$::spine_points($side,$net)]
}
pin VIN    m2 $spine(right,VIN)   [spine_end right VIN]   1
pin GND    m2 $spine(left,GND)    [spine_end left GND]    2
pin VOUT   m3 [expr {$c1_mid_x + 10.0}] [expr {$c1_mid_y + 10.0}] 3
pin FB     m2 $spine(left,FB)     [spine_end left FB]     4
pin IB_GMZ m2 $spine(right,IB_GMZ) [spine_end right IB_GMZ] 5
pin EN_H   m1 [tcl::mathfunc::min {*}$lane_x(CP0,EN_H)] $lane(CP0,EN_H) 6
pin ENB_H  m2 $spine(right,ENB_H) [spine_end right ENB_H] 7
pin gain         m1 $x_input [expr {$y_probe - 1.0}] 0
pin cascode_gate m1 [expr {$x_off_cascode + 0.15}] $y_probe 0

select top cell
puts [format "nv_gmz: %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write nv_gmz.gds
quit -noprompt
