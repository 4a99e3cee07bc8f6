# ILFM core from the kit's device procedures, run from the project root in batch Magic
file mkdir build/layout
cd build/layout

# paint and via helpers, all in um on the 5 nm grid

proc ongrid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values [ongrid $xa]um [ongrid $ya]um [ongrid $xb]um [ongrid $yb]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# cut sizes and metal pads as Magic's rules want them (contact area, then enclosure)
array set cut {
    m1 {mcon 0.17 li 0.17 m1 0.29}
    m2 {via1 0.26 m1 0.32 m2 0.32}
    m3 {via2 0.28 m2 0.37 m3 0.50}
    m4 {via3 0.32 m3 0.50 m4 0.50}
    m5 {via4 1.18 m4 1.18 m5 2.0}
}

proc via {upper x y {w 0} {h 0}} {
    global cut
    foreach {type size lower lsize top tsize} $cut($upper) break
    set w [expr {max($w, $size)}]; set h [expr {max($h, $size)}]
    foreach {layer s} [list $lower $lsize $top $tsize $type $size] {
        set gx [expr {($w + $s - $size) / 2.0}]; set gy [expr {($h + $s - $size) / 2.0}]
        rect $layer [expr {$x - $gx}] [expr {$y - $gy}] [expr {$x + $gx}] [expr {$y + $gy}]
    }
}

proc stack {from to x y {w 0} {h 0}} {
    set order {li m1 m2 m3 m4 m5}
    for {set i [expr {[lsearch $order $from] + 1}]} {$i <= [lsearch $order $to]} {incr i} {
        via [lindex $order $i] $x $y $w $h
    }
}

