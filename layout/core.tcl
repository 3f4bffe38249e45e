# klondike-column core: two pixels and the column amplifier, drawn from the kit's device generators
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/gds/core.gds"}]

# Capacitance added on each FD (fF), drawn as a square m2 plate between vss plates on m1 and m3. The
# side is solved from the area and edge capacitance of the stack and the share of the plate's link, all
# three fitted to Magic's extraction of this layout. The pixel holds about 0.34 to 3.47 fF.
set fd_plate_ff 2.0
set plate_area_af 213.5
set plate_edge_af 98.5
set plate_link_af 200.0
set plate_side [expr {(sqrt((2 * $plate_edge_af) ** 2 + $plate_area_af * ($fd_plate_ff * 1000 - $plate_link_af)) \
    - 2 * $plate_edge_af) / $plate_area_af}]
set plate_side [expr {round($plate_side * 100) / 100.0}]
set pixel_width 6.0

drc off
units internal
snap internal
cellname create core
load core

# units and painting
proc um {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Every net runs on m3 tracks in the channels between rows, and each track ends on the net's own m2
# riser at the edge of the core, so m2 stubs never cross another net's m2.
set tracks [dict create]

proc track_at {net y x} {
    global tracks
    dict lappend tracks $net [list $y $x]
}

proc stub {net x y0 ytrack} {
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $ytrack
    via2 $x $ytrack
    track_at $net $ytrack $x
}

# device cells, one per parameter set
set cells [dict create]
proc device {model w l nf args} {
    global cells
    set key [list $model $w $l $nf {*}$args]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf {*}$args]
        dict set cells $key $name
    }
    load core
    return [dict get $cells $key]
}

proc place {inst cell cx cy} {
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $cell child 0 0 parent [um $cx] [um $cy]
    identify $inst
}

# guard ring half sizes of the generator (ring centre line) and finger pitch
proc half_width {l nf} { expr {$nf * ($l + 0.29) / 2.0 + 0.57} }
proc half_height {model w} { expr {$w / 2.0 + ([string match p* $model] ? 0.655 : 0.63)} }
proc diff_offset {model} { expr {[string match p* $model] ? 0.18 : 0.155} }
proc gate_offset {model w} { expr {[diff_offset $model] - $w / 2.0 - ([string match p* $model] ? 0.32 : 0.275)} }

# One row of MOS cells, tops aligned, rings tied along the top. Sources and drains go up to the
# channel above, gates go down to the channel below. Entry: name model w l nf gate body stripe nets.
proc mos_row {x0 ytop gap devices sd_channel gate_channel} {
    set x $x0
    set ybot $ytop
    set rail {}
    foreach d $devices {
        lassign $d inst model w l nf gate body nets
        set hw [half_width $l $nf]
        set hh [half_height $model $w]
        set cx [expr {$x + $hw}]
        set cy [expr {$ytop - $hh}]
        place $inst [device $model $w $l $nf topc 0 viagt 100] $cx $cy
        set pitch [expr {$l + 0.29}]

        # sources and drains
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set vy [expr {$cy + [diff_offset $model] + $w / 2.0 - 0.16}]
            via1 $sx $vy
            stub [lindex $nets $i] $sx $vy [dict get $sd_channel [lindex $nets $i]]
        }

        # gates joined along the bottom pads
        set gy [expr {$cy + [gate_offset $model $w]}]
        set g0 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
        set g1 [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
        rect metal1 [expr {$g0 - $l / 2.0 + 0.05}] [expr {$gy - 0.115}] [expr {$g1 + $l / 2.0 - 0.05}] [expr {$gy + 0.115}]
        set gx [expr {$cx + (int($nf / 2) + 0.5 - $nf / 2.0) * $pitch}]
        set vy [expr {$cy - $hh - 0.35}]
        rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $vy
        via1 $gx $vy
        stub $gate $gx $vy [dict get $gate_channel $gate]

        lappend rail [list $body [expr {$cx - $hw}] [expr {$cx + $hw}] [expr {$cy - $hh}]]
        set ybot [expr {min($ybot, $cy - $hh)}]
        set x [expr {$cx + $hw + $gap}]
    }

    # neighbours on one body share a ring rail and a well
    set segments {}
    foreach r $rail {
        lassign $r body left right bottom
        if {[llength $segments] && [lindex $segments end 0] eq $body} {
            lset segments end 2 $right
            lset segments end 3 [expr {min($bottom, [lindex $segments end 3])}]
        } else {
            lappend segments $r
        }
    }

    foreach s $segments {
        lassign $s body left right bottom
        if {[string match p* [lindex $devices 0 1]]} {
            rect nwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$ytop + 0.265}]
        }
        rect metal1 [expr {$left + 0.02}] [expr {$ytop - 0.115}] [expr {$right - 0.02}] [expr {$ytop + 0.115}]
        via1 [expr {$right - 0.1}] $ytop
        stub $body [expr {$right - 0.1}] $ytop [dict get $sd_channel $body]
    }
    return [list $x $ybot]
}

