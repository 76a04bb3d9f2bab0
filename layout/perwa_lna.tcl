# Perwa LNA hard macro: the drawn core and bias block, their wiring, the supply decoupling and pins

# Floor plan, in um from the lower left corner of the outline
# The core lies along the top, its coil pins on the upper edge, rfin to the left and rfout to the
# right. The bias block is turned a quarter clockwise below it, so that its risers run along its
# upper edge next to the core and its ports end on the left edge. The decoupling lies in two rows
# along the bottom and a column right of the bias block, with its damping resistors between them.
set width 270.6
set height 221.8
set core_x 40
set core_y 151
set bias_y 143.14
set row_y 1
set column_x 235.4

# Left of the core, x 0 to 39 um and y 151 to 203.2 um, a site of 39 by 52.2 um across rfin's strap
# holds the primary ESD pair, diodevdd_4kv above the strap and diodevss_2kv below it, each laid
# across. The secondary pair is the fast-settle switch's drain junctions at xt, in the bias block.
set esd_x 0.5
set esd_vss_y 171.52
set esd_vdd_y 179.9

# Bias risers after the turn, lower and upper edge, each bias_y less the riser's x in the block
set riser_vdd {138.64 142.64}
set riser_vss {134.14 138.14}
set riser_settle {130.84 131.14}
set riser_ib1 {129.34 130.34}
set riser_ib2 {127.84 128.84}

# Supply current at ff, bcs passives, 85 C, 1.32 V and code 15: 23 mA in all
# The kit's SG13G2 Process Specification allows 15 mA/um in TopMetal1, 2 mA/um in Metal5, 1.4 mA a
# TopVia1 and 0.4 mA a Via4; its technology LEF gives TopMetal2 16 mA/um and TopVia2 10 mA a cut.
# vss reaches the core's 2.6 um TopMetal1 ground bus (39 mA) from the right edge. vdd has a pin on
# the right edge and one on the upper edge, where the feed coils of both stages return, so all 23 mA
# may pass between them: a 3 um TopMetal1 strap under the core (45 mA), four TopVia2 cuts at each
# end of a 4.4 um TopMetal2 jumper over the core (70 mA), and 4.4 um of TopMetal1 up to the edge.
set vdd_strap {125 146.6 270.6 149.6}
set vss_strap {217.2 152.5 270.6 155.1}

drc off
file mkdir build/layout build/lef
source layout/helpers.tcl

# Blocks as drawn, kept as written so that their resistor markers stay
gds readonly true
gds read build/layout/lna_core.gds
gds read build/layout/bias.gds
set block perwa_lna
load $block

# Blocks
point $core_x $core_y
getcell lna_core 0 child 0 0
point 0 $bias_y
getcell bias 90 child 0 0

# Core pins to the edges, in the core's own coordinates
proc core {x y} {
    global core_x core_y
    list [expr {$core_x + $x}] [expr {$core_y + $y}]
}
lassign [core 0 23.6] x y
rect m6 0 $y {$x + 2.6} {$y + 2}
lassign [core 228.58 27.1] x y
pin rfout m6 $x $y $width {$y + 4}

# Coil pins up to the upper edge: xp and xt from their plates' tabs, d1 from the interstage
# capacitor's top plate, pk from the stage-2 load's pad, g1 on TopMetal2 over the feedback strap
foreach {name x y w} {xp 40.8 68.2 4 xt 92 44.2 4 d1 145.2 29 4 pk 170.7 13.18 4} {
    lassign [core $x $y] x y
    rect m6 $x $y {$x + $w} $height
    pin $name m6 $x {$height - 1} {$x + $w} $height
}
lassign [core 115.75 11.95] x y
rect m6 $x $y {$x + 2.2} {$y + 2.2}
rect via6 $x $y {$x + 2.2} {$y + 2.2}
rect m7 $x $y {$x + 2.2} $height
pin g1 m7 $x {$height - 1} {$x + 2.2} $height

