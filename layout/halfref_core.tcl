# Half-reference core: common-centroid MIM array, hold capacitors and switch rows

set builddir build/layout
source layout/lib.tcl

# Unit capacitors
#
# An active unit has its bottom plate reached on metal3 beside the top plate.
# A dummy keeps the generator's bottom contact and has its top plate tied to it.

proc mimcell {name dummy} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11.03 l 11.03}]
    if {$dummy} {
        rect m4 4.5 -1 6.0 1
    } else {
        box values 5.9um -5.7um 6.5um 5.7um
        erase via3
        erase m4
        rect m3 5.9 -5.715 6.445 5.715
    }
    save $name
}
mimcell mim_unit 0
mimcell mim_dummy 1
set topcell halfref_core
load halfref_core -silent

# Switch table, p side, listed from the centre outward: name type W L fingers {d g s}
# The n side is its mirror image with xp, vrefp, b1p..b4p, op and vhp renamed.
# The X switch sits at the outer end, so that X crosses the channels clear of op.
# A coupling from X, or from C4's floating plate, to op acts as a feedback capacitor
# in step 3. So the X switch has metal1 on a fifth of its fingers only, and the C4
# output switch has its source and drain metal at opposite ends of the fingers.
# For the same reason the C4 switches and their neighbours turn their quiet
# terminals (b4p, vrefp) toward each other.
# The native nfets stand in two groups per side (the phase-1 switches beside the
# short, the vcm and X switches at the outer end), so that their thick-oxide and
# native-implant areas merge instead of leaving narrow gaps between devices.
set nrow {
    {MHPn  nfet_03v3_nvt 16 0.5  4 {op p1 vhp}}
    {M1OPn nfet_03v3_nvt  8 0.5  2 {b1p p1 op}}
    {M2OPn nfet_03v3_nvt  8 0.5  2 {b2p p1 op}}
    {M3OPn nfet_01v8_lvt  6 0.15 2 {b3p s3 op}}
    {M4OPn nfet_01v8_lvt  6 0.15 2 {op s3e b4p} {viasrc +20 viadrn -20}}
    {M1RPn nfet_01v8_lvt 12 0.15 3 {vrefp s2 b1p}}
    {M2RPn nfet_01v8_lvt 12 0.15 3 {b2p s3 vrefp}}
    {M1CPn nfet_03v3_nvt  4 0.5  1 {b1p s3 vcm}}
    {M2CPn nfet_03v3_nvt  4 0.5  1 {b2p s2 vcm}}
    {M3CPn nfet_03v3_nvt  8 0.5  2 {b3p s2 vcm}}
    {M4CPn nfet_03v3_nvt  8 0.5  2 {b4p s2 vcm}}
    {M3PPn nfet_03v3_nvt  8 0.5  2 {b3p p1 vcm}}
    {MXPn  nfet_03v3_nvt  4 0.5  1 {op s2e -xp} {viasrc 20 viadrn 20}}
}
set prow {
    {M3OPp pfet_01v8_lvt 12 0.35 3 {op s3_b b3p}}
    {M4OPp pfet_01v8_lvt 12 0.35 3 {op s3e_b b4p} {viasrc +20 viadrn -20}}
    {M1RPp pfet_01v8_lvt 24 0.35 6 {vrefp s2_b b1p}}
    {M2RPp pfet_01v8_lvt 24 0.35 6 {vrefp s3_b b2p}}
    {M1CPp pfet_01v8_lvt 16 0.35 4 {vcm s3_b b1p}}
    {M2CPp pfet_01v8_lvt 16 0.35 4 {vcm s2_b b2p}}
    {M3CPp pfet_01v8_lvt 16 0.35 4 {vcm s2_b b3p}}
    {M4CPp pfet_01v8_lvt 16 0.35 4 {vcm s2_b b4p}}
    {MXPp  pfet_01v8_lvt  8 0.35 1 {op s2e_b -xp} {viasrc 20 viadrn 20}}
}
set nshort {MSHn nfet_03v3_nvt 2 0.5 1 {on sh op}}
set pshort {MSHp pfet_01v8_lvt 4 0.35 1 {on sh_b op}}

proc nside {net} { string map {xp xn vrefp vrefn 1p 1n 2p 2n 3p 3n 4p 4n op on vhp vhn} $net }

# Whole row: p side reversed with its sources outward, the short, the n side mirrored
proc fullrow {table short} {
    set left {}
    set right {}
    foreach e $table {
        lassign $e name type w l nf nets extra
        set left [linsert $left 0 [list $name $type $w $l $nf 1 $nets $extra]]
        set nname [string map {P N} $name]
        lappend right [list $nname $type $w $l $nf -1 [lmap n $nets {nside $n}] $extra]
    }
    lassign $short name type w l nf nets
    concat $left [list [list $name $type $w $l $nf 1 $nets]] $right
}
proc rowspan {entries} {
    set x 0
    foreach e $entries {
        lassign $e name type w l nf mx nets extra
        set x [expr {$x + 2 * [devwidth $type $w $l $nf $extra] + 0.35}]
    }
    expr {$x - 0.35}
}