# Channel: nets on m3 tracks from y upwards, and m2 risers, at the least pitch with a via2 on each
set pitch 0.7

proc channel {y nets} {
    global pitch
    set c [dict create]
    set i 0
    foreach n $nets {
        dict set c $n [expr {$y + $pitch * $i}]
        incr i
    }
    return $c
}

# Pixel: transfer gate and reset are the two fingers of one device, so FD is their shared drain and
# one short m1 drop to the follower's gate below. Returns the top of the pixel's tracks.
proc pixel {x0 ybase k} {
    global pitch plate_side pixel_width
    set pair [device nfet_01v8 0.42 0.15 2 topc 1 botc 0 viagt 0 viagl 100]
    set follower [device pfet_01v8 0.42 0.15 1 topc 1 botc 0 viagt 0 viagb 100]
    set select [device nfet_01v8 0.42 0.15 1 topc 0 viagt 100]

    # tracks below, then follower and row select, then the pair
    set below [channel $ybase [list tg$k rs$k col vss]]
    set yrs [expr {$ybase + $pitch * 3 + 0.55 + 1.19}]
    set dyb [expr {$yrs + 0.155}]
    set ysf [expr {$dyb + 0.18}]
    set ypair [expr {$ysf + 0.865 + 0.7 + 0.995}]
    set xpair [expr {$x0 + 1.3}]
    set xsf [expr {$xpair + 0.12}]
    set xrs [expr {$xsf + 2.58}]
    place xpair$k $pair $xpair $ypair
    place xsf$k $follower $xsf $ysf
    place xrs$k $select $xrs $yrs
    set above [channel [expr {$ypair + 1.345 + 0.75}] [list rst$k vrst]]

    # floating diffusion
    rect metal1 [expr {$xpair + 0.05}] $ypair [expr {$xpair + 0.19}] [expr {$ysf + 0.35}]
    box values [um [expr {$xpair + 0.1}]] [um [expr {$ypair - 0.6}]] [um [expr {$xpair + 0.14}]] [um [expr {$ypair - 0.6}]]
    label fd$k c metal1
    port make

    # FD plate right of the pair, over row select. The vss plates reach 0.35 um past it on every side,
    # the m1 plate landing on the select's ring and the m3 plate on the vss stub.
    set overhang 0.35
    set px0 [expr {$xpair + 1.25}]
    set py0 [expr {$yrs + 1.2}]
    set px1 [expr {$px0 + $plate_side}]
    set py1 [expr {$py0 + $plate_side}]
    if {$plate_side < 0.3 || $px1 + $overhang > $x0 + $pixel_width} {
        error "an FD plate side of $plate_side um is outside what the pixel holds"
    }
    rect metal2 $px0 $py0 $px1 $py1
    rect metal1 [expr {$px0 - $overhang}] [expr {$py0 - $overhang}] [expr {$px1 + $overhang}] [expr {$py1 + $overhang}]
    rect metal3 [expr {$px0 - $overhang}] [expr {$py0 - $overhang}] [expr {$px1 + $overhang}] [expr {$py1 + $overhang}]
    set ylink [expr {$ysf + 1.2}]
    via1 [expr {$xpair + 0.12}] $ylink
    rect metal2 [expr {$xpair + 0.12}] [expr {$ylink - 0.15}] $px0 [expr {$ylink + 0.15}]
    via2 [expr {$xrs + 0.69}] [expr {$yrs + 0.5}]
    rect metal3 [expr {$px0 - $overhang}] [expr {$yrs + 0.3}] [expr {$xrs + 0.89}] [expr {$py0 - $overhang}]

    # The photodiode is the bench's, at the transfer gate's source, so pd gets no wire: any
    # capacitance there would take the charge that the pinned well gives up.
    rect metal1 [expr {$xpair - 0.595}] [expr {$ypair - 0.1}] [expr {$xpair - 0.365}] [expr {$ypair + 0.1}]
    label pd$k c metal1
    port make

    # Reset level up, transfer gate down, reset gate up. The transfer gate's stub steps left and the
    # reset gate's pad keeps to the right of FD's contact, so that neither runs beside FD.
    via1 [expr {$xpair + 0.48}] [expr {$ypair + 0.05}]
    stub vrst [expr {$xpair + 0.48}] [expr {$ypair + 0.05}] [dict get $above vrst]
    rect metal1 [expr {$xpair - 0.76}] [expr {$ypair - 0.6}] [expr {$xpair - 0.3}] [expr {$ypair - 0.37}]
    via1 [expr {$xpair - 0.63}] [expr {$ypair - 0.52}]
    stub tg$k [expr {$xpair - 0.63}] [expr {$ypair - 0.52}] [dict get $below tg$k]
    rect metal1 [expr {$xpair + 0.095}] [expr {$ypair + 0.37}] [expr {$xpair + 0.385}] [expr {$ypair + 1.505}]
    via1 $xpair [expr {$ypair + 1.345}]
    stub rst$k $xpair [expr {$ypair + 1.345}] [dict get $above rst$k]
    via1 [expr {$xpair - 1.05}] $ypair
    stub vss [expr {$xpair - 1.05}] $ypair [dict get $below vss]

    # follower source and well on col, drain to row select, row select source on its ring
    rect metal1 [expr {$xsf - 0.335}] [expr {$ysf - 0.18}] [expr {$xsf - 0.105}] [expr {$ysf - 0.865}]
    via1 [expr {$xsf + 0.5}] [expr {$ysf - 0.865}]
    stub col [expr {$xsf + 0.5}] [expr {$ysf - 0.865}] [dict get $below col]
    rect metal1 [expr {$xsf + 0.105}] [expr {$dyb - 0.115}] [expr {$xrs - 0.105}] [expr {$dyb + 0.115}]
    rect metal1 [expr {$xrs + 0.105}] $dyb [expr {$xrs + 0.335}] [expr {$yrs + 0.84}]
    # Source strip and vss via joined in one piece: once the m1 plate on the ring is wider than 3 um, a
    # gap under 0.28 um between them breaks met1.3a.
    rect metal1 [expr {$xrs + 0.105}] [expr {$yrs + 0.68}] [expr {$xrs + 0.82}] [expr {$yrs + 1.0}]
    via1 [expr {$xrs + 0.69}] [expr {$yrs + 0.84}]
    stub vss [expr {$xrs + 0.69}] [expr {$yrs + 0.84}] [dict get $below vss]
    rect metal1 [expr {$xrs - 0.13}] [expr {$dyb - 0.485}] [expr {$xrs + 0.13}] [expr {$yrs - 1.19}]
    via1 $xrs [expr {$yrs - 1.19}]
    stub rs$k $xrs [expr {$yrs - 1.19}] [dict get $below rs$k]

    return [expr {[dict get $above vrst] + 0.5}]
}