# Bias currents: Metal2 from the core's pins down to a stack, Metal5 across the risers to their own
foreach {net x riser} [list ib1 116.575 $riser_ib1 ib2 163.265 $riser_ib2] {
    lassign [core $x 0] x
    set xc [expr {$x + 0.275}]
    rect m2 $x {$core_y - 1.5} {$x + 0.55} {$core_y + 0.5}
    stack 2 5 {$xc - 0.5} {$core_y - 1.5} {$xc + 0.5} {$core_y - 0.5}
    lassign $riser low high
    rect m5 {$xc - 0.5} $low {$xc + 0.5} {$core_y - 0.5}
    rect via4 {$xc - 0.44} {$low + 0.06} {$xc + 0.44} {$high - 0.06}

    # ib2's riser ends at x 190.96, short of its line, and is carried on along its own track
    if {$net eq "ib2"} {
        rect m4 190 $low {$xc + 0.5} $high
    }
}

# Fast-settle line from the bias block's stage1_gate riser straight up onto the bottom plate of the
# core's feedback capacitor, which is xt. Thin Metal5, 26 um long, left of every supply strap. The
# riser ends at x 96.06 and is carried on along its own Metal4 track to the line.
lassign $riser_settle low high
lassign [core 85.2 6.3] x top
rect m4 95 $low {$x + 0.3} $high
rect m5 {$x - 0.3} $low {$x + 0.3} $top
rect via4 {$x - 0.245} {$low + 0.05} {$x + 0.245} {$high - 0.05}

# Supplies
# The bias block's vss riser stops at its last track. It is carried on along its own column, free of
# other Metal4, to meet the drops from the core's ground bus.
lassign $riser_vss low high
rect m4 95 $low 221.2 $high
lassign $vdd_strap x1 y1 x2 y2
rect m6 $x1 $y1 $x2 $y2
pin vdd m6 {$x2 - 1} $y1 $x2 $y2
lassign $vss_strap x1 y1 x2 y2
rect m6 $x1 $y1 $x2 $y2
pin vss m6 {$x2 - 1} $y1 $x2 $y2

# Ground bus down to the bias block's vss riser, on the Metal5 of the bus under each row
foreach x {161.2 207.2} {
    rect m5 $x [lindex $riser_vss 0] {$x + 4} {$core_y + 2.5}
    rect via4 {$x + 0.06} {[lindex $riser_vss 0] + 0.06} {$x + 3.94} {[lindex $riser_vss 1] - 0.06}
}

# vdd strap down to the bias block's vdd riser, and up on TopMetal2 to the core's supply pad
lassign $riser_vdd low high
foreach x {150 185} {
    stack 5 6 $x [lindex $vdd_strap 1] {$x + 4} [lindex $vdd_strap 3]
    rect m5 $x $low {$x + 4} [lindex $vdd_strap 3]
    rect via4 {$x + 0.06} {$low + 0.06} {$x + 3.94} {$high - 0.06}
}
lassign [core 124.95 17.5] x y
rect m6 $x 144.6 {$x + 4.4} 150.8
rect via6 $x 144.6 {$x + 4.4} 150.8
rect m7 $x 144.6 {$x + 4.4} {$y + 7}
rect via6 $x {$y + 2.6} {$x + 4.4} {$y + 7}
rect m6 $x $y {$x + 4.4} $height
pin vdd m6 $x {$height - 1} {$x + 4.4} $height

# Input protection
# diodevss_2kv is turned a quarter clockwise and diodevdd_4kv a quarter anticlockwise, so that both
# PAD combs face rfin's strap. Their terminals are given in the kit's cell coordinates, in which the
# Metal1 ring starts at x 0 and y 0 and the cell's 37.05 um length runs along y.
proc below {x1 y1 x2 y2} {
    global esd_x esd_vss_y
    list [expr {$esd_x + $y1}] [expr {$esd_vss_y - $x2}] [expr {$esd_x + $y2}] [expr {$esd_vss_y - $x1}]
}
proc above {x1 y1 x2 y2} {
    global esd_x esd_vdd_y
    set right [expr {$esd_x + 37.05}]
    list [expr {$right - $y2}] [expr {$esd_vdd_y + $x1}] [expr {$right - $y1}] [expr {$esd_vdd_y + $x2}]
}

