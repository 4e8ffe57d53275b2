# ======================================================================
# nv_gmz.tcl  Magic layout of the Gm(s) cell
# ======================================================================
drc off
snap internal
load nv_gmz -force

# ----------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------
set track_pitch   0.62      ;# m1 channel tracks, 0.32 wide
set bus_pitch     0.80      ;# m3 bus tracks, 0.40 wide
set spine_pitch   0.80      ;# m2 spines left of the arrays
set unit_w        1.5       ;# mirror unit finger
set unit_l        8         ;# of the six series levels
set cap_pitch     36        ;# C1 array, unit to unit

# Spines, from the arrays outward
set spines {VIN IB_GMZ cascode_bias nbias nbias_quiet load_bias ref_top source_top
            start_sense GND}
set index 0
foreach net $spines {
    set spine_x($net) [expr {-1.2 - $index * $spine_pitch}]
    incr index
}

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.2
    square metal3 $x $y 0.2
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3   $x $y 0.16
}

proc mcon {x y} {
    square mcon   $x $y 0.085
    square metal1 $x $y 0.145
}

# m2 stub from a point on m1 to a track; the track's layer picks the via
proc stub {x y_from y_to layer} {
    via1 $x $y_from
    rect metal2 [expr {$x - 0.16}] $y_from [expr {$x + 0.16}] $y_to
    if {$layer eq "metal1"} { via1 $x $y_to } else { via2 $x $y_to }
}

proc gencell {device name x y args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# MOS gencell with its gate contacts on top, or below when flipped; returns
# the geometry used by the stubs
proc mos {kind name x y w l nf {flipped 0}} {
    gencell ${kind}fet_g5v0d10v5 $name $x $y w $w l $l nf $nf guard 1 topc [expr {!$flipped}] botc $flipped
    set pitch [expr {$l + 0.29}]
    if {$kind eq "n"} {
        set height [expr {$w + 1.62}]; set strip_offset 0.155; set gate_offset 0.005
    } else {
        set height [expr {$w + 1.67}]; set strip_offset 0.18;  set gate_offset 0.025
    }
    set cy [expr {$y + $height / 2.0}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x + 0.67 + $i * $pitch}] }
    set side [expr {$flipped ? -1 : 1}]
    set strip_low  [expr {$cy - $side * $strip_offset - $w / 2.0}]
    set gate_edge  [expr {$cy + $side * ($w / 2.0 + $gate_offset)}]
    return [dict create x $x y $y cy $cy height $height width [expr {$nf * $pitch + 1.34}] \
        pitch $pitch strips $strips \
        strip_bottom $strip_low strip_top [expr {$strip_low + $w}] \
        gate_low  [expr {min($gate_edge, $gate_edge + $side * 0.32)}] \
        gate_high [expr {max($gate_edge, $gate_edge + $side * 0.32)}]]
}

# One m1 bar over every gate contact of a gencell, and the point for its stub
proc gate_bar {geometry} {
    set strips [dict get $geometry strips]
    set low  [dict get $geometry gate_low]
    set high [dict get $geometry gate_high]
    rect metal1 [expr {[lindex $strips 0] + 0.165}] $low [expr {[lindex $strips end] - 0.165}] $high
    return [list [expr {[lindex $strips 0] + [dict get $geometry pitch] / 2.0}] [expr {($low + $high) / 2.0}]]
}

# Dummy: strips and gate shorted in m1, tied to the left side of its guard ring
proc tie_dummy {geometry} {
    set strips [dict get $geometry strips]
    set x [dict get $geometry x]
    rect metal1 [expr {$x - 0.2}] [dict get $geometry strip_bottom] \
                [expr {[lindex $strips end] + 0.2}] [dict get $geometry gate_high]
    mcon $x [dict get $geometry cy]
}

# Guard ring of a lone PMOS to VIN: a contact on its left side and a stub down
proc tie_well {geometry y_to} {
    set x  [dict get $geometry x]
    set cy [dict get $geometry cy]
    mcon $x $cy
    rect metal1 [expr {$x - 0.16}] [expr {$cy - 0.66}] [expr {$x + 0.16}] [expr {$cy + 0.145}]
    stub $x [expr {$cy - 0.5}] $y_to metal3
}

