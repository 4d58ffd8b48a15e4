# habchop first stage, drawn from the sky130A device generators

# device sizes: type, total W (um), L (um), fingers as drawn
array set dev {
    xprst  {pfet_01v8 2 0.15 1}
    xnrst  {nfet_01v8 1 0.15 1}
    xprap  {pfet_01v8 0.42 0.5 1}
    xprbp  {pfet_01v8 0.42 0.5 1}
    xpran  {pfet_01v8 0.42 0.5 1}
    xprbn  {pfet_01v8 0.42 0.5 1}
    xprsp  {pfet_01v8_lvt 1 0.35 1}
    xprsn  {pfet_01v8_lvt 1 0.35 1}
    xprmp  {pfet_01v8_lvt 1 0.35 1}
    xprmn  {pfet_01v8_lvt 1 0.35 1}
    inv_p  {pfet_01v8 2 0.15 1}
    inv_n  {nfet_01v8 1 0.15 1}
    xnserp {nfet_01v8 6 0.15 1}
    xnsern {nfet_01v8 6 0.15 1}
    xnshort {nfet_01v8 2 0.15 1}
    tg_n   {nfet_01v8 2 0.15 1}
    tg_p   {pfet_01v8 2 0.15 1}
    xpbias {pfet_01v8_lvt 8 8 1}
    xpbn   {pfet_01v8_lvt 26.5 8 2}
    xpbnc  {pfet_01v8_lvt 8 8 1}
    xnbn   {nfet_01v8 6.5 20 1}
    xnbnc  {nfet_01v8 0.42 9.5 1}
    xnbpc  {nfet_01v8 1.95 20 1}
    xpbpc  {pfet_01v8_lvt 1 10 1}
    xptail {pfet_01v8_lvt 320 8 40}
    xpinp  {pfet_01v8_lvt 320 2 32}
    xpinn  {pfet_01v8_lvt 320 2 32}
    xnsinkn {nfet_01v8 39 20 6}
    xnsinkp {nfet_01v8 39 20 6}
    xncmcn {nfet_01v8 4.9 20 1}
    xncmcp {nfet_01v8 4.9 20 1}
    xncasn {nfet_01v8 20 6 2}
    xncasp {nfet_01v8 20 6 2}
    xptopn {pfet_01v8_lvt 20 8 2}
    xptopp {pfet_01v8_lvt 20 8 2}
    xpcasn {pfet_01v8_lvt 10 6 1}
    xpcasp {pfet_01v8_lvt 10 6 1}
    cm_pbias {pfet_01v8_lvt 8 8 1}
    cm_ptail {pfet_01v8_lvt 10 8 1}
    cm_pair {pfet_01v8_lvt 30 1 2}
    cm_ncmc {nfet_01v8 4.9 20 1}
    cm_ndump {nfet_01v8 4.9 20 1}
}
# cmfb degeneration resistors: width, total length, segments
set rdeg {0.35 300 8}
# MIM sides: Cin1 and Cf1 unit, ota_fc decoupling, cmfb feedforward
set cunit 6.92
set cdec 20
set cff 9.8

set magdir build/layout/mag
file mkdir $magdir
addpath $magdir
set grid 0.005
load stage1

# geometry helpers, all in um
proc q {v} { return [expr {round($v / $::grid) * $::grid}] }
proc u {v} { return [format %.3fum [q $v]] }
proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
}
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }

# via1 with both metal pads stretched north and south, so neighbours at 0.48 um pitch clear
proc via1 {x y} {
    set x [q $x]
    set y [q $y]
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint m1
    paint m2
}
proc via1h {x y} {
    set x [q $x]
    set y [q $y]
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint m1
    paint m2
}
# via2 with its m2 pad stretched along the bar it lands on
proc via2 {x y} {
    set x [q $x]
    set y [q $y]
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint via2
    setbox [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint m2
    setbox [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    paint m3
}
proc via3 {x y} {
    set x [q $x]
    set y [q $y]
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}
proc via4 {x y} {
    set x [q $x]
    set y [q $y]
    setbox [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    sky130::via4_draw
}

# generator cells and their geometry, read back from the saved view
proc gen {type args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    if {![info exists ::geom($cell)]} {
        load $cell
        save $::magdir/$cell
        load stage1
        set fh [open $::magdir/$cell.mag]
        set layer ""
        set rects {}
        set fixed {}
        while {[gets $fh line] >= 0} {
            if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                dict lappend rects $layer [list [expr {$a * $::grid}] [expr {$b * $::grid}] \
                    [expr {$c * $::grid}] [expr {$d * $::grid}]]
            }
            if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                set fixed [list [expr {$a * $::grid}] [expr {$b * $::grid}] \
                    [expr {$c * $::grid}] [expr {$d * $::grid}]]
            }
        }
        close $fh
        set ::geom($cell) [list $rects $fixed]
    }
    return $cell
}

# Only top gate contacts (botc 0), so the bottom ring side is free for the bulk strap.
proc moscell {spec} {
    lassign $spec type W L nf
    return [gen $type w [expr {double($W) / $nf}] l $L nf $nf botc 0 viagb 100]
}

# ring outline of a device relative to its origin
proc ring {spec} {
    lassign $::geom([moscell $spec]) rects fixed
    return $fixed
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

# connection bars: term -> {layer x1 x2 y}; x1..x2 is where a drop may land
proc bar {dev term layer x1 x2 y} {
    set ::bars($dev,$term) [list $layer [q $x1] [q $x2] [q $y]]
}

# MOSFET from the generator, origin at (x, y); terminals g, a (even strips), b (odd strips), bulk
proc mos {name spec x y {dummy 0}} {
    lassign $spec type W L nf
    set wf [expr {double($W) / $nf}]
    set cell [moscell $spec]
    lassign $::geom($cell) rects fixed
    lassign $fixed rx1 ry1 rx2 ry2
    place $cell $name $x $y
    set rx1 [expr {$rx1 + $x}]; set rx2 [expr {$rx2 + $x}]
    set ry1 [expr {$ry1 + $y}]; set ry2 [expr {$ry2 + $y}]
    set hw [expr {$wf / 2.0}]
    set strips {}
    set gates {}
    foreach r [dict get $rects viali] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2.0 + $x}]
        set cy [expr {($b + $d) / 2.0}]
        if {abs($cy) < $hw} {
            lappend strips $cx
        } elseif {$cy > $hw && $cy < [expr {$ry2 - $y - 0.1}]} {
            lappend gates [list [expr {$a + $x}] [expr {$c + $x}] [expr {$cy + $y}]]
        }
    }
    set strips [lsort -real $strips]
    set gates [lsort -real -index 0 $gates]
    if {[llength $strips] != $nf + 1 || [llength $gates] < 1} {
        error "$name: found [llength $strips] strips and [llength $gates] gate contacts"
    }

    # gate: strap the top contacts, rise over the ring to an m2 bar
    set gy [lindex $gates 0 2]
    set gx1 [lindex $gates 0 0]
    set gx2 [lindex $gates end 1]
    rect m1 [expr {$gx1 - 0.06}] [expr {$gy - 0.115}] [expr {$gx2 + 0.06}] [expr {$gy + 0.115}]
    set gxm [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2.0}]
    set yg [expr {$ry2 + 0.55}]
    rect m1 [expr {$gxm - 0.13}] $gy [expr {$gxm + 0.13}] $yg
    via1 $gxm $yg
    rect m2 [expr {$rx1 - 1.6}] [expr {$yg - 0.18}] [expr {$rx2 + 1.6}] [expr {$yg + 0.18}]
    bar $name g m2 [expr {$rx1 - 1.4}] [expr {$rx2 + 1.4}] $yg

    # source and drain
    if {$nf == 1} {
        set xa [lindex $strips 0]
        set xb [lindex $strips 1]
        # strips leave sideways on m1 and drop to m2 outside the ring
        rect m1 $xa [expr {$y - 0.085}] [expr {$rx1 - 0.9}] [expr {$y + 0.085}]
        rect m1 $xb [expr {$y - 0.085}] [expr {$rx2 + 0.9}] [expr {$y + 0.085}]
        via1h [expr {$rx1 - 0.9}] $y
        via1h [expr {$rx2 + 0.9}] $y
        # the bars also run in over the channel, up to the middle, for more room to drop
        set xm [expr {($xa + $xb) / 2.0}]
        set ia [expr {max($xm - 0.1, $rx1 - 0.75)}]
        set ib [expr {min($xm + 0.1, $rx2 + 0.75)}]
        rect m2 [expr {$rx1 - 1.6}] [expr {$y - 0.13}] $ia [expr {$y + 0.13}]
        rect m2 $ib [expr {$y - 0.13}] [expr {$rx2 + 1.6}] [expr {$y + 0.13}]
        bar $name a m2 [expr {$rx1 - 1.4}] [expr {max($ia - 0.25, $rx1 - 0.35)}] $y
        bar $name b m2 [expr {min($ib + 0.25, $rx2 + 0.35)}] [expr {$rx2 + 1.4}] $y
    } else {
        if {$L < 0.35} { error "$name: fingers shorter than 0.35 um are drawn as single devices" }
        # narrow fingers take flat vias, so the two bars still clear each other
        if {$wf < 1.6} {
            set dy 0.21
            set hb 0.13
            set v via1h
        } else {
            set dy [expr {$wf / 4.0}]
            set hb 0.18
            set v via1
        }
        set ya [expr {$y + $dy}]
        set yb [expr {$y - $dy}]
        set i 0
        foreach sx $strips {
            if {$i % 2 == 0} { $v $sx $ya } else { $v $sx $yb }
            incr i
        }
        set sx1 [lindex $strips 0]
        set sx2 [lindex $strips end]
        rect m2 [expr {$sx1 - 0.18}] [expr {$ya - $hb}] [expr {$sx2 + 0.18}] [expr {$ya + $hb}]
        rect m2 [expr {$sx1 - 0.18}] [expr {$yb - $hb}] [expr {$sx2 + 0.18}] [expr {$yb + $hb}]
        bar $name a m2 $sx1 $sx2 $ya
        bar $name b m2 $sx1 $sx2 $yb
    }

    # bulk: the generator's bottom ring contacts, strapped on m2
    set n [expr {max(1, int(($rx2 - $rx1 - 0.6) / 1.5))}]
    for {set i 0} {$i < $n} {incr i} {
        via1h [expr {$rx1 + ($rx2 - $rx1) * ($i + 0.5) / $n}] $ry1
    }
    rect m2 [expr {$rx1 + 0.1}] [expr {$ry1 - 0.13}] [expr {$rx2 - 0.1}] [expr {$ry1 + 0.13}]
    bar $name bulk m2 [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}] $ry1

    # dummy: gate, both strips and ring joined at both ends
    if {$dummy} {
        if {$nf != 1} { error "$name: dummies are single fingers" }
        foreach side {-1 1} {
            if {$side < 0} {
                set ex [expr {$rx1 - 1.6}]
                set ix [expr {$rx1 + 0.3}]
            } else {
                set ex [expr {$rx2 + 1.6}]
                set ix [expr {$rx2 - 0.3}]
            }
            rect m2 $ex [expr {$ry1 - 0.13}] [expr {$ex - 0.3 * $side}] [expr {$yg + 0.18}]
            rect m2 $ex [expr {$ry1 - 0.13}] $ix [expr {$ry1 + 0.13}]
            rect m2 $ex [expr {$yg - 0.18}] $ix [expr {$yg + 0.18}]
        }
    }
}