# C4's plates (b4p, b4n) float in step 3, so their tracks lie between static nets.
set ntracks {s2e s2 s3 s3e p1 sh {vrefp vrefn} {op on} {vhp vhn} {b1p b1n} {b2p b2n} {b3p b3n} vcm {b4p b4n} vss}
set ptracks {s2e_b s2_b s3_b s3e_b sh_b vcm {vrefp vrefn} {op on} {b1p b1n} {b2p b2n} {b3p b3n} vdda {b4p b4n}}

# Floorplan heights: array row 0 centred on y = 0, rows of switches below it
set px 16.0
set py 17.5
set yjog -7.4
set nring_top -9.0
set nentries [fullrow $nrow $nshort]
set pentries [fullrow $prow $pshort]
set hn [rowheight $nentries]
set hp [rowheight $pentries]
set yn [expr {$nring_top - $hn - 1.0}]
set nring_bot [expr {$yn - 1.3}]
set ych_n [expr {$nring_bot - 0.9}]
set ych_nlast [expr {$ych_n - ([llength $ntracks] - 1) * 0.8}]
set ych_p [expr {$ych_nlast - 1.4 - ([llength $ptracks] - 1) * 0.8}]
set pring_top [expr {$ych_p - 0.9}]
set yp [expr {$pring_top - 1.35}]
set pring_bot [expr {$yp - $hp - 1.0}]

# Switch rows and their tap rings
set wn [rowspan $nentries]
set wp [rowspan $pentries]
row $nentries [expr {-$wn / 2.0}] $yn -1
row $pentries [expr {-$wp / 2.0}] $yp 1
set xnr [expr {$wn / 2.0 + 1.0}]
set xpr [expr {$wp / 2.0 + 1.0}]
ring p -$xnr $nring_bot $xnr $nring_top
ring n -$xpr $pring_bot $xpr $pring_top
vias -$xnr $nring_bot 1 3
stub vss -$xnr $nring_bot
vias -$xpr $pring_top 1 3
stub vdda -$xpr $pring_top

# Array: dummies on the border, each side's 12 units in common centroid
set pattern {
    {1 2 3}
    {2 1 4}
    {4 1 2}
    {3 2 1}
}
proc ycol {r} { expr {$r * $::py} }
proc xcol {c} { expr {($c - 3.5) * $::px} }
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set dummy [expr {$r == 0 || $r == 5 || $c == 0}]
        set cell [expr {$dummy ? "mim_dummy" : "mim_unit"}]
        foreach s {1 -1} {
            place $cell [expr {$s * [xcol $c]}] [ycol $r]
            if {$s < 0} { sideways }
        }
    }
}

# Dummy ring joined on metal3 and tied to vss below the corner
foreach s {1 -1} {
    for {set c 0} {$c < 4} {incr c} {
        set xa [expr {$s * ([xcol $c] + 6.4)}]
        set xb [expr {$s * ([xcol [expr {$c + 1}]] - 6.4)}]
        if {$c == 3} { set xb 0 }
        foreach r {0 5} { rect m3 $xa [expr {[ycol $r] - 1}] $xb [expr {[ycol $r] + 1}] }
    }
    for {set r 0} {$r < 5} {incr r} {
        set x [expr {$s * [xcol 0]}]
        rect m3 [expr {$x - 1}] [ycol $r] [expr {$x + 1}] [ycol [expr {$r + 1}]]
    }
}
stub vss [expr {[xcol 0] - 5.6}] -5.4

