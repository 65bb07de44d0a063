# locfa_slice, drawn with the kit's device generators (make layout)

# device sizes
# w is the total width and nf the number of drawn fingers, so w/nf is the
# finger width. The extracted netlist simulates every drawn finger as a
# device, so fingers are as few as the row height allows.
# The sizes are the schematic's. The layout's own choices are:
#   lad_n         half-segments in parallel at each slice edge
#   pre_nf        fingers per input device, a multiple of four (AABBBBAA)
#   pre_load_seg  rsil segments in series per load, an odd count so that
#                 both free ends are at the bottom, next to the output tracks
#   *_nf of the latch tails, the power-down feet and the preamp tail:
#                 fingers of at most 6 um, the height of the bottom row
#   l1_cover      diffusion contacts of the first latch's pairs, in percent
#                 of the finger width, centred, so that each contact column
#                 runs beside less of the gates and sources next to it
array set size {
    lad_w 20     lad_l 0.69   lad_n 1
    pre_w 64     pre_l 0.3    pre_nf 4
    pre_load_w 0.5  pre_load_l 131  pre_load_seg 7
    pre_tail_w 25   pre_tail_l 0.5  pre_tail_nf 5
    pre_bias_w 0.5  pre_bias_l 19.5
    l1_track_w 5    l1_track_l 0.3
    l1_cross_w 9.8  l1_cross_l 0.18
    l1_cover 40
    l1_clk_w 6      l1_clk_l 0.13
    l2_track_w 2    l2_track_l 0.13
    l2_neut_w 1     l2_neut_l 0.13
    l2_cross_w 3    l2_cross_l 0.13
    l2_clk_w 2      l2_clk_l 0.13
    l3_track_w 3    l3_track_l 0.13
    l3_cross_w 3    l3_cross_l 0.13
    l3_clk_w 2      l3_clk_l 0.13
    tail_w 14.5     tail_l 0.35     tail_nf 3
    l1_tail_w 23.2 l1_tail_nf 4
    l1_load_w 1     l1_load_l 7.5
    l2_load_w 0.5   l2_load_l 6.2
    l3_load_w 0.5   l3_load_l 6.8
    bias_w 6        bias_l 0.25
    rbias_w 0.5     rbias_l 17
    pd_pre_w 25     pd_pre_nf 5
    pd_foot_w 12    pd_foot_nf 2
    pd_l1_foot_w 19.2 pd_l1_foot_nf 4
    pd_bias_w 4     pd_cc_w 3.6
    pd_clamp_w 0.5  pd_cc_clamp_w 0.2
    pd_l 0.13       logic_l 0.13
    cc_in_w 0.45    cc_tail_w 4.7   cc_tail_l 0.7
    cc_load_w 0.4   cc_sink_ref_w 0.27
    cc_up_w 1.1     cc_sink_w 0.85
    cc_inv_n_w 0.15 cc_inv_p_w 0.7
    hl_pass_n_w 0.5 hl_pass_p_w 1
    hl_inv_n_w 0.5  hl_inv_p_w 1
    hl_fb_n_w 0.3   hl_fb_p_w 0.6
    hl_keep_n_w 0.3 hl_keep_p_w 0.6
    hl_nor_n1_w 1   hl_nor_n2_w 0.5
    hl_nor_p_w 2
}

# slice pitch and rows
set height 30.0
set avss_rail {0.6 1.4}
set avdd_rail {28.6 29.4}
set bottom_row 2.6
set top_row 27.6
set track_base 10.2
set low_base 4.7
set deep_track 3.8
set track_pitch 0.6

# tracks 0 and up form the channel between the rows; the preamp and latch
# outputs run on tracks -1 to -8, low over the bottom row, to keep their
# stubs short
# Track -9 lies under track -1, over the middle of the first latch's pairs,
# and carries l1_n alone, 2.1 um from l1_p on track -3. Coupling between the
# two outputs slows the latch twice as much as the same load to ground.
proc track {index} {
    global track_base low_base deep_track track_pitch
    if {$index == -9} {
        return $deep_track
    }
    if {$index < 0} {
        return [expr {$low_base - ($index + 1) * $track_pitch}]
    }
    return [expr {$track_base + $index * $track_pitch}]
}

# drawing
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc label_at {text layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $text FreeSans 0.2um 0 0 0 c $layer
}

