# Perwa LNA core, placed from the kit's device generators and wired by hand

# Device sizes, as in the core's schematic
set m1_finger 5.0
set m1_fingers 24
set mb1_fingers 2
set m2_finger 4.0
set m2_fingers 24
set mb2_fingers 2
set gate_length 0.13
set rf_size {w 2 l 3.6}
set rl1_size {w 2 l 2.691}
set rl2_size {w 14 l 0.8}
set rg_size {w 0.5 l 7}
set cin_side 7
set c1_side 60
set cf_side 36
set cc_side 26
set co_side 45

# Generator geometry that the wiring follows
# The finger pitch holds for l = 0.13 um with one contact column. A poly resistor's metal pad spans
# 0.055 to 0.425 um beyond its body, and its pSD reaches 0.61 um beyond the body.
set pitch 0.51
set pad_near 0.055
set pad_far 0.425
set implant_end 0.61

# Contacts cover the middle 40 % of each finger
# Source and drain strips beside each other are most of the wiring capacitance of d1 and d2.
set contact_cover 0.4

# Floor plan: active areas of both rows start at row_bottom, the ground bus lies below them
set row_bottom 6.0
set bus_bottom 1.5
set bus_top 4.1

# Resistors above a row keep their pSD this far above its active area, since nearer their end
# pads couple a drain to the gate bar
set resistor_gap 1.4

# Wiring for the current at ff, bcs passives, 85 C, 1.32 V and code 15
# An sp run with its operating point at code 15 gave 21.6 mA from the supply, M1 10.2 mA, M2
# 9.6 mA and each mirror 0.83 mA. The wiring is sized for 10.4 mA a stage and 0.85 mA a mirror,
# 22.5 mA in all. With the 20 ohm stage-2 load a transient after a 1 ms ramp gives 22.9 mA, and
# M2 takes 10.9 mA through LP. Its drain strips then carry 0.91 mA each, 0.30 mA of it in Metal1,
# and every other element below holds that current too. The kit's SG13G2 Process Specification (section 2.15, Maximum Current Densities)
# allows 0.3 mA a contact, 1.2 mA/um in rppd, 1 mA/um in Metal1 (0.36 mA up to 0.36 um wide),
# 2 mA/um in Metal2 to Metal5 (0.6 mA up to 0.3 um), 15 mA/um in TopMetal1, 0.4 mA a Via1 to Via4
# and 1.4 mA a TopVia1. The 2.6 um TopMetal1 bus, the drain plates and the load stacks follow.
set ib_width 0.55

drc off
file mkdir build/layout
set block lna_core
load $block

source layout/helpers.tcl

# MIM with its outline's lower left corner at x on row_bottom, or at y; returns its centre and
# outline side
proc mim {name side x {y {}}} {
    global row_bottom
    if {$y eq {}} {set y $row_bottom}
    set outline [expr {$side + 1.2}]
    set xc [expr {$x + $outline / 2}]
    set yc [expr {$y + $outline / 2}]
    device $name cap_cmim [list w $side l $side doports 0] $xc $yc
    list $xc $yc $outline
}

# Bottom-plate pin on a Metal5 tab, 1.8 um clear of the top plate for TopMetal1's wide spacing
proc bottom_pin {name xc outline} {
    global row_bottom
    rect m5 {$xc - 2} {$row_bottom + $outline - 1} {$xc + 2} {$row_bottom + $outline + 3.6}
    stack 5 6 {$xc - 2} {$row_bottom + $outline + 1} {$xc + 2} {$row_bottom + $outline + 3.6}
    pin $name m6 {$xc - 2} {$row_bottom + $outline + 1} {$xc + 2} {$row_bottom + $outline + 3.6}
}

# Upright rppd above a row at x, its lower end dropped onto the drain plate through Metal3 of
# half-width reach with Via2 cuts of half-width cut. Returns the top of its upper pad.
proc load_resistor {name size x row_top plate_top reach cut} {
    global resistor_gap implant_end pad_near pad_far
    set rl [dict get $size l]
    set y [expr {$row_top + $resistor_gap + $implant_end + $rl / 2}]
    device $name rppd [dict merge $size {guard 0 bar 0 doports 0}] $x $y
    set pad [expr {$y - $rl / 2 - ($pad_near + $pad_far) / 2}]
    rect via2 {$x - $cut} {$pad - 0.1} {$x + $cut} {$pad + 0.1}
    rect m3 {$x - $reach} $plate_top {$x + $reach} {$pad + 0.15}
    expr {$y + $rl / 2 + $pad_near}
}