# The kit's diodevss_2kv.tcl fails on its last lines, after the cell is drawn, since it gives 'set'
# the two words that [units] returns. Its generator runs once here and its state is undone.
if {[catch {sg13g2::diodevss_2kv_generate}]} {
    units microns
    tech revert
    resumeall
    load $block
}
# Magic places a kit cell by the lower left corner of its bounding box, which the PAD comb sets 2.08
# and 2.3 um left of the ring.
device esd_vss diodevss_2kv {} $esd_x [expr {$esd_vss_y + 2.08}] 90
device esd_vdd diodevdd_4kv {} [expr {$esd_x + 37.05}] [expr {$esd_vdd_y - 2.3}] 270

# Comb spines and ring ends, as the kit's KLayout cells give their pins
set vss_pad [below -2.08 7.745 1.52 29.305]
set vss_vss [below 7.38 3.725 10.98 33.325]
set vss_vdd [below 0 35.7 9.72 37.05]
set vdd_pad [above -2.3 7.735 1.305 29.295]
set vdd_vdd [above 11.86 3.715 15.505 33.315]
set vdd_vss [above 0 35.7 14.32 37.05]

# Conductors of the zap
# The kit's documents rate metal for electromigration only (SG13G2 Process Specification, Maximum
# Current Densities), not for the zap's 1.33 A peak of about 150 ns. The 2 kV cell takes that peak
# into the three 3.56 um fingers of its PAD comb, 5.2 um^2 of 0.49 um Metal2 (Layer Thickness
# Values), through 72 Via1 cuts, 2.6 um^2. Every conductor of the zap here has at least that section:
# TopMetal1 (2 um thick) 4 um wide, the straps at the vdd and vss pins 3 and 2.6 um, TopMetal2 (3 um)
# 4.5 um. Each via level, Via2 to TopVia2, has 8 um^2 of cuts or more.

# rfin on TopMetal1 over both PAD spines, from a pin as tall as the two
foreach box [list $vss_pad $vdd_pad] {
    stack 2 6 {*}$box
}
set rfin_y1 [lindex $vss_pad 1]
set rfin_y2 [lindex $vdd_pad 3]
rect m6 0 $rfin_y1 [lindex $vdd_pad 2] $rfin_y2
pin rfin m6 0 $rfin_y1 1 $rfin_y2

# vss from diodevss_2kv's VSS spine down a TopMetal1 plate, then on TopMetal2 along the bias block's
# upper edge to the vss pin, clear of the core's ground bus
set esd_vss_wire {138 142.5}
lassign $esd_vss_wire low high
stack 2 6 {*}$vss_vss
rect m6 $esd_x $low 28 [lindex $vss_vss 3]
rect m7 5 $low {$width - 0.5} $high
rect via6 5 $low 28 $high
lassign $vss_strap x1 y1 x2 y2
rect m7 {$width - 5} $low {$width - 0.5} $y2
rect m7 {$width - 20.4} $y1 {$width - 0.5} $y2
rect via6 {$width - 20.4} $y1 {$width - 0.5} $y2

# vdd from diodevdd_4kv's VDD spine down a TopMetal2 riser right of the site, across rfin's strap,
# to the vdd strap, which runs on along the bias block's upper edge to meet it
set riser {31.5 36}
lassign $riser x1 x2
lassign $vdd_vdd left bottom right top
stack 2 6 $left $bottom $x2 $top
rect m7 14 $bottom $x2 $top
rect via6 14 $bottom $x2 $top
rect m7 $x1 145.6 $x2 $top
rect m6 $x1 145.6 [lindex $vdd_strap 0] [lindex $vdd_strap 3]
rect m7 $x1 145.6 46 [lindex $vdd_strap 3]
rect via6 $x1 145.6 46 [lindex $vdd_strap 3]

# Rings, which carry only the well diodes' current
# diodevss_2kv's N-well ring to the vdd riser, diodevdd_4kv's P+ ring down Metal5 to the vss plate
lassign $vss_vdd left bottom right top
rect m1 $left 163 38.5 170
stack 1 6 $left 163 38.5 170
rect m7 $x1 163 38.5 170
rect via6 $left 163 38.5 170
lassign $vdd_vss left bottom right top
stack 1 5 $left 182 $right 193
rect m5 $left 152 $right 193
stack 5 6 $left 152 $right 158

# Substrate ties
# diodevss_2kv's N+ strip lies inside its own P+ ring, and the blocks' tie strips lie within LU.b's
# 20 um of all of the blocks' N+ areas.

