set pdk $env(PDK_ROOT)/ihp-sg13g2
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# MOS TABLE
# W is the total width and ng the finger count, as in the schematic. The side puts a device in the
# row above the routing channel (up) or below it (down), each row in table order. The main mirror
# legs are listed in their common-centroid order (o a o b o), with the smaller legs outside them.
set mos_table {
    xpm_heat  up    sg13_hv_pmos  6.4  10    1   d_heat  gate  s_heat VDD
    xpm_det   up    sg13_hv_pmos  8    10    1   d_det   gate  s_det  VDD
    xpm_o0    up    sg13_hv_pmos  8    10    1   d_o     gate  s_o0   VDD
    xpm_a     up    sg13_hv_pmos  8    10    1   d_a     gate  s_a    VDD
    xpm_o1    up    sg13_hv_pmos  8    10    1   d_o     gate  s_o1   VDD
    xpm_b     up    sg13_hv_pmos  8    10    1   d_b     gate  s_b    VDD
    xpm_o2    up    sg13_hv_pmos  8    10    1   d_o     gate  s_o2   VDD
    xpm_tm    up    sg13_hv_pmos  8    10    1   d_tm    gate  s_tm   VDD
    xpm_bias  up    sg13_hv_pmos  2    10    1   nb      gate  s_bias VDD
    xpc_heat  up    sg13_hv_pmos  3.2  1     1   ib_heat cas   d_heat VDD
    xpc_det   up    sg13_hv_pmos  4    1     1   ib_det  cas   d_det  VDD
    xpc_a     up    sg13_hv_pmos  4    1     1   a       cas   d_a    VDD
    xpc_o     up    sg13_hv_pmos  12   1     2   vref    cas   d_o    VDD
    xpc_b     up    sg13_hv_pmos  4    1     1   ptat    cas   d_b    VDD
    xpc_tm    up    sg13_hv_pmos  4    1     1   ib_tm   cas   d_tm   VDD
    xpb2      up    sg13_hv_pmos  2    10    1   vbp     vbp   VDD    VDD
    xpb3      up    sg13_hv_pmos  1    10    1   cas     cas   s_cas  VDD
    xpt       up    sg13_hv_pmos  8    10    1   tail    vbp   VDD    VDD
    xp6       up    sg13_hv_pmos  2    10    1   amp_out vbp   VDD    VDD
    xpr       up    sg13_hv_pmos  0.5  10    1   sr      gate  s_r    VDD
    xp1       down  sg13_hv_pmos  120  10    12  o1      ptat  tail   tail
    xp2       down  sg13_hv_pmos  120  10    12  d2      a     tail   tail
    xnb1      down  sg13_hv_nmos  2    10    1   nb      nb    VSS    VSS
    xnb2      down  sg13_hv_nmos  2    10    1   vbp     nb    VSS    VSS
    xnb3      down  sg13_hv_nmos  2    10    1   cas     nb    VSS    VSS
    xn3       down  sg13_hv_nmos  40   10    4   d2      d2    s3     VSS
    xn4       down  sg13_hv_nmos  40   10    4   o1      d2    s4     VSS
    xn5       down  sg13_hv_nmos  20   10    2   amp_out o1    s5     VSS
    xns1      down  sg13_hv_nmos  2    10    1   sr      sr    VSS    VSS
    xns2      down  sg13_hv_nmos  2    10    1   y       sr    ys     VSS
    xsv       down  sg13_hv_nmos  2    10    1   ys      vref  VSS    VSS
    xsu       down  sg13_hv_nmos  1    2     1   gate    y     VSS    VSS
    xsw4a     down  sg13_hv_nmos  2.5  0.45  1   s4a     c4    s3a    VSS
    xsw4b     down  sg13_hv_nmos  2.5  0.45  1   s4b     c4    s3b    VSS
    xsw3a     down  sg13_hv_nmos  5    0.45  1   s3a     c3    s2a    VSS
    xsw3b     down  sg13_hv_nmos  5    0.45  1   s3b     c3    s2b    VSS
    xsw2a     down  sg13_hv_nmos  10   0.45  2   s2a     c2    s1a    VSS
    xsw2b     down  sg13_hv_nmos  10   0.45  2   s2b     c2    s1b    VSS
    xsw1a     down  sg13_hv_nmos  20   0.45  4   s1a     c1    s0a    VSS
    xsw1b     down  sg13_hv_nmos  20   0.45  4   s1b     c1    s0b    VSS
    xsw0a     down  sg13_hv_nmos  40   0.45  8   s0a     c0    VSS    VSS
    xsw0b     down  sg13_hv_nmos  40   0.45  8   s0b     c0    VSS    VSS
}

