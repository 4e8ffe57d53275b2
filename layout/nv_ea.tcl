# ======================================================================
# nv_ea.tcl  Layout of the two-stage Miller error amplifier
# ======================================================================
# Microns throughout. Horizontal wires on met2, vertical trunks on met3,
# met1 inside the device rows.

load nv_ea -force
snap internal

# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Square pad of a layer around a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.2
    pad m2 $x $y 0.225
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.225
    pad m3 $x $y 0.225
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.35
    pad m4 $x $y 0.35
    pad via3 $x $y 0.2
}

# Wires of width 0.4 between two points on one axis
proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Generate a kit device and centre it on (x, y)
proc place {name device params x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    set bounds [box values]
    set width  [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[um $x] - $width / 2}] [expr {[um $y] - $height / 2}]
    select clear
}

proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Rows from the bottom: second stage, NMOS mirror, two input rows with
# their gate buses between them, bias row
set x_left      -7.5         ;# port edge
set x_ground    -6.5         ;# GND trunk
set y_stage_a    0.0         ;# second stage, lower half
set y_stage_b    6.93        ;# upper half, guard rings shared
set y_mirror    18.0
set y_input(1)  31.5         ;# lower input row
set y_input(2)  43.5         ;# upper input row
set y_bias      55.5
set x_centre    23.595       ;# centre of the mirror and second stage

set x_diode     56.0         ;# right trunks
set x_out1      57.2
set x_gate      58.4
set x_rx        63.5         ;# passives, right of the trunks
set x_rl        69.3
set x_rz        72.2
set x_cc        78.2         ;# capacitor above XRZ

# Generator geometry, offsets from a device centre
set input_strip  1.145       ;# W 7 L 2 pfet: source and drain strips
set input_ring   1.815       ;# its guard-ring contact
set bias_strip   2.145       ;# W 5 L 4 pfet
set pullup_strip 0.395       ;# W 5 L 0.5 pfet
set finger       2.29        ;# W 5 L 2 nfet finger pitch
set stage_ring   25.855      ;# 22-finger nfet guard-ring contact
set mirror_pitch 4.29        ;# W 8 L 4 nfet finger pitch
set mirror_ring  30.70       ;# 14-finger nfet guard-ring contact
set mirror_gate  4.275       ;# its top gate contacts
set mirror_strip 4.0         ;# top of its source and drain strips

# Input row tracks: tail towards the buses, out1 away from FB.
# Row 1 takes its top gate contacts, row 2 its bottom ones.
foreach row {1 2} side {1 -1} {
    set y_tail($row)  [expr {$y_input($row) + $side * 2.2}]
    set y_diode($row) $y_input($row)
    set y_out1($row)  [expr {$y_input($row) - $side * 2.2}]
    set y_gpad($row)  [expr {$y_input($row) + $side * 3.9}]
    set x_gpad($row)  [expr {-$side * 0.5}]
}
# Gate buses between the rows, FB in the middle
set bus(VREFH)  [expr {$y_input(1) + 4.75}]
set bus(FB)     [expr {$y_input(1) + 5.95}]
set bus(VSS)    [expr {$y_input(1) + 7.15}]

# Mirror row tracks and gate bar
set y_gnd_c     [expr {$y_mirror - 1.5}]
set y_out1_c    [expr {$y_mirror + 1.0}]
set y_bar_c     [expr {$y_mirror + $mirror_gate}]

# Bias row tracks
set y_vin       [expr {$y_bias - 1.2}]
set y_tail_a    [expr {$y_bias + 1.2}]
set y_bar_a     [expr {$y_bias + 2.82}]
set y_enable    [expr {$y_bias + 4.8}]

# ----------------------------------------------------------------------
# Input rows: FB, VREFH and soft-start units, cross-coupled
# ----------------------------------------------------------------------
# A = XM1 (FB), B = XM2 (VREFH), S = XMSS (VSS), D = dummy. Each row is
# mirror-symmetric with four units of each kind, and row 2 swaps A and
# B, so the A, B and S centroids all fall on the rows' centre. S takes
# the places beside the end dummies, which keeps A and B off the row
# ends and shortens the FB bus.
set input_pattern(1) {D S A B S A B B A S B A S D}
set input_pattern(2) {D S B A S B A A B S A B S D}
set input_count   14
set input_pitch   3.63       ;# guard rings overlap by one tap width
set input_params  {w 7 l 2 nf 1 guard 1}
# Rows one pitch right of the mirror centre, clear of the clamp XMCL
set x_input_centre [expr {$x_centre + $input_pitch}]
set x_input0      [expr {$x_input_centre - ($input_count - 1) * $input_pitch / 2}]
set x_input_last  [expr {$x_input0 + ($input_count - 1) * $input_pitch}]
# Schematic instances: one unit of each mult 2 in either row, XMSS
# (mult 8) as four units a row
set name(A) {XM1A XM1B XM1C XM1D}
set name(B) {XM2A XM2B XM2C XM2D}
set name(S) {XMSS_0 XMSS_1 XMSS_2 XMSS_3}
array set bus_end [list FB $x_left VREFH $x_left VSS $x_left]

