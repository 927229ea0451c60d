# sizes, as the schematic
set tail_w 12.5 ; set tail_l 0.5 ; set tail_nf 4
set pair_w 5 ; set pair_l 0.15
set rs_code 0p69 ; set rs_l 2.79
set cs_w 2.12 ; set cs_l 2.12
set cross_l 0.25 ; set cross_w {1 1} ; set cross_nf {1 2}
set ktail_w 5 ; set ktail_l 0.5 ; set ktail_nf {1 2}
set switch_l 0.15 ; set switch_w {1 2}
set peak_cap {{2.12 2.12} {3 3}}
set load_l 3.69
set sense_l 39.2 ; set foot_l 30.8 ; set red_l 43.2
set amp_w 7 ; set amp_l 0.35 ; set amp_nf 4
set mirror_w 5 ; set mirror_l 0.5
set source_w 2.5 ; set source_l 0.5
set diode_w 5 ; set diode_l 0.5
set cut_w 1 ; set quiet_w 1 ; set quiet_l 0.5 ; set pull_w 0.42 ; set pull_l 8 ; set run_w 0.42
set open_w 2 ; set open_nf 2
set inv_l 0.15 ; set invn_w 0.5 ; set invp_w 1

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

snap internal
load ctle_stage2

# tails, each side two halves in a common-centroid row, dummies at the ends
set tail_pitch [expr {$tail_l + 0.29}]
set tail_span [expr {$tail_nf * $tail_pitch}]
set tail_step [expr {$tail_span + $tail_pitch + 0.05}]
set yt 30.0
set xi [expr {$tail_step / 2.0}]
set xo [expr {$tail_step * 1.5}]
set xd [expr {$xo + $tail_span / 2.0 + 0.84 + $tail_pitch / 2.0}]
mos xtnl nfet_01v8 -$xi $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtnr nfet_01v8 $xi $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtpl nfet_01v8 -$xo $yt $tail_w $tail_l $tail_nf 0 none 0.8
mos xtpr nfet_01v8 $xo $yt $tail_w $tail_l $tail_nf 0 none 0.8
dummy xtdl nfet_01v8 -$xd $yt $tail_w $tail_l
dummy xtdr nfet_01v8 $xd $yt $tail_w $tail_l
set tail_ring [expr {$xd + $tail_pitch / 2.0 + 0.57}]
set tail_ry [expr {$tail_w / 2.0 + 0.785}]
ring -$tail_ring [expr {$yt - $tail_ry}] $tail_ring [expr {$yt + $tail_ry}]

# tail gates strapped across the row, sources to one m2 bar tied to the ring
set gy [lindex $pin(xtpr.gy) 3]
rect m1 [expr {-$xo - $tail_span / 2.0 + 0.3}] [expr {$gy - 0.115}] [expr {$xo + $tail_span / 2.0 - 0.3}] [expr {$gy + 0.115}]
set ey0 [lindex $pin(xtpr.e) 1]
set ey1 [lindex $pin(xtpr.e) 3]
rect m2 [expr {-$xo - $tail_span / 2.0 - 0.13}] $ey0 [expr {$xo + $tail_span / 2.0 + 0.13}] $ey1
foreach x [list -$xo -$xi $xi $xo] {
    foreach dx {-1.2 0 1.2} {
        rect m1 [expr {$x + $dx - 0.2}] [expr {$yt - $tail_ry - 0.16}] [expr {$x + $dx + 0.2}] [expr {$yt - $tail_ry + 0.16}]
        via via1 [expr {$x + $dx}] [expr {$yt - $tail_ry}]
    }
}
foreach s {-1 1} {
    rect m1 [expr {$s * ($xd + 0.4)}] [expr {$yt - 0.3}] [expr {$s * $tail_ring}] [expr {$yt + 0.3}]
}


# gain pair: XMIP in two halves at the ends, XMIN whole in the middle, lvt dummies outside
set pair_pitch [expr {max($pair_l + 0.29, 0.48)}]
set yp [expr {$yt + 13.4}]
set xa [expr {2 * $pair_pitch + 1.0 + $pair_pitch}]
set xdp [expr {$xa + $pair_pitch + 1.0 + ($pair_l + 0.29) / 2.0}]
mos xpl nfet_01v8_lvt -$xa $yp $pair_w $pair_l 2 0 left 0.8
mos xpr nfet_01v8_lvt $xa $yp $pair_w $pair_l 2 0 right 0.8
mos xpn nfet_01v8_lvt 0 $yp $pair_w $pair_l 4 0 both 0.8
dummy xpdl nfet_01v8_lvt -$xdp $yp $pair_w $pair_l
dummy xpdr nfet_01v8_lvt $xdp $yp $pair_w $pair_l
set pair_ring [expr {$xdp + ($pair_l + 0.29) / 2.0 + 0.57}]
set pair_ry [expr {$pair_w / 2.0 + 0.785}]
ring -$pair_ring [expr {$yp - $pair_ry}] $pair_ring [expr {$yp + $pair_ry}]
foreach s {-1 1} {
    rect m1 [expr {$s * ($xdp + 0.3)}] [expr {$yp - 0.3}] [expr {$s * $pair_ring}] [expr {$yp + 0.3}]
}

