# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.16
    pad metal2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.185
    pad metal3 $x $y 0.185
    pad via2 $x $y 0.14
}

# met3 min area is 0.24 um2, so a lone via3 landing gets a wide met3 pad
proc via3 {x y} {
    pad metal3 $x $y 0.3
    pad metal4 $x $y 0.2
    pad via3 $x $y 0.16
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc place {cell x y {turn 0}} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {$turn} {
        getcell $cell $turn child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    select clear
}

# DEVICE CELLS
# One gate contact per device, on the side that faces its routing channel.
# The generator then shifts the diffusion away from that contact.
set cells {}
proc mos {key model w l gate {extra {}}} {
    global cells
    if {$gate eq "down"} {set opts {topc 0}} else {set opts {botc 0}}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l {*}$opts {*}$extra]
    dict set cells $key [list $cell $model $w $l $gate]
}
# bank switches, one a bit, widths as in spice/capbank.spice, gates facing the code lines
foreach bit {0 1 2 3} w {0.42 0.72 1.26 2.4} gate {up up down up} {
    mos switch$bit nfet_01v8 $w 0.15 $gate
}
# fine bank switches, as in spice/capbank.spice, gates facing down to the fine lines
foreach bit {0 1 2 3} w {0.42 0.42 0.42 0.84} {
    mos fine$bit nfet_01v8 $w 0.15 down
}
# The ring stage draws met1 over a fifth of its drain and source only, which
# takes about 0.4 fF of rail and vss coupling off every ring node.
mos ninv nfet_01v8_lvt 2.52 0.15 up {viasrc 20 viadrn 20}
mos pinv pfet_01v8_lvt 5.04 0.35 down {viasrc 20 viadrn 20}
mos nin nfet_01v8_lvt 0.42 0.15 up
mos pin pfet_01v8_lvt 0.84 0.35 down
mos npair nfet_01v8_lvt 1.0 0.15 up
mos pload pfet_01v8 0.42 0.2 down
mos pclr pfet_01v8 0.84 0.15 down
mos pmin pfet_01v8 0.42 0.15 down
mos pout pfet_01v8 1.68 0.15 down
mos nmin nfet_01v8 0.42 0.15 up
mos nlow nfet_01v8 1.0 0.15 up
mos nout nfet_01v8 0.84 0.15 up
set upperl 2.4 ;# upper unit length, as in spice/capbank.spice
set mim(lower) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
set mim(upper) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l $upperl]
# fine bank units by their length
foreach l {1.9 2.2 2.3 2.35 2.5} {
    set mim($l) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l $l]
}

load nap_core
box 0 0 0 0

# MOSFET WITH ITS PINS
# Place a device by its channel centre and tie its source to its guard ring.
# Returns the source x, drain x, gate x and gate y, each with a via1.
proc device {key x y} {
    global cells
    lassign [dict get $cells $key] cell model w l gate

    # offsets read from the generator's cells
    set p [string match p* $model]
    set shift [expr {$p ? 0.18 : 0.155}]
    set side [expr {$gate eq "down" ? -1 : 1}]
    place $cell $x [expr {$y + $side * $shift}]
    set sd [expr {$l / 2.0 + 0.145}]
    set gpad [expr {$y + $side * ($w / 2.0 + ($p ? 0.32 : 0.275))}]
    set gvia [expr {$y + $side * ($w / 2.0 + ($p ? 1.3 : 1.2))}]
    rect locali [expr {$x - $l / 2.0 - 0.7}] [expr {$y - 0.1}] [expr {$x - $l / 2.0 - 0.14}] [expr {$y + 0.1}]
    rect metal1 [expr {$x + $l / 2.0 + 0.03}] [expr {$y - 0.16}] [expr {$x + 0.91}] [expr {$y + 0.16}]
    vwire metal1 $x $gpad $gvia 0.2
    via1 [expr {$x - $sd}] $y
    via1 [expr {$x + 0.75}] $y
    via1 $x $gvia
    return [list [expr {$x - $sd}] [expr {$x + 0.75}] $x $gvia]
}

# source to the supply bar above it
proc supply {x y} {via2 $x $y}