# Logic pins: the bias block's ports on the left edge
foreach {name y} {pd 115.04 test 113.44 trim3 112.64 trim2 111.04 trim1 109.44 trim0 107.84} {
    pin $name m4 0 $y 1 {$y + 0.3}
}

# Begin supply decoupling
# Seventeen 33 um MIM capacitors with their top plates on vdd and their bottom plates on the damping
# node, seven in each of two rows along the lower edge and three in a column right of the bias block.
# Plates are joined by fingers of TopMetal1 and of Metal5. Four 6 ohm rppd resistors take the damping
# node to vss, three turned a quarter along the column's left edge and one along the upper edge of
# the upper row's second capacitor, each next to the bottom plate that it serves. Their vss ends meet
# a TopMetal1 bar in the free area left of the column, which reaches the vss strap on TopMetal2 over
# the vdd strap. The lower row is drawn last, below the rest lifted by one pitch.
set side 33
set pitch 36
set half [expr {($side + 1.2) / 2}]
set plate [expr {$side / 2 - 0.2}]

proc decap {name xc yc} {
    global side
    device $name cap_cmim [list w $side l $side doports 0] $xc $yc
}

# Plate joins to the capacitor one pitch to the right and to the one a pitch above
proc join_right {xc yc} {
    global plate pitch half
    rect m6 {$xc + $plate - 1} {$yc + 4} {$xc + $pitch - $plate + 1} {$yc + 8}
    rect m5 {$xc + $half - 1} {$yc - 10} {$xc + $pitch - $half + 1} {$yc + 10}
}

proc join_up {xc yc} {
    global plate pitch half
    rect m6 {$xc + 5} {$yc + $plate - 1} {$xc + 9} {$yc + $pitch - $plate + 1}
    rect m5 {$xc - 12} {$yc + $half - 1} {$xc - 2} {$yc + $pitch - $half + 1}
}

# Row, joined left to right. The Metal5 fingers are 20 um wide, since the damping node's current
# runs along the row to its resistors.
set yc [expr {$row_y + $half}]
for {set k 0} {$k < 7} {incr k} {
    set xc [expr {$column_x + $half - $k * $pitch}]
    decap decouple[expr {$k < 6 ? $k + 1 : 10}] $xc $yc
    if {$k > 0} {
        join_right $xc $yc
    }
}

# Column, joined bottom to top
set xc [expr {$column_x + $half}]
set column_y [expr {$row_y + 2 * $half + 3.8}]
for {set k 0} {$k < 3} {incr k} {
    set yc [expr {$column_y + $half + $k * $pitch}]
    decap decouple[expr {$k + 7}] $xc $yc
    if {$k > 0} {
        join_up $xc [expr {$yc - $pitch}]
    }
}

# Column to the vdd strap, and row to column on TopMetal1 and on Metal5
rect m6 {$xc + 5} {$yc + $plate - 1} {$xc + 9} {[lindex $vdd_strap 1] + 1}
rect m6 {$xc + 5} {$row_y + 2 * $half - 1} {$xc + 9} {$column_y + 1}
rect m5 {$xc - 12} {$row_y + 2 * $half - 1} {$xc - 2} {$column_y + 1}

# vss bar on TopMetal1, 1.7 um below the vdd strap, with a foot along the row's second capacitor
set bar_x1 220.5
set bar_x2 [expr {$column_x - 2.9}]
set foot_y1 36.5
set foot_y2 41.5
set bar_y2 [expr {[lindex $vdd_strap 1] - 1.7}]
set foot_x1 [expr {$column_x + $half - $pitch - 16.7}]
rect m6 $bar_x1 $foot_y1 $bar_x2 $bar_y2
rect m6 $foot_x1 $foot_y1 $bar_x2 $foot_y2

# Bar to the vss strap on TopMetal2, across the vdd strap and the input protection's vss wire
lassign $vss_strap x1 y1 x2 y2
rect m7 $bar_x1 {[lindex $esd_vss_wire 0]} $bar_x2 $y2
rect via6 {$bar_x1 + 0.5} {[lindex $esd_vss_wire 0] + 0.5} {$bar_x2 - 0.5} {$bar_y2 - 0.5}
rect via6 {$bar_x1 + 0.5} $y1 {$bar_x2 - 0.5} $y2

