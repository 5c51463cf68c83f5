# flash_comparator layout

set top_cell flash_comparator
set gds_out build/layout/$top_cell.gds

# Snap to the 5 nm grid, halves upward so that a shifted drawing rounds alike.
# The small bias keeps a half that sums to a hair under it from rounding down.
proc s5 {v} {
    return [format %.3f [expr {floor($v * 200.0 + 0.5 + 1e-6) / 200.0}]]
}

# The core is drawn in its own coordinates and shifted into place.
set shift_x 0.0
set shift_y 0.0

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::shift_x}]
    set x2 [expr {$x2 + $::shift_x}]
    set y1 [expr {$y1 + $::shift_y}]
    set y2 [expr {$y2 + $::shift_y}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [s5 $x1]um [s5 $y1]um [s5 $x2]um [s5 $y2]um
    paint $layer
}

# paint a rectangle around a point, half sizes hx and hy
proc pad {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Each side of the array is drawn in its own local y, mapped by y0 + sign * y.
set side_y0 0.0
set side_sign 1.0
proc Y {y} {
    return [expr {$::side_y0 + $::side_sign * $y}]
}
proc R {layer x1 y1 x2 y2} {
    rect $layer $x1 [Y $y1] $x2 [Y $y2]
}

# draw vias, metal pads first and the cut last
proc v1 {x y {o1 v} {o2 v}} {
    if {$o1 eq "v"} {pad m1 $x $y 0.13 0.18} else {pad m1 $x $y 0.18 0.13}
    if {$o2 eq "v"} {pad m2 $x $y 0.13 0.18} else {pad m2 $x $y 0.18 0.13}
    pad via1 $x $y 0.13 0.13
}
proc v2 {x y {o2 v}} {
    if {$o2 eq "v"} {pad m2 $x $y 0.14 0.19} else {pad m2 $x $y 0.19 0.14}
    pad m3 $x $y 0.19 0.19
    pad via2 $x $y 0.14 0.14
}
proc v3 {x y} {
    pad m3 $x $y 0.25 0.25
    pad m4 $x $y 0.2 0.2
    pad via3 $x $y 0.16 0.16
}
# draw a horizontal tap strip from x1 to x2, with li, mcon and metal1
proc htap {kind x1 x2 y} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.115}] [expr {$x2 - 0.06}] [expr {$y + 0.115}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# label a port or a probed net on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set x1 [expr {$x1 + $::shift_x}]
    set x2 [expr {$x2 + $::shift_x}]
    set y1 [expr {$y1 + $::shift_y}]
    set y2 [expr {$y2 + $::shift_y}]
    box values [s5 [expr {min($x1, $x2)}]]um [s5 [expr {min($y1, $y2)}]]um [s5 [expr {max($x1, $x2)}]]um [s5 [expr {max($y1, $y2)}]]um
    label $name c $layer
    port make
}

# Make a generator cell once and keep its definition for placing copies. The
# generator centres its drawing, so with one gate contact only the gate sits
# off the cell origin by half the difference of the two ends.
proc mkdev {key gen args} {
    box values 0 0 0 0
    eval magic::gencell sky130::$gen tmp_device $args
    set ::dev($key) [lindex [lindex [what -list] 2] 0 1]
    select cell tmp_device
    delete
    set p [dict create topc 1 botc 1 w 1 nf 1]
    foreach {k v} $args {dict set p $k $v}
    if {[string match *pfet* $gen]} {set gpc 0.32} else {set gpc 0.275}
    set top 0.13
    set bottom 0.13
    if {[dict get $p nf] == 1} {
        if {[dict get $p topc]} {set top [expr {$gpc + 0.165}]}
        if {[dict get $p botc]} {set bottom [expr {$gpc + 0.165}]}
    }
    set ::gate_y($key) [expr {($bottom - $top) / 2.0}]
}

# place a device with its gate centre at (x, local y)
proc place {key x y} {
    set yo [expr {[Y [expr {$y - $::gate_y($key)}]] + $::shift_y}]
    set xo [expr {$x + $::shift_x}]
    if {$::side_sign > 0} {set orient 0} else {set orient v}
    box values 0 0 0 0
    getcell $::dev($key) $orient child 0 0 parent [s5 $xo]um [s5 $yo]um
}

# place a capacitor unit with its origin, the centre of the bottom plate, at (x, y)
proc place_cap {x y} {
    box values 0 0 0 0
    getcell $::dev(cap) child 0 0 parent [s5 [expr {$x + $::shift_x}]]um [s5 [expr {$y + $::shift_y}]]um
}

# Refuse an old .mag of the top cell, which load would read and then draw over.
if {[file exists $top_cell.mag]} {
    puts stderr "$top_cell.mag exists in [pwd]: remove it first"
    exit 1
}
load $top_cell
snap internal

# Make the switch devices, sizes in um as in the array's netlist. The row
# switches have their gate contact toward the array and the top-plate switch
# away from its riser.
puts "layout: devices"
set input_w 0.6
set reference_n_w 0.6
set reference_p_w 1.5
set top_switch_w 3.0
mkdev nI sky130_fd_pr__nfet_01v8 w $input_w l 0.15 nf 1 guard 0 topc 0
mkdev nR sky130_fd_pr__nfet_01v8 w $reference_n_w l 0.15 nf 1 guard 0 topc 0
mkdev pR sky130_fd_pr__pfet_01v8 w $reference_p_w l 0.15 nf 1 guard 0 topc 0
mkdev nT sky130_fd_pr__nfet_01v8 w $top_switch_w l 0.15 nf 1 guard 0 botc 0
mkdev cap sky130_fd_pr__cap_mim_m3_1 w 3 l 3

# ---------------------------------------------------------------------------
# draw the capacitor array
puts "layout: capacitor array"

# Units sit on a 6 x 6 grid, column i and row j counted from the top left; the
# outer ring holds dummies. The array's units are painted here rather than
# generated, because the generator always adds a metal4 strip on the bottom
# plate, which leaves too little room between rows for the top-plate lines.
# Relative to a unit's origin the bottom plate (metal3) spans +-2.43 by +-1.7,
# the MIM layer -2.23..0.77 by +-1.5 and the top plate contact (metal4)
# -2.035..0.575 by +-1.305, as in the generated unit.
proc draw_unit {x y} {
    rect m3 [expr {$x - 2.43}] [expr {$y - 1.7}] [expr {$x + 2.43}] [expr {$y + 1.7}]
    rect mimcap [expr {$x - 2.23}] [expr {$y - 1.5}] [expr {$x + 0.77}] [expr {$y + 1.5}]
    rect mimcc [expr {$x - 2.03}] [expr {$y - 1.3}] [expr {$x + 0.57}] [expr {$y + 1.3}]
    rect m4 [expr {$x - 2.035}] [expr {$y - 1.305}] [expr {$x + 0.575}] [expr {$y + 1.305}]
}
set PX 6.1
set PY 4.7
proc unit_x {i} {return [expr {$i * $::PX}]}
proc unit_y {j} {return [expr {-$j * $::PY}]}
set array_mid [expr {-2.5 * $PY}]