proc label_port {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc kit {kind params} {
    return [dict merge [sky130::${kind}_defaults] $params]
}

# The kit's device in its own cell.  With a gate contact at one end only, the kit centres
# the whole device, so the diffusion sits 0.155 um off centre and shift puts it back on y = 0.
# Rows of one device share their gate contacts between them.
proc device {cell kind w l nf top bottom {rows 1}} {
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [kit $kind [list w $w l $l nf $nf m $rows poverlap [expr {$rows > 1}] \
        guard 0 min_allc 0 topc $top botc $bottom]]
}

proc shift {top bottom} {
    return [expr {($top - $bottom) * 0.155}]
}

# MOS cell: the kit's device in one or more rows, gate bars across every finger, a tie ring
# and m2 source and drain bands.  Fingers are contacted at both ends, so their poly heads are
# merged by the bars to keep poly spacing at 0.15 um gates.  A band's rows are joined by a
# third-metal line at the x given in joins.  Tied bands reach the ring's rail, which is first
# metal along one side of the ring, through that line, or in first metal on a single row.

proc mos {cell kind w l nf args} {
    set opt [dict merge {top 1 bottom 1 bands {} rail bottom tie {} rows 1 joins {} joinwidth 0.5} $args]
    set rows [dict get $opt rows]
    if {$rows > 1} { dict set opt top 1; dict set opt bottom 1 }
    set top [dict get $opt top]; set bottom [dict get $opt bottom]
    set joins [dict get $opt joins]
    device ${cell}_dev $kind $w $l $nf $top $bottom $rows
    load $cell
    place ${cell}_dev 0 [shift $top $bottom]
    set he [expr {$l / 2.0}]
    if {$nf > 1} { set he [expr {max($he, 0.095)}] }
    set dx [expr {2 * ($he + 0.145)}]
    # the kit puts a pfet's gate contacts further from the diffusion
    set contact [expr {[string match *pfet* $kind] ? 0.32 : 0.275}]
    set dy [expr {$w + 2 * $contact}]
    set head [expr {max($l / 2.0, 0.165)}]
    set x1 [expr {($nf - 1) * $dx / 2.0 + $head}]
    set xg [expr {-$nf * $dx / 2.0 - 0.45}]
    set x0 [expr {$rows > 1 ? $xg - 0.15 : -$x1}]
    for {set c 0} {$c <= $rows} {incr c} {
        if {($c == 0 && !$bottom) || ($c == $rows && !$top)} continue
        set yc [expr {($c - $rows / 2.0) * $dy}]
        rect poly -$x1 [expr {$yc - 0.165}] $x1 [expr {$yc + 0.165}]
        rect li -$x1 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
        rect m1 $x0 [expr {$yc - ($c == 0 ? 0.225 : 0.115)}] $x1 [expr {$yc + ($c == $rows ? 0.225 : 0.115)}]
    }
    if {$rows > 1} { vwire m1 $xg [expr {-$rows * $dy / 2.0}] [expr {$rows * $dy / 2.0}] 0.3 }

    set gh [expr {($rows - 1) * $dy + $w + 1.7}]
    set rail [expr {[dict get $opt rail] eq "top" ? $gh / 2.0 : -$gh / 2.0}]
    set half [expr {$nf * $dx / 2.0 + 0.745}]
    if {$rows > 1} { set half [expr {max($half, -$xg + 0.65)}] }
    set pins {}
    foreach {parity y1 y2} [dict get $opt bands] {
        set xs {}
        for {set j $parity} {$j <= $nf} {incr j 2} { lappend xs [expr {($j - $nf / 2.0) * $dx}] }
        set xa [expr {[lindex $xs 0] - 0.16}]; set xb [expr {[lindex $xs end] + 0.16}]
        set joined [dict exists $joins $parity]
        if {$joined} {
            set jx [dict get $joins $parity]
            set xa [expr {min($xa, $jx - 0.25)}]; set xb [expr {max($xb, $jx + 0.25)}]
            set half [expr {max($half, abs($jx) + [dict get $opt joinwidth] / 2.0 + 0.5)}]
        }
        set yb [expr {($y1 + $y2) / 2.0}]
        for {set k 0} {$k < $rows} {incr k} {
            set yk [expr {($k - ($rows - 1) / 2.0) * $dy + $yb}]
            foreach x $xs { via m2 $x $yk 0.26 [expr {$y2 - $y1}] }
            rect m2 $xa [expr {$yk - $yb + $y1 - 0.03}] $xb [expr {$yk - $yb + $y2 + 0.03}]
            if {$joined} { via m3 $jx $yk [expr {[dict get $opt joinwidth] - 0.3}] }
        }
        set ytop [expr {($rows - 1) / 2.0 * $dy + $yb}]
        if {$joined} {
            set ends [list [expr {-($rows - 1) / 2.0 * $dy + $yb}] $ytop]
            if {$parity in [dict get $opt tie]} {
                lappend ends $rail
                stack m1 m3 $jx $rail
            }
            vwire m3 $jx [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] [dict get $opt joinwidth]
            dict set pins $parity [list $jx $ytop]
        } else {
            dict set pins $parity [list [lindex $xs 0] $ytop]
        }
    }

    foreach parity [dict get $opt tie] {
        if {[dict exists $joins $parity]} continue
        for {set j $parity} {$j <= $nf} {incr j 2} {
            vwire m1 [expr {($j - $nf / 2.0) * $dx}] 0 $rail 0.23
        }
    }
    set gw [expr {2 * $half}]
    ring $kind $gw $gh [dict get $opt rail]
    load ilfm
    return [dict create dx $dx dy $dy w $w nf $nf rows $rows gw $gw gh $gh rail $rail \
        gate [expr {$rows * $dy / 2.0 + 0.055}] bar $x1 pins $pins contact $contact]
}

# column j of a MOS cell placed at (x, y)
proc col {g x j} {
    return [expr {$x + ($j - [dict get $g nf] / 2.0) * [dict get $g dx]}]
}

# tie ring from the kit's guard ring procedure, first metal along one side
proc ring {kind gw gh side} {
    set via [expr {$side eq "top" ? "viagt" : "viagb"}]
    if {[string match *pfet* $kind]} {
        set p [dict merge $sky130::ruleset [list plus_diff_type nsd plus_contact_type nsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.18 $via 100]]
        rect nwell [expr {-$gw / 2.0}] [expr {-$gh / 2.0}] [expr {$gw / 2.0}] [expr {$gh / 2.0}]
    } else {
        set p [dict merge $sky130::ruleset [list plus_diff_type psd plus_contact_type psc \
            sub_type psub $via 100]]
    }
    box values 0 0 0 0
    sky130::guard_ring $gw $gh $p
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# Interdigitated pair: two-finger groups sharing a drain, the sources on the group edges.
# Device A takes its gates from the top bar, device B from the bottom bar.  A shorted
# dummy group stands at each end so that every active finger sees the same neighbours.

proc group {cell kind w l side} {
    set top [expr {$side eq "top"}]
    device ${cell}_dev $kind $w $l 2 $top [expr {!$top}]
    load $cell
    place ${cell}_dev 0 [shift $top [expr {!$top}]]
    set he [expr {max($l / 2.0, 0.095)}]
    set dx [expr {2 * ($he + 0.145)}]
    set x1 [expr {$dx / 2.0 + max($l / 2.0, 0.165)}]
    set sign [expr {$top ? 1 : -1}]
    set yc [expr {$sign * ($w / 2.0 + 0.275)}]
    rect poly -$x1 [expr {$yc - 0.165}] $x1 [expr {$yc + 0.165}]
    rect li -$x1 [expr {$yc - 0.085}] $x1 [expr {$yc + 0.085}]
    rect m1 -$x1 [expr {$yc - $sign * 0.115}] $x1 [expr {$yc + $sign * 0.225}]
    load ilfm
    return $dx
}

proc pair {cell kind w l pattern bands} {
    set n [string length $pattern]
    group ${cell}_a $kind $w $l top
    set dx [group ${cell}_b $kind $w $l bottom]
    group ${cell}_d $kind $w $l top
    load $cell
    for {set g 0} {$g < $n} {incr g} {
        set sub [expr {[string index $pattern $g] eq "A" ? "${cell}_a" : "${cell}_b"}]
        place $sub [expr {(2 * $g - $n + 1) * $dx}] 0
    }
    set head [expr {max($l / 2.0, 0.165)}]
    set xa [expr {($n - 0.5) * $dx + $head}]
    foreach sign {1 -1} {
        set yc [expr {$sign * ($w / 2.0 + 0.275)}]
        rect m1 -$xa [expr {$yc - $sign * 0.115}] $xa [expr {$yc + $sign * 0.225}]
    }

    # neighbouring groups of one device share one head bar, to keep poly and li spacing
    for {set g 0} {$g < $n - 1} {incr g} {
        set d [string index $pattern $g]
        if {$d ne [string index $pattern [expr {$g + 1}]]} continue
        set yc [expr {($d eq "A" ? 1 : -1) * ($w / 2.0 + 0.275)}]
        set xg [expr {(2 * $g - $n + 1) * $dx}]
        rect poly $xg [expr {$yc - 0.165}] [expr {$xg + 2 * $dx}] [expr {$yc + 0.165}]
        rect li $xg [expr {$yc - 0.085}] [expr {$xg + 2 * $dx}] [expr {$yc + 0.085}]
    }

    # drains on the group centres, sources on the edges, each in its own m2 band
    foreach {net y1 y2} $bands {
        set xs {}
        for {set g 0} {$g < $n} {incr g} {
            set x [expr {(2 * $g - $n + 1) * $dx}]
            switch $net {
                A { if {[string index $pattern $g] eq "A"} { lappend xs $x } }
                B { if {[string index $pattern $g] eq "B"} { lappend xs $x } }
                S { lappend xs [expr {$x - $dx}]; if {$g == $n - 1} { lappend xs [expr {$x + $dx}] } }
            }
        }
        foreach x $xs { via m2 $x [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1}] }
        rect m2 [expr {-$n * $dx - 0.16}] [expr {$y1 - 0.03}] [expr {$n * $dx + 0.16}] [expr {$y2 + 0.03}]
    }

    # dummies: every terminal on the ring's rail
    set xd [expr {($n + 1) * $dx + 0.56}]
    set gh [expr {$w + 1.7}]
    foreach sign {1 -1} {
        set xc [expr {$sign * $xd}]
        place ${cell}_d $xc 0
        foreach j {-1 0 1} { vwire m1 [expr {$xc + $j * $dx}] 0 [expr {-$gh / 2.0}] 0.23 }
        set xo [expr {$xc + $sign * ($dx + 0.45)}]
        vwire m1 $xo [expr {-$gh / 2.0}] [expr {$w / 2.0 + 0.33}] 0.23
        rect m1 $xo [expr {$w / 2.0 + 0.16}] [expr {$xc}] [expr {$w / 2.0 + 0.50}]
    }
    set gw [expr {2 * ($xd + $dx + 0.45 + 0.7)}]
    ring $kind $gw $gh bottom
    load ilfm
    return [dict create dx $dx w $w gw $gw gh $gh gate [expr {$w / 2.0 + 0.33}] \
        half [expr {$n * $dx}]]
}

# cells
# Finger widths and counts follow the room in each row, not the schematic's nf.  LVS adds up
# parallel fingers, so only the total width and the length must agree.

load ilfm

# differential pairs: tankp drains in the upper band, tankn drains in the lower band, sources between
set bands3 {A 0.95 2.35 S -0.55 0.55 B -2.35 -0.95}
set pg [pair ilfm_pg sky130_fd_pr__nfet_01v8 5 0.15 ABBAABBAABBAABBAABBA $bands3]
set ilo [pair ilfm_ilo sky130_fd_pr__nfet_01v8 5 0.25 ABBAABBA $bands3]

# Tails and trim units keep the schematic's 1 um fingers in rows, because they mirror the
# W=1 diode XMLD and narrow fingers have a higher threshold.  Drains join on the axis or
# under their switch, sources join on the right and go to the rail.
set rowbands {0 0.1 0.45 1 -0.45 -0.1}
set m3 [mos ilfm_m3 sky130_fd_pr__nfet_01v8 1 0.5 20 rows 10 bands $rowbands joins {0 0 1 8.9} tie 1 \
    joinwidth 1.5]
set m7 [mos ilfm_m7 sky130_fd_pr__nfet_01v8 1 0.5 11 rows 6 bands $rowbands joins {0 0 1 5.35} tie 1 \
    joinwidth 1.5]

# Trim bank switches with the schematic's 5 um fingers, drains to the left plates and sources
# to the right plates, the largest in two rows joined at the plate risers.  The rail is on
# top, because the trim line comes up from the pulls to the lower gate bar.
set sw0 [mos ilfm_sw0 sky130_fd_pr__nfet_01v8 5 0.15 8 rail top bands {0 0.3 2.35 1 -2.35 -0.3}]
set sw1 [mos ilfm_sw1 sky130_fd_pr__nfet_01v8 5 0.15 16 rail top bands {0 0.3 2.35 1 -2.35 -0.3}]
set sw2 [mos ilfm_sw2 sky130_fd_pr__nfet_01v8 5 0.15 16 rows 2 rail top bands {0 0.3 2.35 1 -2.35 -0.3} \
    joins {0 -5.2 1 4.5}]

# plate pulls: one two-finger device for both plates of a bit, sources in the middle, and the
# pfet's rail on top so that the two gate bars face each other
set pn [mos ilfm_pulln sky130_fd_pr__nfet_01v8 0.42 1 2 bottom 0 tie 1]
set pp [mos ilfm_pullp sky130_fd_pr__pfet_01v8 0.42 1 2 top 0 rail top tie 1]

# trim tail units: switch above, current unit below
set ms0 [mos ilfm_ms0 sky130_fd_pr__nfet_01v8 4 0.15 1 bands {0 0.2 1.85 1 -1.85 -0.2}]
set ms1 [mos ilfm_ms1 sky130_fd_pr__nfet_01v8 4 0.15 2 bands {0 0.2 1.85 1 -1.85 -0.2}]
set ms2 [mos ilfm_ms2 sky130_fd_pr__nfet_01v8 4 0.15 4 bands {0 0.2 1.85 1 -1.85 -0.2}]
foreach k {0 1 2} count {1 2 4} link {0.22 0 -0.48} {
    set mu$k [mos ilfm_mu$k sky130_fd_pr__nfet_01v8 1 0.5 8 rows $count bands $rowbands \
        joins [list 0 $link 1 4.1] tie 1]
}

# bias and enable
set mc [mos ilfm_mc sky130_fd_pr__nfet_01v8 4 2 1 bottom 0 bands {0 -1 1} tie 1]
set mld [mos ilfm_mld sky130_fd_pr__nfet_01v8 1 0.5 4 bottom 0 bands {0 -0.13 0.13} tie 1]
set m23 [mos ilfm_m23 sky130_fd_pr__nfet_01v8 1 0.15 1 bottom 0 bands {0 -0.13 0.13} tie 1]
set m21 [mos ilfm_m21 sky130_fd_pr__nfet_01v8 0.5 0.15 1 bottom 0 bands {0 -0.1 0.1} tie 1]
set m20 [mos ilfm_m20 sky130_fd_pr__pfet_01v8 1 0.15 1 top 0 rail top bands {0 -0.13 0.13} tie 1]
set mcp [mos ilfm_mcp sky130_fd_pr__pfet_01v8 6 1 4 top 0 rail top bands {0 -1 1} tie 1]
set mcm [mos ilfm_mcm sky130_fd_pr__pfet_01v8 6.25 1 8 rows 2 rail top bands {0 0.3 2.8 1 -2.8 -0.3} \
    joins {0 6.2 1 -6.2} tie 1]
set msw [mos ilfm_msw sky130_fd_pr__pfet_01v8 4 0.15 1 top 0 rail top bands {0 0.2 1.85 1 -1.85 -0.2}]

# capacitors and the even-harmonic resistor
# C1's size is the schematic's; its straps to the spines follow its edges
set c1_size 21.85
set c1_half [expr {$c1_size / 2}]
foreach {cell size} [list ilfm_unit 9.6 ilfm_c1 $c1_size ilfm_cl 22] {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [kit sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
}
load ilfm_r1
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [kit sky130_fd_pr__res_high_po_5p73 {l 0.93 guard 0}]
load ilfm

# floorplan
# The cell is mirror-symmetric about x = 0, tankp on the left and tankn on the right.  The
# spines are 2.5 um of thick fourth metal, because the tank's Q is set by its series loss.

# heights from the bottom up: XM3, the PG pair, the trim tail units (tops of their gate bars
# level at yunit) with their switches, XM7, R1, the ILO pair, then the bank and C1
proc half_height {g} { return [expr {[dict get $g gh] / 2.0}] }
set ym3 [expr {27.0 + [half_height $m3]}]
set ypg [expr {$ym3 + [half_height $m3] + 1.9 + [half_height $pg]}]
set yunit [expr {$ypg + [half_height $pg] + 1.0 + [dict get $mu2 gate] - 0.055 + [half_height $mu2]}]
set yms [expr {$yunit + 0.575 + 0.7 + [half_height $ms2]}]
set ym7 [expr {$yms + [half_height $ms2] + 1.0 + [half_height $m7]}]
set yr1 [expr {$ym7 + [half_height $m7] + 1.0 + 2.55}]
set yilo [expr {$yr1 + 2.55 + 1.2 + [half_height $ilo]}]
set ycross(vdd) [expr {$yilo + [half_height $ilo] + 0.8}]
set ycross(vss) [expr {$ycross(vdd) + 1.2}]
set ybank [expr {$yilo + [half_height $ilo] + 3.0 + 5.0}];  set pitch 11.2
set ycap [expr {$ybank + 90.0}]
set spine 19.25;  set spinew 2.5

# left channel tracks (third metal, vertical), each a port at the lower edge
array set track {vss -22.0 vdd -23.5 trim2 -24.75 trim1 -25.75 trim0 -26.75}
set ybot 25.5;  set ytop [expr {$ybank + 76.0}];  set xport -28.2
foreach net {vss vdd} { vwire m3 $track($net) $ybot $ytop 1.0 }
foreach net {trim2 trim1 trim0} { vwire m3 $track($net) $ybot $ytop 0.5 }

# run second metal from (x, y) to a channel track
proc to_track {net x y {width 0.4}} {
    global track
    hwire m2 $y $x $track($net) $width
    via m3 $track($net) $y
}

# Drain bands of a pair to the spines: tankp leaves left from the upper band, tankn right from
# the lower one.  The 1.4 um of m2 that 5 um fingers leave room for is doubled by m3 from the
# last drain column out, where the drain current of a whole side flows.
proc tank_exit {y half} {
    global spine
    foreach sign {-1 1} {
        set yb [expr {$y - $sign * 1.65}]
        set xa [expr {$sign * ($half - 0.6)}]
        hwire m2 $yb [expr {$sign * $half}] [expr {$sign * $spine}] 1.4
        via m3 $xa $yb 0.28 0.9
        hwire m3 $yb $xa [expr {$sign * $spine}] 1.4
        stack m2 m4 [expr {$sign * $spine}] $yb 1.0 1.0
    }
}

# tank spines on fourth metal, with fifth-metal landings for the coil at the top
foreach sign {-1 1} {
    vwire m4 [expr {$sign * $spine}] $ypg [expr {$ycap + 14}] $spinew
}

# pre-generator pair and its tail
place ilfm_pg 0 $ypg
place ilfm_m3 0 $ym3
set half [dict get $pg half]
tank_exit $ypg $half
foreach {net sign} {inp 1 inn -1} {
    set y [expr {$ypg + $sign * [dict get $pg gate]}]
    via m2 -$half $y
    hwire m2 $y -$half $xport 0.4
    label_port $net m2 [expr {$xport + 0.2}] $y
}
# PG ring to vss through the XM3 ring, whose rail is routed, clear of the PG's dummies
foreach sign {-1 1} {
    set x [expr {$sign * 9.3}]
    vwire m1 $x [expr {$ym3 + [half_height $m3]}] [expr {$ypg - [half_height $pg]}] 0.3
    via m1 $x [expr {$ym3 + [half_height $m3]}]
}
# tail current on cut arrays and 1.5 um of third metal, down to XM3's drain join on the axis
set ytopdrain [expr {$ym3 + [lindex [dict get [dict get $m3 pins] 0] 1]}]
via m3 0 $ypg 1.5 0.8
vwire m3 0 $ypg $ytopdrain 1.5

# injection-locked oscillator
place ilfm_ilo 0 $yilo
place ilfm_r1 0 $yr1
place ilfm_m7 0 $ym7
set half [dict get $ilo half]
set gate [dict get $ilo gate]
tank_exit $yilo $half
# cross-coupled gates: the top bar (XM5) to tankn, the bottom bar (XM6) to tankp
via m2 $half [expr {$yilo + $gate}]
hwire m2 [expr {$yilo + $gate}] $half $spine 0.4
stack m2 m4 $spine [expr {$yilo + $gate}]
via m2 -$half [expr {$yilo - $gate}]
hwire m2 [expr {$yilo - $gate}] -$half -$spine 0.4
stack m2 m4 -$spine [expr {$yilo - $gate}]
# source to R1 on the axis, R1 to the tail's drain join
set ytail7 [expr {$ym7 + [lindex [dict get [dict get $m7 pins] 0] 1]}]
via m3 0 $yilo 1.5 0.8
vwire m3 0 $yilo [expr {$yr1 + 1.5}] 1.5
stack m1 m3 0 [expr {$yr1 + 1.5}] 3.0 1.2
stack m1 m3 0 [expr {$yr1 - 1.5}] 3.0 1.2
vwire m3 0 [expr {$yr1 - 1.5}] $ytail7 1.5

# tails take bias from the right, where the bias line rises past XCL
set xbias 21.0
foreach {g y} [list $m3 $ym3 $m7 $ym7] {
    set yg [expr {$y + [dict get $g gate]}]
    via m2 [expr {[dict get $g bar] - 0.2}] $yg
    hwire m2 $yg [expr {[dict get $g bar] - 0.2}] $xbias 0.4
    via m3 $xbias $yg
    set yr [expr {$y - [half_height $g]}]
    via m2 [expr {-[dict get $g gw] / 2.0 + 1.0}] $yr
    to_track vss [expr {-[dict get $g gw] / 2.0 + 1.0}] $yr
}

# trim tail units: the switch above its unit, their drains joined by the link line
set xunits {-10.4 0 10.4}
foreach k {0 1 2} x $xunits {
    set ms [set ms$k]; set mu [set mu$k]
    set yu [expr {$yunit - [dict get $mu gate] + 0.055}]
    place ilfm_ms$k $x $yms
    place ilfm_mu$k $x $yu
    set xs [col $ms $x 1]
    via m3 $xs [expr {$yms - 1.025}]
    vwire m3 $xs [expr {$yms - 1.025}] [expr {$yu + [lindex [dict get [dict get $mu pins] 0] 1]}] 0.5
    via m2 [expr {$x - [dict get $mu bar] + 0.2}] [expr {$yunit + 0.055}]
    set yr [expr {$yu - [half_height $mu]}]
    via m2 [expr {$x - [dict get $mu gw] / 2.0 + 0.5}] $yr
    to_track vss [expr {$x - [dict get $mu gw] / 2.0 + 0.5}] $yr
}
# one bias line across the unit gate bars, on to the riser
hwire m2 [expr {$yunit + 0.055}] [expr {-10.4 - [dict get $mu0 bar] + 0.2}] $xbias 0.4
via m3 $xbias [expr {$yunit + 0.055}]

# ilo_tail: switch drains to XM7's lowest drain row
set ytail [expr {$yms + 1.025}]
set yrow7 [expr {$ym7 - ([dict get $m7 rows] - 1) / 2.0 * [dict get $m7 dy] + 0.275}]
hwire m2 $ytail -10.4 10.4 0.5
via m3 -3.5 $ytail
vwire m3 -3.5 $ytail $yrow7 0.5
via m3 -3.5 $yrow7

# trim gates: each switch leaves at its own height
set g0 [expr {$yms + [dict get $ms0 gate]}]
via m2 [expr {-10.4 - 0.6}] $g0
rect m1 -10.4 [expr {$g0 - 0.17}] [expr {-10.4 - 0.76}] [expr {$g0 + 0.17}]
to_track trim0 [expr {-10.4 - 0.6}] $g0
set g1 [expr {$yms - [dict get $ms1 gate]}]
via m2 -0.8 $g1
rect m1 0 [expr {$g1 - 0.17}] -0.96 [expr {$g1 + 0.17}]
to_track trim1 -0.8 $g1 0.3
set g2 [expr {$yms + [dict get $ms2 gate]}]
set yabove [expr {$yms + [half_height $ms2] + 0.45}]
via m2 10.4 $g2
vwire m2 10.4 $g2 $yabove 0.3
to_track trim2 10.4 $yabove 0.3
# switch rings to vss below the trim1 line
foreach k {0 1 2} x $xunits {
    via m2 [expr {$x - [dict get [set ms$k] gw] / 2.0 + 0.45}] [expr {$yms - [half_height $ms0]}]
}
to_track vss [expr {10.4 - [dict get $ms2 gw] / 2.0 + 0.45}] [expr {$yms - [half_height $ms0]}] 0.3
# XM7's ring up to the ILO ring, clear of R1 and of the ILO's dummies
set x 4.2
vwire m1 $x [expr {$ym7 + [half_height $m7]}] [expr {$yilo - [half_height $ilo]}] 0.3
via m1 $x [expr {$ym7 + [half_height $m7]}]

# trim bank
# Rows from the top: bit 0 has one unit a side, bit 1 two and bit 2 four.  Every unit has its
# top plate on the left of its cell, so the left column meets tankp with top plates and the
# right column meets tankn with bottom plates, as the schematic connects them.
set xunit 11.73
set bits {0 1 1 2 2 2 2}
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$ybank + (6 - $k) * $pitch}]
    place ilfm_unit -$xunit $y
    place ilfm_unit $xunit $y
    rect m4 [expr {-$spine}] [expr {$y - 4.0}] [expr {-$xunit - 5.335 + 0.3}] [expr {$y + 4.0}]
    rect m4 [expr {$xunit + 5.23}] [expr {$y - 4.0}] $spine [expr {$y + 4.0}]
    set b [lindex $bits $k]
    lappend rows($b) $y
}