# ----------------------------------------------------------------------
# Mirror arrays: one row per series level, units interleaved
# ----------------------------------------------------------------------
# Each row is a list of {stack fingers}; a stack's units share the level
# nets in the channels above and below the row. Dummies close each row.
set nmos_half {K 2 R 1 K 2 F 2 K 2 L 1 K 2 K 2 B 1 K 2 F 2 K 2 R 1 K 2}
set pmos_half {S 2 D 2 S 2 S 2 E 1 S 2 D 2 S 2}

proc mirrored {half} {
    set reversed {}
    foreach {stack fingers} $half { set reversed [linsert $reversed 0 $stack $fingers] }
    return [concat $half $reversed]
}
set nmos_row [concat {X 1} [mirrored $nmos_half] {X 1}]
set pmos_row [concat {X 1} [lrange $pmos_half 0 end] {T 1} [lrange [mirrored $pmos_half] 16 end] {X 1} {Q 1}]

# Stacks by letter, with their gate, the net above level 1 and the prefix
# of their level nets. NMOS: K sink, F FB sink, R reference, L load sink,
# B bias sink. PMOS: S source, D diode, E reference, T start-up source,
# Q bias diode. X is a dummy.
array set stack_gate  {K nbias  F nbias_quiet  R nbias  L nbias  B nbias
                       S IB_GMZ D IB_GMZ       E IB_GMZ T IB_GMZ Q cascode_bias}
array set stack_top   {K virtual_ground F FB R nbias L load_bias B cascode_bias
                       S source_top D IB_GMZ E ref_top T start_sense Q cascode_bias}
array set stack_level {K sink F fb_sink R nref L load_sink B bias_sink
                       S source D diode E ref T start Q bias_diode}

proc level_net {kind stack level} {
    global stack_top stack_level
    if {$level == 0} { return $stack_top($stack) }
    if {$level == 6} { return [expr {$kind eq "n" ? "GND" : "VIN"}] }
    return "$stack_level($stack)_level$level"
}

# Channel tracks: list of nets per channel, bottom to top
proc channel {kind number} {
    set levels [expr {$kind eq "n" ? {sink fb_sink nref load_sink bias_sink} : {diode ref source start bias_diode}}]
    set nets {}
    foreach prefix $levels { lappend nets ${prefix}_level$number }
    if {$kind eq "n"} { return [concat $nets nbias nbias_quiet] }
    return [concat $nets IB_GMZ cascode_bias]
}