# sources, under the pair: sourcen on the axis, sourcep from both ends, with rails to RS and CS
set ysn [expr {$yt + 8.0}]
set ysp [expr {$yt + 9.0}]
set yo [py xtnr.o]
set ye [expr {[lindex $pin(xpn.e) 1] + 0.2}]
wire m2 0.6 0 $ye 0 $ysn
wire m2 0.6 -1.5 $yo -1.5 $ysn 1.5 $ysn 1.5 $yo
wire m2 0.6 -2.7 $ye -2.7 $ysp -$xo $ysp -$xo $yo
wire m2 0.6 2.7 $ye 2.7 $ysp 6.8 $ysp
wire m2 0.6 [expr {$xo - 0.4}] $ysp [expr {$xo - 0.4}] $yo
via via2 -2.7 $ysp
via via2 2.7 $ysp
wire m3 0.4 -2.7 $ysp 2.7 $ysp
via via2 -1.5 $ysn
via via2 1.5 $ysn
set top [expr {$yp + 2.3}]
wire m3 0.4 -1.5 $ysn -6.8 $ysn -6.8 $top
wire m3 0.4 1.5 $ysn 6.0 $ysn 6.0 $top
via via2 -6.0 $ysp
via via2 6.8 $ysp
wire m3 0.4 -6.0 $ysp -6.0 $top
wire m3 0.4 6.8 $ysp 6.8 $top

# degeneration resistor beside the pair, source capacitor halves outside it either side, each
# half's bottom plate joined to the rail beside it
set xr -8.3
set yr [expr {$yp - 1.0}]
res xrs $rs_code $xr $yr $rs_l
wire m2 0.4 $xr [py xrs.a] -6.0 [py xrs.a]
via via2 -6.0 [py xrs.a]
wire m2 0.4 $xr [py xrs.b] -6.8 [py xrs.b]
via via2 -6.8 [py xrs.b]
set xcap [expr {7.0 + 1.4 + $cs_w / 2.0}]
cap xcsp [expr {$xr - 0.91 - 0.5 - 1.66 - $cs_w / 2.0}] $yr $cs_w $cs_l
cap xcsn $xcap $yr $cs_w $cs_l
set ycl [expr {$yr + $cs_l / 2.0 + 0.7}]
foreach {c x} [list xcsp -6.0 xcsn 6.0] {
    wire m4 0.4 [px $c.t] [py $c.t] [px $c.t] $ycl $x $ycl
    via via3 $x $ycl
}
wire m3 0.6 [lindex $pin(xcsp.area) 2] [expr {$yr - $cs_l / 2.0}] -6.8 [expr {$yr - $cs_l / 2.0}]
wire m3 0.6 6.8 $yr [lindex $pin(xcsn.area) 0] $yr

# output hub over the pair: outp on the lower bar, outn on the upper
set yh1 [expr {$yp + 4.3}]
set yh2 [expr {$yh1 + 1.2}]
set hub 14.0
wire m2 0.8 -$hub $yh1 $hub $yh1
wire m2 0.8 -$hub $yh2 $hub $yh2
wire m2 0.6 0 [expr {[lindex $pin(xpn.o) 3] - 0.2}] 0 $yh1
foreach x [list -$xa $xa] {
    via via2x $x [py xpl.o]
    wire m3 0.6 $x [py xpl.o] $x $yh2
    via via2x $x $yh2
}