# One stage: amplifier and mirror diode in one row, with dummies at both ends and between them
# Fingers left to right: dummy, amplifier, dummy, mirror, dummy, each finger count even. Gate
# contacts sit above the row. The drain plate covers the upper half, the ground plate the lower.
proc stage {n x0 finger main mirror} {
    global pitch gate_length rg_size row_bottom bus_bottom bus_top ib_width pad_near pad_far contact_cover
    set fingers [expr {$main + $mirror + 3}]
    set yb $row_bottom
    set yt [expr {$yb + $finger}]
    set ym [expr {$yb + $finger / 2.0}]
    set xend [expr {$x0 + $fingers * $pitch}]
    set reach [expr {$contact_cover * ($finger - 0.14) / 2}]

    # Strips by net
    set sources [list 0 $fingers]
    set drains [list]
    set diodes [list]
    for {set k 1} {$k <= $main + 1} {incr k 2} {lappend sources $k}
    for {set k 2} {$k <= $main} {incr k 2} {lappend drains $k}
    for {set k [expr {$main + 2}]} {$k <= $main + $mirror + 2} {incr k 2} {lappend sources $k}
    for {set k [expr {$main + 3}]} {$k < $main + $mirror + 2} {incr k 2} {lappend diodes $k}

    # Row, placed by its lower left corner: the first strip's centre lies 0.15 um inside it, and the
    # gates end 0.18 um below the active area
    load lna_core_row$n
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w $finger \
        l $gate_length nf $fingers topc 1 botc 0 conn_gates 0 viagate 0 viasrc 0 viadrn 0 \
        diffcov [expr {100 * $contact_cover}] doports 0]]
    load lna_core
    point {$x0 - 0.15} {$yb - 0.18}
    getcell lna_core_row$n

    # Gate bars
    foreach {first last} [list 1 $main [expr {$main + 2}] [expr {$main + $mirror + 1}]] {
        rect m1 {$x0 + ($first + 0.5) * $pitch - 0.13} {$yt + 0.14} \
            {$x0 + ($last + 0.5) * $pitch + 0.13} {$yt + 0.44}
    }

    # Dummy gates to their sources
    set strip_top [expr {$ym + $reach + 0.06}]
    foreach f [list 0 [expr {$main + 1}] [expr {$fingers - 1}]] {
        set g [expr {$x0 + ($f + 0.5) * $pitch}]
        rect m1 {$g - 0.385} {$strip_top - 0.2} {$g + 0.385} $strip_top
        rect m1 {$g - 0.145} {$strip_top - 0.2} {$g + 0.145} {$yt + 0.3}
    }

    # Mirror diode
    foreach k $diodes {
        set x [expr {$x0 + $k * $pitch}]
        rect m1 {$x - 0.13} {$strip_top - 0.1} {$x + 0.13} {$yt + 0.2}
    }

    # Drains meet Metal2 over the upper two thirds of their contacts and sources over the lower two
    # thirds, so that their Metal2 runs side by side over a third only. Metal1 alone then carries a
    # third of a strip's current, 0.29 mA in M1, within the 0.36 mA of a narrow line. Each column
    # holds at least three Via1 cuts (1.05 um), 1.2 mA for a strip's 0.87 mA, which on M2's shorter
    # fingers takes a little more than two thirds.
    set end [expr {$reach - 0.06}]
    set source_via1 [expr {max($ym + $reach / 3, $ym - $end + 1.05)}]
    set drain_via1 [expr {min($ym - $reach / 3, $ym + $end - 1.05)}]
    foreach k [concat $sources $diodes] {
        set x [expr {$x0 + $k * $pitch}]
        rect m2 {$x - 0.1} {$ym - 1.5} {$x + 0.1} {$source_via1 + 0.06}
        rect via1 {$x - 0.1} {$ym - $end} {$x + 0.1} $source_via1
    }
    foreach k $drains {
        set x [expr {$x0 + $k * $pitch}]
        rect m2 {$x - 0.1} {$drain_via1 - 0.06} {$x + 0.1} {$ym + 1.5}
        rect via1 {$x - 0.1} $drain_via1 {$x + 0.1} {$ym + $end}
    }

    # Drain plate
    foreach k $drains {
        set x [expr {$x0 + $k * $pitch}]
        rect via2 {$x - 0.1} {$ym + 0.26} {$x + 0.1} {$ym + 1.45}
    }
    set drain [list [expr {$x0 + 2 * $pitch - 0.1}] [expr {$ym + 0.2}] \
        [expr {$x0 + $main * $pitch + 0.1}] [expr {$ym + 1.84}]]
    stack 3 6 {*}$drain

    # Sources to the ground plate
    foreach k $sources {
        set x [expr {$x0 + $k * $pitch}]
        rect via2 {$x - 0.1} {$ym - 1.45} {$x + 0.1} {$ym - 0.26}
    }
    rect m3 {$x0 - 0.15} $bus_bottom {$xend + 0.15} {$ym - 0.2}

    # Substrate ties under the row
    area $x0 {$yb - 1.5} $xend {$yb - 1.2}
    sg13g2::subconn_draw
    stack 1 3 {$x0 - 0.1} {$yb - 1.55} {$xend + 0.1} {$yb - 1.15}

    # Ground plate down to the bus
    stack 3 6 {$x0 - 0.15} $bus_bottom {$xend + 0.15} $bus_top

    # Gate feed resistor, top terminal level with the gate bar
    set xr [expr {$x0 - 1.3}]
    set l [dict get $rg_size l]
    set yr [expr {$yt + 0.34 - ($pad_near + $pad_far) / 2.0 - $l / 2.0}]
    device rg$n rhigh [dict merge $rg_size {guard 0 bar 0 doports 0}] $xr $yr

    # Gate to the feed resistor and up to Metal5
    set g [expr {$x0 + 1.5 * $pitch}]
    rect via1 {$g - 0.1} {$yt + 0.19} {$g + 0.1} {$yt + 0.39}
    rect m2 {$xr - 0.18} {$yt + 0.19} {$g + 0.15} {$yt + 0.49}
    stack 2 5 {$xr - 0.6} {$yt + 0.14} {$xr + 0.6} {$yt + 1.34}

    # Mirror current to the feed resistor and the bias pin
    # Below each diode strip, Metal1 (0.36 mA) and 0.3 um of Metal2 (0.6 mA) run in parallel, since
    # neither alone carries 0.85 mA.
    foreach k $diodes {
        set x [expr {$x0 + $k * $pitch}]
        rect m2 {$x - 0.15} {$yb - 0.8} {$x + 0.15} {$source_via1 + 0.06}
        rect m1 {$x - 0.13} {$yb - 0.8} {$x + 0.13} $ym
        rect via1 {$x - 0.1} {$yb - 0.75} {$x + 0.1} {$yb - 0.3}
    }
    rect m2 {$xr - $ib_width / 2} {$yb - 0.8} {$x + 0.13} {$yb - 0.8 + $ib_width}
    rect m2 {$xr - $ib_width / 2} 0 {$xr + $ib_width / 2} {$yb - 0.8 + $ib_width}
    pin ib$n m2 {$xr - $ib_width / 2} 0 {$xr + $ib_width / 2} 0.5

    dict create left [expr {$x0 - 0.15}] right [expr {$xend + 0.15}] xr $xr yt $yt drain $drain
}

