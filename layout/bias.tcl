# Perwa bias block, placed from the kit's device generators and wired on one track a net beside each row

# Device sizes, as in the bias schematic: total width, length and fingers (w l ng), resistors w l
set dac_unit {13.8 1 2}
set ref_pmos {55.2 1 8}
set ref_nmos_diode {8 2 2}
set ref_nmos_wide {32 2 8}
set ref_resistor {2 19.8}
set start_cut {0.5 0.13 1}
set start_pullup {0.15 15 1}
set start_sense {1 1 1}
set start_inject {1 0.5 1}
set start_clamp {0.5 0.13 1}
set pd_inv_n {0.5 0.13 1}
set pd_inv_p {1 0.13 1}
set pd_switch {1 0.13 1}
set nand_n {1 0.13 1}
set nand_p {1 0.13 1}
set test_inv_n {0.5 0.13 1}
set test_inv_p {1 0.13 1}
set test_pass_n {20 0.13 4}
set test_pass_p {20 0.13 4}
set test_pullup {0.5 0.13 1}
set sense_n {0.75 0.13 1}
set sense_p {1.7 0.13 1}
set sense_resistor {10 13.5}
set sense_switch {40 0.13 8}
set settle_source {2 4 1}
set settle_cap 10
set settle_reset {0.5 0.13 1}
set settle_inv1_n {0.5 1 1}
set settle_inv1_p {0.5 1 1}
set settle_inv2_n {0.5 0.13 1}
set settle_inv2_p {1 0.13 1}
set settle_pass_n {4 0.13 1}
set settle_pass_p {8 0.13 2}
set bit_inv_n {0.5 0.13 1}
set bit_inv_p {1 0.13 1}
set bit_pass_n {4 0.13 1}
set bit_pass_p {4 0.13 1}
set bit_pullup {0.5 0.13 1}

# DAC and reference PMOS array, four rows of units of two fingers that share a drain, sources on
# vdd shared between neighbours. Units: A, B the fixed part of ib1, ib2; a3 to a0 and b3 to b0 the
# bits of ib1 and ib2; M the reference master xref_pmos_diode, R its leg-a mirror xref_pmos_mirror;
# d a dummy, gate and drain on vdd. Rows 2 and 3 are rows 1 and 0 turned about the array's centre,
# so that every device but bit 0 is common-centroid; a0 and b0 swap places across the centre.
set dac_rows {
    {d d A B a3 A B b3 A B a2 A B b2 A B a3 A B b3 A B A d}
    {d A B a3 b3 A B R M a2 b1 a0 a1 b2 M R B A b3 a3 B A B d}
    {d B A B a3 b3 A B R M b2 a1 b0 b1 a2 M R B A b3 a3 B A d}
    {d A B A b3 B A a3 B A b2 B A a2 B A b3 B A a3 B A d d}
}
# Drain and gate of each unit
set dac_nets {A {ib1 pdac} B {ib2 pdac} a3 {ib1 gate3} b3 {ib2 gate3} a2 {ib1 gate2} b2 {ib2 gate2}
    a1 {ib1 gate1} b1 {ib2 gate1} a0 {ib1 gate0} b0 {ib2 gate0} M {pbias pbias} R {nbias pbias} d {vdd vdd}}

# Wiring
# Each row of devices has its gates contacted below and its sources and drains above. Gates drop on
# Metal2 to a channel of Metal3 tracks under the row, sources and drains rise to a channel over it,
# one track a net. Metal4 risers at the left join a net's tracks in different channels, and carry
# the ports down to the lower edge. Tracks lie in this order outward from their row. stage1_gate
# reaches xp, so it runs between vss and vdd and its switch sits next to the risers. Beside
# settleb it took a 3 mV kick when the switch opened, and beside ib1 it coupled the DAC's noise
# towards the input.
set order {sense_tap vss stage1_gate vdd ib1 ib2 pbias nbias pdac gate3 gate2 gate1 gate0 nres
    start_return start start_supply timer settle settleb sense senseb nand_mid pd pdb test
    trim3 trimb3 trim2 trimb2 trim1 trimb1 trim0 trimb0}
