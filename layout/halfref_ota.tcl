# Half-reference OTA: nfet row, two channels and pfet row, drawn from the device table

set builddir build/layout
source layout/lib.tcl
set topcell halfref_ota
load halfref_ota -silent

# Devices: name type W L fingers {d g s}. Bulks are vss for nfets and vdda for pfets.
# The input gates (-inp, -inn) are taken straight down to their own buses, away from the channels.
set devices {
    MPB   pfet_01v8_lvt  10   1    1 {ib ib vdda}
    MPR1  pfet_01v8_lvt  10   1    1 {vbref ib vdda}
    MPR2  pfet_01v8_lvt   5   0.5  1 {vbn vbrc vbref}
    MPRC  pfet_01v8_lvt   1   1    1 {vbrc vbrc vdda}
    MPBC  pfet_01v8_lvt   2   2    1 {vbpc vbpc vdda}
    MNR   nfet_01v8      10   1    1 {vbn vbn vss}
    MNRC  nfet_01v8      10   1    1 {vbrc vbn vss}
    MNBC  nfet_01v8      10   1    1 {vbpc vbn vss}

    MTAIL nfet_01v8     160   1   16 {tail vbn vss}
    MINP  nfet_01v8_lvt  40   0.5  4 {folda -inp tail}
    MINN  nfet_01v8_lvt  40   0.5  4 {foldb -inn tail}
    MPSA  pfet_01v8_lvt 180   1   18 {folda ib vdda}
    MPSB  pfet_01v8_lvt 180   1   18 {foldb ib vdda}
    MPCA  pfet_01v8_lvt 100   0.5 10 {outn gpa folda}
    MPCB  pfet_01v8_lvt 100   0.5 10 {outp gpb foldb}
    MNCA  nfet_01v8_lvt  60   0.5  6 {outn gna srca}
    MNCB  nfet_01v8_lvt  60   0.5  6 {outp gnb srcb}
    MNMA  nfet_01v8      53   0.25  5 {srca vcmfb vss}
    MNMB  nfet_01v8      53   0.25  5 {srcb vcmfb vss}

    MBNA  nfet_01v8_lvt  20   1    1 {gna srca vss}
    MBLA  pfet_01v8_lvt   5   1    1 {gna ib vdda}
    MTTA  nfet_01v8      10   1    1 {bta vbn vss}
    MTIA1 nfet_01v8       4   0.5  1 {bua1 folda bta}
    MTIA2 nfet_01v8       4   0.5  1 {bua2 vbref bta}
    MTPA1 pfet_01v8_lvt  10   1    1 {bua1 ib vdda}
    MTPA2 pfet_01v8_lvt  10   1    1 {bua2 ib vdda}
    MTCA1 pfet_01v8_lvt   5   0.5  1 {gpa vbpc bua1}
    MTCA2 pfet_01v8_lvt   5   0.5  1 {bda vbpc bua2}
    MTMA1 nfet_01v8       4   1    1 {gpa bda vss}
    MTMA2 nfet_01v8       4   1    1 {bda bda vss}
    MBNB  nfet_01v8_lvt  20   1    1 {gnb srcb vss}
    MBLB  pfet_01v8_lvt   5   1    1 {gnb ib vdda}
    MTTB  nfet_01v8      10   1    1 {btb vbn vss}
    MTIB1 nfet_01v8       4   0.5  1 {bub1 foldb btb}
    MTIB2 nfet_01v8       4   0.5  1 {bub2 vbref btb}
    MTPB1 pfet_01v8_lvt  10   1    1 {bub1 ib vdda}
    MTPB2 pfet_01v8_lvt  10   1    1 {bub2 ib vdda}
    MTCB1 pfet_01v8_lvt   5   0.5  1 {gpb vbpc bub1}
    MTCB2 pfet_01v8_lvt   5   0.5  1 {bdb vbpc bub2}
    MTMB1 nfet_01v8       4   1    1 {gpb bdb vss}
    MTMB2 nfet_01v8       4   1    1 {bdb bdb vss}

    MCT1  nfet_01v8      10   1    1 {ct1 vbn vss}
    MCT2  nfet_01v8      10   1    1 {ct2 vbn vss}
    MC1   nfet_01v8_lvt   1   2    1 {cms outp ct1}
    MC2   nfet_01v8_lvt   1   2    1 {cmr vcm ct1}
    MC3   nfet_01v8_lvt   1   2    1 {cms outn ct2}
    MC4   nfet_01v8_lvt   1   2    1 {cmr vcm ct2}
    MCD   nfet_01v8      10   0.25 1 {vcmfb vcmfb vss}
    MCLS  pfet_01v8_lvt   5   0.5  1 {cms cms vdda}
    MCLR  pfet_01v8_lvt   5   0.5  1 {cmr cmr vdda}
    MCM   pfet_01v8_lvt  10   0.5  1 {vcmfb cms vdda}
}

