# Layout of the readout core

# coordinates in um, on the 5 nm grid
units microns
snap internal

# helpers

proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]] [q [expr {min($y1,$y2)}]] \
        [q [expr {max($x1,$x2)}]] [q [expr {max($y1,$y2)}]]
}
proc pt {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc hw {layer x1 x2 y w} { pt $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 w} { pt $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# contacts: metal pads first, then the cut area at the kit's minimum
proc v1 {x y} {
    pt metal1 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    pt metal2 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    pt via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    pt metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    pt via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    pt metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pt metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    pt via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc v23 {x y} { v2 $x $y; v3 $x $y }
proc v123 {x y} { v1 $x $y; v2 $x $y; v3 $x $y }

set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    incr port_index
    port make $port_index
}

# one cell per device kind, made by the kit's generator and placed by its centre
array set devcell {}
proc devkind {key args} {
    global devcell
    if {![info exists devcell($key)]} {
        set here [cellname list self]
        load core_devlib
        box values 0 0 0 0
        eval magic::gencell sky130::[lindex $args 0] gen_$key [lrange $args 1 end]
        set devcell($key) [instance list celldef gen_$key]
        load $here
    }
    return $devcell($key)
}
proc place {cell x y} {
    bx $x $y $x $y
    getcell $cell child 0 0
}

# switch cell
# A transmission gate with half-size dummies, in one row centred on y = yc:
# n dummy (A), n main, n dummy (B), p dummy (B), p main, p dummy (A).
# A leaves on metal2 at the left edge (yc + 0.3), B at the right edge (yc - 0.3).
# Source and drain stripes carry metal1 over their middle 30 % only, which lowers
# their coupling to the gate.
# Above the devices: a VSS shield on metal3, then CK and CKB as an adjacent pair.
# Below: VSS and VDD rails on metal1.
# The inner S_AZ leg (iso) is an NMOS switch with its body on VCM, in a p-well
# that the deep n-well drawn around the bank isolates. One metal1 rail takes its
# guard rings.

proc switch_cell {name lvt {iso 0}} {
    global sw
    if {$lvt} {
        set nt nfet_01v8_lvt; set pt_ pfet_01v8_lvt
        set nW 4; set nD 2.0; set pW 8; set pD 4.0; set nL 0.15; set pL 0.35
        set xs {2.0 4.6 7.2 11.8 14.8 17.8}; set width 20.5
    } else {
        set nt nfet_01v8; set pt_ pfet_01v8
        set nW 5; set nD 2.5; set pW 5; set pD 2.5; set nL 0.15; set pL 0.15
        set xs {2.0 4.6 7.2 11.6 14.4 17.2}; set width 19.5
    }
    set H [expr {max($nW, $pW) / 2.0 + 1.0}]
    set yc [expr {$H + 2.2}]
    # name type W L gate left right
    set devs [list \
        [list n $nD $nL CKB A A] [list n $nW $nL CK A B] [list n $nD $nL CKB B B] \
        [list p $pD $pL CK B B]  [list p $pW $pL CKB A B] [list p $pD $pL CK A A]]
    # The inner leg keeps the row's height and width, with its three nfets at half size.
    if {$iso} {
        set xs {2.9 5.5 8.1}; set width 24.1
        set devs [list [list n 1.25 $nL CKB A A] [list n 2.5 $nL CK A B] [list n 1.25 $nL CKB B B]]
        set nW 2.5
    }
    set cells {}
    foreach d $devs {
        lassign $d t W L g s dn
        set type [expr {$t eq "n" ? $nt : $pt_}]
        lappend cells [devkind ${type}_${W}_$L sky130_fd_pr__$type w $W l $L nf 1 guard 1 viagt 100 viagb 100 viasrc 30 viadrn 30]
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
            pt metal1 $xi [expr {$yv - 0.16}] $xo [expr {$yv + 0.16}]
            set xv [expr {($xi + $xo) / 2.0}]
            v1 $xv $yv
            if {$net eq "A"} { set xAmax [expr {max($xAmax, $xv + 0.3)}] } else { set xBmin [expr {min($xBmin, $xv - 0.3)}] }
        }
        # gate: via on the upper gate contact, metal2 up to its track
        set padlo [expr {$t eq "n" ? 0.16 : 0.205}]
        set yg0 [expr {$yc + $W / 2.0 + $padlo}]
        pt metal1 [expr {$xd - 0.16}] $yg0 [expr {$xd + 0.16}] [expr {$yg0 + 0.32}]
        set ygv [expr {$yg0 + 0.16}]
        # the lower gate contact alone is under the metal1 minimum area
        pt metal1 [expr {$xd - 0.16}] [expr {$yc - $W / 2.0 - $padlo - 0.32}] [expr {$xd + 0.16}] [expr {$yc - $W / 2.0 - $padlo}]
        v1 $xd $ygv
        set yt [expr {$g eq "CK" ? $yCK : $yCKB}]
        vw metal2 $xd $ygv $yt 0.3
        v2 $xd $yt
        # body ring to its rail
        set rb [expr {$yc - $W / 2.0 - ($t eq "n" ? 0.67 : 0.715)}]
        if {$iso || $t eq "n"} {
            pt metal1 [expr {$xd - 0.3}] $yVSS [expr {$xd + 0.3}] $rb
        } else {
            set ys [expr {$yc - $H - 0.05}]
            pt metal1 [expr {$xd - 0.3}] [expr {$ys - 0.2}] [expr {$xd + 0.3}] $rb
            v1 $xd $ys
            vw metal2 $xd $yVDD $ys 0.33
            v1 $xd $yVDD
        }
    }
    # p wells joined
    if {!$iso} {
        set x4 [lindex $xs 3]; set x6 [lindex $xs 5]
        set nwx [expr {$pL > 0.2 ? 1.155 : 1.055}]
        set nwy [expr {$pW / 2.0 + 1.095}]
        pt nwell [expr {$x4 - $nwx}] [expr {$yc - $nwy}] [expr {$x6 + $nwx}] [expr {$yc + $nwy}]
    }
    # tracks
    hw metal2 0 $xAmax $yA 0.3
    hw metal2 $xBmin $width $yB 0.3
    hw metal3 0 $width $ySh 0.4
    hw metal3 0 $width $yCK 0.4
    hw metal3 0 $width $yCKB 0.4
    if {$iso} {
        # VCM rail, short of the next cell's VSS rail, and its drop to metal3.
        # The shield is tied by the next cell.
        hw metal1 2.0 [expr {$width - 0.6}] $yVSS 0.5
        set xVcm [expr {$width - 1.2}]
        set yVcm [expr {$yVSS + 0.8}]
        v1 $xVcm $yVSS
        vw metal2 $xVcm $yVSS $yVcm 0.3
        v2 $xVcm $yVcm
        set sw($name,xVcm) $xVcm
        set sw($name,yVcm) $yVcm
        # the nfets' p-well, which the deep n-well isolates
        set sw($name,hole) [list [expr {[lindex $xs 0] - 1.155}] [expr {$yc - $nW / 2.0 - 1.15}] \
            [expr {[lindex $xs 2] + 1.155}] [expr {$yc + $nW / 2.0 + 1.15}]]
    } else {
        hw metal1 0 $width $yVSS 0.5
        hw metal1 0 $width $yVDD 0.5
        # shield tied to VSS at the left end
        vw metal1 0.4 $yVSS [expr {$ySh + 0.15}] 0.3
        v1 0.4 $ySh
        v2 0.4 $ySh
    }
    set sw($name,height) [expr {2 * $H + 5.2}]
    set sw($name,width) $width
    set sw($name,yA) $yA
    set sw($name,yB) $yB
    set sw($name,yCK) $yCK
    set sw($name,yCKB) $yCKB
    set sw($name,ySh) $ySh
    set sw($name,yVSS) $yVSS
    set sw($name,yVDD) $yVDD
    set sw($name,xAmax) $xAmax
    set sw($name,xBmin) $xBmin
}

load core
switch_cell core_sw 0
switch_cell core_swlvt 1
switch_cell core_swiso 0 1
load core

# unit capacitors
set cfcell [devkind mim_cf sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 nx 1 ny 1]
set coscell [devkind mim_cos sky130_fd_pr__cap_mim_m3_1 w 22.21 l 22.21 nx 1 ny 1]
load core

# Cf/Cref array: 10 x 7 units, the outer ring dummies. Unit 11.03 um square:
# metal3 plate +-6.445 x +-5.715 about its centre, top plate (metal4) from -6.05
# to 4.59 by +-5.32, bottom-plate strip (metal4) at 5.945 to 6.425.
set xa 10.0; set ya 30.0; set px 14.2; set py 17.0
# channel between rows, from the lower row's plate edge: room for the SENSE bus
# (metal4, below the first active row only), a VSS shield (metal2), then the P and
# REFD buses (metal2) that the upper row's plates reach
set chh [expr {$py - 11.43}]
set ySb 0.7; set ySh 1.9; set yPb 3.0; set yRb 4.4
proc cfx {c} { global xa px; return [expr {$xa + 6.445 + $px * $c}] }
proc cfy {r} { global ya py; return [expr {$ya + 5.715 + $py * $r}] }
# common centroid: rows alternate ABBAABBA and BAABBAAB (A = Cf on P, B = Cref on REFD)
proc cfkind {c r} {
    if {$c == 0 || $c == 9 || $r == 0 || $r == 6} { return D }
    set pat [expr {$r % 2 ? "ABBAABBA" : "BAABBAAB"}]
    return [string index $pat [expr {$c - 1}]]
}
set xSenseSpine 152.5
set xPSpine 155.5
set xRefdSpine 4.7
for {set r 0} {$r < 7} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set x [cfx $c]; set y [cfy $r]
        place $cfcell $x $y
        set k [cfkind $c $r]
        if {$k eq "D"} {
            # dummy: top plate strapped to its own bottom plate
            pt metal4 [expr {$x + 4.4}] [expr {$y - 1.0}] [expr {$x + 6.1}] [expr {$y + 1.0}]
            continue
        }
        # top plates (SENSE) joined along each column; the lowest active row
        # also reaches down to the SENSE bus beside the dummy row
        if {$r < 5} {
            pt metal4 [expr {$x - 0.3}] [expr {$y + 5.0}] [expr {$x + 0.3}] [expr {[cfy [expr {$r + 1}]] - 5.0}]
        }
        if {$r == 1} {
            pt metal4 [expr {$x - 0.3}] [expr {[cfy 0] + 5.715 + $ySb - 0.35}] [expr {$x + 0.3}] [expr {$y - 5.0}]
        }
        # bottom plate down to the P or REFD bus in the channel below
        set ct [expr {$y - 5.715}]
        set ybus [expr {$ct - $chh + ($k eq "A" ? $yPb : $yRb)}]
        pt metal3 [expr {$x - 4.0}] [expr {$ybus - 0.3}] [expr {$x - 3.0}] $ct
        v2 [expr {$x - 3.5}] $ybus
    }
}
# channel buses: SENSE on metal4 above active rows, P and REFD on metal2 below them
for {set r 1} {$r <= 6} {incr r} {
    set cb [expr {[cfy [expr {$r - 1}]] + 5.715}]
    if {$r == 1} {
        hw metal4 [expr {[cfx 1] - 6.445}] [expr {$xSenseSpine + 0.5}] [expr {$cb + $ySb}] 0.7
    }
    if {$r <= 5} {
        hw metal2 [expr {[cfx 1] - 4.3}] [expr {$xPSpine + 0.2}] [expr {$cb + $yPb}] 0.6
        hw metal2 [expr {$xRefdSpine - 0.2}] [expr {[cfx 8] - 2.7}] [expr {$cb + $yRb}] 0.6
        v2 $xPSpine [expr {$cb + $yPb}]
        v2 $xRefdSpine [expr {$cb + $yRb}]
        # shield, tied to the dummy ring at both ends
        hw metal2 [expr {[cfx 0] - 3.0}] [expr {[cfx 9] + 3.0}] [expr {$cb + $ySh}] 0.3
        v2 [expr {[cfx 0]}] [expr {$cb + $ySh}]
        v2 [expr {[cfx 9]}] [expr {$cb + $ySh}]
    }
}
# dummy ring: bottom plates joined on metal3
for {set c 0} {$c < 9} {incr c} {
    foreach r {0 6} {
        pt metal3 [expr {[cfx $c] + 6.445}] [expr {[cfy $r] - 5.715}] [expr {[cfx [expr {$c+1}]] - 6.445}] [expr {[cfy $r] + 5.715}]
    }
}
for {set r 0} {$r < 6} {incr r} {
    foreach c {0 9} {
        pt metal3 [expr {[cfx $c] - 6.445}] [expr {[cfy $r] + 5.715}] [expr {[cfx $c] + 6.445}] [expr {[cfy [expr {$r+1}]] - 5.715}]
    }
}
set ySenseLo [expr {[cfy 0] + 5.715 + $ySb - 0.35}]
set yPLo [expr {[cfy 0] + 5.715 + $yPb - 0.3}]