# Common-centroid order, (row, column) in the inner 4 x 4 block: for every k the
# first k units of a side have their centroid at the block centre (k even) or
# within half a pitch of it (k odd), and the two sides form a checkerboard.
set order(p) {{1 1} {2 2} {0 2} {3 1} {1 3} {2 0} {0 0} {3 3}}
set order(n) {{1 2} {2 1} {0 1} {3 2} {2 3} {1 0} {0 3} {3 0}}
foreach side {p n} {
    set k 0
    foreach rc $order($side) {
        lassign $rc r c
        set unit($r,$c) [list $side $k]
        incr k
    }
}

for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        draw_unit [unit_x $i] [unit_y $j]
    }
}

# join each dummy's plates through metal4 and a via3, and the ring's bottom
# plates on metal3
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        if {$i > 0 && $i < 5 && $j > 0 && $j < 5} continue
        set x [unit_x $i]
        set y [unit_y $j]
        rect m4 [expr {$x - 2.035}] [expr {$y - 1.2}] [expr {$x + 2.41}] [expr {$y + 1.2}]
        v3 [expr {$x + 2.17}] $y
        if {($j == 0 || $j == 5) && $i < 5} {
            rect m3 [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + $PX - 2.4}] [expr {$y + 1.0}]
        }
        if {($i == 0 || $i == 5) && $j < 5} {
            rect m3 [expr {$x - 1.5}] [expr {$y - 1.68}] [expr {$x - 0.5}] [expr {$y - $PY + 1.68}]
        }
    }
}

# Bottom plates leave on metal2 under the array, p units upward and n units
# downward. A track must not pass under another unit's via, so each column uses
# three via positions: A A B B for a column p n p n, A C C B for n p n p.
set via_x(A) 1.02
set via_x(B) 1.44
set via_x(C) 1.86
set channel_y 3.3
set jog_step 0.7
for {set c 0} {$c < 4} {incr c} {
    set types {}
    for {set r 0} {$r < 4} {incr r} {lappend types [lindex $unit($r,$c) 0]}
    if {$types eq {p n p n}} {set slots {A A B B}} else {set slots {A C C B}}
    for {set r 0} {$r < 4} {incr r} {
        lassign $unit($r,$c) side k
        set ox [unit_x [expr {$c + 1}]]
        set oy [unit_y [expr {$r + 1}]]
        set tx [expr {$ox + $via_x([lindex $slots $r])}]
        set track($side,$k) $tx
        v2 $tx $oy
    }
}

# Switch columns: the two units of a side in one array column jog on metal3
# in the channel to the switch columns to the left and to the right.
for {set c 0} {$c < 4} {incr c} {
    set base [unit_x [expr {$c + 1}]]
    foreach side {p n} {
        set here {}
        for {set k 0} {$k < 8} {incr k} {
            if {abs($track($side,$k) - $base - 1.44) < 0.5} {lappend here $k}
        }
        set here [lsort -command [list apply {{side a b} {
            expr {$::track($side,$a) < $::track($side,$b) ? -1 : 1}}} $side] $here]
        set switch_x($side,[lindex $here 0]) [expr {$base - 1.65}]
        set switch_x($side,[lindex $here 1]) [expr {$base + 1.4}]
        set jog_y($side,[lindex $here 0]) $channel_y
        set jog_y($side,[lindex $here 1]) [expr {$channel_y + $jog_step}]
        set jog_level($side,[lindex $here 0]) $channel_y
        set jog_level($side,[lindex $here 1]) [expr {$channel_y + $jog_step}]
    }
}

# Tracks run from their vias to a jog in the channel above (p) or below (n)
# the array, at two levels so that the vias of neighbouring tracks keep apart.
foreach side {p n} {
    for {set k 0} {$k < 8} {incr k} {
        set rc [lindex $order($side) $k]
        set oy [unit_y [expr {[lindex $rc 0] + 1}]]
        if {$side eq "n"} {set jog_y($side,$k) [expr {2 * $array_mid - $jog_y($side,$k)}]}
        set tx $track($side,$k)
        rect m2 [expr {$tx - 0.14}] $oy [expr {$tx + 0.14}] $jog_y($side,$k)
    }
}
set switch_last [expr {[unit_x 4] + 1.4}]

# Each top plate runs on metal4 lines in the row gaps, reached by a stub from
# each unit: p lines in gaps 0, 2 and 3 and n lines in gaps 1, 2 and 4,
# counted from the top. Only the middle gap holds two lines, p above n. The
# routing is its own mirror image about the middle of the array with p and n
# exchanged, so both plates see the same metal, and the plates run side by
# side in one gap only, which keeps their coupling low.
set riser_x(p) 34.2
set riser_x(n) 35.6
set line_x2 [expr {$riser_x(n) + 0.45}]
set line_gap(p,0) 0
set line_gap(n,0) 1
set line_gap(n,1) 1
set line_gap(p,1) 2
set line_gap(n,2) 2
set line_gap(p,2) 3
set line_gap(p,3) 3
set line_gap(n,3) 4
foreach key [array names line_gap] {
    lassign [split $key ,] side r
    set g $line_gap($key)
    set y [expr {-($g + 0.5) * $PY}]
    if {$g != 2} {
        set line_y($side,$g) $y
    } elseif {$side eq "p"} {
        set line_y($side,$g) [expr {$y + 0.595}]
    } else {
        set line_y($side,$g) [expr {$y - 0.595}]
    }
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        lassign $unit($r,$c) side k
        set x [unit_x [expr {$c + 1}]]
        set g $line_gap($side,$r)
        rect m4 [expr {$x - 1.5}] [unit_y [expr {$r + 1}]] [expr {$x - 0.2}] $line_y($side,$g)
        if {![info exists line_x1($side,$g)] || $x - 1.5 < $line_x1($side,$g)} {
            set line_x1($side,$g) [expr {$x - 1.5}]
        }
    }
}
foreach key [array names line_y] {
    set y $line_y($key)
    rect m4 $line_x1($key) [expr {$y - 0.15}] $line_x2 [expr {$y + 0.15}]
}

# drop each line to its side's metal3 riser right of the array
foreach key [array names line_y] {
    v3 $riser_x([lindex [split $key ,] 0]) $line_y($key)
}

# ---------------------------------------------------------------------------
# draw the switch rows of each side in its local y, the positive side upward

# set the rows by the y of their gate centres, and the rails between them
set yI 5.6
set yR 8.35
set yP 11.0
set rail_vss 7.05
set rail_vdd 12.7
set side_top 13.3

