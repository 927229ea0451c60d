# sizes, as the schematic
set tail_w 12.5 ; set tail_l 0.35 ; set tail_nf 4
set sink_w 9 ; set sink_nf 2
set bias_w 5
set pair_w 5 ; set pair_l 0.15 ; set pair_nf 4
set load_w 5 ; set load_l 0.15
set follow_w 5 ; set follow_l 0.15 ; set follow_nf 2
set load_nf 2
set bank_h 20.0

# drawing, in um
proc um {v} { return [expr {int(round($v * 200.0))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc wire {layer width args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        set h [expr {$width / 2.0}]
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc via {cut x y} {
    # cuts on the 0.01 um grid, where Magic keeps contacts whole
    set x [expr {round($x * 100) / 100.0}]
    set y [expr {round($y * 100) / 100.0}]
    switch $cut {
        mcon {
            rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        via1 {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        via2 {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        via3 {
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
            rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        via1h {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        m1m3 { via via1 $x $y ; via via2 $x $y }
        via2x {
            rect m2 [expr {$x - 0.385}] [expr {$y - 0.385}] [expr {$x + 0.385}] [expr {$y + 0.385}]
            rect m3 [expr {$x - 0.365}] [expr {$y - 0.365}] [expr {$x + 0.365}] [expr {$y + 0.365}]
            rect via2 [expr {$x - 0.34}] [expr {$y - 0.34}] [expr {$x + 0.34}] [expr {$y + 0.34}]
        }
        via3x {
            rect m3 [expr {$x - 0.39}] [expr {$y - 0.39}] [expr {$x + 0.39}] [expr {$y + 0.39}]
            rect m4 [expr {$x - 0.365}] [expr {$y - 0.365}] [expr {$x + 0.365}] [expr {$y + 0.365}]
            rect via3 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        }
    }
}
proc device {name cell x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$cell $name {*}$args
    select cell $name
    if {[catch {cellname list property [instance list celldef $name] FIXED_BBOX} fb] || $fb eq ""} {
        set b [box values]
        set ox [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
        set oy [expr {([lindex $b 1] + [lindex $b 3]) / 2}]
    } else {
        set ox [expr {-[lindex $fb 0]}]
        set oy [expr {-[lindex $fb 1]}]
    }
    box values $ox $oy $ox $oy
    move to [um $x] [um $y]
    select clear
}

# A transistor centred at x y. Its even strips are combed to an m2 bar under the channel and its
# odd strips to one above, each bar hb tall. The gate contacts are strapped in m1 at both ends of
# the fingers and the straps joined by an m1 bar 0.5 um outside the outer strip on the gate side.
proc mos {name model x y w l nf {guard 1} {gate left} {hb 0.4}} {
    global pin
    device $name sky130_fd_pr__$model $x $y w $w l $l nf $nf guard $guard
    set pitch [expr {max($l + 0.29, 0.48)}]
    set lift [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set y0 [expr {$y - $w / 2.0}]
    set y1 [expr {$y + $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x0 + $k * $pitch}]
        rect m1 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] $y1
        if {$k % 2 == 0} {
            rect m2 [expr {$sx - 0.13}] [expr {$y0 - 0.15 - $hb}] [expr {$sx + 0.13}] $y1
        } else {
            rect m2 [expr {$sx - 0.13}] $y0 [expr {$sx + 0.13}] [expr {$y1 + 0.15 + $hb}]
        }
        rect via1 [expr {$sx - 0.13}] [expr {$y0 + 0.03}] [expr {$sx + 0.13}] [expr {$y1 - 0.03}]
    }
    set pin($name.e) [list [expr {min($x0 - 0.13, $x - 0.2)}] [expr {$y0 - 0.15 - $hb}] [expr {max($x0 + 2 * ($nf / 2) * $pitch + 0.13, $x + 0.2)}] [expr {$y0 - 0.15}]]
    set pin($name.o) [list [expr {min($x0 + $pitch - 0.13, $x - 0.2)}] [expr {$y1 + 0.15}] [expr {max($x0 + (2 * (($nf - 1) / 2) + 1) * $pitch + 0.13, $x + 0.2)}] [expr {$y1 + 0.15 + $hb}]]
    rect m2 {*}$pin($name.e)
    rect m2 {*}$pin($name.o)
    set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set g0 [expr {$x0 + $pitch / 2.0 - $half}]
    set g1 [expr {$xn - $pitch / 2.0 + $half}]
    set gy0 [expr {$y0 - $lift}]
    set gy1 [expr {$y1 + $lift}]
    set sides [dict get {left {-1} right {1} both {-1 1} none {}} $gate]
    set ga $g0
    set gb $g1
    foreach side $sides {
        set gx [expr {$side < 0 ? $x0 - 0.5 : $xn + 0.5}]
        rect m1 [expr {$gx - 0.07}] [expr {$gy0 - 0.115}] [expr {$gx + 0.07}] [expr {$gy1 + 0.115}]
        set pin($name.g[expr {$side < 0 ? "" : "r"}]) [list $gx $gy0 $gx $gy1]
        set ga [expr {min($ga, $gx - 0.07)}]
        set gb [expr {max($gb, $gx + 0.07)}]
    }
    rect m1 $ga [expr {$gy0 - 0.115}] $gb [expr {$gy0 + 0.115}]
    rect m1 $ga [expr {$gy1 - 0.115}] $gb [expr {$gy1 + 0.115}]
    set pin($name.gy) [list $g0 $gy0 $g1 $gy1]
    set hy [expr {$w / 2.0 + ([string match pfet* $model] ? 0.83 : 0.785)}]
    set pin($name.ring) [list [expr {$x0 - 0.57}] [expr {$y - $hy}] [expr {$xn + 0.57}] [expr {$y + $hy}]]
}
proc ringbox {d} { global pin ; return $pin($d.ring) }

# a dummy finger with its drain, source and gate tied in one m1 block
proc dummy {name model x y w l} {
    device $name sky130_fd_pr__$model $x $y w $w l $l nf 1 guard 0
    set lift [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set pitch [expr {$l + 0.29}]
    rect m1 [expr {$x - $pitch / 2.0 - 0.13}] [expr {$y - $w / 2.0 - $lift - 0.115}] [expr {$x + $pitch / 2.0 + 0.13}] [expr {$y + $w / 2.0 + $lift + 0.115}]
}

# a tap ring on its centre lines, with m1 over it tied by mcon rows along each side
proc ring {x1 y1 x2 y2 {kind p}} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set h [expr {$a == $c}]
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$h} {
            rect $cont [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
            rect m1 [expr {$a - 0.115}] [expr {$b + 0.24}] [expr {$c + 0.115}] [expr {$d - 0.24}]
        } else {
            rect $cont [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
            rect m1 [expr {$a + 0.24}] [expr {$b - 0.115}] [expr {$c - 0.24}] [expr {$d + 0.115}]
        }
    }
    if {$kind eq "n"} { rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}] }
}

# a high-resistance poly resistor of the kit's width code, centred at x y, nx segments side by
# side; each segment's pads get via1 and an m2 landing, the top pad is pin a and the bottom b
proc res {name code x y l {nx 1}} {
    global pin
    set w [dict get {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} $code]
    device $name sky130_fd_pr__res_high_po_$code $x $y l $l nx $nx guard 1
    set reach [expr {($l - 0.16) / 2.0}]
    for {set k 0} {$k < $nx} {incr k} {
        set sx [expr {$x + ($k - ($nx - 1) / 2.0) * ($w + 0.48)}]
        set hw [expr {max(0.13, $w / 2.0 - 0.15)}]
        foreach {t s} {a 1 b -1} {
            set py0 [expr {$y + $s * ($reach + 0.225)}]
            set py1 [expr {$y + $s * ($reach + 1.93)}]
            rect m1 [expr {$sx - $hw}] $py0 [expr {$sx + $hw}] $py1
            rect m2 [expr {$sx - $hw}] $py0 [expr {$sx + $hw}] $py1
            rect via1 [expr {$sx - $hw}] [expr {min($py0, $py1) + 0.03}] [expr {$sx + $hw}] [expr {max($py0, $py1) - 0.03}]
            set pin($name.$t[expr {$nx > 1 ? $k : ""}]) [list [expr {$sx - $hw}] [expr {min($py0, $py1)}] [expr {$sx + $hw}] [expr {max($py0, $py1)}]]
        }
    }
}

# a MIM capacitor whose plate is centred at x y; its top plate is pin t and the metal4 strip
# over its bottom plate's via3 row, to the right, is pin b
proc cap {name x y w l} {
    global pin
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + 0.73}] $y w $w l $l
    set pin($name.t) [list [expr {$x - $w / 2.0 + 0.195}] [expr {$y - $l / 2.0 + 0.195}] [expr {$x + $w / 2.0 - 0.195}] [expr {$y + $l / 2.0 - 0.195}]]
    set pin($name.b) [list [expr {$x + $w / 2.0 + 1.16}] [expr {$y - $l / 2.0 - 0.14}] [expr {$x + $w / 2.0 + 1.64}] [expr {$y + $l / 2.0 + 0.14}]]
    set pin($name.area) [list [expr {$x - $w / 2.0 - 0.2}] [expr {$y - $l / 2.0 - 0.2}] [expr {$x + $w / 2.0 + 1.66}] [expr {$y + $l / 2.0 + 0.2}]]
}

# a tie from a tap ring to its supply: a contact on the ring line and via1 to the bar beside it
proc tie {x y ybar} {
    via mcon $x $y
    via via1 $x $y
    wire m2 0.32 $x $y $x $ybar
}

# an li bridge between stacked rings
proc bridge {x ya yb} { rect li [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb }

# centre of a pin, on the 0.01 um grid
proc px {p} { global pin ; return [expr {round(([lindex $pin($p) 0] + [lindex $pin($p) 2]) * 50) / 100.0}] }
proc py {p} { global pin ; return [expr {round(([lindex $pin($p) 1] + [lindex $pin($p) 3]) * 50) / 100.0}] }

# a port label on a patch of the given metal at x y
proc pinlabel {name layer x y n} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0 0 0 0 c $layer
    port make $n
}


snap internal
load ctle_stage1

# ibias row: the tails in two halves a side round XMB, the follower sinks outside them, dummies at
# the ends; their bottoms line up, so one m2 bar takes every source and one m1 strap every gate
set tpitch [expr {$tail_l + 0.29}]
set yb0 3.0
set xi [expr {$tpitch / 2.0 + 0.84 + 2 * $tpitch}]
set xo [expr {$xi + 4 * $tpitch + 0.84 + $tpitch}]
set xs [expr {$xo + 2 * $tpitch + 0.84 + $sink_nf * $tpitch / 2.0}]
set xd [expr {$xs + $sink_nf * $tpitch / 2.0 + 0.84 + $tpitch / 2.0}]
set yt [expr {$yb0 + $tail_w / 2.0}]
mos xtnl nfet_01v8 -$xi $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtnr nfet_01v8 $xi $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtpl nfet_01v8 -$xo $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtpr nfet_01v8 $xo $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xmb nfet_01v8 0 [expr {$yb0 + $bias_w / 2.0}] $bias_w $tail_l 1 0 none 0.8
mos xfn nfet_01v8 -$xs [expr {$yb0 + $sink_w / 2.0}] $sink_w $tail_l $sink_nf 0 none 0.8
mos xfp nfet_01v8 $xs [expr {$yb0 + $sink_w / 2.0}] $sink_w $tail_l $sink_nf 0 none 0.8
dummy xdl nfet_01v8 -$xd $yt $tail_w $tail_l
dummy xdr nfet_01v8 $xd $yt $tail_w $tail_l
set bias_ring [expr {$xd + $tpitch / 2.0 + 0.57}]
set bias_top [expr {$yb0 + $tail_w + 0.785}]
ring -$bias_ring [expr {$yb0 - 0.785}] $bias_ring $bias_top
foreach s {-1 1} {
    rect m1 [expr {$s * ($xd + 0.3)}] [expr {$yt - 0.3}] [expr {$s * $bias_ring}] [expr {$yt + 0.3}]
}
set gy [lindex $pin(xtpr.gy) 1]
rect m1 [expr {-$xs - $sink_nf * $tpitch / 2.0 + 0.3}] [expr {$gy - 0.115}] [expr {$xs + $sink_nf * $tpitch / 2.0 - 0.3}] [expr {$gy + 0.115}]
set ey [py xtpr.e]
rect m2 [expr {-$xs - $sink_nf * $tpitch / 2.0 - 0.13}] [expr {$ey - 0.4}] [expr {$xs + $sink_nf * $tpitch / 2.0 + 0.13}] [expr {$ey + 0.4}]
foreach x [list -$xs -$xo -$xi $xi $xo $xs] {
    rect m1 [expr {$x - 0.2}] [expr {$yb0 - 0.785 - 0.16}] [expr {$x + 0.2}] [expr {$yb0 - 0.785 + 0.16}]
    via via1 $x [expr {$yb0 - 0.785}]
}
set gt [lindex $pin(xmb.gy) 3]
rect m1 -0.3 [expr {$gt - 0.115}] 0.3 [expr {$gt + 0.115}]
via via1h [px xmb.o] $gt

# input pair: XMIP in two halves at the ends, XMIN whole in the middle, lvt dummies outside
set ppitch [expr {max($pair_l + 0.29, 0.48)}]
set yp [expr {$bias_top + 0.5 + $bank_h + 0.785 + $pair_w / 2.0 + 1.0}]
set xa [expr {$pair_nf * $ppitch / 2.0 * 2 + 1.0 + $pair_nf * $ppitch / 2.0}]
set xdp [expr {$xa + $pair_nf * $ppitch / 2.0 + 1.0 + ($pair_l + 0.29) / 2.0}]
mos xpl nfet_01v8_lvt -$xa $yp $pair_w $pair_l $pair_nf 0 left 0.5
mos xpr nfet_01v8_lvt $xa $yp $pair_w $pair_l $pair_nf 0 right 0.5
mos xpn nfet_01v8_lvt 0 $yp $pair_w $pair_l [expr {2 * $pair_nf}] 0 both 0.5
dummy xpdl nfet_01v8_lvt -$xdp $yp $pair_w $pair_l
dummy xpdr nfet_01v8_lvt $xdp $yp $pair_w $pair_l
set pair_ring [expr {$xdp + ($pair_l + 0.29) / 2.0 + 0.57}]
set pair_ry [expr {$pair_w / 2.0 + 0.785}]
ring -$pair_ring [expr {$yp - $pair_ry}] $pair_ring [expr {$yp + $pair_ry}]
foreach s {-1 1} {
    rect m1 [expr {$s * ($xdp + 0.3)}] [expr {$yp - 0.3}] [expr {$s * $pair_ring}] [expr {$yp + 0.3}]
}

# followers over the pair and loads over them, each a mirrored pair with dummies outside: XMSN
# and XMLN on the left with outn, XMSP and XMLP on the right with outp. The followers' gates face
# the axis, where the outputs come up; the loads' gates face outward, to the RD strings.
set fpitch [expr {max($follow_l + 0.29, 0.48)}]
set yf [expr {$yp + $pair_ry + 2.4 + 0.785 + $follow_w / 2.0}]
set xf [expr {$follow_nf * $fpitch + 1.0}]
set xfd [expr {$xf + 2 * $fpitch + 1.0 + ($follow_l + 0.29) / 2.0}]
mos xsn nfet_01v8 -$xf $yf $follow_w $follow_l [expr {2 * $follow_nf}] 0 right
mos xsp nfet_01v8 $xf $yf $follow_w $follow_l [expr {2 * $follow_nf}] 0 left
dummy xsdl nfet_01v8 -$xfd $yf $follow_w $follow_l
dummy xsdr nfet_01v8 $xfd $yf $follow_w $follow_l
set follow_ring [expr {$xfd + ($follow_l + 0.29) / 2.0 + 0.57}]
set follow_ry [expr {$follow_w / 2.0 + 0.785}]
ring -$follow_ring [expr {$yf - $follow_ry}] $follow_ring [expr {$yf + $follow_ry}]
foreach s {-1 1} {
    rect m1 [expr {$s * ($xfd + 0.3)}] [expr {$yf - 0.3}] [expr {$s * $follow_ring}] [expr {$yf + 0.3}]
}
set xout [lindex $pin(xsp.g) 0]
set lpitch [expr {max($load_l + 0.29, 0.48)}]
set yl [expr {$yf + $follow_ry + 2.4 + 0.83 + $load_w / 2.0}]
set xl [expr {$xout + $load_nf * $lpitch / 2.0}]
set xld [expr {$xl + $lpitch + 1.0 + ($load_l + 0.29) / 2.0}]
mos xln pfet_01v8 -$xl $yl $load_w $load_l $load_nf 0 left
mos xlp pfet_01v8 $xl $yl $load_w $load_l $load_nf 0 right
dummy xldl pfet_01v8 -$xld $yl $load_w $load_l
dummy xldr pfet_01v8 $xld $yl $load_w $load_l
set load_ring [expr {$xld + ($load_l + 0.29) / 2.0 + 0.57}]
set load_ry [expr {$load_w / 2.0 + 0.83}]
ring -$load_ring [expr {$yl - $load_ry}] $load_ring [expr {$yl + $load_ry}] n
foreach s {-1 1} {
    rect m1 [expr {$s * ($xld + 0.3)}] [expr {$yl - 0.3}] [expr {$s * $load_ring}] [expr {$yl + 0.3}]
}

# outputs: outp straight up the axis side from XMIN to its follower's gate, outn from both XMIP
# halves along the channel to its own; each then up to its load's drain in m3
set yc1 [expr {$yp + $pair_ry + 1.2}]
foreach d {xpl xpr} { via via2 [px $d.o] [py $d.o] ; wire m3 0.4 [px $d.o] [py $d.o] [px $d.o] $yc1 }
wire m3 0.4 [px xpl.o] $yc1 [px xpr.o] $yc1
foreach s {-1 1} d {xsn xsp} g {gr g} l {xln xlp} {
    set gx [lindex $pin($d.$g) 0]
    set gy [lindex $pin($d.$g) 1]
    via via1 $gx $gy
    if {$s < 0} {
        wire m2 0.32 $gx $gy $gx $yc1
        via via2 $gx $yc1
        wire m3 0.4 $gx $yc1 $gx [py $l.e]
    } else {
        wire m2 0.4 $gx [expr {[lindex $pin(xpn.o) 1] + 0.2}] $gx $gy
        via via2 $gx [expr {$yc1 + 0.9}]
        wire m3 0.4 $gx [expr {$yc1 + 0.9}] $gx [py $l.e]
    }
    via via2 $gx [py $l.e]
}


# follower sources out to either side, load gates in from them
set xrd [expr {$follow_ring + 1.2}]
foreach s {-1 1} d {xsn xsp} l {xln xlp} g {g gr} {
    wire m2 0.4 [px $d.e] [py $d.e] [expr {$s * $xrd}] [py $d.e]
    set gx [lindex $pin($l.$g) 0]
    via via1 $gx $yl
    wire m2 0.4 $gx $yl [expr {$s * $xrd}] $yl
}

# vdd: the loads' sources to a rail over them, the followers' drains to a bar under the loads and
# up beside them in m3
set yvdd [expr {$yl + $load_ry + 1.0}]
wire m2 1.0 -$xrd $yvdd $xrd $yvdd
foreach d {xln xlp} { wire m2 0.4 [px $d.o] [py $d.o] [px $d.o] $yvdd }
foreach x [list [expr {0.6 - $load_ring}] [expr {$load_ring - 0.6}]] { via via1 $x [expr {$yl + $load_ry}] ; wire m2 0.32 $x [expr {$yl + $load_ry}] $x $yvdd }
set yfv [py xsn.o]
wire m2 0.4 -$follow_ring $yfv $follow_ring $yfv
foreach x [list -$follow_ring $follow_ring] {
    via via2 $x $yfv
    wire m3 0.4 $x $yfv $x $yvdd
    via via2 $x $yvdd
}

select top cell
property MASKHINTS_LVTN "[um -[expr {$pair_ring - 0.4}]] [um [expr {$yp - $pair_ry + 0.3}]] [um [expr {$pair_ring - 0.4}]] [um [expr {$yp + $pair_ry - 0.3}]]"

select top cell
save ctle_stage1
writeall force
gds write ../ctle_stage1.gds
quit -noprompt
