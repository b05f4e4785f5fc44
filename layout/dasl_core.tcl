# DASL drawn core: cascode24, cascode77, bias_switch and output_buffer, one GDS each in build/gds.
# Run from the project root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dasl_core.tcl
# Units are um. npn13G2 is the kit's fixed cell; rppd, cap_cmim and the MOS come from Magic's generators.

# Unit counts: {input cascode reference} units, and the reference base resistors.
# One or two cascode units stand over each input unit.
set rows(cascode77) {8 8 2}
set rows(cascode24) {4 8 2}
set nrref(cascode77) 8
set nrref(cascode24) 4
# Output buffer: {common-emitter common-base reference} units, and its MOS
# rows (name type w(finger) l nf S D G, see the bias switch)
set rows(output_buffer) {5 5 2}
set buffer_mos {
    Mmirror   p 40 1 33  vcc rbias gate
    Mdiode    p 40 1 3   vcc gate gate
    Msample   p 5 1 8    vcc sense pbias
    Msense    n 40 1 2   gnd sense sense
    Mgain     n 40 1 6   gnd gate sense
    Mdetect   n 10 0.5 4 gnd off rbase
}
set PX 6.7      ;# npn13G2 pitch in the input row (pSD boxes abut, substrate taps between)
set out_dir build/gds

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# ---- drawing helpers; org shifts everything drawn
set org {0 0}
proc rect {layer x1 y1 x2 y2} {
    lassign $::org dx dy
    box values [expr {min($x1,$x2)+$dx}] [expr {min($y1,$y2)+$dy}] [expr {max($x1,$x2)+$dx}] [expr {max($y1,$y2)+$dy}]
    paint $layer
}
# a via (or a stack of them) centred on x y, s wide
proc via {x y types {s 0.5}} {
    foreach t $types { rect $t [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }
}
proc pin {name layer x y} {
    lassign $::org dx dy
    box values [expr {$x+$dx}] [expr {$y+$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    label $name c $layer
}
proc place {cell x y {orient 0}} {
    lassign $::org dx dy
    set x [expr {$x+$dx}]; set y [expr {$y+$dy}]
    box values $x $y $x $y
    if {$orient eq "v"} { getcell $cell v child 0 0 parent $x $y } else { getcell $cell child 0 0 parent $x $y }
}
# a Magic generator cell, made once for each parameter set; returns its name
proc device {gen params} {
    global made
    if {[info exists made($gen,$params)]} { return $made($gen,$params) }
    box values 0 0 0 0
    magic::gencell sg13g2::$gen tmpinst {*}$params
    set def [instance list celldef tmpinst]
    select cell tmpinst; delete; select clear
    if {$gen eq "rppd"} {       ;# EXTBlock (111/0) over the body and heads, which Magic leaves out
        set w [dict get $params w]; set l [dict get $params l]
        set here [cellname list self]
        load $def
        box values [expr {-$w/2.0-0.18}] [expr {-$l/2.0-0.61}] [expr {$w/2.0+0.18}] [expr {$l/2.0+0.61}]
        units internal; property MASKHINTS_EXTBLOCK [box values]; units microns
        load $here
    }
    return [set made($gen,$params) $def]
}
# a Metal2 jumper between two rppd end pads
proc jump {xa xb y} { rect m2 [expr {$xa-0.43}] [expr {$y-0.185}] [expr {$xb+0.43}] [expr {$y+0.185}] }
# substrate tap between npn13G2 rings (x: gap centre, y: row centre)
proc subtap {x y} { rect psc [expr {$x-0.2}] [expr {$y-0.7}] [expr {$x+0.2}] [expr {$y+0.7}] }
# a row of units: dummy, units, references, units, dummy, with substrate
# taps between; returns the x of every unit, of the units, of the references
# and of the gaps between neighbouring units
proc unit_row {nunit nref} {
    global PX
    set nl [expr {$nunit/2}]
    set kinds [concat D [lrepeat $nl U] [lrepeat $nref R] [lrepeat [expr {$nunit-$nl}] U] D]
    set n0 [llength $kinds]
    set xs {}; set xu {}; set xr {}; set xgap {}
    for {set i 0} {$i < $n0} {incr i} {
        set x [expr {($i - ($n0-1)/2.0)*$PX}]
        lappend xs $x
        place npn13G2 $x 0
        if {$i} { subtap [expr {$x-3.35}] 0.025 }
        switch [lindex $kinds $i] { U {lappend xu $x} R {lappend xr $x} }
        if {[lindex $kinds $i] eq "U" && [lindex $kinds $i-1] eq "U"} { lappend xgap [expr {$x-3.35}] }
    }
    return [list $xs $xu $xr $xgap]
}
# stacked pairs: each lower unit's C straight up to the E of the unit above
# (up to ytop), joined on Metal3 at yj; E of the lower unit down to the emitter strap
proc pair_links {xs ytop yj} {
    foreach x $xs {
        rect m1 [expr {$x-0.15}] 1.02 [expr {$x+0.15}] 1.56
        via $x 1.41 via1 0.3
        rect m2 [expr {$x-0.15}] 1.26 [expr {$x+0.15}] $ytop
        via $x $yj via2 0.3
        via $x 0 via2 0.5
    }
    rect m3 [expr {[lindex $xs 0]-0.15}] [expr {$yj-0.1}] [expr {[lindex $xs end]+0.15}] [expr {$yj+0.1}]
    pin mid m3 [lindex $xs 0] $yj
}
# bases of a row joined on Metal1 along each half, both halves down to yin
proc base_halves {xa xl xr1 xb yin} {
    rect m1 [expr {$xa-0.925}] -1.25 [expr {$xl+0.925}] -1.01
    rect m1 [expr {$xr1-0.925}] -1.25 [expr {$xb+0.925}] -1.01
    foreach x [list $xl $xr1] {
        rect m1 [expr {$x-0.3}] -1.25 [expr {$x+0.3}] [expr {$yin-0.3}]
        via $x $yin {via1 via2} 0.6
    }
}
# end dummies: C, B, E tied on Metal1 to the substrate taps and down to yg
proc dummies {xs yg} {
    foreach x $xs {
        rect m1 [expr {$x-3.55}] -1.26 [expr {$x+3.55}] 1.26
        rect m1 [expr {$x-0.3}] -1.26 [expr {$x+0.3}] [expr {$yg-0.3}]
        via $x $yg via1 0.6
    }
}

# ---- npn13G2 pins, relative to the unit's origin (upright; a flipped unit mirrors y)
# E: Metal1/Metal2 pad at 0; B: Metal1 strip at y -1.25..-1.01; C: Metal1 strip at y 1.02..1.26

# ---- the cascode cell
proc cascode {name} {
    global rows nrref PX out_dir made
    lassign $rows($name) nin ncas nref
    set stack [expr {$ncas/$nin}]
    if {$stack*$nin != $ncas || $stack < 1 || $stack > 2} {
        error "$name: $ncas common-base units do not stack on $nin input units"
    }
    array unset made           ;# fresh device cells for each GDS
    load $name
    # input row: dummy, inputs, references, inputs, dummy
    set nl [expr {$nin/2}]
    set YIN -4.4; set YG -5.8                      ;# in bus, gnd bus
    set YC 6.21; set YU [expr {$YC+6.66}]          ;# common-base rows, rings shared with the row below
    set YJ 3.3                                     ;# mid join, over the shared ring
    lassign [unit_row $nin $nref] xs xi xr xgap
    set x0 [lindex $xs 0]; set x1 [lindex $xs end]
    set xa [lindex $xi 0]; set xb [lindex $xi end]
    # common-base units over each input unit: the lower upright, the upper flipped
    set ytop [expr {$stack == 2 ? $YU : $YC}]
    foreach x $xi {
        place npn13G2 $x $YC
        if {$stack == 2} { place npn13G2 $x $YU v }
    }
    foreach x $xgap {
        subtap $x [expr {$YC+0.025}]
        if {$stack == 2} { subtap $x [expr {$YU-0.025}] }
    }
    pair_links $xi $ytop $YJ
    # in: bases joined on Metal1 along each half, the halves on Metal3 under the references
    set xl [lindex $xi [expr {$nl-1}]]; set xr1 [lindex $xi $nl]
    base_halves $xa $xl $xr1 $xb $YIN
    rect m3 [expr {$xl-0.4}] [expr {$YIN-0.4}] [expr {$xr1+0.4}] [expr {$YIN+0.4}] ;# in bus
    rect m3 [expr {$xa-0.6}] -0.6 [expr {$xb+0.6}] 0.6                           ;# emitter strap
    pin emit m3 0 0
    pin in m3 [expr {$xl+1.5}] $YIN
    dummies [list $x0 $x1] $YG
    rect m2 [expr {$x0-0.4}] [expr {$YG-0.4}] [expr {$x1+0.4}] [expr {$YG+0.4}] ;# gnd bus
    pin gnd m2 [expr {$x0+1.5}] $YG
    # reference units: C, B, E joined; bias up from the first, refbase from the last
    set ra [lindex $xr 0]; set rb [lindex $xr end]
    rect m1 [expr {$ra-0.975}] 1.02 [expr {$rb+0.975}] 1.26
    rect m1 [expr {$ra-0.925}] -1.25 [expr {$rb+0.925}] -1.01
    rect m2 [expr {$ra-0.5}] -0.5 [expr {$rb+0.5}] 0.5
    rect m1 [expr {$ra-0.3}] 1.02 [expr {$ra+0.3}] 2.3
    via $ra 1.95 {via1 via2 via3} 0.5                          ;# bias, C
    rect m2 [expr {$ra-0.4}] -0.77 [expr {$ra+0.4}] $YG         ;# gnd, E
    rect m1 [expr {$rb-0.3}] -2.3 [expr {$rb+0.3}] -1.01
    via $rb -1.95 {via1 via2 via3} 0.5                          ;# refbase, B
    # resistors below: Rfeed2 Rfeed1 | Rref1..n, bias between Rfeed1 and Rref1 under the bias line
    set res [device rppd {w 1 l 9.4 bar 0}]
    set RP 2.12; set yr -12.9; set yt [expr {$yr+4.94}]; set yb [expr {$yr-4.94}]
    set nres [expr {$nrref($name)+2}]
    set xrs {}
    for {set k 0} {$k < $nres} {incr k} {
        set x [expr {$ra + ($k - 1.5)*$RP}]
        lappend xrs $x
        place $res $x $yr
    }
    # xrs: 0 Rfeed2, 1 Rfeed1, 2.. Rref1..; bias at the tops of 1 and 2
    jump [lindex $xrs 1] [lindex $xrs 2] $yt                      ;# bias
    jump [lindex $xrs 0] [lindex $xrs 1] $yb                      ;# feed
    for {set k 2} {$k < $nres-1} {incr k} {
        jump [lindex $xrs $k] [lindex $xrs $k+1] [expr {$k % 2 ? $yt : $yb}]
    }
    set xbias [expr {([lindex $xrs 1]+[lindex $xrs 2])/2}]
    rect m4 [expr {$ra-0.4}] 2.2 [expr {$ra+0.4}] $yt
    rect m4 [expr {$ra-0.4}] [expr {$yt-0.4}] [expr {$xbias+0.4}] [expr {$yt+0.4}]
    via $xbias $yt {via2 via3} 0.5
    pin bias m4 $ra 1.0
    # in: top of Rfeed2 up to the in bus
    set xf [lindex $xrs 0]
    via $xf $yt via2 0.5
    rect m3 [expr {$xf-0.3}] $yt [expr {$xf+0.3}] $YIN
    # refbase: the chain's end
    set xe [lindex $xrs end]; set ye [expr {$nrref($name) % 2 ? $yb : $yt}]
    via $xe $ye {via2 via3} 0.5
    rect m4 [expr {$rb-0.4}] -1.95 [expr {$rb+0.4}] [expr {$yr}]
    rect m4 [expr {$rb-0.4}] [expr {$yr-0.4}] [expr {$xe+0.4}] [expr {$yr+0.4}]
    rect m4 [expr {$xe-0.4}] $yr [expr {$xe+0.4}] [expr {$ye + ($ye > $yr ? 0.4 : -0.4)}]   ;# covers the via, no notch beside the refbase line
    # out: strap along the top of the lower common-base row, the upper row's C down to it
    rect m1 [expr {$xa-0.975}] [expr {$YC+1.02}] [expr {$xb+0.975}] [expr {$YC+1.26}]
    if {$stack == 2} {
        foreach x $xi { rect m1 [expr {$x+0.6}] [expr {$YC+1.02}] [expr {$x+0.8}] [expr {$YU-1.02}] }
    }
    pin out m1 $xa [expr {$YC+1.14}]
    # vcc: base bars of the common-base rows, joined on Metal3 at the right
    set xV [expr {$xb+4.0}]; set yV [expr {$YC-1.13}]
    rect m1 [expr {$xa-0.925}] [expr {$YC-1.25}] [expr {$xV+0.3}] [expr {$YC-1.01}]
    via $xV $yV {via1 via2} 0.6
    if {$stack == 2} {
        rect m1 [expr {$xa-0.925}] [expr {$YU+1.01}] [expr {$xV+0.3}] [expr {$YU+1.25}]
        via $xV [expr {$YU+1.13}] {via1 via2} 0.6
        rect m3 [expr {$xV-0.4}] [expr {$yV-0.3}] [expr {$xV+0.4}] [expr {$YU+1.43}]
    }
    pin vcc m3 $xV $yV
    # Cbase, vcc (top plate) to gnd, right of the rows
    set cap [device cap_cmim {w 36 l 36 wmax 36 lmax 36}]
    set xcap [expr {$x1 + 3.35 + 3 + 18.6 + 5}]; set ycap 2.0
    place $cap $xcap $ycap
    set xv5 [expr {$xcap-18.6-2.5}]
    rect m3 [expr {$xV-0.4}] [expr {$yV-0.4}] [expr {$xv5+0.4}] [expr {$yV+0.4}]
    via $xv5 $yV {via3 via4} 0.6
    rect m5 [expr {$xv5-1.0}] [expr {$yV-1.0}] [expr {$xv5+1.0}] [expr {$yV+1.0}]
    via $xv5 $yV via5 1.0
    rect metal6 [expr {$xv5-1.5}] [expr {$yV-1.5}] [expr {$xcap-15}] [expr {$yV+1.5}]
    set xg5 [expr {$xcap-20.8}]
    rect m2 [expr {$x1-0.4}] [expr {$YG-0.4}] [expr {$xg5+0.3}] [expr {$YG+0.4}]
    via $xg5 $YG {via2 via3 via4} 0.6
    rect m5 [expr {$xg5-0.4}] [expr {$YG-0.4}] [expr {$xcap-18.0}] [expr {$YG+0.4}]
    select top cell
    gds write $out_dir/$name.gds
}

# ---- MOS rows in one column; S/D bars (Metal2) run left to Metal3 net
# tracks, gates right to theirs; Metal4 joins a net's two tracks.
# name type w(finger) l nf S D G. Every finger is a device of its own in the
# extracted netlist, and 200 fingers of 5 um made the two switches most of
# the whole IP's equations and CPU, so the mirror pairs are drawn in wide
# fingers of 40 um. A pmos row that tall needs well ties at its sides too,
# so that no part of it is over 20 um from one (LU.a). Msample keeps the
# 5 um finger of the PTAT cell's pmos that it copies.
set mos {
    Mmirror   p 40 1 30 vcc bias gate
    Mdiode    p 40 1 3  vcc gate gate   Msample   p 5 1 8  vcc sense pgate
    Mpullup1  p 2 0.4 1 vcc pgate en   Mpullup2  p 4 0.4 1 vcc gate en
    Msense    n 40 1 2 gnd sense sense Msink     n 40 1 6 gnd gate sense
    Mpass     n 4 0.45 1 pbias pgate en
    Mpulldown n 1 0.45 1 gnd sense en_b
    Mhold     n 3 0.45 4 gnd in en_b
}
set tracksL {in pbias vcc bias gate sense pgate gnd}
set tracksR {gate sense pgate en en_b}

# a via2 onto a net's track; each track spans only its own connections
proc tap {side n y} {
    global tl tr span
    set x [expr {$side eq "L" ? $tl($n) : $tr($n)}]
    via $x $y via2 0.6
    lappend span($side,$n) $y
}
# a Metal4 feed from x y onto a net's track, in the coordinates of org
proc feed {side n x y} {
    global tl tr span org
    set xt [expr {($side eq "L" ? $tl($n) : $tr($n)) - [lindex $org 0]}]
    rect m4 [expr {min($x,$xt)-0.3}] [expr {$y-0.3}] [expr {max($x,$xt)+0.3}] [expr {$y+0.3}]
    via $xt $y via3 0.6
    lappend span($side,$n) [expr {$y + [lindex $org 1]}]
}

# a tie strip 0.8 um wide from x, below the tie across the column at ytie
# down to about ylow: 0.34 n - 0.02 long, since Magic packs its contact cuts
# at a 0.34 pitch with less than the 0.07 enclosure of Cnt.c at the ends
proc side_strip {layer x ytie ylow} {
    set cuts [expr {int(($ytie - 1.1 - $ylow + 0.02) / 0.34)}]
    rect $layer $x [expr {$ytie - 1.1 - (0.34*$cuts - 0.02)}] [expr {$x+0.8}] [expr {$ytie-1.1}]
}
# the strip left of the rows, joined on Metal1 to the left end of the tie at ytie
proc left_tie {layer ytie ylow} {
    global XM
    side_strip $layer [expr {-$XM-2.2}] $ytie $ylow
    rect m1 [expr {-$XM-2.2}] [expr {$ytie-1.1}] [expr {-$XM-1.4}] [expr {$ytie+0.3}]
    rect m1 [expr {-$XM-1.4}] [expr {$ytie-0.3}] [expr {-$XM}] [expr {$ytie+0.3}]
}

# the rows from y = 0 down, with their ties and the joins above them;
# returns the y of the bottom tie
proc mos_rows {mos tracksL tracksR} {
    global tl tr span XM
    array unset span; array unset tl; array unset tr
    # A pmos row over 36 um wide is split into rows of nearly equal fingers,
    # so that its middle stays within 20 um of a side tie (LU.a)
    set rows {}
    foreach {name type w l nf s d g} $mos {
        set k [expr {$type eq "p" ? int(ceil($nf*($l + 0.38)/36.0)) : 1}]
        for {set i 0} {$i < $k} {incr i} { lappend rows $name $type $w $l [expr {($nf + $i)/$k}] $s $d $g }
    }
    set mos $rows
    # Ties span 2 XM = 0.34 n - 0.02 (see the side ties), enough for the
    # widest row and its right-hand side tie
    set widest 0
    foreach {name type w l nf s d g} $mos { set widest [expr {max($widest, $nf*($l + 0.38))}] }
    set XM [expr {(0.34*ceil(($widest + 2.42)/0.34) - 0.02)/2.0}]
    set i 0; foreach n $tracksL { set tl($n) [expr {-$XM-3-1.6*$i}]; incr i }
    set i 0; foreach n $tracksR { set tr($n) [expr {$XM+3+1.6*$i}]; incr i }
    set y 0; set prev {}; set top 3.0
    foreach {name type w l nf s d g} $mos {
        if {$prev eq "p" && $type eq "n"} {      ;# well ties between the P and N rows
            set ytap [expr {$y - 2.0}]
            rect nwell [expr {-$XM-2.6}] [expr {$ytap-1.2}] [expr {$XM+1.5}] $top
            rect nsc [expr {-$XM}] [expr {$ytap-0.5}] [expr {$XM}] [expr {$ytap+0.5}]
            via [expr {-$XM+0.3}] $ytap via1 0.5
            rect m2 $tl(vcc) [expr {$ytap-0.3}] [expr {-$XM+0.55}] [expr {$ytap+0.3}]
            tap L vcc $ytap
            set y [expr {$ytap - 5.0}]
            rect psc [expr {-$XM}] [expr {$y+0.5}] [expr {$XM}] [expr {$y+1.5}]
            via [expr {-$XM+0.3}] [expr {$y+1.0}] via1 0.5
            rect m2 $tl(gnd) [expr {$y+0.7}] [expr {-$XM+0.55}] [expr {$y+1.3}]
            tap L gnd [expr {$y+1.0}]
            set ntie [expr {$y + 1.0}]
            set y [expr {$y - 1.0}]
        }
        if {$type eq "p"} {                     ;# an n-well tie above each P row (LU.a)
            set ytap [expr {$y - 0.9}]
            set rowtap $ytap
            rect nsc [expr {-$XM}] [expr {$ytap-0.5}] [expr {$XM}] [expr {$ytap+0.5}]
            via [expr {-$XM+0.3}] $ytap via1 0.5
            rect m2 $tl(vcc) [expr {$ytap-0.3}] [expr {-$XM+0.55}] [expr {$ytap+0.3}]
            tap L vcc $ytap
            set y [expr {$ytap - 0.9}]
        }
        set yc [expr {$y - $w/2.0 - 1.35}]
        set gen [expr {$type eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
        set p [expr {$l + 0.38}]; set X [expr {$nf*$p/2.0}]; set h [expr {$w/2.0}]
        set x0 [expr {-$XM + $X}]                  ;# left-aligned, near the S/D tracks
        place [device $gen [list w $w l $l nf $nf conn_gates 1 viagate 0 guard 0]] $x0 $yc
        # S strips up to the S bar, D strips down to the D bar
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x0 + ($k - $nf/2.0)*$p}]
            if {$k % 2} { rect m2 [expr {$xk-0.1}] $yc [expr {$xk+0.1}] [expr {$yc+$h+0.75}]
            } else { rect m2 [expr {$xk-0.1}] [expr {$yc-$h-0.75}] [expr {$xk+0.1}] $yc }
        }
        set ys [expr {$yc+$h+0.75}]; set yd [expr {$yc-$h-0.75}]; set xe [expr {$x0+$X}]
        if {$type eq "p" && $w > 20} {          ;# side ties, joined to the tie above on Metal1
            left_tie nsc $rowtap [expr {$yc - $h - 0.2}]
            side_strip nsc [expr {$xe+1.6}] $rowtap [expr {$yc - $h - 0.2}]
            rect m1 [expr {$xe+1.6}] [expr {$rowtap-1.1}] [expr {$xe+2.4}] [expr {$rowtap-0.5}]
        }
        if {$type eq "n" && $w > 20} {          ;# under the side tie below (LU.b)
            if {$xe + $XM + 1.4 > 19} { error "mos_rows: $name is too wide for one side tie" }
            set nlow [expr {$yc - $h - 0.2}]
        }
        rect m2 $tl($s) [expr {$ys-0.3}] [expr {$xe+0.1}] [expr {$ys+0.3}]
        rect m2 $tl($d) [expr {$yd-0.3}] [expr {$xe+0.1}] [expr {$yd+0.3}]
        tap L $s $ys
        tap L $d $yd
        # gate bars joined at the right, out on Metal2
        rect m1 [expr {$xe-0.2}] [expr {$yc+$h+0.14}] [expr {$xe+0.9}] [expr {$yc+$h+0.30}]
        rect m1 [expr {$xe-0.2}] [expr {$yc-$h-0.30}] [expr {$xe+0.9}] [expr {$yc-$h-0.14}]
        rect m1 [expr {$xe+0.5}] [expr {$yc-$h-0.30}] [expr {$xe+0.9}] [expr {$yc+$h+0.30}]
        via [expr {$xe+0.7}] $yc via1 0.4
        rect m2 [expr {$xe+0.5}] [expr {$yc-0.2}] $tr($g) [expr {$yc+0.2}]
        tap R $g $yc
        set y [expr {$yd - 0.45}]
        set prev $type
    }
    # nmos rows 40 um tall leave their middles over 20 um from the ties across
    # the column (LU.b): a substrate tie strip runs down their left side from
    # the tie above the nmos rows, cut to 0.34 n - 0.02 like the n-well strips,
    # and joined to that tie on Metal1
    if {[info exists nlow]} { left_tie psc $ntie $nlow }
    set bot [expr {$y - 1.0}]
    rect psc [expr {-$XM}] [expr {$bot-0.5}] [expr {$XM}] [expr {$bot+0.5}]
    via [expr {-$XM+0.3}] $bot via1 0.5
    rect m2 $tl(gnd) [expr {$bot-0.3}] [expr {-$XM+0.55}] [expr {$bot+0.3}]
    tap L gnd $bot
    # join the nets that have a track on each side, above the rows
    set yj [expr {$top+1.5}]
    foreach n $tracksR {
        if {$n ni $tracksL} continue
        via $tl($n) $yj via3 0.6; via $tr($n) $yj via3 0.6
        lappend span(L,$n) $yj; lappend span(R,$n) $yj
        rect m4 [expr {$tl($n)-0.3}] [expr {$yj-0.3}] [expr {$tr($n)+0.3}] [expr {$yj+0.3}]
        set yj [expr {$yj+1.2}]
    }
    return $bot
}

# the tracks, each from its lowest to its highest connection
proc mos_tracks {} {
    global tl tr span
    foreach key [array names span] {
        lassign [split $key ,] side n
        set ys [lsort -real $span($key)]
        set x [expr {$side eq "L" ? $tl($n) : $tr($n)}]
        set hi [expr {max([lindex $ys end], [lindex $ys 0]+1.5)}]
        rect m3 [expr {$x-0.4}] [expr {[lindex $ys 0]-0.4}] [expr {$x+0.4}] [expr {$hi+0.4}]
    }
}

proc bias_switch {} {
    global mos tracksL tracksR made out_dir tl tr span
    array unset made
    load bias_switch
    set bot [mos_rows $mos $tracksL $tracksR]
    # Cbias, bias (top plate) to gnd, left of the tracks
    set cap [device cap_cmim {w 30 l 30}]
    set xcap [expr {$tl([lindex $tracksL end]) - 3 - 4 - 15.6}]; set ycap [expr {$bot + 16}]
    place $cap $xcap $ycap
    set xv5 [expr {$xcap+15.6+2.5}]; set yb [expr {$ycap+8}]; set yg [expr {$ycap-8}]
    via $tl(bias) $yb via3 0.6; lappend span(L,bias) $yb
    rect m4 [expr {$xv5-0.3}] [expr {$yb-0.3}] $tl(bias) [expr {$yb+0.3}]
    via $xv5 $yb via4 0.6
    rect m5 [expr {$xv5-1.0}] [expr {$yb-1.0}] [expr {$xv5+1.0}] [expr {$yb+1.0}]
    via $xv5 $yb via5 1.0
    rect metal6 [expr {$xcap+12}] [expr {$yb-1.5}] [expr {$xv5+1.5}] [expr {$yb+1.5}]
    via $tl(gnd) $yg via3 0.6; lappend span(L,gnd) $yg
    rect m4 [expr {$xv5-0.3}] [expr {$yg-0.3}] $tl(gnd) [expr {$yg+0.3}]
    via $xv5 $yg via4 0.6
    rect m5 [expr {$xcap+15}] [expr {$yg-0.4}] [expr {$xv5+0.3}] [expr {$yg+0.4}]
    mos_tracks
    foreach n {bias in pbias vcc gnd} { pin $n m3 $tl($n) [expr {[lindex [lsort -real $span(L,$n)] 0]+1.0}] }
    foreach n {en en_b} { pin $n m3 $tr($n) [expr {[lindex [lsort -real $span(R,$n)] 0]+1.0}] }
    select top cell
    gds write $out_dir/bias_switch.gds
}

# ---- output_buffer: the npn rows and their passives on top of a MOS column
# like the bias switch's. Local origin of the top part: centre of the
# common-emitter row. The coils (peaking, match) are outside.
proc output_buffer {} {
    global rows buffer_mos made out_dir tl tr span org
    lassign $rows(output_buffer) nout ncas nref
    if {$ncas != $nout} { error "output_buffer: $ncas common-base units do not stack on $nout units" }
    array unset made
    load output_buffer
    set org {0 0}
    set bot [mos_rows $buffer_mos {rbias vcc gate sense off gnd} {gate sense pbias rbase}]
    # the top part right of the column's outermost track
    set OX [expr {$tl(gnd)+37.0}]; set OY 58.0
    set org [list $OX $OY]

    # common-emitter row: dummy, units, references, units, dummy
    set nl [expr {$nout/2}]
    set YIN -4.4; set YG -5.8
    set Yc 6.21; set YJ 3.3                        ;# common-base row, mid join
    lassign [unit_row $nout $nref] xs xo xr xgap
    set x0 [lindex $xs 0]; set x1 [lindex $xs end]
    set xa [lindex $xo 0]; set xb [lindex $xo end]
    set xl [lindex $xo [expr {$nl-1}]]; set xr1 [lindex $xo $nl]
    set ra [lindex $xr 0]; set rb [lindex $xr end]
    # common-base row, one unit over each common-emitter unit on the shared ring
    foreach x $xo { place npn13G2 $x $Yc }
    foreach x $xgap { subtap $x [expr {$Yc+0.025}] }

    pair_links $xo $Yc $YJ
    rect m3 [expr {$xa-0.6}] -0.6 [expr {$xb+0.6}] 0.6                           ;# emitter strap
    # base: each half on Metal1, joined on Metal3 under the references
    base_halves $xa $xl $xr1 $xb $YIN
    rect m3 [expr {$xl-0.3}] [expr {$YIN-0.2}] [expr {$xr1+0.3}] [expr {$YIN+0.2}]
    dummies [list $x0 $x1] $YG
    # col: collectors joined on Metal1 over the row; vcc: bases joined below it
    rect m1 [expr {$xa-0.975}] [expr {$Yc+1.02}] [expr {$xb+0.975}] [expr {$Yc+1.26}]
    set xvl [expr {$x0-2.0}]
    # references: C, B, E joined; rbias up from the C bar, remit and rbase down
    rect m1 [expr {$ra-0.975}] 1.02 [expr {$rb+0.975}] 1.26
    rect m1 [expr {$ra-0.925}] -1.25 [expr {$rb+0.925}] -1.01
    rect m2 [expr {$ra-0.5}] -0.5 [expr {$rb+0.5}] 0.5
    set xE [expr {$ra-0.9}]; set xB [expr {($ra+$rb)/2.0}]; set xR [expr {$rb+0.9}]
    rect m1 [expr {$xB-0.3}] 1.02 [expr {$xB+0.3}] 2.3
    via $xB 1.95 {via1 via2 via3} 0.5
    rect m2 [expr {$xE-0.3}] -2.2 [expr {$xE+0.3}] -0.5
    via $xE -1.95 {via2 via3} 0.5
    rect m1 [expr {$xR-0.3}] -2.3 [expr {$xR+0.3}] -1.01
    via $xR -1.95 {via1 via2 via3} 0.5

    # Rref_base under rbase, Rfeed beside it; their lower ends are rbias
    set rref [device rppd {w 1 l 9.46 bar 0}]
    set rfeed [device rppd {w 1 l 3.62 bar 0}]
    set xF [expr {$xR-3.12}]
    set yRb [expr {-7.3-5.72}]; set ylow [expr {$yRb-4.97}]
    place $rref $xR $yRb
    place $rfeed $xF [expr {$ylow+2.05}]
    set yFt [expr {$ylow+4.1}]
    via $xR [expr {$yRb+4.97}] {via2 via3} 0.5
    jump $xF $xR $ylow
    set xj [expr {($xF+$xR)/2}]
    via $xj $ylow {via2 via3} 0.5
    rect m4 [expr {$xB-0.4}] [expr {$ylow-0.3}] [expr {$xj+0.3}] [expr {$ylow+0.3}]
    # base down to Rfeed and Mhold
    rect m3 [expr {$xF-0.3}] [expr {$YIN}] [expr {$xF+0.3}] $yFt
    via $xF $yFt via2 0.5
    # Cin under the base bus, in (top plate) to base; in labelled on the plate
    set cin [device cap_cmim {w 20 l 20}]
    set xcin [expr {$xR+1.06+1.1+10.6}]; set ycin [expr {-7.3-10.6}]
    place $cin $xcin $ycin
    via $xr1 $YIN {via3 via4} 0.6
    rect m5 [expr {$xr1-0.3}] [expr {$ycin+10.0}] [expr {$xr1+0.3}] $YIN
    rect metal6 [expr {$xcin+5}] [expr {$ycin-1.5}] [expr {$xcin+8}] [expr {$ycin+1.5}]
    pin in metal6 [expr {$xcin+6.5}] $ycin
    # Mhold between the remit and rbias lines, source up to the gnd bus
    set xh [expr {$xE+2.3}]; set yh -11.5
    place [device sg13_hv_nmos {w 4 l 0.45 nf 1 conn_gates 1 viagate 0 guard 0}] $xh $yh
    set xhs [expr {$xh-0.415}]; set xhd [expr {$xh+0.415}]
    rect m2 [expr {$xhs-0.1}] $yh [expr {$xhs+0.1}] $YG
    rect m2 [expr {$xhd-0.1}] [expr {$yh-0.2}] $xF [expr {$yh+0.2}]
    via $xF $yh via2 0.5
    set xhg [expr {$xh-1.2}]
    rect m1 [expr {$xhg-0.3}] [expr {$yh+2.14}] [expr {$xh+0.6}] [expr {$yh+2.30}]
    rect m1 [expr {$xhg-0.3}] [expr {$yh-2.30}] [expr {$xh+0.6}] [expr {$yh-2.14}]
    rect m1 [expr {$xhg-0.3}] [expr {$yh-2.30}] [expr {$xhg+0.3}] [expr {$yh+2.30}]
    via $xhg $yh {via1 via2 via3 via4} 0.6
    rect psc [expr {$xh-0.9}] [expr {$yh-3.9}] [expr {$xh+0.9}] [expr {$yh-3.1}]
    via $xhs [expr {$yh-3.5}] via1 0.4
    rect m2 [expr {$xhs-0.2}] [expr {$yh-3.7}] [expr {$xhs+0.2}] $yh

    # Remit left of Mhold, from the emitter strap; gnd end up to the gnd bus
    set remit [device rsil {w 20 l 7.3 bar 0 res_diff_spacing 0.6 end_spacing 0.6}]
    set xre [expr {$xE-1.0-10.56}]; set yre [expr {-7.3-4.56}]
    place $remit $xre $yre
    set xd [expr {max($xa, $xre)}]
    rect m3 [expr {$xd-0.4}] 0 [expr {$xd+0.4}] [expr {$yre+3.85}]
    via $xd [expr {$yre+3.85}] via2 0.6
    set xrg [expr {$xre-10.56-1.3}]
    rect m2 [expr {$xrg-0.4}] [expr {$yre-3.85-0.145}] [expr {$xre-9}] [expr {$yre-3.85+0.145}]
    rect m2 [expr {$xrg-0.4}] [expr {$yre-3.85-0.145}] [expr {$xrg+0.4}] $YG
    set xgt [expr {$tl(gnd)-$OX}]
    rect m2 [expr {$xgt-0.4}] [expr {$YG-0.4}] [expr {$x1+0.4}] [expr {$YG+0.4}] ;# gnd bus
    via $xgt $YG via2 0.6
    lappend span(L,gnd) [expr {$YG+$OY}]

    # Rref_emit under remit, gnd end out to the gnd track
    set rrem [device rsil {w 8 l 7.32 bar 0 res_diff_spacing 0.6 end_spacing 0.6}]
    set yee [expr {-19.7-4.57}]
    place $rrem $xE $yee
    via $xE [expr {$yee+3.86}] {via2 via3} 0.5
    rect m4 [expr {$xE-0.4}] -1.95 [expr {$xE+0.4}] [expr {$yee+3.86}]
    set yeg [expr {$yee-3.86}]
    rect m2 [expr {$xgt-0.4}] [expr {$yeg-0.145}] [expr {$xE+3.5}] [expr {$yeg+0.145}]
    via $xgt $yeg via2 0.6
    lappend span(L,gnd) [expr {$yeg+$OY}]

    # Cref, rbias (top plate) to gnd, left of Rref_emit
    set cref [device cap_cmim {w 20 l 20}]
    set xcr [expr {$xE-4.56-1.0-10.6}]; set ycr [expr {-17.5-10.6}]
    place $cref $xcr $ycr
    set xv5 [expr {$xcr+10.6+2.5}]
    rect m4 [expr {$xv5-0.3}] [expr {$ycr-0.3}] [expr {$xB+0.4}] [expr {$ycr+0.3}]
    via $xv5 $ycr via4 0.6
    rect m5 [expr {$xv5-1.0}] [expr {$ycr-1.0}] [expr {$xv5+1.0}] [expr {$ycr+1.0}]
    via $xv5 $ycr via5 1.0
    rect metal6 [expr {$xcr+7}] [expr {$ycr-1.5}] [expr {$xv5+1.5}] [expr {$ycr+1.5}]
    set ycg [expr {$ycr-8}]
    via $xgt $ycg {via3 via4} 0.6
    lappend span(L,gnd) [expr {$ycg+$OY}]
    rect m5 [expr {$xgt-0.4}] [expr {$ycg-0.4}] [expr {$xcr-10.0}] [expr {$ycg+0.4}]

    # the column's nets: vcc at the left, rbias and rbase from their lines
    set yfeed [expr {min($ycr-10.6, $ycin-10.6) - 2.0}]
    rect m1 [expr {$xvl-0.3}] [expr {$Yc-1.25}] [expr {$xb+0.925}] [expr {$Yc-1.01}]
    via $xvl [expr {$Yc-1.13}] {via1 via2 via3} 0.6
    rect m4 [expr {$xvl-0.3}] [expr {$Yc-1.13}] [expr {$xvl+0.3}] $yfeed
    feed L vcc $xvl $yfeed
    rect m4 [expr {$xB-0.4}] 1.95 [expr {$xB+0.4}] [expr {$yfeed-1.5}]
    feed L rbias $xB [expr {$yfeed-1.5}]
    rect m4 [expr {$xR-0.4}] -1.95 [expr {$xR+0.4}] [expr {$yfeed-3.0}]
    feed R rbase $xR [expr {$yfeed-3.0}]
    # off: Mhold's gate on Metal5 from its track
    set xot [expr {$tl(off)-$OX}]
    rect m5 [expr {$xot-0.3}] [expr {$yh-0.3}] [expr {$xhg+0.3}] [expr {$yh+0.3}]
    via $xot $yh {via3 via4} 0.6
    lappend span(L,off) [expr {$yh+$OY}]

    # Cbase, vcc (top plate) to gnd, right of the rows
    set cbase [device cap_cmim {w 20 l 20}]
    set xcb [expr {$x1+3.35+3.3+10.6}]; set ycb $Yc
    place $cbase $xcb $ycb
    set xv5 [expr {$xcb-10.6-2.5}]; set yv [expr {$Yc-1.13}]
    rect m1 [expr {$xb-0.3}] [expr {$Yc-1.25}] [expr {$xv5+0.3}] [expr {$Yc-1.01}]
    via $xv5 $yv {via1 via2 via3 via4} 0.6
    rect m5 [expr {$xv5-1.0}] [expr {$yv-1.0}] [expr {$xv5+1.0}] [expr {$yv+1.0}]
    via $xv5 $yv via5 1.0
    rect metal6 [expr {$xv5-1.5}] [expr {$yv-1.5}] [expr {$xcb-7}] [expr {$yv+1.5}]
    set xg5 [expr {$xcb-4.0}]
    rect m2 [expr {$x1-0.4}] [expr {$YG-0.4}] [expr {$xg5+0.3}] [expr {$YG+0.4}]
    via $xg5 $YG {via2 via3 via4} 0.6
    rect m5 [expr {$xg5-0.4}] [expr {$YG-0.4}] [expr {$xg5+0.4}] [expr {$ycb-10.0}]

    # Rcol over the references, Cshunt and Rshunt to its right
    set lrc 7.97; set hrc [expr {$lrc/2.0+0.2}]            ;# Rcol 15 ohm, ends hrc from its centre
    set rcol [device rsil [list w 4 l $lrc bar 0 res_diff_spacing 0.6 end_spacing 0.6]]
    set ycol [expr {$Yc+1.3}]
    set yrc [expr {$ycol+4.015+$hrc}]
    place $rcol $xB $yrc
    via $xB $ycol via1 0.5
    rect m2 [expr {$xB-0.3}] $ycol [expr {$xB+0.3}] [expr {$yrc-$hrc}]
    pin col m2 $xB [expr {$ycol+1.0}]
    rect m2 [expr {$xB-1.9}] [expr {$yrc+$hrc-0.145}] [expr {$xB+1.9}] [expr {$yrc+$hrc+0.145}]
    pin rtop m2 $xB [expr {$yrc+$hrc}]
    set csh [device cap_cmim {w 11.5 l 11.5}]
    set xcs [expr {$xB+2.56+1.0+6.35}]; set ycs [expr {$Yc+3.78+0.5+6.35}]
    place $csh $xcs $ycs
    via $xcs $ycol {via1 via2 via3 via4} 0.5
    rect m5 [expr {$xcs-1.0}] [expr {$ycol-1.0}] [expr {$xcs+1.0}] [expr {$ycol+1.0}]
    via $xcs $ycol via5 1.0
    rect metal6 [expr {$xcs-1.5}] [expr {$ycol-1.5}] [expr {$xcs+1.5}] [expr {$ycs-3.0}]
    set rsh [device rppd {w 1 l 7.45 bar 0}]
    set xrs [expr {$xcs+6.35+1.0+1.06}]; set yrs [expr {$Yc+3.78+0.5+4.715}]
    place $rsh $xrs $yrs
    set yst [expr {$yrs+3.965}]; set ysb [expr {$yrs-3.965}]
    via $xrs $yst {via2 via3 via4} 0.5
    rect m5 [expr {$xcs+5.0}] [expr {$yst-0.4}] [expr {$xrs+0.4}] [expr {$yst+0.4}]
    set xg6 [expr {$xcb-10.6-1.4}]
    rect m2 [expr {$xrs-0.43}] [expr {$ysb-0.185}] [expr {$xg6+0.3}] [expr {$ysb+0.185}]
    via $xg6 $ysb {via2 via3 via4} 0.6
    rect m5 [expr {$xg6-0.4}] [expr {$ysb-0.4}] [expr {$xcb-10.0}] [expr {$ysb+0.4}]

    # Cout, match (top plate) to out, above Cbase
    set cout [device cap_cmim {w 6.78 l 6.78}]
    set ycout [expr {$ycb+10.6+2.0+3.99}]
    place $cout $xcb $ycout
    rect metal6 [expr {$xcb-1.5}] $ycout [expr {$xcb+1.5}] [expr {$ycout+6.0}]
    pin match metal6 $xcb [expr {$ycout+5.0}]
    rect m5 [expr {$xcb+3.0}] [expr {$ycout-0.5}] [expr {$xcb+6.0}] [expr {$ycout+0.5}]
    pin out m5 [expr {$xcb+5.5}] $ycout

    # Rpullup left of the tracks: vcc at its top, off at its bottom
    set org {0 0}
    set rpu [device rppd {w 0.5 l 194 bar 0}]
    set xpu [expr {$tl(gnd)-3.0}]; set ypu [expr {2.0-97.24}]
    place $rpu $xpu $ypu
    foreach {n y} [list vcc [expr {$ypu+97.24}] off [expr {$ypu-97.24}]] {
        via $xpu $y {via2 via3} 0.5
        rect m4 [expr {$xpu-0.3}] [expr {$y-0.3}] [expr {$tl($n)+0.3}] [expr {$y+0.3}]
        via $tl($n) $y via3 0.6
        lappend span(L,$n) $y
    }
    mos_tracks
    foreach n {vcc gnd} { pin $n m3 $tl($n) [expr {[lindex [lsort -real $span(L,$n)] 0]+1.0}] }
    pin pbias m3 $tr(pbias) [expr {[lindex [lsort -real $span(R,pbias)] 0]+1.0}]
    select top cell
    gds write $out_dir/output_buffer.gds
}

if {[catch {
    file mkdir $out_dir
    cascode cascode77
    cascode cascode24
    bias_switch
    output_buffer
} err]} { puts stderr "layout/dasl_core.tcl: $err"; exit 1 }
quit -noprompt