# peaking branches, bit 0 above the lower hub and bit 1 turned over under the upper one; per side
# the cross pair, its tail and switch in one column by the axis, the bypass branch outside it
set kpitch [expr {$ktail_l + 0.29}]
set gap 3.4
set colw [expr {[lindex $ktail_nf 1] * $kpitch / 2.0 + 0.57}]
set xx [expr {$gap + $colw}]
set xb [expr {$gap + 3 * $colw}]
set hw0 [expr {[lindex $switch_w 1] / 2.0}]
set y0 [expr {$yh2 + 0.4 + 0.3 + 0.55 + [lindex $cross_w 0] / 2.0}]
set yk0 [expr {$y0 + [lindex $cross_w 0] / 2.0 + 0.785 + 0.5 + 0.785 + $ktail_w / 2.0}]
set yw0 [expr {$yk0 + $ktail_w / 2.0 + 0.785 + 0.5 + 0.785 + [lindex $switch_w 0] / 2.0}]
set ymid [expr {$yw0 + [lindex $switch_w 0] / 2.0 + 2.6}]
set yw1 [expr {$ymid + 2.6 + [lindex $switch_w 1] / 2.0}]
set yk1 [expr {$yw1 + [lindex $switch_w 1] / 2.0 + 0.785 + 0.5 + 0.785 + $ktail_w / 2.0}]
set yx1 [expr {$yk1 + $ktail_w / 2.0 + 0.785 + 0.5 + 0.785 + [lindex $cross_w 1] / 2.0}]
foreach s {-1 1} n {n p} outer {left right} inner {right left} {
    foreach b {0 1} ys [list [list $y0 $yk0 $yw0] [list $yx1 $yk1 $yw1]] wside [list $outer $inner] {
        lassign $ys yx yk yw
        mos xmx$n$b nfet_01v8_lvt [expr {$s * $xx}] $yx [lindex $cross_w $b] $cross_l [lindex $cross_nf $b] 1 $outer
        mos xmk$n$b nfet_01v8 [expr {$s * $xx}] $yk $ktail_w $ktail_l [lindex $ktail_nf $b] 1 $outer
        mos xmw$n$b nfet_01v8 [expr {$s * $xx}] $yw [lindex $switch_w $b] $switch_l 1 1 $wside
        mos xmd$n$b nfet_01v8 [expr {$s * $xb}] $yk $ktail_w $ktail_l [lindex $ktail_nf $b] 1 $outer
        mos xmv$n$b nfet_01v8 [expr {$s * $xb}] $yw [lindex $switch_w $b] $switch_l 1 1 $wside
    }
    # stacked terminals joined column by column
    foreach b {0 1} {
        foreach {a z} [list xmx$n$b xmk$n$b xmk$n$b xmw$n$b xmd$n$b xmv$n$b] {
            set lo [expr {$b == 0 ? "$a.o" : "$z.o"}]
            set hi [expr {$b == 0 ? "$z.e" : "$a.e"}]
            wire m2 0.4 [px $lo] [py $lo] [px $hi] [py $hi]
        }
    }
}


# peaking capacitor halves on the axis by their branch's cross node: in the lower one the bottom
# plate takes the left node, in the upper one the right node
foreach b {0 1} yb [list [expr {$yh2 + 1.8}] [expr {$ymid + 3.6}]] {
    lassign [lindex $peak_cap $b] cw cl
    set lo [expr {$yb + $cl / 2.0}]
    set hi [expr {$lo + $cl + 1.6}]
    cap xcx${b}a -0.73 $lo $cw $cl
    cap xcx${b}b -0.73 $hi $cw $cl
    set yj [expr {$b == 0 ? ([py xmxn0.o] + [py xmkn0.e]) / 2.0 : ([py xmkn1.o] + [py xmxn1.e]) / 2.0}]
    set ya [expr {$lo + $cl / 2.0 + 0.64}]
    foreach x [list -$xx $xx] ys [list [list $lo $hi] [list $ya $hi]] {
        via via2 $x $yj
        wire m3 0.4 $x [expr {min($yj, [lindex $ys 0])}] $x [expr {max($yj, [lindex $ys 1])}]
    }
    wire m3 0.6 [lindex $pin(xcx${b}a.area) 0] $lo -$xx $lo
    wire m4 0.4 [px xcx${b}a.t] [py xcx${b}a.t] [px xcx${b}a.t] $ya $xx $ya
    via via3 $xx $ya
    wire m3 0.6 [lindex $pin(xcx${b}b.area) 2] $hi $xx $hi
    wire m4 0.4 [px xcx${b}b.t] $hi -$xx $hi
    via via3 -$xx $hi
}


# drains to the hubs, the near bar by a jumper and the far one over it in m3; cross gates likewise
set yh3 [expr {$yx1 + [lindex $cross_w 1] / 2.0 + 0.55 + 0.3 + 0.4}]
set yh4 [expr {$yh3 + 1.2}]
wire m2 0.8 -$hub $yh3 $hub $yh3
wire m2 0.8 -$hub $yh4 $hub $yh4
foreach s {-1 1} n {n p} g {g gr} {
    foreach d [list xmx${n}0.e xmd${n}0.e xmx${n}1.o xmd${n}1.o] near [list $yh2 $yh2 $yh3 $yh3] far [list $yh1 $yh1 $yh4 $yh4] {
        if {$s < 0} {
            wire m2 0.4 [px $d] [py $d] [px $d] $near
        } else {
            via via2 [px $d] [py $d]
            wire m3 0.4 [px $d] [py $d] [px $d] $far
            via via2 [px $d] $far
        }
    }
    lassign $pin(xmx${n}0.$g) gx gy0
    set yg [expr {$s < 0 ? $yh1 : $yh2}]
    wire m1 0.14 $gx $gy0 $gx $yg
    via via1 $gx $yg
    lassign $pin(xmx${n}1.$g) gx gy0 gx gy1
    set yg [expr {$s < 0 ? $yh4 : $yh3}]
    wire m1 0.14 $gx $gy1 $gx $yg
    via via1 $gx $yg
}
foreach x {-12.5 12.5} ylo [list $yh2 $yh1] yhi [list $yh3 $yh4] {
    foreach y [list $ylo $yhi] { via via2x $x $y ; via via3x $x $y }
    wire m4 0.8 $x $ylo $x $yhi
}