# Capacitor array, 5 x 5 units: Cf in the centre, Cin around it, dummies on the outer ring with
# both plates on vss. Bottom plates (m3) join within each ring, top plates of the inner 3 x 3 (inn)
# join on m4 in the gaps between rows.
proc cap_array {x0 y0 channel} {
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.8 l 4.8]
    load core
    set px 7.86
    set py 6.4
    set nd 0
    set ni 0
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            set cx [expr {$x0 + 3.33 + $c * $px}]
            set cy [expr {$y0 + 2.6 + $r * $py}]
            if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
                place xcd[incr nd] $unit $cx $cy
                rect metal4 [expr {$cx + 1.4}] [expr {$cy - 1.0}] [expr {$cx + 2.9}] [expr {$cy + 1.0}]
                if {($r == 0 || $r == 4) && $c < 4} {
                    rect metal3 [expr {$cx + 3.3}] [expr {$cy - 1.5}] [expr {$cx + $px - 3.3}] [expr {$cy + 1.5}]
                }
                if {($c == 0 || $c == 4) && $r < 4} {
                    rect metal3 [expr {$cx - 1.5}] [expr {$cy + 2.5}] [expr {$cx + 1.5}] [expr {$cy + $py - 2.5}]
                }
            } elseif {$r == 2 && $c == 2} {
                place xcf $unit $cx $cy
            } else {
                place xcin[incr ni] $unit $cx $cy
                if {$r != 2 && $c < 3} {
                    rect metal3 [expr {$cx + 3.3}] [expr {$cy - 1.5}] [expr {$cx + $px - 3.3}] [expr {$cy + 1.5}]
                }
                if {$c != 2 && $r < 3} {
                    rect metal3 [expr {$cx - 1.5}] [expr {$cy + 2.5}] [expr {$cx + 1.5}] [expr {$cy + $py - 2.5}]
                }
            }
            if {$r >= 1 && $r < 3 && $c >= 1 && $c <= 3} {
                set tx [expr {$cx - 0.73}]
                rect metal4 [expr {$tx - 1.0}] [expr {$cy + 2.0}] [expr {$tx + 1.0}] [expr {$cy + $py - 2.0}]
            }
        }
    }

    # exits: vss straight down on m3, col and out on m2 under the bottom row, inn on m4 past the left edge
    set ybar [expr {$y0 + 2.6 + $py + 3.2}]
    set xl [expr {$x0 - 1.2}]
    rect metal4 $xl [expr {$ybar - 0.3}] [expr {$x0 + 3.33 + 3 * $px - 0.73 + 1.0}] [expr {$ybar + 0.3}]
    rect metal4 [expr {$xl - 0.2}] [expr {$ybar + 0.3}] [expr {$xl + 0.2}] [dict get $channel inn]
    via3 $xl [dict get $channel inn]
    track_at inn [dict get $channel inn] $xl

    set cx [expr {$x0 + 3.33 + 2 * $px}]
    rect metal3 [expr {$cx - 1.0}] $y0 [expr {$cx + 1.0}] [dict get $channel vss]
    track_at vss [dict get $channel vss] $cx
    foreach {net c r} {col 1 1 out 2 2} {
        set x [expr {$x0 + 3.33 + $c * $px + 2.25}]
        set y [expr {$y0 + 2.6 + $r * $py}]
        via2 $x $y
        stub $net $x $y [dict get $channel $net]
    }
}

