# Half-reference OTA: nfet row, two channels and pfet row, drawn from the device table

set builddir build/layout
source layout/lib.tcl

# CMFB capacitors from the kit's MIM generator. The bottom plate is reached on the
# generator's metal4 strip at the right edge, the top plate on metal4 over the plate.
proc mimcell {w} {
    set name [string map {. p} mim_cmfb_w$w]
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    save $name
    return $name
}

# CMFB capacitors: name, side in um, {top plate, bottom plate}
set caps {
    CRap  7    {rap_g rap_o}
    CRan  7    {ran_g ran_o}
    CRbp  7    {rbp_g rbp_o}
    CRbn  7    {rbn_g rbn_o}
    CS1  10    {vcmfb outp}
    CS2  10    {vcmfb outn}
    CF   15.5  {vcmfb vss}
}
foreach {name w nets} $caps { set capcell($name) [mimcell $w] }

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
    MST   nfet_01v8       1   1    1 {vdda vbrc vbn}
    MNRC  nfet_01v8      10   1    1 {vbrc vbn vss}
    MNBC  nfet_01v8      10   1    1 {vbpc vbn vss}

    MTAIL nfet_01v8     220   1   22 {tail vbn vss}
    MINP  nfet_01v8_lvt  60   0.5  6 {folda -inp tail}
    MINN  nfet_01v8_lvt  60   0.5  6 {foldb -inn tail}
    MPSA  pfet_01v8_lvt 200   1   20 {folda ib vdda}
    MPSB  pfet_01v8_lvt 200   1   20 {foldb ib vdda}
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

    MCR   pfet_01v8_lvt  38   1    4 {vbcm ib vdda}
    MCS   nfet_01v8      20   1    2 {vbcm vbn vss}
    MCD   nfet_01v8      10.6 0.25 1 {vbcm vbcm vss}

    MNap1 nfet_01v8_lvt   1   0.15 1 {rap_o p1 vcm}
    MNap3 nfet_01v8_lvt   1   0.15 1 {rap_o p2 outp}
    MNap2 nfet_01v8_lvt   1   0.15 1 {rap_g p1 vbcm}
    MNap4 nfet_01v8_lvt   1   0.15 1 {rap_g p2 vcmfb}
    MNbp1 nfet_01v8_lvt   1   0.15 1 {rbp_o p2 vcm}
    MNbp3 nfet_01v8_lvt   1   0.15 1 {rbp_o p1 outp}
    MNbp2 nfet_01v8_lvt   1   0.15 1 {rbp_g p2 vbcm}
    MNbp4 nfet_01v8_lvt   1   0.15 1 {rbp_g p1 vcmfb}
    MNan1 nfet_01v8_lvt   1   0.15 1 {ran_o p1 vcm}
    MNan3 nfet_01v8_lvt   1   0.15 1 {ran_o p2 outn}
    MNan2 nfet_01v8_lvt   1   0.15 1 {ran_g p1 vbcm}
    MNan4 nfet_01v8_lvt   1   0.15 1 {ran_g p2 vcmfb}
    MNbn1 nfet_01v8_lvt   1   0.15 1 {rbn_o p2 vcm}
    MNbn3 nfet_01v8_lvt   1   0.15 1 {rbn_o p1 outn}
    MNbn2 nfet_01v8_lvt   1   0.15 1 {rbn_g p2 vbcm}
    MNbn4 nfet_01v8_lvt   1   0.15 1 {rbn_g p1 vcmfb}
    MPap1 pfet_01v8_lvt   1   0.35 1 {rap_o p1_b vcm}
    MPap3 pfet_01v8_lvt   1   0.35 1 {rap_o p2_b outp}
    MPap2 pfet_01v8_lvt   1   0.35 1 {rap_g p1_b vbcm}
    MPap4 pfet_01v8_lvt   1   0.35 1 {rap_g p2_b vcmfb}
    MPbp1 pfet_01v8_lvt   1   0.35 1 {rbp_o p2_b vcm}
    MPbp3 pfet_01v8_lvt   1   0.35 1 {rbp_o p1_b outp}
    MPbp2 pfet_01v8_lvt   1   0.35 1 {rbp_g p2_b vbcm}
    MPbp4 pfet_01v8_lvt   1   0.35 1 {rbp_g p1_b vcmfb}
    MPan1 pfet_01v8_lvt   1   0.35 1 {ran_o p1_b vcm}
    MPan3 pfet_01v8_lvt   1   0.35 1 {ran_o p2_b outn}
    MPan2 pfet_01v8_lvt   1   0.35 1 {ran_g p1_b vbcm}
    MPan4 pfet_01v8_lvt   1   0.35 1 {ran_g p2_b vcmfb}
    MPbn1 pfet_01v8_lvt   1   0.35 1 {rbn_o p2_b vcm}
    MPbn3 pfet_01v8_lvt   1   0.35 1 {rbn_o p1_b outn}
    MPbn2 pfet_01v8_lvt   1   0.35 1 {rbn_g p2_b vbcm}
    MPbn4 pfet_01v8_lvt   1   0.35 1 {rbn_g p1_b vcmfb}
}