# one cut with both metals drawn 0.36 along the wire
array set below {via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {via1 metal2 via2 metal3 via3 metal4 via4 metal5}

proc via {cut x y {along y}} {
    global below above
    if {$along eq "y"} {
        set dx 0.13; set dy 0.18
    } else {
        set dx 0.18; set dy 0.13
    }
    rect $below($cut) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $above($cut) [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $cut [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# every net in the channel has its own M3 track segment, drawn at the end
# from the x of its first via to its last
proc reach {index net x} {
    global span
    lappend span($index,$net) $x
}

# an M2 stub from a via1 at (x, y) up or down to a track, via2 on the track
proc stub {x y index net {first via1}} {
    set ty [track $index]
    if {$first ne ""} {
        via $first $x $y
    }

    # as wide as the via pads, so that no notch forms between them, and
    # long enough for the minimum metal2 area
    set y1 [expr {min($y, $ty) - 0.18}]
    set y2 [expr {max($y, $ty) + 0.18}]
    set short [expr {0.6 - ($y2 - $y1)}]
    if {$short > 0} {
        set y1 [expr {$y1 - $short / 2.0}]
        set y2 [expr {$y2 + $short / 2.0}]
    }
    vwire metal2 $x $y1 $y2 0.26
    via via2 $x $ty
    reach $index $net $x
}

proc tracks {} {
    global span
    set drawn {}
    foreach key [lsort [array names span]] {
        lassign [split $key ,] index net
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.2}]
        foreach {other o1 o2} $drawn {
            lassign [split $other ,] oindex onet
            if {$oindex == $index && $x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {
                error "track $index: $net and $onet overlap"
            }
        }
        lappend drawn $key $x1 $x2

        # the first latch's outputs at the minimum width, further apart
        if {$net in {l1_n l1_p}} {
            hwire metal3 [track $index] $x1 $x2 0.2
        } else {
            hwire metal3 [track $index] $x1 $x2
        }
    }
}

# devices
# mos NAME TYPE W L NF X Y ?flip? ?options?
# Places the generator's cell with its origin at (X, Y). A flipped device
# (the PMOS row) has its gate contacts below the diffusion.
proc mos {name type w l nf x y {flip 0} {options {}}} {
    global dev
    set finger [expr {double($w) / $nf}]
    set params [list w $finger l $l nf $nf topc 1 botc 0 diffcov 100 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 {*}$options]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$params]
    load $cell
    if {$nf == 1} {
        set first D; set gate G
    } elseif {[dict get $params conn_gates]} {
        set first D0; set gate G
    } else {
        set first D0; set gate G0
    }
    findlabel $first
    set column [lindex [box values] 1]
    set x0 [lindex [box values] 0]
    findlabel $gate
    set gy [lindex [box values] 1]
    load locfa_slice
    if {$flip} {
        getcell $cell v child 0 0 parent ${x}um ${y}um
        set sign -1
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
        set sign 1
    }
    identify $name
    set pitch [expr {$l + 0.38}]
    set dev($name,x) [expr {$x + $x0}]
    set dev($name,pitch) $pitch
    set dev($name,nf) $nf
    set dev($name,gate) [expr {$y + $sign * $gy}]
    set local [expr {min($column, $gy - 0.44)}]
    set dev($name,via) [expr {$y + $sign * $local}]
    set dev($name,high) [expr {$y + $sign * ($gy - 0.44)}]
    set dev($name,bottom) [expr {$y - $finger / 2.0}]
    set dev($name,top) [expr {$y + $finger / 2.0}]
    set dev($name,sign) $sign

    # short contact columns are reached at their middle
    if {[dict get $params diffcov] < 100} {
        set dev($name,high) $dev($name,via)
        set dev($name,foot) $dev($name,via)
    } else {
        set dev($name,foot) [expr {$dev($name,bottom) + 0.25}]
    }
}

# x of column k, and of finger k
proc col {name k} {
    global dev
    return [expr {$dev($name,x) + $k * $dev($name,pitch)}]
}
proc finger {name k} {
    global dev
    return [expr {$dev($name,x) + ($k + 0.5) * $dev($name,pitch)}]
}

# column k to a track
proc sd {name k index net} {
    global dev
    stub [col $name $k] $dev($name,via) $index $net
}

# column k to the rail on the device's own side
proc rail {name k} {
    global dev avss_rail avdd_rail
    set x [col $name $k]
    if {$dev($name,sign) > 0} {
        set y [lindex $avss_rail 1]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $dev($name,via)
    } else {
        set y [lindex $avdd_rail 0]
        rect metal1 [expr {$x - 0.13}] [expr {$y + 0.1}] [expr {$x + 0.13}] $dev($name,via)
    }
}

# the gate row, or one finger's gate pad, out to a via at x and a track
proc gate {name x index net {fingers {}}} {
    global dev
    set gy $dev($name,gate)
    if {$fingers eq {}} {
        set from [col $name 0]
    } else {
        set from [finger $name [lindex $fingers 0]]
    }
    rect metal1 $from [expr {$gy - 0.08}] $x [expr {$gy + 0.08}]
    rect metal1 [expr {$x - 0.18}] [expr {$gy - 0.13}] [expr {$x + 0.18}] [expr {$gy + 0.13}]
    stub $x $gy $index $net
}

# resistors, bodies vertical, centred at (x, y), or with the bottom head at
# (x, y) when anchored at the bottom
proc res {name type w l x y {anchor centre}} {
    global dev
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l guard 0 bar 0]
    load $cell
    findlabel R1
    set head [lindex [box values] 1]
    load locfa_slice
    if {$anchor eq "bottom"} {
        set y [expr {$y + $head}]
    }
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set dev($name,x) $x
    set dev($name,top) [expr {$y + $head}]
    set dev($name,bottom) [expr {$y - $head}]

    # the generator's metal2 pads on a head are below the minimum area
    if {$w < 1.0} {
        foreach end {top bottom} {
            rect metal2 [expr {$x - 0.18}] [expr {$dev($name,$end) - 0.21}] \
                [expr {$x + 0.18}] [expr {$dev($name,$end) + 0.21}]
        }
    }
}

# a substrate or well tie strip under a rail
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diff psubdiff; set cont psubdiffcont
    } else {
        set diff nsubdiff; set cont nsubdiffcont
    }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.17}] [expr {$y - 0.08}] [expr {$x2 - 0.17}] [expr {$y + 0.08}]
}

# the slice
load locfa_slice -silent
box 0 0 0 0