# Auto-zero complement: inverter beside a tap cell, rails on vdd and vss
proc inverter {x0 ytop sd_channel gate_channel} {
    set y0 [expr {$ytop - 2.72}]
    foreach {cell x} [list sky130_fd_sc_hd__tapvpwrvgnd_1 $x0 sky130_fd_sc_hd__inv_1 [expr {$x0 + 0.46}]] {
        box values [um $x] [um $y0] [um $x] [um $y0]
        getcell $cell
    }
    set xi [expr {$x0 + 0.46}]
    foreach {net dx} {az 0.485 azb 0.935} {
        set x [expr {$xi + $dx}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 1.11}] [expr {$x + 0.085}] [expr {$y0 + 1.28}]
        via1 $x [expr {$y0 + 1.195}]
        stub $net $x [expr {$y0 + 1.195}] [dict get $gate_channel $net]
    }
    rect metal1 [expr {$x0 - 0.6}] [expr {$ytop - 0.24}] $x0 [expr {$ytop + 0.24}]
    via1 [expr {$x0 - 0.3}] $ytop
    stub vdd [expr {$x0 - 0.3}] $ytop [dict get $gate_channel vdd]
    rect metal1 [expr {$xi + 1.38}] [expr {$y0 - 0.24}] [expr {$xi + 1.98}] [expr {$y0 + 0.24}]
    via1 [expr {$xi + 1.68}] $y0
    stub vss [expr {$xi + 1.68}] $y0 [dict get $sd_channel vss]
}