# poly resistor in series segments; terminals a (first segment) and b (last), bulk on the ring
proc res {name w ltot nseg x y} {
    set cell [gen res_high_po_0p35 w $w l [expr {double($ltot) / $nseg}] nx $nseg \
        n_guard 1 viagb 100]
    lassign $::geom($cell) rects fixed
    lassign $fixed rx1 ry1 rx2 ry2
    place $cell $name $x $y
    set top {}
    set bot {}
    foreach r [dict get $rects viali] {
        lassign $r a b c d
        set cy [expr {($b + $d) / 2.0}]
        if {$cy > $ry1 + 0.3 && $cy < $ry2 - 0.3} {
            set item [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
            if {$cy > 0} { lappend top $item } else { lappend bot $item }
        }
    }
    set top [lsort -real -index 0 $top]
    set bot [lsort -real -index 0 $bot]
    if {[llength $top] != $nseg || [llength $bot] != $nseg || $nseg % 2} {
        error "$name: [llength $top] and [llength $bot] contacts for $nseg segments"
    }
    for {set i 0} {$i < $nseg - 1} {incr i} {
        if {$i % 2 == 0} { set side $top } else { set side $bot }
        lassign [lindex $side $i] a b
        lassign [lindex $side [expr {$i + 1}]] - - c d
        rect m1 [expr {$a - 0.03}] [expr {$b - 0.06}] [expr {$c + 0.03}] [expr {$d + 0.06}]
    }
    set rx1 [expr {$rx1 + $x}]; set rx2 [expr {$rx2 + $x}]
    set ry1 [expr {$ry1 + $y}]; set ry2 [expr {$ry2 + $y}]
    set yt [expr {$ry1 - 1.0}]
    foreach term {a b} idx {0 end} dir {-1 1} {
        lassign [lindex $bot $idx] a b c d
        set cx [expr {($a + $c) / 2.0}]
        set cy [expr {($b + $d) / 2.0}]
        via1 $cx $cy
        rect m2 [expr {$cx - 0.13}] $yt [expr {$cx + 0.13}] $cy
        rect m2 $cx [expr {$yt - 0.13}] [expr {$cx + 1.5 * $dir}] [expr {$yt + 0.13}]
        set xterm($term) $cx
    }
    set xa $xterm(a)
    set xb $xterm(b)
    bar $name a m2 [expr {$xa - 1.3}] [expr {$xa - 0.3}] $yt
    bar $name b m2 [expr {$xb + 0.3}] [expr {$xb + 1.3}] $yt
    set bx1 [expr {$xa + 0.6}]
    set bx2 [expr {$xb - 0.6}]
    set n [expr {max(1, int(($bx2 - $bx1) / 1.5))}]
    for {set i 0} {$i < $n} {incr i} {
        via1h [expr {$bx1 + ($bx2 - $bx1) * ($i + 0.5) / $n}] $ry1
    }
    rect m2 $bx1 [expr {$ry1 - 0.13}] $bx2 [expr {$ry1 + 0.13}]
    bar $name bulk m2 [expr {$bx1 + 0.2}] [expr {$bx2 - 0.2}] $ry1
}

# MIM geometry relative to the unit's centre: bottom plate (met3), top plate contact
proc mimgeom {cell} {
    lassign $::geom($cell) rects fixed
    set m3 {1e9 1e9 -1e9 -1e9}
    foreach r [dict get $rects metal3] {
        lassign $r a b c d
        lassign $m3 x1 y1 x2 y2
        set m3 [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    set top [lindex [dict get $rects mimcapcontact] 0]
    lassign [lindex [dict get $rects via3] 0] a b c d
    set stub [list [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]]
    set cap {1e9 1e9 -1e9 -1e9}
    foreach r [dict get $rects mimcap] {
        lassign $r a b c d
        lassign $cap x1 y1 x2 y2
        set cap [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return [list $m3 $top $stub $cap]
}

# a lone MIM with its top plate on tnet and its bottom plate on bnet, left edge at x, plate top at ytop.
# Met3 keeps 1.34 um from the capm, so the top plate leaves upward on met4 and the bottom plate
# leaves downward through the generator's stub; both turn to met3 clear of the plate.
proc mim {name side x ytop tnet bnet} {
    set cell [gen cap_mim_m3_1 w $side l $side]
    lassign [mimgeom $cell] m3 tc stub
    lassign $m3 x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$ytop - $y2}]
    place $cell $name $dx $dy
    block 3 $bnet [expr {$dx + $x1 - 1.2}] [expr {$dy + $y1 - 1.2}] [expr {$dx + $x2 + 1.2}] [expr {$dy + $y2 + 1.2}]
    block 4 $tnet [expr {$dx + $x1 - 0.3}] [expr {$dy + $y1 - 0.3}] [expr {$dx + $x2 + 0.3}] [expr {$dy + $y2 + 0.3}]

    set tx [expr {$dx + ([lindex $tc 0] + [lindex $tc 2]) / 2.0}]
    set ty [expr {$dy + $y2 + 1.8}]
    rect m4 [expr {$tx - 1.0}] [expr {$dy + [lindex $tc 3] - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 0.3}]
    block 4 $tnet [expr {$tx - 1.0}] [expr {$dy + [lindex $tc 3] - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 0.3}]
    via3 $tx $ty
    rect m3 [expr {$tx - 1.0}] [expr {$ty - 0.21}] [expr {$tx + 1.0}] [expr {$ty + 0.21}]
    block 3 $tnet [expr {$tx - 1.0}] [expr {$ty - 0.21}] [expr {$tx + 1.0}] [expr {$ty + 0.21}]
    bar $name top m3 [expr {$tx - 0.8}] [expr {$tx + 0.8}] $ty
    conn $tnet $name top

    lassign $stub sx1 sy1 sx2 sy2
    set bx [expr {$dx + ($sx1 + $sx2) / 2.0}]
    set by [expr {$dy + $y1 - 1.8}]
    rect m4 [expr {$dx + $sx1}] [expr {$by - 0.3}] [expr {$dx + $sx2}] [expr {$dy + $sy1}]
    block 4 $bnet [expr {$bx - 0.6}] [expr {$by - 0.6}] [expr {$bx + 0.6}] [expr {$dy + $sy1}]
    via3 $bx $by
    rect m3 [expr {$bx - 1.0}] [expr {$by - 0.21}] [expr {$bx + 1.0}] [expr {$by + 0.21}]
    block 3 $bnet [expr {$bx - 1.0}] [expr {$by - 0.21}] [expr {$bx + 1.0}] [expr {$by + 0.21}]
    bar $name bot m3 [expr {$bx - 0.8}] [expr {$bx + 0.8}] $by
    conn $bnet $name bot
    return [list [expr {$dx + $x2}] [expr {$by - 0.5}]]
}

# wiring: every terminal drops on m3 to an m4 track of its net
set occ3 {}
set occ4 {}
set conns {}
proc block {layer net x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    lappend ::occ$layer [list $net $x1 $y1 $x2 $y2]
}
proc clear {layer net x1 y1 x2 y2 sp} {
    foreach o [set ::occ$layer] {
        lassign $o n a b c d
        if {$n eq $net} {
            # a drop of the same net may share an x, never sit beside one: their vias would clash
            if {abs($c - $a - 0.42) < 0.01} {
                if {abs($a - $x1) < 0.001} { continue }
            } elseif {$x1 <= $c && $x2 >= $a && $y1 <= $d && $y2 >= $b} {
                continue
            }
        }
        if {$x1 < $c + $sp && $x2 > $a - $sp && $y1 < $d + $sp && $y2 > $b - $sp} { return 0 }
    }
    return 1
}
proc conn {net dev term} {
    if {![info exists ::bars($dev,$term)]} { error "no terminal $term on $dev" }
    lappend ::conns [list $net $dev $term]
}

# tracks: net -> list of {y x1 x2}; fixed ones are given, the rest sit near their pins
proc track {net y x1 x2} {
    lappend ::tracks($net) [list [q $y] $x1 $x2]
    block 4 $net $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
}
proc freetrack {net x1 x2 y0} {
    set y0 [expr {round($y0 / 0.4) * 0.4}]
    for {set k 0} {$k < 400} {incr k} {
        set y [expr {$y0 + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.4}]
        if {[clear 4 $net [expr {$x1 - 0.5}] [expr {$y - 0.21}] [expr {$x2 + 0.5}] [expr {$y + 0.21}] 0.35]} {
            track $net $y [expr {$x1 - 0.5}] [expr {$x2 + 0.5}]
            return
        }
    }
    error "no track for $net"
}

# pins of a net more than 20 um apart in y get a track each, joined by a spine at the edge
proc autotracks {} {
    set nets {}
    foreach c $::conns {
        lassign $c net dev term
        if {[info exists ::tracks($net)]} { continue }
        if {![info exists ::pins($net)]} { lappend nets $net }
        lappend ::pins($net) $::bars($dev,$term)
    }
    foreach net $nets {
        set pins [lsort -real -index 3 $::pins($net)]
        set groups {}
        set group {}
        set last {}
        foreach p $pins {
            set y [lindex $p 3]
            if {$last ne {} && $y - $last > 20.0} {
                lappend groups $group
                set group {}
            }
            lappend group $p
            set last $y
        }
        lappend groups $group
        set sx {}
        if {[llength $groups] > 1} {
            set sum 0.0
            foreach p $pins { set sum [expr {$sum + [lindex $p 1] + [lindex $p 2]}] }
            if {$sum < 0} {
                set sx $::spinel
                set ::spinel [expr {$::spinel + 0.8}]
            } else {
                set sx $::spiner
                set ::spiner [expr {$::spiner - 0.8}]
            }
        }
        foreach group $groups {
            set x1 1e9
            set x2 -1e9
            set ys {}
            foreach p $group {
                lassign $p layer a b y
                set x1 [expr {min($x1, $a)}]
                set x2 [expr {max($x2, $b)}]
                lappend ys $y
            }
            if {$sx ne {}} {
                set x1 [expr {min($x1, $sx)}]
                set x2 [expr {max($x2, $sx)}]
            }
            set ys [lsort -real $ys]
            set y0 [lindex $ys [expr {[llength $ys] / 2}]]
            if {[info exists ::prefer($net)]} { set y0 $::prefer($net) }
            freetrack $net $x1 $x2 $y0
        }
        if {$sx ne {}} { lappend ::spines $net $sx }
    }
}

# track heights of a net, nearest first
proc nearest {net y} {
    set order {}
    foreach t $::tracks($net) {
        lappend order [list [expr {abs([lindex $t 0] - $y)}] [lindex $t 0]]
    }
    set ys {}
    foreach item [lsort -real -index 0 $order] { lappend ys [lindex $item 1] }
    return $ys
}

proc drop {net x yb yt layer} {
    if {$layer eq "m2"} { via2 $x $yb }
    set lo [expr {min($yb, $yt)}]
    set hi [expr {max($yb, $yt)}]
    if {$hi - $lo < 0.6} {
        set mid [expr {($lo + $hi) / 2.0}]
        set lo [expr {$mid - 0.3}]
        set hi [expr {$mid + 0.3}]
    }
    rect m3 [expr {$x - 0.21}] $lo [expr {$x + 0.21}] $hi
    via3 $x $yt
    lappend ::vias($net,$yt) $x
}

# vertical m3 joining every track of a net
proc spine {net x} {
    set ys {}
    foreach t $::tracks($net) { lappend ys [lindex $t 0] }
    set ys [lsort -real $ys]
    block 3 $net [expr {$x - 0.21}] [expr {[lindex $ys 0] - 0.21}] [expr {$x + 0.21}] [expr {[lindex $ys end] + 0.21}]
    rect m3 [expr {$x - 0.21}] [lindex $ys 0] [expr {$x + 0.21}] [lindex $ys end]
    foreach y $ys {
        via3 $x $y
        lappend ::vias($net,$y) $x
    }
}

proc route {} {
    set order {}
    foreach c $::conns {
        lassign $c net dev term
        lassign $::bars($dev,$term) layer x1 x2 y
        lappend order [list [expr {$x2 - $x1}] $c]
    }
    foreach item [lsort -real -index 0 $order] {
        lassign [lindex $item 1] net dev term
        lassign $::bars($dev,$term) layer x1 x2 yb
        set xm [expr {($x1 + $x2) / 2.0}]
        set n [expr {int(($x2 - $x1) / 0.1)}]
        set done 0
        foreach yt [nearest $net $yb] {
            for {set k 0} {$k <= $n && !$done} {incr k} {
                set x [q [expr {$xm + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.1}]]
                if {$x < $x1 - 0.001 || $x > $x2 + 0.001} { continue }
                set mid [expr {($yb + $yt) / 2.0}]
                set lo [expr {min(min($yb, $yt) - 0.21, $mid - 0.3)}]
                set hi [expr {max(max($yb, $yt) + 0.21, $mid + 0.3)}]
                if {[clear 3 $net [expr {$x - 0.21}] $lo [expr {$x + 0.21}] $hi 0.32]} {
                    block 3 $net [expr {$x - 0.21}] $lo [expr {$x + 0.21}] $hi
                    drop $net $x $yb $yt $layer
                    set done 1
                }
            }
            if {$done} { break }
        }
        if {!$done} {
            foreach o $::occ3 {
                lassign $o n a b c d
                if {$a < $x2 + 0.6 && $c > $x1 - 0.6 && $b < max($yb, $yt) + 0.6 && $d > min($yb, $yt) - 0.6} {
                    puts stderr "  blocked by $o"
                }
            }
            error "no drop for $net at $dev.$term ($x1..$x2 at $yb)"
        }
    }
    foreach net [array names ::tracks] {
        foreach t $::tracks($net) {
            lassign $t y
            if {![info exists ::vias($net,$y)]} { continue }
            set xs [lsort -real $::vias($net,$y)]
            set lo [lindex $xs 0]
            set hi [lindex $xs end]
            if {$hi - $lo < 0.4} {
                set lo [expr {($lo + $hi) / 2.0 - 0.2}]
                set hi [expr {$lo + 0.4}]
            }
            rect m4 [expr {$lo - 0.21}] [expr {$y - 0.21}] [expr {$hi + 0.21}] [expr {$y + 0.21}]
            set ::drawn($net) [list [lindex $xs 0] $y]
        }
    }
}

# device rows, centred on xc with ring tops at ytop; item {name spec d g s b ?dummy?}
proc row {xc ytop items} {
    set tot 0
    foreach it $items {
        lassign [ring [lindex $it 1]] rx1 ry1 rx2 ry2
        set tot [expr {$tot + $rx2 - $rx1 + $::gap}]
    }
    set x [expr {$xc - $tot / 2.0}]
    set bottom $ytop
    foreach it $items {
        lassign $it name spec d g s b dummy
        if {$dummy eq ""} { set dummy 0 }
        lassign [ring $spec] rx1 ry1 rx2 ry2
        set xo [expr {$x + $::gap / 2.0 - $rx1}]
        set yo [expr {$ytop - $ry2}]
        mos $name $spec $xo $yo $dummy
        if {!$dummy} {
            conn $d $name a
            conn $g $name g
            conn $s $name b
        }
        conn $b $name bulk
        set x [expr {$x + $rx2 - $rx1 + $::gap}]
        set bottom [expr {min($bottom, $yo + $ry1)}]
    }
    set ::rowx1 [expr {$xc - $tot / 2.0}]
    set ::rowx2 [expr {$xc + $tot / 2.0}]
    return $bottom
}

# a spec with its fingers split: part of nf fingers at the same finger width
proc part {spec nf} {
    lassign $spec type W L total
    return [list $type [expr {double($W) * $nf / $total}] $L $nf]
}
proc single {spec} { return [part $spec 1] }

# the mirror image of a row item: drain and source change sides
proc flip {item} {
    lassign $item name spec d g s b
    return [list $name $spec $s $g $d $b]
}

# MIM array: Cin1 columns in ABBA order, antisymmetric about the axis so both centroids sit on it,
# Cf1 below the two centre columns, vss dummy ring.
# No met3 may come within 1.34 um of a capm, so every plate is reached on met4: top plates through the
# contact, bottom plates through the stub that the generator puts on each unit's right edge.
set px 10.0
set py 8.6
set pattern PNNPPNNPNPPNNPPN
set cfcol(p) 8
set cfcol(n) 9
set unit [gen cap_mim_m3_1 w $cunit l $cunit]
lassign [mimgeom $unit] m3 tc stub cap
lassign $m3 m3x1 m3y1 m3x2 m3y2
lassign $tc tx1 ty1 tx2 ty2
lassign $stub bx1 by1 bx2 by2
proc cx {c} { return [expr {($c - 8.5) * $::px}] }
proc cy {r} { return [expr {$r * $::py}] }
proc kind {c r} {
    if {$r == 0 && $c == $::cfcol(p)} { return fp }
    if {$r == 0 && $c == $::cfcol(n)} { return fn }
    if {$c == 0 || $c == 17 || $r == 0 || $r == 14} { return d }
    return [string index $::pattern [expr {$c - 1}]]
}
for {set c 0} {$c < 18} {incr c} {
    for {set r 0} {$r < 15} {incr r} {
        place $unit xc_${c}_$r [cx $c] [cy $r]
    }
}

# columns: top plates on a met4 strip, bottom-plate stubs on another
set sx1 [expr {$tx1 + 1.0}]
set sx2 [expr {$tx2 - 1.0}]
for {set c 1} {$c <= 16} {incr c} {
    set x [cx $c]
    set r0 1
    if {$c == $cfcol(p) || $c == $cfcol(n)} { set r0 0 }
    rect m4 [expr {$x + $sx1}] [cy $r0] [expr {$x + $sx2}] [cy 13]
    rect m4 [expr {$x + $bx1}] [expr {[cy 1] + $by1}] [expr {$x + $bx2}] [expr {[cy 13] + $by2}]
}

# dummy ring: each top plate bridged to its own stub, all joined on met4
for {set c 0} {$c < 18} {incr c} {
    for {set r 0} {$r < 15} {incr r} {
        if {[kind $c $r] eq "d"} {
            rect m4 [expr {[cx $c] + $sx2}] [expr {[cy $r] - 1.0}] [expr {[cx $c] + $bx2}] [expr {[cy $r] + 1.0}]
        }
    }
}
foreach c {0 17} {
    rect m4 [expr {[cx $c] + $sx1}] [cy 0] [expr {[cx $c] + $sx2}] [cy 14]
}
rect m4 [expr {[cx 0] + $sx1}] [expr {[cy 14] - 1.0}] [expr {[cx 17] + $bx2}] [expr {[cy 14] + 1.0}]
rect m4 [expr {[cx 0] - 8.0}] [expr {[cy 0] - 1.0}] [expr {[cx [expr {$cfcol(p) - 1}]] + $bx2}] [expr {[cy 0] + 1.0}]
rect m4 [expr {[cx [expr {$cfcol(n) + 1}]] + $sx1}] [expr {[cy 0] - 1.0}] [expr {[cx 17] + $bx2}] [expr {[cy 0] + 1.0}]
set xarr [expr {[cx 17] + $m3x2}]
set ytop [expr {[cy 14] + $m3y2}]
set x [expr {[cx 0] - 7.2}]
via3 $x [cy 0]
rect m3 [expr {$x - 0.8}] [expr {[cy 0] - 0.21}] [expr {$x + 0.8}] [expr {[cy 0] + 0.21}]
block 3 vss [expr {$x - 0.8}] [expr {[cy 0] - 0.21}] [expr {$x + 0.8}] [expr {[cy 0] + 0.21}]
block 4 vss [expr {[cx 0] - 8.0}] [expr {[cy 0] - 1.0}] [expr {[cx 0]}] [expr {[cy 0] + 1.0}]
bar array ring m3 [expr {$x - 0.6}] [expr {$x + 0.6}] [cy 0]
conn vss array ring

# bottom plates: mp and mn on m5 between the top rows, out to the sides
set ymp [expr {[cy 12] + $py / 2.0}]
set ymn [expr {[cy 11] + $py / 2.0}]
set xs [expr {($bx1 + $bx2) / 2.0}]
rect m5 [expr {-$xarr - 7.5}] [expr {$ymp - 0.8}] [expr {[cx 16] + $xs + 0.8}] [expr {$ymp + 0.8}]
rect m5 [expr {[cx 2] + $xs - 0.8}] [expr {$ymn - 0.8}] [expr {$xarr + 7.5}] [expr {$ymn + 0.8}]
for {set c 1} {$c <= 16} {incr c} {
    if {[kind $c 5] eq "P"} { via4 [expr {[cx $c] + $xs}] $ymp } else { via4 [expr {[cx $c] + $xs}] $ymn }
}
foreach {net y dir} [list mp $ymp -1 mn $ymn 1] {
    set x4 [expr {$dir * ($xarr + 6.7)}]
    set x3 [expr {$dir * ($xarr + 8.7)}]
    via4 $x4 $y
    rect m4 $x4 [expr {$y - 0.3}] $x3 [expr {$y + 0.3}]
    via3 $x3 $y
    rect m3 [expr {$x3 - 0.8}] [expr {$y - 0.21}] [expr {$x3 + 0.8}] [expr {$y + 0.21}]
    block 3 $net [expr {$x3 - 0.8}] [expr {$y - 0.21}] [expr {$x3 + 0.8}] [expr {$y + 0.21}]
    block 4 $net [expr {min($x3, $x4) - 0.7}] [expr {$y - 0.7}] [expr {max($x3, $x4) + 0.7}] [expr {$y + 0.7}]
    bar array $net m3 [expr {$x3 - 0.6}] [expr {$x3 + 0.6}] $y
    conn $net array $net
}

# top plates: sump and sumn on m5, down the axis to m4 below the array
set ysp [cy 1]
set ysn [cy 2]
set xm5 [expr {[cx 16] + 3.0}]
rect m5 [expr {-$xm5}] [expr {$ysp - 0.8}] -2.6 [expr {$ysp + 0.8}]
rect m5 2.6 [expr {$ysp - 0.8}] $xm5 [expr {$ysp + 0.8}]
rect m5 [expr {-$xm5}] [expr {$ysn - 0.8}] $xm5 [expr {$ysn + 0.8}]
for {set c 1} {$c <= 16} {incr c} {
    set x [expr {[cx $c] + ($sx1 + $sx2) / 2.0}]
    if {[kind $c 5] eq "P"} { via4 $x $ysp } else { via4 $x $ysn }
}
set ytsp -9.0
set ytsn -12.6
rect m5 -4.2 [expr {$ytsp - 0.8}] -2.6 $ysp
rect m5 2.6 [expr {$ytsp - 0.8}] 4.2 $ysp
rect m5 -0.8 [expr {$ytsn - 0.8}] 0.8 $ysn
via4 -3.4 $ytsp
via4 3.4 $ytsp
via4 0 $ytsn
block 4 sump -4.0 [expr {$ytsp - 0.6}] -2.8 [expr {$ytsp + 0.6}]
block 4 sump 2.8 [expr {$ytsp - 0.6}] 4.0 [expr {$ytsp + 0.6}]
block 4 sumn -0.6 [expr {$ytsn - 0.6}] 0.6 [expr {$ytsn + 0.6}]
track sump $ytsp -45 45
track sumn $ytsn -45 45
lappend vias(sump,[q $ytsp]) -3.4 3.4
lappend vias(sumn,[q $ytsn]) 0

# Cf bottom plates: stubs down below the array, then met3 clear of the capm
set ytab [expr {[cy 0] + $m3y1 - 2.4}]
foreach {side net} {p outn n outp} {
    set x [expr {[cx $cfcol($side)] + $xs}]
    rect m4 [expr {[cx $cfcol($side)] + $bx1}] [expr {$ytab - 0.3}] [expr {[cx $cfcol($side)] + $bx2}] [expr {[cy 0] + $by1}]
    via3 $x $ytab
    rect m3 [expr {$x - 0.8}] [expr {$ytab - 0.21}] [expr {$x + 0.8}] [expr {$ytab + 0.21}]
    block 3 $net [expr {$x - 0.8}] [expr {$ytab - 0.21}] [expr {$x + 0.8}] [expr {$ytab + 0.21}]
    block 4 $net [expr {$x - 0.5}] [expr {$ytab - 0.5}] [expr {$x + 0.5}] [expr {[cy 0]}]
    bar array cf$side m3 [expr {$x - 0.6}] [expr {$x + 0.6}] $ytab
    conn $net array cf$side
}
# grounded m2 under the summing-node tracks, between the array and the first device row
rect m2 -46.0 -15.6 46.0 [expr {$ytab - 0.6}]
bar shield plane m2 -45.0 45.0 -15.2
conn vss shield plane

block 3 array [expr {-$xarr - 1.2}] [expr {$m3y1 - 1.2}] [expr {$xarr + 1.2}] [expr {$ytop + 1.2}]
block 4 array [expr {-$xarr - 0.5}] [expr {$m3y1 - 0.5}] [expr {$xarr + 0.5}] [expr {$ytop + 0.5}]

# ota_fc and cmfb below the array, stage1's own devices first
set xl -104.0
set xr 104.0
set gap 4.0
proc power {nets y} {
    foreach net $nets {
        track $net $y $::xl $::xr
        set y [expr {$y - 0.8}]
    }
}
set misc [list \
    [list xprsp $dev(xprsp) sump rst_b outn outn] \
    [list xprmp $dev(xprmp) midp rst_b outn outn] \
    [list xprap $dev(xprap) sump midp midp midp] \
    [list xprbp $dev(xprbp) outn midp midp midp] \
    [list xprst $dev(xprst) rst_b rst1 vdd vdd] \
    [list xnrst $dev(xnrst) rst_b rst1 vss vss] \
    [flip [list xprbn $dev(xprbn) outp midn midn midn]] \
    [flip [list xpran $dev(xpran) sumn midn midn midn]] \
    [flip [list xprmn $dev(xprmn) midn rst_b outp outp]] \
    [flip [list xprsn $dev(xprsn) sumn rst_b outp outp]]]
set y [row 0 -17.0 $misc]
power {vdd vss} [expr {$y - 1.0}]

set ypair [expr {$y - 4.0}]
# input pair: ABBA over BAAB, a dummy finger at each row end
set pin_a [part $dev(xpinp) 8]
set pin_b [part $dev(xpinn) 8]
set pin_d [single $dev(xpinp)]
foreach rowname {1 2} order {{A B B A} {B A A B}} {
    set items [list [list xpind${rowname}l $pin_d - - - vdd 1]]
    set i 0
    foreach side $order {
        incr i
        if {$side eq "A"} {
            set item [list xpinp_$rowname$i $pin_a foldn sump o_tail vdd]
        } else {
            set item [list xpinn_$rowname$i $pin_b foldp sumn o_tail vdd]
        }
        if {$i > 2} { set item [flip $item] }
        lappend items $item
    }
    lappend items [list xpind${rowname}r $pin_d - - - vdd 1]
    set y [row 0 [expr {$y - 4.0}] $items]
    power {vdd} [expr {$y - 1.2}]
}

# degeneration resistors beside the input pair
lassign $rdeg rw rl rn
set rcell [gen res_high_po_0p35 w $rw l [expr {double($rl) / $rn}] nx $rn n_guard 1 viagb 100]
lassign [lindex $geom($rcell) 1] rx1 ry1 rx2 ry2
set yo [expr {$ypair - $ry2}]
set xrl [expr {$rowx1 - 4.0 - $rx2}]
set xrr [expr {$rowx2 + 4.0 - $rx1}]
foreach name {cm_rdeg1 cm_rdeg2} xo [list $xrl $xrr] a {s1 s3} b {s2 s4} {
    res $name $rw $rl $rn $xo $yo
    conn $a $name a
    conn $b $name b
    conn vdd $name bulk
}
# the tail is wider than the pair, so it starts below the resistors
set y [expr {min($y, $yo + $ry1)}]

# tail in two halves
foreach half {a b} {
    set y [row 0 [expr {$y - 4.0}] [list [list xptail_$half [part $dev(xptail) 20] o_tail ib_ota vdd vdd]]]
    power {vdd} [expr {$y - 1.2}]
}

# top sources between their dummies, cascodes outside
set ptop_d [single $dev(xptopn)]
set y [row 0 [expr {$y - 4.0}] [list \
    [list xpcasn $dev(xpcasn) outn vbpc topn vdd] \
    [list xptopd1 $ptop_d - - - vdd 1] \
    [list xptopn $dev(xptopn) topn ib_ota vdd vdd] \
    [flip [list xptopp $dev(xptopp) topp ib_ota vdd vdd]] \
    [list xptopd2 $ptop_d - - - vdd 1] \
    [flip [list xpcasp $dev(xpcasp) outp vbpc topp vdd]]]]
power {vdd} [expr {$y - 1.2}]

# bias mirrors of the OTA and the CMFB
set y [row 0 [expr {$y - 4.0}] [list \
    [list xpbpc $dev(xpbpc) vbpc vbpc vdd vdd] \
    [list xpbnc $dev(xpbnc) vbnc ib_ota vdd vdd] \
    [list xpbn $dev(xpbn) vbn ib_ota vdd vdd] \
    [list xpbias $dev(xpbias) ib_ota ib_ota vdd vdd] \
    [list cm_pbias $dev(cm_pbias) ib_cm ib_cm vdd vdd] \
    [list cm_ptail1 $dev(cm_ptail) s1 ib_cm vdd vdd] \
    [list cm_ptail2 $dev(cm_ptail) s2 ib_cm vdd vdd] \
    [list cm_ptail3 $dev(cm_ptail) s3 ib_cm vdd vdd] \
    [list cm_ptail4 $dev(cm_ptail) s4 ib_cm vdd vdd]]]
power {vdd} [expr {$y - 1.2}]

# CMFB pairs interdigitated, halves mirrored
set pair [part $dev(cm_pair) 1]
set items [list [list cm_pd1 $pair - - - vdd 1]]
foreach {name d g s} {psp_a dump outp s1 pcp_a cmc vcm s2 pcn_a cmc vcm s4 psn_a dump outn s3 \
                      psn_b dump outn s3 pcn_b cmc vcm s4 pcp_b cmc vcm s2 psp_b dump outp s1} {
    set item [list cm_$name $pair $d $g $s vdd]
    if {[string match *_b $name]} { set item [flip $item] }
    lappend items $item
}
lappend items [list cm_pd2 $pair - - - vdd 1]
set y [row 0 [expr {$y - 4.0}] $items]
power {vdd} [expr {$y - 1.2}]

# NMOS cascodes, sinks and mirrors
set ncas_d [single $dev(xncasn)]
set y [row 0 [expr {$y - 4.0}] [list \
    [list xncasd1 $ncas_d - - - vss 1] \
    [list xncasn $dev(xncasn) outn vbnc foldn vss] \
    [flip [list xncasp $dev(xncasp) outp vbnc foldp vss]] \
    [list xncasd2 $ncas_d - - - vss 1]]]
power {vss} [expr {$y - 1.2}]

set sink_d [single $dev(xnsinkn)]
foreach rowname {a b} order {{n 3 p 3} {p 3 n 3}} {
    set items [list [list xnsinkd${rowname}1 $sink_d - - - vss 1]]
    foreach {side nf} $order {
        set fold [expr {$side eq "n" ? "foldn" : "foldp"}]
        lappend items [list xnsink$side$rowname [part $dev(xnsink$side) $nf] $fold vbn vss vss]
    }
    lappend items [list xnsinkd${rowname}2 $sink_d - - - vss 1]
    set y [row 0 [expr {$y - 4.0}] $items]
    power {vss} [expr {$y - 1.2}]
}

set ncmc_d [single $dev(xncmcn)]
set y [row 0 [expr {$y - 4.0}] [list \
    [list xncmcd1 $ncmc_d - - - vss 1] \
    [list xncmcn $dev(xncmcn) foldn cmc vss vss] \
    [list cm_ncmc $dev(cm_ncmc) cmc cmc vss vss] \
    [flip [list cm_ndump $dev(cm_ndump) dump dump vss vss]] \
    [flip [list xncmcp $dev(xncmcp) foldp cmc vss vss]] \
    [list xncmcd2 $ncmc_d - - - vss 1]]]
power {vss} [expr {$y - 1.2}]

set ybias [expr {$y - 4.0}]
set y [row 0 $ybias [list \
    [list xnbn $dev(xnbn) vbn vbn vss vss] \
    [list xnbpc $dev(xnbpc) vbpc vbn vss vss] \
    [list xnbnc $dev(xnbnc) vbnc vbnc vss vss]]]

# vbn decoupling on the right of the bias mirrors, the CMFB feedforward pair on the left
lassign [mim xcbn $cdec [expr {$rowx2 + 6.0}] [expr {$ybias - 2.0}] vbn vss] - ylow
set ffcell [gen cap_mim_m3_1 w $cff l $cff]
lassign [lindex [mimgeom $ffcell] 0] f1 - f2
set xff [expr {$rowx1 - 6.0 - 2.0 * ($f2 - $f1) - 4.0}]
lassign [mim xcffp $cff $xff [expr {$ybias - 2.0}] cmc outp] xff ylff
lassign [mim xcffn $cff [expr {$xff + 4.0}] [expr {$ybias - 2.0}] cmc outn] - ylff
set ybc [expr {min($ylow, $ylff) + 0.5}]
set y [expr {min($y, $ybc - 0.5)}]
power {vss} [expr {$y - 1.2}]

# chopper above the array, switches mirrored about the axis
set gap 9.0
proc rowup {xc ybot items} {
    set h 0
    foreach it $items {
        lassign [ring [lindex $it 1]] rx1 ry1 rx2 ry2
        set h [expr {max($h, $ry2 - $ry1)}]
    }
    row $xc [expr {$ybot + $h}] $items
    return [expr {$ybot + $h + 0.75}]
}
set y [expr {$ytop + 8.0}]
power {vss vdd} [expr {$y - 2.0}]
set y [rowup 0 $y [list \
    [list xp2p $dev(tg_p) mn c2b_g ip vdd] \
    [list xn2p $dev(tg_n) mn c2_g ip vss] \
    [list xp1p $dev(tg_p) mp c1b_g ip vdd] \
    [list xn1p $dev(tg_n) mp c1_g ip vss] \
    [flip [list xn1n $dev(tg_n) mn c1_g in vss]] \
    [flip [list xp1n $dev(tg_p) mn c1b_g in vdd]] \
    [flip [list xn2n $dev(tg_n) mp c2_g in vss]] \
    [flip [list xp2n $dev(tg_p) mp c2b_g in vdd]]]]
set items {}
foreach {sfx a b} {1a c1 c1_b 1b c1_b c1_g 1c c1b c1b_b 1d c1b_b c1b_g 2a c2 c2_b 2b c2_b c2_g 2c c2b c2b_b 2d c2b_b c2b_g} {
    lappend items [list xnc$sfx $dev(inv_n) $b $a vss vss]
    lappend items [list xpc$sfx $dev(inv_p) $b $a vdd vdd]
}
set y [expr {$y + 5.0}]
power {vss vdd} [expr {$y - 2.0}]
set y [rowup 0 $y $items]
set y [expr {$y + 5.0}]
power {vss} [expr {$y - 2.0}]
set y [rowup 0 $y [list \
    [list xnserp $dev(xnserp) ip det_g inp vss] \
    [list xnshort $dev(xnshort) ip sh_g in vss] \
    [flip [list xnsern $dev(xnsern) in on_g inn vss]]]]
set y [expr {$y + 5.0}]
power {vss vdd} [expr {$y - 2.0}]
set y [rowup 0 $y [list \
    [list xndet1 $dev(inv_n) det_b det_on vss vss] \
    [list xpdet1 $dev(inv_p) det_b det_on vdd vdd] \
    [list xndet2 $dev(inv_n) det_g det_b vss vss] \
    [list xpdet2 $dev(inv_p) det_g det_b vdd vdd] \
    [list xnsh1 $dev(inv_n) sh_b short_in vss vss] \
    [list xpsh1 $dev(inv_p) sh_b short_in vdd vdd] \
    [list xpsh2 $dev(inv_p) sh_g sh_b vdd vdd] \
    [list xnsh2 $dev(inv_n) sh_g sh_b vss vss] \
    [list xptie $dev(inv_p) on_g vss vdd vdd] \
    [list xntie $dev(inv_n) on_g vss vss vss]]]
set y [expr {$y + 5.0}]
power {vss vdd} [expr {$y - 2.0}]
set ychop [expr {$y + 1.0}]

# wiring
foreach net {inp inn det_on short_in c1 c1b c2 c2b} { set prefer($net) [expr {$ychop + 2.0}] }
set spinel [expr {$xl + 2.0}]
set spiner [expr {$xr - 2.0}]
set spines {}
autotracks
spine vdd [expr {$xl + 1.0}]
spine vss [expr {$xr - 1.0}]
foreach {net x} $spines { spine $net $x }
route

# ports, labelled on their m4 tracks
foreach net {vdd vss inp inn det_on short_in c1 c1b c2 c2b rst1 vcm ib_ota ib_cm outp outn} {
    if {![info exists drawn($net)]} { error "port $net has no track" }
    lassign $drawn($net) x y
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal4
}

select top cell
set size {}
foreach v [select bbox] { lappend size [expr {$v * $grid}] }
puts "stage1 bounding box (um): $size"
gds write build/layout/stage1.gds
save build/layout/stage1
quit -noprompt