# met2 stub from a pin onto a met1 channel track
proc stub {x y track} {
    vwire metal2 $x $y $track 0.3
    via1 $x $track
}

# FLOOR PLAN
# Units are turned a quarter, which puts the bottom plate contact above or
# below the top plate, so the top plates of a row join in met4.  Unit pitch
# 4.04 x 5.0 um holds capm.11 (1.34 um from a MIM to unrelated met3) between
# the wider upper units.  Neighbouring slices share their dummy column.
set pitchx 4.04
set pitchy 5.0
set slicew 20.2
set order {0 4 1 3 2}
set nslices 5
set left 0.6
set right [expr {$nslices * $slicew + 3.0}]
set top [expr {9 * $pitchy}]

# Bits of pairs 0 to 3 in columns 1 to 4, -1 is the dummy pair.  The pairs of
# a bit sit together, so their upper units share one met3 sheet.  The trim
# absorbs gradients as long as the codes stay monotonic, so no common centroid
# is needed.  The dummy must end its row, because the node's met4 row wire
# would short to its tied top plate.
set pattern {
    {3 3 1 -1}
    {3 3 1 0}
    {3 3 2 2}
    {3 3 2 2}
}

# FINE BANK
# Every fine bit takes the dummy pair position of its own node's slice (column 4
# of pair row 0) and the dummies beside it, where column 5 is the dummy column
# that the slice shares with the next one.  An upper unit has its top plate on
# the node and its own bottom plate as the middle net.  A lower unit sits on the
# vss sheet with its top plate on the middle net.
# node {bit {column row cell role ...}}
set fine {
    4 {2 {4 2 2.35 upper}}
    1 {3 {4 2 2.3 upper 5 2 2.3 upper}}
    3 {1 {4 2 2.2 upper 4 1 lower lower}}
    2 {0 {4 2 1.9 upper 4 1 lower lower 5 1 2.5 lower}}
}
# units by grid column, counted from the left edge across all slices, and row
set taken {}
dict for {node entry} $fine {
    lassign $entry bit units
    foreach {c j size role} $units {
        dict set taken "[expr {5 * [lsearch $order $node] + $c}] $j" $role
    }
}

# ring node tracks and the rows below the bank
# Neighbouring tracks carry nodes two stages apart, which switch nearly in phase.
set foot -2.9 ;# the node drop turns into its met2 spine here
# Alternate tracks are on met4, so no two tracks on one metal are neighbours.
set ringy {}
foreach k {0 3 1 4 2} {lappend ringy [expr {-4.2 - 1.8 * $k}]}
set ringmetal {metal4 metal3 metal3 metal4 metal4}
set yp -14.6
set yn -23.5
set chan [list [expr {$yp - 4.5}] [expr {$yp - 5.2}] [expr {$yp - 5.9}]]
set yp2 -27.4
set yn2 -36.8
set strapx 23.8
set dropx 11.9
set platey 0.73 ;# top plate centre above the unit's origin
set inputx 6.0
set spinex 7.86 ;# bit 3's middle spine, from the slice's left edge

# BANK
proc unit_x {sx i} {
    global pitchx
    expr {$sx + 1.8 + $pitchx * $i}
}

proc bit_at {i j} {
    global pattern
    lindex $pattern [expr {($j - 1) / 2}] [expr {$i - 1}]
}

# Pairs 1 and 3 are drawn upside down, so the upper units of two pairs are
# neighbours and the node drop is one pitch shorter.
# Returns the lower row, the upper row and the top plate's side (1 up, -1 down).
proc pair_rows {p} {
    if {$p % 2} {
        return [list [expr {2 * $p + 2}] [expr {2 * $p + 1}] -1]
    }
    return [list [expr {2 * $p + 1}] [expr {2 * $p + 2}] 1]
}

# top plate side of a row, 1 up and -1 down
proc row_turn {j} {
    for {set p 0} {$p < 4} {incr p} {
        lassign [pair_rows $p] lower up turn
        if {$j == $lower || $j == $up} {return $turn}
    }
    return 1
}

# dummy: top plate to its own bottom plate contact
proc tie {ux uy turn} {
    vwire metal4 $ux [expr {$uy - $turn * 1.6}] [expr {$uy + $turn * 0.2}] 0.6
}

