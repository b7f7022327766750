# Two-stage Miller OTA

# coordinates in um, cell origin at its lower-left corner
units microns
snap internal

# helpers

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
        [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
    paint $layer
}
proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc via1 {x y} {
    rect metal1 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect metal2 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# via1 column on a source or drain stripe
proc stripe_via {x y1 y2} {
    rect metal1 [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2
    rect metal2 [expr {$x-0.165}] $y1 [expr {$x+0.165}] $y2
    rect via1 [expr {$x-0.13}] [expr {$y1+0.06}] [expr {$x+0.13}] [expr {$y2-0.06}]
}

# Stop the tap contact 0.4 um short of each end, so that strips can meet in
# corners and tees without contact spacing errors.
proc tapline {kind x1 y1 x2 y2} {
    set h 0.085
    set e 0.4
    rect ${kind}subdiff [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    rect locali [expr {$x1-$h}] [expr {$y1-$h}] [expr {$x2+$h}] [expr {$y2+$h}]
    if {$y1 == $y2} {
        rect ${kind}subdiffcont [expr {$x1+$e}] [expr {$y1-$h}] [expr {$x2-$e}] [expr {$y1+$h}]
    } else {
        rect ${kind}subdiffcont [expr {$x1-$h}] [expr {$y1+$e}] [expr {$x1+$h}] [expr {$y2-$e}]
    }
}

# tap ring with a metal1 ring on top
proc ring {kind x1 y1 x2 y2 {mw 1.0}} {
    set h 0.085
    set e 0.4
    tapline $kind $x1 $y1 $x2 $y1
    tapline $kind $x1 $y2 $x2 $y2
    tapline $kind $x1 $y1 $x1 $y2
    tapline $kind $x2 $y1 $x2 $y2
    rect viali [expr {$x1+$e}] [expr {$y1-$h}] [expr {$x2-$e}] [expr {$y1+$h}]
    rect viali [expr {$x1+$e}] [expr {$y2-$h}] [expr {$x2-$e}] [expr {$y2+$h}]
    rect viali [expr {$x1-$h}] [expr {$y1+$e}] [expr {$x1+$h}] [expr {$y2-$e}]
    rect viali [expr {$x2-$h}] [expr {$y1+$e}] [expr {$x2+$h}] [expr {$y2-$e}]
    set m [expr {$mw / 2.0}]
    rect metal1 [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y1+$m}]
    rect metal1 [expr {$x1-$m}] [expr {$y2-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
    rect metal1 [expr {$x1-$m}] [expr {$y1-$m}] [expr {$x1+$m}] [expr {$y2+$m}]
    rect metal1 [expr {$x2-$m}] [expr {$y1-$m}] [expr {$x2+$m}] [expr {$y2+$m}]
}

# device cells from the kit's generator, one per kind
proc device {key args} {
    variable devcell
    if {![info exists devcell($key)]} {
        load ota_devlib
        box values 0 0 0 0
        eval magic::gencell sky130::[lindex $args 0] gen_$key [lrange $args 1 end]
        set devcell($key) [instance list celldef gen_$key]
        load ota
    }
    return $devcell($key)
}
proc place {cell x y} {
    box values [q $x] [q $y] [q $x] [q $y]
    getcell $cell child 0 0
}

# stripe centres at a pitch of L + 0.29
proc stripes {x nf l} {
    set p [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + ($k - $nf / 2.0) * $p}] }
    return $xs
}
# diffusion half width
proc halfwidth {nf l} { return [expr {($nf * ($l + 0.29) + 0.29) / 2.0}] }

# Join the gate pads of one side (1 above, -1 below) into a bar. The generator
# puts pfet pads 0.045 um further out than nfet pads.
proc gatebar {kind x nf l w yc side {x1 {}} {x2 {}}} {
    set lo [expr {$kind eq "p" ? 0.205 : 0.16}]
    set hi [expr {$lo + 0.23}]
    set hw [expr {$nf * ($l + 0.29) / 2.0 - 0.29 / 2.0 - 0.02}]
    if {$x1 eq {}} { set x1 [expr {$x - $hw}] }
    if {$x2 eq {}} { set x2 [expr {$x + $hw}] }
    set ya [expr {$yc + $side * ($w / 2.0 + $lo)}]
    set yb [expr {$yc + $side * ($w / 2.0 + $hi)}]
    rect metal1 $x1 $ya $x2 $yb
    return [list [expr {min($ya,$yb)}] [expr {max($ya,$yb)}]]
}

# dummy finger tie
proc tie_dummy {kind x l w yc} {
    set lo [expr {$kind eq "p" ? 0.205 : 0.16}]
    set hi [expr {$lo + 0.23}]
    set e [expr {($l + 0.29) / 2.0 + 0.115}]
    foreach side {1 -1} {
        rect metal1 [expr {$x - $e}] [expr {$yc + $side * ($w / 2.0 - 0.3)}] \
            [expr {$x + $e}] [expr {$yc + $side * ($w / 2.0 + $hi)}]
    }
}

# Transmission gate with half-size dummies, as the core's switch bank draws it:
# n dummy (A), n main, n dummy (B), p dummy (B), p main, p dummy (A) in one row,
# A on metal2 at the left edge and B at the right, a VSS shield and the CK, CKB
# pair on metal3 above, VSS and VDD rails on metal1 below.
proc tgate_cell {name} {
    variable tg
    set xs {2.0 4.6 7.2 11.6 14.4 17.2}
    set width 19.5
    set H 3.5
    set yc [expr {$H + 2.2}]
    # type W L gate left right
    set devs [list [list n 2.5 0.15 CKB A A] [list n 5 0.15 CK A B] [list n 2.5 0.15 CKB B B] \
        [list p 2.5 0.15 CK B B] [list p 5 0.15 CKB A B] [list p 2.5 0.15 CK A A]]
    set cells {}
    foreach d $devs {
        lassign $d t W L
        lappend cells [device tg${t}_$W sky130_fd_pr__${t}fet_01v8 w $W l $L nf 1 guard 1 viagt 100 viagb 100 viasrc 30 viadrn 30]
    }
    load $name
    set yA [expr {$yc + 0.3}]; set yB [expr {$yc - 0.3}]
    set ySh [expr {$yc + $H + 0.5}]
    set yCK [expr {$yc + $H + 1.4}]; set yCKB [expr {$yc + $H + 2.3}]
    set yVSS [expr {$yc - $H - 0.75}]; set yVDD [expr {$yc - $H - 1.75}]
    set xAmax 0; set xBmin $width
    foreach d $devs c $cells xd $xs {
        lassign $d t W L g s dn
        place $c $xd $yc
        set in [expr {$L / 2.0 + 0.03}]
        # source and drain: a pad outside each stripe, a via to the A or B track
        foreach side {-1 1} net [list $s $dn] {
            set yv [expr {$net eq "A" ? $yA : $yB}]
            set xi [expr {$xd + $side * $in}]
            set xo [expr {$xd + $side * ($in + 0.36)}]
            rect metal1 $xi [expr {$yv - 0.16}] $xo [expr {$yv + 0.16}]
            set xv [expr {($xi + $xo) / 2.0}]
            via1 $xv $yv
            if {$net eq "A"} { set xAmax [expr {max($xAmax, $xv + 0.3)}] } else { set xBmin [expr {min($xBmin, $xv - 0.3)}] }
        }
        # gate: via on the upper gate contact, metal2 up to its track
        set padlo [expr {$t eq "n" ? 0.16 : 0.205}]
        set yg0 [expr {$yc + $W / 2.0 + $padlo}]
        rect metal1 [expr {$xd - 0.16}] $yg0 [expr {$xd + 0.16}] [expr {$yg0 + 0.32}]
        set ygv [expr {$yg0 + 0.16}]
        # the lower gate contact alone is under the metal1 minimum area
        rect metal1 [expr {$xd - 0.16}] [expr {$yc - $W / 2.0 - $padlo - 0.32}] [expr {$xd + 0.16}] [expr {$yc - $W / 2.0 - $padlo}]
        via1 $xd $ygv
        set yt [expr {$g eq "CK" ? $yCK : $yCKB}]
        vbar metal2 $xd $ygv $yt 0.3
        via2 $xd $yt
        # body ring to its rail
        set rb [expr {$yc - $W / 2.0 - ($t eq "n" ? 0.67 : 0.715)}]
        if {$t eq "n"} {
            rect metal1 [expr {$xd - 0.3}] $yVSS [expr {$xd + 0.3}] $rb
        } else {
            set ys [expr {$yc - $H - 0.05}]
            rect metal1 [expr {$xd - 0.3}] [expr {$ys - 0.2}] [expr {$xd + 0.3}] $rb
            via1 $xd $ys
            vbar metal2 $xd $yVDD $ys 0.33
            via1 $xd $yVDD
        }
    }
    # p wells joined
    rect nwell [expr {[lindex $xs 3] - 1.055}] [expr {$yc - 3.595}] [expr {[lindex $xs 5] + 1.055}] [expr {$yc + 3.595}]
    # tracks
    hbar metal2 0 $xAmax $yA 0.3
    hbar metal2 $xBmin $width $yB 0.3
    hbar metal3 0 $width $ySh 0.4
    hbar metal3 0 $width $yCK 0.4
    hbar metal3 0 $width $yCKB 0.4
    hbar metal1 0 $width $yVSS 0.5
    hbar metal1 0 $width $yVDD 0.5
    # shield tied to VSS at the left end
    vbar metal1 0.4 $yVSS [expr {$ySh + 0.15}] 0.3
    via1 0.4 $ySh
    via2 0.4 $ySh
    array set tg [list width $width yA $yA yB $yB yCK $yCK yCKB $yCKB yVSS $yVSS yVDD $yVDD]
    load ota
}

variable devcell
array set devcell {}
variable tg
array set tg {}

# Draw inside a procedure, because layout/core.tcl sources this file into a
# namespace, where plain variables would overwrite its globals of the same name.
# Nothing here writes GDS or quits.
proc build_ota {} {
    variable tg
    load ota

    # ---------------------------------------------------------------- input pair
    # Rows AB over BA (A = M1, B = M2) of five-finger units, dummies at the row ends,
    # n-well and ring on TAIL. Both rows have their straps in the order D1, TAIL, O1,
    # so that D1 and O1 each get one strap next to the gate channel.
    set pairDev [device pair sky130_fd_pr__pfet_01v8_lvt w 20 l 1 nf 5 guard 0]
    set pairDum [device pairdum sky130_fd_pr__pfet_01v8_lvt w 20 l 1 nf 1 guard 0]
    set xP 175.0
    set yRows {20.0 45.5}
    set pitchP [expr {2.0 * [halfwidth 5 1] + 1.0}]
    set xActive [expr {$pitchP / 2.0 + [halfwidth 5 1]}]
    set xDum [expr {$xActive + 1.0 + [halfwidth 1 1]}]
    set yInn [expr {[lindex $yRows 0] + 11.7}]
    set yInp [expr {[lindex $yRows 0] + 13.8}]
    set ringP [list [expr {$xP - 11.5}] [expr {[lindex $yRows 0] - 12.2}] [expr {$xP + 11.5}] [expr {[lindex $yRows 1] + 12.2}]]

    # D1 and O1 columns, beside the ring and under the mirror's straps
    set xD1 [expr {$xP - 15.5}]
    set xO1Pair [expr {$xP + 15.5}]

    foreach yc $yRows pattern {AB BA} side {1 -1} {
        set sD1 [list [expr {$yc - 9.5}] [expr {$yc - 4.5}]]
        set sTail [list [expr {$yc - 3.0}] [expr {$yc + 3.0}]]
        set sO1 [list [expr {$yc + 4.5}] [expr {$yc + 9.5}]]
        for {set i 0} {$i < 2} {incr i} {
            set x [expr {$xP + ($i - 0.5) * $pitchP}]
            place $pairDev $x $yc
            set a [expr {[string index $pattern $i] eq "A"}]
            set drain [expr {$a ? $sD1 : $sO1}]
            set k 0
            foreach xs [stripes $x 5 1] {
                if {$k % 2} { stripe_via $xs {*}$drain } else { stripe_via $xs {*}$sTail }
                incr k
            }
            # gate bar and stub to its line
            lassign [gatebar p $x 5 1 20 $yc $side] ya yb
            set yl [expr {$a ? $yInn : $yInp}]
            set xs [expr {$x - $side * 2.5}]
            if {$side > 0} {
                rect metal1 [expr {$xs-0.165}] $ya [expr {$xs+0.165}] [expr {$yl+0.165}]
            } else {
                rect metal1 [expr {$xs-0.165}] [expr {$yl-0.165}] [expr {$xs+0.165}] $yb
            }
            via1 $xs $yl
        }
        foreach s {-1 1} {
            set x [expr {$xP + $s * $xDum}]
            place $pairDum $x $yc
            tie_dummy p $x 1 20 $yc
            foreach xs [stripes $x 1 1] { stripe_via $xs {*}$sTail }
        }
        # straps
        rect metal2 [expr {$xD1 - 0.5}] [lindex $sD1 0] [expr {$xP + $xActive}] [lindex $sD1 1]
        rect metal2 [expr {$xP - $xActive}] [lindex $sO1 0] [expr {$xO1Pair + 0.5}] [lindex $sO1 1]
        rect metal2 [expr {[lindex $ringP 0] - 0.4}] [lindex $sTail 0] [expr {[lindex $ringP 2] + 0.4}] [lindex $sTail 1]
        foreach x [list [lindex $ringP 0] [lindex $ringP 2]] {
            stripe_via $x [expr {[lindex $sTail 0] + 0.2}] [expr {[lindex $sTail 1] - 0.2}]
        }
        # D1 leaves on the left, O1 on the right
        via2 $xD1 [expr {$yc - 7.0}]
        via2 $xO1Pair [expr {$yc + 7.0}]
    }
    rect nwell [expr {[lindex $ringP 0] - 0.5}] [expr {[lindex $ringP 1] - 0.5}] \
        [expr {[lindex $ringP 2] + 0.5}] [expr {[lindex $ringP 3] + 0.5}]
    ring n {*}$ringP

    # input lines
    hbar metal2 104.0 [expr {$xP + 7.0}] $yInn 1.0
    hbar metal2 [expr {$xP - 7.0}] 245.0 $yInp 1.0

    # O1 column to M5 and RZ
    set xO1 [expr {$xP + 59.5}]

    # ---------------------------------------------------------------- mirror
    # single fingers D A B B A D (A = M3, B = M4), sources on the left
    set mirDev [device mir sky130_fd_pr__nfet_01v8_lvt w 20 l 4 nf 1 guard 0]
    set xM $xP
    set yM 74.0
    set pitchM 5.58
    set sO1m [list [expr {$yM - 6.5}] [expr {$yM - 3.2}]]
    set sVssm [list [expr {$yM - 1.6}] [expr {$yM + 1.6}]]
    set sD1m [list [expr {$yM + 3.2}] [expr {$yM + 6.5}]]
    set k 0
    foreach kind [split DABBAD ""] {
        set x [expr {$xM + ($k - 2.5) * $pitchM}]
        incr k
        place $mirDev $x $yM
        lassign [stripes $x 1 4] xl xr
        stripe_via $xl {*}$sVssm
        switch $kind {
            D { tie_dummy n $x 4 20 $yM; stripe_via $xr {*}$sVssm }
            A { stripe_via $xr {*}$sD1m }
            B { stripe_via $xr {*}$sO1m }
        }
    }
    set xg [expr {1.5 * $pitchM + 1.98}]
    gatebar n $xM 1 4 20 $yM 1 [expr {$xM - $xg}] [expr {$xM + $xg}]
    rect metal1 [expr {$xM-0.165}] [expr {$yM+10.16}] [expr {$xM+0.165}] [expr {$yM+10.7}]
    via1 $xM [expr {$yM + 10.45}]
    rect metal2 [expr {$xM-0.165}] [lindex $sD1m 1] [expr {$xM+0.165}] [expr {$yM + 10.615}]
    rect metal2 [expr {$xM - 17.9}] [lindex $sVssm 0] [expr {$xM + 17.9}] [lindex $sVssm 1]
    rect metal2 [expr {$xM - 16.0}] [lindex $sD1m 0] [expr {$xM + 10.8}] [lindex $sD1m 1]
    rect metal2 [expr {$xM - 10.8}] [lindex $sO1m 0] [expr {$xM + 16.0}] [lindex $sO1m 1]
    set ringM [list [expr {$xM - 17.5}] [expr {$yM - 12.0}] [expr {$xM + 17.5}] [expr {$yM + 12.0}]]
    rect pwell [expr {[lindex $ringM 0] - 0.3}] [expr {[lindex $ringM 1] - 0.3}] \
        [expr {[lindex $ringM 2] + 0.3}] [expr {[lindex $ringM 3] + 0.3}]
    ring p {*}$ringM
    foreach s {-1 1} {
        stripe_via [expr {$xM + $s * 17.5}] [expr {[lindex $sVssm 0] + 0.2}] [expr {[lindex $sVssm 1] - 0.2}]
    }

    # D1 and O1 runs
    set yD1m [expr {$yM + 4.85}]
    set yO1m [expr {$yM - 4.85}]
    vbar metal3 $xD1 [expr {[lindex $yRows 0] - 7.5}] [expr {$yD1m + 0.5}] 1.0
    via2 [expr {$xM - 15.5}] $yD1m
    vbar metal3 $xO1Pair [expr {[lindex $yRows 0] + 6.5}] [expr {$yO1m + 0.5}] 1.0
    vbar metal3 $xO1 [expr {$yO1m - 0.5}] 108.0 1.0
    hbar metal3 [expr {$xM + 15.3}] [expr {$xO1 + 0.5}] $yO1m 1.0
    via2 [expr {$xM + 15.5}] $yO1m

    # ---------------------------------------------------------------- second stage
    # M5 in two rows of 18 fingers
    set m5Dev [device m5 sky130_fd_pr__nfet_01v8 w 10 l 1 nf 18 guard 0]
    set yM5 {100.0 113.5}
    set hw5 [halfwidth 18 1]
    foreach yc $yM5 order {{VSS OUT} {OUT VSS}} {
        place $m5Dev $xP $yc
        set lo [list [expr {$yc - 4.6}] [expr {$yc - 0.6}]]
        set hi [list [expr {$yc + 0.6}] [expr {$yc + 4.6}]]
        array set strap [list [lindex $order 0] $lo [lindex $order 1] $hi]
        set k 0
        foreach xs [stripes $xP 18 1] {
            if {$k % 2} { stripe_via $xs {*}$strap(OUT) } else { stripe_via $xs {*}$strap(VSS) }
            incr k
        }
        rect metal2 [expr {$xP - 47.4}] [lindex $strap(VSS) 0] [expr {$xP + 47.4}] [lindex $strap(VSS) 1]
        rect metal2 [expr {$xP - 49.0}] [lindex $strap(OUT) 0] [expr {$xP + $hw5}] [lindex $strap(OUT) 1]
        foreach s {-1 1} {
            stripe_via [expr {$xP + $s * 47.0}] [expr {[lindex $strap(VSS) 0] + 0.2}] [expr {[lindex $strap(VSS) 1] - 0.2}]
        }
        via2 [expr {$xP - 48.5}] [expr {([lindex $strap(OUT) 0] + [lindex $strap(OUT) 1]) / 2.0}]
    }
    set xg [expr {$hw5 - 0.31}]
    # Join the gates with two bars and bridges, because a solid plate would be
    # wide metal1 that needs 0.28 um to the stripes.
    set yg1 [expr {[lindex $yM5 0] + 5.16}]
    set yg2 [expr {[lindex $yM5 1] - 5.16}]
    rect metal1 [expr {$xP - $xg}] $yg1 [expr {$xP + 46.0}] [expr {$yg1 + 1.3}]
    rect metal1 [expr {$xP - $xg}] [expr {$yg2 - 1.3}] [expr {$xP + 46.0}] $yg2
    for {set x [expr {$xP - $xg}]} {$x < $xP + 45.0} {set x [expr {$x + 6.0}]} {
        rect metal1 $x $yg1 [expr {$x + 0.5}] $yg2
    }
    rect metal1 [expr {$xP + 45.435}] 105.6 [expr {$xP + 45.765}] 106.3
    rect via1 [expr {$xP + 45.47}] 105.66 [expr {$xP + 45.73}] 106.24
    rect metal2 [expr {$xP + 45.4}] 105.6 [expr {$xP + 45.8}] 107.8
    via2 [expr {$xP + 45.6}] 107.5
    hbar metal3 [expr {$xP + 45.4}] [expr {$xO1 + 0.5}] 107.5 0.6
    set ringM5 [list [expr {$xP - 47.0}] 93.0 [expr {$xP + 47.0}] 120.5]
    rect pwell [expr {[lindex $ringM5 0] - 0.3}] [expr {[lindex $ringM5 1] - 0.3}] \
        [expr {[lindex $ringM5 2] + 0.3}] [expr {[lindex $ringM5 3] + 0.3}]
    ring p {*}$ringM5
    set xOut5 [expr {$xP - 48.5}]
    vbar metal3 $xOut5 [expr {[lindex $yM5 0] + 2.1}] 128.0 1.0

    # nulling resistor, O1 below and Z above
    set rzDev [device rz sky130_fd_pr__res_high_po_1p41 w 1.41 l 2.5 guard 1]
    set xR 240.0
    set yR 100.0
    place $rzDev $xR $yR
    via1 $xR [expr {$yR - 2.8}]
    rect metal2 [expr {$xR-0.4}] [expr {$yR - 3.1}] [expr {$xR+0.4}] [expr {$yR - 1.4}]
    via2 $xR [expr {$yR - 1.7}]
    hbar metal3 [expr {$xO1 - 0.5}] [expr {$xR + 0.4}] [expr {$yR - 1.7}] 0.6
    via1 $xR [expr {$yR + 1.6}]
    rect metal2 [expr {$xR-0.4}] [expr {$yR + 1.3}] [expr {$xR+0.4}] [expr {$yR + 3.0}]
    via2 $xR [expr {$yR + 2.7}]
    rect metal3 [expr {$xR-0.4}] [expr {$yR + 2.4}] [expr {$xR+0.4}] [expr {$yR + 4.0}]
    via3 $xR [expr {$yR + 3.6}]
    vbar metal4 $xR [expr {$yR + 3.3}] 124.5 1.0
    # give its ring metal1 on the right, towards VSS
    rect viali [expr {$xR + 1.185}] [expr {$yR - 3.3}] [expr {$xR + 1.355}] [expr {$yR + 3.3}]
    rect metal1 [expr {$xR + 1.125}] [expr {$yR - 3.4}] [expr {$xR + 1.415}] [expr {$yR + 3.4}]
    rect metal1 [expr {$xR + 1.125}] [expr {$yR - 0.5}] 249.2 [expr {$yR + 0.5}]

    # ---------------------------------------------------------------- bias devices
    # Rows from the bottom are M6 and MT, then CF1 and CF2, in one n-well on VDD.
    # Taps between the rows keep every finger within the latch-up distance.
    set m6Dev [device m6 sky130_fd_pr__pfet_01v8 w 20 l 4 nf 8 guard 0]
    set mtDev [device mt sky130_fd_pr__pfet_01v8 w 20 l 4 nf 6 guard 0]
    set cfDev [device cf sky130_fd_pr__pfet_01v8 w 20 l 20 nf 3 guard 0]
    set xV 34.5
    set yV {20.0 44.5 69.0}
    set xM6 [expr {$xV - 31.32 + [halfwidth 8 4]}]
    set xMT [expr {$xV + 31.32 - [halfwidth 6 4]}]
    set y1 [lindex $yV 0]
    place $m6Dev $xM6 $y1
    place $mtDev $xMT $y1
    set sOut [list [expr {$y1 - 9.5}] [expr {$y1 - 4.5}]]
    set sVdd [list [expr {$y1 - 3.0}] [expr {$y1 + 3.0}]]
    set sTail [list [expr {$y1 + 4.5}] [expr {$y1 + 9.5}]]
    foreach x [list $xM6 $xMT] nf {8 6} drain [list $sOut $sTail] {
        set k 0
        foreach xs [stripes $x $nf 4] {
            if {$k % 2} { stripe_via $xs {*}$drain } else { stripe_via $xs {*}$sVdd }
            incr k
        }
    }
    set xVbp 1.95
    gatebar p $xMT 6 4 20 $y1 -1 [expr {$xVbp - 0.25}] [expr {$xMT + 6 * 4.29 / 2.0 - 0.165}]
    rect metal2 [expr {$xM6 - [halfwidth 8 4]}] [lindex $sOut 0] 68.2 [lindex $sOut 1]
    rect metal2 0.1 [lindex $sVdd 0] [expr {$xMT + [halfwidth 6 4]}] [lindex $sVdd 1]
    rect metal2 [expr {$xMT - [halfwidth 6 4]}] [lindex $sTail 0] 77.5 [lindex $sTail 1]
    foreach yc [lrange $yV 1 2] {
        place $cfDev $xV $yc
        set s [list [expr {$yc - 3.0}] [expr {$yc + 3.0}]]
        foreach xs [stripes $xV 3 20] { stripe_via $xs {*}$s }
        rect metal2 0.1 [lindex $s 0] [expr {$xV + [halfwidth 3 20]}] [lindex $s 1]
        stripe_via 0.5 [expr {[lindex $s 0] + 0.2}] [expr {[lindex $s 1] - 0.2}]
        gatebar p $xV 3 20 20 $yc -1 [expr {$xVbp - 0.25}] {}
    }
    vbar metal1 $xVbp [expr {$y1 - 10.435}] [expr {[lindex $yV 2] - 10.205}] 0.5
    stripe_via 0.5 [expr {[lindex $sVdd 0] + 0.2}] [expr {[lindex $sVdd 1] - 0.2}]
    set ringV [list 0.5 6.0 69.0 81.0]
    rect nwell 0 5.5 69.5 81.5
    ring n {*}$ringV
    foreach a [lrange $yV 0 1] b [lrange $yV 1 2] {
        set yt [expr {($a + $b) / 2.0}]
        tapline n 0.5 $yt 69.0 $yt
    }

    # TAIL to the pair's ring, under INN
    via1 77.2 [expr {$y1 + 7.0}]
    hbar metal1 77.0 [expr {[lindex $ringP 0] + 0.2}] [expr {$y1 + 7.0}] 1.0

    # OUT column to the capacitor array
    set xOutV 67.2
    via2 $xOutV [expr {$y1 - 7.0}]
    vbar metal3 $xOutV [expr {$y1 - 7.5}] 134.5 1.0

    # ---------------------------------------------------------------- Miller capacitor
    # 6 x 5 units, bottom plates (OUT) joined on metal3, top plates (Z) by metal4
    # straps down each column to a bus below the array
    set ccDev [device cc sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2 nx 1 ny 1]
    set xC {}
    set yC {}
    for {set c 0} {$c < 6} {incr c} { lappend xC [expr {108.03 + 25.0 * $c}] }
    for {set r 0} {$r < 5} {incr r} { lappend yC [expr {138.0 + 24.0 * $r}] }
    foreach y $yC {
        foreach x $xC { place $ccDev $x $y }
    }
    set yCtop [expr {[lindex $yC end] + 11.3}]
    set yCbot [expr {[lindex $yC 0] - 11.3}]
    set xCleft [expr {[lindex $xC 0] - 12.03}]
    set xCright [expr {[lindex $xC end] + 12.03}]
    foreach a [lrange $xC 0 end-1] b [lrange $xC 1 end] {
        rect metal3 [expr {$a + 12.0}] $yCbot [expr {$b - 12.0}] $yCtop
    }
    foreach a [lrange $yC 0 end-1] b [lrange $yC 1 end] {
        rect metal3 $xCleft [expr {$a + 11.25}] $xCright [expr {$b - 11.25}]
    }
    set yZ 124.0
    foreach xu $xC {
        set x [expr {$xu - 0.73}]
        foreach a [lrange $yC 0 end-1] b [lrange $yC 1 end] {
            rect metal4 [expr {$x - 2.0}] [expr {$a + 10.0}] [expr {$x + 2.0}] [expr {$b - 10.0}]
        }
        rect metal4 [expr {$x - 2.0}] [expr {$yZ - 0.5}] [expr {$x + 2.0}] [expr {[lindex $yC 0] - 10.0}]
    }
    hbar metal4 [expr {[lindex $xC 0] - 2.73}] [expr {$xR + 0.5}] $yZ 1.0
    hbar metal3 [expr {$xOutV - 0.5}] [expr {$xCleft + 0.5}] 134.0 1.0

    # ---------------------------------------------------------------- reset Miller capacitor
    # 6 x 5 units above Cc, bottom plates (OUT) joined to Cc's on metal3, top plates
    # (ZR) by metal4 straps down each column to a bus between the two arrays
    set yCR {}
    for {set r 0} {$r < 5} {incr r} { lappend yCR [expr {[lindex $yC end] + 28.0 + 24.0 * $r}] }
    foreach y $yCR {
        foreach x $xC { place $ccDev $x $y }
    }
    set yCRtop [expr {[lindex $yCR end] + 11.3}]
    foreach a [lrange $xC 0 end-1] b [lrange $xC 1 end] {
        rect metal3 [expr {$a + 12.0}] $yCtop [expr {$b - 12.0}] $yCRtop
    }
    foreach a [lrange $yCR 0 end-1] b [lrange $yCR 1 end] {
        rect metal3 $xCleft [expr {$a + 11.25}] $xCright [expr {$b - 11.25}]
    }
    set yZR [expr {$yCtop + 2.7}]
    foreach xu $xC {
        set x [expr {$xu - 0.73}]
        foreach a [lrange $yCR 0 end-1] b [lrange $yCR 1 end] {
            rect metal4 [expr {$x - 2.0}] [expr {$a + 10.0}] [expr {$x + 2.0}] [expr {$b - 10.0}]
        }
        rect metal4 [expr {$x - 2.0}] [expr {$yZR - 0.5}] [expr {$x + 2.0}] [expr {[lindex $yCR 0] - 10.0}]
    }

    # ---------------------------------------------------------------- reset switch
    # S_CR sits right of the VSS column at the end of the Z bus. Its phase pins lie
    # right of VSS, so that P1 and P1B cross neither input line here nor the N drop
    # in the core's hookup.
    tgate_cell ota_tgate
    set xS 258.0
    set yS 110.0
    place ota_tgate $xS $yS
    set ySA [expr {$yS + $tg(yA)}]
    set ySB [expr {$yS + $tg(yB)}]

    # Z onto A
    set xSZ [expr {$xS + 0.3}]
    hbar metal4 $xR [expr {$xSZ + 0.5}] $yZ 1.0
    vbar metal4 $xSZ [expr {$ySA - 0.25}] $yZ 1.0
    via2 $xSZ $ySA
    via3 $xSZ $ySA

    # B up to the ZR bus
    set xSZR [expr {$xS + $tg(width) - 0.3}]
    via2 $xSZR $ySB
    via3 $xSZR $ySB
    vbar metal4 $xSZR [expr {$ySB - 0.25}] [expr {$yZR + 0.5}] 1.0
    hbar metal4 [expr {[lindex $xC 0] - 2.73}] [expr {$xSZR + 0.5}] $yZR 1.0

    # phase lines from the pins
    foreach {x track} {252.5 yCK 255.5 yCKB} {
        set y [expr {$yS + $tg($track)}]
        vbar metal2 $x 0 [expr {$y + 0.2}] 0.4
        via2 $x $y
        hbar metal3 [expr {$x - 0.2}] $xS $y 0.4
    }

    # VSS rail to the VSS column, VDD from the bias ring between the mirror and M5
    set ySV [expr {$yS + $tg(yVSS)}]
    set ySD [expr {$yS + $tg(yVDD)}]
    via1 249.0 $ySV
    hbar metal1 248.8 [expr {$xS + 0.5}] $ySV 0.5
    vbar metal1 [expr {$xS - 0.5}] 88.5 [expr {$ySD + 0.25}] 0.5
    hbar metal1 [expr {$xS - 0.75}] [expr {$xS + 0.5}] $ySD 0.5
    hbar metal1 68.5 [expr {$xS - 0.25}] 89.0 1.0
    vbar metal1 69.0 81.0 89.5 1.0

    # ---------------------------------------------------------------- reset load switches
    # S_CL is a stack of four gates left of the Miller arrays, A on an OUT spine
    # to its left and B on an LR column to its right. Phases and VSS come up on
    # the right beside LR, VDD on the left.
    set xL 69.5
    set yLs {}
    for {set k 0} {$k < 4} {incr k} { lappend yLs [expr {136.0 + 12.2 * $k}] }
    set yLtop [lindex $yLs end]
    set xLR1 89.4
    set xLR2 92.25
    # P1 takes the outer column, nearer the Miller array, because the gates
    # themselves couple P1B more strongly to OUT.
    set xLP1 94.0
    set xLP1B 93.0
    set xLVss 95.2
    set xLVdd 62.5
    set yLRbus 187.2
    set yPringL 187.0
    set yNringL 188.5

    # OUT spine up from the Miller capacitor's bar
    rect metal3 63.5 132.9 67.7 [expr {$yLtop + $tg(yA) + 1.0}]

    set xLe [expr {$xL + $tg(width) - 0.3}]
    foreach y $yLs {
        place ota_tgate $xL $y
        # A onto the spine
        set ya [expr {$y + $tg(yA)}]
        rect metal2 64.6 [expr {$ya - 0.2}] [expr {$xL + 0.3}] [expr {$ya + 0.2}]
        rect metal2 64.6 [expr {$ya - 0.2}] 67.6 [expr {$ya + 0.8}]
        foreach x {64.9 65.5 66.1 66.7 67.3} {
            via2 $x $ya
            via2 $x [expr {$ya + 0.6}]
        }
        # B into the LR column
        set yb [expr {$y + $tg(yB)}]
        rect metal2 $xLe [expr {$yb - 0.2}] $xLR1 [expr {$yb + 0.2}]
        rect metal3 89.55 [expr {$yb - 0.85}] 92.05 [expr {$yb + 0.25}]
        foreach x {89.9 90.8 91.7} {
            foreach yrow [list $yb [expr {$yb - 0.6}]] { via2 $x $yrow; via3 $x $yrow }
        }
        # phases to their columns
        set yck [expr {$y + $tg(yCK)}]
        set yckb [expr {$y + $tg(yCKB)}]
        hbar metal3 $xLe [expr {$xLP1 + 0.2}] $yck 0.4
        via2 $xLP1 $yck
        hbar metal3 $xLe [expr {$xLP1B + 0.2}] $yckb 0.4
        via2 $xLP1B $yckb
        # rails, VSS to the right and VDD to the left
        set yv [expr {$y + $tg(yVSS)}]
        set yd [expr {$y + $tg(yVDD)}]
        hbar metal1 $xLe [expr {$xLVss + 0.45}] $yv 0.5
        via1 $xLVss $yv
        hbar metal1 [expr {$xLVdd - 0.3}] [expr {$xL + 0.3}] $yd 0.5
        via1 $xLVdd $yd
    }

    # LR column on metal2 and metal4, into the bus under MCL
    set yLRlo [expr {[lindex $yLs 0] + $tg(yB) - 0.4}]
    rect metal2 $xLR1 $yLRlo $xLR2 [expr {$yLRbus + 1.2}]
    rect metal4 $xLR1 $yLRlo $xLR2 [expr {$yLRbus + 1.2}]
    foreach x {89.9 90.8 91.7} {
        for {set y [expr {$yLRbus - 1.8}]} {$y < $yLRbus + 1.0} {set y [expr {$y + 0.6}]} {
            via2 $x $y
            via3 $x $y
        }
    }

    # phase columns, and the pair along the VDD line from the pin lines
    vbar metal2 $xLP1 90.0 [expr {$yLtop + $tg(yCK) + 0.2}] 0.5
    vbar metal2 $xLP1B 91.0 [expr {$yLtop + $tg(yCKB) + 0.2}] 0.5
    hbar metal1 [expr {$xLP1 - 0.25}] 252.75 90.25 0.5
    via1 $xLP1 90.25
    via1 252.5 90.25
    hbar metal1 [expr {$xLP1B - 0.25}] 255.75 91.25 0.5
    via1 $xLP1B 91.25
    via1 255.5 91.25

    # VSS from the M5 ring, VDD from the n ring of MCL
    hbar metal1 [expr {$xLVss - 0.45}] [expr {$xP - 47.0}] 96.0 1.0
    via1 $xLVss 95.8
    via1 $xLVss 96.2
    vbar metal2 $xLVss 95.5 [expr {$yPringL + 0.5}] 0.9
    vbar metal2 $xLVdd [lindex $yLs 0] [expr {$yNringL + 0.4}] 0.6
    via1 $xLVdd $yNringL

    # ---------------------------------------------------------------- reset load capacitor
    # MCL in five rows of 20 fingers, every diffusion on VDD. The gate bars are
    # widened outwards and doubled on metal2 (LR), and metal3 straps take LR down
    # to the bus over the switches. Tap rows lie between the device rows, and a
    # VSS ring runs outside the well.
    set mclDev [device mcl sky130_fd_pr__pfet_01v8_lvt w 20 l 4 nf 20 guard 0]
    set hwC [halfwidth 20 4]
    set xNl 2.0
    set xNr [expr {$xNl + 3.0 + 2.0 * $hwC}]
    set xMc [expr {$xNl + 1.5 + $hwC}]
    set yCL {}
    for {set r 0} {$r < 5} {incr r} { lappend yCL [expr {$yNringL + 12.25 + 24.5 * $r}] }
    set yNtop [expr {$yNringL + 122.5}]
    set xLRs {}
    for {set k 0} {$k < 9} {incr k} { lappend xLRs [expr {8.0 + 9.75 * $k}] }
    set xg1 [expr {$xMc - 42.735}]
    set xg2 [expr {$xMc + 42.735}]

    foreach yc $yCL {
        place $mclDev $xMc $yc
        foreach xs [stripes $xMc 20 4] { stripe_via $xs [expr {$yc - 3.0}] [expr {$yc + 3.0}] }
        rect metal2 [expr {$xNl - 0.4}] [expr {$yc - 3.0}] [expr {$xNr + 0.4}] [expr {$yc + 3.0}]
        foreach side {1 -1} {
            set ym [expr {$yc + $side * 10.455}]
            rect metal1 $xg1 [expr {$ym - 0.25}] $xg2 [expr {$ym + 0.25}]
            rect metal2 $xg1 [expr {$ym - 0.25}] $xg2 [expr {$ym + 0.25}]
            for {set x [expr {$xg1 + 0.4}]} {$x < $xg2 - 0.3} {set x [expr {$x + 1.0}]} {
                set clear 1
                foreach xs $xLRs { if {abs($x - $xs) < 1.0} { set clear 0 } }
                if {$clear} { via1 $x $ym }
            }
            foreach xs $xLRs {
                via2 [expr {$xs - 0.35}] $ym
                via2 [expr {$xs + 0.35}] $ym
            }
        }
    }

    # LR straps and bus
    foreach xs $xLRs {
        vbar metal3 $xs [expr {$yLRbus - 2.4}] [expr {[lindex $yCL end] + 10.755}] 1.5
    }
    rect metal3 [expr {[lindex $xLRs 0] - 0.75}] [expr {$yLRbus - 2.4}] $xLR2 [expr {$yLRbus + 2.4}]

    # well, n ring and tap rows, p ring
    rect nwell [expr {$xNl - 0.5}] [expr {$yNringL - 0.5}] [expr {$xNr + 0.5}] [expr {$yNtop + 0.5}]
    ring n $xNl $yNringL $xNr $yNtop
    foreach a [lrange $yCL 0 end-1] b [lrange $yCL 1 end] {
        set yt [expr {($a + $b) / 2.0}]
        tapline n $xNl $yt $xNr $yt
        rect viali [expr {$xNl + 0.4}] [expr {$yt - 0.085}] [expr {$xNr - 0.4}] [expr {$yt + 0.085}]
        hbar metal1 $xNl $xNr $yt 0.5
    }
    foreach x [list $xNl $xNr] { stripe_via $x [expr {$yNringL + 0.6}] [expr {$yNtop - 0.6}] }
    ring p 0.5 $yPringL [expr {$xNr + 1.5}] [expr {$yNtop + 1.5}]
    hbar metal1 [expr {$xNr + 1.5}] [expr {$xLVss + 0.45}] $yPringL 1.0
    via1 $xLVss [expr {$yPringL - 0.2}]
    via1 $xLVss [expr {$yPringL + 0.2}]

    # VDD trunk from the pin up the left edge, through the bias rows' straps.
    # Its metal2 narrows to 2.8 um beside the M6 row's OUT strap.
    rect metal2 0.5 1.0 11.5 4.0
    rect metal2 0.5 1.0 2.8 17.0
    rect metal2 0.5 17.0 3.0 [expr {$yNtop - 0.6}]
    rect metal3 0.5 1.0 4.5 [expr {$yNtop - 0.6}]
    rect metal3 0.5 82.0 12.5 [expr {$yLRbus - 4.0}]
    for {set y 1.5} {$y < $yNtop - 1.0} {set y [expr {$y + 1.0}]} {
        via2 0.9 $y
        via2 2.3 $y
    }

    # ---------------------------------------------------------------- VSS
    set xVss 249.0
    vbar metal2 $xVss 0 121.0 2.0
    via1 $xVss $yR
    via1 [expr {$xM + 17.5}] $yM
    hbar metal2 [expr {$xM + 17.5}] $xVss $yM 1.0
    rect metal2 [expr {$xP + 47.0}] [expr {[lindex $yM5 1] + 3.0}] $xVss [expr {[lindex $yM5 1] + 4.0}]

    # ---------------------------------------------------------------- pins
    # in the schematic's order: VDD VSS INP INN OUT VBP VBN P1 P1B
    via1 12.0 6.0
    rect metal2 11.0 0 13.0 6.2
    rect metal1 [expr {26.9-0.165}] 9.435 [expr {26.9+0.165}] 9.795
    via1 26.9 9.6
    rect metal2 25.9 0 27.9 9.765
    rect metal2 66.2 0 68.2 [lindex $sOut 0]
    rect metal2 104.0 0 106.0 [expr {$yInn + 0.5}]
    rect metal2 243.0 0 245.0 [expr {$yInp + 0.5}]

    set index 0
    foreach {name x} {VDD 11.0 VSS 248.0 INP 243.0 INN 104.0 OUT 66.2 VBP 25.9 VBN 44.0 P1 251.5 P1B 254.5} {
        box values [q $x] 0 [q [expr {$x + 2.0}]] 2.0
        paint metal2
        label $name c metal2
        incr index
        port make $index
    }
}

build_ota