# SERIES STACKS
# A stack of single devices, named by the prefix and a count from the top, folded into two tiers.
# Each inner node joins its neighbour on metal2 and the tiers meet at their right-hand ends, so
# only the stack's two ends take channel tracks.
# prefix  side  model  w  l  count  top  bottom  gate  body
set stack_table {
    xpw       down  sg13_hv_pmos  0.3  10    40  VDD     y     VSS    VDD
}

# LONG RESISTORS
# Each is a chain of equal strips with both ends at the bottom, so the strip count is even. The
# mirror's source resistors follow the mirror's order.
# name  bottom net  far net  width  total length  strips
set long_table {
    xrm_heat  VDD      s_heat  0.8  1600  16
    xrm_det   VDD      s_det   1    1600  16
    xrm_o0    VDD      s_o0    1    1600  16
    xrm_a     VDD      s_a     1    1600  16
    xrm_o1    VDD      s_o1    1    1600  16
    xrm_b     VDD      s_b     1    1600  16
    xrm_o2    VDD      s_o2    1    1600  16
    xrm_tm    VDD      s_tm    1    1600  16
    xrm_bias  VDD      s_bias  0.5  1600  16
    xrm_cas   VDD      s_cas   0.5  2000  20
    xrm_r     VDD      s_r     0.5  1600  16
    xrn3      s3       VSS     1    960   10
    xrn4      s4       VSS     1    960   10
    xrn5      s5       VSS     0.5  960   10
    xrz       amp_out  cz      1    4000  40
}

# RESISTOR STRIPS
set strip_pitch 2.0
set long_length 96.0
set last_length 76.4
set segment_length 13.2

# MILLER CAPACITOR
set miller_side 60.0

# DRAWING HELPERS
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cut from metal n to metal n+1, with landing pads big enough for the minimum metal area
proc via {n x y} {
    square metal$n $x $y 0.2
    square via$n $x $y 0.15
    square metal[expr {$n + 1}] $x $y 0.2
}