# Paints one row; the stubs end on channel tracks whose y is in track_y
proc array_row {kind level y0} {
    global nmos_row pmos_row stack_gate unit_w unit_l track_y array_right ring_points starts
    set ring_points($kind) {}
    set starts($kind) {}
    set row [expr {$kind eq "n" ? $nmos_row : $pmos_row}]
    set up_channel   [expr {$kind eq "n" ? $level - 1 : $level}]
    set down_channel [expr {$kind eq "n" ? $level : $level - 1}]
    set x 0.0
    set number 0
    foreach {stack fingers} $row {
        # Abutted NMOS gencells share a tap that leaves their HV n-tip implants
        # 0.66 um apart, under the 0.7 um rule, so they stand 0.6 um apart.
        # The bias diode's ring is shorter than the row's: it stands 0.7 um
        # off, near enough for the wells to merge.
        if {$number > 0} { set x [expr {$x + ($kind eq "n" ? 0.6 : ($stack eq "Q" ? 0.7 : 0.0))}] }
        set w [expr {$stack eq "Q" ? 0.42 : $unit_w}]
        if {$stack ne "Q"} { lappend ring_points($kind) [expr {$x + 4.8}] }
        lappend starts($kind) $x
        set geometry [mos $kind ${kind}${level}_${number}_$stack $x $y0 $w $unit_l $fingers]
        incr number
        set strips [dict get $geometry strips]
        if {$stack eq "X"} {
            tie_dummy $geometry
            if {$kind eq "p" && $number == 1} {
                set cy [dict get $geometry cy]
                rect metal1 [expr {$::spine_x(VIN) - 0.16}] [expr {$cy - 0.16}] $x [expr {$cy + 0.16}]
                via1 $::spine_x(VIN) $cy
            }
        } else {
            # NMOS: drains (inner strips) up, sources down; PMOS: sources up, drains down
            set drain_net  [level_net $kind $stack [expr {$level - 1}]]
            set source_net [level_net $kind $stack $level]
            set index 0
            foreach strip $strips {
                set inner [expr {$fingers == 1 ? $index == 1 : $index % 2 == 1}]
                if {$kind eq "n"} {
                    set up $inner
                    set net [expr {$inner ? $drain_net : $source_net}]
                } else {
                    set up [expr {!$inner}]
                    set net [expr {$inner ? $drain_net : $source_net}]
                }
                if {$up} {
                    stub $strip [expr {[dict get $geometry strip_top] - 0.16}] $track_y($up_channel,$net) metal1
                } else {
                    stub $strip [expr {[dict get $geometry strip_bottom] + 0.16}] $track_y($down_channel,$net) metal1
                }
                incr index
            }
            lassign [gate_bar $geometry] gate_x gate_y
            stub $gate_x $gate_y $track_y($up_channel,$stack_gate($stack)) metal1
        }
        set x [expr {$x + [dict get $geometry width]}]
    }
    set array_right($kind) $x
}

# Lays out the channel tracks and remembers where each net runs
proc channel_tracks {key nets base} {
    global track_y track_pitch
    set index 0
    foreach net $nets {
        set track_y($key,$net) [expr {$base + 0.46 + $index * $track_pitch}]
        incr index
    }
    return [expr {$base + 0.3 + [llength $nets] * $track_pitch}]
}

# ----------------------------------------------------------------------
# NMOS array: level 6 at the bottom on the GND track, level 1 on top
# ----------------------------------------------------------------------
set n_height [expr {$unit_w + 1.62}]
set track_y(6,GND) 0.0
set y 0.0
for {set level 6} {$level >= 1} {incr level -1} {
    set n_row_y($level) $y
    set top [expr {$y + $n_height}]
    if {$level > 1} {
        set y [channel_tracks [expr {$level - 1}] [channel n [expr {$level - 1}]] $top]
    } else {
        set n_top [channel_tracks 0 {FB nbias load_bias cascode_bias nbias_quiet GND virtual_ground} $top]
    }
}
for {set level 6} {$level >= 1} {incr level -1} { array_row n $level $n_row_y($level) }
set n_right $array_right(n)

# GND track on the ring of level 6, tied to it between segments
rect metal1 [expr {$spine_x(GND) - 0.16}] -0.16 $n_right 0.16
via1 $spine_x(GND) 0.0
foreach x $ring_points(n) { square mcon $x 0.0 0.085 }

foreach key [array names track_y] {
    lassign [split $key ,] number net
    if {$number > 6 || $key eq "6,GND"} continue
    set left [expr {[info exists spine_x($net)] ? $spine_x($net) - 0.16 : 0.0}]
    rect metal1 $left [expr {$track_y($key) - 0.16}] $n_right [expr {$track_y($key) + 0.16}]
    if {[info exists spine_x($net)]} { via1 $spine_x($net) $track_y($key) }
}
array set n_track [array get track_y]
array unset track_y

# Row boundaries carry no stub of the rows, so drops into the top channel go there
set boundaries {}
foreach start [lrange $starts(n) 1 end] { lappend boundaries [expr {$start - 0.3}] }

# ----------------------------------------------------------------------
# Middle band: bus B, device row, bus A
# ----------------------------------------------------------------------
set bus_b_nets {GND VIN nbias load_bias cascode_bias start_sense ref_top source_top
                IB_GMZ FB fold virtual_ground ENB_H gain}