foreach row {1 2} {
    array set used {A 0 B 0 S 0}
    set y $y_input($row)
    for {set i 0} {$i < $input_count} {incr i} {
        set kind [lindex $input_pattern($row) $i]
        set x    [expr {$x_input0 + $i * $input_pitch}]
        set source [expr {$x - $input_strip}]
        set drain  [expr {$x + $input_strip}]
        if {$kind eq "D"} {
            # Dummy: gate, source and drain shorted on met1, ring tied at the row end
            set ring [expr {$i == 0 ? "viagl 100" : "viagr 100"}]
            place XDUMMY_P${row}_$i pfet_g5v0d10v5 "$input_params $ring" $x $y
            set y_strap [expr {$row == 1 ? $y + 3.4 : $y - 3.935}]
            rect m1 [expr {$x - 1.26}] $y_strap [expr {$x + 1.26}] [expr {$y_strap + 0.535}]
            via1 $source $y_tail($row)
            via1 $drain  $y_tail($row)
            set ring_x [expr {$i == 0 ? $x - $input_ring : $x + $input_ring}]
            via1 $ring_x $y_tail($row)
            continue
        }
        set unit [lindex $name($kind) $used($kind)]
        incr used($kind)
        place ${unit}_$row pfet_g5v0d10v5 $input_params $x $y
        via1 $source $y_tail($row)
        via1 $drain  [expr {$kind eq "A" ? $y_out1($row) : $y_diode($row)}]
        # Gate to its bus on met3, rows offset so their straps pass
        set gate [dict get {A FB B VREFH S VSS} $kind]
        set x_strap [expr {$x + $x_gpad($row)}]
        via1 $x_strap $y_gpad($row)
        via2 $x_strap $y_gpad($row)
        vwire m3 $x_strap $y_gpad($row) $bus($gate)
        via2 $x_strap $bus($gate)
        set bus_end($gate) [expr {max($bus_end($gate), $x_strap)}]
    }
    hwire m2 [expr {$x_input0 - $input_ring}] [expr {$x_input_last + $input_ring}] $y_tail($row)
    set first(A) [lsearch $input_pattern($row) A]
    set first(diode) [lsearch -regexp $input_pattern($row) {^[BS]$}]
    hwire m2 [expr {$x_input0 + $first(diode) * $input_pitch + $input_strip}] $x_diode $y_diode($row)
    set x_out1_start($row) [expr {$x_input0 + $first(A) * $input_pitch + $input_strip}]
    hwire m2 $x_out1_start($row) $x_out1 $y_out1($row)
}
foreach gate {FB VREFH VSS} {
    hwire m2 $x_left $bus_end($gate) $bus($gate)
}
# Tail trunk over the left dummies, on to the bias row
set x_tail $x_input0
foreach y [list $y_tail(1) $y_tail(2) $y_tail_a] { via2 $x_tail $y }
vwire m3 $x_tail $y_tail(1) $y_tail_a

# ----------------------------------------------------------------------
# NMOS mirror: one 14-finger device, one dummy finger at each end
# ----------------------------------------------------------------------
# Separate generator units set their HV N-tip implants closer than the
# 0.7 um rule allows (0.68 um at W 5 L 2), so the mirror is one generator
# device. One L 4 dummy finger at each end spans as far as two L 2
# fingers did. Odd strips are GND sources, even strips 2 to 12 drains
# of two fingers each: a = XM3 diode unit, b = XM4 output unit. Three
# of each admit no mirror-symmetric order; read backwards the order
# swaps a and b, and the two centroids lie a third of a drain pitch
# (2.9 um) apart.
set drain_pattern {a b b a a b}
set mirror_fingers 14
set mirror_half   [expr {$mirror_fingers / 2}]
place XMIRROR nfet_g5v0d10v5 "w 8 l 4 nf $mirror_fingers guard 1 viagl 100 viagr 100" $x_centre $y_mirror