set ports {vdd vss trim3 trim2 trim1 trim0 test pd ib1 ib2 stage1_gate}

# Current at ff, bcs passives, 85 C, 1.32 V and code 15: each DAC output up to 0.85 mA, the
# reference 0.15 mA, the sense resistor leg 4 mA from vdd through xsense_resistor and xsense_switch to
# vss, about 7 mA from vdd in test mode. The kit allows 0.3 mA a contact, 1 mA/um in Metal1 (0.36 mA
# up to 0.36 um wide), 2 mA/um in Metal2 to Metal5 (0.6 mA up to 0.3 um), 0.4 mA a Via1 to Via4 and
# 1.2 mA/um in rppd. Stubs are 0.3 um of Metal2 with a column of Via1 along the whole strip, for the
# 0.6 mA of xsense_pmos at most; the sense switch carries its 4 mA on Metal3 plates (below). Tracks
# are 0.3 um (0.6 mA), 0.6 um (1.2 mA) for the supplies and the DAC outputs, and 2 um (4 mA) where
# the sense leg's devices meet them; Via2 and Via3 fill each crossing.
set track_width {vdd 0.6 vss 0.6 ib1 0.6 ib2 0.6}
set sense_leg {xsense_resistor xsense_switch}
set sense_width 2
set riser_width {vdd 4 vss 4 sense_tap 2 ib1 1 ib2 1}
set track_space 0.3
set riser_space 0.5

drc off
file mkdir build/layout
set block bias
load $block

source layout/helpers.tcl

# Cuts of a via over the overlap of two boxes, 0.055 um inside it, at least one cut
proc cuts {via x1 y1 x2 y2} {
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set hx [expr {max(0.1, ($x2 - $x1) / 2.0 - 0.055)}]
    set hy [expr {max(0.1, ($y2 - $y1) / 2.0 - 0.055)}]
    rect $via {$xm - $hx} {$ym - $hy} {$xm + $hx} {$ym + $hy}
}

# Items of a row, left to right
# A transistor: its fingers' width and length, and the nets of its strips and of its gates
proc mos {name type size d g s} {
    lassign $size w l ng
    set strips [list]
    for {set j 0} {$j <= $ng} {incr j} {lappend strips [expr {$j % 2 ? $d : $s}]}
    list fet $name $type [expr {double($w) / $ng}] $l $ng $strips [lrepeat $ng $g] 0
}

# Resistor, upright, and MIM
proc resistor {name size top bottom} {
    lassign $size w l
    list res $name $w $l $top $bottom
}

# Rows, bottom to top: kind (N, P or passive), items
set unit_w [expr {double([lindex $dac_unit 0]) / [lindex $dac_unit 2]}]
set unit_l [lindex $dac_unit 1]

# Reference NMOS 1:4 in common centroid: the wide device's halves either side of the diode, each
# group with a dummy finger at both ends tied to its sources
set wide_f [expr {double([lindex $ref_nmos_wide 0]) / [lindex $ref_nmos_wide 2]}]
set wide_half [expr {[lindex $ref_nmos_wide 2] / 2}]
set diode_f [expr {double([lindex $ref_nmos_diode 0]) / [lindex $ref_nmos_diode 2]}]
proc group {source drain gate fingers} {
    set strips [list $source $source]
    for {set j 1} {$j <= $fingers} {incr j} {lappend strips [expr {$j % 2 ? $drain : $source}]}
    lappend strips $source
    list $strips [concat $source [lrepeat $fingers $gate] $source]
}
lassign [group nres pbias nbias $wide_half] wide_strips wide_gates
lassign [group vss nbias nbias [lindex $ref_nmos_diode 2]] diode_strips diode_gates
set l2 [lindex $ref_nmos_wide 1]