# switch gates to the control tracks between the bands, sources to the vss bars either side
set yva [py xmwn0.o]
set yvb [py xmwn1.e]
wire m2 0.4 -[expr {$xb + 0.5}] $yva [expr {$xb + 0.5}] $yva
wire m2 0.4 -[expr {$xb + 0.5}] $yvb [expr {$xb + 0.5}] $yvb
set track [list [expr {$yva + 1.0}] [expr {$yva + 1.7}] [expr {$yva + 2.4}] [expr {$yva + 3.1}]]
set tx 13.0
foreach y $track { wire m2 0.4 -$tx $y $tx $y }
foreach s {-1 1} n {n p} outer {g gr} inner {gr g} {
    foreach d [list xmw${n}0 xmv${n}0] k {0 1} {
        lassign $pin($d.$outer) gx gy0 gx gy1
        wire m1 0.14 $gx $gy1 $gx [lindex $track $k]
        via via1 $gx [lindex $track $k]
    }
    foreach d [list xmv${n}1 xmw${n}1] k {2 3} {
        lassign $pin($d.$inner) gx gy0 gx gy1
        wire m1 0.14 $gx $gy0 $gx [lindex $track $k]
        via via1 $gx [lindex $track $k]
    }
}

# peaking tail and bypass gates on ibias, out to a trunk at each edge
set xib 17.8
foreach s {-1 1} n {n p} g {g gr} {
    foreach b {0 1} yk [list $yk0 $yk1] {
        foreach d [list xmk$n$b xmd$n$b] {
            lassign $pin($d.$g) gx
            via m1m3 $gx $yk
        }
        wire m3 0.4 [lindex $pin(xmk$n$b.$g) 0] $yk [expr {$s * $xib}] $yk
    }
}

# loads over the upper hub
set yl [expr {$yh4 + 0.55 + 4.49}]
res xrln 1p41 -4.5 $yl $load_l
res xrlp 1p41 4.5 $yl $load_l
via via2x -4.5 [py xrln.b]
wire m3 0.6 -4.5 [py xrln.b] -4.5 $yh3
via via2x -4.5 $yh3
wire m2 0.6 4.5 [py xrlp.b] 4.5 $yh4
set yvdd [expr {$yl + 4.49 + 0.8}]
wire m2 1.2 -16.0 $yvdd 16.0 $yvdd
wire m2 0.6 -4.5 [py xrln.a] -4.5 $yvdd
wire m2 0.6 4.5 [py xrlp.a] 4.5 $yvdd


# inputs: each side's gates joined in m3 across the pair, out to the left edge in m4 and over the
# frame in m3, at the heights and on the layer of stage 1's outputs at its right edge. They end
# 0.2 um beyond the frame's implant, as stage 1's outputs do.
set xedge -19.6
set xleft [expr {-20.6 - 0.085 - 0.125 - 0.2}]
set yip [expr {$yp + 2.0}]
set yin [expr {$yip + 1.0}]
set xag [lindex $pin(xpr.gr) 0]
via m1m3 -$xag [expr {$yp + 0.5}]
via m1m3 $xag [expr {$yp + 0.5}]
wire m3 0.4 -$xag [expr {$yp + 0.5}] $xag [expr {$yp + 0.5}]
set xg [expr {2 * $pair_pitch + 0.5}]
via m1m3 -$xg [expr {$yp - 0.5}]
via m1m3 $xg [expr {$yp - 0.5}]
wire m3 0.4 -$xg [expr {$yp - 0.5}] $xg [expr {$yp - 0.5}]
via via3 -$xag [expr {$yp + 0.5}]
wire m4 0.4 -$xag [expr {$yp + 0.5}] -$xag $yip $xedge $yip
via via3 -$xg [expr {$yp - 0.5}]
wire m4 0.4 -$xg [expr {$yp - 0.5}] -$xg $yin $xedge $yin
foreach y [list $yip $yin] {
    via via3 $xedge $y
    wire m3 0.4 $xedge $y [expr {$xleft + 0.2}] $y
}

# level sense resistors from the lower hub down either edge
set xrc 16.0
set rc_reach [expr {($sense_l - 0.16) / 2.0}]
set yrc [expr {$yh2 + 0.6 - $rc_reach - 1.93}]
res xrcn 0p35 -$xrc $yrc $sense_l
res xrcp 0p35 $xrc $yrc $sense_l
wire m2 0.5 -$hub $yh1 $xrc $yh1
wire m2 0.5 -$xrc $yh2 $hub $yh2
wire m2 0.4 -$xrc [py xrcn.a] -$xrc $yh2
via via2 $xrc [py xrcp.a]
wire m3 0.4 $xrc [py xrcp.a] $xrc $yh1
via via2 $xrc $yh1