set bus_a_nets {cascode_gate ENB_H EN_H virtual_ground nbias start_sense cascode_bias
                load_bias GND}

proc bus_tracks {name nets base} {
    global bus bus_pitch
    set index 0
    foreach net $nets {
        set bus($name,$net) [expr {$base + 0.4 + $index * $bus_pitch}]
        incr index
    }
    return [expr {$base + 0.8 + [llength $nets] * $bus_pitch}]
}

set bus_b_top [bus_tracks B $bus_b_nets [expr {$n_top + 1.0}]]
set device_y  [expr {$bus_b_top - 0.5}]

# Each bus track runs only between its outermost connections
proc bus_point {name net x} {
    global bus_span
    lappend bus_span($name,$net) $x
}

proc bus_stub {x y_from name net} {
    global bus stub_xs
    stub $x $y_from $bus($name,$net) metal3
    bus_point $name $net $x
    if {$name eq "B"} { lappend stub_xs $x }
}

# Bus A to bus B through a gap of the device row
set stub_xs {}
proc jumper {net x} {
    global bus stub_xs
    lappend stub_xs $x
    via2 $x $bus(A,$net)
    via2 $x $bus(B,$net)
    rect metal2 [expr {$x - 0.16}] $bus(B,$net) [expr {$x + 0.16}] $bus(A,$net)
    bus_point A $net $x
    bus_point B $net $x
}

# Bus B, or a given point, down to the NMOS top channel at a free row
# boundary that no stub of the device row crosses
proc drop {net near y_from} {
    global boundaries used_boundary n_track stub_xs
    set best ""
    foreach boundary $boundaries {
        if {[info exists used_boundary($boundary)]} continue
        set clear 1
        foreach x $stub_xs { if {abs($x - $boundary) < 0.8} { set clear 0 } }
        if {!$clear} continue
        if {$best eq "" || abs($boundary - $near) < abs($best - $near)} { set best $boundary }
    }
    set used_boundary($best) 1
    via2 $best $y_from
    rect metal2 [expr {$best - 0.16}] $n_track(0,$net) [expr {$best + 0.16}] $y_from
    via1 $best $n_track(0,$net)
    return $best
}

# The boost loop's nets (gain, cascode_gate, virtual_ground) and fold stay
# short: their devices sit side by side, their tracks lie next to the
# device row and bus A meets bus B by jumpers. Each fF on gain or
# cascode_gate costs the boost loop about a degree of phase margin.
# Device        kind  w     l    nf  strip nets                  gate            place
set devices {
    OFF_NBIAS      n  0.42  0.5  1  {GND nbias}                   ENB_H           low
    OFF_START      n  0.42  0.5  1  {GND start_sense}             ENB_H           low
    START_SENSE    n  1.5   8    2  {GND start_sense GND}         nbias           low
    START          n  0.42  1    1  {GND cascode_bias}            start_sense     low
    OFF_FOLD       n  0.42  0.5  1  {GND fold}                    ENB_H           low
    OFF_GROUND     n  0.42  0.5  1  {GND virtual_ground}          ENB_H           low
    JUMPER         j  -     -    -  {ENB_H}                       -               -
    JUMPER         j  -     -    -  {virtual_ground}              -               -
    OFF_CASCODE    n  0.42  0.5  1  {GND cascode_gate}            ENB_H           flipped
    CASCODE        n  1.5   0.5  1  {virtual_ground fold}         cascode_gate    high
    PROBE          r  0.35  1    1  {gain}                        cascode_gate    low
    INPUT          n  1.5   0.5  2  {GND gain GND}                virtual_ground  low
    LOAD           p  1.5   3    2  {VIN gain VIN}                load_bias       low
    FOLD           p  5     0.5  1  {fold FB}                     GND             low
    SOURCE_CASCODE p  5     1    2  {source_top fold source_top}  cascode_bias    low
    REF_CASCODE    p  1     1    1  {ref_top nbias}               cascode_bias    low
    LOAD_DIODE     p  0.42  8    1  {VIN load_bias}               load_bias       low
    OFF_DIODE      p  0.42  0.5  1  {VIN IB_GMZ}                  EN_H            low
}
set device_top [expr {$device_y + 6.67}]
set bus_a_top  [bus_tracks A $bus_a_nets $device_top]