set rows [list]
lappend rows [list R [list \
    [resistor xref_dummy1 $ref_resistor vss vss] \
    [resistor xref_resistor $ref_resistor nres vss] \
    [resistor xstart_return $ref_resistor start_return vss] \
    [resistor xref_dummy2 $ref_resistor vss vss] \
    {gap 2} \
    [resistor xsense_resistor $sense_resistor vdd sense_tap] \
    {gap 2} \
    [list cap XCsettle $settle_cap timer vss]]]
lappend rows [list N [list \
    [mos xsettle_pass_n nmos $settle_pass_n stage1_gate settle ib1] \
    [list fet xref_nmos_wide1 nmos $wide_f $l2 [expr {$wide_half + 2}] $wide_strips $wide_gates 0] \
    [list fet xref_nmos_diode nmos $diode_f $l2 [expr {[lindex $ref_nmos_diode 2] + 2}] $diode_strips $diode_gates 0] \
    [list fet xref_nmos_wide2 nmos $wide_f $l2 [expr {$wide_half + 2}] $wide_strips $wide_gates 0] \
    {gap 1.5} \
    [lreplace [mos xsense_switch nmos $sense_switch sense_tap sense vss] end end 1] \
    [mos xsense nmos $sense_n vdd sense vss] \
    [mos xstart_sense nmos $start_sense start nbias start_return] \
    [mos xstart_inject nmos $start_inject pbias start start_return] \
    [mos xstart_clamp nmos $start_clamp start pd vss] \
    [mos xsettle_reset nmos $settle_reset timer pd vss] \
    [mos xsettle_inv1_n nmos $settle_inv1_n settle timer vss] \
    [mos xsettle_inv2_n nmos $settle_inv2_n settleb settle vss]]]
set items [list \
    [mos xpd_inv_n nmos $pd_inv_n pdb pd vss] \
    [mos xpd_nbias nmos $pd_switch nbias pd vss] \
    [mos xpd_ib1 nmos $pd_switch ib1 pd vss] \
    [mos xpd_ib2 nmos $pd_switch ib2 pd vss] \
    [mos xtest_nand_n1 nmos $nand_n senseb test nand_mid] \
    [mos xtest_nand_n2 nmos $nand_n nand_mid pdb vss] \
    [mos xtest_inv_n nmos $test_inv_n sense senseb vss] \
    [mos xtest_pass_n nmos $test_pass_n pbias senseb pdac]]
foreach b {0 1 2 3} {
    lappend items [mos xbit${b}_inv_n nmos $bit_inv_n trimb$b trim$b vss] \
        [mos xbit${b}_pass_n nmos $bit_pass_n pdac trim$b gate$b]
}
lappend rows [list N $items]
lappend rows [list P [list \
    [mos xsettle_pass_p pmos $settle_pass_p stage1_gate settleb ib1] \
    [mos xstart_cut pmos $start_cut start_supply pd vdd] \
    [mos xstart_pullup pmos $start_pullup start nbias start_supply] \
    [mos xsense_pmos pmos $sense_p vss senseb vdd] \
    [mos xsettle_source pmos $settle_source timer pbias vdd] \
    [mos xsettle_inv1_p pmos $settle_inv1_p settle timer vdd] \
    [mos xsettle_inv2_p pmos $settle_inv2_p settleb settle vdd]]]
set items [list \
    [mos xpd_inv_p pmos $pd_inv_p pdb pd vdd] \
    [mos xpd_pbias pmos $pd_switch pbias pdb vdd] \
    [mos xpd_pdac pmos $pd_switch pdac pdb vdd] \
    [mos xtest_nand_p1 pmos $nand_p senseb test vdd] \
    [mos xtest_nand_p2 pmos $nand_p senseb pdb vdd] \
    [mos xtest_inv_p pmos $test_inv_p sense senseb vdd] \
    [mos xtest_pass_p pmos $test_pass_p pbias sense pdac] \
    [mos xtest_pullup pmos $test_pullup pdac senseb vdd]]
foreach b {0 1 2 3} {
    lappend items [mos xbit${b}_inv_p pmos $bit_inv_p trimb$b trim$b vdd] \
        [mos xbit${b}_pass_p pmos $bit_pass_p pdac trimb$b gate$b] \
        [mos xbit${b}_pullup pmos $bit_pullup gate$b trim$b vdd]
}
lappend rows [list P $items]