for {set k 0} {$k <= $mirror_fingers} {incr k} {
    set x [expr {$x_centre + ($k - $mirror_half) * $mirror_pitch}]
    if {$k % 2 == 0 && $k >= 2 && $k <= $mirror_fingers - 2} {
        if {[lindex $drain_pattern [expr {($k - 2) / 2}]] eq "a"} {
            # Diode: drain joins the gate bar
            rect m1 [expr {$x - 0.115}] [expr {$y_mirror + $mirror_strip - 0.1}] [expr {$x + 0.115}] [expr {$y_mirror + $mirror_gate - 0.075}]
        } else {
            via1 $x $y_out1_c
            lappend x_output $x
        }
    } else {
        via1 $x $y_gnd_c
    }
}
# Dummy fingers: gates tied over the top contacts to the outer strips
set x_bar_edge [expr {($mirror_half - 1) * $mirror_pitch - 0.165}]
foreach side {-1 1} {
    set outer [expr {$x_centre + $side * $mirror_half * $mirror_pitch}]
    set outer_edge [expr {$outer + $side * 0.115}]
    set inner [expr {$x_centre + $side * (($mirror_half - 1) * $mirror_pitch + 0.165)}]
    rect m1 [expr {min($outer_edge, $inner)}] [expr {$y_bar_c - 0.115}] [expr {max($outer_edge, $inner)}] [expr {$y_bar_c + 0.115}]
    rect m1 [expr {$outer - 0.115}] [expr {$y_mirror + $mirror_strip - 0.1}] [expr {$outer + 0.115}] [expr {$y_bar_c - 0.075}]
    via1 [expr {$x_centre + $side * $mirror_ring}] $y_gnd_c
}
# Gate bar over the twelve active fingers, diode out on met2 from the
# middle of the last active finger's contact
set x_bar_via [expr {$x_centre + ($mirror_half - 1.5) * $mirror_pitch}]
rect m1 [expr {$x_centre - $x_bar_edge}] [expr {$y_bar_c - 0.115}] [expr {$x_centre + $x_bar_edge}] [expr {$y_bar_c + 0.115}]
via1 $x_bar_via $y_bar_c
hwire m2 $x_bar_via $x_diode $y_bar_c
hwire m2 $x_ground [expr {$x_centre + $mirror_ring}] $y_gnd_c
hwire m2 [lindex [lsort -real $x_output] 0] $x_out1 $y_out1_c

# ----------------------------------------------------------------------
# Release clamp XMCL, left of input row 1
# ----------------------------------------------------------------------
# Its drain lifts onto row 1's out1 track
set x_clamp -3.5
set y_clamp [expr {$y_out1(1) - 1.0}]
place XMCL nfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 1 viagl 100} $x_clamp $y_clamp
# Source over the ring to GND, drain right to out1
set y_clamp_gnd [expr {$y_clamp - 1.5}]
rect m1 [expr {$x_clamp - 1.8}] [expr {$y_clamp - 0.5}] [expr {$x_clamp - 0.28}] [expr {$y_clamp + 0.5}]
rect m1 [expr {$x_clamp - 1.8}] [expr {$y_clamp_gnd - 0.2}] [expr {$x_clamp - 1.4}] [expr {$y_clamp + 0.5}]
via1 [expr {$x_clamp - 1.6}] $y_clamp_gnd
hwire m2 $x_ground [expr {$x_clamp - 1.6}] $y_clamp_gnd
rect m1 [expr {$x_clamp + 0.28}] [expr {$y_clamp - 0.5}] [expr {$x_clamp + 1.8}] [expr {$y_clamp + 0.5}]
rect m1 [expr {$x_clamp + 1.4}] [expr {$y_clamp - 0.5}] [expr {$x_clamp + 1.8}] [expr {$y_out1(1) + 0.2}]
via1 [expr {$x_clamp + 1.6}] $y_out1(1)
hwire m2 [expr {$x_clamp + 1.6}] $x_out1_start(1) $y_out1(1)
set y_release [expr {$y_clamp + 0.95}]
via1 $x_clamp $y_release
hwire m2 $x_left $x_clamp $y_release