# level loop: amplifier pair over its mirror, XMEA in two halves at the ends and XMEB whole in the
# middle, each with dummies at the ends; sense in m4 between them
set ya [expr {$yt - $tail_w / 2.0 - 0.785 - 0.5 - 0.785 - $amp_w / 2.0 - 1.0}]
set apitch [expr {$amp_l + 0.29}]
set xaa [expr {$amp_nf * $apitch + 1.0 + $amp_nf * $apitch / 2.0}]
set xad [expr {$xaa + $amp_nf * $apitch / 2.0 + 1.0 + $apitch / 2.0}]
mos xeal nfet_01v8_lvt -$xaa $ya $amp_w $amp_l $amp_nf 0 left
mos xear nfet_01v8_lvt $xaa $ya $amp_w $amp_l $amp_nf 0 right
mos xeb nfet_01v8_lvt 0 $ya $amp_w $amp_l [expr {2 * $amp_nf}] 0 both
dummy xedl nfet_01v8_lvt -$xad $ya $amp_w $amp_l
dummy xedr nfet_01v8_lvt $xad $ya $amp_w $amp_l
set amp_ring [expr {$xad + $apitch / 2.0 + 0.57}]
set amp_ry [expr {$amp_w / 2.0 + 0.785}]
ring -$amp_ring [expr {$ya - $amp_ry}] $amp_ring [expr {$ya + $amp_ry}]
foreach s {-1 1} {
    rect m1 [expr {$s * ($xad + 0.3)}] [expr {$ya - 0.3}] [expr {$s * $amp_ring}] [expr {$ya + 0.3}]
}
set mpitch [expr {$mirror_l + 0.29}]
set ym [expr {$ya - $amp_ry - 1.3 - 0.83 - $mirror_w / 2.0}]
set xmd [expr {$xaa + $mpitch + 1.0 + $mpitch / 2.0}]
mos xmpl pfet_01v8 -$xaa $ym $mirror_w $mirror_l 2 0 left
mos xmpr pfet_01v8 $xaa $ym $mirror_w $mirror_l 2 0 right
mos xmpb pfet_01v8 0 $ym $mirror_w $mirror_l 4 0 both
dummy xmdl pfet_01v8 -$xmd $ym $mirror_w $mirror_l
dummy xmdr pfet_01v8 $xmd $ym $mirror_w $mirror_l
set mirror_ring [expr {$xmd + $mpitch / 2.0 + 0.57}]
set mirror_ry [expr {$mirror_w / 2.0 + 0.83}]
ring -$mirror_ring [expr {$ym - $mirror_ry}] $mirror_ring [expr {$ym + $mirror_ry}] n
foreach s {-1 1} {
    rect m1 [expr {$s * ($xmd + 0.3)}] [expr {$ym - 0.3}] [expr {$s * $mirror_ring}] [expr {$ym + 0.3}]
}
select top cell
property MASKHINTS_LVTN "[um -[expr {$pair_ring - 0.4}]] [um [expr {$yp - $pair_ry + 0.3}]] [um [expr {$pair_ring - 0.4}]] [um [expr {$yp + $pair_ry - 0.3}]] [um -[expr {$amp_ring - 0.4}]] [um [expr {$ya - $amp_ry + 0.3}]] [um [expr {$amp_ring - 0.4}]] [um [expr {$ya + $amp_ry - 0.3}]] [um -[expr {$xx + 0.7}]] [um [expr {$y0 - 0.9}]] [um [expr {$xx + 0.7}]] [um [expr {$y0 + 0.9}]] [um -[expr {$xx + 0.95}]] [um [expr {$yx1 - 0.9}]] [um [expr {$xx + 0.95}]] [um [expr {$yx1 + 0.9}]]"


# the level loop's wiring: drains down to the mirror, tail gates up the right of the tails
set yea [py xeal.e]
set yma [py xmpl.o]
foreach x [list -$xaa $xaa -0.6 0.6] { wire m2 0.4 $x $yea $x $yma }
set yms [expr {[lindex $pin(xmpb.gy) 3]}]
rect m1 [expr {-$xaa - $mpitch}] [expr {$yms - 0.115}] [expr {$xaa + $mpitch}] [expr {$yms + 0.115}]
via via1 -$xaa $yms
via via1 $xaa $yms
set xtg [expr {$xo + $tail_span / 2.0}]
set ytg [lindex $pin(xtpr.gy) 3]
rect m1 [expr {$xo + $tail_span / 2.0 - 0.3}] [expr {$ytg - 0.115}] [expr {$xtg + 0.16}] [expr {$ytg + 0.115}]
via via1h $xtg $ytg
wire m2 0.32 $xtg [expr {$ytg + 0.16}] $xtg [expr {$ytg + 0.4}]
set ytg [expr {$ytg + 0.4}]
via via2 $xtg $ytg
via via2 2.0 $yea
wire m3 0.4 2.0 $yea $xtg $yea $xtg $ytg