# Bottom plates: a metal3 tab from each unit down to its net's metal2 track
# below the row, tracks run out to a riser beyond the dummies on each side.
# C4's plate floats in step 3, while op and b1 rise and b2 falls, so b4 is kept
# apart from them: a vss track runs under the plates of every row, and the b4
# track lies at the bottom between two more vss tracks. The b4 riser and link
# come first from the array, so that no other net's track runs past them.
proc ytrack {r i} { expr {[ycol $r] - 5.715 - 0.8 * ($i == 4 ? 6 : $i + 1)} }
set xzone [expr {min([xcol 0] - 7.445, -$xpr, -$xnr) - 1.2}]
proc slot {} {
    set x $::xzone
    set ::xzone [expr {$::xzone - 0.9}]
    return $x
}
set riser(4) [slot]
slot
foreach i {3 2 1} { set riser($i) [slot] }
foreach net {b4p vcm vrefp op b1p b2p b3p} { set linkx($net) [slot] }
set upnets {vss op vdda vcm p1}
foreach net $upnets { set upx($net) [slot] }
for {set r 1} {$r <= 4} {incr r} {
    set pat [lindex $pattern [expr {$r - 1}]]
    foreach i {1 2 3 4} { set tabmax($i) -1e9 }
    for {set c 1} {$c <= 3} {incr c} {
        set i [lindex $pat [expr {$c - 1}]]
        set yt [ytrack $r $i]
        set xt [expr {[xcol $c] + 5.6}]
        foreach s {1 -1} {
            wire m3 [expr {$s * $xt}] [expr {[ycol $r] - 5.0}] [expr {$s * $xt}] $yt 0.5
            vias [expr {$s * $xt}] $yt 2 3
        }
        set tabmax($i) [expr {max($tabmax($i), $xt)}]
    }
    foreach i {1 2 3 4} {
        if {$tabmax($i) < -1e8} { continue }
        set yt [ytrack $r $i]
        foreach s {1 -1} {
            wire m2 [expr {$s * ($riser($i) - 0.19)}] $yt [expr {$s * ($tabmax($i) + 0.19)}] $yt 0.4
            vias [expr {$s * $riser($i)}] $yt 2 3
        }
    }

    # vss shields, tied to the dummy column
    set shields [list [list [ytrack $r 0] [expr {[xcol 0] - 0.3}] [expr {[xcol 3] + 6.445}]]]
    if {$tabmax(4) > -1e8} {
        foreach y [list [expr {[ytrack $r 4] + 0.8}] [expr {[ytrack $r 4] - 0.8}]] {
            lappend shields [list $y [expr {$riser(4) + 0.6}] [expr {$tabmax(4) + 0.6}]]
        }
    }
    foreach sh $shields {
        lassign $sh y xa xb
        foreach s {1 -1} {
            wire m2 [expr {$s * $xa}] $y [expr {$s * $xb}] $y 0.4
            vias [expr {$s * [xcol 0]}] $y 2 3
        }
    }
}
# The C4 switch's own drain-source coupling (b4 to op, about 1.1 fF after
# extraction) is inside the device, where no shield reaches. A b2 finger of
# length comp4 in the empty place beside the b4 riser takes it up. comp4 is set
# from the extracted couplings (layout/wiring.py), never from the level.
set comp4 34.4
set xf [expr {$riser(4) - 0.9}]
foreach s {1 -1} {
    vias [expr {$s * $riser(2)}] 0 2 3
    vias [expr {$s * $xf}] 0 2 3
    wire m2 [expr {$s * $riser(2)}] 0 [expr {$s * $xf}] 0 0.4
    wire m3 [expr {$s * $xf}] 0 [expr {$s * $xf}] $comp4 0.3
}

foreach i {1 2 3 4} {
    set ytop [ytrack 4 $i]
    stub b${i}p $riser($i) $ytop
    stub b${i}n [expr {-$riser($i)}] $ytop
}

# Top plates: each side's units joined on metal4, with one exit between
# columns 2 and 3 that runs from the array's top edge down to the X switch
set xexit [expr {[xcol 2] + 8.19}]
foreach s {1 -1} {
    for {set r 1} {$r <= 4} {incr r} {
        for {set c 1} {$c <= 3} {incr c} {
            set x [expr {[xcol $c] - 0.73}]
            if {$c < 3} {
                rect m4 [expr {$s * ([xcol $c] + 4.5)}] [expr {[ycol $r] - 1}] \
                    [expr {$s * ([xcol [expr {$c + 1}]] - 5.9)}] [expr {[ycol $r] + 1}]
            }
            if {$r < 4} {
                rect m4 [expr {$s * ($x - 1)}] [expr {[ycol $r] + 5.2}] \
                    [expr {$s * ($x + 1)}] [expr {[ycol [expr {$r + 1}]] - 5.2}]
            }
        }
    }
    wire m4 [expr {$s * $xexit}] $yjog [expr {$s * $xexit}] [expr {[ycol 5] + 5.715}] 1.0
}

# X switch: both halves meet X at the outer end of their rows, and X runs on
# metal4 past the channels' ends to the array exit
foreach side {P N} {
    lassign $at(MX${side}n) xn yn
    lassign $at(MX${side}p) xq yq
    set xe [expr {$xn < 0 ? $xexit : -$xexit}]
    foreach {x y} [list $xn $yn $xq $yq] {
        vias $x $y 2 4
        wire m4 $x $y $x $yjog 0.4
    }
    set xa [expr {min($xn, $xq, $xe) - 0.2}]
    set xb [expr {max($xn, $xq, $xe) + 0.2}]
    wire m4 $xa $yjog $xb $yjog 0.4
}