# Cos: 5 x 5 units of 22.21 um; plate +-12.035 x +-11.305, top plate -11.64 to
# 10.18 by +-10.91, strip 11.535 to 12.015. Bottom plates (SENSE) joined on metal3,
# top plates (N) joined by metal4 straps along each column and one bus.
set xc0 10.0; set yc0 [expr {[cfy 6] + 5.715 + 6.0}]; set pcx 25.0; set pcy 24.0
proc cox {c} { global xc0 pcx; return [expr {$xc0 + 12.035 + $pcx * $c}] }
proc coy {r} { global yc0 pcy; return [expr {$yc0 + 11.305 + $pcy * $r}] }
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        place $coscell [cox $c] [coy $r]
    }
}
set xCos1 [expr {[cox 4] + 12.035}]
set yCos1 [expr {[coy 4] + 11.305}]
for {set c 0} {$c < 4} {incr c} {
    pt metal3 [expr {[cox $c] + 12.035}] $yc0 [expr {[cox [expr {$c+1}]] - 12.035}] $yCos1
}
for {set r 0} {$r < 4} {incr r} {
    pt metal3 $xc0 [expr {[coy $r] + 11.305}] $xCos1 [expr {[coy [expr {$r+1}]] - 11.305}]
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {[cox $c] - 0.73}]
        pt metal4 [expr {$x - 2.0}] [expr {[coy $r] + 10.0}] [expr {$x + 2.0}] [expr {[coy [expr {$r+1}]] - 10.0}]
    }
}
set yNbus [expr {[coy 0] + 11.305 + 0.695}]
set xNland 159.0
hw metal4 [expr {[cox 0] - 3.0}] [expr {$xNland + 0.5}] $yNbus 0.7