proc wire {layer x1 y1 x2 y2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc place {cell name x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Every net reaches the routing channel as a vertical wire that ends on the net's metal3 track.
# Wires from above the channel are metal2 and wires from below are metal4, so the two sides can
# share x positions.
set drops {}
proc drop {net layer x y} {
    global drops
    lappend drops [list $net $layer [grid $x] [grid $y]]
}

# a terminal on metal2 or metal3 taken to its side's drop layer (toward is -1 above the channel,
# 1 below it)
proc reach {net toward layer x y} {
    if {$toward < 0} {
        if {$layer eq "metal3"} {via 2 $x $y}
        drop $net metal2 $x $y
    } else {
        if {$layer eq "metal2"} {via 2 $x $y}
        via 3 $x $y
        drop $net metal4 $x $y
    }
}

# NPN DEVICES
# The kit's own npn13G2 is used, because Magic's generator draws one that the DRC deck refuses.
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds readonly false

cellname create bgr_core
load bgr_core
drc off

# ROUTING CHANNEL
set channel_top 0.0
set channel_pitch 1.0
set channel_nets {VDD VSS gate cas vbp nb tail o1 d2 amp_out cz a ptat e2 vref vref_tap}
foreach {name side model w l ng d g s b} $mos_table {
    foreach net [list $d $g $s $b] {
        if {[lsearch -exact $channel_nets $net] < 0} {lappend channel_nets $net}
    }
}
foreach {prefix side model w l count top bottom g b} $stack_table {
    foreach net [list $top $bottom $g $b] {
        if {[lsearch -exact $channel_nets $net] < 0} {lappend channel_nets $net}
    }
}
set channel_bottom [expr {$channel_top - $channel_pitch * ([llength $channel_nets] + 1)}]

# A device of ng fingers is drawn as ng single-finger units side by side, each in its own guard
# ring, and the extraction merges them again. Each unit takes its drain out to the left and its
# source to the right on metal2 stubs, its gate through a metal2 stub towards the channel, and its
# body from the guard ring's near corner. A unit is its name and its four nets.
proc mos_units {name ng d g s b} {
    set units {}
    for {set k 0} {$k < $ng} {incr k} {
        lappend units [list [expr {$ng > 1 ? "${name}_$k" : $name}] $d $g $s $b]
    }
    return $units
}

# A stack's units from the bottom up, so that each unit's source meets the next one's drain. The
# inner nets are w1 upwards from the top, as in the schematic.
proc stack_units {prefix count top bottom g b} {
    set units {}
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set d [expr {$k == $count - 1 ? $bottom : "w[expr {$k + 1}]"}]
        set s [expr {$k == 0 ? $top : "w$k"}]
        lappend units [list ${prefix}$k $d $g $s $b]
    }
    return $units
}

# With chained set, each unit after the first takes its drain from the previous unit's source on
# metal2, the first drain reaches the channel lead um to the left of its stub, and the last source
# is left for the caller.
proc draw_mos {units model finger l x_start toward row_edge {chained 0} {lead 0.0}} {
    set ring_x [expr {($l + 0.38) / 2.0 + 0.51}]
    set ring_y [expr {$finger / 2.0 + 0.59}]
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf 1 guard 1]
    set stub [expr {min(0.3, $finger - 0.06)}]
    set x [expr {$x_start + $ring_x + 1.2}]
    set previous {}
    foreach unit $units {
        lassign $unit name d g s b
        set y [expr {$row_edge + $toward * (-$ring_y - 1.0)}]
        place $cell $name $x $y

        set drain_x [expr {$x - $ring_x - 1.0}]
        rect metal2 $drain_x [expr {$y - $stub / 2.0}] [expr {$x - ($l + 0.38) / 2.0}] [expr {$y + $stub / 2.0}]
        if {$chained && $previous ne {}} {
            lassign $previous previous_net previous_x
            if {$previous_net ne $d} {error "$name does not continue the stack"}
            rect metal2 $previous_x [expr {$y - $stub / 2.0}] $drain_x [expr {$y + $stub / 2.0}]
        } elseif {$chained} {
            rect metal2 [expr {$drain_x - $lead}] [expr {$y - $stub / 2.0}] $drain_x [expr {$y + $stub / 2.0}]
            reach $d $toward metal2 [expr {$drain_x - $lead}] $y
        } else {
            reach $d $toward metal2 $drain_x $y
        }

        set source_x [expr {$x + $ring_x + 1.0}]
        rect metal2 [expr {$x + ($l + 0.38) / 2.0}] [expr {$y - $stub / 2.0}] $source_x [expr {$y + $stub / 2.0}]
        if {!$chained} {reach $s $toward metal2 $source_x $y}
        set previous [list $s $source_x]

        # the far gate contact gets a stub too, since a short gate leaves its pad under the minimum area
        set gate_y [expr {$y + $toward * ($ring_y + 0.6)}]
        wire metal2 $x [expr {$y + $toward * ($finger / 2.0 + 0.22)}] $x $gate_y 0.1
        wire metal2 $x [expr {$y - $toward * ($finger / 2.0 + 0.22)}] $x [expr {$y - $toward * ($finger / 2.0 + 0.92)}] 0.1

        # narrow columns are widened over the gate to reach the minimum metal1 area
        if {$finger < 0.45} {
            foreach side {-1 1} {
                rect metal1 [expr {$x + $side * ($l / 2.0 - 0.26)}] [expr {$y - $finger / 2.0 + 0.07}] \
                    [expr {$x + $side * ($l / 2.0 + 0.44)}] [expr {$y + $finger / 2.0 - 0.07}]
            }
        }
        reach $g $toward metal2 $x $gate_y

        set body_x [expr {$x - $ring_x - 0.2}]
        set body_y [expr {$y + $toward * $ring_y}]
        rect metal1 [expr {$body_x - 0.2}] [expr {$body_y - 0.2}] [expr {$x - $ring_x + 0.08}] [expr {$body_y + 0.2}]
        via 1 $body_x $body_y
        reach $b $toward metal2 $body_x $body_y
        set x [expr {$x + 2 * $ring_x + 2.4 + 1.5}]
    }
    return [expr {$x - $ring_x - 1.2 - 1.5}]
}

