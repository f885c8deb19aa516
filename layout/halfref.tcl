# Half-reference generator: the OTA above the core, with X, the outputs and the
# shared supplies and phases routed between them on metal4

set builddir build/layout
source layout/lib.tcl
set topcell halfref
load halfref -silent

# Port labels of a drawn cell: name -> list of {layer x y}
proc pins {cell} {
    set fh [open $cell.mag]
    set out {}
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1
            dict lappend out [lindex $line end] [list $layer [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
        }
    }
    close $fh
    return $out
}
set core [pins halfref_core]
set ota [pins halfref_ota]
# Position of a port, on the given side of the axis where it has one on each
proc at {pins net {side 0}} {
    foreach p [dict get $pins $net] {
        if {$side == 0 || [lindex $p 1] * $side > 0} { return [lrange $p 1 2] }
    }
}

# Core at the origin, OTA a routing band above it, both on the same axis
set left {{xp inn} {vss vss} {op outp} {vdda vdda}}
set right {{xn inp} {vss vss} {on outn} {vcm vcm} {p1 p1}}
set pitch 1.5
set ytop [lindex [at $core xp] 1]
set band [expr {(max([llength $left], [llength $right]) + 2) * $pitch}]
set oy [expr {$ytop + $band - [lindex [at $ota inn] 1]}]
place halfref_core 0 0
place halfref_ota 0 $oy

# One metal4 route per net: up from the core, across at its own level, up to the
# OTA. The innermost pair (X) runs highest, so that no two routes cross and the
# phases run farthest from X. X has an empty level below it and vss next.
foreach routes [list $left $right] side {-1 1} {
    set n [llength $routes]
    set k 0
    foreach pair $routes {
        lassign $pair cnet onet
        lassign [at $core $cnet $side] xc yc
        lassign [at $ota $onet $side] xo yo
        set yo [expr {$yo + $oy}]
        set y [expr {$ytop + $pitch * ($n - $k + ($k == 0))}]
        wire m4 $xc $yc $xc [expr {$y + 0.2}] 0.4
        wire m4 [expr {min($xc, $xo) - 0.2}] $y [expr {max($xc, $xo) + 0.2}] $y 0.4
        wire m4 $xo [expr {$y - 0.2}] $xo $yo 0.4
        vias $xo $yo 3 4
        incr k
    }
}

# Ports of the generator, labelled on a patch over each cell's own port
proc toppin {net pins dy} {
    lassign [lindex [dict get $pins $net] 0] layer x y
    set y [expr {$y + $dy}]
    sq $layer $x $y 0.5
    pin $net $layer $x $y
}
foreach net {vdda vss vrefp vrefn vcm ib vhp vhn p1 p1_b s3e s3e_b p2 p2_b s2 s2_b s2e s2e_b s3 s3_b sh sh_b} {
    if {$net in {ib p1_b p2 p2_b}} { toppin $net $ota $oy } else { toppin $net $core 0 }
}

finish halfref
quit -noprompt