# left column: ladder half-segments at the slice edges, bias leg between
set ladder_pitch [expr {$size(lad_w) + 1.0}]
set left [expr {max(13.0, $size(lad_n) * $ladder_pitch + 2.0)}]
set ladder_x [expr {$left - 1.6 - ($size(lad_n) * $ladder_pitch - 1.0) / 2.0}]
set head_lo [expr {0.81 + $size(lad_l) / 2.0}]
set head_hi [expr {$height - $head_lo}]
set tap_x [expr {$ladder_x + ($size(lad_n) * $ladder_pitch - 1.0) / 2.0 - 0.5}]
for {set i 0} {$i < $size(lad_n)} {incr i} {
    set x [expr {$ladder_x + ($i - ($size(lad_n) - 1) / 2.0) * $ladder_pitch}]
    res xrlad_lo$i rppd $size(lad_w) $size(lad_l) $x $head_lo
    res xrlad_hi$i rppd $size(lad_w) $size(lad_l) $x $head_hi
}
set ladder_x1 [expr {$ladder_x - ($size(lad_n) * $ladder_pitch - 1.0) / 2.0 + 0.07}]
set ladder_x2 [expr {$ladder_x + ($size(lad_n) * $ladder_pitch - 1.0) / 2.0 - 0.07}]
set end_lo $dev(xrlad_lo0,bottom)
set end_hi $dev(xrlad_hi0,top)
set tap_lo $dev(xrlad_lo0,top)
set tap_hi $dev(xrlad_hi0,bottom)
rect metal2 $ladder_x1 0 $ladder_x2 [expr {$end_lo + 0.18}]
rect metal2 $ladder_x1 [expr {$end_hi - 0.18}] $ladder_x2 $height
rect metal2 $ladder_x1 [expr {$tap_lo - 0.18}] $ladder_x2 [expr {$tap_lo + 0.18}]
rect metal2 $ladder_x1 [expr {$tap_hi - 0.18}] $ladder_x2 [expr {$tap_hi + 0.18}]
label_at lad_lo metal2 $ladder_x 0.2
label_at lad_hi metal2 $ladder_x [expr {$height - 0.2}]

# the tap runs on metal4 between the two heads, clear of the channel
foreach y [list $tap_lo $tap_hi] {
    via via2 $tap_x $y x
    via via3 $tap_x $y x
    rect metal3 [expr {$tap_x - 0.3}] [expr {$y - 0.18}] [expr {$tap_x + 0.3}] [expr {$y + 0.18}]
}
vwire metal4 $tap_x $tap_lo $tap_hi 0.4
label_at tap metal4 $tap_x [expr {$height / 2.0}]

# bias leg: resistors on the left, switches and mirror on a local ground strip
set bias_floor 4.0
set bias_row 4.9
tie p 3.6 [expr {$left - 0.2}] $bias_floor
rect metal1 3.6 [expr {$bias_floor - 0.3}] [expr {$left - 0.2}] [expr {$bias_floor + 0.3}]
rect metal1 [expr {$left - 1.2}] [lindex $avss_rail 0] [expr {$left - 0.6}] [expr {$bias_floor + 0.3}]
res xrbias rppd $size(rbias_w) $size(rbias_l) 1.2 [expr {5.0 + $size(rbias_l) / 2.0}]
res xrpre_bias rppd $size(pre_bias_w) $size(pre_bias_l) 2.6 [expr {5.0 + $size(pre_bias_l) / 2.0}]
set x 4.6
foreach {name w l} [list xbias_cas $size(bias_w) $size(bias_l) xbias_ref $size(bias_w) $size(bias_l) \
        xpd_bias_foot $size(pd_bias_w) $size(pd_l) xpd_ib $size(pd_clamp_w) $size(pd_l) xpd_nbias $size(pd_clamp_w) $size(pd_l)] {
    mos $name nmos $w $l 1 $x [expr {$bias_row + $w / 2.0}]
    set x [expr {$x + 1.6}]
}
proc floor {name k} {
    global dev bias_floor
    set x [col $name $k]
    rect metal1 [expr {$x - 0.13}] $bias_floor [expr {$x + 0.13}] $dev($name,via)
}
sd xbias_cas 0 1 nbias
sd xbias_cas 1 5 bias_cas
gate xbias_cas [expr {[col xbias_cas 1] + 0.5}] 7 ib
sd xbias_ref 0 5 bias_cas
sd xbias_ref 1 6 bias_foot
gate xbias_ref [expr {[col xbias_ref 1] + 0.5}] 1 nbias
sd xpd_bias_foot 0 6 bias_foot
floor xpd_bias_foot 1
gate xpd_bias_foot [expr {[col xpd_bias_foot 1] + 0.5}] 0 pdb
sd xpd_ib 0 7 ib
floor xpd_ib 1
gate xpd_ib [expr {[col xpd_ib 1] + 0.5}] 2 pd
sd xpd_nbias 0 1 nbias
floor xpd_nbias 1
gate xpd_nbias [expr {[col xpd_nbias 1] + 0.5}] 2 pd

# resistor heads carry their own via1, so only metal2 is added
proc head {name end x index net} {
    global dev
    set y $dev($name,$end)
    rect metal2 [expr {min($x, $dev($name,x)) - 0.1}] [expr {$y - 0.1}] \
        [expr {max($x, $dev($name,x)) + 0.1}] [expr {$y + 0.1}]
    stub $x $y $index $net ""
}
head xrbias bottom 1.2 7 ib
head xrpre_bias bottom 2.6 8 pre_bias
rect metal2 1.1 [expr {$dev(xrpre_bias,top) - 0.1}] 2.7 [expr {$dev(xrpre_bias,top) + 0.1}]
vwire metal2 1.2 $dev(xrbias,top) $dev(xrpre_bias,top)
head xrbias top 1.9 1 nbias
label_at ib metal3 4.0 [track 7]

# preamp input pair, turned so that its fingers run along x
# fingers from the top: dummy, A A B B B B A A (repeated), dummy, where A is
# xpre_in (vin, pre_n) and B is xpre_ref (tap, pre_p); rows between fingers
# alternate source and drain, and the dummies are tied to the source
set pre_finger [expr {double($size(pre_w)) / $size(pre_nf)}]
set pre_units [expr {$size(pre_nf) / 4}]
set pre_count [expr {8 * $pre_units + 2}]
set pre_pitch [expr {$size(pre_l) + 0.38}]
set pre_gate_x [expr {$left + 1.0}]
set pre_x [expr {$pre_gate_x + $pre_finger / 2.0 + 0.45}]
set pre_y [expr {$bottom_row + ($pre_count * $pre_pitch + 0.3) / 2.0}]
set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pre_finger l $size(pre_l) nf $pre_count \
    topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