# The near tier runs from the bottom of the stack to its middle. The far tier is the upper half in
# reverse, each unit with drain and source swapped, so both tiers end on the middle node at the
# right. The far tier's first drain goes 1 um further left, clear of the near tier's drop.
proc draw_stack {units model finger l x_start toward row_edge} {
    set count [llength $units]
    if {$count % 2} {error "a stack needs an even count to fold"}
    set half [expr {$count / 2}]
    set near [lrange $units 0 [expr {$half - 1}]]
    set far {}
    foreach unit [lreverse [lrange $units $half end]] {
        lassign $unit name d g s b
        lappend far [list $name $s $g $d $b]
    }
    if {[lindex $near end 3] ne [lindex $far end 3]} {error "the tiers do not meet"}

    set ring_y [expr {$finger / 2.0 + 0.59}]
    set tier_step [expr {2 * $ring_y + 3.9}]
    set right [draw_mos $near $model $finger $l $x_start $toward $row_edge 1]
    draw_mos $far $model $finger $l $x_start $toward [expr {$row_edge - $toward * $tier_step}] 1 1.0

    set join_x [expr {$right - 0.2}]
    set near_y [expr {$row_edge - $toward * ($ring_y + 1.0)}]
    wire metal2 $join_x $near_y $join_x [expr {$near_y - $toward * $tier_step}] 0.15
    return $right
}

# NPN ARRAY
# 12 x 12 units in a ring of dummies, above the channel after the PMOS. Units abut on their
# substrate rings (6.3 um by 6.71 um). Q1 takes every third row and column from the second, so
# that its 16 units share Q2's centroid.
set npn_dx 6.3
set npn_dy 6.71
set npn_n 14