set x 2.0
set previous n
foreach {name kind w l nf nets gate place} $devices {
    if {$kind eq "j"} {
        jumper $nets [expr {$x - 0.75}]
        set x [expr {$x + 1.5}]
        continue
    }
    # PMOS stand 0.7 um apart so that their wells merge
    if {$kind ne $previous} { set x [expr {$x + 2.0}] }
    if {$kind eq "p" && $previous eq "p"} { set x [expr {$x - 0.8}] }
    set previous [expr {$kind eq "p" ? "p" : "n"}]
    if {$kind eq "r"} {
        gencell res_high_po_0p35 $name $x $device_y l $l
        set cx [expr {$x + 0.74}]
        set cy [expr {$device_y + 3.145}]
        rect metal1 [expr {$cx - 0.16}] [expr {$cy - 2.55}] [expr {$cx + 0.16}] [expr {$cy - 2.0}]
        rect metal1 [expr {$cx - 0.16}] [expr {$cy + 2.0}] [expr {$cx + 0.16}] [expr {$cy + 2.55}]
        bus_stub $cx [expr {$cy - 2.3}] B [lindex $nets 0]
        bus_stub $cx [expr {$cy + 2.3}] A $gate
        set x [expr {$x + 1.48 + 1.5}]
        continue
    }
    # Low devices sit on the device row's foot, high and flipped ones hang
    # from its top; a flipped device has its gate below, so its strips go up
    set height [expr {$w + ($kind eq "n" ? 1.62 : 1.67)}]
    set y [expr {$place eq "low" ? $device_y : $device_top - $height}]
    set flipped [expr {$place eq "flipped"}]
    set geometry [mos $kind $name $x $y $w $l $nf $flipped]
    set device_x($name) $x
    foreach strip [dict get $geometry strips] net $nets {
        if {$flipped} {
            bus_stub $strip [expr {[dict get $geometry strip_top] - 0.16}] A $net
        } else {
            bus_stub $strip [expr {[dict get $geometry strip_bottom] + 0.16}] B $net
        }
    }
    lassign [gate_bar $geometry] gate_x gate_y
    bus_stub $gate_x $gate_y [expr {$flipped ? "B" : "A"}] $gate
    if {$kind eq "p"} {
        tie_well $geometry $bus(B,VIN)
        bus_point B VIN [dict get $geometry x]
        lappend stub_xs [dict get $geometry x]
    }
    set x [expr {$x + [dict get $geometry width] + 1.5}]
}

# Virtual ground and FB reach the sink and FB sink drains in the top channel
foreach net {virtual_ground FB} device {CASCODE FOLD} {
    set spot [drop $net $device_x($device) $bus(B,$net)]
    bus_point B $net $spot
}

# ----------------------------------------------------------------------
# PMOS array: level 1 at the bottom, level 6 on the VIN track
# ----------------------------------------------------------------------
set p_height [expr {$unit_w + 1.67}]
set y [channel_tracks 0 {IB_GMZ ref_top source_top start_sense cascode_bias} [expr {$bus_a_top + 1.0}]]
set p_bottom [expr {$bus_a_top + 1.0}]
for {set level 1} {$level <= 6} {incr level} {
    set y [expr {$y + 0.2}]
    set p_row_y($level) $y
    set top [expr {$y + $p_height}]
    if {$level < 6} {
        set y [channel_tracks $level [channel p $level] $top]
    } else {
        set track_y(6,VIN)          $top
        set track_y(6,IB_GMZ)       [expr {$top + 0.62}]
        set track_y(6,cascode_bias) [expr {$top + 1.24}]
        set p_top [expr {$top + 1.6}]
    }
}
for {set level 1} {$level <= 6} {incr level} { array_row p $level $p_row_y($level) }
set p_right $array_right(p)