# The supply straps and the p2 and p2b spines run on metal2 under the left
# dummy column, so the cell ends at the array's left edge.
set vss_strap -1.0
set vdd_strap 0.3
set spine(p2b) 1.4
set spine(p2) 2.1
set well_left 3.3
set well_right [expr {$switch_last + 0.7}]
set tap_right 36.2

proc side_rows {side} {
    global yI yR yP rail_vss rail_vdd side_top spine switch_x jog_level
    global vss_strap vdd_strap well_left well_right tap_right
    global input_w reference_n_w reference_p_w
    if {$side eq "p"} {set vin vinp; set gate gp} else {set vin vinn; set gate gn}
    set gate_I [expr {$yI - $input_w / 2.0 - 0.275}]
    set gate_R [expr {$yR - $reference_n_w / 2.0 - 0.275}]
    set gate_P [expr {$yP - $reference_p_w / 2.0 - 0.32}]

    for {set k 0} {$k < 8} {incr k} {
        set x $switch_x($side,$k)

        # place the input NMOS, source up to the input bus
        place nI [expr {$x - 0.22}] $yI
        v1 $x [Y $yI]
        R m1 [expr {$x - 0.555}] [expr {$yI + $input_w / 2.0}] [expr {$x - 0.325}] [expr {$yI + 1.05}]

        # place the reference NMOS and PMOS, drain on the track
        place nR [expr {$x - 0.22}] $yR
        place pR [expr {$x - 0.22}] $yP
        foreach y [list $yR $yP] {
            v1 $x [Y $y]
            v1 [expr {$x - 0.44}] [Y $y]
        }

        # run the bottom-plate track up from its jog and the reference track
        # out to its port
        R m2 [expr {$x - 0.14}] $jog_level($side,$k) [expr {$x + 0.14}] [expr {$yP + 0.18}]
        R m2 [expr {$x - 0.62}] [expr {$yR - 0.18}] [expr {$x - 0.31}] $side_top
        pin ref_${side}$k m2 [expr {$x - 0.62}] [Y [expr {$side_top - 0.5}]] [expr {$x - 0.31}] [Y $side_top]
    }
    set columns [lsort -real [lmap k {0 1 2 3 4 5 6 7} {set switch_x($side,$k)}]]
    set first [expr {[lindex $columns 0] - 0.22}]
    set last [expr {[lindex $columns end] - 0.22}]

    # The boosted gate line is only as long as its row, and the port label
    # sits on it.
    pin $gate m1 [expr {$first - 0.145}] [Y [expr {$gate_I - 0.115}]] [expr {$last + 0.145}] [Y [expr {$gate_I + 0.115}]]
    pin $vin m1 [expr {$first - 0.335}] [Y [expr {$yI + 0.75}]] [expr {$last - 0.105}] [Y [expr {$yI + 1.05}]]

    # end the p2 and p2b buses on their spines
    R m1 [expr {$spine(p2) - 0.2}] [expr {$gate_R - 0.115}] [expr {$last + 0.145}] [expr {$gate_R + 0.115}]
    v1 $spine(p2) [Y $gate_R] h
    R m1 [expr {$spine(p2b) - 0.2}] [expr {$gate_P - 0.115}] [expr {$last + 0.145}] [expr {$gate_P + 0.115}]
    v1 $spine(p2b) [Y $gate_P] h

    # draw the vss rail over its substrate tap, out to the top-plate switches
    R m1 [expr {$vss_strap - 0.5}] [expr {$rail_vss - 0.25}] [expr {$tap_right + 0.3}] [expr {$rail_vss + 0.25}]
    htap p [expr {$vss_strap - 0.3}] $tap_right [Y $rail_vss]

    # draw the PMOS row's n-well and its vdd rail over the tap
    R nwell $well_left [expr {$gate_P - 0.18}] $well_right [expr {$rail_vdd + 0.35}]
    R m1 [expr {$vdd_strap - 0.5}] [expr {$rail_vdd - 0.25}] $well_right [expr {$rail_vdd + 0.25}]
    htap n [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] [Y $rail_vdd]

    # tie the rails to the straps
    foreach dx {-0.3 0.3} {
        v1 [expr {$vss_strap + $dx}] [Y $rail_vss] h
        v1 [expr {$vdd_strap + $dx}] [Y $rail_vdd] h
    }
}

puts "layout: switch rows"
set side_y0 0.0
set side_sign 1.0
side_rows p
set side_y0 [expr {2 * $array_mid}]
set side_sign -1.0
side_rows n
set side_y0 0.0
set side_sign 1.0

# Jog the array tracks to the switch columns. A jog shorter than 0.7 um is
# drawn 0.7 um long, to keep the metal3 over the two vias above its minimum area.
foreach side {p n} {
    for {set k 0} {$k < 8} {incr k} {
        set y $jog_y($side,$k)
        v2 $track($side,$k) $y
        v2 $switch_x($side,$k) $y
        set x1 [expr {min($track($side,$k), $switch_x($side,$k))}]
        set x2 [expr {max($track($side,$k), $switch_x($side,$k))}]
        if {$x2 - $x1 < 0.7} {
            set mid [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$mid - 0.35}]
            set x2 [expr {$mid + 0.35}]
        }
        rect m3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    }
}

# label the spines and the straps
set gate_R [expr {$yR - $reference_n_w / 2.0 - 0.275}]
set gate_P [expr {$yP - $reference_p_w / 2.0 - 0.32}]
pin p2 m2 [expr {$spine(p2) - 0.2}] [expr {2 * $array_mid - $gate_R - 0.15}] [expr {$spine(p2) + 0.2}] [expr {$gate_R + 0.15}]
pin p2b m2 [expr {$spine(p2b) - 0.2}] [expr {2 * $array_mid - $gate_P - 0.15}] [expr {$spine(p2b) + 0.2}] [expr {$gate_P + 0.15}]
pin vss m2 [expr {$vss_strap - 0.5}] [expr {2 * $array_mid - $rail_vss - 0.25}] [expr {$vss_strap + 0.5}] [expr {$rail_vdd + 0.25}]
pin vdd m2 [expr {$vdd_strap - 0.5}] [expr {2 * $array_mid - $rail_vdd - 0.25}] [expr {$vdd_strap + 0.5}] [expr {$rail_vdd + 0.25}]

# Tie the dummy ring to the vss strap in two row gaps, where the via clears
# the MIM layer.
foreach g {0 4} {
    v2 $vss_strap [expr {-($g + 0.5) * $PY}]
}

# ---------------------------------------------------------------------------
# place the top-plate switches above the risers
puts "layout: top-plate switches"