# Rows stack upwards: gate channel, row, source-drain channel
set y 0.0
set xleft 0.0
set xright 0.0

proc stack_row {devices gate_nets sd_nets {gap 0.6}} {
    global y xleft xright pitch
    set gates [channel [expr {$y + 0.5}] $gate_nets]
    set height 0
    foreach d $devices {
        set height [expr {max($height, 2 * [half_height [lindex $d 1] [lindex $d 2]])}]
    }
    set ytop [expr {$y + 0.5 + $pitch * [llength $gate_nets] + 0.1 + $height}]
    set sd [channel [expr {$ytop + 0.9}] $sd_nets]
    lassign [mos_row $xleft $ytop $gap $devices $sd $gates] xend
    set xright [expr {max($xright, $xend)}]
    set y [expr {$ytop + 0.9 + $pitch * [llength $sd_nets]}]
    return [list $ytop $xend $sd $gates]
}

# pixels
set y [pixel $xleft [expr {$y + 0.5}] 0]
set y [pixel $xleft [expr {$y + 0.5}] 1]
set xright $pixel_width

# folding sources, interleaved over two rows
set fold_a {vss folda vss foldb vss folda vss foldb vss folda vss}
set fold_b {vss foldb vss folda vss foldb vss folda vss foldb vss}
stack_row [list [list xsab1 nfet_01v8 2 4 10 vbn vss $fold_a] [list xdn nfet_01v8 2 4 1 vbn vss {vbn vss}]] \
    {vbn} {vss folda foldb vbn}
stack_row [list [list xsab2 nfet_01v8 2 4 10 vbn vss $fold_b]] {vbn} {vss folda foldb}

# folding cascodes, bias diodes, the auto-zero switch with its dummy, and the auto-zero load's switch
lassign [stack_row [list \
    [list xnca1 nfet_01v8 4 1 1 vbnc vss {folda mir}] \
    [list xncb1 nfet_01v8 4 1 1 vbnc vss {foldb out}] \
    [list xncb2 nfet_01v8 4 1 1 vbnc vss {out foldb}] \
    [list xnca2 nfet_01v8 4 1 1 vbnc vss {mir folda}] \
    [list xdc nfet_01v8 0.42 4 1 vbnc vss {vbnc bs}] \
    [list xds nfet_01v8 1 2 1 vbnc vss {bs vss}] \
    [list xsw nfet_01v8 0.84 0.15 1 az vss {inn out}] \
    [list xswd nfet_01v8 0.84 0.15 1 azb vss {inn inn}] \
    [list xcsw nfet_01v8 1 0.15 1 az vss {out ccomp}]] \
    {vbnc az azb vdd} {inn vss bs vbnc folda mir foldb out ccomp}] ytop xend sd gates
inverter [expr {$xend + 1.0}] $ytop $sd $gates
set xright [expr {max($xright, $xend + 4.0)}]

# input pair, common centroid, in its own well on tail
set pair_a {xinpa pfet_01v8_lvt 10 1 2 vcm tail {tail folda tail}}
set pair_b {xinpb pfet_01v8_lvt 10 1 2 inn tail {tail foldb tail}}
set pair {}
set i 0
foreach side {a b b a b a a b} {
    set d [set pair_$side]
    lset d 0 [lindex $d 0][incr i]
    lappend pair $d
}
stack_row $pair {vcm inn} {tail folda foldb}