proc bank {pos columns} {
    global pitchy mim foot dropx platey slicew taken order fine
    set sx [expr {$pos * $slicew}]
    set turns [dict create 0 1 9 1]
    set upper {}
    for {set p 0} {$p < 4} {incr p} {
        lassign [pair_rows $p] lower up turn
        dict set turns $lower $turn
        dict set turns $up $turn
        lappend upper $up
    }
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < 10} {incr j} {
            if {[dict exists $taken "[expr {5 * $pos + $i}] $j"]} continue
            set ux [unit_x $sx $i]
            set uy [expr {$pitchy * $j}]
            set turn [dict get $turns $j]
            set size [expr {$j in $upper ? "upper" : "lower"}]
            place $mim($size) $ux $uy [expr {$turn > 0 ? 90 : 270}]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 9} {
                tie $ux $uy $turn
                continue
            }
            set bit [bit_at $i $j]
            if {$j in $upper} {
                # upper unit: bottom plate contact straight on to the lower unit's top plate
                set ly [expr {$uy - $turn * $pitchy}]
                vwire metal4 $ux [expr {$ly + $turn * 1.2}] [expr {$uy - $turn * 1.5}] 0.6
                if {$bit < 0} {
                    tie $ux $uy $turn
                } else {
                    join_plates $sx $i $j $turn $upper
                }
            } elseif {$bit < 0} {
                tie $ux $uy $turn
            }
        }
    }

    # top plates of a row joined in met4, onto a met4 drop in the gap right of column 2
    set drop [expr {$sx + $dropx}]
    set droptop $foot
    foreach j $upper {
        set y [expr {$pitchy * $j + [dict get $turns $j] * $platey}]
        set droptop [expr {max($droptop, $y)}]
        set active {}
        for {set i 1} {$i < 5} {incr i} {
            if {[bit_at $i $j] >= 0} {lappend active [unit_x $sx $i]}
        }
        set node [lindex $order $pos]
        if {[dict exists $fine $node]} {
            foreach {c row size role} [lindex [dict get $fine $node] 1] {
                if {$row == $j && $role eq "upper"} {lappend active [unit_x $sx $c]}
            }
        }
        set active [lsort -real $active]
        hwire metal4 [lindex $active 0] [lindex $active end] $y 0.3
    }
    vwire metal4 $drop $foot $droptop 0.3
    middles $sx
}

# MIDDLE SHEETS
# Upper units of one bit share their bottom plates through met3 straps, across
# the row gap to the unit above and along the contact edge to the unit on the
# right.  The straps are narrow and stay off the node drop, because met3 beside
# the drop or a top plate adds to the node.
proc join_plates {sx i j turn upper} {
    global pitchx pitchy dropx
    set ux [unit_x $sx $i]
    set uy [expr {$pitchy * $j}]
    set bit [bit_at $i $j]
    if {($j + 1) in $upper && [bit_at $i [expr {$j + 1}]] == $bit} {
        set x [expr {$ux + ($i >= 3 ? 1.1 : -1.1)}]
        rect metal3 [expr {$x - 0.3}] [expr {$uy + 1.8}] [expr {$x + 0.3}] [expr {$uy + $pitchy - 1.8}]
    }
    set next [expr {$ux + $pitchx}]
    set drop [expr {$sx + $dropx}]
    if {$i < 4 && [bit_at [expr {$i + 1}] $j] == $bit && ($next < $drop || $ux > $drop)} {
        set edge [expr {$uy - $turn * 1.93}]
        set inner [expr {$uy - $turn * 1.33}]
        rect metal3 [expr {$ux + 1.2}] [expr {min($edge, $inner)}] [expr {$next - 1.2}] [expr {max($edge, $inner)}]
    }
}

# MIDDLE TAPS AND SWITCHES
# Code lines sit in the band between the two middle lower rows, under their
# joined vss strips.
proc code_y {bit} {
    global pitchy
    expr {$pitchy * 4.5 + 0.3 + 0.44 * $bit}
}