# Centre column: switch above, the plate pulls below.  The plate lines rise on third metal at
# xbank, which on the right stands 1.34 um clear of the right units' MIM edge.
array set xbank {-1 -5.2 1 4.5}
array set ysw [list 0 [expr {$ybank + 71.0}] 1 [expr {$ybank + 56.5}] 2 [expr {$ybank + 30.0}]]
array set ypull [list 0 [expr {$ybank + 62.2}] 1 [expr {$ybank + 46.5}] 2 [expr {$ybank + 16.0}]]
foreach b {0 1 2} {
    set g [set sw$b]
    set top [lindex $rows($b) 0]; set bot [lindex $rows($b) end]
    rect m4 -6.5 [expr {$bot - 4.94}] -6.02 [expr {$top + 4.94}]
    rect m4 5.9 [expr {$bot - 4.6}] 6.6 [expr {$top + 4.6}]
    set y $ysw($b)
    place ilfm_sw$b 0 $y
    set yd [expr {$y + [lindex [dict get [dict get $g pins] 0] 1]}]
    set ys [expr {$y + [lindex [dict get [dict get $g pins] 1] 1]}]
    set bh [expr {[dict get $g w] / 2.0 - 0.4}]
    hwire m2 $yd 0 $xbank(-1) [expr {min($bh, 1.0)}]
    stack m2 m4 $xbank(-1) $yd
    rect m4 -6.5 [expr {$yd - 0.25}] $xbank(-1) [expr {$yd + 0.25}]
    hwire m2 $ys 0 $xbank(1) [expr {min($bh, 1.0)}]
    stack m2 m4 $xbank(1) $ys
    rect m4 $xbank(1) [expr {$ys - 0.25}] 6.6 [expr {$ys + 0.25}]
    # switch ring to vss
    set yr [expr {$y + [dict get $g gh] / 2.0}]
    via m2 -3.0 $yr
    to_track vss -3.0 $yr

    set yn $ypull($b); set yp [expr {$yn + 3.02}]
    place ilfm_pulln 0 $yn
    place ilfm_pullp 0 $yp
    set ym [expr {($yn + $yp) / 2.0}]
    foreach sign {-1 1} {
        set x [expr {$sign * 1.29}]
        via m2 $x $yn
        via m2 $x $yp
        vwire m2 $x $yn $yp 0.3
        hwire m2 $ym $x $xbank($sign) 0.3
        via m3 $xbank($sign) $ym
        vwire m3 $xbank($sign) $ym [expr {$sign < 0 ? $yd : $ys}] 0.5
    }
    # trim: pull gates and the switch's lower bar joined at x = -2.6
    set gn [expr {$yn + [dict get $pn gate]}]; set gp [expr {$yp - [dict get $pp gate]}]
    set gs [expr {$y - [dict get $g gate]}]
    rect m1 -2.75 [expr {$gn - 0.17}] -1.0 [expr {$gn + 0.17}]
    rect m1 -2.75 [expr {$gp - 0.17}] -1.0 [expr {$gp + 0.17}]
    vwire m1 -2.6 $gn $gs 0.3
    rect m1 -2.75 [expr {$gs - 0.17}] 0 [expr {$gs + 0.17}]
    via m2 -2.6 $gn
    to_track trim$b -2.6 $gn
    via m2 -1.5 [expr {$yn - [dict get $pn gh] / 2.0}]
    to_track vss -1.5 [expr {$yn - [dict get $pn gh] / 2.0}]
    via m2 -1.5 [expr {$yp + [dict get $pp gh] / 2.0}]
    to_track vdd -1.5 [expr {$yp + [dict get $pp gh] / 2.0}]
}

