# flash_comparator layout

set top_cell flash_comparator
set gds_out build/layout/$top_cell.gds

# snap to the 5 nm grid, halves upward so that a shifted drawing rounds alike
proc s5 {v} {
    return [format %.3f [expr {floor($v * 200.0 + 0.5) / 200.0}]]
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

# make the switch devices
puts "layout: devices"
mkdev nA sky130_fd_pr__nfet_01v8 w 1.5 l 0.15 nf 1 guard 0 botc 0
mkdev nC sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
mkdev nV sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0
mkdev pB sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 1 guard 0 botc 0
mkdev pD sky130_fd_pr__pfet_01v8 w 2.5 l 0.2 nf 1 guard 0 botc 0
mkdev pW sky130_fd_pr__pfet_01v8 w 1 l 0.2 nf 1 guard 0 botc 0
mkdev pV sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1 guard 0 botc 0
mkdev nT sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 6 guard 0
mkdev pT sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 6 guard 0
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
# in the channel to the switch columns to the left and to the right. The
# switch columns are shifted 1.15 um left, because the paired devices of rows
# A and D reach 1.2 um right of their track and the last column must stay clear
# of the well edge.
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

# The top-plate risers pass between the two switch columns, each switch the
# same distance from its own riser.
set xTp 31.5
set xTn [expr {$riser_x(n) + $riser_x(p) - $xTp}]
set xw [expr {$xTn + 2.7}]
set xe [expr {$xTn + 3.8}]

# ---------------------------------------------------------------------------
# draw the switch rows of each side in its local y, the positive side upward

# set the rows by the y of their gate centres
set yB 6.2
set yC 10.65
set dnw_bottom 13.8
set yA 16.85
set yD 20.2
set rail_D [expr {$yD + 2.37}]
set dnw_top 22.55
set side_top 23.7

# place the clock spine on metal2 and the supply straps left of the array
set spine(p1b) -4.0
set spine(p2) -3.0
set spine(p1) -2.0
set spine(p2b) -1.0
set vss_strap -8.5
set vdd_strap -10.5
set well_x 2.55
set vin_x 28.5

proc side_rows {side} {
    global yA yB yC yD rail_D dnw_bottom dnw_top side_top spine switch_x switch_last
    global vss_strap vdd_strap well_x vin_x jog_level xe
    if {$side eq "p"} {set dnw_right [expr {$xe + 0.5}]} else {set dnw_right 28.5}
    set right [expr {$switch_last + 1.15}]

    for {set k 0} {$k < 8} {incr k} {
        set x $switch_x($side,$k)

        # Place row B, input PMOS in the switched n-well. The 3 um finger sits
        # 0.5 um above the row centre, so that its gate contact stays on the bus
        # shared with the well switch.
        place pB [expr {$x - 0.22}] [expr {$yB + 0.5}]
        R m1 [expr {$x - 0.555}] [expr {$yB - 2.47}] [expr {$x - 0.325}] [expr {$yB - 1.0}]
        v1 $x [Y $yB]

        # place row C, reference NMOS in the substrate
        place nC [expr {$x - 0.22}] $yC
        v1 $x [Y $yC]
        v1 [expr {$x - 0.44}] [Y $yC]

        # Rows A and D hold two single-finger devices per switch under one gate
        # bus. The generator alternates the gate contacts of a multi-finger
        # device at these lengths, which would need a second bus in each row.

        # place row A, input NMOS in the isolated p-well, input outside
        foreach dx {-0.22 0.78} {place nA [expr {$x + $dx}] [expr {$yA + 0.25}]}
        foreach dx {-0.44 1.0} {
            R m1 [expr {$x + $dx - 0.115}] 15.4 [expr {$x + $dx + 0.115}] [expr {$yA - 0.4}]
        }
        v1 $x [Y $yA]
        v1 [expr {$x + 0.56}] [Y $yA]
        R m2 [expr {$x - 0.14}] [expr {$yA - 0.14}] [expr {$x + 0.69}] [expr {$yA + 0.14}]

        # place row D, reference PMOS at vdd, reference outside and strapped
        # above the end of the bottom-plate track
        foreach dx {-0.245 0.805} {place pD [expr {$x + $dx}] [expr {$yD + 0.25}]}
        v1 $x [Y $yD]
        v1 [expr {$x + 0.56}] [Y $yD]
        R m2 [expr {$x - 0.14}] [expr {$yD - 0.14}] [expr {$x + 0.69}] [expr {$yD + 0.14}]
        v1 [expr {$x - 0.49}] [Y $yD]
        v1 [expr {$x + 1.05}] [Y [expr {$yD + 0.7}]]
        R m2 [expr {$x - 0.62}] [expr {$yD + 0.56}] [expr {$x + 1.18}] [expr {$yD + 0.84}]

        # Run the bottom plate and reference tracks. A bottom-plate track starts
        # at its own jog, because the right switch column of an array column lies
        # over the end of the array track that jogs left.
        R m2 [expr {$x - 0.14}] $jog_level($side,$k) [expr {$x + 0.14}] [expr {$yD + 0.18}]
        R m2 [expr {$x - 0.62}] [expr {$yC - 0.18}] [expr {$x - 0.31}] $side_top
        pin ref_${side}$k m2 [expr {$x - 0.62}] [Y [expr {$side_top - 0.5}]] [expr {$x - 0.31}] [Y $side_top]
    }

    # end each gate bus on its spine line
    R m1 [expr {$spine(p1b) - 0.2}] [expr {$yB + 2.205}] $right [expr {$yB + 2.435}]
    v1 $spine(p1b) [Y [expr {$yB + 2.32}]] h
    R m1 [expr {$spine(p2) - 0.2}] [expr {$yC + 0.66}] $right [expr {$yC + 0.89}]
    v1 $spine(p2) [Y [expr {$yC + 0.775}]] h
    R m1 [expr {$spine(p1) - 0.2}] [expr {$yA + 1.16}] $right [expr {$yA + 1.39}]
    v1 $spine(p1) [Y [expr {$yA + 1.275}]] h
    R m1 [expr {$spine(p2b) - 0.2}] [expr {$yD + 1.705}] $right [expr {$yD + 1.935}]
    v1 $spine(p2b) [Y [expr {$yD + 1.82}]] h

    # join the input buses
    R m1 [expr {$well_x - 0.75}] [expr {$yB - 2.47}] [expr {$vin_x + 0.2}] [expr {$yB - 2.17}]
    R m1 [expr {$well_x - 0.75}] 15.4 [expr {$vin_x + 0.2}] 15.7
    v1 $vin_x [Y [expr {$yB - 2.32}]] h
    v1 $vin_x [Y 15.55] h
    if {$side eq "p"} {set vin vinp} else {set vin vinn}
    pin $vin m2 [expr {$vin_x - 0.14}] [Y [expr {$yB - 2.32}]] [expr {$vin_x + 0.14}] [Y 15.55]

    # draw the switched n-well with its tap and connect switch
    R nwell [expr {$well_x - 0.85}] [expr {$yB - 2.6}] [expr {$switch_last + 0.45}] [expr {$yB + 3.1}]
    htap n [expr {$well_x - 0.6}] [expr {$switch_last + 0.2}] [Y [expr {$yB + 2.75}]]
    place pW [expr {$well_x - 0.245}] [expr {$yB + 1.5}]
    R m1 [expr {$well_x - 0.605}] [expr {$yB - 2.47}] [expr {$well_x - 0.375}] [expr {$yB + 1.0}]
    v1 $well_x [Y [expr {$yB + 1.5}]]
    v1 $well_x [Y [expr {$yB + 2.75}]] h
    R m2 [expr {$well_x - 0.14}] [expr {$yB + 1.5}] [expr {$well_x + 0.14}] [expr {$yB + 2.75}]

    # draw the vss rail of row C over its substrate tap
    R m1 [expr {$vss_strap - 0.5}] [expr {$yC - 1.2}] [expr {$dnw_right + 0.5}] [expr {$yC - 0.7}]
    htap p [expr {$vss_strap + 1.0}] [expr {$dnw_right + 0.2}] [Y [expr {$yC - 0.95}]]

    # draw the deep n-well, its vdd ring, the isolated p-well and row D's n-well
    R dnwell 0.0 $dnw_bottom $dnw_right $dnw_top
    R nwell -0.4 [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.03}]
    R nwell -0.4 [expr {$dnw_bottom - 0.4}] 1.03 [expr {$dnw_top + 0.4}]
    R nwell [expr {$dnw_right - 1.03}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
    R nwell -0.4 18.25 [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
    htap n 0.2 [expr {$dnw_right - 0.2}] [Y [expr {$dnw_bottom + 0.3}]]
    R m1 [expr {$vdd_strap - 0.5}] [expr {$dnw_bottom + 0.185}] 0.3 [expr {$dnw_bottom + 0.415}]
    if {$side eq "p"} {
        R pwell 1.03 [expr {$dnw_bottom + 1.03}] 27.6 18.25
        R nwell 27.6 [expr {$dnw_bottom + 1.0}] 29.5 18.3
        R pwell 29.5 [expr {$dnw_bottom + 1.03}] [expr {$dnw_right - 1.03}] 18.25
    } else {
        R pwell 1.03 [expr {$dnw_bottom + 1.03}] [expr {$dnw_right - 1.03}] 18.25
    }

    # tap the isolated p-well and place its connect switch
    htap p 1.3 [expr {$switch_last + 0.25}] [Y 15.1]
    place nC [expr {$well_x - 0.22}] [expr {$yA + 0.5}]
    R m1 [expr {$well_x - 0.555}] 15.4 [expr {$well_x - 0.325}] $yA
    v1 $well_x [Y [expr {$yA + 0.5}]]
    v1 $well_x [Y 15.1] h
    R m2 [expr {$well_x - 0.14}] 15.1 [expr {$well_x + 0.14}] [expr {$yA + 0.5}]

    # draw the vdd rail of row D over its tap
    R m1 [expr {$vdd_strap - 0.5}] [expr {$rail_D - 0.25}] [expr {$dnw_right + 0.5}] [expr {$rail_D + 0.25}]
    htap n 0.2 [expr {$dnw_right - 0.2}] [Y $rail_D]

    # place the rail switches of both wells left of the spine
    set xv -6.2
    place nV $xv [expr {$yC + 0.5}]
    R m1 [expr {$xv - 0.335}] [expr {$yC - 0.9}] [expr {$xv - 0.105}] [expr {$yC - 0.5}]
    R m1 [expr {$xv - 0.145}] [expr {$yC + 1.66}] [expr {$spine(p1b) + 0.2}] [expr {$yC + 1.89}]
    v1 $spine(p1b) [Y [expr {$yC + 1.775}]] h
    v1 [expr {$xv + 0.22}] [Y [expr {$yC + 0.5}]]
    v2 [expr {$xv + 0.22}] [Y [expr {$yC + 0.5}]]
    R m3 [expr {$xv + 0.03}] [expr {$yC + 0.5}] [expr {$xv + 0.41}] 15.29
    R m3 [expr {$xv + 0.03}] 14.91 1.69 15.29
    v2 1.5 [Y 15.1]
    v1 1.5 [Y 15.1] h

    place pV $xv $yD
    R nwell [expr {$xv - 0.8}] [expr {$yD - 1.4}] [expr {$xv + 0.8}] [expr {$yD + 2.85}]
    htap n [expr {$xv - 0.5}] [expr {$xv + 0.5}] [Y $rail_D]
    R m1 [expr {$xv - 0.145}] [expr {$yD + 1.205}] [expr {$spine(p1) + 0.2}] [expr {$yD + 1.435}]
    v1 $spine(p1) [Y [expr {$yD + 1.32}]] h
    v1 [expr {$xv - 0.245}] [Y $yD]
    R m2 [expr {$xv - 0.385}] $yD [expr {$xv - 0.105}] $rail_D
    v1 [expr {$xv - 0.245}] [Y $rail_D] h
    v1 [expr {$xv + 0.245}] [Y $yD]
    v2 [expr {$xv + 0.245}] [Y $yD]
    R m3 -7.69 [expr {$yD - 0.19}] [expr {$xv + 0.435}] [expr {$yD + 0.19}]
    R m3 -7.69 [expr {$yB + 2.56}] -7.31 [expr {$yD + 0.19}]
    R m3 -7.69 [expr {$yB + 2.56}] 2.19 [expr {$yB + 2.94}]
    v2 2.0 [Y [expr {$yB + 2.75}]]
    v1 2.0 [Y [expr {$yB + 2.75}]] h

    # tie the rails to the straps
    foreach y [list [expr {$yC - 0.95}]] {
        foreach dx {-0.3 0.3} {v1 [expr {$vss_strap + $dx}] [Y $y] h}
    }
    foreach y [list $rail_D [expr {$dnw_bottom + 0.3}]] {
        foreach dx {-0.3 0.3} {v1 [expr {$vdd_strap + $dx}] [Y $y] h}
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

# label the spine and the straps
set spine_low [expr {2 * $array_mid - $side_top}]
foreach net {p1b p2 p1 p2b} {
    pin $net m2 [expr {$spine($net) - 0.2}] $spine_low [expr {$spine($net) + 0.2}] $side_top
}
pin vss m2 [expr {$vss_strap - 0.5}] $spine_low [expr {$vss_strap + 0.5}] $side_top
pin vdd m2 [expr {$vdd_strap - 0.5}] $spine_low [expr {$vdd_strap + 0.5}] $side_top

# tie the dummy ring to vss from the left dummy column
foreach j {1 4} {
    set y [unit_y $j]
    rect m3 [expr {$vss_strap - 0.4}] [expr {$y - 0.5}] -2.3 [expr {$y + 0.5}]
    v2 $vss_strap $y
}

# ---------------------------------------------------------------------------
# place the top-plate switches right of the positive rows
puts "layout: top-plate switches"

set side_y0 0.0
set side_sign 1.0
# place row A, NMOS in pwell_top with p1e on both gate buses
place nT $xTp $yA
place nT $xTn $yA
place nC [expr {$xw - 0.22}] [expr {$yA + 0.5}]
rect m1 29.8 [expr {$yA + 1.16}] [expr {$xe + 0.14}] [expr {$yA + 1.39}]
rect m1 29.8 [expr {$yA - 1.39}] [expr {$xe + 0.14}] [expr {$yA - 1.16}]
htap p 29.7 [expr {$xw + 0.3}] 15.1
foreach xc [list $xTp $xTn] {
    foreach k {0 1 2 3 4 5 6} {
        set x [expr {$xc + ($k - 3) * 0.48}]
        if {$k % 2} {v1 $x [expr {$yA + 0.45}]} else {v1 $x [expr {$yA - 0.45}]}
    }
    rect m2 [expr {$xc - 1.09}] [expr {$yA + 0.27}] [expr {$xc + 1.09}] [expr {$yA + 0.63}]
}
rect m2 29.46 [expr {$yA - 0.63}] [expr {$xw - 0.3}] [expr {$yA - 0.27}]
rect m1 [expr {$xw - 0.555}] [expr {$yA - 0.63}] [expr {$xw - 0.325}] [expr {$yA}]
v1 [expr {$xw - 0.44}] [expr {$yA - 0.45}]
v1 $xw [expr {$yA + 0.5}]
v1 $xw 15.1 h
rect m2 [expr {$xw - 0.14}] 15.1 [expr {$xw + 0.14}] [expr {$yA + 0.5}]

# place row B, PMOS in nwell_top with p1eb on both gate buses
rect nwell 29.5 [expr {$yB - 2.6}] $xe [expr {$yB + 3.1}]
place pT $xTp $yB
place pT $xTn $yB
place pW [expr {$xw - 0.245}] [expr {$yB + 1.0}]
rect m1 29.8 [expr {$yB + 1.705}] [expr {$xe + 0.64}] [expr {$yB + 1.935}]
rect m1 29.8 [expr {$yB - 1.935}] [expr {$xe + 0.64}] [expr {$yB - 1.705}]
htap n 29.8 [expr {$xw + 0.85}] [expr {$yB + 2.75}]
foreach xc [list $xTp $xTn] {
    foreach k {0 1 2 3 4 5 6} {
        set x [expr {$xc + ($k - 3) * 0.48}]
        if {$k % 2} {v1 $x [expr {$yB + 0.8}]} else {v1 $x [expr {$yB - 0.8}]}
    }
    rect m2 [expr {$xc - 1.09}] [expr {$yB + 0.62}] [expr {$xc + 1.09}] [expr {$yB + 0.98}]
}
rect m2 29.46 [expr {$yB - 0.98}] [expr {$xw - 0.3}] [expr {$yB - 0.62}]
rect m1 [expr {$xw - 0.605}] [expr {$yB - 0.98}] [expr {$xw - 0.375}] [expr {$yB + 0.5}]
v1 [expr {$xw - 0.49}] [expr {$yB - 0.8}]
v1 $xw [expr {$yB + 1.0}]
v1 $xw [expr {$yB + 2.75}] h
rect m2 [expr {$xw - 0.14}] [expr {$yB + 1.0}] [expr {$xw + 0.14}] [expr {$yB + 2.75}]

# join the vcm bars of both rows
pin vcm m2 29.46 [expr {$yB - 0.98}] 29.74 [expr {$yA - 0.27}]

# run the risers from the switches' top plates, jogged on metal3
foreach y [list [expr {$yA + 0.45}] [expr {$yB + 0.8}]] {
    v2 $xTp $y
    v2 $xTn $y
    rect m3 $xTp [expr {$y - 0.25}] $riser_x(p) [expr {$y + 0.25}]
    rect m3 $riser_x(n) [expr {$y - 0.25}] $xTn [expr {$y + 0.25}]
}

# place row C, the rail switch of pwell_top in the substrate
set xc [expr {$xw - 0.82}]
place nV $xc [expr {$yC + 0.5}]
rect m1 [expr {$xc - 0.335}] [expr {$yC - 0.9}] [expr {$xc - 0.105}] [expr {$yC - 0.5}]
v1 [expr {$xc + 0.22}] [expr {$yC + 0.5}]
rect m2 [expr {$xc + 0.08}] [expr {$yC + 0.5}] [expr {$xc + 0.36}] 15.1
v1 [expr {$xc + 0.22}] 15.1 h
rect m1 [expr {$xc - 0.145}] [expr {$yC + 1.66}] [expr {$xe + 0.64}] [expr {$yC + 1.89}]

# place row D, the rail switch of nwell_top at vdd
set xd [expr {$xw + 0.355}]
place pV $xd [expr {$yD + 0.5}]
rect m1 [expr {$xd - 0.145}] [expr {$yD + 1.705}] [expr {$xe + 0.14}] [expr {$yD + 1.935}]
v1 [expr {$xd - 0.245}] [expr {$yD + 0.5}]
rect m2 [expr {$xd - 0.385}] [expr {$yD + 0.5}] [expr {$xd - 0.105}] $rail_D
v1 [expr {$xd - 0.245}] $rail_D h
v1 [expr {$xw + 0.6}] [expr {$yD + 0.5}]
rect m2 [expr {$xw + 0.46}] [expr {$yB + 2.75}] [expr {$xw + 0.74}] [expr {$yD + 0.5}]
v1 [expr {$xw + 0.6}] [expr {$yB + 2.75}] h

# run the p1e and p1eb lines
pin p1e m2 [expr {$xe - 0.14}] [expr {$yA - 1.39}] [expr {$xe + 0.14}] [expr {$yD + 1.935}]
v1 $xe [expr {$yA + 1.275}] h
v1 $xe [expr {$yA - 1.275}] h
v1 $xe [expr {$yD + 1.82}] h
pin p1eb m2 [expr {$xe + 0.36}] [expr {$yB - 1.935}] [expr {$xe + 0.64}] [expr {$yC + 1.89}]
v1 [expr {$xe + 0.5}] [expr {$yB + 1.82}] h
v1 [expr {$xe + 0.5}] [expr {$yB - 1.82}] h
v1 [expr {$xe + 0.5}] [expr {$yC + 1.775}] h

# ---------------------------------------------------------------------------
# draw the comparator core right of the array
puts "layout: comparator core"

# make the core devices; a key ending in d is a dummy, gate contact at its source end
mkdev nI sky130_fd_pr__nfet_01v8 w 4 l 0.75 nf 1 guard 0 botc 0
mkdev nId sky130_fd_pr__nfet_01v8 w 4 l 0.75 nf 1 guard 0 topc 0
mkdev nTail sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 1 guard 0 botc 0
mkdev pP sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0
mkdev nL1 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0
mkdev nL1d sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0
mkdev nR sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 1 guard 0 botc 0
mkdev nRd sky130_fd_pr__nfet_01v8 w 6 l 0.15 nf 1 guard 0 topc 0
mkdev pL sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 1 guard 0 botc 0
mkdev pT2 sky130_fd_pr__pfet_01v8 w 4 l 0.18 nf 1 guard 0 botc 0
mkdev pS sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1 guard 0 botc 0
mkdev gp084 sky130_fd_pr__pfet_01v8 w 0.84 l 0.18 nf 1 guard 0 topc 0
mkdev gp126 sky130_fd_pr__pfet_01v8 w 1.26 l 0.18 nf 1 guard 0 topc 0
mkdev gp100 sky130_fd_pr__pfet_01v8 w 1 l 0.18 nf 1 guard 0 topc 0
mkdev gp400 sky130_fd_pr__pfet_01v8 w 4 l 0.18 nf 1 guard 0 topc 0
mkdev gn042 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0
mkdev gn050 sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 botc 0
mkdev gn200 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0

# set the x of the core's straps and vertical nets
set core_vss 63.5
set core_vdd 64.8
set x_fp 51.23
set x_fn 52.67
set x_outp 47.6
set x_outn 46.6
set x_strobe 61.4

# The core sits right of the array, below the top-plate switches.
set shift_x -9.0
set shift_y -18.0
rect m2 [expr {$core_vss - 0.5}] -15.5 [expr {$core_vss + 0.5}] [expr {24.9 - $shift_y}]
rect m2 [expr {$core_vdd - 0.5}] [expr {-48.6 - $shift_y}] [expr {$core_vdd + 0.5}] 20.0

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
set y_in -10.5
set in_x {46.0 47.7 49.4 51.1 52.8 54.5}
foreach x $in_x role {d a b b a d} drain {0 1 -1 1 -1 0} {
    if {$role eq "d"} {
        place nId $x $y_in
        rect m1 [expr {$x - 0.635}] [expr {$y_in - 2.95}] [expr {$x + 0.635}] [expr {$y_in - 1.7}]
        continue
    }
    place nI $x $y_in
    v1 [expr {$x - $drain * 0.52}] $y_in v h
    if {$role eq "a"} {
        v1 [expr {$x + $drain * 0.52}] [expr {$y_in + 1.2}] v h
        rect m1 [expr {$x - 0.145}] [expr {$y_in + 2.16}] [expr {$x + 0.145}] [expr {$y_in + 3.005}]
        v1 $x [expr {$y_in + 2.875}] v h
    } else {
        v1 [expr {$x + $drain * 0.52}] [expr {$y_in - 1.2}] v h
    }
}
set x_tail 56.4
place nTail $x_tail $y_in
v1 [expr {$x_tail - 0.22}] $y_in v h
rect m1 [expr {$x_tail + 0.105}] [expr {$y_in - 2.95}] [expr {$x_tail + 0.335}] [expr {$y_in - 1.5}]
v1 $x_tail [expr {$y_in + 1.775}] h h
rect m2 $x_tail [expr {$y_in + 1.635}] $x_strobe [expr {$y_in + 1.915}]
v2 $x_strobe [expr {$y_in + 1.775}] h
rect m2 48.09 [expr {$y_in + 1.06}] 52.82 [expr {$y_in + 1.34}]
rect m2 47.05 [expr {$y_in - 0.14}] [expr {$x_tail - 0.09}] [expr {$y_in + 0.14}]
rect m2 48.09 [expr {$y_in - 1.34}] 52.82 [expr {$y_in - 1.06}]
v2 $x_fp [expr {$y_in + 1.2}] h
v2 $x_fn [expr {$y_in - 1.2}] h
rect m1 49.045 [expr {$y_in + 2.16}] 51.455 [expr {$y_in + 2.39}]
v1 50.25 [expr {$y_in + 2.275}] h h
set bar_x1 [expr {$riser_x(p) - $shift_x}]
rect m2 $bar_x1 [expr {$y_in + 2.135}] 52.98 [expr {$y_in + 2.415}]
rect m2 $bar_x1 [expr {$y_in + 2.735}] 52.98 [expr {$y_in + 3.015}]

# Shield the drain and gate bars with vss lines tied to the left dummy, so
# that the two bars of each pair have like neighbours at like distances.
set x_tie 45.48
rect m1 [expr {$x_tie - 0.115}] [expr {$y_in + 1.8}] [expr {$x_tie + 0.115}] [expr {$y_in + 3.345}]
foreach dy {-1.805 1.805 3.345} {
    rect m2 [expr {$x_tie - 0.13}] [expr {$y_in + $dy - 0.14}] 52.98 [expr {$y_in + $dy + 0.14}]
    v1 $x_tie [expr {$y_in + $dy}] v h
}

core_rail vss [expr {$y_in - 2.95}] 45.3 45.5 62.6

# place the precharge row D A B D, A = XMprep (fp) and B = XMpren (fn)
set y_pre -6.2
set x_pre [expr {($x_fn + $x_fp) / 2.0}]
rect nwell [expr {$x_pre - 2.3}] [expr {$y_pre - 1.0}] [expr {$x_pre + 2.3}] [expr {$y_pre + 1.15}]
foreach dx {-1.5 -0.5 0.5 1.5} role {d a b d} {
    set x [expr {$x_pre + $dx}]
    place pP $x $y_pre
    if {$role eq "d"} {
        rect m1 [expr {$x - 0.335}] [expr {$y_pre - 0.645}] [expr {$x + 0.335}] [expr {$y_pre + 0.85}]
    }
}
foreach dx {-0.28 0.28} {
    rect m1 [expr {$x_pre + $dx - 0.115}] [expr {$y_pre}] [expr {$x_pre + $dx + 0.115}] [expr {$y_pre + 0.85}]
}
v1 $x_fp $y_pre
v2 $x_fp $y_pre
v1 $x_fn $y_pre
v2 $x_fn $y_pre
rect m1 [expr {$x_pre - 0.645}] [expr {$y_pre - 0.645}] [expr {$x_pre + 0.645}] [expr {$y_pre - 0.415}]
v1 $x_pre [expr {$y_pre - 0.53}] h h
rect m2 [expr {$x_fp - 1.0}] [expr {$y_pre - 0.67}] $x_strobe [expr {$y_pre - 0.39}]
v2 $x_strobe [expr {$y_pre - 0.53}] h
core_rail vdd [expr {$y_pre + 0.85}] [expr {$x_pre - 2.0}] [expr {$x_pre - 1.85}] [expr {$x_pre + 1.85}]

# Place the latch NMOS row: D A B B A D of XMndn and XMndp, then D A B D of
# XMrsp and XMrsn, then the strobe inverter's NMOS. XMndn takes the outer
# fingers, so outp carries the long gate bar of this row and outn that of the
# PMOS row. outn drains to the upper bar and outp to the lower one.
set y_n -3.1
set y_outn [expr {$y_n + 0.25}]
set y_outp [expr {$y_n - 0.25}]
foreach x {46.0 47.05 48.1 49.15 50.2 51.25} role {d a b b a d} {
    if {$role eq "d"} {
        place nL1d $x $y_n
        rect m1 [expr {$x - 0.335}] [expr {$y_n - 1.55}] [expr {$x + 0.335}] [expr {$y_n - 0.4}]
        continue
    }
    place nL1 $x $y_n
    rect m1 [expr {$x - 0.335}] [expr {$y_n - 1.3}] [expr {$x - 0.105}] [expr {$y_n - 0.5}]
    if {$role eq "a"} {
        v1 [expr {$x + 0.22}] $y_outn v h
        rect m1 [expr {$x - 0.145}] [expr {$y_n + 0.66}] [expr {$x + 0.145}] [expr {$y_n + 1.58}]
        v1 $x [expr {$y_n + 1.45}] v h
    } else {
        v1 [expr {$x + 0.22}] $y_outp v h
    }
}
rect m1 47.955 [expr {$y_n + 0.66}] 49.295 [expr {$y_n + 0.89}]
v1 48.625 [expr {$y_n + 0.775}] h v
rect m2 48.495 $y_outn 48.755 [expr {$y_n + 0.775}]
rect m2 [expr {$x_outn - 0.19}] [expr {$y_n + 1.31}] 50.38 [expr {$y_n + 1.59}]

# XMrsp and XMrsn are one 6 um finger each, because the kit's NMOS mismatch
# grows for narrow fingers. Their gates and bars lie 4.5 um above those of the
# 1 um pair.
set rs_x 52.3
set y_rs [expr {$y_n + 2.25}]
set y_fn [expr {$y_n + 5.67}]
set y_fp [expr {$y_n + 6.09}]
foreach j {0 1 2 3} role {d a b d} {
    set x [expr {$rs_x + 1.05 * $j}]
    if {$role eq "d"} {
        place nRd $x $y_rs
        rect m1 [expr {$x - 0.335}] [expr {$y_n - 1.55}] [expr {$x + 0.335}] [expr {$y_n - 0.65}]
        continue
    }
    place nR $x $y_rs
    rect m1 [expr {$x - 0.335}] [expr {$y_n - 1.3}] [expr {$x - 0.105}] [expr {$y_n - 0.75}]
    if {$role eq "a"} {set drain $y_outp; set gate $y_fp} else {set drain $y_outn; set gate $y_fn}
    set drain_x($role) [expr {$x + 0.22}]
    v1 $drain_x($role) $drain v h
    rect m1 [expr {$x - 0.145}] [expr {$y_n + 5.41}] [expr {$x + 0.145}] [expr {$gate + 0.13}]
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
rect m1 [expr {$x_tie - 0.115}] [expr {$y_n + 0.5}] [expr {$x_tie + 0.115}] [expr {$y_n + 6.6}]
foreach dy {5.16 6.6} o {v h} {
    rect m2 [expr {$x_fp - 0.89}] [expr {$y_n + $dy - 0.14}] $bar_x2 [expr {$y_n + $dy + 0.14}]
    v1 $x_tie [expr {$y_n + $dy}] $o h
}

# Shield the outer side of the fp and fn verticals through the row. Without
# these lines Magic couples fp to the outp vertical 3.3 um away, and fn to the
# substrate.
foreach x [list [expr {$x_fp - 0.7}] [expr {$x_fn + 0.7}]] {
    rect m3 [expr {$x - 0.15}] [expr {$y_n + 0.5}] [expr {$x + 0.15}] [expr {$y_n + 6.79}]
    v2 $x [expr {$y_n + 6.6}] h
}
v2 $x_outn $y_outn h
v2 $x_outp $y_outp h
v2 $x_outp [expr {$y_n + 1.45}] h
set x_inv 61.8
place nL1 $x_inv $y_n
rect m1 [expr {$x_inv - 0.335}] [expr {$y_n - 1.3}] [expr {$x_inv - 0.105}] [expr {$y_n - 0.5}]
rect m1 [expr {$x_strobe - 0.15}] [expr {$y_n + 0.66}] [expr {$x_inv + 0.145}] [expr {$y_n + 0.89}]
v1 $x_strobe [expr {$y_n + 0.775}] h
v2 $x_strobe [expr {$y_n + 0.775}] h
v1 [expr {$x_inv + 0.22}] $y_n
core_rail vss [expr {$y_n - 1.55}] 45.3 45.5 62.6

# Place the latch PMOS row: D A B B A D of XMpup and XMpun, the latch tail
# and the strobe inverter's PMOS. As in the input row, the second device of
# each pair has its drain on the left, because the sources are on the latch
# tail and not on a rail.
set y_p 5.8
set y_pc [expr {$y_p + 0.7}]
set y_tail [expr {$y_pc + 1.2}]
rect nwell 45.3 3.6 62.6 9.0

# The 3 um fingers end level with the top of the latch tail, so their gate
# contacts line up with the tail's. Their dummies are the same device with the
# gate at the top, tied there to both ends, because a gate contact at the bottom
# would land on the vdd rail's tap. The drain and tail bars sit 1.2 um above
# the tail's centre to keep the outp stub between the two tail sources short.
set y_pl [expr {$y_pc + 0.5}]
foreach x {46.0 47.05 48.1 49.15 50.2 51.25} role {d a b b a d} drain {0 1 -1 1 -1 0} {
    place pL $x $y_pl
    if {$role eq "d"} {
        rect m1 [expr {$x - 0.335}] [expr {$y_p - 1.75}] [expr {$x + 0.335}] [expr {$y_pl - 1.4}]
        rect m1 [expr {$x - 0.335}] [expr {$y_pc + 1.9}] [expr {$x + 0.335}] [expr {$y_pc + 2.435}]
        continue
    }
    v1 [expr {$x - $drain * 0.22}] $y_tail v h
    if {$role eq "a"} {
        v1 [expr {$x + $drain * 0.22}] [expr {$y_tail + 0.6}] v h
        v1 $x [expr {$y_pc + 2.32}] h v
        rect m2 [expr {$x - 0.13}] [expr {$y_pc + 2.32}] [expr {$x + 0.13}] [expr {$y_pc + 2.8}]
    } else {
        v1 [expr {$x + $drain * 0.22}] [expr {$y_tail - 0.6}] v h
    }
}
rect m2 [expr {$x_outn - 0.19}] [expr {$y_tail + 0.47}] 50.55 [expr {$y_tail + 0.73}]
rect m2 46.7 [expr {$y_tail - 0.13}] 52.4 [expr {$y_tail + 0.13}]
rect m2 [expr {$x_outn - 0.19}] [expr {$y_tail - 0.73}] 50.55 [expr {$y_tail - 0.47}]
rect m1 47.955 [expr {$y_pc + 2.205}] 49.295 [expr {$y_pc + 2.435}]
v1 48.625 [expr {$y_pc + 2.32}] h v
rect m2 48.495 [expr {$y_tail + 0.6}] 48.755 [expr {$y_pc + 2.32}]
rect m2 [expr {$x_outn - 0.19}] [expr {$y_pc + 2.66}] 50.38 [expr {$y_pc + 2.94}]
v2 $x_outp [expr {$y_tail + 0.6}] h
v2 $x_outn [expr {$y_tail - 0.6}] h
v2 $x_outn [expr {$y_pc + 2.8}] h
set x_t2 52.5
place pT2 $x_t2 $y_pc
v1 [expr {$x_t2 - 0.235}] $y_tail v h
rect m1 [expr {$x_t2 + 0.12}] [expr {$y_p - 1.75}] [expr {$x_t2 + 0.35}] [expr {$y_p - 1.3}]
v1 $x_t2 [expr {$y_p + 3.02}] h h
rect m2 $x_t2 [expr {$y_p + 2.88}] [expr {$x_inv + 0.37}] [expr {$y_p + 3.16}]
place pS $x_inv $y_p
rect m1 [expr {$x_inv - 0.36}] [expr {$y_p - 1.75}] [expr {$x_inv - 0.13}] [expr {$y_p - 1.0}]
rect m1 [expr {$x_strobe - 0.15}] [expr {$y_p + 1.205}] [expr {$x_inv + 0.145}] [expr {$y_p + 1.435}]
v1 $x_strobe [expr {$y_p + 1.32}] h
v2 $x_strobe [expr {$y_p + 1.32}] h
v1 [expr {$x_inv + 0.245}] $y_p
rect m2 [expr {$x_inv + 0.09}] $y_n [expr {$x_inv + 0.37}] [expr {$y_p + 3.16}]
core_rail vdd [expr {$y_p - 1.75}] 45.3 45.5 62.2

# label the vertical nets of the core
pin fp m3 [expr {$x_fp - 0.15}] [expr {[lindex $cap_y 2] - 0.25}] [expr {$x_fp + 0.15}] [expr {$y_fp + 0.14}]
pin fn m3 [expr {$x_fn - 0.15}] [expr {[lindex $cap_y 2] - 0.25}] [expr {$x_fn + 0.15}] [expr {$y_fp + 0.14}]
pin strobe m3 [expr {$x_strobe - 0.15}] [expr {$y_in + 1.775}] [expr {$x_strobe + 0.15}] [expr {$y_p + 1.32}]

# place the SR latch and output driver in twelve columns, PMOS above NMOS,
# joined through a channel of four metal2 tracks
set yL_vss 9.55
set yL_npad 12.275
set yL_track {12.825 13.325 13.825 14.325}
set yL_ppad 14.875
set yL_vdd 19.65
rect nwell 48.3 13.6 62.8 20.1
core_rail vss $yL_vss 46.3 46.5 62.6
core_rail vdd $yL_vdd 48.0 48.5 62.4

# Key of PMOS, key of NMOS, width of each, kind, gate track, output track.
# Tracks 2 and 3 carry outp and outn, with reset_b below outp and set_b above
# outn, so that each output lies next to the other side's inverted input.
set columns {
    {gp084 0.84 gn042 0.42 single 2 4}
    {gp084 0.84 gn042 0.42 single 3 1}
    {gp126 1.26 gn042 0.42 first 3 0}
    {gp126 1.26 gn042 0.42 second 4 3}
    {gp126 1.26 gn042 0.42 first 2 0}
    {gp126 1.26 gn042 0.42 second 1 2}
    {gp126 1.26 gn042 0.42 first 3 0}
    {gp126 1.26 gn042 0.42 second 3 1}
    {gp126 1.26 gn042 0.42 first 2 0}
    {gp126 1.26 gn042 0.42 second 1 3}
    {gp100 1.0 gn050 0.5 single 3 1}
    {gp400 4.0 gn200 2.0 single 1 0}
}
set k 0
foreach col $columns {
    lassign $col pkey pw nkey nw kind gate_track out_track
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

# link the core to the array: power along the top and bottom edges, and the
# top-plate risers down to the input pair's gate bars
set gate_a_y [expr {$y_in + 2.875 + $shift_y}]
set gate_b_y [expr {$y_in + 2.275 + $shift_y}]
set y_in_global [expr {$y_in + $shift_y}]
set core_left [expr {45.3 + $shift_x}]
set core_vss [expr {$core_vss + $shift_x}]
set core_vdd [expr {$core_vdd + $shift_x}]
set shift_x 0.0
set shift_y 0.0

rect m2 [expr {$vss_strap - 0.5}] $side_top [expr {$vss_strap + 0.5}] 24.9
rect m2 [expr {$vdd_strap - 0.5}] -48.6 [expr {$vdd_strap + 0.5}] $spine_low
rect m3 [expr {$vss_strap - 0.5}] 24.3 [expr {$core_vss + 0.5}] 24.9
foreach x [list $vss_strap $core_vss] {v2 $x 24.6}
rect m1 [expr {$vdd_strap - 0.5}] -48.6 [expr {$core_vdd + 0.5}] -48.0
foreach x [list $vdd_strap $core_vdd] {
    foreach dx {-0.3 0.3} {v1 [expr {$x + $dx}] -48.3 h}
}

foreach side {p n} y [list $gate_b_y $gate_a_y] {
    rect m3 [expr {$riser_x($side) - 0.25}] [expr {$y - 0.25}] [expr {$riser_x($side) + 0.25}] [expr {$yA + 0.7}]
    v2 $riser_x($side) $y h
    pin top_$side m3 [expr {$riser_x($side) - 0.25}] 0.0 [expr {$riser_x($side) + 0.25}] 2.0
}

# Shield the risers on both sides with vss lines, which set their neighbours
# alike, up to the switch rows and down to the vss rail of the input row.
set shield_top $yB
set shield_low [expr {$y_in_global - 2.95}]
set x1 [expr {$riser_x(p) - 0.7}]
set x2 [expr {$riser_x(n) + 0.7}]
rect m1 [expr {$x1 - 0.2}] [expr {$shield_low - 0.25}] $core_left [expr {$shield_low + 0.25}]
foreach x [list $x1 [expr {($riser_x(p) + $riser_x(n)) / 2.0}] $x2] {
    rect m3 [expr {$x - 0.15}] $shield_low [expr {$x + 0.15}] $shield_top
    v1 $x $shield_low h
    v2 $x $shield_low
}

# ---------------------------------------------------------------------------
# write the GDS

select top cell
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "layout: wrote $gds_out"
quit -noprompt