# DAC rows: one device of two fingers a unit
set n 0
foreach units $dac_rows {
    set strips [list vdd]
    set gates [list]
    foreach u $units {
        lassign [dict get $dac_nets $u] d g
        lappend strips $d vdd
        lappend gates $g $g
    }
    lappend rows [list P [list [list fet dac$n pmos $unit_w $unit_l [llength $gates] $strips $gates 0]]]
    incr n
}

# Unit counts against the schematic's devices
proc unit_count {device} {
    global dac_unit ref_pmos
    lassign [set $device] w l ng
    expr {$ng / [lindex $dac_unit 2]}
}
set counts [dict create]
foreach units $dac_rows {foreach u $units {dict incr counts $u}}
foreach {u want} [list A 24 B 24 a3 8 b3 8 a2 4 b2 4 a1 2 b1 2 a0 1 b0 1 \
        M [unit_count ref_pmos] R [unit_count ref_pmos]] {
    if {[dict get $counts $u] != $want} {error "dac array: $u has [dict get $counts $u] units, not $want"}
}

# Item geometry
# A transistor's strip j lies at x + 0.15 + j (l + 0.38) from its active area's left edge x. Gate
# contacts below it span the gates (at least 0.26 um) from 0.14 to 0.30 um under the active area.
proc item_width {item} {
    switch [lindex $item 0] {
        fet {lassign $item - - - f l nf; expr {$nf * ($l + 0.38) + 0.3}}
        res {expr {[lindex $item 2] + 0.36}}
        cap {expr {[lindex $item 2] + 1.2}}
        gap {lindex $item 1}
    }
}
proc item_height {item} {
    switch [lindex $item 0] {
        fet {lindex $item 3}
        res {expr {[lindex $item 3] + 0.86}}
        cap {expr {[lindex $item 2] + 1.2 + 3.5}}
        gap {expr 0}
    }
}
# Nets of the gate channel below and of the strip channel above
proc item_nets {item} {
    switch [lindex $item 0] {
        fet {list [lindex $item 7] [lindex $item 6]}
        res {list [list [lindex $item 5]] [list [lindex $item 4]]}
        cap {list {} [lrange $item 3 4]}
        gap {list {} {}}
    }
}

# Channel tracks: nets in the global order, and each row's height
set row_x 0
set channels [dict create]
set heights [list]
set r 0
foreach row $rows {
    lassign $row kind items
    set below [dict create]
    set above [dict create]
    if {$kind eq "N"} {dict set below vss 1}
    if {$kind eq "P"} {dict set below vdd 1}
    set height 0
    foreach item $items {
        lassign [item_nets $item] g s
        foreach net $g {dict set below $net 1}
        foreach net $s {dict set above $net 1}
        if {[lindex $item 1] in $sense_leg} {
            foreach net $g {dict set track_width g$r $net $sense_width}
            foreach net $s {dict set track_width s$r $net $sense_width}
        }
        set height [expr {max($height, [item_height $item])}]
    }
    foreach {side nets} [list g $below s $above] {
        set sorted [list]
        foreach net $order {if {[dict exists $nets $net]} {lappend sorted $net}}
        foreach net [dict keys $nets] {
            if {$net ni $order} {error "net $net is not in the track order"}
        }
        dict set channels $side$r $sorted
    }
    lappend heights $height
    incr r
}