# C1 and the coil landings
place ilfm_c1 0 $ycap
rect m4 -$spine [expr {$ycap - 10}] [expr {-$c1_half - 0.4}] [expr {$ycap + 10}]
rect m4 [expr {$c1_half + 0.43}] [expr {$ycap - 10}] $spine [expr {$ycap + 10}]
foreach {net sign} {tankp -1 tankn 1} {
    set x [expr {$sign * $spine}]
    rect via4 [expr {$x - 0.9}] [expr {$ycap + 11.5}] [expr {$x + 0.9}] [expr {$ycap + 13.5}]
    rect m5 [expr {$x - 2.0}] [expr {$ycap + 10.5}] [expr {$x + 2.0}] [expr {$ycap + 14.5}]
    label_port $net m5 $x [expr {$ycap + 12.5}]
}

# bias and enable column
# Right of the tankn spine, above XCL.  Every pin leaves to the right on second metal to a
# third-metal track, and vdd and vss cross to the left channel below the trim bank.
# nbias runs between pc and vdd, because 6.3 fF to the enb track beside it kicked nbias by
# 4.4 mV whenever the multiplier was enabled.
array set rtrack {en 36.8 enb 37.6 pm 38.4 bias 39.2 pc 40.0 nbias 40.8 vdd 42.0 vss 43.6}
set xcol 29.0

