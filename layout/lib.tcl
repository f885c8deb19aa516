# Drawing procedures shared by the half-reference layout scripts (lengths in um)

drc off
snap internal
file mkdir $::builddir
cd $::builddir
set ::builddir .
set ::kit $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tcl

proc q {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Square of side s centred on x, y
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Orthogonal wire of width w
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# Via stack between two metal levels
proc vias {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        switch $m {
            1 { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
            2 { sq m2 $x $y 0.38; sq m3 $x $y 0.5; sq via2 $x $y 0.28 }
            3 { sq m3 $x $y 0.38; sq m4 $x $y 0.40; sq via3 $x $y 0.32 }
            4 { sq m4 $x $y 1.4; sq m5 $x $y 1.6; sq via4 $x $y 1.18 }
        }
    }
}

proc pin {name layer x y {side c}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name $side $layer
    port make
}

# Device cells
#
# Every transistor comes from the kit's generator with contacts on both gate ends.
# The S/D strip and gate contact centres are read back from the saved cell.

proc devcell {type w l nf {extra {}}} {
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {$extra ne ""} { append name _[string map {" " "" . p + up - dn} $extra] }
    if {[info exists ::devinfo($name)]} { return $name }
    if {![file exists $name.mag]} {
        load $name -silent
        box values 0 0 0 0
        set gen sky130::sky130_fd_pr__${type}
        set par [dict merge [${gen}_defaults] \
            [list w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc 1 botc 1] $extra]
        ${gen}_draw $par
        save $name
        load $::topcell
    }
    set strips {}
    set gates {}
    set h [expr {double($w) / $nf}]
    set fh [open $::builddir/$name.mag]
    set inside 0
    set unit 100.0
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "magscale"} { set unit [expr {100.0 * [lindex $line 2] / [lindex $line 1]}] }
        if {[string match "<< *" $line]} { set inside [string equal $line "<< viali >>"] ; continue }
        if {$inside && [lindex $line 0] eq "rect"} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2 / $unit}]
            set yc [expr {($y1 + $y2) / 2 / $unit}]
            if {abs($yc) < $h / 2.0} { lappend strips $xc } else { lappend gates $xc $yc }
        }
    }
    close $fh
    set ::devinfo($name) [list $h [lsort -real -unique $strips] $gates]
    return $name
}

proc place {cell x y {name ""}} {
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    if {$name ne ""} { identify $name }
}

# A row device: its diffusion edge toward the channel is at y0, dir is +1 when the
# channel is above the row and -1 when below. mx = -1 mirrors the terminals.
# nets is {drain gate source}. Returns the half width of its footprint.
proc devwidth {type w l nf {extra {}}} {
    set cell [devcell $type $w $l $nf $extra]
    set xs [lindex $::devinfo($cell) 1]
    expr {[lindex $xs end] + 1.25}
}

proc mos {type w l nf x y0 dir mx nets {extra {}}} {
    lassign $nets dnet gnet snet
    set cell [devcell $type $w $l $nf $extra]
    lassign $::devinfo($cell) h xs gates
    set yc [expr {$y0 - $dir * $h / 2.0}]
    place $cell $x $yc
    set xmax [lindex $xs end]

    # gate bars on both ends, joined by a riser beside the source-side finger
    set xe [expr {$x - $mx * ($xmax + 0.45)}]
    set gmax 0
    foreach {gx gy} $gates { set gmax [expr {max($gmax, abs($gx))}] }
    set gy [expr {abs([lindex $gates 1])}]
    set xf [expr {$x + $mx * ($gmax + 0.155)}]
    foreach side {1 -1} {
        set yb [expr {$yc + $side * $gy}]
        wire m1 $xe $yb $xf $yb 0.23
    }
    wire m1 $xe [expr {$yc - $gy - 0.115}] $xe [expr {$yc + $gy + 0.115}] 0.23

    # source and drain bars over the diffusion, stubs outside the fingers. A device whose
    # source vias are anchored at one end ("+" top, "-" bottom) gets its bars at the two
    # ends of the fingers, far apart.
    set ys [expr {$yc + $dir * 0.25}]
    set yd [expr {$yc - $dir * 0.25}]
    if {[dict exists $extra viasrc] && [string index [dict get $extra viasrc] 0] in {+ -}} {
        set end [expr {[string index [dict get $extra viasrc] 0] eq "+" ? 1 : -1}]
        # mirrored with an even strip count, our sources fall on the generator's drains
        if {$mx < 0 && [llength $xs] % 2 == 0} { set end [expr {-$end}] }
        set ys [expr {$yc + $end * ($h / 2.0 - 0.3)}]
        set yd [expr {$yc - $end * ($h / 2.0 - 0.3)}]
    }
    set xsrc [expr {$x - $mx * ($xmax + 0.9)}]
    set xdrn [expr {$x + $mx * ($xmax + 0.9)}]
    set k 0
    set sx {}
    set dx {}
    foreach s $xs {
        set sxk [expr {$x + $mx * $s}]
        if {$k % 2 == 0} { lappend sx $sxk; vias $sxk $ys 1 2 } else { lappend dx $sxk; vias $sxk $yd 1 2 }
        incr k
    }
    wire m2 $xsrc $ys [lindex $sx end] $ys 0.32
    if {$dx ne ""} { wire m2 $xdrn $yd [lindex $dx 0] $yd 0.32 }
    foreach p [list [list $xsrc $ys] [list $xdrn $yd]] { vias {*}$p 2 3 }

    # gate stub from the bar nearest the channel
    set ygb [expr {$yc + $dir * $gy}]
    set ygv [expr {$ygb + $dir * 0.27}]
    wire m1 $x $ygb $x $ygv 0.32
    vias $x $ygv 1 3

    stub $dnet $xdrn $yd
    stub $snet $xsrc $ys
    stub $gnet $x $ygv
    list $xsrc $ys $xdrn $yd $x $ygv
}