# Rows from left to right: bias, the A side (mirrored into the B side), the centre,
# then the CMFB group. In the centre {X Y n} interleaves n units of each in ABBA order,
# and {X n} splits X into n units at the two ends.
set nrow {
    bias   {MNR MNRC MNBC}
    side   {MBNA MTMA1 MTMA2 MTTA MTIA1 MTIA2}
    centre {{MTAIL 2} {MNMA MNMB 1} {MNCA MNCB 2} {MINP MINN 2}}
    cmfb   {MCT1 MC1 MC2 MC3 MC4 MCT2 MCD}
}
set prow {
    bias   {MPB MPR1 MPR2 MPRC MPBC}
    side   {MBLA MTPA1 MTPA2 MTCA1 MTCA2}
    centre {{MPSA MPSB 2} {MPCA MPCB 2}}
    cmfb   {MCLS MCLR MCM}
}

foreach {name type w l nf nets} $devices { set dev($name) [list $type $w $l $nf $nets] }

proc unit {name k n mx} {
    lassign $::dev($name) type w l nf nets
    list ${name}_$k $type [expr {double($w) / $n}] $l [expr {$nf / $n}] $mx $nets
}

# Returns {entries axis}: the row's devices and the offset of its mirror axis
proc rowlist {spec} {
    set bias {}
    foreach n [dict get $spec bias] { lappend bias [unit $n 0 1 1] }
    set left {}
    set right {}
    foreach n [dict get $spec side] {
        set left [linsert $left 0 [unit $n 0 1 1]]
        lappend right [unit [string map {A B} $n] 0 1 -1]
    }
    set head {}
    set mid {}
    set tail {}
    foreach g [dict get $spec centre] {
        if {[llength $g] == 2} {
            lassign $g a n
            lappend head [unit $a 0 $n 1]
            set tail [linsert $tail 0 [unit $a 1 $n -1]]
            continue
        }
        lassign $g a b n
        set order {}
        for {set k 0} {$k < $n} {incr k} {
            lappend order {*}[expr {$k % 2 ? [list $b $a] : [list $a $b]}]
        }
        set i 0
        foreach name $order {
            set mx [expr {$i < [llength $order] / 2 ? 1 : -1}]
            lappend mid [unit $name [incr cnt($name)] $n $mx]
            incr i
        }
    }
    set cmfb {}
    foreach n [dict get $spec cmfb] { lappend cmfb [unit $n 0 1 1] }
    set body [concat $left $head $mid $tail $right]
    list [concat $bias $body $cmfb] [expr {[span $bias] + 0.35 + [span $body] / 2.0}]
}
proc span {entries} {
    set x 0
    foreach e $entries {
        lassign $e name type w l nf
        set x [expr {$x + 2 * [devwidth $type $w $l $nf] + 0.35}]
    }
    expr {$x - 0.35}
}

proc nets {entries extra} {
    set out $extra
    foreach e $entries {
        foreach n [lindex $e 6] { if {$n ni $out} { lappend out $n } }
    }
    return $out
}