# Damping resistors, 33 um wide and 0.5 um long, their pads 0.24 um beyond either end.
# Each pad is carried up to Metal5: the damping pad onto its capacitor's bottom plate, the vss pad
# onto a strip with TopVia1 cuts into the bar.
proc pad_stack {args} {
    lassign [coords $args] x1 y1 x2 y2
    foreach via {via2 via3 via4} {
        rect $via {$x1 + 0.05} {$y1 + 0.05} {$x2 - 0.05} {$y2 - 0.05}
    }
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
}
set damping_length 0.5
set pad [expr {$damping_length / 2 + 0.24}]
set reach 16.5

# Along the column's left edge, one a capacitor
set xr [expr {$column_x - 1.2}]
for {set k 0} {$k < 3} {incr k} {
    set yr [expr {$column_y + $half + $k * $pitch}]
    device rdamping[expr {$k + 1}] rppd [list w 33 l $damping_length guard 0 bar 0 doports 0] $xr $yr 90
    pad_stack {$xr + $pad - 0.15} {$yr - $reach} {$xr + $pad + 0.15} {$yr + $reach}
    pad_stack {$xr - $pad - 0.15} {$yr - $reach} {$xr - $pad + 0.15} {$yr + $reach}
    rect m5 {$xr + $pad - 0.15} {$yr - $reach} {$column_x + 0.5} {$yr + $reach}
    rect m5 {$bar_x1 + 5} {$yr - $reach} {$xr - $pad + 0.15} {$yr + $reach}
    rect via5 {$bar_x1 + 5.33} {$yr - $reach + 0.33} {$bar_x2 - 0.33} {$yr + $reach - 0.33}
}

# Along the upper edge of the row's second capacitor
set xr [expr {$column_x + $half - $pitch}]
set yr [expr {$row_y + 2 * $half + 1.3}]
device rdamping4 rppd [list w 33 l $damping_length guard 0 bar 0 doports 0] $xr $yr
pad_stack {$xr - $reach} {$yr - $pad - 0.15} {$xr + $reach} {$yr - $pad + 0.15}
pad_stack {$xr - $reach} {$yr + $pad - 0.15} {$xr + $reach} {$yr + $pad + 0.15}
rect m5 {$xr - $reach} {$row_y + 2 * $half - 0.3} {$xr + $reach} {$yr - $pad + 0.15}
rect m5 {$xr - $reach} {$yr + $pad - 0.15} {$xr + $reach} $foot_y2
rect via5 {$foot_x1 + 0.33} {$yr + $pad + 0.33} {$bar_x2 - 0.33} {$foot_y2 - 0.33}
# Second row along the lower edge, seven capacitors under the first row's seven. The drawing so far
# is lifted by one pitch to make room, and each capacitor's plates are joined to those above it.
area 0 0 $width $height
select area
move n ${pitch}um
select clear
set height [expr {$height + $pitch}]
for {set k 0} {$k < 7} {incr k} {
    set xc [expr {$column_x + $half - $k * $pitch}]
    set yc [expr {$row_y + $half}]
    decap decouple[expr {$k + 11}] $xc $yc
    if {$k > 0} {
        join_right $xc $yc
    }
    join_up $xc $yc
}
# End supply decoupling

# Outline, which Magic keeps in internal units
select top cell
area 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns

# Pin directions and uses for the LEF
foreach {name class use} {
    rfin input analog rfout output analog
    xp inout analog xt inout analog g1 inout analog d1 inout analog pk inout analog
    vdd inout power vss inout ground
    trim3 input signal trim2 input signal trim1 input signal trim0 input signal
    test input signal pd input signal
} {
    port $name class $class
    port $name use $use
}

# LEF abstract, with a header that names its generator
lef write build/lef/perwa_lna -hide
set file [open build/lef/perwa_lna.lef]
set text [read $file]
close $file
set file [open build/lef/perwa_lna.lef w]
puts $file "# Generated by layout/perwa_lna.tcl (make layout); do not edit"
puts -nonewline $file $text
close $file

write_gds perwa_lna {perwa_lna_rdamping} {} {diodevss_2kv diodevdd_4kv}
quit -noprompt