proc draw_npn {origin_x origin_y toward} {
    global npn_dx npn_dy npn_n
    set q1_count 0
    set q2_count 0
    for {set j 0} {$j < $npn_n} {incr j} {
        for {set i 0} {$i < $npn_n} {incr i} {
            set x [expr {$origin_x + $i * $npn_dx}]
            set y [expr {$origin_y + $j * $npn_dy}]
            if {$i == 0 || $j == 0 || $i == $npn_n - 1 || $j == $npn_n - 1} {
                place npn13G2 xqd_${i}_$j $x $y
                # dummy: base and collector onto the emitter
                rect metal1 [expr {$x + 0.75}] [expr {$y - 1.26}] [expr {$x + 1.15}] [expr {$y + 1.25}]
                rect metal1 [expr {$x + 0.3}] [expr {$y - 0.3}] [expr {$x + 1.15}] [expr {$y + 0.3}]
                continue
            }
            if {($i - 1) % 3 == 1 && ($j - 1) % 3 == 1} {
                place npn13G2 xq1_$q1_count $x $y
                incr q1_count
                set track [expr {$x - 1.9}]
            } else {
                place npn13G2 xq2_$q2_count $x $y
                incr q2_count
                set track [expr {$x + 1.9}]
            }
            # base to collector, then over to the column's track for a or e2
            rect metal1 [expr {$x + 0.75}] [expr {$y - 1.26}] [expr {$x + 1.15}] [expr {$y + 1.8}]
            square via1 [expr {$x + 0.95}] [expr {$y + 1.6}] 0.15
            rect metal2 [expr {min($x + 0.75, $track - 0.2)}] [expr {$y + 1.4}] [expr {max($x + 1.15, $track + 0.2)}] [expr {$y + 1.8}]
            square via2 $track [expr {$y + 1.6}] 0.15
        }
    }

    # column tracks, a left of each unit and e2 right, both to buses on the channel's side
    set top [expr {$origin_y + ($npn_n - 1) * $npn_dy + 3.58}]
    set bottom [expr {$origin_y - 3.13}]
    set left [expr {$origin_x - 3.15}]
    set right [expr {$origin_x + ($npn_n - 1) * $npn_dx + 3.15}]
    set edge [expr {$toward > 0 ? $top : $bottom}]
    set far [expr {$toward > 0 ? $bottom + 0.5 : $top - 0.5}]
    set bus_a [expr {$edge + $toward * 1.0}]
    set bus_e2 [expr {$edge + $toward * 2.2}]
    for {set i 1} {$i < $npn_n - 1} {incr i} {
        set x [expr {$origin_x + $i * $npn_dx}]
        wire metal3 [expr {$x - 1.9}] $far [expr {$x - 1.9}] $bus_a
        wire metal3 [expr {$x + 1.9}] $far [expr {$x + 1.9}] $bus_e2
        via 2 [expr {$x - 1.9}] $bus_a
        via 2 [expr {$x + 1.9}] $bus_e2
    }
    set bus_left [expr {$origin_x + $npn_dx - 2.3}]
    set bus_right [expr {$origin_x + ($npn_n - 2) * $npn_dx + 2.3}]
    wire metal2 $bus_left $bus_a $bus_right $bus_a
    wire metal2 $bus_left $bus_e2 $bus_right $bus_e2

    # Above the channel, a's metal2 drop would cross the e2 bus, so a's first track goes on past it.
    set a_x [expr {$origin_x + $npn_dx - 1.9}]
    set e2_x [expr {$origin_x + $npn_dx + 1.9}]
    if {$toward > 0} {
        reach a 1 metal3 $a_x $bus_a
        reach e2 1 metal3 $e2_x $bus_e2
    } else {
        wire metal3 $a_x $bus_a $a_x [expr {$bus_e2 - 1.0}]
        reach a -1 metal3 $a_x [expr {$bus_e2 - 1.0}]
        reach e2 -1 metal2 $e2_x $bus_e2
    }

    # emitter rows onto the substrate ties beside the array
    set row_low [expr {$origin_y - 0.4}]
    set row_high [expr {$origin_y + ($npn_n - 1) * $npn_dy + 0.4}]
    for {set j 0} {$j < $npn_n} {incr j} {
        set y [expr {$origin_y + $j * $npn_dy}]
        rect metal2 [expr {$left - 2.4}] [expr {$y - 0.4}] [expr {$right + 2.4}] [expr {$y + 0.4}]
    }
    foreach x0 [list [expr {$left - 2.4}] [expr {$right + 1.2}]] {
        rect metal2 $x0 [expr {min($row_low, $bus_e2 - 0.4)}] [expr {$x0 + 1.2}] [expr {max($row_high, $bus_e2 + 0.4)}]
        rect psd [expr {$x0 + 0.1}] $row_low [expr {$x0 + 1.1}] $row_high
        rect psc [expr {$x0 + 0.3}] [expr {$row_low + 0.2}] [expr {$x0 + 0.9}] [expr {$row_high - 0.2}]
        rect via1 [expr {$x0 + 0.3}] [expr {$row_low + 0.2}] [expr {$x0 + 0.9}] [expr {$row_high - 0.2}]
        reach VSS $toward metal2 [expr {$x0 + 0.6}] [expr {$bus_e2 + $toward * 0.2}]
    }
    return [list $q1_count $q2_count [expr {$right + 2.4}]]
}

# RESISTOR FIELD
# Strips stand upright with their lower contacts on one line above the channel. Ladder a (R2a) and
# ladder b (R2b) alternate strip by strip. A strip's ends are joined on metal2 one level out from
# the contacts for ladder a, R1 and R3, and on metal3 two levels out for ladder b. Strip ends on VSS
# meet a metal2 rail beyond the jumpers. The ends of ladder b drop on metal2 through the level of
# ladder a's jumpers, which is clear only because no jumper of ladder a spans an end of ladder b.
set strip_cells {}
proc strip_cell {width length} {
    global strip_cells
    set key ${width}x$length
    if {![dict exists $strip_cells $key]} {
        dict set strip_cells $key [magic::gencell_makecell sg13g2::rppd w $width l $length guard 0 bar 0]
    }
    return [dict get $strip_cells $key]
}