# Floorplan: nfet row at the bottom, its channel, the pfet channel, pfet row on top.
# Both rows are placed so that their mirror axes fall on x = 0.
lassign [rowlist $nrow] nentries naxis
lassign [rowlist $prow] pentries paxis
set ntracks [nets $nentries vss]
set ptracks [nets $pentries vdda]
set hn [rowheight $nentries]
set hp [rowheight $pentries]
set yn 0.0
set nring_top [expr {$yn + 1.3}]
set nring_bot [expr {$yn - $hn - 1.0}]
set ych_n [expr {$nring_top + 0.9}]
set ych_p [expr {$ych_n + ([llength $ntracks] - 1) * 0.8 + 1.4 + ([llength $ptracks] - 1) * 0.8}]
set pring_bot [expr {$ych_p + 0.9}]
set yp [expr {$pring_bot + 1.35}]
set pring_top [expr {$yp + $hp + 1.0}]

set xn0 [expr {-$naxis}]
set xp0 [expr {-$paxis}]
set xn1 [row $nentries $xn0 $yn 1]
set xp1 [row $pentries $xp0 $yp -1]
set xl [expr {min($xn0, $xp0) - 1.0}]
set xr [expr {max($xn1, $xp1) + 1.0}]
ring p $xl $nring_bot $xr $nring_top
ring n $xl $pring_bot $xr $pring_top
vias $xl $nring_top 1 3
stub vss $xl $nring_top
vias $xl $pring_bot 1 3
stub vdda $xl $pring_bot

channel $ych_n 1 $ntracks
channel $ych_p -1 $ptracks
unrouted

# Nets on both rows are joined beyond the left end of the rows
set xzone [expr {$xl - 1.2}]
proc slot {} {
    set x $::xzone
    set ::xzone [expr {$::xzone - 0.9}]
    return $x
}
foreach net $ntracks {
    if {$net in $ptracks} { link $net [slot] $ych_n $ych_p }
}

# Input gates: metal4 down over each unit to a metal3 bus below the row, one bus per
# input, so that X never runs beside another net of the OTA
set edge [expr {max(-$xzone, $xr + 1.2) + 1.0}]
set ybot [expr {$nring_bot - 4.5}]
foreach {net name yb side} [list inn MINN [expr {$nring_bot - 1.2}] -1 inp MINP [expr {$nring_bot - 2.4}] 1] {
    set xs {}
    foreach key [array names at ${name}_*] {
        lassign $at($key) - - - - xg yg
        vias $xg $yg 3 4
        wire m4 $xg $yg $xg $yb 0.4
        vias $xg $yb 3 4
        lappend xs $xg
    }
    set xe [expr {$side * $edge}]
    set xs [lsort -real [concat $xs $xe]]
    wire m3 [expr {[lindex $xs 0] - 0.25}] $yb [expr {[lindex $xs end] + 0.25}] $yb 0.5
    wire m3 $xe $yb $xe $ybot 0.3
    pin $net m3 $xe $ybot
}

# Other ports on metal3 drops to the bottom edge, in the order of the core's rising
# nets, at equal distance from the axis on both sides
set k 1
foreach {left right} {vss vss outp outn vdda {} vcm {} p1 {} p1_b {} ib {} p2 {} p2_b {}} {
    foreach net [list $left $right] s {-1 1} {
        if {$net eq ""} { continue }
        set x [expr {$s * ($edge + 0.9 * $k)}]
        if {[info exists track($net,$ych_n)] || [info exists track($net,$ych_p)]} {
            set y0 [expr {[info exists track($net,$ych_n)] ? $ych_n : $ych_p}]
            lassign $track($net,$y0) xa xb yt
            wire m2 [expr {min($x, $xa) - 0.19}] $yt [expr {max($x, $xb) + 0.19}] $yt 0.4
            vias $x $yt 2 3
        } else {
            set yt [expr {$ybot + 1.0}]
        }
        wire m3 $x $yt $x $ybot 0.3
        pin $net m3 $x $ybot
    }
    incr k
}

finish halfref_ota
quit -noprompt