# Rows from left to right: bias, the A side (mirrored into the B side), the centre,
# then the CMFB group. In the centre {X Y n} interleaves n units of each in ABBA order,
# and {X n} splits X into n units at the two ends.
set nrow {
    bias   {MNR MST MNRC MNBC}
    side   {MBNA MTMA1 MTMA2 MTTA MTIA1 MTIA2}
    centre {{MTAIL 2} {MNMA MNMB 1} {MNCA MNCB 2} {MINP MINN 2}}
    cmfb   {MCS MCD MNap2 MNap4 MNap1 MNap3 MNan2 MNan4 MNan1 MNan3 MNbp2 MNbp4 MNbp1 MNbp3 MNbn2 MNbn4 MNbn1 MNbn3}
}
set prow {
    bias   {MPB MPR1 MPR2 MPRC MPBC}
    side   {MBLA MTPA1 MTPA2 MTCA1 MTCA2}
    centre {{MPSA MPSB 2} {MPCA MPCB 2}}
    cmfb   {MPap2 MPap4 MPap1 MPap3 MPan2 MPan4 MPan1 MPan3 MPbp2 MPbp4 MPbp1 MPbp3 MPbn2 MPbn4 MPbn1 MPbn3 MCR}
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

# Nets on both rows are joined beyond an end of the rows: the CMFB's own nets at
# the right end, the others at the left. A net is the CMFB's own when one of its
# tracks lies within the CMFB group.
set xcmfb $xr
set cmfbdevices [concat [dict get $nrow cmfb] [dict get $prow cmfb]]
foreach e [concat $nentries $pentries] {
    set name [lindex $e 0]
    if {[regsub {_\d+$} $name {}] in $cmfbdevices} {
        lassign $at($name) xs - xd
        set xcmfb [expr {min($xcmfb, $xs, $xd)}]
    }
}
set outside {}
foreach s $stubs {
    lassign $s net x y
    if {$x < $xcmfb - 0.5} { lappend outside [list $net [expr {$y > $ych_n}]] }
}
set xzone [expr {$xl - 1.2}]
set xzright [expr {$xr + 1.2}]
set links {}
foreach net $ntracks {
    if {$net ni $ptracks} { continue }
    if {[list $net 0] ni $outside || [list $net 1] ni $outside} {
        lappend links $net $xzright
        set xzright [expr {$xzright + 0.9}]
    } else {
        lappend links $net $xzone
        set xzone [expr {$xzone - 0.9}]
    }
}
set edge [expr {max(-$xzone, $xzright) + 1.0}]

# CMFB capacitors in one row above the pfet row, bottom plates on one line.
# A refresh capacitor stands over its own four switches and drops on metal4 onto
# their terminals. The sense and filter capacitors drop onto their nets' tracks
# where no device drop lies. CF's vss drop runs on to the nfet channel.
set ycap [expr {$pring_top + 1.5}]
set yjog [expr {$ycap - 0.8}]
set yland [expr {$ych_p + 0.3}]
set gap 2.5
proc terminals {net} {
    set xs {}
    foreach s $::stubs {
        lassign $s n x y
        if {$n eq $net && $y > $::ych_p} { lappend xs [list $x $y] }
    }
    lsort -real -index 0 $xs
}
proc capbody {name w x y} {
    place $::capcell($name) $x $y
    list [expr {$y - $w / 2.0 + 0.2}] [expr {$x + $w / 2.0 + 0.67}] [expr {$y - $w / 2.0 - 0.14}]
}
set taken(p) {}
set taken(n) {}
foreach s $stubs {
    lassign $s net x y
    if {$y > $ych_p} { lappend taken(p) $x } else { lappend taken(n) $x }
}
proc freex {from to sides {keep 1}} {
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach side $sides {
            foreach t $::taken($side) { if {abs($x - $t) < 1.0} { set ok 0; break } }
        }
        if {$ok} {
            if {$keep} { foreach side $sides { lappend ::taken($side) $x } }
            return [q $x]
        }
    }
    return ""
}