# SENSE: Cos bottom plates to the spine on the right of the Cf/Cref array
set ySenseTab [expr {$yc0 + 2.0}]
pt metal3 $xCos1 [expr {$ySenseTab - 1.0}] [expr {$xSenseSpine + 0.5}] [expr {$ySenseTab + 1.0}]
vw metal4 $xSenseSpine $ySenseLo [expr {$ySenseTab + 0.5}] 1.0
v3 $xSenseSpine $ySenseTab

# switch bank
set xb 162.0; set yb 70.0
set wIso $sw(core_swiso,width)
set rows {}
# row: cell x-offset A B CK CKB
lappend rows [list core_swlvt 0 P OUT P2 P2B]
lappend rows [list core_sw 0 P VCM P1 P1B]
lappend rows [list core_sw 0 SENSE VCM P1 P1B]
lappend rows [list core_sw $wIso AZM VCM P1EB P1E]
for {set k 0} {$k < 4} {incr k} { lappend rows [list {core_swiso core_sw} [list 0 $wIso] {N AZM} {AZM OUT} P1E P1EB] }
# columns on the right of the bank (metal4): each phase pair between VSS shields,
# then OUT, VCM and VDD, so that no pair passes under OUT
set xc [expr {$xb + $wIso + $sw(core_sw,width) + 2.0}]
array set col [list VSSa $xc \
    P1E [expr {$xc+2.0}] P1EB [expr {$xc+3.2}] VSSb [expr {$xc+5.2}] \
    P1 [expr {$xc+7.2}] P1B [expr {$xc+8.4}] VSSc [expr {$xc+10.4}] \
    P2 [expr {$xc+12.4}] P2B [expr {$xc+13.6}] VSSd [expr {$xc+15.6}] \
    OUT [expr {$xc+17.6}] VCM [expr {$xc+19.6}] VDD [expr {$xc+21.6}]]