foreach key [array names track_y] {
    lassign [split $key ,] number net
    set left [expr {[info exists spine_x($net)] ? $spine_x($net) - 0.16 : 0.0}]
    rect metal1 $left [expr {$track_y($key) - 0.16}] $p_right [expr {$track_y($key) + 0.16}]
    if {[info exists spine_x($net)]} { via1 $spine_x($net) $track_y($key) }
}
# VIN track ties the level 6 ring between segments
foreach x $ring_points(p) { square mcon $x $track_y(6,VIN) 0.085 }
set p_tracks [array get track_y]

# ----------------------------------------------------------------------
# Filters above the PMOS array: bus C and its passives
# ----------------------------------------------------------------------
set bus_c_nets {GND VIN nbias nbias_quiet cascode_bias load_bias}
set bus_c_top [bus_tracks C $bus_c_nets [expr {$p_top + 1.0}]]
set passive_y [expr {$bus_c_top + 3.0}]

# Snake of eight legs, both ends at its foot; Magic takes 3.25 um off for
# the seven bends, so each leg is 25.4 um for the 200 um of the schematic
gencell res_high_po_0p35 FILTER_R 2.0 $passive_y l 25.4 nx 8 snake 1
foreach ex {2.74 8.55} net {nbias nbias_quiet} {
    rect mcon   [expr {$ex - 0.085}] [expr {$passive_y + 0.665}] [expr {$ex + 0.085}] [expr {$passive_y + 2.625}]
    rect metal1 [expr {$ex - 0.16}]  [expr {$passive_y + 0.565}] [expr {$ex + 0.16}]  [expr {$passive_y + 2.725}]
    bus_stub $ex [expr {$passive_y + 0.765}] C $net
}

# MIM capacitor: bottom plate by an m3 tab, top plate by an m4 tab and via3
proc mim {name side x y top_net bottom_net bus_name} {
    global bus
    gencell cap_mim_m3_1 $name $x $y w $side l $side
    set cx [expr {$x + $side / 2.0 + 0.93}]
    set cy [expr {$y + $side / 2.0 + 0.2}]
    set edge [expr {$cy - $side / 2.0}]
    set bx [expr {$cx - $side / 4.0}]
    rect metal3 [expr {$bx - 0.3}] [expr {$edge - 1.0}] [expr {$bx + 0.3}] [expr {$edge - 0.2}]
    via2 $bx [expr {$edge - 0.8}]
    rect metal2 [expr {$bx - 0.16}] [expr {$edge - 0.8}] [expr {$bx + 0.16}] $bus($bus_name,$bottom_net)
    via2 $bx $bus($bus_name,$bottom_net)
    bus_point $bus_name $bottom_net $bx
    set tx [expr {$cx + $side / 4.0}]
    rect metal4 [expr {$tx - 0.3}] [expr {$edge + 0.195}] [expr {$tx + 0.3}] [expr {$edge - 1.8}]
    via3 $tx [expr {$edge - 1.6}]
    rect metal3 [expr {$tx - 0.2}] [expr {$edge - 2.5}] [expr {$tx + 0.2}] [expr {$edge - 1.4}]
    via2 $tx [expr {$edge - 2.3}]
    rect metal2 [expr {$tx - 0.16}] [expr {$edge - 2.3}] [expr {$tx + 0.16}] $bus($bus_name,$top_net)
    via2 $tx $bus($bus_name,$top_net)
    bus_point $bus_name $top_net $tx
    return [list $cx $cy]
}

mim FILTER_C    16 14.0 $passive_y nbias_quiet  GND C
mim BIAS_FILTER 10 38.0 $passive_y cascode_bias VIN C
mim LOAD_FILTER 22 56.0 $passive_y load_bias    VIN C