set field_y 5.0

# one strip: returns the x and the two contact heights
proc strip {name x length {width 1.0}} {
    global field_y
    set centre [expr {$field_y + $length / 2.0 + 0.24}]
    place [strip_cell $width $length] $name $x $centre
    return [list $x $field_y [expr {$field_y + $length + 0.48}]]
}

# joins two strip ends on one side; level 1 on metal2, level 2 on metal3
proc jumper {x1 x2 end_y1 end_y2 side level} {
    set y [expr {$side > 0 ? max($end_y1, $end_y2) + 1.5 * $level : min($end_y1, $end_y2) - 1.5 * $level}]
    if {$level == 1} {
        wire metal2 $x1 $end_y1 $x1 $y
        wire metal2 $x2 $end_y2 $x2 $y
        wire metal2 $x1 $y $x2 $y
    } else {
        via 2 $x1 $end_y1
        via 2 $x2 $end_y2
        wire metal3 $x1 $end_y1 $x1 $y
        wire metal3 $x2 $end_y2 $x2 $y
        wire metal3 $x1 $y $x2 $y
    }
    return $y
}

# a chain of strips, alternately up and down, from the lower contact of the first. taps maps a
# strip count to the net found below that many strips. Returns the x and height of the far end.
proc chain {prefix positions lengths level taps start_net {width 1.0}} {
    global strip_pitch field_x field_y
    set layer [expr {$level == 1 ? "metal2" : "metal3"}]
    set ends {}
    set count [llength $positions]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$field_x + [lindex $positions $k] * $strip_pitch}]
        lappend ends [strip ${prefix}$k $x [lindex $lengths $k] $width]
    }
    drop $start_net metal2 [lindex [lindex $ends 0] 0] $field_y
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $ends $k] x1 low1 high1
        lassign [lindex $ends [expr {$k + 1}]] x2 low2 high2
        if {$k % 2 == 0} {
            jumper $x1 $x2 $high1 $high2 1 $level
        } else {
            set y [jumper $x1 $x2 $low1 $low2 -1 $level]
            if {[dict exists $taps [expr {$k + 1}]]} {
                reach [dict get $taps [expr {$k + 1}]] -1 $layer [expr {($x1 + $x2) / 2.0}] $y
            }
        }
    }
    lassign [lindex $ends end] x low high
    return [list $x [expr {$count % 2 ? $high : $low}]]
}

# a chain's far end at the bottom, dropped to the channel
proc end_drop {net end} {
    drop $net metal2 {*}$end
}

# a strip end on the VSS rail
proc to_rail {x y rail_y} {
    wire metal2 $x $y $x $rail_y
}

