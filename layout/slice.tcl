# ============================================================================
# slice.tcl -- comparator slice drawn at explicit coordinates
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl
# Writes build/layout/slice.gds.
#
# Each device sits at its own coordinate and each wire is an explicit
# segment. The p half lies left of the slice's axis (x = 0); the n half is
# the same drawing mirrored, with the n nets. Layers: metal 1 for the
# supply rails over their taps, metal 2 for vertical stubs from terminals,
# metal 3 for horizontal tracks, metal 4 for the vertical lines of the
# channels, the column spines and the capacitor plates. All units are
# microns.
#
# Channels. A net that both halves tap runs on the axis (ph1cb, lclk) or as a
# mirrored pair of lines, one a half, joined where they end. The central
# channel holds the phases, vss, vdd and vbn; the outer channels at the
# slice's sides hold the inputs, the true switch phases, lclkb and vlatch.
#
# Floorplan, from the bottom edge: the joins of the outer pairs, four
# phase buffers, the input and the calibration bootstrap of each half
# (reference switches in the second), ph1eb's buffer, the sampling
# capacitors with their resets and the equalizer, the preamplifier, the
# coupling capacitors with the latch-side resets, the direct latch, lclk's
# buffer and the interpolated latch.

# ---------------------------------------------------------------- drawing
set grid 0.005
set mirror 0

proc g {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }
proc mx {x} { expr {$::mirror ? -($x) : $x} }