# ----------------------------------------------------------------------
# C1: four units in the centre of a 4 x 4 array, dummies around them
# ----------------------------------------------------------------------
set c1_x [expr {$p_right + 8.0}]
set c1_y [expr {$p_bottom + 4.0}]
set c1_side 31.5
set c1_half [expr {$c1_side / 2.0}]
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set unit_x [expr {$c1_x + $i * $cap_pitch}]
        set unit_y [expr {$c1_y + $j * $cap_pitch}]
        gencell cap_mim_m3_1 C1_${i}_$j $unit_x $unit_y w $c1_side l $c1_side wmax 40 lmax 40
        set c1_cx($i) [expr {$unit_x + $c1_half + 0.93}]
        set c1_cy($j) [expr {$unit_y + $c1_half + 0.2}]
    }
}
set plate_left   [expr {$c1_cx(0) - $c1_half - 0.93}]
set plate_right  [expr {$c1_cx(3) + $c1_half + 0.93}]
set plate_bottom [expr {$c1_cy(0) - $c1_half - 0.2}]
set plate_top    [expr {$c1_cy(3) + $c1_half + 0.2}]

# GND ring in m3 around the array
set ring_in 1.5
set ring_out 2.5
rect metal3 [expr {$plate_left - $ring_out}] [expr {$plate_bottom - $ring_out}] [expr {$plate_right + $ring_out}] [expr {$plate_bottom - $ring_in}]
rect metal3 [expr {$plate_left - $ring_out}] [expr {$plate_top + $ring_in}]     [expr {$plate_right + $ring_out}] [expr {$plate_top + $ring_out}]
rect metal3 [expr {$plate_left - $ring_out}] [expr {$plate_bottom - $ring_out}] [expr {$plate_left - $ring_in}]   [expr {$plate_top + $ring_out}]
rect metal3 [expr {$plate_right + $ring_in}] [expr {$plate_bottom - $ring_out}] [expr {$plate_right + $ring_out}] [expr {$plate_top + $ring_out}]

# Dummies: both plates to the ring, on their outer side
proc tie_dummy_cap {i j} {
    global c1_cx c1_cy c1_half ring_in ring_out
    set cx $c1_cx($i); set cy $c1_cy($j)
    set ring_mid [expr {($ring_in + $ring_out) / 2.0}]
    if {$j == 0 || $j == 3} {
        set sign [expr {$j == 0 ? -1 : 1}]
        set plate [expr {$cy + $sign * ($c1_half + 0.2)}]
        set ring  [expr {$plate + $sign * $ring_mid}]
        rect metal3 [expr {$cx - 4.5}] $plate [expr {$cx - 3.5}] $ring
        rect metal4 [expr {$cx - 0.3}] [expr {$cy + $sign * ($c1_half - 0.195)}] [expr {$cx + 0.3}] [expr {$ring + $sign * 0.2}]
        via3 $cx $ring
    } else {
        set sign [expr {$i == 0 ? -1 : 1}]
        set plate [expr {$cx + $sign * ($c1_half + 0.93)}]
        set ring  [expr {$plate + $sign * $ring_mid}]
        rect metal3 $plate [expr {$cy + 3.5}] $ring [expr {$cy + 4.5}]
        set top_edge [expr {$i == 0 ? $cx - $c1_half - 0.535 : $cx + $c1_half - 0.925}]
        rect metal4 $top_edge [expr {$cy - 0.3}] [expr {$ring + $sign * 0.2}] [expr {$cy + 0.3}]
        via3 $ring $cy
    }
}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        if {$i >= 1 && $i <= 2 && $j >= 1 && $j <= 2} continue
        tie_dummy_cap $i $j
    }
}

# Top plates joined in the middle gap, bottom plates joined in m3
set middle_gap [expr {($c1_cy(1) + $c1_cy(2)) / 2.0}]
foreach i {1 2} {
    rect metal4 [expr {$c1_cx($i) - 0.3}] [expr {$c1_cy(1) + $c1_half - 0.195}] \
                [expr {$c1_cx($i) + 0.3}] [expr {$c1_cy(2) - $c1_half + 0.195}]
    rect metal3 [expr {$c1_cx($i) - 9.0}] [expr {$c1_cy(1) + $c1_half}] \
                [expr {$c1_cx($i) - 7.0}] [expr {$c1_cy(2) - $c1_half}]
}
rect metal4 [expr {$c1_cx(1) - 0.3}] [expr {$middle_gap - 0.3}] [expr {$c1_cx(2) + 0.3}] [expr {$middle_gap + 0.3}]
foreach j {1 2} {
    rect metal3 [expr {$c1_cx(1) + $c1_half}] [expr {$c1_cy($j) - 1.0}] [expr {$c1_cx(2) - $c1_half}] [expr {$c1_cy($j) + 1.0}]
}