getcell $cell 90 child 0 0 parent ${pre_x}um ${pre_y}um
identify xpre
proc pre_row {k} {
    global pre_y pre_pitch pre_count
    return [expr {$pre_y - ($k - $pre_count / 2.0) * $pre_pitch}]
}
proc pre_finger_y {k} {
    global pre_y pre_pitch pre_count
    return [expr {$pre_y - ($k + 0.5 - $pre_count / 2.0) * $pre_pitch}]
}
set row_net {pre_tail pre_tail}
set finger_net {dummy}
for {set u 0} {$u < $pre_units} {incr u} {
    lappend row_net pre_n pre_tail pre_p pre_tail pre_p pre_tail pre_n pre_tail
    lappend finger_net a a b b b b a a
}
lappend row_net pre_tail
lappend finger_net dummy
set half [expr {$pre_finger / 2.0}]
set reach_x [expr {$half + 0.22}]
array set strap [list pre_tail [list [expr {$pre_x - $half + 0.8}] $pre_x [expr {$pre_x + $half - 0.8}]] \
    pre_n [list [expr {$pre_x - 0.4 * $half}]] pre_p [list [expr {$pre_x + 0.4 * $half}]]]
set y1 [expr {[pre_row [expr {$pre_count}]] - 0.2}]
set y2 [expr {[pre_row 0] + 0.2}]
foreach net {pre_tail pre_n pre_p} {
    foreach x $strap($net) {
        vwire metal2 $x $y1 $y2 0.3
    }
}
for {set k 0} {$k <= $pre_count} {incr k} {
    foreach x $strap([lindex $row_net $k]) {
        via via1 $x [pre_row $k] x
    }
}
stub $pre_x $y2 6 pre_tail ""
stub [lindex $strap(pre_n) 0] $y2 -5 pre_n ""
stub [lindex $strap(pre_p) 0] $y2 -1 pre_p ""

# gates: A from the left pads, B from the right pads, each on a metal2 strap
set gate_a [expr {$pre_x - $reach_x - 0.23}]
set gate_b [expr {$pre_x + $reach_x + 0.23}]
for {set k 0} {$k < $pre_count} {incr k} {
    set y [pre_finger_y $k]
    # unused pads are extended too, to the minimum metal1 area
    rect metal1 [expr {$pre_x - $reach_x - 0.08}] [expr {$y - 0.13}] [expr {$gate_a - 0.18}] [expr {$y + 0.13}]
    rect metal1 [expr {$pre_x + $reach_x + 0.08}] [expr {$y - 0.13}] [expr {$gate_b + 0.18}] [expr {$y + 0.13}]
    switch [lindex $finger_net $k] {
        a {via via1 $gate_a $y x}
        b {via via1 $gate_b $y x}
    }
}
vwire metal2 $gate_a [pre_finger_y [expr {$pre_count - 2}]] [pre_finger_y 1] 0.3
vwire metal2 $gate_b [pre_finger_y [expr {$pre_count - 2}]] [pre_finger_y 1] 0.3
stub $gate_b [pre_finger_y 1] 9 tap ""

# dummies: gate pad looped over the outer edge to the outer row
foreach {k row side} [list 0 0 1 [expr {$pre_count - 1}] $pre_count -1] {
    set y [pre_finger_y $k]
    set edge [expr {[pre_row $row] + $side * 0.5}]
    set xa [expr {$pre_x - $reach_x - 0.08}]
    rect metal1 $xa [expr {$y - 0.13}] [expr {$xa + 0.16}] [expr {$edge + 0.15 * $side}]
    rect metal1 $xa [expr {$edge - 0.15}] [expr {$pre_x - $half + 1.0}] [expr {$edge + 0.15}]
    rect metal1 [expr {$pre_x - $half + 0.74}] [pre_row $row] [expr {$pre_x - $half + 1.0}] $edge
}

# vin comes down from its bus onto the A strap
set vin_x $gate_a
via via2 $vin_x $pre_y x
via via3 $vin_x $pre_y x
rect metal3 [expr {$vin_x - 0.3}] [expr {$pre_y - 0.18}] [expr {$vin_x + 0.3}] [expr {$pre_y + 0.18}]
vwire metal4 $vin_x 0 $height 0.6
label_at vin metal4 $vin_x [expr {$height / 2.0}]
via via3 $tap_x [track 9] x
reach 9 tap $tap_x

# preamp tail and its power-down switch
set pitch [expr {$size(pre_tail_l) + 0.38}]
set x [expr {$gate_b + 0.65 + $size(pre_tail_nf) / 2.0 * $pitch}]
set finger [expr {double($size(pre_tail_w)) / $size(pre_tail_nf)}]
mos xpre_tail nmos $size(pre_tail_w) $size(pre_tail_l) $size(pre_tail_nf) $x [expr {$bottom_row + $finger / 2.0}]
for {set k 0} {$k <= $size(pre_tail_nf)} {incr k} {
    if {$k % 2 == 0} {sd xpre_tail $k 6 pre_tail} else {sd xpre_tail $k 5 pre_foot}
}
set x [expr {[col xpre_tail $size(pre_tail_nf)] + 0.5}]
gate xpre_tail $x 8 pre_bias
set finger [expr {double($size(pd_pre_w)) / $size(pd_pre_nf)}]
set x [expr {$x + 0.5 + $size(pd_pre_nf) / 2.0 * ($size(pd_l) + 0.38)}]
mos xpd_pre_foot nmos $size(pd_pre_w) $size(pd_l) $size(pd_pre_nf) $x [expr {$bottom_row + $finger / 2.0}]
for {set k 0} {$k <= $size(pd_pre_nf)} {incr k} {
    if {$k % 2 == 0} {sd xpd_pre_foot $k 5 pre_foot} else {rail xpd_pre_foot $k}
}
set x [expr {[col xpd_pre_foot $size(pd_pre_nf)] + 0.5}]
gate xpd_pre_foot $x 0 pdb