# a rectangle in slice coordinates, mirrored in the n half
proc rect {layer x1 y1 x2 y2} {
    set a [mx $x1]; set b [mx $x2]
    box values [g [expr {min($a, $b)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($a, $b)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# net name of the half being drawn: p names in the p half, n names mirrored
proc n {name} {
    if {!$::mirror} { return $name }
    foreach {from to} {outp_next outn_next outn_next outp_next vinp vinn vinn vinp
        refp refn refn refp outp outn outn outp xbsp xbsn xbsn xbsp xbcp xbcn xbcn xbcp
        _p _n _n _p tp tn tn tp dp dn dn dp ip in in ip gp gn gn gp lp ln ln lp
        set_ reset_ reset_ set_ out_bar out out out_bar} {
        if {[string first $from $name] >= 0} { return [string map [list $from $to] $name] }
    }
    return $name
}

# ---------------------------------------------------------------- devices
# One generated cell per parameter set; each use places its origin at (x, y).
proc place {device name params x y {orientation 0}} {
    set key "$device $params"
    if {![info exists ::generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device ${name} {*}[dict merge [sky130::${device}_defaults] $params]
        set ::generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    getcell $::generated($key) $orientation child 0 0 parent [g $x]um [g $y]um
    identify $name
    select clear
}

# A single-finger fet with its diffusion from yb to yb + w, centred at xc.
# Gate contact below the diffusion, or above with flip. Records the pins
# NAME.s (outer strip in the p half), NAME.d (inner strip) and NAME.g.
proc fet {name device w l xc yb {flip 0}} {
    set name [n $name]
    set pfet [string match *pfet* $device]
    set offset [expr {$pfet ? 0.18 : 0.155}]
    set gap [expr {$pfet ? 0.205 : 0.16}]
    set y [expr {$flip ? $yb + $w / 2.0 + $offset : $yb + $w / 2.0 - $offset}]
    place sky130_fd_pr__$device $name [list w $w l $l nf 1 guard 0 topc 0 botc 1] \
        [mx $xc] $y [expr {$flip ? "v" : "0"}]
    set sd [expr {$l / 2.0 + 0.145}]
    set yt [expr {$yb + $w}]
    set ::pin($name.s) [list sd [expr {$xc - $sd}] $yb $yt]
    set ::pin($name.d) [list sd [expr {$xc + $sd}] $yb $yt]
    set gy [expr {$flip ? $yt + $gap + 0.115 : $yb - $gap - 0.115}]
    set ::pin($name.g) [list gate $xc $gy $gy]
}

# MIM unit of side a centred at (xc, yc); the n half's units are mirror
# images. Pins NAME.top (metal 4 over the plate) and NAME.bot (metal 4
# strip beside it, outer side in the p half).
proc mim {name side xc yc {orientation {}}} {
    set name [n $name]
    if {$orientation eq ""} { set orientation [expr {$::mirror ? "0" : "h"}] }
    place sky130_fd_pr__cap_mim_m3_1 $name [list w $side l $side] [mx $xc] $yc $orientation
}

# ---------------------------------------------------------------- wires
proc m1 {x1 y1 x2 y2} { rect m1 $x1 $y1 $x2 $y2 }
proc m2v {x y1 y2} { rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc m3h {y x1 x2} { rect m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.17}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.17}] }
proc m4v {x y1 y2 {w 0.3}} { rect m4 [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc m4h {y x1 x2 {w 0.3}} { rect m4 $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

# via 1 with its metals stretched along y (on a strip) or x (on a gate pad)
proc via1 {x y {along y}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    set a [mx $x]
    box values [g [expr {$a - 0.14}]]um [g [expr {$y - 0.14}]]um [g [expr {$a + 0.14}]]um [g [expr {$y + 0.14}]]um
    sky130::via2_draw
}
proc via3 {x y} {
    set a [mx $x]
    box values [g [expr {$a - 0.16}]]um [g [expr {$y - 0.16}]]um [g [expr {$a + 0.16}]]um [g [expr {$y + 0.16}]]um
    sky130::via3_draw
}
# metal 2 to metal 4 at one point
proc stack {x y} {
    via2 $x $y; via3 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
}

# A pin's stub to height y: via 1 at the strip's end nearest y (or on the
# gate pad), metal 2 to y, via 2 onto the track there.
proc stub {pinname y {end via2}} {
    lassign $::pin([n $pinname]) kind x y1 y2
    if {$kind eq "gate"} {
        via1 $x $y1 x
        set from $y1
    } elseif {$y > $y2} {
        set from [expr {$y2 - 0.13}]
        via1 $x $from
    } else {
        set from [expr {$y1 + 0.13}]
        via1 $x $from
    }
    m2v $x [expr {min($from, $y) - 0.16}] [expr {max($from, $y) + 0.16}]
    if {$end eq "via2"} { via2 $x $y }
    if {$end eq "stack"} { stack $x $y }
}
proc pinx {pinname} { lindex $::pin([n $pinname]) 1 }

# A track: metal 3 at height y over the x values given, with the stubs of
# the pins listed; extra x values only widen it.
proc track {y pins {xs {}}} {
    foreach p $pins { stub $p $y; lappend xs [pinx $p] }
    m3h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# A source strip tied to a rail at height y on metal 1.
proc tie {pinname y} {
    lassign $::pin([n $pinname]) kind x y1 y2
    if {$y > $y2} { m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y } else { m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y2 }
}

# ---------------------------------------------------------------- rails
# Supply rail centred at y from x1 to x2: tap diffusion, contacts and metal 1.
proc rail {kind x1 x2 y} {
    if {$kind eq "vss"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    # a rail that ends on the axis continues in the other half
    set e [expr {$x2 == 0 ? 0 : 1}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12 * $e}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04 * $e}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2 * $e}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc label_at {name layer x y} {
    set a [mx $x]
    box values [g [expr {$a - 0.05}]]um [g [expr {$y - 0.05}]]um [g [expr {$a + 0.05}]]um [g [expr {$y + 0.05}]]um
    label $name c $layer
}

# ---------------------------------------------------------------- channels
# Lines of metal 4: a pair's x is its p half's line, a single's x is its
# own; ph1cb and lclk run on the axis. Each line is drawn over the heights at
# which it is used, the full-height ones from edge to edge, so lines of one
# x and disjoint heights (ph1sb below, ph1eb above) share a place.
set pairs {vss 0.7 ph1eb 3.7 ph1sb 3.7 ph2r 5.8 ph2rb 6.8
    vlatch 16.6 ph1c 17.3 ph1s 18.0 lclkb 19.7}
set singles {lclk 0 ph1cb 0 vdd -1.6 vbn 1.6 ph1e -2.3 ph2 2.3 ph2b -3.0
    vinp -18.7 vinn 18.7}
set full {vss vdd vbn ph1e ph2 ph2b lclkb vinp vinn vlatch ph1c ph1s}
# heights at which full-height pairs cross the slice to join their lines
set joins {vlatch 0.5 ph1c 1.2 ph1s 1.9 lclkb top
    ph1sb 13.2 ph2r 13.9 ph2rb 14.6}

# the line of net name in the half being drawn, in drawing coordinates
proc line_x {name} {
    if {[dict exists $::pairs $name]} {
        set x [expr {-[dict get $::pairs $name]}]
    } else {
        set x [dict get $::singles $name]
        if {$::mirror} { set x [expr {-$x}] }
    }
    return $x
}
# a track's connection to its line; returns the line's x
proc tap {name y} {
    set x [line_x $name]
    via3 $x $y
    set ::used($name) [list {*}[expr {[info exists ::used($name)] ? $::used($name) : {}}] $y]
    return $x
}
# a track at height y from drawing x to the line of name
proc to_line {name y x} {
    set lx [tap $name $y]
    if {abs($x - $lx) < 0.4} { set x [expr {$x < $lx ? $lx - 0.4 : $lx + 0.4}] }
    m3h $y $x $lx
}
# the lines, each over the heights tapped (full-height ones edge to edge)
proc draw_lines {height} {
    set ::mirror 0
    foreach {name x} [concat $::pairs $::singles] {
        if {[lsearch $::full $name] >= 0} {
            set y1 0; set y2 $height
        } elseif {[info exists ::used($name)]} {
            set y1 [expr {[tcl::mathfunc::min {*}$::used($name)] - 0.45}]
            set y2 [expr {[tcl::mathfunc::max {*}$::used($name)] + 0.45}]
        } else { continue }
        if {[dict exists $::pairs $name]} {
            m4v -$x $y1 $y2; m4v $x $y1 $y2
            # the pair joined across the slice at its lower end
            # vss is joined by every rail that crosses the axis
            if {$name ne "vss"} {
                set yj [expr {[dict exists $::joins $name] ? [dict get $::joins $name] : $y1 + 0.45}]
            if {$yj eq "top"} { set yj [expr {$height - 0.4}] }
                m3h $yj -$x $x; via3 -$x $yj; via3 $x $yj
            }
            set x -$x
        } else { m4v $x $y1 $y2 }
        # ports on their lines
        if {[lsearch $::full $name] >= 0} { label_at $name m4 $x 1.0 }
    }
}

# supply rail from x1 to the axis: vss taps its half's line, vdd its single
# line once (the rail crosses the axis); dx moves the lower vias aside
proc axis_rail {kind x1 y {dx 0}} {
    rail $kind $x1 0 $y
    if {$kind eq "vss" || !$::mirror} {
        set x [line_x $kind]
        set xv [expr {$x + $dx}]
        via1 $xv $y; via2 $xv $y
        rect m3 [expr {min($x, $xv) - 0.3}] [expr {$y - 0.21}] [expr {max($x, $xv) + 0.3}] [expr {$y + 0.21}]
        via3 $x $y
    }
}

# ---------------------------------------------------------------- latch
# One half of a StrongARM latch from y0 up; px names the instance.
# Core: row A (tail, input, pull-down), trim row T beside row B
# (precharges, pull-up); logic above (buffer, driver, NAND, trim drivers).
proc latch_half {px y0} {
    set yA [expr {$y0 + 1.8}]
    set yT [expr {$yA + 6.75}]
    set yB [expr {$yA + 8.2}]
    set s0 [expr {$y0 + 0.95}]
    # row A
    fet ${px}_xtail_p nfet_01v8 3 0.15 -0.6 $yA
    fet ${px}_xinput_p nfet_01v8 4 0.15 -1.8 $yA
    fet ${px}_xcross_pulldown_p nfet_01v8_lvt 3 0.15 -3.1 $yA
    axis_rail vss -17.0 [expr {$yA + 4.5}] 0.45
    tie ${px}_xtail_p.d [expr {$yA + 4.3}]
    # row B: gates on top, rail below
    fet ${px}_xprecharge_integrate_p pfet_01v8 1.26 0.15 -0.6 $yB 1
    fet ${px}_xprecharge_sense_p pfet_01v8 0.42 0.15 -1.8 $yB 1
    fet ${px}_xcross_pullup_p pfet_01v8_lvt 1 0.35 -3.1 $yB 1
    axis_rail vdd -3.75 [expr {$yB - 0.6}]
    rect nwell -4.15 [expr {$yB - 1.0}] 0 [expr {$yB + 1.8}]
    foreach d {xprecharge_integrate_p xprecharge_sense_p xcross_pullup_p} { tie ${px}_$d.d [expr {$yB - 0.4}] }
    # trim row: units of 1.5 um, bit k with 2^k fingers, gates on two straps
    set x -4.6
    foreach bit {0 1 2 3} nf {1 2 4 8} {
        set width [expr {$nf * 0.48 + 0.25}]
        set c [expr {$x - $width / 2.0}]
        place sky130_fd_pr__nfet_01v8 [n ${px}_xtrim_p$bit] [list w 1.5 l 0.15 nf $nf guard 0 topc 1 botc 1] \
            [mx $c] [expr {$yT + 0.75}]
        set strips($bit) {}
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$c + ($i - $nf / 2.0) * 0.48}]
            lappend strips($bit) $sx
            via1 $sx [expr {$yT + 1.2}]
        }
        set x [expr {$x - $width - 0.4}]
    }
    # load: one finger of 1.5 um
    fet ${px}_xload_p nfet_01v8 1.5 0.3 -16.1 $yT
    tie ${px}_xload_p.s [expr {$yT + 2.9}]
    tie ${px}_xload_p.d [expr {$yT + 2.9}]
    m1 -4.39 [expr {$yT - 0.39}] -16.3 [expr {$yT - 0.16}]
    m1 -4.39 [expr {$yT + 1.66}] [expr {$x + 0.4}] [expr {$yT + 1.89}]
    m1 -4.39 [expr {$yT - 0.39}] -4.16 [expr {$yT + 1.89}]
    rail vss -17.0 -4.6 [expr {$yT + 2.9}]
    m1 -17.0 [expr {$yA + 4.5}] -16.7 [expr {$yT + 2.9}]
    # integrate node
    set yi [expr {$yA + 5.95}]
    via1 -4.275 [expr {$yT - 0.275}] x
    m2v -4.275 [expr {$yi - 0.16}] [expr {$yT - 0.1}]
    via2 -4.275 $yi
    track $yi [list ${px}_xinput_p.s ${px}_xcross_pulldown_p.d ${px}_xprecharge_integrate_p.s] {-4.275}
    # tail, joined across the axis
    track [expr {$yA + 5.25}] [list ${px}_xtail_p.s ${px}_xinput_p.d] {0}
    # sense node, out to the buffer's column spine
    set ys [expr {$yA + 6.65}]
    track $ys [list ${px}_xcross_pulldown_p.s ${px}_xcross_pullup_p.s ${px}_xprecharge_sense_p.s] {-5.5}
    via3 -5.5 $ys
    # gates: lclk to its trunk, cross-coupled gates on a spine at x = -4.15
    stub ${px}_xtail_p.g $s0
    to_line lclk $s0 0
    set s3 [expr {$yB + 2.0}]
    stub ${px}_xprecharge_integrate_p.g $s3
    stub ${px}_xprecharge_sense_p.g $s3
    to_line lclk $s3 -1.8
    stub ${px}_xcross_pulldown_p.g $s0
    m3h $s0 -3.1 -4.15
    stub ${px}_xcross_pullup_p.g $s3
    m3h $s3 -3.1 -4.15
    via3 -4.15 $s0
    via3 -4.15 $s3
    m4v -4.15 [expr {$s0 - 0.2}] [expr {$s3 + 0.2}]
    # trim tracks, bits 0 and 2 low, 1 and 3 high, each to its spine
    foreach bit {0 1 2 3} spine {-6.2 -7.6 -9.05 -10.4} level {0 1 0 1} {
        set yt [expr {$yT + 4.1 + 0.7 * $level}]
        foreach sx $strips($bit) { m2v $sx [expr {$yT + 1.0}] [expr {$yt + 0.16}]; via2 $sx $yt }
        m3h $yt [tcl::mathfunc::min {*}$strips($bit) $spine] [tcl::mathfunc::max {*}$strips($bit) $spine]
        via3 $spine $yt
        set trim_low($bit) $yt
    }
    # ---- logic
    set yL [expr {$yB + 4.1}]
    set sC [expr {$yL + 0.4}]
    set yC [expr {$yL + 1.2}]
    set yD [expr {$yC + 7.8}]
    set sD [expr {$yD + 2.3}]
    set columns {-5.5 -6.9 -8.3 -9.7 -11.1 -12.5 -13.9 -15.3}
    lassign $columns L1 L2 L3 L4 L5 L6 L7 L8
    fet ${px}_xbuffer_pulldown_p nfet_01v8 0.42 0.15 $L1 $yC
    fet ${px}_xdrive_pulldown_p nfet_01v8 0.6 0.15 $L2 $yC
    fet ${px}_xset_pulldown_input nfet_01v8 0.84 0.15 $L3 $yC
    fet ${px}_xset_pulldown_feedback nfet_01v8 0.84 0.15 $L4 $yC
    fet ${px}_xbuffer_pullup_p pfet_01v8_lvt 0.6 0.35 $L1 $yD 1
    fet ${px}_xdrive_pullup_p pfet_01v8 1 0.15 $L2 $yD 1
    fet ${px}_xset_pullup_input pfet_01v8 1.5 0.15 $L3 $yD 1
    fet ${px}_xset_pullup_feedback pfet_01v8 1.5 0.15 $L4 $yD 1
    foreach bit {0 1 2 3} L [list $L5 $L6 $L7 $L8] {
        fet ${px}_xtrim_driver_pulldown_p$bit nfet_01v8 0.42 0.15 $L $yC
        fet ${px}_xtrim_driver_pullup_p$bit pfet_01v8 0.42 0.15 $L $yD 1
    }
    axis_rail vss -15.9 [expr {$yC + 1.35}]
    axis_rail vdd -15.9 [expr {$yD - 0.6}]
    rect nwell 0 [expr {$yD - 1.0}] -16.3 [expr {$yD + 2.0}]
    foreach d {xbuffer_pulldown_p xdrive_pulldown_p xset_pulldown_input
        xtrim_driver_pulldown_p0 xtrim_driver_pulldown_p1 xtrim_driver_pulldown_p2 xtrim_driver_pulldown_p3} {
        tie ${px}_$d.d [expr {$yC + 1.15}]
    }
    foreach d {xbuffer_pullup_p xdrive_pullup_p xset_pullup_input xset_pullup_feedback
        xtrim_driver_pullup_p0 xtrim_driver_pullup_p1 xtrim_driver_pullup_p2 xtrim_driver_pullup_p3} {
        tie ${px}_$d.d [expr {$yD - 0.4}]
    }
    # column spines: gates of the n row below, of the p row above
    set nrow {xbuffer_pulldown_p xdrive_pulldown_p xset_pulldown_input xset_pulldown_feedback
        xtrim_driver_pulldown_p0 xtrim_driver_pulldown_p1 xtrim_driver_pulldown_p2 xtrim_driver_pulldown_p3}
    set prow {xbuffer_pullup_p xdrive_pullup_p xset_pullup_input xset_pullup_feedback
        xtrim_driver_pullup_p0 xtrim_driver_pullup_p1 xtrim_driver_pullup_p2 xtrim_driver_pullup_p3}
    foreach a $nrow b $prow L $columns {
        stub ${px}_$a.g $sC stack
        stub ${px}_$b.g $sD stack
        m4v $L [expr {$sC - 0.2}] [expr {$sD + 0.2}]
    }
    # the buffer's spine reaches down to the sense track
    m4v $L1 [expr {$ys - 0.2}] $sC
    # middle band
    set lv [lmap k {0 1 2 3 4 5 6} {expr {$yC + 2.1 + 0.7 * $k}}]
    track [lindex $lv 0] [list ${px}_xbuffer_pulldown_p.s ${px}_xbuffer_pullup_p.s] [list $L2]
    via3 $L2 [lindex $lv 0]
    track [lindex $lv 0] [list ${px}_xset_pulldown_input.s ${px}_xset_pulldown_feedback.d]
    track [lindex $lv 1] [list ${px}_xdrive_pulldown_p.s ${px}_xdrive_pullup_p.s] [list $L3]
    via3 $L3 [lindex $lv 1]
    track [lindex $lv 2] [list ${px}_xset_pulldown_feedback.s ${px}_xset_pullup_input.s ${px}_xset_pullup_feedback.s]
    set out_x [pinx ${px}_xset_pulldown_feedback.s]
    # trim nets: the spine from the trim row to the drivers
    foreach bit {0 1 2 3} spine {-6.2 -7.6 -9.05 -10.4} level {4 3 1 0} {
        set y [lindex $lv $level]
        track $y [list ${px}_xtrim_driver_pulldown_p$bit.s ${px}_xtrim_driver_pullup_p$bit.s] [list $spine]
        via3 $spine $y
        m4v $spine [expr {$trim_low($bit) - 0.2}] [expr {$y + 0.2}]
    }
    return [list [lindex $lv 5] [lindex $lv 6] $out_x $L4 [lindex $lv 2] $y0 $sD]
}

# A whole latch: both halves, the cross-coupled and SR nets across the
# axis, and the port labels.
proc latch {px y0 input output prefix} {
    foreach m {0 1} {
        set ::mirror $m
        set info [latch_half $px $y0]
    }
    set ::mirror 0
    lassign $info c1 c2 out_x L4 out_y
    set yA [expr {$y0 + 1.8}]
    # sense nodes to the other half's gate spine
    m3h [expr {$yA + 3.8}] -4.15 3.32
    via3 -4.15 [expr {$yA + 3.8}]
    via2 3.32 [expr {$yA + 3.8}]
    m3h [expr {$yA + 3.1}] 4.15 -3.32
    via3 4.15 [expr {$yA + 3.1}]
    via2 -3.32 [expr {$yA + 3.1}]
    # out and out_bar to the other half's feedback gates
    foreach sign {1 -1} y [list $c1 $c2] {
        set x [expr {$sign * $out_x}]
        m2v $x $out_y [expr {$y + 0.16}]
        via2 $x $y
        m3h $y $x [expr {-$sign * $L4}]
        via3 [expr {-$sign * $L4}] $y
    }
    label_at $output m3 $out_x $out_y
    foreach bit {0 1 2 3} L {-11.1 -12.5 -13.9 -15.3} {
        label_at ${prefix}tp$bit m4 $L [expr {$y0 + 18}]
        label_at ${prefix}tn$bit m4 [expr {-$L}] [expr {$y0 + 18}]
    }
}

# ---------------------------------------------------------------- coupling
# One half of the coupling block from Y up, below the direct latch at yd:
# row 1 the direct pair (bottom plates on outp), row 2 the interpolating
# pair (outp, outp_next), the latch-side resets beside the channel.
# dp rises at x = -4.6 to the direct latch; ip leaves under row 2 and
# rises at x = -15.95, beside the vlatch line, to the interpolated latch
# at yi.
proc coupling_half {Y yd yi} {
    # units keep 1.34 um from any other metal 3 (capm.11)
    set xb -8.0
    set xo -13.1
    set r2 [expr {$Y + 4.0}]
    set r1 [expr {$Y + 7.7}]
    mim xcdp1 2.08 $xb $r1
    mim xcdp0 2.08 $xo $r1
    mim xcip1 2.09 $xb $r2
    mim xcip2 2.09 $xo $r2
    # latch-side resets, gates on top
    fet xmdp pfet_01v8_lvt 3 0.35 -1.2 [expr {$Y + 1.6}] 1
    fet xmip pfet_01v8_lvt 3 0.35 -2.6 [expr {$Y + 1.6}] 1
    rect nwell -3.6 [expr {$Y + 1.1}] 0 [expr {$Y + 6.75}]
    axis_rail vdd -3.4 [expr {$Y + 6.3}]
    set yg [expr {$Y + 5.5}]
    stub xmdp.g $yg
    stub xmip.g $yg
    to_line ph1eb $yg -1.2
    # vlatch on metal 1 to its outer line
    set yv [expr {$Y + 0.75}]
    tie xmdp.s $yv
    tie xmip.s $yv
    m1 -1.635 [expr {$yv - 0.2}] -16.6 [expr {$yv + 0.2}]
    via1 -16.6 $yv; stack -16.6 $yv
    tap vlatch $yv
    # dp: reset drain, riser, strap over row 1, latch input
    set yd1 [expr {$Y + 1.1}]
    set ys [expr {$yd - 0.3}]
    stub xmdp.d $yd1
    m3h $yd1 [pinx xmdp.d] -4.6
    via3 -4.6 $yd1
    m4v -4.6 [expr {$yd1 - 0.165}] [expr {$ys + 0.15}]
    foreach xc [list $xb $xo] {
        m4v [expr {$xc + 0.73}] [expr {$r1 + 0.72}] [expr {$ys + 0.15}] 0.6
    }
    m4h $ys [expr {$xo + 0.43}] -4.45
    via3 -4.6 $ys
    # the via to metal 3 steps out from under the line at x = 1.6
    stub ${::latch_direct}_xinput_p.g $ys none
    rect m2 -2.23 [expr {$ys - 0.2}] -1.67 [expr {$ys + 0.2}]
    via2 -2.1 $ys
    m3h $ys -2.1 -4.6
    # ip: reset drain, strap under row 2, outer riser, latch input
    set yi1 [expr {$Y + 0.4}]
    set yr [expr {$yi - 0.3}]
    stub xmip.d $yi1
    m3h $yi1 [pinx xmip.d] -4.35
    via3 -4.35 $yi1
    foreach xc [list $xb $xo] {
        m4v [expr {$xc + 0.73}] [expr {$yi1 - 0.15}] [expr {$r2 - 0.72}] 0.6
    }
    m4h $yi1 -15.95 -4.185
    m4v -15.95 [expr {$yi1 - 0.15}] [expr {$yr + 0.15}]
    via3 -15.95 $yr
    stub ${::latch_interp}_xinput_p.g $yr none
    rect m2 -2.23 [expr {$yr - 0.2}] -1.67 [expr {$yr + 0.2}]
    via2 -2.1 $yr
    m3h $yr -2.1 -15.95
    # outp: bottom-plate strips of xcip1, xcdp1, xcdp0 joined on metal 4,
    # down to metal 3 under the ip strap
    set sb [expr {$xb - 1.71}]
    set so [expr {$xo - 1.71}]
    set yj [expr {$r2 + 1.85}]
    m4v $sb [expr {$Y + 1.2}] [expr {$r1 - 1.0}] 0.3
    m4h $yj $so $sb
    m4v $so [expr {$yj - 0.15}] [expr {$r1 - 1.0}] 0.3
    via3 $sb [expr {$Y + 1.2}]
    label_at [n outp] m4 $sb [expr {$r2 + 1.85}]
    label_at [n outp_next] m4 $so $r2
}

# ---------------------------------------------------------------- preamplifier
# Tail on the axis, drawn once; input pair beside it, load resistors
# outside, outp rising to the coupling block at Y + 14.6 on metal 3.
proc preamp_tail {Y} {
    set ::mirror 0
    set yc [expr {$Y + 5.0}]
    place sky130_fd_pr__nfet_01v8 xpre_xmt [list w 2 l 0.5 nf 15 guard 0 topc 1 botc 0] 0 [expr {$yc + 0.155}]
    # gate strap to vbn
    m1 -5.76 [expr {$yc + 1.16}] 5.76 [expr {$yc + 1.39}]
    set yg [expr {$yc + 1.275}]
    # the via sits between two strips, the track runs on to the line
    via1 1.5 $yg x; via2 1.5 $yg
    rect m3 1.1 [expr {$yg - 0.17}] [expr {[line_x vbn] + 0.3}] [expr {$yg + 0.17}]
    tap vbn $yg
    # strips: even ones the tail, odd ones vss
    for {set j 0} {$j <= 15} {incr j} {
        set x [expr {($j - 7.5) * 0.79}]
        if {$j % 2} {
            m1 [expr {$x - 0.115}] [expr {$Y + 3.3}] [expr {$x + 0.115}] [expr {$yc - 0.8}]
        } else {
            via1 $x [expr {$yc + 0.75}]
            m2v $x [expr {$yc + 0.6}] [expr {$Y + 7.56}]
            via2 $x [expr {$Y + 7.4}]
        }
    }
    foreach m {0 1} { set ::mirror $m; axis_rail vss -6.3 [expr {$Y + 3.3}] }
    set ::mirror 0
}
proc preamp_half {Y} {
    fet xpre_xm1 nfet_01v8 4 0.15 -8.3 [expr {$Y + 3.0}]
    # tail track across the axis
    stub xpre_xm1.d [expr {$Y + 7.4}]
    m3h [expr {$Y + 7.4}] [pinx xpre_xm1.d] 0
    # outp: drain to the riser at the resistor's column
    set xr -9.71
    stub xpre_xm1.s [expr {$Y + 8.2}]
    m3h [expr {$Y + 8.2}] [pinx xpre_xm1.s] $xr
    rect m3 [expr {$xr - 0.15}] [expr {$Y + 8.0}] [expr {$xr + 0.15}] [expr {$Y + 16.0}]
    # load resistor, foot on outp at the top, head on vdd at the bottom
    place sky130_fd_pr__res_high_po_0p69 [n xpre_xrp] {l 10.2 guard 0} [mx $xr] [expr {$Y + 7.6}]
    set yt [expr {$Y + 13.7}]
    via1 $xr $yt; via2 $xr $yt
    rect m3 [expr {$xr - 0.2}] [expr {$yt - 0.2}] [expr {$xr + 0.2}] [expr {$yt + 0.2}]
    set yh [expr {$Y + 1.0}]
    via1 $xr $yh; via2 $xr $yh
    m3h $yh $xr 0
    if {!$::mirror} { tap vdd $yh }
    # input gate down to the sampling plates
    stub xpre_xm1.g [expr {$Y + 0.3}]
}

# ---------------------------------------------------------------- sampling
# Below the preamplifier at P: five sampling units a side in two columns
# (top plates on gp, strips on lp), the reset to vdd and, on the axis,
# the plate equalizer.
proc sampling_half {P} {
    set ci -9.0
    set co -14.1
    set rt [expr {$P - 2.3}]
    set units [list [list $ci $rt] [list $ci [expr {$rt - 3.7}]] [list $ci [expr {$rt - 7.4}]] \
        [list $co $rt] [list $co [expr {$rt - 3.7}]]]
    set k 0
    foreach u $units {
        lassign $u xc yc
        mim xcsp$k 2.08 $xc $yc
        incr k
    }
    # gp: column straps over the top plates, joined above, to the gate
    foreach xc [list $ci $co] bottom [list [expr {$rt - 7.4}] [expr {$rt - 3.7}]] {
        m4v [expr {$xc + 0.73}] [expr {$bottom - 0.5}] [expr {$P + 0.45}] 0.6
    }
    m4h [expr {$P + 0.3}] [expr {$co + 0.43}] -7.97
    via3 -8.3 [expr {$P + 0.3}]
    # lp: strip straps joined under the bottom row
    set yl [expr {$rt - 7.4 - 1.6}]
    m4v [expr {$ci - 1.71}] [expr {$yl - 0.24}] [expr {$rt + 1.0}] 0.48
    m4v [expr {$co - 1.71}] [expr {$yl - 0.24}] [expr {$rt + 1.0}] 0.48
    m4h $yl [expr {$co - 1.95}] [expr {$ci - 1.47}] 0.48
    # reset to vdd and the gp track to the equalizer
    set yb [expr {$P - 3.8}]
    fet xmsp pfet_01v8 3 0.15 -2.0 $yb
    set yg [expr {$P + 0.3}]
    m3h $yg -8.3 -1.0
    via2 -1.0 $yg
    rect m2 -1.0 [expr {$yg - 0.13}] -0.22 [expr {$yg + 0.13}]
    stub xmsp.d $yg
    stub xmsp.s [expr {$P + 1.0}]
    rect nwell -2.9 [expr {$P - 5.35}] 0 [expr {$P - 0.4}]
    axis_rail vdd -2.7 [expr {$P - 4.9}] 0.35
    set yp [expr {$P - 5.6}]
    stub xmsp.g $yp
    to_line ph1eb $yp 0
    return $yl
}
proc equalizer {P} {
    set ::mirror 0
    fet xfront_xmeq pfet_01v8 3 0.15 0 [expr {$P - 3.8}]
    stub xfront_xmeq.s [expr {$P + 0.3}] none
    stub xfront_xmeq.d [expr {$P + 0.3}] none
    stub xfront_xmeq.g [expr {$P - 5.6}]
}

# ---------------------------------------------------------------- bootstrap
# One bootstrapped switch from B up (Abo and Gray): a band of source and
# drain tracks, one row of devices with their gates on top (the three
# pfets in a well of their own on top), a band of gate tracks, and the
# boost capacitor above. which is s (input, from vinp) or c (calibration,
# from refp; this block also holds the reference switches).
proc bootstrap_half {B which} {
    set px xfront_xb${which}p
    set ph [expr {$which eq "s" ? "ph1s" : "ph1c"}]
    set phb [expr {$which eq "s" ? "ph1sb" : "ph1cb"}]
    set top [expr {$B + 9.8}]
    foreach {d device w x} {
        xmsw nfet_01v8_lvt 3 -15.2  xmbot nfet_01v8_lvt 1 -14.1  xmcb nfet_01v8 1 -13.0
        xmkick nfet_01v8 1 -11.9  xmfollow nfet_01v8 0.42 -10.8  xmoff nfet_01v8 1 -9.7
        xmcas nfet_01v8 1 -8.6  xmhold pfet_01v8 0.42 -7.0  xmon pfet_01v8 2 -5.9
        xmct pfet_01v8 1 -4.8
    } { fet ${px}_$d $device $w 0.15 $x [expr {$top - $w}] 1 }
    # well on top, and its tap
    rect nwell -7.75 [expr {$B + 7.3}] -3.1 [expr {$B + 10.6}]
    rail vdd -3.9 -3.3 [expr {$B + 8.5}]
    # substrate rail and the vss ties
    rail vss -16.0 -8.2 [expr {$B + 0.3}]
    m1 -8.2 [expr {$B + 0.1}] 0 [expr {$B + 0.5}]
    set x [line_x vss]
    via1 $x [expr {$B + 0.3}]; via2 $x [expr {$B + 0.3}]
    tap vss [expr {$B + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$B + 0.09}] [expr {$x + 0.3}] [expr {$B + 0.51}]
    tie ${px}_xmcb.s [expr {$B + 0.3}]
    tie ${px}_xmoff.s [expr {$B + 0.3}]
    # source and drain tracks
    set rb [expr {$which eq "c"}]
    set t(vin) [expr {$B + 1.0}]
    set t(lp) [expr {$B + 1.7}]
    set t(bot) [expr {$B + 2.4}]
    set t(pass) [expr {$B + 3.1}]
    set t(mid) [expr {$B + 3.8}]
    set t(gate) [expr {$B + 4.5}]
    set t(top) [expr {$B + 5.2}]
    set t(vdd) [expr {$B + 5.9}]
    track $t(vin) [list ${px}_xmsw.s ${px}_xmbot.s] [expr {$rb ? {-15.42 -1.22} : {-15.42}}]
    track $t(lp) [list ${px}_xmsw.d] [expr {$rb ? {-15.95 -0.58} : {-15.95}}]
    track $t(bot) [list ${px}_xmbot.d ${px}_xmcb.d ${px}_xmkick.s ${px}_xmfollow.s] {-14.75}
    track $t(pass) [list ${px}_xmkick.d ${px}_xmfollow.d ${px}_xmhold.d] {-12.45}
    track $t(mid) [list ${px}_xmoff.d ${px}_xmcas.s]
    track $t(gate) [list ${px}_xmcas.d ${px}_xmon.d] {-8.1}
    track $t(top) [list ${px}_xmct.d ${px}_xmon.s ${px}_xmhold.s] {-7.45 -3.6}
    track $t(vdd) [list ${px}_xmct.s] [list [line_x vdd]]
    tap vdd $t(vdd)
    via1 -3.6 [expr {$B + 8.5}]
    m2v -3.6 [expr {$t(top) - 0.16}] [expr {$B + 8.66}]
    via2 -3.6 $t(top)
    if {$which eq "s"} { to_line [n vinp] $t(vin) -15.42 } else { label_at [n refp] m3 -12.0 $t(vin) }
    via3 -15.95 $t(lp)
    # gate tracks
    set u(gate) [expr {$B + 10.8}]
    set u(phb) [expr {$B + 11.5}]
    set u(ph) [expr {$B + 12.2}]
    set u(vdd) [expr {$B + 12.9}]
    set u(pass) [expr {$B + 13.6}]
    set u(ph2r) [expr {$B + 14.3}]
    set u(ph2rb) [expr {$B + 15.0}]
    track $u(gate) [list ${px}_xmsw.g ${px}_xmbot.g ${px}_xmfollow.g ${px}_xmhold.g ${px}_xmct.g] {-8.1}
    track $u(phb) [list ${px}_xmcb.g ${px}_xmoff.g]
    to_line $phb $u(phb) -9.7
    track $u(ph) [list ${px}_xmkick.g]
    to_line $ph $u(ph) -11.9
    track $u(vdd) [list ${px}_xmcas.g]
    to_line vdd $u(vdd) -8.6
    track $u(pass) [list ${px}_xmon.g] {-12.45}
    # risers: gate and pass_gate between the bands, top and bot to the capacitor
    foreach {x a b} [list -8.1 $t(gate) $u(gate) -12.45 $t(pass) $u(pass)] {
        via3 $x $a; via3 $x $b; m4v $x [expr {$a - 0.165}] [expr {$b + 0.165}]
    }
    # boost capacitor turned a quarter, its bottom strip below the plate,
    # so that it fits between the lp riser and the ph2rb line; the top
    # riser passes beside the strip and steps onto the plate above it
    set yc [expr {$B + 18.6}]
    set xc -11.9
    mim ${px}_xcb 6.9 $xc $yc 90
    via3 -7.45 $t(top); m4v -7.45 [expr {$t(top) - 0.165}] [expr {$yc - 2.3}]
    m4h [expr {$yc - 2.65}] -8.9 -7.3 0.7
    via3 -14.75 $t(bot); m4v -14.75 [expr {$t(bot) - 0.165}] [expr {$yc - 3.9}] 0.48
    # reference switches in the calibration block, their own well on vdd
    if {$which eq "c"} {
        fet xfront_xmrnp nfet_01v8_lvt 1.96 0.15 -2.3 [expr {$top - 1.96}] 1
        fet xfront_xmrpp pfet_01v8_lvt 2.52 0.35 -0.9 [expr {$top - 2.52}] 1
        rect nwell -1.55 [expr {$B + 6.9}] 0 [expr {$B + 11.1}]
        rail vdd -1.3 0 [expr {$B + 10.7}]
        stub xfront_xmrnp.s $t(vin); stub xfront_xmrpp.s $t(vin)
        stub xfront_xmrnp.d $t(lp); stub xfront_xmrpp.d $t(lp)
        stub xfront_xmrnp.g $u(ph2r)
        to_line ph2r $u(ph2r) -2.3
        stub xfront_xmrpp.g $u(ph2rb)
        to_line ph2rb $u(ph2rb) -0.9
        if {!$::mirror} {
            set y [expr {$B + 10.7}]
            set x [line_x vdd]
            m1 [expr {$x - 0.15}] [expr {$y - 0.2}] -1.3 [expr {$y + 0.2}]
            via1 $x $y; stack $x $y
            tap vdd $y
        }
    }
}

# ---------------------------------------------------------------- phase buffers
# Three strips of two inverters at the slice's bottom edge, one a half,
# each under its trunk input: gates on a metal 1 strap to the input line
# (or down to the join of ph1s, ph1c), rails above the devices, the
# output on metal 3 to its own line of the local pair. Fingers: nfets two,
# pfets four or six.
proc buffer_half {y0 input output wn nfn wp nfp {xn -5.2} {xp -9.5}} {
    set yn [expr {$y0 + 0.8}]
    set yp [expr {$y0 + 0.845}]
    set yg [expr {$y0 + 0.515}]
    # gate contacts on both sides of every finger; the lower row is strapped
    place sky130_fd_pr__nfet_01v8 [n xbuffers_$output]_n [list w $wn l 0.15 nf $nfn guard 0 topc 1 botc 1] \
        [mx $xn] [expr {$yn + $wn / 2.0}]
    place sky130_fd_pr__pfet_01v8 [n xbuffers_$output]_p [list w $wp l 0.15 nf $nfp guard 0 topc 1 botc 1] \
        [mx $xp] [expr {$yp + $wp / 2.0}]
    # gate straps over both rows of contacts
    foreach {xc nf w yb gap} [list $xn $nfn $wn $yn 0.285 $xp $nfp $wp $yp 0.33] {
        set a [expr {$xc - $nf * 0.24 + 0.24 - 0.165}]
        set b [expr {$xc + $nf * 0.24 - 0.24 + 0.165}]
        set y [expr {$yb + $w + $gap}]
        m1 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        # fingers alternate their contact between the rows: join the rows
        if {$xc == $xp} {
            set x [expr {$xc - $nf * 0.24 - 0.56}]
            m1 $x [expr {$y - 0.13}] $a [expr {$y + 0.13}]
            m1 $x [expr {$yg - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
        } else {
            set x [expr {$xc + $nf * 0.24 + 0.33}]
            m1 $b [expr {$y - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
            m1 $x [expr {$yg - 0.13}] [expr {$x + 0.23}] [expr {$y + 0.13}]
        }
    }
    # rails: vss to the axis line, vdd to its line on metal 3 at y0 + 2.6
    set yr [expr {$y0 + 0.845 + max($wn, $wp) + 0.95}]
    rail vss [expr {$xn - 0.9}] 0.35 $yr
    # the tap's via 2 sits on a source strip's via 1 when one is near
    set x [line_x vss]
    set xv $x
    foreach j {0 2} {
        set sx [expr {$xn + ($j - 1) * 0.48}]
        if {abs($sx - $x) < 0.5} { set xv $sx }
    }
    if {$xv == $x} { via1 $x $yr }
    via2 $xv $yr
    tap vss $yr
    rect m3 [expr {min($x, $xv) - 0.3}] [expr {$yr - 0.21}] [expr {max($x, $xv) + 0.3}] [expr {$yr + 0.21}]
    rail vdd [expr {$xp - $nfp * 0.24 - 0.1}] [expr {$xp + $nfp * 0.24 + 0.1}] $yr
    set xs [expr {$xp - ($nfp / 2) * 0.48}]
    via1 $xs $yr
    m2v $xs [expr {$y0 + 2.44}] [expr {$yr + 0.16}]
    via2 $xs [expr {$y0 + 2.6}]
    to_line vdd [expr {$y0 + 2.6}] $xs
    # strips: sources up to the rails, drains up to the output track
    set yo [expr {$yr + 0.7}]
    set drains {}
    foreach {xc nf w yb} [list $xn $nfn $wn $yn $xp $nfp $wp $yp] {
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$xc + ($j - $nf / 2.0) * 0.48}]
            set yv [expr {round(($yb + $w / 2.0) * 100) / 100.0}]
            via1 $x $yv
            if {$j % 2} {
                m2v $x [expr {$yv - 0.16}] [expr {$yo + 0.16}]
                via2 $x $yo
                lappend drains $x
            } elseif {$x != $xs} {
                m2v $x [expr {$yv - 0.16}] [expr {$yr + 0.16}]
                via1 $x $yr
            } else {
                m2v $x [expr {$yv - 0.16}] [expr {$yr + 0.16}]
            }
        }
    }
    to_line $output $yo [tcl::mathfunc::min {*}$drains]
    m3h $yo [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains]
    # gates on one strap to the input
    set xo [expr {$xp - $nfp * 0.24 - 0.56}]
    if {$input eq "ph1s" || $input eq "ph1c"} {
        set xi -3.4
        m1 $xo [expr {$yg - 0.13}] $xi [expr {$yg + 0.13}]
        via1 $xi $yg x
        set yj [dict get $::joins $input]
        m2v $xi [expr {$yj - 0.16}] $yg
        via2 $xi $yj
    } else {
        set xi [line_x $input]
        set xe [expr {max($xi, $xn + $nfn * 0.24 + 0.56)}]
        m1 [expr {min($xo, $xi)}] [expr {$yg - 0.13}] $xe [expr {$yg + 0.13}]
        via1 $xi $yg x; stack $xi $yg
        tap $input $yg
    }
}
proc buffers {} {
    foreach m {0 1} y0 {2.6 2.6} input {ph1s ph1c} output {ph1sb ph1cb} wn {1.5 1.5} wp {1.5 1.5} {
        set ::mirror $m; buffer_half $y0 $input $output $wn 2 $wp 6
    }
    foreach m {0 1} input {ph2b ph2} output {ph2r ph2rb} wn {1.25 1.4} {
        set ::mirror $m; buffer_half 7.1 $input $output $wn 2 1.625 4
    }
    # one well a side for the pfets
    foreach m {0 1} { set ::mirror $m; rect nwell -11.3 2.9 -7.7 11.95 }
    # ph1eb's inverter in the free middle of the front end, between its loads
    set ::mirror 0
    set y [expr {$::y_preamp - 11.7}]
    buffer_half $y ph1e ph1eb 2 2 1.665 6 -1.0 -4.1
    rect nwell -6.09 [expr {$y + 0.2}] -2.11 [expr {$y + 4.2}]
    # lclk's inverter between the latches, where its load is
    set ::mirror 1
    set y [expr {$::y_direct + 26.3}]
    buffer_half $y lclkb lclk 2 2 2 6
    rect nwell -11.3 [expr {$::y_direct + 24.9}] -7.7 [expr {$y + 4.2}]
    # a grounded track between it and the interpolated latch's inputs,
    # which would otherwise see lclk on the n side alone
    set ::mirror 0
    set ys [expr {$::y_direct + 31.55}]
    m3h $ys -15.3 15.3
    foreach m {0 1} { set ::mirror $m; tap vss $ys }
    set ::mirror 0
}

# ---------------------------------------------------------------- slice
set y_bootstrap 15.25
set y_calibration 38.6
set y_preamp 73.7
set y_coupling [expr {$y_preamp + 14.6}]
set y_direct [expr {$y_coupling + 10.0}]
set y_interp [expr {$y_direct + 32.6}]
set height [expr {$y_interp + 26.5}]

set latch_direct xdirect
set latch_interp xinterp
proc slice {} {
    latch xdirect $::y_direct dp d d
    latch xinterp $::y_interp ip i i
    foreach m {0 1} { set ::mirror $m; coupling_half $::y_coupling $::y_direct $::y_interp }
    preamp_tail $::y_preamp
    foreach m {0 1} { set ::mirror $m; preamp_half $::y_preamp }
    foreach m {0 1} { set ::mirror $m; sampling_half $::y_preamp }
    equalizer $::y_preamp
    buffers
    foreach m {0 1} {
        set ::mirror $m
        bootstrap_half $::y_bootstrap s
        bootstrap_half $::y_calibration c
        # lp from both switches up to the sampling strips
        m4v -15.95 [expr {$::y_bootstrap + 1.5}] [expr {$::y_preamp - 11.3}]
    }
    set ::mirror 0
}

# A failed drawing must fail the make target.
if {[catch {
    drc off
    load slice
    slice
    draw_lines $height
    file mkdir build/layout
    gds write build/layout/slice.gds
    select top cell
    lassign [lmap v [box values] {expr {$v * $grid}}] x1 y1 x2 y2
    select clear
    puts [format "slice: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}]]
    if {[info exists ::env(SLICE_DRC)]} {
        drc on
        select top cell
        drc check
        drc catchup
        puts "Magic DRC: [drc list count total]"
        foreach {why boxes} [drc listall why] {
            puts "  $why ([llength $boxes])"
            foreach b [lrange $boxes 0 [expr {[info exists ::env(SLICE_DRC_ALL)] ? 1000 : 7}]] { puts "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]" }
        }
    }
} problem]} {
    puts stderr "slice.tcl: $problem"
    exit 1
}
quit -noprompt