# Each output couples into the far side's X over a length comp, to cancel the
# X-to-output coupling of the near side. An X-to-output capacitance acts as a
# feedback capacitor in step 3 and lowers the level by Vr/2 times its share of
# C1 + C2 (1 fF is 0.024 % of Vr), while the cross term acts with the opposite sign.
# The two runs are metal5 over the X jogs; on changes to metal5 beside the
# axis, where it passes under op.
set comp 9.2
lassign $at(MSHn) xop yop xon yon
vias $xop $yop 3 5
wire m5 $xop $yop $xop $yjog 1.6
wire m5 [expr {$xop - 0.8}] $yjog [expr {-$xexit + 0.5 + $comp}] $yjog 1.6
set xv [expr {$xop - 4.2}]
vias $xon $yon 3 4
wire m4 $xon $yon $xon [expr {$yjog - 2.4}] 0.4
wire m4 [expr {$xv - 0.7}] [expr {$yjog - 2.4}] [expr {$xon + 0.2}] [expr {$yjog - 2.4}] 0.4
vias $xv [expr {$yjog - 2.4}] 4 5
wire m5 $xv [expr {$yjog - 2.4}] $xv $yjog 1.6
wire m5 [expr {$xexit - 0.5 - $comp}] $yjog [expr {$xv + 0.8}] $yjog 1.6

# Hold capacitors beside the risers, top plate on vh, bottom plate on vss
set xch [expr {[slot] - 8.0}]
foreach s {1 -1} {
    set x [expr {$s * $xch}]
    foreach r {2 3} {
        place mim_unit $x [ycol $r]
        if {$s < 0} { sideways }
    }
    rect m3 [expr {$x - 1}] [ycol 2] [expr {$x + 1}] [ycol 3]
    rect m4 [expr {$x - $s * 0.73 - 1}] [ycol 2] [expr {$x - $s * 0.73 + 1}] [ycol 3]
    set xv [expr {$x - $s * 0.73}]
    wire m4 $xv [ycol 2] $xv $yjog 1.0
    vias $xv $yjog 3 4
    set xg [expr {$x + $s * 5.6}]
    wire m3 $xg [expr {[ycol 2] - 5.0}] $xg $yjog 0.5
}
stub vhp [expr {$xch - 0.73}] $yjog
stub vhn [expr {-$xch + 0.73}] $yjog
stub vss [expr {$xch + 5.6}] $yjog
stub vss [expr {-$xch - 5.6}] $yjog

# Channels, then each shared net's two tracks joined beyond the rows
channel $ych_n -1 $ntracks
channel $ych_p 1 $ptracks
unrouted
foreach net {vcm vrefp op b1p b2p b3p b4p} {
    set x $linkx($net)
    set nn [nside $net]
    link $net $x $ych_n $ych_p
    if {$nn ne $net} { link $nn [expr {-$x}] $ych_n $ych_p }
}

# Nets that the generator takes to the OTA rise on metal4 to the top edge,
# in the same order from the axis outward as the OTA's ports. vss rises on both
# sides, where it runs between X and the outputs. vcm rises on the n side, next to
# the OTA's CMFB. p1 rises on both sides, because a single riser couples into one
# side's floating C4 plate in step 3 and offsets the level.
set ytop [expr {[ycol 5] + 5.715}]
set nsidenets {vcm}
set bothsides {vss p1}
foreach net $upnets {
    foreach s {1 -1} {
        set n [expr {$s > 0 ? $net : [nside $net]}]
        if {$n eq $net && $net ni $bothsides && ($s < 0) != ($net in $nsidenets)} { continue }
        set x [expr {$s * $upx($net)}]
        set y0 [expr {[info exists track($n,$ych_n)] ? $ych_n : $ych_p}]
        lassign $track($n,$y0) xa xb yt
        wire m2 [expr {min($x, $xa) - 0.19}] $yt [expr {max($x, $xb) + 0.19}] $yt 0.4
        vias $x $yt 2 4
        wire m4 $x $yt $x $ytop 0.4
        pin $n m4 $x $ytop
    }
}

# Ports
foreach net {s2e s2 s3 s3e sh vrefp} {
    lassign $track($net,$ych_n) xa xb yt
    pin $net m2 [expr {$xa - 0.17}] $yt
}
foreach net {vrefn} {
    lassign $track($net,$ych_n) xa xb yt
    pin $net m2 [expr {$xb + 0.17}] $yt
}
foreach net {s2e_b s2_b s3_b s3e_b sh_b} {
    lassign $track($net,$ych_p) xa xb yt
    pin $net m2 [expr {$xa - 0.17}] $yt
}
pin xp m4 $xexit [expr {[ycol 5] + 5.715}]
pin xn m4 [expr {-$xexit}] [expr {[ycol 5] + 5.715}]
pin vhp m4 [expr {$xch - 0.73}] [ycol 3]
pin vhn m4 [expr {-$xch + 0.73}] [ycol 3]

finish halfref_core
quit -noprompt