# ----------------------------------------------------------------------
# Second stage XM5: 44 fingers in two stacked halves
# ----------------------------------------------------------------------
set stage_params {w 5 l 2 nf 22 guard 1 viagl 100}
place XM5_0 nfet_g5v0d10v5 $stage_params $x_centre $y_stage_a
place XM5_1 nfet_g5v0d10v5 $stage_params $x_centre $y_stage_b
foreach {y_half y_ground y_drain} [list $y_stage_a [expr {$y_stage_a + 1.2}] [expr {$y_stage_a - 1.2}] \
                                        $y_stage_b [expr {$y_stage_b + 1.2}] [expr {$y_stage_b - 1.2}]] {
    for {set k 0} {$k <= 22} {incr k} {
        set x [expr {$x_centre + ($k - 11) * $finger}]
        via1 $x [expr {$k % 2 == 0 ? $y_ground : $y_drain}]
    }
    via1 [expr {$x_centre - $stage_ring}] $y_ground
    hwire m2 $x_ground [expr {$x_centre + 11 * $finger}] $y_ground
    hwire m2 [expr {$x_centre - 10 * $finger}] $x_gate $y_drain
}
# Join the two ring contacts, whose ends stop 0.05 um apart
rect m1 [expr {$x_centre - $stage_ring - 0.12}] [expr {$y_stage_a + 3.0}] [expr {$x_centre - $stage_ring + 0.11}] [expr {$y_stage_b - 3.0}]
# Gate band: top contacts of the lower half, bottom contacts of the upper
set y_band [expr {($y_stage_a + 2.66 + $y_stage_b - 2.66) / 2}]
rect m1 [expr {$x_centre - 25.065}] [expr {$y_stage_a + 2.66}] [expr {$x_out1 + 0.2}] [expr {$y_stage_b - 2.66}]
via1 $x_out1 $y_band
via2 $x_out1 $y_band

# ----------------------------------------------------------------------
# Bias row: tail mirror, enable switches, GATE pull-up
# ----------------------------------------------------------------------
# Order MT MB MT MT, then XMPU sharing the ring
set bias_pitch 5.63
set x_bias0    6.0
set bias_units {XMT_0 XMB XMT_1 XMT_2}
for {set n 0} {$n < 4} {incr n} {
    set x [expr {$x_bias0 + $n * $bias_pitch}]
    set unit [lindex $bias_units $n]
    set params {w 5 l 4 nf 1 guard 1}
    if {$n == 0} { lappend params viagb 100 }
    place $unit pfet_g5v0d10v5 $params $x $y_bias
    via1 [expr {$x - $bias_strip}] $y_vin
    if {$unit eq "XMB"} {
        # Diode: drain joins the IB_EA bar
        rect m1 [expr {$x + 2.03}] [expr {$y_bias + 2.4}] [expr {$x + 2.26}] [expr {$y_bar_a}]
    } else {
        via1 [expr {$x + $bias_strip}] $y_tail_a
    }
}
set x_bias_last [expr {$x_bias0 + 3 * $bias_pitch}]
# Ring to VIN
via1 $x_bias0 [expr {$y_bias - 3.51}]
vwire m2 $x_bias0 [expr {$y_bias - 3.51}] $y_vin

set x_pullup [expr {$x_bias_last + 3.88}]
place XMPU pfet_g5v0d10v5 {w 5 l 0.5 nf 1 guard 1} $x_pullup $y_bias
via1 [expr {$x_pullup - $pullup_strip}] $y_vin
via1 [expr {$x_pullup + $pullup_strip}] $y_tail_a
via1 $x_pullup [expr {$y_bias + 2.9}]
vwire m2 $x_pullup [expr {$y_bias + 2.9}] $y_enable
hwire m2 [expr {$x_pullup + $pullup_strip}] $x_gate $y_tail_a

set x_off -3.0
place XMOFF pfet_g5v0d10v5 {w 1 l 0.5 nf 1 guard 1 viagl 100} $x_off $y_bias
# Source over the ring to VIN, drain up to the IB_EA bar
rect m1 [expr {$x_off - 1.9}] [expr {$y_bias - 0.5}] [expr {$x_off - 0.28}] [expr {$y_bias + 0.5}]
rect m1 [expr {$x_off - 1.9}] [expr {$y_vin - 0.2}] [expr {$x_off - 1.5}] [expr {$y_bias + 0.5}]
via1 [expr {$x_off - 1.7}] $y_vin
rect m1 [expr {$x_off + 0.28}] [expr {$y_bias - 0.5}] [expr {$x_off + 1.9}] [expr {$y_bias + 0.5}]
rect m1 [expr {$x_off + 1.5}] [expr {$y_bias - 0.5}] [expr {$x_off + 1.9}] [expr {$y_bar_a + 0.115}]
via1 $x_off [expr {$y_bias + 0.95}]
vwire m2 $x_off [expr {$y_bias + 0.95}] $y_enable

# IB_EA bar over the gate contacts, tracks and the tail trunk
rect m1 $x_left [expr {$y_bias + 2.705}] [expr {$x_bias_last + 1.98}] [expr {$y_bias + 2.935}]
hwire m2 $x_left $x_rl $y_vin
hwire m2 $x_tail [expr {$x_bias_last + $bias_strip}] $y_tail_a
hwire m2 $x_left $x_pullup $y_enable