# CHANNEL
proc draw_channel {} {
    global drops channel_top channel_pitch channel_nets
    foreach item $drops {
        if {[lsearch -exact $channel_nets [lindex $item 0]] < 0} {error "no channel track for [lindex $item 0]"}
    }
    set spans {}
    foreach item $drops {
        lassign $item net layer x y
        set track_y [expr {$channel_top - $channel_pitch * ([lsearch -exact $channel_nets $net] + 1)}]
        wire $layer $x $y $x $track_y
        via [expr {$layer eq "metal2" ? 2 : 3}] $x $track_y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    dict for {net span} $spans {
        set track_y [expr {$channel_top - $channel_pitch * ([lsearch -exact $channel_nets $net] + 1)}]
        wire metal3 [lindex $span 0] $track_y [lindex $span 1] $track_y 0.25
    }
    return $spans
}

# MOS
set above_x 0.0
set below_x 0.0
set pair {xp1 xp2}
foreach {name side model w l ng d g s b} $mos_table {
    set units [mos_units $name $ng $d $g $s $b]
    if {$name eq [lindex $pair 1]} {
        continue
    }

    # The op-amp pair is interdigitated in groups of ABBA, so that both halves share one centroid.
    if {$name eq [lindex $pair 0]} {
        set row [lsearch -exact $mos_table [lindex $pair 1]]
        set other [mos_units {*}[lmap k {0 5 6 7 8 9} {lindex $mos_table [expr {$row + $k}]}]]
        if {[llength $other] != $ng || $ng % 2} {error "the pair needs two devices of an even, equal unit count"}
        set mixed {}
        for {set k 0} {$k < $ng} {incr k 2} {
            lappend mixed [lindex $units $k] [lindex $other $k] [lindex $other [expr {$k + 1}]] [lindex $units [expr {$k + 1}]]
        }
        set units $mixed
    }
    if {$side eq "up"} {
        set above_x [expr {[draw_mos $units $model [expr {$w / $ng}] $l $above_x -1 [expr {$channel_top + 1.5}]] + 1.5}]
    } else {
        set below_x [expr {[draw_mos $units $model [expr {$w / $ng}] $l $below_x 1 [expr {$channel_bottom - 1.5}]] + 1.5}]
    }
}

foreach {prefix side model w l count top bottom g b} $stack_table {
    set units [stack_units $prefix $count $top $bottom $g $b]
    if {$side eq "up"} {
        set above_x [expr {[draw_stack $units $model $w $l $above_x -1 [expr {$channel_top + 1.5}]] + 1.5}]
    } else {
        set below_x [expr {[draw_stack $units $model $w $l $below_x 1 [expr {$channel_bottom - 1.5}]] + 1.5}]
    }
}

# NPN AND MILLER CAPACITOR
set npn_x [expr {$above_x + 3.15 + 2.4 + 3.0}]
set npn_y [expr {$channel_top + 6.73}]
lassign [draw_npn $npn_x $npn_y -1] q1_count q2_count above_x

# Plates come out on tabs below the capacitor: the bottom plate (cz) on metal5, the top plate (o1)
# on TopMetal1 through TopVia1 to a metal5 island.
set cap_x [expr {$above_x + $miller_side / 2.0 + 2.0}]
set cap_y [expr {$channel_top + 8.5 + $miller_side / 2.0 + 0.6}]
place [magic::gencell_makecell sg13g2::cap_cmim w $miller_side l $miller_side] xcc $cap_x $cap_y
set plate_low [expr {$cap_y - $miller_side / 2.0 - 0.6}]
set tab_x [expr {$miller_side / 4.0}]
rect metal5 [expr {$cap_x - $tab_x - 1.0}] [expr {$plate_low - 2.5}] [expr {$cap_x - $tab_x + 1.0}] $plate_low
via 4 [expr {$cap_x - $tab_x}] [expr {$plate_low - 2.0}]
via 3 [expr {$cap_x - $tab_x}] [expr {$plate_low - 2.0}]
reach cz -1 metal3 [expr {$cap_x - $tab_x}] [expr {$plate_low - 2.0}]
set tab_low [expr {$plate_low - 4.0}]
rect metal6 [expr {$cap_x + $tab_x - 1.0}] $tab_low [expr {$cap_x + $tab_x + 1.0}] [expr {$plate_low + 1.6}]
square via5 [expr {$cap_x + $tab_x}] [expr {$tab_low + 0.8}] 0.45
rect metal5 [expr {$cap_x + $tab_x - 0.7}] [expr {$tab_low - 1.2}] [expr {$cap_x + $tab_x + 0.7}] [expr {$tab_low + 1.5}]
via 4 [expr {$cap_x + $tab_x}] [expr {$tab_low - 0.7}]
via 3 [expr {$cap_x + $tab_x}] [expr {$tab_low - 0.7}]
reach o1 -1 metal3 [expr {$cap_x + $tab_x}] [expr {$tab_low - 0.7}]

# RESISTORS
# long row: dummy, R2a and R2b interleaved (31 strips of 96 um and the 76.4 um one each), R1, R3,
# dummy, then the detector tap. Short row: dummy, the 31 segment strips of each ladder
# interleaved, dummy. Third row: the long resistors of their own table.
set field_x [expr {$cap_x + $miller_side / 2.0 + 6.0}]
set long_top [expr {$field_y + $long_length + 0.48}]
set long_rail [expr {$long_top + 4.5}]

proc dummy {name position length rail} {
    global field_x field_y strip_pitch
    lassign [strip $name [expr {$field_x + $position * $strip_pitch}] $length] x low high
    drop VSS metal2 $x $low
    to_rail $x $high $rail
}

dummy xrd_0 0 $long_length $long_rail
set ladder_lengths [concat [lrepeat 31 $long_length] $last_length]
foreach side {a b} offset {1 2} level {1 2} start {a ptat} {
    set positions {}
    for {set k 0} {$k < 32} {incr k} {lappend positions [expr {$offset + 2 * $k}]}
    end_drop s4$side [chain xr2${side}_rf $positions $ladder_lengths $level {} $start]
}
end_drop e2 [chain xr1_ {65 66 67 68} [lrepeat 4 $long_length] 1 {} ptat]
lassign [chain xr3_ {69 70 71 72 73 74 75 76 77 78 79 80 81} [lrepeat 13 $long_length] 1 {} vref_tap] r3_x r3_y
to_rail $r3_x $r3_y $long_rail
dummy xrd_1 82 $long_length $long_rail

lassign [strip xr3t [expr {$field_x + 86 * $strip_pitch}] 0.7 7.0] tap_x tap_low tap_high
drop vref metal2 [expr {$tap_x - 2.0}] $tap_low
via 2 [expr {$tap_x + 2.0}] $tap_high
wire metal3 [expr {$tap_x + 2.0}] $tap_high [expr {$tap_x + 2.0}] [expr {$tap_low - 1.0}]
reach vref_tap -1 metal3 [expr {$tap_x + 2.0}] [expr {$tap_low - 1.0}]


set rail_left [expr {$field_x - 2.0}]
wire metal2 $rail_left $long_rail [expr {$field_x + 82 * $strip_pitch}] $long_rail
drop VSS metal2 $rail_left $long_rail

set short_top [expr {$field_y + $segment_length + 0.48}]
set short_rail [expr {$short_top + 4.5}]
dummy xrd_2 96 $segment_length $short_rail
foreach side {a b} offset {97 98} level {1 2} {
    set positions {}
    for {set k 0} {$k < 31} {incr k} {lappend positions [expr {$offset + 2 * $k}]}
    set taps [dict create 16 s3$side 24 s2$side 28 s1$side 30 s0$side]
    lassign [chain xr2${side}_rs $positions [lrepeat 31 $segment_length] $level $taps s4$side] end_x end_y
    to_rail $end_x $end_y $short_rail
}
dummy xrd_3 159 $segment_length $short_rail
set rail_left [expr {$field_x + 95 * $strip_pitch}]
wire metal2 $rail_left $short_rail [expr {$field_x + 159 * $strip_pitch}] $short_rail
drop VSS metal2 $rail_left $short_rail

# third row: the long resistors, one chain after another between dummies
set position 163
set third_rail [expr {$field_y + 100.48 + 4.5}]
dummy xrd_4 $position 100.0 $third_rail
incr position
foreach {name bottom far width length strips} $long_table {
    if {$strips % 2} {error "$name needs an even strip count"}
    set positions {}
    for {set k 0} {$k < $strips} {incr k} {lappend positions [expr {$position + $k}]}
    end_drop $far [chain ${name}_ $positions [lrepeat $strips [expr {double($length) / $strips}]] 1 {} $bottom $width]
    incr position $strips
}
dummy xrd_5 $position 100.0 $third_rail
set rail_left [expr {$field_x + 162 * $strip_pitch}]
wire metal2 $rail_left $third_rail [expr {$field_x + $position * $strip_pitch}] $third_rail
drop VSS metal2 $rail_left $third_rail

# CHANNEL AND PORTS
set spans [draw_channel]
foreach port {VDD VSS vref vref_tap ptat ib_det ib_tm ib_heat c0 c1 c2 c3 c4 amp_out gate} {
    set track_y [expr {$channel_top - $channel_pitch * ([lsearch -exact $channel_nets $port] + 1)}]
    set low [lindex [dict get $spans $port] 0]
    pin $port metal3 $low [expr {$track_y - 0.25}] [expr {$low + 0.5}] [expr {$track_y + 0.25}]
}

# OUTPUT
select top cell
gds write $out/bgr_core.magic.gds
puts "npn units: Q1 $q1_count, Q2 $q2_count"
quit -noprompt
