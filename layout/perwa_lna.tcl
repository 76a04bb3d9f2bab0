# Perwa LNA hard macro: the drawn core and bias block, their wiring, the supply decoupling and pins

# Floor plan, in um from the lower left corner of the outline
# The core lies along the top, its coil pins on the upper edge, rfin to the left and rfout to the
# right. The bias block is turned a quarter clockwise below it, so that its risers run along its
# upper edge next to the core and its ports end on the left edge. The damped decoupling row lies
# along the bottom, the undamped column right of the bias block.
set width 235.4
set height 203.2
set core_x 40
set core_y 151
set bias_y 143.14
set row_y 1
set column_x 200.2

# Left of the core, x 0 to 39 um and y 151 to 203.2 um, a site of 39 by 52.2 um across rfin's strap
# stays empty for the input protection. It holds diodevdd_2kv above the strap and diodevss_2kv below
# it, each 37.1 by 13.1 um laid across, and the small secondary pair of the gate node.

# Bias risers after the turn, lower and upper edge, each bias_y less the riser's x in the block
set riser_vdd {138.64 142.64}
set riser_vss {134.14 138.14}
set riser_settle {130.84 131.14}
set riser_ib1 {129.34 130.34}
set riser_ib2 {127.84 128.84}

# Supply current at ff, bcs passives, 85 C, 1.32 V and code 15: 22 mA in all
# The kit's SG13G2 Process Specification allows 15 mA/um in TopMetal1, 2 mA/um in Metal5, 1.4 mA a
# TopVia1 and 0.4 mA a Via4; its technology LEF gives TopMetal2 16 mA/um and TopVia2 10 mA a cut.
# vss reaches the core's 2.6 um TopMetal1 ground bus (39 mA) from the right edge. vdd has a pin on
# the right edge and one on the upper edge, where the feed coils of both stages return, so all 22 mA
# may pass between them: a 3 um TopMetal1 strap under the core (45 mA), four TopVia2 cuts at each
# end of a 4.4 um TopMetal2 jumper over the core (70 mA), and 4.4 um of TopMetal1 up to the edge.
set vdd_strap {125 146.6 235.4 149.6}
set vss_strap {182 152.5 235.4 155.1}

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
pin rfin m6 0 $y 1 {$y + 2}
lassign [core 193.38 27.1] x y
pin rfout m6 $x $y $width {$y + 4}

# Coil pins up to the upper edge: xp and xt from their plates' tabs, d1 from the interstage
# capacitor's top plate, pk from the stage-2 load's pad, g1 on TopMetal2 over the feedback strap
foreach {name x y w} {xp 17.6 44.2 4 xt 56.8 44.2 4 d1 110 29 4 pk 135.5 15.5 4} {
    lassign [core $x $y] x y
    rect m6 $x $y {$x + $w} $height
    pin $name m6 $x {$height - 1} {$x + $w} $height
}
lassign [core 80.55 11.95] x y
rect m6 $x $y {$x + 2.2} {$y + 2.2}
rect via6 $x $y {$x + 2.2} {$y + 2.2}
rect m7 $x $y {$x + 2.2} $height
pin g1 m7 $x {$height - 1} {$x + 2.2} $height

# Bias currents: Metal2 from the core's pins down to a stack, Metal5 across the risers to their own
foreach {net x riser} [list ib1 81.375 $riser_ib1 ib2 128.065 $riser_ib2] {
    lassign [core $x 0] x
    set xc [expr {$x + 0.275}]
    rect m2 $x {$core_y - 1.5} {$x + 0.55} {$core_y + 0.5}
    stack 2 5 {$xc - 0.5} {$core_y - 1.5} {$xc + 0.5} {$core_y - 0.5}
    lassign $riser low high
    rect m5 {$xc - 0.5} $low {$xc + 0.5} {$core_y - 0.5}
    rect via4 {$xc - 0.44} {$low + 0.06} {$xc + 0.44} {$high - 0.06}
}

# Fast-settle line from the bias block's stage1_gate riser straight up onto the bottom plate of the
# core's feedback capacitor, which is xt. Thin Metal5, 26 um long, left of every supply strap.
lassign $riser_settle low high
lassign [core 50 6.3] x top
rect m5 {$x - 0.3} $low {$x + 0.3} $top
rect via4 {$x - 0.245} {$low + 0.05} {$x + 0.245} {$high - 0.05}

# Supplies
# The bias block's vss riser stops at its last track. It is carried on along its own column, free of
# other Metal4, to meet the drops from the core's ground bus.
lassign $riser_vss low high
rect m4 95 $low 186 $high
lassign $vdd_strap x1 y1 x2 y2
rect m6 $x1 $y1 $x2 $y2
pin vdd m6 {$x2 - 1} $y1 $x2 $y2
lassign $vss_strap x1 y1 x2 y2
rect m6 $x1 $y1 $x2 $y2
pin vss m6 {$x2 - 1} $y1 $x2 $y2