# ----------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------
set y_rx_low  46.5
set y_rx_high 47.5
set y_cc      24.0
foreach y [list [expr {$y_stage_a + 1.2}] [expr {$y_stage_b + 1.2}] $y_gnd_c $y_clamp_gnd] {
    via2 $x_ground $y
}
vwire m3 $x_ground [expr {$y_stage_a + 1.2}] $y_clamp_gnd
foreach y [list $y_bar_c $y_diode(1) $y_diode(2) $y_rx_low] { via2 $x_diode $y }
vwire m3 $x_diode $y_bar_c $y_rx_low
foreach y [list $y_out1_c $y_out1(1) $y_out1(2) $y_rx_high $y_cc] { via2 $x_out1 $y }
vwire m3 $x_out1 $y_band $y_rx_high
foreach y [list [expr {$y_stage_a - 1.2}] [expr {$y_stage_b - 1.2}] $y_tail_a] { via2 $x_gate $y }
vwire m3 $x_gate [expr {$y_stage_a - 1.2}] $y_tail_a

# ----------------------------------------------------------------------
# Gain resistor XRX: eight strips in series
# ----------------------------------------------------------------------
set y_rx 23.0
place XRX res_high_po_0p35 {l 45.375 nx 8} $x_rx $y_rx
for {set s 0} {$s < 7} {incr s} {
    set x1 [expr {$x_rx - 2.905 + $s * 0.83 - 0.125}]
    set x2 [expr {$x1 + 0.83 + 0.25}]
    if {$s % 2 == 0} {
        rect m1 $x1 [expr {$y_rx - 24.3}] $x2 [expr {$y_rx - 23.9}]
    } else {
        rect m1 $x1 [expr {$y_rx + 22.7}] $x2 [expr {$y_rx + 23.1}]
    }
}
via1 [expr {$x_rx - 2.905}] $y_rx_low
hwire m2 $x_diode [expr {$x_rx - 2.905}] $y_rx_low
via1 [expr {$x_rx + 2.905}] $y_rx_high
hwire m2 $x_out1 [expr {$x_rx + 2.905}] $y_rx_high

# ----------------------------------------------------------------------
# Load XRL and nulling resistor XRZ
# ----------------------------------------------------------------------
place XRL res_high_po_0p35 {l 41.7} $x_rl 21.5
place XRZ res_high_po_0p35 {l 18} $x_rz 8.8
# VIN down from its track to the top contact
set y_rl_top 43.3
via1 $x_rl $y_rl_top
vwire m2 $x_rl $y_rl_top $y_vin
via1 $x_rl [expr {$y_stage_a - 1.2}]
via1 $x_rz [expr {$y_stage_a - 1.2}]
hwire m2 $x_gate $x_rz [expr {$y_stage_a - 1.2}]

# ----------------------------------------------------------------------
# Miller capacitor XCC: top plate zero, bottom plate out1
# ----------------------------------------------------------------------
set y_cc_centre 28.0
set cc_half     6.0
place XCC cap_mim_m3_1 {w 12 l 12} $x_cc $y_cc_centre
set y_zero 18.8
set x_zero [expr {$x_rz + 1.0}]
via1 $x_rz $y_zero
via2 $x_rz $y_zero
hwire m3 $x_rz $x_zero $y_zero
via3 $x_zero $y_zero
# Narrow met4 strip up into the top plate
rect m4 [expr {$x_zero - 0.3}] [expr {$y_zero - 0.3}] [expr {$x_zero + 0.3}] [expr {$y_cc_centre - $cc_half + 0.5}]
hwire m2 $x_out1 [expr {$x_cc + $cc_half - 0.2}] $y_cc
via2 [expr {$x_cc + $cc_half - 0.2}] $y_cc

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
pin VIN       m2 [expr {$x_left + 0.2}] $y_vin        1
pin GND       m3 $x_ground 8.0                        2
pin VREFH     m2 [expr {$x_left + 0.2}] $bus(VREFH)   3
pin VSS       m2 [expr {$x_left + 0.2}] $bus(VSS)     4
pin FB        m2 [expr {$x_left + 0.2}] $bus(FB)      5
pin IB_EA     m1 [expr {$x_left + 0.2}] $y_bar_a      6
pin EN_H      m2 [expr {$x_left + 0.2}] $y_enable     7
pin SS_RELB_H m2 [expr {$x_left + 0.2}] $y_release    8
pin GATE      m3 $x_gate 20.0                         9

select top cell
gds write nv_ea.gds
quit -noprompt