# Bits 0 to 2 have their switch in the gap between an upper unit next to the
# band and its lower row, so the drain rises straight into the bottom plate
# contact.  Wiring on a middle net adds to the off state, so the long run to
# the code line is left to the gate.  Columns 3 and 4 put the switch right of
# the unit, so its source pad stays off the vss cut under the node drop.
proc gap_switch {sx i p key line} {
    global cells pitchy
    lassign [dict get $cells $key] cell model w
    lassign [pair_rows $p] lower up turn
    set ly [expr {$pitchy * $lower}]
    set side [expr {$i >= 3 ? 1 : -1}]
    set x [expr {[unit_x $sx $i] + $side * 1.1}]
    set y [expr {$ly + $turn * 2.5}]
    place $cell $x [expr {$y - $turn * 0.155}]
    set tie [list [expr {$x + $side * 0.215}] [expr {$x + $side * 0.775}]]
    rect locali [tcl::mathfunc::min {*}$tie] [expr {$y - 0.1}] [tcl::mathfunc::max {*}$tie] [expr {$y + 0.1}]

    set drain [expr {$x - $side * 0.22}]
    set tap [expr {$ly + $turn * 3.35}]
    vwire metal1 $drain $y $tap 0.23
    via1 $drain $tap
    via2 $drain $tap

    set source [expr {$x + $side * 0.22}]
    via1 $source $y
    vwire metal2 $source [expr {$ly + $turn * 1.6}] $y 0.3
    via2 $source [expr {$ly + $turn * 1.6}]

    vwire metal1 $x [expr {$y - $turn * ($w / 2.0 + 0.275)}] $line 0.2
    via1 $x $line
    return $x
}