set y $yb
set ytop(P1E) 0; set ytop(P1) 0; set ytop(P2) 0
set azm_y {}
set nA_y {}
set iso_y {}
set shunt_y 0
foreach row $rows {
    lassign $row cells xoffs anets bnets ck ckb
    set c0 [lindex $cells 0]
    set x0 [expr {$xb + [lindex $xoffs 0]}]
    set x1 [expr {$xb + [lindex $xoffs end] + $sw([lindex $cells end],width)}]
    foreach c $cells xo $xoffs {
        place $c [expr {$xb + $xo}] $y
    }
    set yA [expr {$y + $sw($c0,yA)}]; set yB [expr {$y + $sw($c0,yB)}]
    # phase pair to its columns
    set yck [expr {$y + $sw($c0,yCK)}]; set yckb [expr {$y + $sw($c0,yCKB)}]
    hw metal3 $x1 [expr {$col($ck) + 0.25}] $yck 0.4
    hw metal3 $x1 [expr {$col($ckb) + 0.25}] $yckb 0.4
    v3 $col($ck) $yck
    v3 $col($ckb) $yckb
    set grp [string map {B ""} $ck]
    set ytop($grp) [expr {max($ytop($grp), $yckb + 0.5)}]
    # rails to the VSS and VDD columns
    set yv [expr {$y + $sw($c0,yVSS)}]; set yd [expr {$y + $sw($c0,yVDD)}]
    hw metal1 $x1 [expr {$col(VSSa) + 0.2}] $yv 0.5
    hw metal1 $x1 [expr {$col(VDD) + 0.2}] $yd 0.5
    v123 $col(VSSa) $yv
    v123 $col(VDD) $yd
    # the B side
    set bn [lindex $bnets end]
    hw metal2 $x1 [expr {$col($bn) + 0.2}] $yB 0.3
    v23 $col($bn) $yB
    if {$bn eq "OUT"} {
        # VSS shield on metal3 over OUT where it passes under the phase columns
        hw metal3 [expr {$col(VSSa) - 0.5}] [expr {$col(OUT) - 0.6}] $yB 0.8
        foreach c {VSSa VSSb VSSc VSSd} { v3 $col($c) $yB }
    }
    # the inner leg's VCM rail to the VCM column
    if {$c0 eq "core_swiso"} {
        set yv3 [expr {$y + $sw($c0,yVcm)}]
        hw metal3 [expr {$xb + $sw($c0,xVcm) - 0.2}] [expr {$col(VCM) + 0.25}] $yv3 0.4
        v3 $col(VCM) $yv3
        lappend iso_y $y
    }
    # T-switch middle node: B of the inner leg meets A of the outer leg
    if {[llength $cells] == 2} {
        set xj [expr {$xb + $wIso}]
        vw metal2 $xj [expr {$yB - 0.15}] [expr {$yA + 0.15}] 0.4
        set ym [expr {($yA + $yB) / 2.0}]
        v23 $xj $ym
        lappend azm_y $ym
        lappend nA_y $yA
    }
    set an [lindex $anets 0]
    if {$an eq "AZM"} {
        vw metal2 $x0 [expr {$yA - 0.15}] [expr {$yA + 0.6}] 0.4
        v23 $x0 [expr {$yA + 0.45}]
        lappend azm_y [expr {$yA + 0.45}]
        set shunt_y $y
    } elseif {$an eq "P"} {
        hw metal2 [expr {$xPSpine - 0.2}] $x0 $yA 0.3
        v2 $xPSpine $yA
        set yPHi $yA
    } elseif {$an eq "SENSE"} {
        hw metal2 [expr {$xSenseSpine - 0.2}] $x0 $yA 0.3
        v23 $xSenseSpine $yA
    } elseif {$an eq "N"} {
        hw metal2 [expr {$xNland - 0.2}] $x0 $yA 0.3
        v2 $xNland $yA
    }
    set y [expr {$y + $sw($c0,height)}]
}
set ybank1 $y
# AZM joins the T-switch legs and the shunt
vw metal4 [expr {$xb + $wIso}] [expr {[lindex $azm_y 0] - 0.25}] [expr {[lindex $azm_y end] + 0.25}] 0.6
# P spine, N landing
set yPBusHi [expr {[cfy 4] + 5.715 + $yPb}]
vw metal3 $xPSpine [expr {$yPLo - 0.3}] [expr {max($yPHi, $yPBusHi) + 0.2}] 1.0
vw metal3 $xNland [expr {[lindex $nA_y 0] - 0.2}] [expr {$yNbus + 0.35}] 1.0
v3 $xNland $yNbus