# cascodes of the tail and loads, then the tail and mirror loads
set tailc {tc tail tc tail tc tail tc tail tc}
stack_row [list \
    [list xtailc1 pfet_01v8 4 0.5 8 vbpc vdd $tailc] \
    [list xlca1 pfet_01v8 4 0.5 1 vbpc vdd {lca mir}] \
    [list xlcb1 pfet_01v8 4 0.5 1 vbpc vdd {lcb out}] \
    [list xlcb2 pfet_01v8 4 0.5 1 vbpc vdd {out lcb}] \
    [list xlca2 pfet_01v8 4 0.5 1 vbpc vdd {mir lca}] \
    [list xbnc pfet_01v8 4 0.5 1 vbpc vdd {bnc vbn}] \
    [list xbcc pfet_01v8 4 0.5 1 vbpc vdd {bcc vbnc}] \
    [list xtailc2 pfet_01v8 4 0.5 8 vbpc vdd $tailc]] \
    {vbpc} {tc tail lca mir lcb out bnc vbn bcc vbnc vdd}

set tail {vdd tc vdd tc vdd tc vdd tc vdd}
stack_row [list \
    [list xtail1 pfet_01v8 4 1 8 vbp vdd $tail] \
    [list xlda1 pfet_01v8 4 1 1 mir vdd {vdd lca}] \
    [list xldb1 pfet_01v8 4 1 1 mir vdd {vdd lcb}] \
    [list xldb2 pfet_01v8 4 1 1 mir vdd {lcb vdd}] \
    [list xlda2 pfet_01v8 4 1 1 mir vdd {lca vdd}] \
    [list xbn pfet_01v8 4 1 1 vbp vdd {vdd bnc}] \
    [list xbc pfet_01v8 4 1 1 vbp vdd {vdd bcc}] \
    [list xtail2 pfet_01v8 4 1 8 vbp vdd $tail]] \
    {vbp mir} {vdd tc lca lcb bnc bcc}

# auto-zero load: the gate capacitor that the switch above joins to out, in its own row on vdd
stack_row [list [list xcc pfet_01v8_lvt 4 4 9 ccomp vdd [lrepeat 10 vdd]]] {ccomp} {vdd}

# capacitor array on top
set caps [channel [expr {$y + 0.5}] {inn col out vss}]
cap_array [expr {$xleft + 1.6}] [expr {$y + 0.5 + 3 * $pitch + 1.6}] $caps
set xright [expr {max($xright, $xleft + 1.6 + 5 * 7.86)}]

# Risers: the pixel lines and the amplifier's input (inn) rise on the left, next to the pixels and
# the capacitor array, so that inn stays short and runs beside no out track; every other net rises on
# the right.
set ports {pd0 tg0 rst0 rs0 fd0 pd1 tg1 rst1 rs1 fd1 vrst col vcm inn out az vbp vbpc vdd vss}
set left_nets {inn col vrst tg0 tg1 rst0 rst1 rs0 rs1}
set x_left [expr {$xleft - 1.2}]
set x_right [expr {$xright + 1.0}]
foreach net [lsort [dict keys $tracks]] {
    if {$net in $left_nets} {
        set x $x_left
        set x_left [expr {$x_left - $pitch}]
    } else {
        set x $x_right
        set x_right [expr {$x_right + $pitch}]
    }
    set ys {}
    foreach t [dict get $tracks $net] {
        lassign $t ty tx
        lappend span($net,$ty) $tx
        lappend ys $ty
    }
    set ys [lsort -real -unique $ys]
    foreach ty $ys {
        set xs [lsort -real [concat $span($net,$ty) $x]]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.2}]
        via2 $x $ty
    }
    rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.19}]
    if {$net in $ports} {
        set xl [expr {$net in $left_nets ? $x + 0.5 : $x - 0.7}]
        box values [um $xl] [um [lindex $ys 0]] [um [expr {$xl + 0.2}]] [um [lindex $ys 0]]
        label $net c metal3
        port make
    }
}

select top cell
gds write $out
quit -noprompt