# Track positions: the gate channel starts 1.3 um under a row's active areas, the strip channel
# 0.6 um over its tallest item
proc width_of {table net default {channel {}}} {
    if {[dict exists $table $channel $net]} {return [dict get $table $channel $net]}
    if {[dict exists $table $net]} {return [dict get $table $net]}
    return $default
}
set tracks [dict create]
set y 1.5
for {set r 0} {$r < [llength $rows]} {incr r} {
    set total 0
    foreach net [dict get $channels g$r] {
        set total [expr {$total + [width_of $track_width $net 0.3 g$r] + $track_space}]
    }
    set yb [expr {$y + $total + 1.3}]
    lappend row_bottoms $yb
    set top [expr {$yb - 1.3}]
    foreach net [dict get $channels g$r] {
        set w [width_of $track_width $net 0.3 g$r]
        dict set tracks g$r $net [list [expr {$top - $w}] $top]
        set top [expr {$top - $w - $track_space}]
    }
    set bottom [expr {$yb + [lindex $heights $r] + 0.6}]
    foreach net [dict get $channels s$r] {
        set w [width_of $track_width $net 0.3 s$r]
        dict set tracks s$r $net [list $bottom [expr {$bottom + $w}]]
        set bottom [expr {$bottom + $w + $track_space}]
    }
    set y [expr {$bottom + 0.6}]
}
set block_top $y

# Risers: nets on more than one channel, and the ports
set risers [list]
foreach net $order {
    set n 0
    dict for {channel list} $channels {if {$net in $list} {incr n}}
    if {$n > 1 || $net in $ports} {lappend risers $net}
}
set riser_x [dict create]
set x 0.5
foreach net [concat {vdd vss} [lsearch -all -inline -not -regexp $risers {^(vdd|vss)$}]] {
    set w [width_of $riser_width $net 0.3]
    dict set riser_x $net [list $x [expr {$x + $w}]]
    set x [expr {$x + $w + $riser_space}]
}
set row_x [expr {$x + 1.5}]

# Stubs from items to their tracks: channel, net, x1, x2, y where they leave the item, layer
set stubs [list]

proc draw_fet {r item x yb} {
    global stubs
    lassign $item - name type f l nf strips gates plates
    set pitch [expr {$l + 0.38}]
    device $name sg13_lv_$type [list w $f l $l nf $nf topc 0 botc 1 conn_gates 0 viagate 0 \
        viasrc 0 viadrn 0 doports 0 guard 0] [expr {$x + 0.15 + $nf * $pitch / 2.0}] \
        [expr {$yb + $f / 2.0 - 0.095}]
    set yt [expr {$yb + $f}]
    set ym [expr {$yb + $f / 2.0}]

    # Strips: a column of Via1 along each, and Metal2 over it that rises to the channel above.
    # The sense switch instead joins its drains over the upper two thirds and its sources over
    # the lower two thirds, with Via2 into a Metal3 plate over each half (see lna_core.tcl).
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$x + 0.15 + $j * $pitch}]
        set net [lindex $strips $j]
        if {$plates} {
            if {$j % 2} {
                set v1 [expr {$yb + $f / 3.0}]; set v2 [expr {$yt - 0.12}]
                rect via2 {$xs - 0.1} {$ym + 0.3} {$xs + 0.1} {$yt - 0.18}
            } else {
                set v1 [expr {$yb + 0.12}]; set v2 [expr {$yt - $f / 3.0}]
                rect via2 {$xs - 0.1} {$yb + 0.18} {$xs + 0.1} {$ym - 0.3}
            }
            rect via1 {$xs - 0.1} $v1 {$xs + 0.1} $v2
            rect m2 {$xs - 0.15} {$v1 - 0.06} {$xs + 0.15} {$v2 + 0.06}
            continue
        }
        set v1 [expr {$yb + 0.12}]
        set v2 [expr {$yt - 0.12}]
        if {$f < 0.3} {
            # Under 0.3 um the generator widens the active area at the contacts, whose Metal1 then
            # reaches down to the active area's edge: a pad above it takes the via
            set v1 [expr {$yb + 0.16}]
            set v2 [expr {$yb + 0.36}]
            rect m1 {$xs - 0.13} {$yb + 0.04} {$xs + 0.13} {$yb + 0.44}
        }
        rect via1 {$xs - 0.1} $v1 {$xs + 0.1} $v2
        rect m2 {$xs - 0.15} {$v1 - 0.06} {$xs + 0.15} $v2
        lappend stubs [list s$r $net [expr {$xs - 0.15}] [expr {$xs + 0.15}] $v2 m2]
    }
    if {$plates} {
        set d [lindex $strips 1]
        set s [lindex $strips 0]
        lappend stubs [list s$r $d [expr {$x + 0.15 + $pitch - 0.15}] \
            [expr {$x + 0.15 + ($nf - 1) * $pitch + 0.15}] [expr {$ym + 0.24}] m3]
        lappend stubs [list g$r $s [expr {$x}] [expr {$x + 0.3 + $nf * $pitch}] [expr {$ym - 0.24}] m3]
    }

    # Gates: a Metal1 bar under each run of gates on one net, and a stub from its middle gate. The
    # bar keeps clear of the strips' ends beside long gates.
    set half [expr {$l > 1 ? ($l - 1) / 2.0 : max($l - 0.04, 0.26) / 2.0}]
    set i 0
    while {$i < $nf} {
        set net [lindex $gates $i]
        set k $i
        while {$k + 1 < $nf && [lindex $gates [expr {$k + 1}]] eq $net} {incr k}
        set g1 [expr {$x + 0.15 + ($i + 0.5) * $pitch - $half}]
        set g2 [expr {$x + 0.15 + ($k + 0.5) * $pitch + $half}]
        set xg [expr {$x + 0.15 + (($i + $k) / 2 + 0.5) * $pitch}]
        rect m1 $g1 {$yb - 0.55} $g2 {$yb - 0.145}
        rect via1 {$xg - 0.1} {$yb - 0.445} {$xg + 0.1} {$yb - 0.245}
        rect m2 {$xg - 0.15} {$yb - 0.505} {$xg + 0.15} {$yb - 0.185}
        lappend stubs [list g$r $net [expr {$xg - 0.15}] [expr {$xg + 0.15}] [expr {$yb - 0.185}] m2]
        set i [expr {$k + 1}]
    }
}