# Deep n-well under the inner legs' nfets, one tub for the four rows. Its hole
# spans from the shunt row, which is empty there, to the top row. The n-well ring
# straddles the tub's edge by 0.5 um outside and 1.1 um inside (nwell.5a, nwell.6),
# carries an n-tap all round, and is tied to VDD on metal1 along the bottom, down
# to the shunt row's VDD rail.
lassign $sw(core_swiso,hole) hx1 hy1 hx2 hy2
set hx1 [expr {$xb + $hx1}]; set hx2 [expr {$xb + $hx2}]
set hy1 [expr {[lindex $iso_y 0] - 0.4}]; set hy2 [expr {[lindex $iso_y end] + $hy2}]
pt dnwell [expr {$hx1 - 1.1}] [expr {$hy1 - 1.1}] [expr {$hx2 + 1.1}] [expr {$hy2 + 1.1}]
set rx1 [expr {$hx1 - 1.6}]; set rx2 [expr {$hx2 + 1.6}]
set ry1 [expr {$hy1 - 1.6}]; set ry2 [expr {$hy2 + 1.6}]
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $hx1 $ry2  $hx2 $ry1 $rx2 $ry2 \
        $rx1 $ry1 $rx2 $hy1  $rx1 $hy2 $rx2 $ry2] {
    pt nwell $x1 $y1 $x2 $y2
}
set tx1 [expr {$hx1 - 0.8}]; set tx2 [expr {$hx2 + 0.8}]
set ty1 [expr {$hy1 - 0.8}]; set ty2 [expr {$hy2 + 0.8}]
# n-tap, with contacts short of the corners, where the tap must extend past them (licon.7)
foreach {x1 y1 x2 y2} [list $tx1 $ty1 $tx1 $ty2  $tx2 $ty1 $tx2 $ty2 \
        $tx1 $ty1 $tx2 $ty1  $tx1 $ty2 $tx2 $ty2] {
    pt nsd [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    set ex [expr {$x1 == $x2 ? 0.0 : 0.5}]; set ey [expr {$x1 == $x2 ? 0.5 : 0.0}]
    pt nsc [expr {$x1 - 0.17 + $ex}] [expr {$y1 - 0.17 + $ey}] [expr {$x2 + 0.17 - $ex}] [expr {$y2 + 0.17 - $ey}]
}
pt viali [expr {$tx1 + 0.5}] [expr {$ty1 - 0.085}] [expr {$tx2 - 0.5}] [expr {$ty1 + 0.085}]
hw metal1 [expr {$tx1 - 0.25}] [expr {$tx2 + 0.25}] $ty1 0.5
set yRingVdd [expr {$shunt_y + $sw(core_sw,yVDD)}]
vw metal1 $tx2 $yRingVdd $ty1 0.5
hw metal1 $tx2 [expr {$xb + $wIso + 0.5}] $yRingVdd 0.5
puts "deep n-well hole $hx1 $hy1 $hx2 $hy2, bank top $ybank1"
# REFD spine to the bottom edge
vw metal3 $xRefdSpine 0 [expr {[cfy 4] + 5.715 + $yRb + 0.3}] 1.0

# bottom VSS rail (metal3) joins the dummy ring and the VSS columns
set yVssRail 11.0
hw metal3 [expr {[cfx 0] - 2.0}] [expr {$col(VSSd) + 0.5}] $yVssRail 2.0
pt metal3 [expr {[cfx 0] - 2.0}] $yVssRail [expr {[cfx 0] + 2.0}] [expr {[cfy 0] - 5.0}]
foreach c {VSSa VSSb VSSc VSSd} { v3 $col($c) $yVssRail }

# columns: phases and supplies to the bottom edge; shields beside the pairs
foreach {c y0 y1} [list P1E 0 $ytop(P1E) P1EB 0 $ytop(P1E) P1 0 $ytop(P1) P1B 0 $ytop(P1) \
        P2 0 $ytop(P2) P2B 0 $ytop(P2) VSSb [expr {$yVssRail - 1}] $ybank1 \
        VSSc [expr {$yVssRail - 1}] $ybank1 VSSd [expr {$yVssRail - 1}] $ybank1] {
    vw metal4 $col($c) $y0 $y1 [expr {[string match VSS* $c] ? 1.0 : 0.6}]
}
set yOtaChan [expr {$yCos1 + 4.0}]
vw metal4 $col(OUT) [expr {$yb + $sw(core_swlvt,yB) - 0.5}] $ybank1 1.0
vw metal4 $col(VCM) 0 $ybank1 1.0
vw metal4 $col(VSSa) 0 $ybank1 1.0
vw metal4 $col(VDD) 0 $ybank1 1.0

# amplifier
# The OTA (layout/ota.tcl, cell ota, lower-left at its origin, pins on metal2 on its
# edge) sits above the arrays. Each pin leaves its edge on metal2 to its own track
# of a ring around the cell (metal3 along the bottom and top, metal4 along the
# sides), which leads round to the bottom side and drops onto the core's net.
# P1 and P1B drop right of the VDD column, as wide as the phase columns, and
# turn onto their own columns under the bank, so that the pair passes under no
# OUT track or column.
set have_ota [file exists layout/ota.tcl]
set xPhaseDrop [expr {$col(VDD) + 2.6}]
foreach {p k} {P1 0 P1B 1} {
    set x [expr {$xPhaseDrop + 1.2 * $k}]
    set y [expr {$yb - 4.0 - 1.2 * $k}]
    if {$have_ota} {
        hw metal3 [expr {$col($p) - 0.25}] [expr {$x + 0.25}] $y 0.4
        v3 $col($p) $y
        v3 $x $y
    }
    set phase_drop($p) [list $p $x $y 0.6]
}
set ota_drop [list INN [list N $xNland $yNbus] INP [list VCM $col(VCM) $ybank1] \
    OUT [list OUT $col(OUT) $ybank1] VSS [list VSS $col(VSSa) $ybank1] \
    VDD [list VDD $col(VDD) $ybank1] VBP [list VBP {} {}] VBN [list VBN {} {}] \
    P1 $phase_drop(P1) P1B $phase_drop(P1B)]
set label_at(VBP) {}
set label_at(VBN) {}
if {$have_ota} {
    # in its own namespace, so that its procedures leave these alone
    namespace eval ::ota_layout { source layout/ota.tcl }
    units microns
    snap internal
    if {[lsearch [cellname list allcells] ota] < 0} { error "layout/ota.tcl made no cell ota" }
    load ota
    select top cell
    lassign [box values] ox1 oy1 ox2 oy2
    set pins {}
    foreach p {VDD VSS INP INN OUT VBP VBN P1 P1B} {
        if {[catch {findlabel $p} err]} { error "ota: no label $p ($err)" }
        lassign [box values] lx1 ly1 lx2 ly2
        lappend pins [list $p $lx1 $ly1 $lx2 $ly2]
    }
    load core
    set X0 [expr {30.0 - $ox1}]
    set Y0 [expr {$yOtaChan + 22.0 - $oy1}]
    # keep N short: an INN pin on the bottom edge goes straight above the N landing
    foreach pinrec $pins {
        lassign $pinrec p lx1 ly1 lx2 ly2
        if {$p eq "INN" && $ly1 - $oy1 < 2.0 && $lx1 - $ox1 > 2.0 && $ox2 - $lx2 > 2.0} {
            set X0 [expr {max($X0, $xNland - ($lx1 + $lx2) / 2.0)}]
        }
    }
    bx $X0 $Y0 $X0 $Y0
    getcell ota child 0 0
    set bx1 [expr {$X0 + $ox1}]; set by1 [expr {$Y0 + $oy1}]
    set bx2 [expr {$X0 + $ox2}]; set by2 [expr {$Y0 + $oy2}]
    set k 0
    set hsegs {}
    set vsegs {}
    foreach pinrec $pins {
        lassign $pinrec p lx1 ly1 lx2 ly2
        set lx1 [expr {$lx1 + $X0}]; set lx2 [expr {$lx2 + $X0}]
        set ly1 [expr {$ly1 + $Y0}]; set ly2 [expr {$ly2 + $Y0}]
        set d [expr {3.0 + 2.5 * $k}]
        incr k
        lassign [dict get $ota_drop $p] net xd yd wd
        if {$wd eq {}} { set wd 1.0 }
        # the pin's edge: the nearest side of the cell, within 2 um
        set gaps [list [expr {$lx1 - $bx1}] L [expr {$bx2 - $lx2}] R [expr {$ly1 - $by1}] B [expr {$by2 - $ly2}] T]
        set edge {}
        set best 1e9
        foreach {g e} $gaps { if {$g < $best} { set best $g; set edge $e } }
        if {$best > 2.0} { error "ota: pin $p lies $best um inside the cell's edge" }
        set xm [expr {($lx1 + $lx2) / 2.0}]; set ym [expr {($ly1 + $ly2) / 2.0}]
        set wx [expr {max(2.0, $lx2 - $lx1)}]; set wy [expr {max(2.0, $ly2 - $ly1)}]
        set xl [expr {$bx1 - $d}]; set xr [expr {$bx2 + $d}]
        set ylo [expr {$by1 - $d}]; set yhi [expr {$by2 + $d}]
        set routed [expr {$net ne "VBP" && $net ne "VBN"}]
        switch $edge {
            L { pt metal2 $xl [expr {$ym - $wy/2}] [expr {$lx1 + 0.5}] [expr {$ym + $wy/2}]; set end [list $xl $ym]
                set path [list $xl $ym $xl $ylo] }
            R { pt metal2 [expr {$lx2 - 0.5}] [expr {$ym - $wy/2}] $xr [expr {$ym + $wy/2}]; set end [list $xr $ym]
                set path [list $xr $ym $xr $ylo] }
            B { pt metal2 [expr {$xm - $wx/2}] $ylo [expr {$xm + $wx/2}] [expr {$ly1 + 0.5}]; set end [list $xm $ylo]
                set path [list $xm $ylo] }
            T { pt metal2 [expr {$xm - $wx/2}] [expr {$ly2 - 0.5}] [expr {$xm + $wx/2}] $yhi; set end [list $xm $yhi]
                set path [list $xm $yhi $xl $yhi $xl $ylo] }
        }
        if {!$routed} {
            # bias inputs that the core only labels: the stub carries the port
            lassign $end xe ye
            set label_at($net) [list [expr {$xe - 0.5}] [expr {$ye - 0.5}] [expr {$xe + 0.5}] [expr {$ye + 0.5}] metal2]
            continue
        }
        if {$edge eq "L" || $edge eq "R"} { v23 {*}$end } else { v2 {*}$end }
        # along the ring to the bottom side, then along it to the drop
        lappend path $xd $ylo
        set pts $path
        for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
            lassign [lrange $pts $i [expr {$i + 3}]] x1_ y1_ x2_ y2_
            if {$x1_ == $x2_ && $y1_ == $y2_} continue
            if {$y1_ == $y2_} {
                hw metal3 [expr {min($x1_,$x2_) - 0.5}] [expr {max($x1_,$x2_) + 0.5}] $y1_ 1.0
                lappend hsegs [list $net $y1_ [expr {min($x1_,$x2_)}] [expr {max($x1_,$x2_)}] 1.0]
            } else {
                vw metal4 $x1_ [expr {min($y1_,$y2_) - 0.5}] [expr {max($y1_,$y2_) + 0.5}] 1.0
                lappend vsegs [list $net $x1_ [expr {min($y1_,$y2_)}] [expr {max($y1_,$y2_)}] 1.0]
            }
            if {$i > 0} { v3 $x1_ $y1_ }
        }
        # the drop onto the net (metal4)
        vw metal4 $xd $yd [expr {$ylo + 0.5}] $wd
        v3 $xd $ylo
        lappend vsegs [list $net $xd $yd $ylo $wd]
    }
    # Tracks of different nets on one layer must keep 1 um between their edges.
    # A phase may run 0.5 um from its bar, as the pair does in the columns.
    foreach segs [list $hsegs $vsegs] {
        foreach a $segs {
            foreach b $segs {
                lassign $a na ca lo_a hi_a wa
                lassign $b nb cb lo_b hi_b wb
                set gap [expr {[lsort [list $na $nb]] eq {P1 P1B} ? 0.5 : 1.0}]
                if {$na ne $nb && abs($ca - $cb) < ($wa + $wb) / 2.0 + $gap && $lo_a < $hi_b + 2.0 && $lo_b < $hi_a + 2.0} {
                    error "ota hookup: tracks of $na and $nb meet near $ca"
                }
            }
        }
    }
} else {
    puts "core.tcl: layout/ota.tcl not found, the amplifier is left out"
}