# Virtual ground leaves between the centre columns, straight down to the
# sink drains in the NMOS top channel
set exit_x [expr {$c1_cx(1) + 18.19}]
set exit_y [expr {$plate_bottom - $ring_out - 1.0}]
rect metal4 [expr {$exit_x - 0.3}] [expr {$exit_y - 0.2}] [expr {$exit_x + 0.3}] [expr {$middle_gap + 0.3}]
via3 $exit_x $exit_y
rect metal3 [expr {$exit_x - 0.2}] [expr {$exit_y - 0.8}] [expr {$exit_x + 0.2}] $exit_y
set spot [drop virtual_ground $exit_x [expr {$exit_y - 0.6}]]
rect metal3 $exit_x [expr {$exit_y - 0.8}] $spot [expr {$exit_y - 0.4}]

# Ring to GND of bus A at its lower left corner
set ground_x [expr {$plate_left - 2.0}]
via2 $ground_x [expr {$plate_bottom - 2.0}]
rect metal2 [expr {$ground_x - 0.16}] [expr {$plate_bottom - 2.0}] [expr {$ground_x + 0.16}] $bus(A,GND)
via2 $ground_x $bus(A,GND)
bus_point A GND $ground_x

# ----------------------------------------------------------------------
# Bus tracks and spines
# ----------------------------------------------------------------------
foreach key [array names bus] {
    lassign [split $key ,] name net
    if {[info exists spine_x($net)]} {
        via2 $spine_x($net) $bus($key)
        bus_point $name $net $spine_x($net)
    }
    if {![info exists bus_span($key)]} continue
    set left  [expr {[tcl::mathfunc::min {*}$bus_span($key)] - 0.2}]
    set right [expr {max([tcl::mathfunc::max {*}$bus_span($key)] + 0.2, $left + 1.0)}]
    rect metal3 $left [expr {$bus($key) - 0.2}] $right [expr {$bus($key) + 0.2}]
}

# Each spine runs between its lowest and highest connection
array set p_track $p_tracks
foreach net $spines {
    set ys {}
    foreach {key y} [concat [array get n_track] [array get p_track] [array get bus]] {
        if {[lindex [split $key ,] 1] eq $net} { lappend ys $y }
    }
    if {$net eq "VIN"} { foreach level {1 2 3 4 5 6} { lappend ys [expr {$p_row_y($level) + $p_height / 2.0}] } }
    set spine_low($net)  [tcl::mathfunc::min {*}$ys]
    set spine_high($net) [tcl::mathfunc::max {*}$ys]
    rect metal2 [expr {$spine_x($net) - 0.16}] [expr {$spine_low($net) - 0.2}] \
                [expr {$spine_x($net) + 0.16}] [expr {$spine_high($net) + 0.2}]
}

# ----------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------
proc port {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}
foreach net {VIN GND IB_GMZ} { port $net metal2 $spine_x($net) $spine_high($net) }
port FB   metal1 2.0 $n_track(0,FB)
port VOUT metal3 [expr {($c1_cx(1) + $c1_cx(2)) / 2.0}] $c1_cy(1)
foreach net {EN_H ENB_H cascode_gate} {
    port $net metal3 [tcl::mathfunc::min {*}$bus_span(A,$net)] $bus(A,$net)
}
port gain metal3 [tcl::mathfunc::min {*}$bus_span(B,gain)] $bus(B,gain)

select top cell
puts [format "nv_gmz: %.2f x %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write nv_gmz.gds
quit -noprompt