# The two switches are each other's mirror image about the middle of the
# risers, drains inward. They sit 0.1 um inside their risers to keep the
# n-well of the latch's PMOS row 0.34 um from the right one.
set yT 3.0
set top_half [expr {$top_switch_w / 2.0}]
set xTp [expr {$riser_x(p) - 0.12}]
set xTn [expr {$riser_x(n) + 0.12}]
set riser_top [expr {$yT - $top_half + 0.3}]
place nT $xTp $yT
place nT $xTn $yT
foreach side {p n} x [list [expr {$xTp + 0.22}] [expr {$xTn - 0.22}]] {
    v1 $x $riser_top
    v2 $riser_x($side) $riser_top
    rect m2 [expr {min($x, $riser_x($side)) - 0.14}] [expr {$riser_top - 0.19}] [expr {max($x, $riser_x($side)) + 0.14}] [expr {$riser_top + 0.19}]
}

# The gt line is the short bar between the two gate contacts, on the far side
# of the switches from the risers.
pin gt m1 [expr {$xTp - 0.145}] [expr {$yT + $top_half + 0.16}] [expr {$xTn + 0.145}] [expr {$yT + $top_half + 0.39}]

# join the sources over the gate bar
foreach x [list [expr {$xTp - 0.22}] [expr {$xTn + 0.22}]] {
    v1 $x [expr {$yT + $top_half - 0.5}]
    rect m2 [expr {$x - 0.14}] [expr {$yT + $top_half - 0.5}] [expr {$x + 0.14}] [expr {$yT + $top_half + 0.9}]
}
pin vcm m2 [expr {$xTp - 0.36}] [expr {$yT + $top_half + 0.62}] [expr {$xTn + 0.36}] [expr {$yT + $top_half + 0.9}]

# ---------------------------------------------------------------------------
# draw the comparator core right of the array
puts "layout: comparator core"

# core device sizes in um, width and length, as in the core's netlists
set pair_w 8.0
set pair_l 0.75
set preamp_tail {3.0 0.15}
set precharge {0.42 0.15}
set latch_pmos_w 6.0
set latch_nmos_w 2.0
set reset_w 6.0
set latch_tail {4.0 0.18}
set strobe_nmos {0.42 1.2}
set strobe_pmos {2.0 0.2}
set sr_inverter_p {0.84 0.18}
set sr_inverter_n {0.42 0.15}
set sr_nor_p {1.26 0.18}
set sr_nor_n {0.42 0.15}
set sr_driver1_p {1.0 0.18}
set sr_driver1_n {0.5 0.15}
set sr_driver2_p {4.0 0.18}
set sr_driver2_n {2.0 0.15}

# Each pair of the preamp and latch is drawn as two fingers a side, except
# the reset pair, whose kit mismatch grows for narrow fingers.
set pair_finger [expr {$pair_w / 2.0}]
set latch_pmos_finger [expr {$latch_pmos_w / 2.0}]
set latch_nmos_finger [expr {$latch_nmos_w / 2.0}]

# Make a core device once for each size. A gate contact at the bottom marks
# a dummy or a PMOS of the SR latch.
proc core_device {type w l contact} {
    set key "$type/$w/$l/$contact"
    if {![info exists ::dev($key)]} {
        if {$contact eq "top"} {set side {botc 0}} else {set side {topc 0}}
        eval [list mkdev $key sky130_fd_pr__${type}fet_01v8 w $w l $l nf 1 guard 0] $side
    }
    return $key
}
set nI [core_device n $pair_finger $pair_l top]
set nId [core_device n $pair_finger $pair_l bottom]
set nTail [core_device n {*}$preamp_tail top]
set pP [core_device p {*}$precharge bottom]
set nL1 [core_device n $latch_nmos_finger 0.15 top]
set nL1d [core_device n $latch_nmos_finger 0.15 bottom]
set nR [core_device n $reset_w 0.15 top]
set nRd [core_device n $reset_w 0.15 bottom]
set pL [core_device p $latch_pmos_finger 0.15 top]
set pT2 [core_device p {*}$latch_tail top]
set nS [core_device n {*}$strobe_nmos top]
set pS [core_device p {*}$strobe_pmos top]

# set the x of the core's straps and vertical nets
set core_vss 63.5
set core_vdd 64.8
set x_fp 51.23
set x_fn 52.67
set x_outp 47.6
set x_outn 46.6
set x_strobe 61.4
set core_left_edge 45.3

# The core is drawn in its own coordinates, right of the risers, and moved
# down once its height is known, so that the SR latch's vdd rail continues
# the vdd rail of the positive side's PMOS row.
set shift_x -9.0
set shift_y 0.0