# Ground bus down to the bias block's vss riser, on the Metal5 of the bus under each row
foreach x {126 172} {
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
lassign [core 89.75 17.5] x y
rect m6 $x 144.6 {$x + 4.4} 150.8
rect via6 $x 144.6 {$x + 4.4} 150.8
rect m7 $x 144.6 {$x + 4.4} {$y + 7}
rect via6 $x {$y + 2.6} {$x + 4.4} {$y + 7}
rect m6 $x $y {$x + 4.4} $height
pin vdd m6 $x {$height - 1} {$x + 4.4} $height

# Substrate ties
# The top draws no N+ area, and the blocks' tie strips lie within LU.b's 20 um of all of theirs.

# Logic pins: the bias block's ports on the left edge
foreach {name y} {pd 115.04 test 113.44 trim3 112.64 trim2 111.04 trim1 109.44 trim0 107.84} {
    pin $name m4 0 $y 1 {$y + 0.3}
}

# Begin supply decoupling
# Nine 33 um MIM capacitors with their top plates on vdd. The three of the column right of the bias
# block have their bottom plates on vss. The six of the bottom row share the damping node, which
# reaches vss through the 10 ohm rppd laid between the row and the column, its ends under the
# bottom plates of both. Plates are joined by 4 um fingers of TopMetal1 and of Metal5.
set side 33
set pitch 36
set half [expr {($side + 1.2) / 2}]
set plate [expr {$side / 2 - 0.2}]

proc decap {name xc yc} {
    global side
    device $name cap_cmim [list w $side l $side doports 0] $xc $yc
}

# Damped row, joined left to right
set yc [expr {$row_y + $half}]
for {set k 0} {$k < 6} {incr k} {
    set xc [expr {$column_x + $half - $k * $pitch}]
    decap damped[expr {$k + 1}] $xc $yc
    if {$k > 0} {
        rect m6 {$xc + $plate - 1} {$yc + 4} {$xc + $pitch - $plate + 1} {$yc + 8}
        rect m5 {$xc + $half - 1} {$yc - 8} {$xc + $pitch - $half + 1} {$yc - 4}
    }
}

# Undamped column, joined bottom to top
set xc [expr {$column_x + $half}]
set column_y [expr {$row_y + 2 * $half + 3.8}]
for {set k 0} {$k < 3} {incr k} {
    set yc [expr {$column_y + $half + $k * $pitch}]
    decap decouple[expr {$k + 1}] $xc $yc
    if {$k > 0} {
        rect m6 {$xc + 5} {$yc - $pitch + $plate - 1} {$xc + 9} {$yc - $plate + 1}
        rect m5 {$xc - 12} {$yc - $pitch + $half - 1} {$xc - 2} {$yc - $half + 1}
    }
}

# Column to the vdd strap and to the ground strap
rect m6 {$xc + 5} {$yc + $plate - 1} {$xc + 9} {[lindex $vdd_strap 1] + 1}
rect m5 {$xc - 7} {$yc + $half - 1} {$xc + 3} [lindex $vss_strap 3]
rect via5 {$xc - 6.67} {[lindex $vss_strap 1] + 0.33} {$xc + 2.67} {[lindex $vss_strap 3] - 0.33}

# Row to the column on TopMetal1, across the resistor
rect m6 {$xc + 5} {$row_y + 2 * $half - 1} {$xc + 9} {$column_y + 1}

# Damping resistor, 33 um wide across x and 1 um long, its pads 0.74 um either side of its middle
set yr [expr {$row_y + 2 * $half + 2}]
device rdamping rppd {w 33 l 1 guard 0 bar 0 doports 0} $xc $yr
foreach {pad m5_low m5_high} [list [expr {$yr - 0.74}] [expr {$row_y + 2 * $half - 0.3}] \
        [expr {$yr - 0.59}] [expr {$yr + 0.74}] [expr {$yr + 0.59}] [expr {$column_y + 0.3}]] {
    foreach via {via2 via3 via4} {
        rect $via {$xc - 16.37} {$pad - 0.1} {$xc + 16.37} {$pad + 0.1}
    }
    rect m3 {$xc - 16.5} {$pad - 0.15} {$xc + 16.5} {$pad + 0.15}
    rect m4 {$xc - 16.5} {$pad - 0.15} {$xc + 16.5} {$pad + 0.15}
    rect m5 {$xc - 16.5} $m5_low {$xc + 16.5} $m5_high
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

write_gds perwa_lna {perwa_lna_rdamping} {}
quit -noprompt