proc draw_res {r item x yb} {
    global stubs
    lassign $item - name w l top bottom
    set xc [expr {$x + 0.18 + $w / 2.0}]
    set yc [expr {$yb + $l / 2.0 + 0.43}]
    device $name rppd [list w $w l $l guard 0 bar 0 doports 0] $xc $yc
    set hw [expr {$w / 2.0 - 0.07}]
    lappend stubs [list s$r $top [expr {$xc - $hw}] [expr {$xc + $hw}] [expr {$yc + $l / 2.0 + 0.1}] m2]
    lappend stubs [list g$r $bottom [expr {$xc - $hw}] [expr {$xc + $hw}] [expr {$yc - $l / 2.0 - 0.1}] m2]
}

# MIM: the top plate rises on TopMetal1 to a stack at its left, the bottom plate on a Metal5 tab to
# one at its right, both 1.5 um above the outline, and from each a Metal2 stub to the tracks
proc draw_cap {r item x yb} {
    global stubs
    lassign $item - name side top bottom
    set outline [expr {$side + 1.2}]
    set xc [expr {$x + $outline / 2.0}]
    set yc [expr {$yb + $outline / 2.0}]
    device $name cap_cmim [list w $side l $side doports 0] $xc $yc
    set y1 [expr {$yb + $outline + 1.5}]
    set y2 [expr {$y1 + 2}]
    set xt [expr {$x + 1.6}]
    rect m6 {$xt - 1} {$yc + $side / 2.0 - 1} {$xt + 1} $y2
    stack 2 6 {$xt - 1} $y1 {$xt + 1} $y2
    lappend stubs [list s$r $top [expr {$xt - 0.15}] [expr {$xt + 0.15}] [expr {$y2 - 0.1}] m2]
    set xv [expr {$x + $outline - 1.6}]
    rect m5 {$xv - 1} {$yb + $outline - 1} {$xv + 1} $y2
    stack 2 5 {$xv - 1} $y1 {$xv + 1} $y2
    lappend stubs [list s$r $bottom [expr {$xv - 0.15}] [expr {$xv + 0.15}] [expr {$y2 - 0.1}] m2]
}