proc to_rtrack {net x y} {
    global rtrack
    hwire m2 $y $x $rtrack($net) 0.3
    via m3 $rtrack($net) $y
}

# cell gate drain source, with source "-" where it is tied to the rail
set column {
    ilfm_m21 m21 en enb - vss
    ilfm_m20 m20 en enb - vdd
    ilfm_m23 m23 enb bias - vss
    ilfm_mc mc nbias pc - vss
    ilfm_mld mld bias bias - vss
    ilfm_msw msw enb bias pm vdd
    ilfm_mcp mcp pc pc - vdd
    ilfm_mcm mcm pc pm - vdd
}
set y 53.6
set last {}
foreach {cell var gnet dnet snet body} $column {
    set g [set $var]
    set gw [dict get $g gw]; set gh [dict get $g gh]; set nf [dict get $g nf]
    set pfet [expr {$body eq "vdd"}]
    if {$y < $ycross(vss) + 1.0 && $y + $gh + 0.4 > $ycross(vdd) - 1.0} { set y [expr {$ycross(vss) + 1.0}] }
    set yc [expr {$y + $gh / 2.0 + 0.2}]
    place $cell $xcol $yc
    # neighbouring pfets share one well, because separate wells would need 1.27 um apart
    if {$pfet && [llength $last]} {
        set half [expr {min($gw, [lindex $last 1]) / 2.0 + 0.265}]
        rect nwell [expr {$xcol - $half}] [lindex $last 0] [expr {$xcol + $half}] [expr {$yc - $gh / 2.0}]
    }
    set last [expr {$pfet ? [list [expr {$yc + $gh / 2.0}] $gw] : {}}]
    set yg [expr {$yc + ($pfet ? -1 : 1) * [dict get $g gate]}]
    via m2 [col $g $xcol [expr {$nf - 0.5}]] $yg
    to_rtrack $gnet [col $g $xcol [expr {$nf - 0.5}]] $yg
    foreach parity {0 1} net [list $dnet $snet] {
        if {$net eq "-"} continue
        lassign [dict get [dict get $g pins] $parity] px py
        to_rtrack $net [expr {$xcol + $px}] [expr {$yc + $py}]
    }
    set yr [expr {$yc + ($pfet ? 1 : -1) * $gh / 2.0}]
    via m2 [expr {$xcol + $gw / 2.0 - 0.6}] $yr
    to_rtrack $body [expr {$xcol + $gw / 2.0 - 0.6}] $yr
    set y [expr {$yc + $gh / 2.0 + 0.9}]
}
set yend [expr {$y - 0.5}]
foreach net {en enb nbias pc pm bias} { vwire m3 $rtrack($net) 52.8 $yend 0.5 }
vwire m3 $rtrack(vdd) 53.0 $yend 0.8
vwire m3 $rtrack(vss) 50.5 $yend 1.0
foreach net {vdd vss} {
    hwire m2 $ycross($net) $track($net) $rtrack($net) 0.6
    via m3 $track($net) $ycross($net)
    via m3 $rtrack($net) $ycross($net)
}

# XCL below the column: bottom plate on the vss track, top plate on the bias riser and track
set xcl 34.5;  set ycl 40
place ilfm_cl $xcl $ycl
rect m4 $xbias [expr {$ycl - 1.0}] [expr {$xcl - 11.535 + 0.3}] [expr {$ycl + 1.0}]
stack m3 m4 $xbias $ycl
vwire m3 $xbias $ycl [expr {$ym7 + [dict get $m7 gate]}] 0.5
rect m4 [expr {$rtrack(bias) - 0.5}] [expr {$ycl + 10.0}] [expr {$rtrack(bias) + 0.5}] 53.4
via m4 $rtrack(bias) 53.1

# ports on the channel tracks
foreach net {vss vdd trim0 trim1 trim2} { label_port $net m3 $track($net) [expr {$ybot + 0.3}] }
foreach net {en nbias} { label_port $net m3 $rtrack($net) [expr {$yend - 0.3}] }

select top cell
puts "ilfm bbox [box values]"
writeall force
gds write ilfm.gds
puts "ilfm written"
quit -noprompt