# sense in m4 from both resistor feet to the XMEA gates and the foot resistor
set ysense [expr {($ya - $amp_ry + $ym + $mirror_ry) / 2.0}]
set xfoot -18.4
wire m4 0.4 [expr {$xfoot + 0.415}] $ysense $xrc $ysense
foreach x [list -$xrc $xrc] {
    via via2 $x [py xrcn.b] ; via via3 $x [py xrcn.b]
    wire m4 0.4 $x [py xrcn.b] $x $ysense
}
foreach g [list xeal.g xear.gr] {
    lassign $pin($g) gx gy0
    set yv $gy0
    wire m1 0.14 $gx $gy0 $gx $yv
    via via1 $gx $yv
    wire m2 0.32 $gx $yv $gx $ysense
    via via2 $gx $ysense ; via via3 $gx $ysense
}
set foot_reach [expr {($foot_l / 2.0 - 0.16) / 2.0}]
res xrcb 0p35 $xfoot [expr {[py xrcn.b] + $foot_reach + 1.075}] [expr {$foot_l / 2.0}] 2
wire m2 0.4 [px xrcb.a0] [py xrcb.a0] [px xrcb.a1] [py xrcb.a1]
via via2 [px xrcb.b1] [py xrcb.b1] ; via via3 [px xrcb.b1] [py xrcb.b1]
wire m4 0.4 [px xrcb.b1] [py xrcb.b1] [px xrcb.b1] $ysense

# XMEA's sources to their current source and XMEB's to its own, the degeneration resistor between
set ysa [expr {[lindex $pin(xeal.o) 3] + 0.5}]
set ysb [expr {$ysa + 0.5}]
set xta -12.6
set xtb -10.1
mos xmta nfet_01v8 $xta $ya $source_w $source_l 1 1 left
mos xmtb nfet_01v8 $xtb $ya $source_w $source_l 1 1 left
mos xmb nfet_01v8 10.3 $ya $diode_w $diode_l 1 1 left
wire m2 0.3 [expr {$xta - 0.2}] $ysa [px xear.o] $ysa
foreach d {xeal xear} { wire m2 0.4 [px $d.o] [py $d.o] [px $d.o] $ysa }
wire m2 0.4 $xta [py xmta.o] $xta $ysa
via via2 -1.5 [py xeb.o]
wire m3 0.4 -1.5 [py xeb.o] -1.5 $ysb [expr {$xtb - 0.7}] $ysb
via via2 $xtb [py xmtb.o]
wire m3 0.4 $xtb [py xmtb.o] $xtb $ysb
set red_reach [expr {($red_l / 2.0 - 0.16) / 2.0}]
set yred [expr {[py xrcn.b] + $foot_reach + 1.075 + $foot_reach + 2.725 + 0.6 + $red_reach + 2.725}]
res xred 0p35 $xfoot $yred [expr {$red_l / 2.0}] 2
wire m2 0.4 [px xred.a0] [py xred.a0] [px xred.a1] [py xred.a1]
set y1 [expr {[py xred.b0] - 0.5}]
set y2 [expr {[py xred.b1] + 0.5}]
via via2 [px xred.b0] $y1
wire m3 0.4 [px xred.b0] $y1 [expr {$xta - 0.2}] $y1 [expr {$xta - 0.2}] $ysa
via via2 [expr {$xta - 0.2}] $ysa
via via2 [px xred.b1] $y2
wire m3 0.4 [px xred.b1] $y2 [expr {$xtb - 0.7}] $y2 [expr {$xtb - 0.7}] $ysb

# ibias: across the middle channel, down the right trunk, along the amplifier row in m4
wire m3 0.4 -$xib $yk0 -$xib $yk1
set yij [expr {($yva + [lindex $track 0]) / 2.0}]
wire m3 0.4 -$xib $yij $xib $yij
set yb0 1.0
wire m3 0.4 $xib $yk1 $xib [expr {$yb0 + 0.8}]
via via3 $xib $ya
wire m4 0.4 [lindex $pin(xmta.g) 0] $ya $xib $ya
foreach g [list xmta.g xmtb.g xmb.g xeb.g xeb.gr] {
    via m1m3 [lindex $pin($g) 0] $ya ; via via3 [lindex $pin($g) 0] $ya
}
lassign $pin(xmb.g) gx gy0 gx gy1
wire m1 0.14 $gx $gy1 $gx [py xmb.o]
via via1 $gx [py xmb.o]
wire m2 0.4 $gx [py xmb.o] [px xmb.o] [py xmb.o]