# preamp loads: two rows of rsil segments in series, side by side, their
# free ends meeting in the middle at the bottom
set segments $size(pre_load_seg)
set segment [expr {double($size(pre_load_l)) / $segments}]
set load_x [expr {$x + 1.4}]
set load_y [expr {2.4 + $segment / 2.0}]
for {set k 0} {$k < 2 * $segments} {incr k} {
    res xrpre_$k rsil $size(pre_load_w) $segment [expr {$load_x + 1.2 * $k}] $load_y
}
proc jumper {a b end} {
    global dev
    set y $dev($a,$end)
    rect metal1 [expr {$dev($a,x) - 0.23}] [expr {$y - 0.105}] [expr {$dev($b,x) + 0.23}] [expr {$y + 0.105}]
}
proc supply {name} {
    global dev avdd_rail
    set x $dev($name,x)
    rect metal1 [expr {$x - 0.23}] [expr {$dev($name,top) - 0.1}] [expr {$x + 0.23}] [expr {[lindex $avdd_rail 0] + 0.1}]
}
for {set k 0} {$k < $segments - 1} {incr k} {
    set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
    jumper xrpre_$k xrpre_[expr {$k + 1}] $end
    set j [expr {2 * $segments - 1 - $k}]
    jumper xrpre_[expr {$j - 1}] xrpre_$j $end
}
supply xrpre_0
supply xrpre_[expr {2 * $segments - 1}]
set last_n xrpre_[expr {$segments - 1}]
set last_p xrpre_$segments
set end [expr {$segments % 2 == 1 ? "bottom" : "top"}]
head $last_n $end [expr {$dev($last_n,x) - 0.6}] -5 pre_n
head $last_p $end [expr {$dev($last_p,x) + 0.6}] -1 pre_p
set stage_x [expr {$dev(xrpre_[expr {2 * $segments - 1}],x) + 1.5}]