# Input shunt at the left edge, centred on the rfin pin, its bottom plate dropped to the ground bus
set rfin_y 24.6
set x 1.0
set y [expr {$rfin_y - ($cin_side + 1.2) / 2}]
lassign [mim cin $cin_side $x $y] xcin ycin sidein
rect m5 $x $bus_bottom {$x + $sidein} {$y + 1}
stack 5 6 $x $bus_bottom {$x + $sidein} $bus_top
pin rfin m6 0 {$rfin_y - 1} {$x + 1.6} {$rfin_y + 1}

# Input DC block: top plate on rfin, joined to the shunt's, bottom plate on xp
# C1 stays 2 um right of a 9.2 um site for the shunt, so that a smaller shunt moves no pin.
set x 12.2
lassign [mim c1 $c1_side $x] xc1 yc1 side1
rect m6 $xcin {$rfin_y - 1} {$x + 1.6} {$rfin_y + 1}
bottom_pin xp $xc1 $side1

# Feedback capacitor: top plate on the feedback node, bottom plate on xt
set x [expr {$x + $side1 + 2}]
lassign [mim cf $cf_side $x] xcf ycf sidef
bottom_pin xt $xcf $sidef

# Stage 1, with room for its gate feed between the capacitor and the row
set x [expr {$x + $sidef + 5.55}]
set s1 [stage 1 $x $m1_finger $m1_fingers $mb1_fingers]
set yt [dict get $s1 yt]
set xr [dict get $s1 xr]