# Stubs and channels
#
# Each stub is a metal3 drop from a terminal at (x, y) to its net's metal2 track.
# A net named with a leading "-" gets no stub (it is routed by the caller).

proc stub {net x y} {
    if {[string index $net 0] eq "-"} { return }
    lappend ::stubs [list $net [q $x] [q $y]]
}

# Draw the tracks of one channel, from y0 in direction dir, for the stubs whose
# net is in the list (a list element may hold nets that share a track).
proc channel {y0 dir tracks} {
    set i 0
    set left {}
    foreach group $tracks {
        set yt [expr {$y0 + $dir * $i * 0.8}]
        foreach net $group {
            set xs {}
            foreach s $::stubs {
                lassign $s n x y
                if {$n ne $net} { continue }
                if {($y - $yt) * $dir > 0} { continue }
                lappend xs $x
                set ::used([list $n $x $y]) 1
                wire m3 $x $y $x $yt 0.3
                vias $x $yt 2 3
            }
            if {$xs eq ""} { continue }
            set xs [lsort -real $xs]
            wire m2 [expr {[lindex $xs 0] - 0.19}] $yt [expr {[lindex $xs end] + 0.19}] $yt 0.4
            set ::track($net,$y0) [list [lindex $xs 0] [lindex $xs end] $yt]
        }
        incr i
    }
    return [expr {$y0 + $dir * ($i - 1) * 0.8}]
}

# Join a net's tracks in two channels by a metal3 drop at x
proc link {net x ya yb} {
    foreach y0 [list $ya $yb] {
        lassign $::track($net,$y0) xa xb yt
        wire m2 [expr {min($x, $xa) - 0.19}] $yt [expr {max($x, $xb) + 0.19}] $yt 0.4
        vias $x $yt 2 3
        lappend yl $yt
    }
    wire m3 $x [lindex $yl 0] $x [lindex $yl 1] 0.3
}

proc unrouted {} {
    set left {}
    foreach s $::stubs {
        if {![info exists ::used($s)]} { lappend left $s }
    }
    if {$left ne ""} { puts "UNROUTED: $left" }
}

# Tap ring: p+ in the substrate or n+ in an n-well, contacted up to metal1
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    foreach {l w} [list $d 0.41 li 0.33 m1 0.35] {
        wire $l [expr {$x1 - $w / 2}] $y1 [expr {$x2 + $w / 2}] $y1 $w
        wire $l [expr {$x1 - $w / 2}] $y2 [expr {$x2 + $w / 2}] $y2 $w
        wire $l $x1 $y1 $x1 $y2 $w
        wire $l $x2 $y1 $x2 $y2 $w
    }

    # contacts stop short of the corners, so every contact area is a rectangle
    foreach l [list $c mcon] {
        wire $l [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] $y1 0.17
        wire $l [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y2 0.17
        wire $l $x1 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] 0.17
        wire $l $x2 [expr {$y1 + 0.5}] $x2 [expr {$y2 - 0.5}] 0.17
    }
    if {$kind eq "n"} { rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] }
}

# Row of devices from a table, placed left to right from x0 with the given gap.
# Each entry: name type w l nf mx {d g s}. Returns the right end.
proc row {entries x0 y0 dir {gap 0.35}} {
    set x $x0
    foreach e $entries {
        lassign $e name type w l nf mx nets extra
        set hw [devwidth $type $w $l $nf $extra]
        set x [expr {$x + $hw}]
        set ::at($name) [mos $type $w $l $nf $x $y0 $dir $mx $nets $extra]
        set x [expr {$x + $hw + $gap}]
    }
    return [expr {$x - $gap}]
}

proc rowheight {entries} {
    set h 0
    foreach e $entries {
        lassign $e name type w l nf
        set h [expr {max($h, double($w) / $nf)}]
    }
    return $h
}

proc finish {cell} {
    select top cell
    expand
    save $cell
    gds write $cell.gds
}