# draw a core rail from x1 to its strap over a tap strip from t1 to t2
proc core_rail {net y x1 t1 t2} {
    if {$net eq "vss"} {
        set x2 [expr {$::core_vss + 0.5}]
        htap p $t1 $t2 $y
        foreach dx {-0.3 0.3} {v1 [expr {$::core_vss + $dx}] $y h}
    } else {
        set x2 [expr {$::core_vdd + 0.5}]
        htap n $t1 $t2 $y
        foreach dx {-0.3 0.3} {v1 [expr {$::core_vdd + $dx}] $y h}
    }
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# set the rows from the input pair upward
set y_in -10.5
set in_half [expr {$pair_finger / 2.0}]
set in_gate [expr {$y_in + $in_half + 0.275}]
set in_rail [expr {$y_in - $in_half - 0.95}]
set in_drain [expr {$in_half - 0.8}]
set tail_gate [expr {$y_in + [lindex $preamp_tail 0] / 2.0 + 0.275}]

set y_pre -6.2
set pre_half [expr {[lindex $precharge 0] / 2.0}]
set pre_gate [expr {$y_pre - $pre_half - 0.32}]
set pre_rail [expr {$y_pre + $pre_half + 0.64}]

set y_n -3.1
set n_half [expr {$latch_nmos_finger / 2.0}]
set n_gate [expr {$y_n + $n_half + 0.275}]
set n_rail [expr {$y_n - $n_half - 1.05}]
set y_outn [expr {$y_n + 0.25}]
set y_outp [expr {$y_n - 0.25}]
set rs_bottom [expr {$y_n - $n_half - 0.25}]
set rs_gate [expr {$rs_bottom + $reset_w + 0.275}]
set y_fn [expr {$rs_gate + 0.145}]
set y_fp [expr {$rs_gate + 0.565}]

# The latch PMOS fingers and the latch tail end level at the top, so their
# gate contacts share one line.
set p_rail [expr {$rs_gate + 1.625}]
set y_p [expr {$p_rail + 1.75}]
set p_bottom [expr {$p_rail + 0.45}]
set p_top [expr {$p_bottom + max([lindex $latch_tail 0], $latch_pmos_finger)}]
set p_gate [expr {$p_top + 0.32}]
set y_tail [expr {$p_top - 0.8}]

# The SR latch rows are set by their widest devices.
set sr_nmos_max [expr {max([lindex $sr_inverter_n 0], [lindex $sr_nor_n 0], [lindex $sr_driver1_n 0], [lindex $sr_driver2_n 0])}]
set sr_pmos_max [expr {max([lindex $sr_inverter_p 0], [lindex $sr_nor_p 0], [lindex $sr_driver1_p 0], [lindex $sr_driver2_p 0])}]
set yL_vss [expr {$p_top + 1.05}]
set yL_npad [expr {$yL_vss + 0.45 + $sr_nmos_max + 0.275}]
set yL_track [list [expr {$yL_npad + 0.55}] [expr {$yL_npad + 1.05}] [expr {$yL_npad + 1.55}] [expr {$yL_npad + 2.05}]]
set yL_ppad [expr {$yL_npad + 2.6}]
set yL_vdd [expr {$yL_ppad + 0.32 + $sr_pmos_max + 0.455}]
set shift_y [expr {$rail_vdd - $yL_vdd}]

rect m2 [expr {$core_vss - 0.5}] -15.5 [expr {$core_vss + 0.5}] [expr {$yL_vdd + 0.25}]
rect m2 [expr {$core_vdd - 0.5}] [expr {$pre_rail - 0.25}] [expr {$core_vdd + 0.5}] [expr {$yL_vdd + 0.25}]

# place the integration capacitors in one column: dummy, fp, fn, dummy
set x_cap 58.0
set cap_y {-14.7 -19.4 -24.1 -28.8}
foreach y $cap_y {
    place_cap $x_cap $y
}
foreach j {0 3} {
    set y [lindex $cap_y $j]
    rect m4 [expr {$x_cap - 2.035}] [expr {$y - 1.2}] [expr {$x_cap + 2.41}] [expr {$y + 1.2}]
    rect m3 [expr {$x_cap + 2.4}] [expr {$y - 0.5}] [expr {$core_vss + 0.5}] [expr {$y + 0.5}]
    v2 $core_vss $y
}
foreach j {0 1 2} {
    set y [lindex $cap_y $j]
    set y2 [lindex $cap_y [expr {$j + 1}]]
    rect m3 [expr {$x_cap - 1.5}] [expr {$y - 1.68}] [expr {$x_cap - 0.5}] [expr {$y2 + 1.68}]
}
# Both leads run from left of both verticals to their capacitor, so that each
# lead crosses the other net's vertical once.
foreach net {fp fn} j {1 2} {
    set y [lindex $cap_y $j]
    rect m4 [expr {$x_fp - 0.2}] [expr {$y - 0.3}] [expr {$x_cap - 1.9}] [expr {$y + 0.3}]
    v3 [set x_$net] $y
}

# Place the preamp input row D A B B A D, A = XMinp (top_n to fp) and
# B = XMinn (top_p to fn), then the tail switch. The second device of each
# pair has its drain on the left, so every drain has the other side's drain
# on one side and its own gate on the other, and the drain currents of each
# pair run one each way.
set in_x {46.0 47.7 49.4 51.1 52.8 54.5}
foreach x $in_x role {d a b b a d} drain {0 1 -1 1 -1 0} {
    if {$role eq "d"} {
        place $nId $x $y_in
        rect m1 [expr {$x - 0.635}] $in_rail [expr {$x + 0.635}] [expr {$y_in - $in_half + 0.3}]
        continue
    }
    place $nI $x $y_in
    v1 [expr {$x - $drain * 0.52}] $y_in v h
    if {$role eq "a"} {
        v1 [expr {$x + $drain * 0.52}] [expr {$y_in + $in_drain}] v h
        rect m1 [expr {$x - 0.145}] [expr {$in_gate - 0.115}] [expr {$x + 0.145}] [expr {$in_gate + 0.73}]
        v1 $x [expr {$in_gate + 0.6}] v h
    } else {
        v1 [expr {$x + $drain * 0.52}] [expr {$y_in - $in_drain}] v h
    }
}
set x_tail 56.4
place $nTail $x_tail $y_in
v1 [expr {$x_tail - 0.22}] $y_in v h
rect m1 [expr {$x_tail + 0.105}] $in_rail [expr {$x_tail + 0.335}] [expr {$y_in - [lindex $preamp_tail 0] / 2.0}]
v1 $x_tail $tail_gate h h
rect m2 $x_tail [expr {$tail_gate - 0.14}] $x_strobe [expr {$tail_gate + 0.14}]
v2 $x_strobe $tail_gate h
rect m2 48.09 [expr {$y_in + $in_drain - 0.14}] 52.82 [expr {$y_in + $in_drain + 0.14}]
rect m2 47.05 [expr {$y_in - 0.14}] [expr {$x_tail - 0.09}] [expr {$y_in + 0.14}]
rect m2 48.09 [expr {$y_in - $in_drain - 0.14}] 52.82 [expr {$y_in - $in_drain + 0.14}]
v2 $x_fp [expr {$y_in + $in_drain}] h
v2 $x_fn [expr {$y_in - $in_drain}] h
rect m1 49.045 [expr {$in_gate - 0.115}] 51.455 [expr {$in_gate + 0.115}]
v1 50.25 $in_gate h h
set bar_x1 [expr {$riser_x(p) - $shift_x}]
rect m2 $bar_x1 [expr {$in_gate - 0.14}] 52.98 [expr {$in_gate + 0.14}]
rect m2 $bar_x1 [expr {$in_gate + 0.46}] 52.98 [expr {$in_gate + 0.74}]

# Shield the drain and gate bars with vss lines tied to the left dummy, so
# that the two bars of each pair have like neighbours at like distances.
set x_tie 45.48
rect m1 [expr {$x_tie - 0.115}] [expr {$y_in + $in_half - 0.2}] [expr {$x_tie + 0.115}] [expr {$in_gate + 1.07}]
foreach y [list [expr {$y_in - $in_half + 0.195}] [expr {$y_in + $in_half - 0.195}] [expr {$in_gate + 1.07}]] {
    rect m2 [expr {$x_tie - 0.13}] [expr {$y - 0.14}] 52.98 [expr {$y + 0.14}]
    v1 $x_tie $y v h
}

core_rail vss $in_rail $core_left_edge 45.5 62.6

# place the precharge row D A B D, A = XMprep (fp) and B = XMpren (fn)
set x_pre [expr {($x_fn + $x_fp) / 2.0}]
rect nwell [expr {$x_pre - 2.3}] [expr {$y_pre - $pre_half - 0.79}] [expr {$x_pre + 2.3}] [expr {$y_pre + $pre_half + 0.94}]
foreach dx {-1.5 -0.5 0.5 1.5} role {d a b d} {
    set x [expr {$x_pre + $dx}]
    place $pP $x $y_pre
    if {$role eq "d"} {
        rect m1 [expr {$x - 0.335}] [expr {$pre_gate - 0.115}] [expr {$x + 0.335}] $pre_rail
    }
}
foreach dx {-0.28 0.28} {
    rect m1 [expr {$x_pre + $dx - 0.115}] [expr {$y_pre}] [expr {$x_pre + $dx + 0.115}] $pre_rail
}
v1 $x_fp $y_pre
v2 $x_fp $y_pre
v1 $x_fn $y_pre
v2 $x_fn $y_pre
rect m1 [expr {$x_pre - 0.645}] [expr {$pre_gate - 0.115}] [expr {$x_pre + 0.645}] [expr {$pre_gate + 0.115}]
v1 $x_pre $pre_gate h h
rect m2 [expr {$x_fp - 1.0}] [expr {$pre_gate - 0.14}] $x_strobe [expr {$pre_gate + 0.14}]
v2 $x_strobe $pre_gate h
core_rail vdd $pre_rail [expr {$x_pre - 2.0}] [expr {$x_pre - 1.85}] [expr {$x_pre + 1.85}]

# Place the latch NMOS row: D A B B A D of XMndn and XMndp, then D A B D of
# XMrsp and XMrsn, then the strobe inverter's NMOS. XMndn takes the outer
# fingers, so outp carries the long gate bar of this row and outn that of the
# PMOS row. outn drains to the upper bar and outp to the lower one.
foreach x {46.0 47.05 48.1 49.15 50.2 51.25} role {d a b b a d} {
    if {$role eq "d"} {
        place $nL1d $x $y_n
        rect m1 [expr {$x - 0.335}] $n_rail [expr {$x + 0.335}] [expr {$y_n - $n_half + 0.1}]
        continue
    }
    place $nL1 $x $y_n
    rect m1 [expr {$x - 0.335}] [expr {$n_rail + 0.25}] [expr {$x - 0.105}] [expr {$y_n - $n_half}]
    if {$role eq "a"} {
        v1 [expr {$x + 0.22}] $y_outn v h
        rect m1 [expr {$x - 0.145}] [expr {$n_gate - 0.115}] [expr {$x + 0.145}] [expr {$n_gate + 0.805}]
        v1 $x [expr {$n_gate + 0.675}] v h
    } else {
        v1 [expr {$x + 0.22}] $y_outp v h
    }
}
rect m1 47.955 [expr {$n_gate - 0.115}] 49.295 [expr {$n_gate + 0.115}]
v1 48.625 $n_gate h v
rect m2 48.495 $y_outn 48.755 $n_gate
rect m2 [expr {$x_outn - 0.19}] [expr {$n_gate + 0.535}] 50.38 [expr {$n_gate + 0.815}]

# XMrsp and XMrsn are one finger each, whose bottom ends lie 0.25 um below
# those of the latch pair. Their gate bars lie above the whole row.
set rs_x 52.3
set y_rs [expr {$rs_bottom + $reset_w / 2.0}]
foreach j {0 1 2 3} role {d a b d} {
    set x [expr {$rs_x + 1.05 * $j}]
    if {$role eq "d"} {
        place $nRd $x $y_rs
        rect m1 [expr {$x - 0.335}] $n_rail [expr {$x + 0.335}] [expr {$rs_bottom + 0.1}]
        continue
    }
    place $nR $x $y_rs
    rect m1 [expr {$x - 0.335}] [expr {$n_rail + 0.25}] [expr {$x - 0.105}] $rs_bottom
    if {$role eq "a"} {set drain $y_outp; set gate $y_fp} else {set drain $y_outn; set gate $y_fn}
    set drain_x($role) [expr {$x + 0.22}]
    v1 $drain_x($role) $drain v h
    rect m1 [expr {$x - 0.145}] [expr {$rs_gate - 0.115}] [expr {$x + 0.145}] [expr {$gate + 0.13}]
    v1 $x $gate v h
}
set bar_x2 [expr {$rs_x + 2.28}]

# draw both drain bars over the same length
rect m2 [expr {$x_outn - 0.19}] [expr {$y_outn - 0.13}] [expr {$drain_x(b) + 0.18}] [expr {$y_outn + 0.13}]
rect m2 [expr {$x_outn - 0.19}] [expr {$y_outp - 0.13}] [expr {$drain_x(b) + 0.18}] [expr {$y_outp + 0.13}]

# The gate bars of XMrsp and XMrsn lie between two vss lines, fn next to the
# lower and fp next to the upper one.
rect m2 [expr {$x_fp - 0.19}] [expr {$y_fn - 0.14}] $bar_x2 [expr {$y_fn + 0.14}]
rect m2 [expr {$x_fp - 0.19}] [expr {$y_fp - 0.14}] $bar_x2 [expr {$y_fp + 0.14}]
v2 $x_fp $y_fp h
v2 $x_fn $y_fn h
set x_tie [expr {$x_fp - 0.2}]
set rs_lines [list [expr {$rs_gate - 0.365}] [expr {$rs_gate + 1.075}]]
rect m1 [expr {$x_tie - 0.115}] [expr {$y_n + $n_half}] [expr {$x_tie + 0.115}] [lindex $rs_lines 1]
foreach y $rs_lines o {v h} {
    rect m2 [expr {$x_fp - 0.89}] [expr {$y - 0.14}] $bar_x2 [expr {$y + 0.14}]
    v1 $x_tie $y $o h
}

# Shield the outer side of the fp and fn verticals through the row. Without
# these lines Magic couples fp to the outp vertical 3.3 um away, and fn to the
# substrate.
foreach x [list [expr {$x_fp - 0.7}] [expr {$x_fn + 0.7}]] {
    rect m3 [expr {$x - 0.15}] [expr {$y_n + $n_half}] [expr {$x + 0.15}] [expr {$rs_gate + 1.265}]
    v2 $x [lindex $rs_lines 1] h
}
v2 $x_outn $y_outn h
v2 $x_outp $y_outp h
v2 $x_outp [expr {$n_gate + 0.675}] h

# Place the strobe inverter's NMOS by its drain, which stays under the
# strobe_b line whatever the length, and reach its gate from the strobe line.
set x_inv 61.8
set strobe_n_half [expr {[lindex $strobe_nmos 0] / 2.0}]
set strobe_n_gate [expr {$y_n + $strobe_n_half + 0.275}]
set sn_strip [expr {[lindex $strobe_nmos 1] / 2.0 + 0.145}]
set x_sn [expr {$x_inv + 0.22 - $sn_strip}]
place $nS $x_sn $y_n
rect m1 [expr {$x_sn - $sn_strip - 0.115}] [expr {$n_rail + 0.25}] [expr {$x_sn - $sn_strip + 0.115}] [expr {$y_n - $strobe_n_half}]
rect m1 [expr {min($x_strobe - 0.15, $x_sn - 0.145)}] [expr {$strobe_n_gate - 0.115}] [expr {max($x_strobe + 0.15, $x_sn + 0.145)}] [expr {$strobe_n_gate + 0.115}]
v1 $x_strobe $strobe_n_gate h
v2 $x_strobe $strobe_n_gate h
v1 [expr {$x_inv + 0.22}] $y_n
core_rail vss $n_rail $core_left_edge 45.5 62.6

# Place the latch PMOS row: D A B B A D of XMpup and XMpun, the latch tail
# and the strobe inverter's PMOS. As in the input row, the second device of
# each pair has its drain on the left, because the sources are on the latch
# tail and not on a rail. The row's n-well starts 0.15 um inside the core,
# clear of the top-plate switch beside it.
rect nwell 45.455 [expr {$p_rail - 0.45}] 62.6 [expr {$p_top + 0.5}]

# The dummies are the same device with the gate at the top, tied there to
# both ends, because a gate contact at the bottom would land on the vdd
# rail's tap. The drain and tail bars sit 0.8 um below the top to keep the
# outp stub between the two tail sources short.
set y_pl [expr {$p_top - $latch_pmos_finger / 2.0}]
foreach x {46.0 47.05 48.1 49.15 50.2 51.25} role {d a b b a d} drain {0 1 -1 1 -1 0} {
    place $pL $x $y_pl
    if {$role eq "d"} {
        rect m1 [expr {$x - 0.335}] $p_rail [expr {$x + 0.335}] [expr {$p_top - $latch_pmos_finger + 0.1}]
        rect m1 [expr {$x - 0.335}] [expr {$p_top - 0.1}] [expr {$x + 0.335}] [expr {$p_gate + 0.115}]
        continue
    }
    v1 [expr {$x - $drain * 0.22}] $y_tail v h
    if {$role eq "a"} {
        v1 [expr {$x + $drain * 0.22}] [expr {$y_tail + 0.6}] v h
        v1 $x $p_gate h v
        rect m2 [expr {$x - 0.13}] $p_gate [expr {$x + 0.13}] [expr {$p_gate + 0.48}]
    } else {
        v1 [expr {$x + $drain * 0.22}] [expr {$y_tail - 0.6}] v h
    }
}
rect m2 [expr {$x_outn - 0.19}] [expr {$y_tail + 0.47}] 50.55 [expr {$y_tail + 0.73}]
rect m2 46.7 [expr {$y_tail - 0.13}] 52.4 [expr {$y_tail + 0.13}]
rect m2 [expr {$x_outn - 0.19}] [expr {$y_tail - 0.73}] 50.55 [expr {$y_tail - 0.47}]
rect m1 47.955 [expr {$p_gate - 0.115}] 49.295 [expr {$p_gate + 0.115}]
v1 48.625 $p_gate h v
rect m2 48.495 [expr {$y_tail + 0.6}] 48.755 $p_gate
rect m2 [expr {$x_outn - 0.19}] [expr {$p_gate + 0.34}] 50.38 [expr {$p_gate + 0.62}]
v2 $x_outp [expr {$y_tail + 0.6}] h
v2 $x_outn [expr {$y_tail - 0.6}] h
v2 $x_outn [expr {$p_gate + 0.48}] h

# place the latch tail
set x_t2 52.5
set y_t2 [expr {$p_top - [lindex $latch_tail 0] / 2.0}]
set t2_strip [expr {[lindex $latch_tail 1] / 2.0 + 0.145}]
place $pT2 $x_t2 $y_t2
v1 [expr {$x_t2 - $t2_strip}] $y_tail v h
rect m1 [expr {$x_t2 + $t2_strip - 0.115}] $p_rail [expr {$x_t2 + $t2_strip + 0.115}] [expr {$y_t2 - [lindex $latch_tail 0] / 2.0}]
v1 $x_t2 $p_gate h h
rect m2 $x_t2 [expr {$p_gate - 0.14}] [expr {$x_inv + 0.37}] [expr {$p_gate + 0.14}]

# place the strobe inverter's PMOS by its drain, bottom 0.75 um above the rail
set strobe_p_half [expr {[lindex $strobe_pmos 0] / 2.0}]
set y_sp [expr {$p_rail + 0.75 + $strobe_p_half}]
set strobe_p_gate [expr {$y_sp + $strobe_p_half + 0.32}]
set sp_strip [expr {[lindex $strobe_pmos 1] / 2.0 + 0.145}]
set x_sp [expr {$x_inv + 0.245 - $sp_strip}]
place $pS $x_sp $y_sp
rect m1 [expr {$x_sp - $sp_strip - 0.115}] $p_rail [expr {$x_sp - $sp_strip + 0.115}] [expr {$y_sp - $strobe_p_half}]
rect m1 [expr {min($x_strobe - 0.15, $x_sp - 0.145)}] [expr {$strobe_p_gate - 0.115}] [expr {max($x_strobe + 0.15, $x_sp + 0.145)}] [expr {$strobe_p_gate + 0.115}]
v1 $x_strobe $strobe_p_gate h
v2 $x_strobe $strobe_p_gate h
v1 [expr {$x_inv + 0.245}] $y_sp
rect m2 [expr {$x_inv + 0.09}] $y_n [expr {$x_inv + 0.37}] [expr {$p_gate + 0.14}]
core_rail vdd $p_rail $core_left_edge 45.64 62.2

# label the vertical nets of the core
pin fp m3 [expr {$x_fp - 0.15}] [expr {[lindex $cap_y 2] - 0.25}] [expr {$x_fp + 0.15}] [expr {$y_fp + 0.14}]
pin fn m3 [expr {$x_fn - 0.15}] [expr {[lindex $cap_y 2] - 0.25}] [expr {$x_fn + 0.15}] [expr {$y_fp + 0.14}]
pin strobe m3 [expr {$x_strobe - 0.15}] $tail_gate [expr {$x_strobe + 0.15}] $strobe_p_gate

# place the SR latch and output driver in twelve columns, PMOS above NMOS,
# joined through a channel of four metal2 tracks
rect nwell 48.3 [expr {$yL_ppad - 1.275}] 62.8 [expr {$yL_vdd + 0.45}]
core_rail vss $yL_vss 46.3 46.5 62.6
core_rail vdd $yL_vdd 48.0 48.5 62.4

# PMOS size, NMOS size, kind, gate track, output track. Tracks 2 and 3 carry
# outp and outn, with reset_b below outp and set_b above outn, so that each
# output lies next to the other side's inverted input.
set columns [list \
    [list $sr_inverter_p $sr_inverter_n single 2 4] \
    [list $sr_inverter_p $sr_inverter_n single 3 1] \
    [list $sr_nor_p $sr_nor_n first 3 0] \
    [list $sr_nor_p $sr_nor_n second 4 3] \
    [list $sr_nor_p $sr_nor_n first 2 0] \
    [list $sr_nor_p $sr_nor_n second 1 2] \
    [list $sr_nor_p $sr_nor_n first 3 0] \
    [list $sr_nor_p $sr_nor_n second 3 1] \
    [list $sr_nor_p $sr_nor_n first 2 0] \
    [list $sr_nor_p $sr_nor_n second 1 3] \
    [list $sr_driver1_p $sr_driver1_n single 3 1] \
    [list $sr_driver2_p $sr_driver2_n single 1 0] \
]
set k 0
foreach col $columns {
    lassign $col psize nsize kind gate_track out_track
    set pw [lindex $psize 0]
    set nw [lindex $nsize 0]
    set pkey [core_device p {*}$psize bottom]
    set nkey [core_device n {*}$nsize top]
    set x [expr {48.9 + 1.2 * $k}]
    set lx($k) $x
    set yp [expr {$yL_ppad + 0.32 + $pw / 2}]
    set yn [expr {$yL_npad - 0.275 - $nw / 2}]
    place $pkey $x $yp
    place $nkey $x $yn
    rect m1 [expr {$x - 0.145}] [expr {$yL_npad - 0.115}] [expr {$x + 0.145}] [expr {$yL_ppad + 0.115}]
    v1 $x [lindex $yL_track [expr {$gate_track - 1}]] v h
    rect m1 [expr {$x - 0.335}] [expr {$yL_vss + 0.25}] [expr {$x - 0.105}] [expr {$yn - $nw / 2 + 0.01}]
    if {$kind ne "second"} {
        rect m1 [expr {$x - 0.35}] [expr {$yp + $pw / 2 - 0.01}] [expr {$x - 0.12}] [expr {$yL_vdd - 0.25}]
    }
    if {$kind eq "first"} {
        rect m1 [expr {$x + 0.12}] [expr {$yp - 0.115}] [expr {$x + 1.08}] [expr {$yp + 0.115}]
        v1 [expr {$x + 0.22}] $yn v h
        rect m2 [expr {$x + 0.22}] [expr {$yn - 0.13}] [expr {$x + 1.42}] [expr {$yn + 0.13}]
    } else {
        v1 [expr {$x + 0.235}] $yp
        v2 [expr {$x + 0.235}] $yp
        v1 [expr {$x + 0.22}] $yn v h
        v2 [expr {$x + 0.22}] $yn h
        rect m3 [expr {$x + 0.03}] $yn [expr {$x + 0.425}] $yp
        if {$out_track > 0} {v2 [expr {$x + 0.23}] [lindex $yL_track [expr {$out_track - 1}]] h}
    }
    incr k
}
set out_x [expr {$lx(11) + 0.23}]

# draw the channel tracks, one segment for each net
proc track {t x1 x2} {
    set y [lindex $::yL_track [expr {$t - 1}]]
    rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
}
track 1 [expr {$lx(1) + 0.04}] [expr {$lx(5) + 0.18}]
track 1 [expr {$lx(7) + 0.04}] [expr {$lx(9) + 0.18}]
track 1 [expr {$lx(10) + 0.04}] [expr {$lx(11) + 0.18}]
track 2 [expr {$x_outp - 0.19}] [expr {$lx(4) + 0.18}]
track 2 [expr {$lx(5) + 0.04}] [expr {$lx(8) + 0.18}]
track 3 [expr {$x_outn - 0.19}] [expr {$lx(2) + 0.18}]
track 3 [expr {$lx(3) + 0.04}] [expr {$lx(6) + 0.18}]
track 3 [expr {$lx(7) - 0.18}] [expr {$lx(10) + 0.18}]
track 4 [expr {$lx(0) - 1.16}] [expr {$lx(3) + 0.18}]
v2 $x_outn [lindex $yL_track 2] h
v2 $x_outp [lindex $yL_track 1] h

pin outp m3 [expr {$x_outp - 0.15}] $y_outp [expr {$x_outp + 0.15}] [lindex $yL_track 1]
pin outn m3 [expr {$x_outn - 0.15}] $y_outn [expr {$x_outn + 0.15}] [lindex $yL_track 2]
pin d m3 [expr {$out_x - 0.2}] [expr {$yL_npad - 1.3}] [expr {$out_x + 0.195}] [expr {$yL_ppad + 1.0}]

# link the core to the array: supplies along the top edge, and the
# top-plate risers down to the input pair's gate bars
set gate_a_y [expr {$in_gate + 0.6 + $shift_y}]
set gate_b_y [expr {$in_gate + $shift_y}]
set in_rail_global [expr {$in_rail + $shift_y}]
set core_left [expr {$core_left_edge + $shift_x}]
set core_vss [expr {$core_vss + $shift_x}]
set sr_rail_left [expr {48.0 + $shift_x}]
set shift_x 0.0
set shift_y 0.0

# The PMOS row's vdd rail runs on into the SR latch's, and a vss line on
# metal3 lies over it from strap to strap.
rect m1 $well_right [expr {$rail_vdd - 0.25}] [expr {$sr_rail_left + 0.5}] [expr {$rail_vdd + 0.25}]
rect m3 [expr {$vss_strap - 0.5}] [expr {$rail_vdd - 0.25}] [expr {$core_vss + 0.5}] [expr {$rail_vdd + 0.25}]
foreach x [list $vss_strap $core_vss] {v2 $x $rail_vdd}

# Both risers span the same height, from their switch down past the lowest
# line of either plate, so both plates see the same metal.
set riser_low [expr {-4.5 * $PY - 0.25}]
foreach side {p n} y [list $gate_b_y $gate_a_y] {
    rect m3 [expr {$riser_x($side) - 0.25}] $riser_low [expr {$riser_x($side) + 0.25}] [expr {$riser_top + 0.19}]
    v2 $riser_x($side) $y h
    pin top_$side m3 [expr {$riser_x($side) - 0.25}] -1.0 [expr {$riser_x($side) + 0.25}] 1.0
}

# Shield the risers on both sides with vss lines, which set their neighbours
# alike, tied below the risers' ends to the input row's vss rail.
set shield_low [expr {$riser_low - 0.6}]
set x1 [expr {$riser_x(p) - 0.7}]
set x2 [expr {$riser_x(n) + 0.7}]
rect m1 [expr {$x1 - 0.2}] [expr {$shield_low - 0.25}] [expr {$core_left + 0.3}] [expr {$shield_low + 0.25}]
rect m1 $core_left [expr {$shield_low - 0.25}] [expr {$core_left + 0.3}] $in_rail_global

# The outer vias sit 0.04 um inward, so that their pads keep 0.4 um from the
# wide bottom plates of the dummy column.
foreach x [list $x1 [expr {($riser_x(p) + $riser_x(n)) / 2.0}] $x2] dx {0.04 0 -0.04} {
    rect m3 [expr {$x - 0.15}] [expr {$shield_low - 0.2}] [expr {$x + 0.15}] [expr {$riser_top + 0.19}]
    v1 [expr {$x + $dx}] $shield_low h
    v2 [expr {$x + $dx}] $shield_low
}

# The outer lines go on past the switches to the vss rail above them, so
# that the outn vertical of the latch keeps a vss line beside it.
foreach x [list $x1 $x2] {
    rect m3 [expr {$x - 0.15}] $riser_top [expr {$x + 0.15}] [expr {$rail_vss + 0.19}]
    v1 $x $rail_vss h
    v2 $x $rail_vss
}

# ---------------------------------------------------------------------------
# write the GDS

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "layout: wrote $gds_out"
quit -noprompt