set xleft 1e9
set sense {}
foreach {name w nets} $caps {
    lassign $nets top bot
    set cy [expr {$ycap + $w / 2.0 + 0.2}]
    if {![string match CR* $name]} {
        lappend sense $name $w $nets
        continue
    }
    set pick {}
    foreach t [terminals $top] {
        foreach b [terminals $bot] {
            if {[lindex $b 0] > [lindex $t 0] + 0.8} { set pick [list $t $b]; break }
        }
    }
    lassign $pick t b
    lassign $t xt yt
    lassign $b xb yb
    set cx [expr {$xt - $w / 2.0 + 1.5}]
    set xleft [expr {min($xleft, $cx - $w / 2.0 - 0.93)}]
    lassign [capbody $name $w $cx $cy] yplate xstrip ystrip
    wire m4 $xt [expr {$yplate + 0.2}] $xt $yt 0.4
    vias $xt $yt 3 4
    wire m4 $xstrip $ystrip $xstrip $yjog 0.48
    wire m4 [expr {min($xb, $xstrip) - 0.24}] $yjog [expr {max($xb, $xstrip) + 0.24}] $yjog 0.48
    wire m4 $xb $yjog $xb $yb 0.4
    vias $xb $yb 3 4
}

# Sense and filter capacitors over the centre pairs, whose wide fingers leave
# room between the device drops
set x [expr {-$edge / 3.0}]
foreach {name w nets} $sense {
    lassign $nets top bot
    set sides [expr {$bot eq "vss" ? {p n} : "p"}]
    while 1 {
        set cx [expr {$x + $w / 2.0 + 0.93}]
        set xt [freex [expr {$cx - $w / 2.0 - 0.2}] [expr {$cx + $w / 2.0 - 1.3}] p 0]
        if {$xt ne ""} {
            set xb [freex [expr {$xt + 1.2}] [expr {$cx + $w / 2.0 + 2.1}] $sides 0]
            if {$xb ne ""} { break }
        }
        set x [expr {$x + 0.5}]
    }
    set cy [expr {$ycap + $w / 2.0 + 0.2}]
    lassign [capbody $name $w $cx $cy] yplate xstrip ystrip
    set xt [freex $xt $xt p]
    wire m4 $xt [expr {$yplate + 0.2}] $xt $yland 0.4
    vias $xt $yland 3 4
    stub $top $xt $yland
    set xb [freex $xb $xb $sides]
    wire m4 $xstrip $ystrip $xstrip $yjog 0.48
    wire m4 [expr {min($xb, $xstrip) - 0.24}] $yjog [expr {max($xb, $xstrip) + 0.24}] $yjog 0.48
    if {$bot eq "vss"} {
        set xvss $xb
        wire m4 $xb $yjog $xb $ych_n 0.4
    } else {
        wire m4 $xb $yjog $xb $yland 0.4
        vias $xb $yland 3 4
        stub $bot $xb $yland
    }
    set x [expr {$cx + $w / 2.0 + 0.93 + $gap}]
}

channel $ych_n 1 $ntracks
channel $ych_p -1 $ptracks
unrouted

# CF's vss drop onto the vss track
lassign $track(vss,$ych_n) xa xb yt
wire m2 [expr {min($xa, $xvss) - 0.19}] $yt [expr {max($xb, $xvss) + 0.19}] $yt 0.4
vias $xvss $yt 2 4

foreach {net x} $links { link $net $x $ych_n $ych_p }

# Input gates: metal4 down over each unit to a metal3 bus below the row, one bus per
# input, so that X never runs beside another net of the OTA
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
foreach {left right} {vss vss outp outn vdda vcm ib p1 {} p1_b {} p2 {} p2_b} {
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