# idle logic under the mirror: drains up to the idle and run tracks, sources down to the frame
set yrun [expr {$ym - $mirror_ry - 0.335}]
set yidle [expr {$yrun - 0.6}]
mos xmsw nfet_01v8 -9.0 [expr {$yb0 + $open_w / 2.0}] $open_w 0.15 $open_nf 1 left
mos xmrn nfet_01v8 -5.5 [expr {$yb0 + $run_w / 2.0}] $run_w 0.15 1 1 left
mos xmcut nfet_01v8 0 [expr {$yb0 + $cut_w / 2.0}] $cut_w 0.15 1 1 left
mos xmnq nfet_01v8 3.0 [expr {$yb0 + $quiet_w / 2.0}] $quiet_w $quiet_l 1 1 left
mos xmpu pfet_01v8 12.0 [expr {$yb0 + $pull_w / 2.0}] $pull_w $pull_l 1 1 left
mos xmrp pfet_01v8 10.7 $ym $run_w 0.15 1 1 left
wire m2 0.4 [lindex $pin(xmrn.g) 0] $yidle [px xmpu.o] $yidle
wire m2 0.4 [lindex $pin(xmsw.g) 0] $yrun [px xmrp.o] $yrun
foreach d {xmnq xmpu} { wire m2 0.4 [px $d.o] [py $d.o] [px $d.o] $yidle }
foreach d {xmrn} { via via2 [px $d.o] [py $d.o] ; wire m3 0.4 [px $d.o] [py $d.o] [px $d.o] $yrun ; via via2 [px $d.o] $yrun }
via via2 [px xmrp.o] [py xmrp.o]
wire m3 0.4 [px xmrp.o] [py xmrp.o] [px xmrp.o] $yrun
via via2 [px xmrp.o] $yrun
foreach g {xmrn.g xmcut.g xmrp.g} {
    lassign $pin($g) gx gy0 gx gy1
    wire m1 0.14 $gx [expr {$g eq "xmrp.g" ? $gy0 : $gy1}] $gx $yidle
    via via1 $gx $yidle
}
lassign $pin(xmsw.g) gx gy0 gx gy1
wire m1 0.14 $gx $gy1 $gx $yrun
via via1 $gx $yrun
via via2 0 [py xmcut.o]
wire m3 0.4 0 [py xmcut.o] 0 [py xmpb.o]
via via2 0 [py xmpb.o]
lassign $pin(xmnq.g) gx gy0 gx gy1
via m1m3 $gx $gy1
wire m3 0.4 $gx $gy1 $xib $gy1
lassign $pin(xmpu.g) gx gy0
wire m1 0.14 $gx $gy0 $gx -0.4
via via2 [px xrcb.b0] [py xrcb.b0]
wire m3 0.4 [px xrcb.b0] [py xrcb.b0] [px xrcb.b0] [py xmsw.o] [px xmsw.o] [py xmsw.o]
via via2 [px xmsw.o] [py xmsw.o]

# peaking switch complements, beside band 1 on the left, nmos under pmos
foreach b {0 1} x {-10.6 -12.8} {
    mos xmnpk$b nfet_01v8 $x [expr {$yvb + 1.9}] $invn_w $inv_l 1 1 right
    mos xmppk$b pfet_01v8 $x [expr {$yvb + 5.1}] $invp_w $inv_l 1 1 right
    lassign $pin(xmnpk$b.gr) gx gy0 gx gy1
    wire m1 0.14 $gx [lindex $track [expr {$b == 0 ? 0 : 3}]] $gx [lindex $pin(xmppk$b.gr) 1]
    via via1 $gx [lindex $track [expr {$b == 0 ? 0 : 3}]]
    set xo1 [px xmnpk$b.o]
    via via2 $xo1 [py xmnpk$b.o]
    via via2 $xo1 [py xmppk$b.o]
    wire m3 0.4 $xo1 [py xmppk$b.o] $xo1 [lindex $track [expr {$b == 0 ? 1 : 2}]]
    via via2 $xo1 [lindex $track [expr {$b == 0 ? 1 : 2}]]
    wire m2 0.4 [px xmnpk$b.e] [py xmnpk$b.e] [px xmnpk$b.e] $yvb
}
rect nwell -13.9 [expr {[py xmppk0.e] - 1.0}] -9.5 [expr {[py xmppk0.o] + 1.0}]
set yinv [py xmppk0.e]
wire m2 0.4 -19.2 $yinv [px xmppk0.e] $yinv

# frame: a substrate ring round the stage, tied to every block's vss
set ytop [expr {$yvdd + 1.2}]
ring -20.6 -0.4 20.6 $ytop



foreach s {-1 1} n {n p} {
    foreach c [list xx xb] {
        set x [expr {$s * [set $c]}]
        set devs [expr {$c eq "xx" ? [list xmx${n}0 xmk${n}0 xmw${n}0 xmw${n}1 xmk${n}1 xmx${n}1] : [list xmd${n}0 xmv${n}0 xmv${n}1 xmd${n}1]}]
        foreach a [lrange $devs 0 end-1] z [lrange $devs 1 end] {
            bridge $x [lindex [ringbox $a] 3] [lindex [ringbox $z] 1]
        }
    }
    foreach d [list xmw${n}0 xmv${n}0] { tie [px $d.o] [lindex [ringbox $d] 3] $yva }
    foreach d [list xmw${n}1 xmv${n}1] { tie [px $d.e] [lindex [ringbox $d] 1] $yvb }
}
foreach y [list $yva $yvb] { wire m2 0.4 -20.6 $y 20.6 $y }
foreach y [list $yva $yvb] x {-20.6 20.6} { via via1 $x $y ; via via1 [expr {-$x}] $y }