# Rows
set block_right 0
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign [lindex $rows $r] kind items
    set yb [lindex $row_bottoms $r]
    set x [expr {$row_x + 1}]
    foreach item $items {
        switch [lindex $item 0] {
            fet {draw_fet $r $item $x $yb}
            res {draw_res $r $item $x $yb}
            cap {draw_cap $r $item $x $yb}
        }
        set x [expr {$x + [item_width $item] + 0.8}]
    }
    set x2 [expr {$x - 0.8}]
    set block_right [expr {max($block_right, $x2 + 1)}]

    # Tie strip under the gate contacts along the whole row, its stub at the left end
    if {$kind ne "R"} {
        area $row_x {$yb - 0.95} $x2 {$yb - 0.79}
        if {$kind eq "N"} {
            sg13g2::subconn_draw
            set net vss
        } else {
            paint nsc
            area {$row_x - 0.07} {$yb - 1.02} {$x2 + 0.07} {$yb - 0.72}
            paint nsd
            rect m1 {$row_x - 0.05} {$yb - 0.95} {$x2 + 0.05} {$yb - 0.79}
            rect nwell {$row_x - 0.5} {$yb - 1.45} {$x2 + 0.5} {$yb + [lindex $heights $r] + 0.45}
            set net vdd
        }
        rect m1 {$row_x - 0.05} {$yb - 1.2} {$row_x + 0.35} {$yb - 0.79}
        rect via1 {$row_x + 0.05} {$yb - 1.1} {$row_x + 0.25} {$yb - 0.9}
        rect m2 {$row_x} {$yb - 1.16} {$row_x + 0.3} {$yb - 0.84}
        lappend stubs [list g$r $net $row_x [expr {$row_x + 0.3}] [expr {$yb - 0.84}] m2]
    }
}

# Stubs down or up to their tracks, with Via2 where Metal2 meets the track
set spans [dict create]
foreach stub $stubs {
    lassign $stub channel net x1 x2 y layer
    lassign [dict get $tracks $channel $net] t1 t2
    if {[string index $channel 0] eq "g"} {
        rect $layer $x1 $t1 $x2 $y
    } else {
        rect $layer $x1 $y $x2 $t2
    }
    if {$layer eq "m2"} {
        cuts via2 $x1 $t1 $x2 $t2
    } elseif {[lindex [dict get $channels $channel] 0] ne $net} {
        error "plate of $net in $channel must reach the first track"
    }
    if {[dict exists $spans $channel $net]} {
        lassign [dict get $spans $channel $net] a b
        dict set spans $channel $net [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        dict set spans $channel $net [list $x1 $x2]
    }
}

# Tracks, from their riser to their last stub; risers, with Via3 on each of their tracks
set lows [dict create]
set highs [dict create]
dict for {channel nets} $tracks {
    dict for {net ys} $nets {
        lassign $ys t1 t2
        lassign [dict get $spans $channel $net] x1 x2
        if {$net in $risers} {
            lassign [dict get $riser_x $net] r1 r2
            set x1 $r1
            cuts via3 $r1 $t1 $r2 $t2
            if {![dict exists $lows $net] || $t1 < [dict get $lows $net]} {dict set lows $net $t1}
            if {![dict exists $highs $net] || $t2 > [dict get $highs $net]} {dict set highs $net $t2}
        }
        rect m3 $x1 $t1 $x2 $t2
        if {$net ni $ports} {
            area $x2 $t1 $x2 $t2
            label $net c m3
        }
    }
}
foreach net $risers {
    lassign [dict get $riser_x $net] r1 r2
    set low [expr {$net in $ports ? 0 : [dict get $lows $net]}]
    rect m4 $r1 $low $r2 [dict get $highs $net]
}
foreach net $ports {
    lassign [dict get $riser_x $net] r1 r2
    pin $net m4 $r1 0 $r2 1
}

write_gds bias {bias_xref_dummy bias_xref_resistor bias_xstart_return bias_xsense_resistor} {}
quit -noprompt