# Bit 3 has a block on each side of the band.  A met1 spine joins their taps,
# on the contact side of the upper rows next to the band, and takes them to
# the switch in the band, whose source lands on the vss strip above.
proc band_switch {sx} {
    global pitchy spinex cells codeend
    set spine [expr {$sx + $spinex}]
    set w [lindex [dict get $cells switch3] 2]
    set y [expr {[code_y 3] - $w / 2.0 - 1.2}]
    set ends [list $y]
    foreach p {1 2} {
        lassign [pair_rows $p] lower up turn
        set tap [expr {$pitchy * $lower + $turn * 3.35}]
        via2 $spine $tap
        via1 $spine $tap
        lappend ends $tap
    }
    vwire metal1 $spine [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.17
    lassign [device switch3 [expr {$spine - 0.75}] $y] source drain gate
    supply $source $y
    dict set codeend 3 $gate
}

# bits 0 to 2 at their rightmost unit next to the band, bit 3 in the band
proc middles {sx} {
    global pattern codeend
    for {set bit 0} {$bit < 3} {incr bit} {
        foreach p {1 2} {
            set i [lsearch -exact -all [lindex $pattern $p] $bit]
            if {[llength $i]} {
                set column [expr {[lindex $i end] + 1}]
                dict set codeend $bit [gap_switch $sx $column $p switch$bit [code_y $bit]]
                break
            }
        }
    }
    band_switch $sx
}

# FINE BITS
# Lower units of a bit join on their top plates in met4, upper units on their
# bottom plates through a met3 strap along the contact edge.  The switch sits in
# the gap above its row 1 unit, as a coarse switch does, with its gate run down
# to the fine lines between the two bottom vss rows.
proc fine_y {bit} {
    expr {1.84 + 0.44 * $bit}
}

proc fine_bit {pos node} {
    global fine mim pitchy platey slicew fineend
    if {![dict exists $fine $node]} return
    set sx [expr {$pos * $slicew}]
    lassign [dict get $fine $node] bit units
    set kinds {}
    foreach {c j size role} $units {dict set kinds "$c $j" $role}
    foreach {c j size role} $units {
        set ux [unit_x $sx $c]
        set uy [expr {$pitchy * $j}]
        set turn [row_turn $j]
        place $mim($size) $ux $uy [expr {$turn > 0 ? 90 : 270}]
        set left [expr {$c - 1}]
        if {$role eq "upper"} {
            set below [expr {$j - $turn}]
            if {[dict exists $kinds "$c $below"] && [dict get $kinds "$c $below"] eq "lower"} {
                set ly [expr {$uy - $turn * $pitchy}]
                vwire metal4 $ux [expr {$ly + $turn * 1.2}] [expr {$uy - $turn * 1.5}] 0.6
            }
            if {[dict exists $kinds "$left $j"]} {
                set edge [expr {$uy - $turn * 1.93}]
                set inner [expr {$uy - $turn * 1.33}]
                rect metal3 [expr {[unit_x $sx $left] + 1.2}] [expr {min($edge, $inner)}] [expr {$ux - 1.2}] [expr {max($edge, $inner)}]
            }
        } elseif {[dict exists $kinds "$left $j"]} {
            hwire metal4 [unit_x $sx $left] $ux [expr {$uy + $turn * $platey}] 0.3
        }
    }
    dict set fineend $bit [gap_switch $sx 4 0 fine$bit [fine_y $bit]]
}

# CODE LINES
proc code_lines {} {
    global codeend fineend
    for {set b 0} {$b < 4} {incr b} {
        hwire metal2 -1.0 [dict get $codeend $b] [code_y $b] 0.2
        label_at c$b metal2 -1.0 [code_y $b]
        hwire metal2 -1.0 [dict get $fineend $b] [fine_y $b] 0.2
        label_at f$b metal2 -1.0 [fine_y $b]
    }
}

proc label_at {name layer x y} {
    global ports
    dict set ports $name [list $layer $x $y]
}

# SLICE: ONE RING NODE WITH ITS STAGE AND LOADS
proc slice {pos node} {
    global slicew nslices foot ringy yp yn yn2 chan strapx inputx dropx
    set sx [expr {$pos * $slicew}]
    bank $pos [expr {$pos == $nslices - 1 ? 6 : 5}]
    fine_bit $pos $node

    # node from the drop down to the channel
    set spine [expr {$sx + $dropx}]
    via3 $spine $foot
    via2 $spine $foot
    vwire metal2 $spine $foot [lindex $chan 1] 0.3
    track_via $spine $node
    via1 $spine [lindex $chan 1]
    label_at n$node metal4 $spine $foot

    # input from the previous node's track
    set input [expr {$sx + $inputx}]
    set prev [expr {($node + 4) % 5}]
    track_via $input $prev
    vwire metal2 $input [lindex $ringy $prev] [lindex $chan 0] 0.3
    via1 $input [lindex $chan 0]

    # ring stage and the level shifter's input load
    lassign [device pinv [expr {$sx + 9.0}] $yp] ps pd pg pgy
    supply $ps $yp
    lassign [device pin [expr {$sx + 15.0}] $yp] is id ig igy
    supply $is $yp
    lassign [device ninv [expr {$sx + 9.0}] $yn] ns nd ng ngy
    supply $ns $yn
    lassign [device nin [expr {$sx + 14.0}] $yn] js jd jg jgy
    supply $js $yn
    lassign [device npair [expr {$sx + 18.0}] $yn] as ad ag agy
    supply $as $yn
    lassign [device npair [expr {$sx + 22.0}] $yn] bs bd bg bgy
    supply $bs $yn

    # stubs to the channel
    set t0 [lindex $chan 0]
    set t1 [lindex $chan 1]
    set t2 [lindex $chan 2]
    stub $pg $pgy $t0
    vwire metal2 $ng $ngy $t0 0.3
    stub $pd $yp $t1
    vwire metal2 $nd $yn $t1 0.3
    stub $ig $igy $t1
    stub $jg $jgy $t1
    stub $ag $agy $t1
    stub $id $yp $t2
    stub $jd $yn $t2
    stub $bg $bgy $t2
    hwire metal1 $input $pg $t0 0.3
    hwire metal1 $pd $ag $t1 0.3
    hwire metal1 $jd $bg $t2 0.3

    # the load copies tie the pair's drains to vss, the level shifter takes them down
    if {$node == 0} {
        levelshift $sx $ad $bd
    } else {
        supply $ad $yn
        supply $bd $yn
    }

    # vss strap from the bank's bottom strip to the device rows
    set end [expr {$node == 0 ? $yn2 : $yn}]
    via2 [expr {$sx + $strapx}] -0.8
    vwire metal2 [expr {$sx + $strapx}] -0.8 $end 0.3
    via2 [expr {$sx + $strapx}] $yn
    if {$node == 0} {via2 [expr {$sx + $strapx}] $yn2}
}

# LEVEL SHIFTER OUTPUT STAGE, BESIDE n0
proc levelshift {sx la lb} {
    global yp2 yn2 yn
    set tracks {la lb clr reg_en lbb clk_ls laa}
    set i 0
    foreach net $tracks {
        set ty($net) [expr {$yp2 - 2.8 - 0.7 * $i}]
        incr i
    }
    set pins(la) [list $la]
    set pins(lb) [list $lb]
    stub $la $yn $ty(la)
    stub $lb $yn $ty(lb)

    # vdd pfets above, nfets below: name key x gate drain
    foreach {row devices} [list $yp2 {
        xpa pload 2.0 lb la
        xpb pload 5.6 la lb
        xcp pclr 9.2 reg_en clr
        xp1 pmin 12.8 lb lbb
        xp2 pout 16.4 lbb clk_ls
        xpt pmin 20.0 la laa
    } $yn2 {
        xci nmin 3.8 reg_en clr
        xclr nmin 7.4 clr lb
        xn1 nlow 11.0 lb lbb
        xn2 nout 14.6 lbb clk_ls
        xnt nlow 25.0 la laa
    }] {
        foreach {name key x gnet dnet} $devices {
            lassign [device $key [expr {$sx + $x}] $row] s d g gy
            supply $s $row
            stub $g $gy $ty($gnet)
            stub $d $row $ty($dnet)
            lappend pins($gnet) $g
            lappend pins($dnet) $d
        }
    }

    # channel tracks, the two ports run out to the left edge
    lappend pins(reg_en) [expr {$sx - 4.0}]
    lappend pins(clk_ls) [expr {$sx - 4.0}]
    foreach net $tracks {
        set xs [lsort -real $pins($net)]
        hwire metal1 [lindex $xs 0] [lindex $xs end] $ty($net) 0.3
    }
    label_at reg_en metal1 [expr {$sx - 4.0}] $ty(reg_en)
    label_at clk_ls metal1 [expr {$sx - 4.0}] $ty(clk_ls)

    hwire metal3 [expr {$sx - 4.0}] [expr {$sx + 24.0}] $yp2 1.0
    label_at vdd metal3 [expr {$sx - 4.0}] $yp2
    hwire metal3 [expr {$sx + 0.5}] [expr {$sx + 29.2}] $yn2 1.0
}

# VSS STRIPS OF THE BANK
# Every lower unit and every dummy sits on one met3 sheet of row and edge column
# strips.  The rows that the node drops cross are cut once a slice, under the
# drop, and each piece still reaches an edge column.
proc vss_strips {} {
    global pitchx pitchy left right nslices slicew top dropx strapx upperl taken
    set cut [expr {$pitchx / 2.0 - 1.2}] ;# out to the lower units' plates
    set edges [list $left]
    for {set pos 0} {$pos < $nslices} {incr pos} {
        lappend edges [expr {$pos * $slicew + $dropx - $cut}] [expr {$pos * $slicew + $dropx + $cut}]
    }
    lappend edges $right
    set rows {0 9}
    set topnode 0
    for {set p 0} {$p < 4} {incr p} {
        lassign [pair_rows $p] lower up
        lappend rows $lower
        set topnode [expr {max($topnode, $up)}]
    }
    foreach j [lsort -integer $rows] {
        set y [expr {$pitchy * $j}]
        if {$j > $topnode} {
            rect metal3 $left [expr {$y - 1.93}] $right [expr {$y + 1.93}]
            continue
        }
        foreach {x1 x2} $edges {
            rect metal3 $x1 [expr {$y - 1.93}] $x2 [expr {$y + 1.93}]
        }
        # the last slice's vss strap lands past the bank
        if {$j == 0} {
            rect metal3 $right -1.93 [expr {($nslices - 1) * $slicew + $strapx + 0.5}] 1.93
        }
    }
    # dummy columns, as wide as their upper units
    # Between two lower rows a column is widened past 3 um, so the large-metal
    # halos of the two rows do not meet in it (met3.3c).  A fine upper unit in
    # a column cuts it from the row below to the row above, and the rows on
    # either side still reach vss through the other columns.
    set half [expr {$upperl / 2.0 + 0.2}]
    for {set pos 0} {$pos <= $nslices} {incr pos} {
        set x [expr {$pos * $slicew + 1.8}]
        set ends [list -1.93]
        for {set j 1} {$j < 9} {incr j} {
            set key "[expr {5 * $pos}] $j"
            if {[dict exists $taken $key] && [dict get $taken $key] eq "upper"} {
                lappend ends [expr {$pitchy * ($j - 1) + 1.93}] [expr {$pitchy * ($j + 1) - 1.93}]
            }
        }
        lappend ends [expr {$top + 1.93}]
        foreach {y1 y2} $ends {
            rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        }
        foreach j $rows {
            if {($j + 1) in $rows} {
                rect metal3 [expr {$x - 1.55}] [expr {$pitchy * $j}] [expr {$x + 1.55}] [expr {$pitchy * ($j + 1)}]
            }
        }
    }
}

# RING TRACKS
# Node k runs from its spine to the next stage's input.  Short tracks are
# padded to the rightward two-slice length.  The one leftward two-slice track
# stays 11.8 um longer, which the nodes' totals absorb within 2%.
proc ring_tracks {} {
    global order slicew ringy ringmetal dropx inputx
    set length 0
    for {set k 0} {$k < 5} {incr k} {
        set from [expr {[lsearch $order $k] * $slicew + $dropx}]
        set to [expr {[lsearch $order [expr {($k + 1) % 5}]] * $slicew + $inputx}]
        if {$to > $from} {set length [expr {max($length, $to - $from)}]}
    }
    set limit [expr {[llength $order] * $slicew}]
    for {set k 0} {$k < 5} {incr k} {
        set from [expr {[lsearch $order $k] * $slicew + $dropx}]
        set to [expr {[lsearch $order [expr {($k + 1) % 5}]] * $slicew + $inputx}]
        set x1 [expr {min($from, $to)}]
        set x2 [expr {max($x1 + $length, $from, $to)}]
        if {$x2 >= $limit} {
            set x2 [expr {max($from, $to)}]
            set x1 [expr {min($x2 - $length, $from, $to)}]
        }
        hwire [lindex $ringmetal $k] $x1 $x2 [lindex $ringy $k] 0.3
    }
}

# spine or input onto a ring track
proc track_via {x node} {
    global ringy ringmetal
    set y [lindex $ringy $node]
    via2 $x $y
    if {[lindex $ringmetal $node] eq "metal4"} {via3 $x $y}
}

# TOP LEVEL
vss_strips
for {set pos 0} {$pos < $nslices} {incr pos} {
    slice $pos [lindex $order $pos]
}
code_lines
ring_tracks
# the last slice's stage reaches past the bank
set rowend [expr {($nslices - 1) * $slicew + 24.5}]
hwire metal3 -4.0 $rowend $yp 1.0
hwire metal3 -4.0 $rowend $yn 1.0
label_at rail metal3 -4.0 $yp
label_at vss metal3 -4.0 $yn

# LABELS, PORTS IN SCHEMATIC ORDER
foreach name {vdd vss rail reg_en c0 c1 c2 c3 f0 f1 f2 f3 clk_ls n0 n1 n2 n3 n4} {
    lassign [dict get $ports $name] layer x y
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    if {![string match n? $name]} {port make}
}

# OUTPUT
# The generator gives every device cell an abutment box, which Magic writes as a prBoundary
# shape. Flattened for extraction, the 450 devices then redefine one cell's boundary 450
# times, so the boxes are dropped once the devices are placed.
foreach generated [concat [lmap entry [dict values $cells] {lindex $entry 0}] [lmap size [array names mim] {set mim($size)}]] {
    load $generated
    property FIXED_BBOX {}
}
load nap_core
file mkdir build/layout
select top cell
gds write build/layout/nap_core.gds
quit -noprompt