# substrate ties of the other rings, and their links to the frame
set ytl [expr {[py xrcn.b] + 2 * $foot_reach + 1.075 + 2.725 + 0.3}]
bridge $xfoot [expr {$ytl - 0.3}] [expr {$ytl + 0.3}]
foreach s {-1 1} {
    via via1 [expr {$s * $tail_ring}] $ytl
    wire m2 0.4 [expr {$s * $tail_ring}] $ytl [expr {$s * 20.6}] $ytl
    via via1 [expr {$s * 20.6}] $ytl
    via mcon [expr {$s * ($xrc - 0.745)}] $ytl ; via via1 [expr {$s * ($xrc - 0.745)}] $ytl
}
via mcon $xfoot $ytl ; via via1 $xfoot $ytl
set ypt [expr {$yp + 2.1}]
via via1 $pair_ring $ypt
wire m2 0.4 $pair_ring $ypt 20.6 $ypt
via via1 20.6 $ypt
via mcon [expr {$xrc - 0.745}] $ypt ; via via1 [expr {$xrc - 0.745}] $ypt
rect li [expr {$xr + 0.91 - 0.085}] [expr {$yp + 0.5}] [expr {-$pair_ring + 0.085}] [expr {$yp + 0.8}]
foreach d {xmta xmtb xmb} { tie [px $d.e] [lindex [ringbox $d] 1] [py $d.e] }
wire m2 0.4 -20.6 [py xmta.e] -$amp_ring [py xmta.e]
via via1 -20.6 [py xmta.e]
via via1 -$amp_ring [py xmta.e]
wire m2 0.4 [px xmb.e] [py xmb.e] 20.6 [py xmb.e]
via via1 20.6 [py xmb.e]
foreach d {xmsw xmrn xmcut xmnq} {
    tie [px $d.e] [lindex [ringbox $d] 1] [py $d.e]
    rect m1 [expr {[px $d.e] - 0.145}] -0.4 [expr {[px $d.e] + 0.145}] [lindex [ringbox $d] 1]
}
foreach b {0 1} {
    tie [px xmnpk$b.e] [lindex [ringbox xmnpk$b] 1] [py xmnpk$b.e]
    tie [px xmppk$b.e] [lindex [ringbox xmppk$b] 1] $yinv
}
foreach x {-4.5 4.5} { bridge $x [expr {$yl + 4.49}] $ytop }

# vdd: the load rail, a trunk in m4 down the right edge to the mirror and the pull-up, and a stub
# down the left edge to the switch complements
set xvdd 19.2
wire m2 1.2 -$xvdd $yvdd $xvdd $yvdd
foreach x [list -$xvdd $xvdd] { via via2 $x $yvdd ; via via3 $x $yvdd }
set yme [py xmpl.e]
wire m2 0.4 -$mirror_ring $yme $xvdd $yme
wire m2 0.4 [px xmpu.e] [py xmpu.e] $xvdd [py xmpu.e]
foreach y [list $yme [py xmpu.e]] { via via2 $xvdd $y ; via via3 $xvdd $y }
wire m4 0.6 $xvdd $yvdd $xvdd [py xmpu.e]
via via2 -$xvdd $yinv ; via via3 -$xvdd $yinv
wire m4 0.6 -$xvdd $yvdd -$xvdd $yinv
foreach x [list -$mirror_ring $mirror_ring] { via via1 $x $yme }
tie [px xmrp.e] [lindex [ringbox xmrp] 1] [py xmrp.e]
wire m2 0.4 [px xmrp.e] [py xmrp.e] [px xmrp.e] $yme
tie [px xmpu.e] [lindex [ringbox xmpu] 1] [py xmpu.e]

# ports, in the schematic's order
pinlabel inp m3 [expr {$xleft + 0.2}] $yip 1
pinlabel inn m3 [expr {$xleft + 0.2}] $yin 2
pinlabel outp m2 -13.0 $yh1 3
pinlabel outn m2 13.0 $yh2 4
pinlabel ibias m3 $xib [expr {$ya + 2.0}] 5
pinlabel peak0 m2 [expr {$tx - 0.3}] [lindex $track 0] 6
pinlabel peak1 m2 [expr {$tx - 0.3}] [lindex $track 3] 7
pinlabel vdd m2 0 $yvdd 8
pinlabel vss m2 0 [py xtpr.e] 9

select top cell
save ctle_stage2
writeall force
gds write ../ctle_stage2.gds
quit -noprompt
