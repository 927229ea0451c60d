# sizes, as the schematic
set tail_w 12.5 ; set tail_l 0.35 ; set tail_nf 4
set sink_w 9 ; set sink_nf 2
set bias_w 5
set pair_w 5 ; set pair_l 0.15 ; set pair_nf 4
set load_w 2.5 ; set load_l 0.15
set follow_w 5 ; set follow_l 0.15 ; set follow_nf 2
set load_nf 4
set rs_floor {0p69 1.07}
set rs_seg {{5p73 1.40} {2p85 1.41} {1p41 1.44} {0p69 1.48}}
set rs_switch_w 6 ; set rs_switch_nf {8 4 2 1}
set inv_l 0.15 ; set invn_w 0.5 ; set invp_w 1
set clf_w 15.56 ; set clf_l 15.56
set cs_w 7 ; set cs_l 7 ; set cs_switch_w 4
set rd_seg {{0p69 5.21} {0p69 20.38}} ; set rd_fixed {1p41 1.15} ; set rd_switch_w {2 3} ; set rd_switch_nf {1 2}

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
        via3h {
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
            rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
    global pin thin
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
        if {[lsearch $thin $name] >= 0} {
            if {$k % 2 == 0} {
                rect m2 [expr {$sx - 0.13}] [expr {$y0 - 0.15 - $hb}] [expr {$sx + 0.13}] [expr {$y0 + 0.32}]
                rect via1 [expr {$sx - 0.13}] [expr {$y0 + 0.03}] [expr {$sx + 0.13}] [expr {$y0 + 0.29}]
            } else {
                rect m2 [expr {$sx - 0.13}] [expr {$y1 - 0.32}] [expr {$sx + 0.13}] [expr {$y1 + 0.15 + $hb}]
                rect via1 [expr {$sx - 0.13}] [expr {$y1 - 0.29}] [expr {$sx + 0.13}] [expr {$y1 - 0.03}]
            }
            continue
        }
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
    set rx [expr {($nx - 1) * ($w + 0.48) / 2.0 + $w / 2.0 + 0.565}]
    set pin($name.ring) [list [expr {$x - $rx}] [expr {$y - $reach - 2.725}] [expr {$x + $rx}] [expr {$y + $reach + 2.725}]]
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
proc pinlabel {name layer x y n {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0 0 0 0 c $layer
    port make $n
}


# devices whose strips carry their current in metal 1 alone, each joined to its bar by one via at
# its end: metal 2 over every strip adds the coupling between drain and source strips to the
# source and follower nodes, and these strips carry under half of metal 1's limit
set thin {xtnl xtnr xtpl xtpr xmb xfn xfp xpl xpr xpn xsn xsp xmcs0 xmcs1 xmrd0n xmrd0p xmrd1n xmrd1p}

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
set ysn [expr {[lindex $pin(xtpr.o) 3] + 0.5}]
set ysp [expr {$ysn + 1.0}]
set yp [expr {$ysp + 0.3 + 0.3 + 0.65 + $pair_w / 2.0}]
set xa [expr {$pair_nf * $ppitch / 2.0 * 2 + 1.0 + $pair_nf * $ppitch / 2.0}]
set xdp [expr {$xa + $pair_nf * $ppitch / 2.0 + 1.0 + ($pair_l + 0.29) / 2.0}]
mos xpl nfet_01v8_lvt -$xa $yp $pair_w $pair_l $pair_nf 0 left 0.8
mos xpr nfet_01v8_lvt $xa $yp $pair_w $pair_l $pair_nf 0 right 0.8
mos xpn nfet_01v8_lvt 0 $yp $pair_w $pair_l [expr {2 * $pair_nf}] 0 both 0.8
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
set xf [expr {$follow_nf * $fpitch + 1.3}]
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
set xld [expr {$xl + $load_nf * $lpitch / 2.0 + 1.0 + ($load_l + 0.29) / 2.0}]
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
foreach d {xpl xpr} { via via2x [px $d.o] [py $d.o] ; wire m3 0.6 [px $d.o] [py $d.o] [px $d.o] $yc1 }
wire m3 0.4 [px xpl.o] $yc1 [px xpr.o] $yc1
foreach s {-1 1} d {xsn xsp} g {gr g} l {xln xlp} {
    set gx [lindex $pin($d.$g) 0]
    set gy [lindex $pin($d.$g) 1]
    via via1 $gx $gy
    if {$s < 0} {
        wire m2 0.32 $gx $gy $gx $yc1
        via via2x $gx $yc1
        wire m3 0.6 $gx $yc1 $gx [expr {[py $l.e] - 0.2}]
    } else {
        wire m2 0.4 $gx [expr {$yc1 + 0.9}] $gx $gy
        wire m2 0.6 $gx [expr {[lindex $pin(xpn.o) 1] + 0.3}] $gx [expr {$yc1 + 0.9}]
        via via2x $gx [expr {$yc1 + 0.9}]
        wire m3 0.6 $gx [expr {$yc1 + 0.9}] $gx [expr {[py $l.e] - 0.2}]
    }
    via via2x $gx [expr {[py $l.e] - 0.2}]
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
foreach d {xln xlp} { wire m2 0.6 [px $d.o] [expr {[py $d.o] + 0.2}] [px $d.o] $yvdd }
foreach x [list [expr {0.6 - $load_ring}] [expr {$load_ring - 0.6}]] { via via1 $x [expr {$yl + $load_ry}] ; wire m2 0.32 $x [expr {$yl + $load_ry}] $x $yvdd }
set yfv [py xsn.o]
wire m2 0.4 -$follow_ring $yfv $follow_ring $yfv
foreach x [list -$follow_ring $follow_ring] {
    via via2 $x $yfv
    wire m3 0.4 $x $yfv $x $yvdd
    via via2 $x $yvdd
}


# RS bank under the bias row: per side the floor resistor and four segments, each a resistor over
# its switch, mirrored about rscentre on the axis. In each unit the resistor's lower pad and the
# switch's upper bar take the outer node, and a riser on the unit's inner edge takes the inner node
# from the resistor's upper pad and the switch's lower bar; the next unit's outer node meets it.
set rsw [expr {$rs_switch_w / 2.0 + 0.785}]
set yrt [expr {$yb0 - 0.785 - 0.6}]
set ysw [expr {$yrt - 2 * ((1.48 - 0.16) / 2.0 + 2.725) - 0.5 - $rsw}]
set units [list [list floor $rs_floor 0] [list 0 [lindex $rs_seg 0] [lindex $rs_switch_nf 0]] [list 1 [lindex $rs_seg 1] [lindex $rs_switch_nf 1]] [list 2 [lindex $rs_seg 2] [lindex $rs_switch_nf 2]] [list 3 [lindex $rs_seg 3] [lindex $rs_switch_nf 3]]]
set edge 0.5
set unitx {}
foreach u [lreverse $units] {
    lassign $u k res nf
    lassign $res code l
    set rw [expr {[dict get {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} $code] / 2.0 + 0.565}]
    set sw [expr {$nf > 0 ? $nf * max(0.15 + 0.29, $nf > 1 ? 0.48 : 0.44) / 2.0 + 0.57 : 0}]
    set half [expr {max($rw, $sw)}]
    set x [expr {$edge + 1.0 + $half}]
    lappend unitx [list $k $code $l $nf $x $half]
    set edge [expr {$x + $half}]
}
set yrs {}
foreach s {-1 1} n {p n} side {left right} {
    foreach u $unitx {
        lassign $u k code l nf x half
        set xc [expr {$s * $x}]
        set reach [expr {($l - 0.16) / 2.0}]
        set yr [expr {$yrt - $reach - 2.725}]
        res xrs$k$n $code $xc $yr $l
        if {$nf > 0} {
            mos xmrs$k$n nfet_01v8 $xc $ysw $rs_switch_w 0.15 $nf 1 [expr {$s < 0 ? "left" : "right"}]
            wire m2 0.4 $xc [py xrs$k$n.b] $xc [py xmrs$k$n.o]
        }
    }
}


# RS units joined: each riser in the gap on a unit's inner side, the centre riser on the axis
set xsrc [expr {[lindex [lindex $unitx end] 4] + [lindex [lindex $unitx end] 5] + 0.7}]
foreach s {-1 1} n {p n} {
    set outer ""
    foreach u [lreverse $unitx] {
        lassign $u k code l nf x half
        set xc [expr {$s * $x}]
        set xin [expr {$k eq "3" ? 0 : $s * ($x - $half - 0.5)}]
        if {$k eq "floor"} {
            wire m2 0.4 $xc [py xrs$k$n.b] [expr {$s * $xsrc}] [py xrs$k$n.b]
            set ylow [py xmrs0$n.o]
        } else {
            set ym [py xmrs$k$n.o]
            wire m2 0.4 $xc $ym $outer $ym
            via via2 $outer $ym
            wire m2 0.4 [px xmrs$k$n.e] [py xmrs$k$n.e] $xin [py xmrs$k$n.e]
            via via2 $xin [py xmrs$k$n.e]
            set ylow [py xmrs$k$n.e]
        }
        wire m2 0.4 $xc [py xrs$k$n.a] $xin [py xrs$k$n.a]
        via via2 $xin [py xrs$k$n.a]
        wire m3 0.4 $xin [py xrs$k$n.a] $xin $ylow
        set outer $xin
    }
}

# switch gates down to one track a segment under the row, driven by the complements under them
set ytr {}
foreach k {0 1 2 3} { lappend ytr [expr {$ysw - $rsw - 0.7 - $k * 0.8}] }
foreach k {0 1 2 3} {
    foreach n {p n} g {g gr} {
        lassign $pin(xmrs$k$n.$g) gx gy0
        wire m1 0.14 $gx $gy0 $gx [lindex $ytr $k]
        via m1m3 $gx [lindex $ytr $k]
    }
    wire m3 0.4 [lindex $pin(xmrs${k}p.g) 0] [lindex $ytr $k] [lindex $pin(xmrs${k}n.gr) 0] [lindex $ytr $k]
}


# sources between the bias row and the pair: sourcen on the axis to the inner tails, sourcep from
# both XMIP halves to the outer tails, each on to its end of the RS bank
set yo [py xtnr.o]
set ye [expr {[lindex $pin(xpn.e) 1] + 0.2}]
set xsa [expr {$xa + 0.3}]
wire m2 0.6 0 $ye 0 $ysn
wire m2 0.6 -$xi $yo -$xi $ysn $xi $ysn $xi $yo
wire m2 0.6 -$xsa $ye -$xsa $ysp -$xsrc $ysp
wire m2 0.6 -$xo $ysp -$xo $yo
wire m2 0.6 $xsa $ye $xsa $ysp $xo $ysp $xo $yo
foreach x [list -$xsa $xsa] { via via2 $x $ysp }
wire m3 0.4 -$xsa $ysp $xsa $ysp
via via2 $xi $ysn
wire m3 0.4 $xi $ysn $xsrc $ysn
via via2 $xsrc $ysn
via via2 -$xsrc $ysp
foreach s {-1 1} n {p n} {
    via via2 [expr {$s * $xsrc}] [py xrsfloor$n.b]
}


# RS switch complements under their tracks, pmos over nmos, each output up to its track in m4
set yvi [expr {[lindex $ytr 3] - 0.9}]
set yip [expr {$yvi - 0.15 - 0.2 - $invp_w}]
set yin [expr {$yip - $invp_w / 2.0 - 0.83 - 0.8 - 0.785 - $invn_w / 2.0}]
foreach k {0 1 2 3} x {-4.5 4.5 -1.5 1.5} {
    mos xmprs$k pfet_01v8 $x $yip $invp_w $inv_l 1 1 left
    mos xmnrs$k nfet_01v8 $x $yin $invn_w $inv_l 1 1 left
    wire m2 0.4 $x [py xmnrs$k.o] $x [py xmprs$k.e]
    lassign $pin(xmnrs$k.g) gx gy0 gx gy1
    wire m1 0.14 $gx $gy1 $gx [lindex $pin(xmprs$k.g) 1]
    via via2 $x [py xmprs$k.e] ; via via3 $x [py xmprs$k.e]
    wire m4 0.4 $x [py xmprs$k.e] $x [lindex $ytr $k]
    via via3h $x [lindex $ytr $k]
}
rect nwell -5.6 [expr {$yip - 1.6}] 5.6 [expr {$yip + 1.6}]
wire m2 0.4 -5.6 [py xmprs0.o] 5.6 [py xmprs0.o]
set yvs [py xmnrs0.e]
wire m2 0.4 -5.6 $yvs 5.6 $yvs

# CLF halves under the complements: the left one's bottom plate on rsp0, the right one's on rsn0,
# each top plate over to the other side's riser, one in m4 and one in m3
set xrl [expr {[lindex [lindex $unitx end] 4] - [lindex [lindex $unitx end] 5] - 0.5}]
set ycl1 [expr {$yvs - 1.0}]
set ycl2 [expr {$ycl1 - 0.8}]
set ycf [expr {$ycl2 - 0.2 - 1.34 - 0.2 - $clf_l / 2.0}]
set xcl [expr {-($clf_w + 1.86 + 1.34) / 2.0 - 0.73}]
set xcr [expr {$xcl + $clf_w + 1.86 + 1.34 + 0.2}]
cap xclfn $xcl $ycf $clf_w $clf_l
cap xclfp $xcr $ycf $clf_w $clf_l
wire m3 0.4 -$xrl [py xrsfloorp.a] -$xrl $ycf [lindex $pin(xclfn.area) 0] $ycf
wire m3 0.4 $xrl [py xrsfloorn.a] $xrl $ycf [lindex $pin(xclfp.area) 2] $ycf
wire m4 0.4 [px xclfn.t] [py xclfn.t] [px xclfn.t] $ycl1 $xrl $ycl1
via via3 $xrl $ycl1
wire m4 0.4 [px xclfp.t] [py xclfp.t] [px xclfp.t] $ycl2
via via3 [px xclfp.t] $ycl2
wire m3 0.4 [px xclfp.t] $ycl2 -$xrl $ycl2


# CS bank under the CLF halves: each column a sourcep capacitor over a sourcen one, bottom plates
# towards the switch beside them; cs1's switch, twice the width, serves the two columns either
# side of it. sourcep comes in over the bank in m4 and sourcen under it.
set ycr1 [expr {$ycf - $clf_l / 2.0 - 1.1}]
set ycp [expr {$ycr1 - 0.9 - $cs_l / 2.0}]
set ycn [expr {$ycp - $cs_l - 1.6}]
set ycs [expr {($ycp + $ycn) / 2.0}]
set ycr2 [expr {$ycn - $cs_l / 2.0 - 0.9}]
set pitch_c [expr {$cs_w + 1.86 + 0.3 + 1.58 + 1.34 + 0.2}]
set xc0 [expr {-1.5 * $pitch_c + 0.2 + $cs_w / 2.0}]
foreach c {0 1 2} {
    set x [expr {$xc0 + $c * $pitch_c}]
    cap xcsp$c $x $ycp $cs_w $cs_l
    cap xcsn$c $x $ycn $cs_w $cs_l
    wire m4 0.6 [px xcsp$c.t] [py xcsp$c.t] [px xcsp$c.t] $ycr1
    wire m4 0.6 [px xcsn$c.t] [py xcsn$c.t] [px xcsn$c.t] $ycr2
}
foreach k {0 1} c {0 1} nf {1 2} {
    set x [expr {[lindex $pin(xcsp$c.area) 2] + 0.3 + $nf * 0.22 + 0.57}]
    mos xmcs$k nfet_01v8 $x $ycs $cs_switch_w 0.15 $nf 1 right
    foreach p [list xcsp$c xcsn$c] bar [list xmcs$k.o xmcs$k.e] {
        via via2 [px $bar] [py $bar]
        wire m3 0.4 [lindex $pin($p.area) 2] [py $bar] [px $bar] [py $bar]
    }
}
foreach p {xcsp2 xcsn2} bar {xmcs1.o xmcs1.e} {
    wire m3 0.4 [px $bar] [py $bar] [lindex $pin($p.area) 0] [py $bar]
}
wire m4 0.8 -$xsrc $ycr1 [px xcsp2.t] $ycr1
wire m4 0.8 [px xcsn0.t] $ycr2 $xsrc $ycr2
foreach x [list -$xsrc $xsrc] y [list $ycr1 $ycr2] { via via3x $x $y }
wire m3 0.6 -$xsrc $ysp -$xsrc $ycr1
wire m3 0.6 $xsrc $ysn $xsrc $ycr2


# RD strings either side of the followers and loads: each switched segment a resistor over its
# switch; the middle node takes the inner end and a riser in the gap outside the unit takes the
# outer end, as in the RS bank; the fixed resistor, last, returns the load gate in m4 over the string
set yfb [py xsn.e]
set rdx {}
set edge [expr {$pair_ring + 0.6}]
foreach k {0 1 2} {
    set w [lindex $rd_switch_w [expr {min($k, 1)}]]
    set nf [lindex $rd_switch_nf [expr {min($k, 1)}]]
    set hw [expr {$k < 2 ? $nf * ($nf > 1 ? 0.48 : 0.44) / 2.0 + 0.57 : 1.41 / 2.0 + 0.565}]
    set xn [expr {$edge + $hw}]
    lappend rdx [list $xn [expr {$xn + $hw + 0.6}] [expr {$yfb - 0.5 - $w / 2.0}] $w $nf]
    set edge [expr {$xn + $hw + 1.2}]
}
set yrd0 [expr {$yfb - 0.5 + 0.785 + 0.8}]
foreach s {-1 1} n {n p} inner {right left} {
    foreach k {0 1 2} {
        lassign [lindex $rdx $k] xn xg ytg w nf
        lassign [expr {$k < 2 ? [lindex $rd_seg $k] : $rd_fixed}] code l
        set reach [expr {($l - 0.16) / 2.0}]
        set xr [expr {$s * $xn}]
        res xrd$k$n $code $xr [expr {$yrd0 + $reach + 2.725}] $l
        if {$k < 2} {
            mos xmrd$k$n nfet_01v8 $xr $ytg $w 0.15 $nf 1 $inner
            wire m2 0.4 $xr [py xmrd$k$n.o] $xr [py xrd$k$n.b]
            set xrise [expr {$s * $xg}]
            via via2 [px xmrd$k$n.e] [py xmrd$k$n.e]
            wire m3 0.4 [px xmrd$k$n.e] [py xmrd$k$n.e] $xrise [py xmrd$k$n.e]
            wire m2 0.4 $xr [py xrd$k$n.a] $xrise [py xrd$k$n.a]
            via via2 $xrise [py xrd$k$n.a]
            wire m3 0.4 $xrise [py xrd$k$n.a] $xrise [py xmrd$k$n.e]
            via via2 $xrise $yfb
            if {$k > 0} { wire m2 0.4 [px xmrd$k$n.o] $yfb [expr {$s * [lindex [lindex $rdx [expr {$k - 1}]] 1]}] $yfb }
        } else {
            wire m2 0.4 $xr [py xrd$k$n.b] $xr $yfb [expr {$s * [lindex [lindex $rdx 1] 1]}] $yfb
        }
    }
    wire m2 0.4 [expr {$s * $xrd}] $yfb [px xmrd0$n.o] $yfb
}

# load gates back from the fixed resistors in m4 over the strings, follower sinks up in m4
foreach s {-1 1} n {n p} {
    set xr [px xrd2$n.a]
    via via2 $xr [py xrd2$n.a] ; via via3 $xr [py xrd2$n.a]
    set xg [expr {$s * ($xrd + 0.2)}]
    wire m4 0.4 $xr [py xrd2$n.a] $xg [py xrd2$n.a] $xg $yl
    via via3 $xg $yl ; via via2 $xg $yl
    set xk [px xf$n.o]
    via via2 $xk [py xf$n.o] ; via via3 $xk [py xf$n.o]
    set xt [px xmrd0$n.o]
    wire m4 0.4 $xk [py xf$n.o] $xk [expr {$yfb - 1.0}] $xt [expr {$yfb - 1.0}] $xt $yfb
    via via3 $xt $yfb ; via via2 $xt $yfb
}

# inputs: each side's gates joined in m3 across the pair and out to the left edge
set xedge -24.0
set xag [lindex $pin(xpr.gr) 0]
set xbg [lindex $pin(xpn.gr) 0]
set yinp [expr {$yp - 0.5}]
set yinn [expr {$yp - 1.5}]
foreach x [list -$xag $xag] { via m1m3 $x $yinp }
wire m3 0.4 -$xag $yinp $xag $yinp
foreach x [list -$xbg $xbg] { via m1m3 $x $yinn }
wire m3 0.4 -$xbg $yinn $xbg $yinn
wire m3 0.4 -$xag $yinp $xedge $yinp
wire m3 0.4 -$xbg $yinn $xedge $yinn


# RD switch gates up to a track a segment over the strings, rd0bar under rd1bar, each driven by
# its complement between the strings over the loads
set ytop_rd [expr {[lindex [ringbox xrd1n] 3] + 0.8}]
set ytk [list $ytop_rd [expr {$ytop_rd + 0.9}]]
foreach k {0 1} {
    foreach s {-1 1} n {n p} g {gr g} {
        lassign $pin(xmrd$k$n.$g) gx gy0 gx gy1
        wire m1 0.14 $gx $gy1 $gx [lindex $ytk $k]
        via m1m3 $gx [lindex $ytk $k]
    }
    wire m3 0.4 [lindex $pin(xmrd${k}n.gr) 0] [lindex $ytk $k] [lindex $pin(xmrd${k}p.g) 0] [lindex $ytk $k]
}
set yrp [expr {$yvdd + 0.7 + 0.4 + 0.55 + $invp_w / 2.0}]
set yrn [expr {$yrp + $invp_w / 2.0 + 0.83 + 0.8 + 0.785 + $invn_w / 2.0}]
foreach k {0 1} x {-1.5 1.5} {
    mos xmprd$k pfet_01v8 $x $yrp $invp_w $inv_l 1 1 left
    mos xmnrd$k nfet_01v8 $x $yrn $invn_w $inv_l 1 1 left
    wire m2 0.4 $x [py xmprd$k.o] $x [py xmnrd$k.e]
    wire m2 0.4 [px xmprd$k.e] [py xmprd$k.e] [px xmprd$k.e] $yvdd
    lassign $pin(xmprd$k.g) gx gy0 gx gy1
    wire m1 0.14 $gx $gy1 $gx [lindex $pin(xmnrd$k.g) 1]
    via via2 $x [py xmnrd$k.e] ; via via3 $x [py xmnrd$k.e]
    wire m4 0.4 $x [py xmnrd$k.e] $x [lindex $ytk $k]
    via via3h $x [lindex $ytk $k]
}
rect nwell -2.7 [expr {$yl + $load_ry}] 2.7 [expr {$yrp + 1.6}]

# vdd: the load rail across the stage, and an m4 trunk down the right edge to the RS complements
set xvdd 24.2
wire m2 1.4 -$xvdd $yvdd $xvdd $yvdd
set yrv [py xmprs0.o]
via via2x $xvdd $yvdd ; via via3x $xvdd $yvdd
wire m4 0.6 $xvdd $yvdd $xvdd $yrv
via via2 $xvdd $yrv ; via via3 $xvdd $yrv
wire m2 0.4 5.6 $yrv $xvdd $yrv
foreach k {0 1 2 3} { tie [px xmprs$k.o] [lindex [ringbox xmprs$k] 3] $yrv }
foreach k {0 1} { tie [px xmprd$k.e] [lindex [ringbox xmprd$k] 1] $yvdd }

# outputs out to the right edge, where stage 2 abuts with its inputs at the same heights: in m4
# over the right RD string between the sink and load gate lines, and under the vdd trunk in m3.
# They end 0.2 um beyond the frame's implant, half the implant spacing, so that the implants of
# the abutted stages keep their distance.
set yop [expr {$yfb + 2.0}]
set yon [expr {$yop + 1.0}]
set xright [expr {24.6 + 0.085 + 0.125 + 0.2}]
set xdrop [expr {$xvdd - 1.2}]
foreach x [list $xout -$xout] y [list $yop $yon] {
    via via3 $x $y
    wire m4 0.4 $x $y $xdrop $y
    via via3 $xdrop $y
    wire m3 0.4 $xdrop $y [expr {$xright - 0.2}] $y
}

# frame: a substrate ring round the stage, tied to the bias row, the RS complements, the CS switches
# and the RD complements; the other rings reach it through li bridges
set yfb0 [expr {$ycr2 - 1.3}]
set yft [expr {[lindex $ytk 1] + 1.2}]
ring -24.6 $yfb0 24.6 $yft
foreach s {-1 1} {
    via via1 [expr {$s * $bias_ring}] 9.0
    wire m2 0.4 [expr {$s * $bias_ring}] 9.0 [expr {$s * 24.6}] 9.0
    via via1 [expr {$s * 24.6}] 9.0
}
foreach k {0 1 2 3} { tie [px xmnrs$k.e] [lindex [ringbox xmnrs$k] 1] $yvs }
via via2 -5.4 $yvs ; via via3 -5.4 $yvs
wire m4 0.4 -5.4 $yvs -24.6 $yvs
via via1 -24.6 $yvs ; via via2 -24.6 $yvs ; via via3 -24.6 $yvs
foreach k {0 1} {
    set rb [ringbox xmcs$k]
    tie [expr {[lindex $rb 0] + 0.0}] $ycs $yfb0
    via via1 [lindex $rb 0] $yfb0
    tie [px xmnrd$k.o] [lindex [ringbox xmnrd$k] 3] [py xmnrd$k.o]
    wire m2 0.4 [px xmnrd$k.o] [py xmnrd$k.o] [px xmnrd$k.o] $yft
    via via1 [px xmnrd$k.o] $yft
}
foreach s {-1 1} n {n p} {
    bridge [expr {$s * 6.4}] [expr {$bias_top - 0.1}] [expr {$yp - $pair_ry + 0.1}]
    bridge [expr {$s * 4.1}] [expr {$yp + $pair_ry - 0.1}] [expr {$yf - $follow_ry + 0.1}]
    lassign [lindex $rdx 0] xn0 xg0 ytg0
    lassign [lindex $rdx 1] xn1 xg1 ytg1
    lassign [lindex $rdx 2] xn2
    set yrb [expr {$yfb - 0.5 - 0.785}]
    rect li [expr {$s * ($pair_ring - 0.085)}] [expr {$yrb - 0.085}] [expr {$s * ($xn0 - 0.705)}] [expr {$yp + $pair_ry + 0.085}]
    foreach k {0 1} { bridge [expr {$s * [lindex [lindex $rdx $k] 0]}] [expr {$yfb - 0.5 + 0.785 - 0.1}] [expr {$yrd0 + 0.1}] }
    set yb [expr {$yrd0 + 1.0}]
    rect li [expr {$s * ($xn0 + 0.8)}] $yb [expr {$s * ($xn1 - 0.8)}] [expr {$yb + 0.3}]
    rect li [expr {$s * ($xn1 + 0.8)}] $yb [expr {$s * ($xn2 - 1.17)}] [expr {$yb + 0.3}]
    set prev ""
    set r [expr {$s < 0 ? "p" : "n"}]
    foreach u [lreverse $unitx] {
        lassign $u k code l nf x half
        set rb [ringbox xrs$k$r]
        set outer [expr {$s < 0 ? [lindex $rb 0] + 0.1 : [lindex $rb 2] - 0.1}]
        set inner [expr {$s < 0 ? [lindex $rb 2] - 0.1 : [lindex $rb 0] + 0.1}]
        if {$prev ne ""} { rect li $prev [expr {$yrt - 0.3}] $outer $yrt }
        set prev $inner
        if {$nf > 0} { bridge [expr {$s * $x}] [expr {[lindex [ringbox xmrs$k$r] 3] - 0.1}] [expr {[lindex $rb 1] + 0.1}] }
    }
    rect li 0 [expr {$yrt - 0.3}] $prev $yrt
    bridge [expr {$s * [lindex [lindex $unitx 0] 4]}] [expr {$yrt - 0.2}] [expr {$yb0 - 0.785 + 0.1}]
}

# ports, in the schematic's order
pinlabel inp m3 [expr {$xedge + 0.2}] $yinp 1
pinlabel inn m3 [expr {$xedge + 0.2}] $yinn 2
pinlabel outp m3 [expr {$xright - 0.2}] $yop 3
pinlabel outn m3 [expr {$xright - 0.2}] $yon 4
pinlabel ibias m1 [expr {-$xo - 2 * $tpitch - 0.42}] [lindex $pin(xtpr.gy) 1] 5 0.1
foreach k {0 1 2 3} { pinlabel rs$k m1 [lindex $pin(xmnrs$k.g) 0] [expr {$yin + 1.5}] [expr {6 + $k}] }
foreach k {0 1} { pinlabel cs$k m1 [lindex $pin(xmcs$k.gr) 0] $ycs [expr {10 + $k}] }
foreach k {0 1} { pinlabel rd$k m1 [lindex $pin(xmprd$k.g) 0] [expr {([lindex $pin(xmprd$k.g) 3] + [lindex $pin(xmnrd$k.g) 1]) / 2.0}] [expr {12 + $k}] 0.07 }
pinlabel vdd m2 0 $yvdd 14
pinlabel vss m2 0 [py xtpr.e] 15

select top cell
save ctle_stage1
writeall force
gds write ../ctle_stage1.gds
quit -noprompt