# a latch stage: pairs, clock switches, tail and power-down switch on the
# bottom row, loads standing above them
# island NAME FINGER L X: two fingers sharing a source, gates brought out
# on either side
proc island {name finger l x {options {}}} {
    global bottom_row
    mos $name nmos [expr {2.0 * $finger}] $l 2 $x [expr {$bottom_row + $finger / 2.0}] 0 \
        [list conn_gates 0 {*}$options]
}
proc island_wire {name left drain_left source drain_right right} {
    # each argument is {track net}
    gate $name [expr {[col $name 0] - 0.5}] {*}$left 0
    sd $name 0 {*}$drain_left
    sd $name 1 {*}$source
    sd $name 2 {*}$drain_right
    gate $name [expr {[col $name 2] + 0.5}] {*}$right 1
}
# an island of the first latch: drains taken from the top of their columns,
# gates brought out REACH beside them, the source left to a strap
proc pair_wire {name left drain_left drain_right right reach {reach_right {}}} {
    global dev
    if {$reach_right eq {}} {
        set reach_right $reach
    }
    gate $name [expr {[col $name 0] - $reach}] {*}$left 0
    stub [col $name 0] $dev($name,high) {*}$drain_left
    stub [col $name 2] $dev($name,high) {*}$drain_right
    gate $name [expr {[col $name 2] + $reach_right}] {*}$right 1
}
# island origin that puts its first column at x
proc island_at {l x} {
    return [expr {$x + $l + 0.38}]
}
# straps below the bottom row join the pair sources to the clock switches,
# so that no source wire passes a drain: strap1 on metal1 from the column
# ends, strap2 on metal2 over the avss rail from vias at the column feet
proc strap1 {y columns} {
    global dev
    set xs {}
    foreach {name k} $columns {
        set x [col $name $k]
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.1}] [expr {$x + 0.08}] [expr {$dev($name,foot) + 0.05}]
        lappend xs $x
    }
    hwire metal1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.08}] [expr {[tcl::mathfunc::max {*}$xs] + 0.08}] 0.2
}
proc strap2 {y columns} {
    global dev
    set xs {}
    foreach {name k} $columns {
        set x [col $name $k]
        set foot $dev($name,foot)
        via via1 $x $foot
        vwire metal2 $x [expr {$y - 0.13}] [expr {$foot + 0.18}] 0.26
        lappend xs $x
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] 0.26
}
# dummy gate stripes on field oxide at the ends of a matched row
proc dummy_poly {name side} {
    global dev size
    set l [expr {$dev($name,pitch) - 0.38}]
    if {$side < 0} {
        set x [expr {[col $name 0] - 0.22 - $l / 2.0}]
    } else {
        set x [expr {[col $name $dev($name,nf)] + 0.22 + $l / 2.0}]
    }
    rect poly [expr {$x - $l / 2.0}] [expr {$dev($name,bottom) - 0.18}] \
        [expr {$x + $l / 2.0}] [expr {$dev($name,top) + 0.18}]
}
# width and finger count of a device, from its own entry where it has one
proc own_size {shared own} {
    global size
    if {[info exists size(${own}_w)]} {
        return [list $size(${own}_w) $size(${own}_nf)]
    }
    return [list $size(${shared}_w) $size(${shared}_nf)]
}
proc stage_tail {stage x} {
    global size bottom_row
    lassign [own_size tail ${stage}_tail] w nf
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$size(tail_l) + 0.38}]
    set x [expr {$x + $nf / 2.0 * $pitch}]
    mos x${stage}_tail nmos $w $size(tail_l) $nf $x [expr {$bottom_row + $finger / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {sd x${stage}_tail $k 6 ${stage}_tail} else {sd x${stage}_tail $k 5 ${stage}_foot}
    }
    set x [expr {[col x${stage}_tail $nf] + 0.5}]
    gate x${stage}_tail $x 1 nbias
    lassign [own_size pd_foot pd_${stage}_foot] w nf
    set finger [expr {double($w) / $nf}]
    set x [expr {$x + 0.5 + $nf / 2.0 * ($size(pd_l) + 0.38)}]
    mos xpd_${stage}_foot nmos $w $size(pd_l) $nf $x [expr {$bottom_row + $finger / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {sd xpd_${stage}_foot $k 5 ${stage}_foot} else {rail xpd_${stage}_foot $k}
    }
    set x [expr {[col xpd_${stage}_foot $nf] + 0.5}]
    gate xpd_${stage}_foot $x 0 pdb
    return $x
}
# loads stand low over their latch, the bottom heads at y just above the
# output tracks, and hang from the avdd rail on metal1
proc low_loads {stage xn xp y n p} {
    global size
    foreach {side x output} [list n $xn $n p $xp $p] {
        set name xr${stage}_$side
        res $name rppd $size(${stage}_load_w) $size(${stage}_load_l) $x $y bottom
        supply $name
        head $name bottom $x {*}$output
    }
}

# l1: tail, power-down switch and clock switches ahead of the pairs, so that
# the outputs run over the pairs alone on their way to l2
set x [stage_tail l1 [expr {$stage_x + 0.8}]]
set x [expr {$x + 1.3}]
island xl1_clk $size(l1_clk_w) $size(l1_clk_l) [island_at $size(l1_clk_l) $x]
gate xl1_clk [expr {[col xl1_clk 0] - 0.5}] 4 ckb 0
sd xl1_clk 1 6 l1_tail
gate xl1_clk [expr {[col xl1_clk 2] + 0.5}] 3 ck 1

# track pair, ABBA, pre_n on the gate stub shared between the islands; pre_p
# climbs from its lane to -7 on the first gate stub
# Gate stubs stand REACH beside the drains, twice the stub pitch, which
# halves their coupling to the outputs.
set reach 0.8
set w [expr {$size(l1_track_w) / 2.0}]; set l $size(l1_track_l)
set x [expr {[col xl1_clk 2] + 2.0 + $reach}]
island xl1_track_a $w $l [island_at $l $x] [list diffcov $size(l1_cover)]
set x [expr {[col xl1_track_a 2] + 2.0 * $reach}]
island xl1_track_b $w $l [island_at $l $x] [list diffcov $size(l1_cover)]
pair_wire xl1_track_a {-7 pre_p} {-9 l1_n} {-3 l1_p} {-5 pre_n} $reach
pair_wire xl1_track_b {-5 pre_n} {-3 l1_p} {-9 l1_n} {-7 pre_p} $reach
set pre_p_x [expr {[col xl1_track_a 0] - $reach}]
stub $pre_p_x $dev(xl1_track_a,gate) -1 pre_p ""
dummy_poly xl1_track_a -1
dummy_poly xl1_track_b 1

# cross pair, ABBA, l1_p on the gate stub shared between the islands
# The shared stub drops from the gate row to track -3 and the l1_n drains
# beside it drop to track -9, so that the two never run side by side. The
# outer l1_n stubs cross the whole row beside the l1_p drains and stand OUTER
# away from them.
set outer 1.4
set w [expr {$size(l1_cross_w) / 2.0}]; set l $size(l1_cross_l)
set x [expr {[col xl1_track_b 2] + $reach + 1.0 + $outer}]
island xl1_cross_a $w $l [island_at $l $x] [list diffcov $size(l1_cover)]
set x [expr {[col xl1_cross_a 2] + 2.0 * $reach}]
island xl1_cross_b $w $l [island_at $l $x] [list diffcov $size(l1_cover)]
pair_wire xl1_cross_a {-9 l1_n} {-3 l1_p} {-9 l1_n} {-3 l1_p} $outer $reach
pair_wire xl1_cross_b {-3 l1_p} {-9 l1_n} {-3 l1_p} {-9 l1_n} $reach $outer
dummy_poly xl1_cross_a -1
dummy_poly xl1_cross_b 1
strap1 2.15 {xl1_clk 0 xl1_track_a 1 xl1_track_b 1}
strap2 1.0 {xl1_clk 2 xl1_cross_a 1 xl1_cross_b 1}

# loads over the last l1_n stub and the shared l1_p stub, where their head
# stubs join stubs of their own net
set y [expr {max([track -5], $dev(xl1_cross_a,top) + 0.9)}]
low_loads l1 [expr {[col xl1_cross_b 2] + $outer}] [expr {[col xl1_cross_a 2] + $reach}] $y {-9 l1_n} {-3 l1_p}

# l2, its track pair between its neutralising devices, so that both l1
# outputs end at the track pair; neut_p shares the cross pair's last l1_n
# stub and neut_n the track pair's l1_p stub
# Under the l1 tracks the l2 outputs leave their drains downwards and run
# below the row to the cross pair, so that no l2 wire crosses an l1 one.
set x [expr {[col xl1_cross_b 2] + $outer + $reach}]
mos xl2_neut_p nmos $size(l2_neut_w) $size(l2_neut_l) 1 [expr {$x + 0.255}] [expr {$bottom_row + $size(l2_neut_w) / 2.0}]
gate xl2_neut_p [expr {[col xl2_neut_p 0] - $reach}] -9 l1_n
set x [expr {[col xl2_neut_p 1] + 2.0 * $reach}]
island xl2_track $size(l2_track_w) $size(l2_track_l) [island_at $size(l2_track_l) $x]
gate xl2_track [expr {[col xl2_track 0] - $reach}] -9 l1_n 0
sd xl2_track 1 7 l2_track
gate xl2_track [expr {[col xl2_track 2] + $reach}] -3 l1_p 1
set x [expr {[col xl2_track 2] + 2.0 * $reach}]
mos xl2_neut_n nmos $size(l2_neut_w) $size(l2_neut_l) 1 [expr {$x + 0.255}] [expr {$bottom_row + $size(l2_neut_w) / 2.0}]
gate xl2_neut_n [expr {[col xl2_neut_n 0] - $reach}] -3 l1_p
set x [expr {[col xl2_neut_n 1] + 2.0 * $reach + 0.5}]
island xl2_cross $size(l2_cross_w) $size(l2_cross_l) [island_at $size(l2_cross_l) $x]
gate xl2_cross [expr {[col xl2_cross 0] - $reach}] -5 l2_p 0
sd xl2_cross 0 -7 l2_n
sd xl2_cross 2 -5 l2_p
gate xl2_cross [expr {[col xl2_cross 2] + $reach}] -7 l2_n 1
strap1 2.15 {xl2_neut_p 0 xl2_neut_p 1 xl2_track 2 xl2_cross 0}
strap2 1.0 {xl2_track 0 xl2_neut_n 0 xl2_neut_n 1 xl2_cross 2}

# l2 clock switches, tail and power-down switch; the cross pair's source
# reaches its switch below the row, which frees the column above it for a
# load, and the other load stands in a gap before the switches
set load_x [expr {[col xl2_cross 2] + $reach + 0.75}]
set x [expr {$load_x + 0.75 + 0.5}]
island xl2_clk $size(l2_clk_w) $size(l2_clk_l) [island_at $size(l2_clk_l) $x]
gate xl2_clk [expr {[col xl2_clk 0] - 0.5}] 3 ck 0
sd xl2_clk 0 7 l2_track
sd xl2_clk 1 6 l2_tail
gate xl2_clk [expr {[col xl2_clk 2] + 0.5}] 4 ckb 1
strap1 2.15 {xl2_cross 1 xl2_clk 2}
low_loads l2 [col xl2_cross 1] $load_x [track -8] {-7 l2_n} {-5 l2_p}
set x [stage_tail l2 [expr {[col xl2_clk 2] + 1.15}]]

# l3, its sources on straps below the row so that the loads stand over the
# source columns
set x [expr {$x + 1.8}]
island xl3_track $size(l3_track_w) $size(l3_track_l) $x
gate xl3_track [expr {[col xl3_track 0] - 0.5}] -5 l2_p 0
sd xl3_track 0 -1 l3_n
sd xl3_track 2 -3 l3_p
gate xl3_track [expr {[col xl3_track 2] + 0.5}] -7 l2_n 1
set x [expr {$x + 2.6}]
island xl3_cross $size(l3_cross_w) $size(l3_cross_l) $x
gate xl3_cross [expr {[col xl3_cross 0] - 0.5}] -3 l3_p 0
sd xl3_cross 0 -1 l3_n
sd xl3_cross 2 -3 l3_p
gate xl3_cross [expr {[col xl3_cross 2] + 0.5}] -1 l3_n 1
set x [expr {$x + 2.6}]
island xl3_clk $size(l3_clk_w) $size(l3_clk_l) $x
gate xl3_clk [expr {[col xl3_clk 0] - 0.5}] 4 ckb 0
sd xl3_clk 1 6 l3_tail
gate xl3_clk [expr {[col xl3_clk 2] + 0.5}] 3 ck 1
strap1 2.15 {xl3_track 1 xl3_clk 0}
strap2 1.0 {xl3_cross 1 xl3_clk 2}
low_loads l3 [col xl3_track 1] [col xl3_cross 1] [track -6] {-1 l3_n} {-3 l3_p}
set x [stage_tail l3 [expr {[col xl3_clk 2] + 1.15}]]

# cml to cmos and hold latch: an NMOS row and a PMOS row, each device with
# its own pair of stubs, the PMOS slots between the NMOS ones
set x [expr {$x + 1.8}]
island xcc_in $size(cc_in_w) $size(logic_l) $x
island_wire xcc_in {-3 l3_p} {10 cc_p} {5 cc_tail} {11 cc_n} {-1 l3_n}
set logic_x [expr {$x + 2.2}]

# name type w l drain source gate, each a {track net} or avss/avdd
set lower [list \
    xcc_tail $size(cc_tail_w) $size(cc_tail_l) {5 cc_tail} {6 cc_foot} {1 nbias} \
    xpd_cc_foot $size(pd_cc_w) $size(logic_l) {6 cc_foot} avss {0 pdb} \
    xcc_sink_ref $size(cc_sink_ref_w) $size(logic_l) {7 cc_mirror} avss {7 cc_mirror} \
    xpd_cc_mirror $size(pd_cc_clamp_w) $size(logic_l) {7 cc_mirror} avss {2 pd} \
    xcc_sink $size(cc_sink_w) $size(logic_l) {8 cc_out} avss {7 cc_mirror} \
    xcc_inv_n $size(cc_inv_n_w) $size(logic_l) {13 dec} avss {8 cc_out} \
    xhl_pass_n $size(hl_pass_n_w) $size(logic_l) {13 dec} {14 held} {3 ck} \
    xhl_keep_n $size(hl_keep_n_w) $size(logic_l) {16 keep} {14 held} {4 ckb} \
    xhl_inv_n $size(hl_inv_n_w) $size(logic_l) {15 held_n} avss {14 held} \
    xhl_fb_n $size(hl_fb_n_w) $size(logic_l) {16 keep} avss {15 held_n} \
    xhl_nor_n1 $size(hl_nor_n1_w) $size(logic_l) {17 t} avss {15 held_n} \
    xhl_nor_n2 $size(hl_nor_n2_w) $size(logic_l) {17 t} avss {2 pd} \
]
set upper [list \
    xcc_load_p $size(cc_load_w) $size(logic_l) {10 cc_p} avdd {10 cc_p} \
    xcc_load_n $size(cc_load_w) $size(logic_l) {11 cc_n} avdd {11 cc_n} \
    xcc_copy $size(cc_load_w) $size(logic_l) {7 cc_mirror} avdd {10 cc_p} \
    xpd_cc_p $size(pd_cc_clamp_w) $size(logic_l) {10 cc_p} avdd {0 pdb} \
    xpd_cc_n $size(pd_cc_clamp_w) $size(logic_l) {11 cc_n} avdd {0 pdb} \
    xcc_up $size(cc_up_w) $size(logic_l) {8 cc_out} avdd {11 cc_n} \
    xpd_cc_out $size(pd_cc_clamp_w) $size(logic_l) {8 cc_out} avdd {0 pdb} \
    xcc_inv_p $size(cc_inv_p_w) $size(logic_l) {13 dec} avdd {8 cc_out} \
    xhl_pass_p $size(hl_pass_p_w) $size(logic_l) {13 dec} {14 held} {4 ckb} \
    xhl_keep_p $size(hl_keep_p_w) $size(logic_l) {16 keep} {14 held} {3 ck} \
    xhl_inv_p $size(hl_inv_p_w) $size(logic_l) {15 held_n} avdd {14 held} \
    xhl_fb_p $size(hl_fb_p_w) $size(logic_l) {16 keep} avdd {15 held_n} \
    xhl_nor_p1 $size(hl_nor_p_w) $size(logic_l) {18 t_stack} avdd {2 pd} \
    xhl_nor_p2 $size(hl_nor_p_w) $size(logic_l) {17 t} {18 t_stack} {15 held_n} \
]
proc logic {name type w l x drain source gate} {
    global bottom_row top_row
    if {$type eq "nmos"} {
        mos $name nmos $w $l 1 $x [expr {$bottom_row + $w / 2.0}]
    } else {
        mos $name pmos $w $l 1 $x [expr {$top_row - $w / 2.0}] 1
    }
    sd $name 0 {*}$drain
    if {$source in {avss avdd}} {rail $name 1} else {sd $name 1 {*}$source}
    gate $name [expr {[col $name 1] + 0.5}] {*}$gate
}
set x $logic_x
foreach {name w l drain source gate} $lower {
    logic $name nmos $w $l $x $drain $source $gate
    set x [expr {$x + 3.2}]
}
set x [expr {$logic_x + 1.6}]
foreach {name w l drain source gate} $upper {
    logic $name pmos $w $l $x $drain $source $gate
    set x [expr {$x + 3.2}]
}
set width [expr {ceil(($x + 0.2) * 100.0) / 100.0}]

# the PMOS row sits in one well, tied under the avdd rail
set well_x1 [expr {$logic_x + 0.4}]
rect nwell $well_x1 [expr {$top_row - 2.0 - 0.9}] [expr {$width - 0.3}] [expr {[lindex $avdd_rail 1] + 0.2}]
tie n [expr {$well_x1 + 0.5}] [expr {$width - 0.8}] [expr {([lindex $avdd_rail 0] + [lindex $avdd_rail 1]) / 2.0}]

# rails, with the substrate tied under the avss rail
set rail_x1 [expr {$left - 1.2}]
set rail_x2 [expr {$width - 0.3}]
rect metal1 $rail_x1 [lindex $avss_rail 0] $rail_x2 [lindex $avss_rail 1]
rect metal1 $rail_x1 [lindex $avdd_rail 0] $rail_x2 [lindex $avdd_rail 1]
tie p [expr {$rail_x1 + 0.3}] [expr {$rail_x2 - 0.3}] [expr {([lindex $avss_rail 0] + [lindex $avss_rail 1]) / 2.0}]

# buses across the slice on metal4, tapped down to their tracks or rails
proc bus {net x width} {
    global height
    vwire metal4 $x 0 $height $width
    label_at $net metal4 $x [expr {$height / 2.0}]
}
proc power {net x y} {
    rect metal2 [expr {$x - 0.68}] [expr {$y - 0.18}] [expr {$x + 0.68}] [expr {$y + 0.18}]
    rect metal3 [expr {$x - 0.68}] [expr {$y - 0.18}] [expr {$x + 0.68}] [expr {$y + 0.18}]
    foreach dx {-0.5 0 0.5} {
        via via1 [expr {$x + $dx}] $y
        via via2 [expr {$x + $dx}] $y
        via via3 [expr {$x + $dx}] $y
    }
}
set bus_x [expr {$stage_x - 0.9}]
foreach {net index} {pdb 0 pd 2 ck 3 ckb 4} {
    set bus_x [expr {$bus_x - 0.9}]
    bus $net $bus_x 0.5
    via via3 $bus_x [track $index] x
    reach $index $net $bus_x
}
set avss_x [expr {$bus_x - 2.4}]
bus avss $avss_x 1.6
power avss $avss_x [expr {([lindex $avss_rail 0] + [lindex $avss_rail 1]) / 2.0}]
set avdd_x [expr {$logic_x - 1.2}]
bus avdd $avdd_x 1.6
power avdd $avdd_x [expr {([lindex $avdd_rail 0] + [lindex $avdd_rail 1]) / 2.0}]

tracks
label_at t metal3 [tcl::mathfunc::max {*}$span(17,t)] [track 17]

# the abutment box is the slice pitch, given in microns
select top cell
property FIXED_BBOX [list 0 0 $width $height]
puts [format "locfa_slice: width %.3f um, height %.3f um" $width $height]

# written as it comes from Magic; layout/fix_gds.py adds what Magic leaves out
file mkdir build/layout
gds write build/layout/locfa_slice.magic.gds
quit -noprompt