# g1 pad on the feed resistor's end, below the feedback strap
stack 5 6 {$xr - 0.82} {$yt + 1.2} {$xr + 0.82} {$yt + 2.9}
pin g1 m6 {$xr - 0.82} {$yt + 1.2} {$xr + 0.82} {$yt + 2.9}

# Feedback resistor upright above the row, its d1 end on the drain plate
# The feedback end and its strap to the capacitor's top plate follow the length, so that a longer
# resistor grows into the free column above. Above the plate the strap turns down onto it.
lassign [dict get $s1 drain] dx1 dy1 dx2 dy2
set rw [dict get $rf_size w]
set xf [expr {$x + 3.0}]
set top [load_resistor rf $rf_size $xf $yt $dy2 0.4 0.35]
set plate [expr {$xcf + $cf_side / 2 - 0.2}]
stack 2 6 {$xf - $rw / 2 + 0.07} $top {$xf + $rw / 2 - 0.07} {$top + 1.7}
rect m6 {$plate - 2} $top {$xf} {$top + 1.7}
rect m6 {$plate - 2} {min($top, $ycf + $cf_side / 2 - 2.2)} $plate {$top + 1.7}

# Stage-1 load from vdd to the drain
set rw [dict get $rl1_size w]
set xl [expr {$x + 9.0}]
set top [load_resistor rl1 $rl1_size $xl $yt $dy2 [expr {$rw / 2}] [expr {$rw / 2 - 0.13}]]
stack 2 6 {$xl - $rw / 2 - 0.1} $top {$xl + $rw / 2 + 0.1} {$top + 2.2 - $pad_near}
pin vdd m6 {$xl - $rw / 2 - 0.1} $top {$xl + $rw / 2 + 0.1} {$top + 2.2 - $pad_near}

# Interstage DC block: top plate on d1, bottom plate on g2
set x [expr {[dict get $s1 right] + 1.5}]
lassign [mim cc $cc_side $x] xcc ycc sidec
rect m6 $dx2 $dy1 {$x + 1} $dy2
pin d1 m6 {[dict get $s1 right]} $dy1 {$x - 0.1} $dy2

# Stage 2, its gate from the bottom plate of the interstage capacitor
set x [expr {$x + $sidec + 3.05}]
set s2 [stage 2 $x $m2_finger $m2_fingers $mb2_fingers]
set yt [dict get $s2 yt]
set xr [dict get $s2 xr]
rect m5 {$xcc + $sidec / 2 - 0.5} {$yt + 0.14} $xr {$yt + 1.34}

# Stage-2 load from the drain to pk, over the drain plate from its left end
# Each end carries the stage current through the generator's row of 41 contacts and 34 Via1 cuts.
# At the drain end a row of 34 Via2 cuts leads to a Metal3 sheet as wide as the resistor, which
# drops onto the drain plate. The pk stack holds 16 TopVia1 cuts.
lassign [dict get $s2 drain] dx1 dy1 dx2 dy2
set rw [dict get $rl2_size w]
set xl [expr {$dx1 + $rw / 2}]
set top [load_resistor rl2 $rl2_size $xl $yt $dy2 [expr {$rw / 2}] [expr {$rw / 2 - 0.13}]]
stack 2 6 {$xl - $rw / 2 - 0.1} $top {$xl + $rw / 2 + 0.1} {$top + 1.7}
pin pk m6 {$xl - $rw / 2 - 0.1} $top {$xl + $rw / 2 + 0.1} {$top + 1.7}

# Output DC block: top plate on d2, bottom plate on rfout
set x [expr {[dict get $s2 right] + 1.5}]
lassign [mim co $co_side $x] xco yco sideo
rect m6 $dx2 $dy1 {$x + 1} $dy2
set x [expr {$x + $sideo}]
rect m5 {$x - 1} {$yco - 2} {$x + 3.1} {$yco + 2}
stack 5 6 {$x + 1.1} {$yco - 2} {$x + 3.1} {$yco + 2}
pin rfout m6 {$x + 1.1} {$yco - 2} {$x + 3.1} {$yco + 2}

# Ground bus from the input shunt under C1 and CF, joining both rows
pin vss m6 {$xcin - $sidein / 2} $bus_bottom {[dict get $s2 right]} $bus_top

write_gds lna_core {lna_core_rf lna_core_rl lna_core_rg} {lna_core_rg}
quit -noprompt