# ports
# in the schematic's order: VDD VSS VCM SENSE OUT REFD VBP VBN P1 P1B P1E P1EB P2 P2B
proc colpin {name c} {
    global col
    pin $name metal4 [expr {$col($c) - 0.3}] 0 [expr {$col($c) + 0.3}] 1.0
}
colpin VDD VDD
colpin VSS VSSa
colpin VCM VCM
pin SENSE metal4 [expr {$xSenseSpine - 0.5}] [expr {$ySenseLo + 1.0}] [expr {$xSenseSpine + 0.5}] [expr {$ySenseLo + 2.0}]
pin OUT metal4 [expr {$col(OUT) - 0.5}] [expr {$ybank1 - 1.0}] [expr {$col(OUT) + 0.5}] $ybank1
pin REFD metal3 [expr {$xRefdSpine - 0.5}] 0 [expr {$xRefdSpine + 0.5}] 1.0
foreach v {VBP VBN} xo {2.0 6.0} {
    if {$label_at($v) ne {}} {
        lassign $label_at($v) x1 y1 x2 y2 layer
    } else {
        # no amplifier: a piece of metal carries the port
        set x1 [expr {$col(VDD) + $xo}]; set x2 [expr {$x1 + 1.0}]
        set y1 0; set y2 2.0; set layer metal2
        pt metal2 $x1 $y1 $x2 $y2
    }
    pin $v $layer $x1 $y1 $x2 $y2
}
foreach c {P1 P1B P1E P1EB P2 P2B} { colpin $c $c }

select top cell
puts "core bbox [box values]"
file mkdir build
gds write build/core.gds
quit -noprompt
