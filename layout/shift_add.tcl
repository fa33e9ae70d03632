# shift_add core on sky130A, run by mk/layout_shift_add.mk from the project root

drc off
load shift_add -force
units internal
addpath $::PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag

# drawing helpers, all in um
proc grid {v} { expr {round($v * 200)} }
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Contacts are painted after all wires, so that no later paint splits them.
set contacts {}
proc later {layer x1 y1 x2 y2} { lappend ::contacts [list $layer $x1 $y1 $x2 $y2] }
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    later via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    later via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    later via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc mcon {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    later mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# capacitor groups: bottom net, top net, units, bitline
set groups {
    C0 {CB0 CT0 4 0}   C1 {CB1 CT1 8 1}   C2 {CB2 CT2 16 2}  C3 {CB3 CT3 32 3}
    b4 {DB4 DT4 16 R}  b3 {DB3 DT3 8 R}   b2 {DB2 DT2 4 R}   b1 {DB1 DT1 2 R}
    b0 {DB0 DT0 1 R}   pad0 {RBL0 PT0 28 0} pad1 {RBL1 PT1 24 1}
    pad2 {RBL2 PT2 16 2} padR {RBLR PTR 1 R}
}
dict for {g spec} $groups {
    lassign $spec bottom top n bitline
    set lineUnits([expr {$bitline eq "R" ? "top" : "bottom"}],$bottom) $n
    set lineUnits(top,$top) $n
}
proc bottomNet {g} { lindex [dict get $::groups $g] 0 }
proc topNet {g} { lindex [dict get $::groups $g] 1 }
proc units {g} { lindex [dict get $::groups $g] 2 }
proc replica {g} { expr {[lindex [dict get $::groups $g] 3] eq "R"} }

# array pitch and unit plates; the column pitch follows from the tracks
set rowPitch 4.6
set cols 20
set rows 8
proc x0 {c} { expr {$c * $::colPitch} }
proc y0 {r} { expr {$r * $::rowPitch} }

# Placement in blocks of two rows, top block first. A block is a run of two
# units of one group with their plates linked, and one track for each plate.
# Every block has a point-symmetric twin at (19 - c, 3 - k). The two blocks
# marked s hold single units instead: b1 and b0 in column 9, pr and b1 in
# column 10. Small groups take the middle columns so that their collector
# lines stay short, and no column holds one group in two blocks one above the
# other.
set placement {
    c3 c3 c3 p1 p1 p1 b4 c2 b4 c1 c0 b3 b4 b4 p2 p0 c3 c3 p0 p0
    p0 p0 p0 c3 p0 p2 c2 p2 b3 b2 s  c1 c2 p2 c2 p1 p1 p1 c3 c3
    c3 c3 p1 p1 p1 c2 p2 c2 c1 s  b2 b3 p2 c2 p2 p0 c3 p0 p0 p0
    p0 p0 c3 c3 p0 p2 b4 b4 b3 c0 c1 b4 c2 b4 p1 p1 p1 c3 c3 c3
}
set codes {c0 C0 c1 C1 c2 C2 c3 C3 b1 b1 b2 b2 b3 b3 b4 b4 p0 pad0 p1 pad1 p2 pad2}
set singles {9,2 b1 9,3 b0 10,4 padR 10,5 b1}
set i 0
foreach code $placement {
    set c [expr {$i % $cols}]
    set k [expr {$rows / 2 - 1 - $i / $cols}]
    set twin [lindex $placement [expr {$k * $cols + $cols - 1 - $c}]]
    if {$code ne $twin} { error "placement is not point-symmetric at column $c, block $k" }
    set r [expr {2 * $k}]
    if {$code eq "s"} {
        foreach row [list $r [expr {$r + 1}]] {
            lappend runs [list $c $row $row [dict get $singles $c,$row]]
        }
    } else {
        lappend runs [list $c $r [expr {$r + 1}] [dict get $codes $code]]
    }
    incr i
}

# Tracks. A column's runs send their bottom plates down on metal3 tracks to
# the right of the column and their top plates up on metal4 tracks to the
# left, except the replica bitline's runs (DAC and pad), whose bottom plates go
# up on metal4 as well, so that nothing of the replica bitline, which swings in
# every window, shares a collector or a data line with the column bitlines.
# Tracks sit further from their column the higher (down) or lower (up) their
# stub, so that no stub crosses a track of its own layer.
foreach run $runs {
    lassign $run c low high g
    if {![replica $g]} {
        lappend down($c) [list [y0 $low] $run]
    }
    lappend up($c) [list [expr {[y0 $high] + 1.55}] top $run]
    if {[replica $g]} {
        lappend up($c) [list [expr {[y0 $low] + 0.45}] bottom $run]
    }
}
set colPitch 0
for {set c 0} {$c <= $cols} {incr c} {
    set n3 [expr {[info exists down([expr {$c - 1}])] ? [llength $down([expr {$c - 1}])] : 1}]
    set n4 [expr {[info exists up($c)] ? [llength $up($c)] : 1}]
    set colPitch [expr {max($colPitch, 6.6 + 1.3 * ($n3 - 1) + 1.0 * ($n4 - 1))}]
}
set colPitch [expr {ceil($colPitch * 10) / 10.0}]
proc downTrack {c index} { expr {[x0 $c] + 4.6 + 1.3 * $index} }
proc upTrack {c index} { expr {[x0 $c] - 0.3 - 1.0 * $index} }
foreach c [array names down] {
    set index 0
    foreach entry [lsort -real -index 0 $down($c)] {
        dict set downIndex [lindex $entry 1] $index
        incr index
    }
}
foreach c [array names up] {
    set index 0
    foreach entry [lsort -real -decreasing -index 0 $up($c)] {
        dict set upIndex [lrange $entry 1 2] $index
        incr index
    }
}

proc plate {c r} {
    set x [x0 $c]
    set y [y0 $r]
    rect m3 $x $y [expr {$x + 3.4}] [expr {$y + 3.4}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 3.2}] [expr {$y + 3.2}]
    rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 3.005}] [expr {$y + 3.005}]
    later mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 3.0}] [expr {$y + 3.0}]
}

# A dummy's plates are shorted on its right, where the ring's metal joins.
proc dummy {c r} {
    plate $c $r
    set x [x0 $c]
    set y [y0 $r]
    set tab [expr {($c < 0 || $c >= $::cols) ? 4.9 : 4.2}]
    rect m3 [expr {$x + 3.4}] [expr {$y + 1.3}] [expr {$x + $tab}] [expr {$y + 2.1}]
    rect m4 [expr {$x + 3.005}] [expr {$y + 1.3}] [expr {$x + 4.2}] [expr {$y + 2.1}]
    later via3 [expr {$x + 3.64}] [expr {$y + 1.54}] [expr {$x + 3.96}] [expr {$y + 1.86}]
}

# collector line heights and reach, filled in below
set collector [dict create]
proc reach {key x} {
    dict lappend ::collector $key $x
}

# capacitor array
for {set c -1} {$c <= $cols} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        if {$c < 0 || $c >= $cols || $r < 0 || $r >= $rows} {
            dummy $c $r
        } else {
            plate $c $r
        }
    }
}

# dummy ring: metal4 along the bottom, metal3 along the top and sides
for {set c -1} {$c < $cols} {incr c} {
    set y [y0 -1]
    rect m4 [expr {[x0 $c] + 3.0}] [expr {$y + 1.55}] [expr {[x0 [expr {$c + 1}]] + 0.6}] [expr {$y + 1.85}]
    set y [y0 $rows]
    rect m3 [expr {[x0 $c] + 3.4}] [expr {$y + 1.55}] [expr {[x0 [expr {$c + 1}]] + 0.2}] [expr {$y + 1.85}]
}
foreach c [list -1 $cols] {
    rect m3 [expr {[x0 $c] + 4.6}] [expr {[y0 -1] + 1.3}] [expr {[x0 $c] + 4.9}] [expr {[y0 $rows] + 2.1}]
}

# run links and stubs
foreach run $runs {
    lassign $run c low high g
    set x [x0 $c]
    if {$high > $low} {
        rect m3 [expr {$x + 1.2}] [expr {[y0 $low] + 3.4}] [expr {$x + 2.2}] [y0 $high]
        rect m4 [expr {$x + 1.2}] [expr {[y0 $low] + 3.0}] [expr {$x + 2.2}] [expr {[y0 $high] + 0.4}]
    }
    set xt [upTrack $c [dict get $upIndex [list top $run]]]
    set y [y0 $high]
    rect m4 $xt [expr {$y + 1.55}] [expr {$x + 0.4}] [expr {$y + 1.85}]
    reach top:[topNet $g] [expr {$xt + 0.15}]
    set y [y0 $low]
    if {[replica $g]} {
        set xb [upTrack $c [dict get $upIndex [list bottom $run]]]
        rect m3 [expr {$x - 0.65}] [expr {$y + 0.35}] $x [expr {$y + 0.95}]
        via3 [expr {$x - 0.45}] [expr {$y + 0.65}]
        rect m4 $xb [expr {$y + 0.5}] [expr {$x - 0.25}] [expr {$y + 0.8}]
        reach top:[bottomNet $g] [expr {$xb + 0.15}]
    } else {
        set xb [downTrack $c [dict get $downIndex $run]]
        rect m3 [expr {$x + 3.4}] [expr {$y + 1.55}] [expr {$xb + 0.3}] [expr {$y + 1.85}]
        reach bottom:[bottomNet $g] [expr {$xb + 0.15}]
    }
}

# Switch banks. A bank is drawn in its own frame (u along x, v from its outer
# edge towards the array): NMOS gate lines, data lines, NMOS row, PMOS row,
# plate buses, PMOS gate lines, collector lines. Every source or drain region
# has a metal1 strap through both rows, on to a data line or a plate bus, so
# that plate and data straps run side by side only across the two rows. Gate
# stubs cross the data lines and no data strap crosses a gate line, so that a
# gate couples to SUMP and SUMN alike. S marks a VSS shield.
set collectorOrder(bottom) {S CB3 S RBL0 S CB0 S RBL1 S CB1 S RBL2 S CB2 S}
set collectorOrder(top) {S RBLR S DB0 S DB1 S DB2 S DB3 S DB4 S CT3 S PT0 S CT0 S PT1 S CT1 S PT2 S CT2 S DT4 S DT3 S DT2 S DT1 S DT0 S PTR S}
set dataLines(bottom) {S VREF S RBL3 S RBL2 S RBL1 S RBL0 S SUMN S SUMP S}
set dataLines(top) {S RBLR S VREF S SUMN S SUMP S}
set enLines(bottom) {TRKB XFER_ON VSS}
set enbLines(bottom) {VDD TRKB_N XFER_OFF RESTORE_N}
set enLines(top) {TRK TRKB XFER_ON RSTS DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 VSS}
set enbLines(top) {VDD TRK_N TRKB_N XFER_OFF RESTORE_N RSTS_N DP0_N DP1_N DP2_N DP3_N DP4_N DN0_N DN1_N DN2_N DN3_N DN4_N}

proc frame {bank} {
    set v 0.6
    foreach net $::enLines($bank) {
        dict set ::lineV($bank) gate:$net $v
        set v [expr {$v + 0.46}]
    }
    set v [expr {$v - 0.46 + 0.8}]
    foreach net $::dataLines($bank) {
        if {$net eq "S"} { lappend ::shields($bank,data) $v } else { dict set ::lineV($bank) data:$net $v }
        set v [expr {$v + 0.8}]
    }
    set nBase [expr {$v - 0.8 + 1.3}]
    set pTop [expr {$nBase + 2.1}]
    dict set ::lineV($bank) nBase $nBase
    dict set ::lineV($bank) pTop $pTop
    dict set ::lineV($bank) plateBus [expr {$pTop + 1.0}]
    set v [expr {$pTop + 1.6}]
    foreach net $::enbLines($bank) {
        dict set ::lineV($bank) gate:$net $v
        set v [expr {$v + 0.46}]
    }
    set v [expr {$v - 0.46 + 1.2}]
    foreach net $::collectorOrder($bank) {
        if {$net eq "S"} { lappend ::shields($bank,collector) $v } else { dict set ::lineV($bank) collector:$net $v }
        set v [expr {$v + 0.8}]
    }
    dict set ::lineV($bank) top [expr {$v - 0.8 + 0.3}]
}
frame bottom
frame top
set bankBase(bottom) [expr {[y0 -1] - 1.6 - [dict get $lineV(bottom) top]}]
set bankBase(top) [expr {[y0 $rows] + 3.4 + 1.6 + [dict get $lineV(top) top]}]
set bankSign(bottom) 1
set bankSign(top) -1
proc lineY {bank key} {
    expr {$::bankBase($bank) + $::bankSign($bank) * [dict get $::lineV($bank) $key]}
}
proc bankY {bank v} { expr {$::bankBase($bank) + $::bankSign($bank) * $v} }
proc brect {bank layer u1 v1 u2 v2} {
    rect $layer $u1 [bankY $bank $v1] $u2 [bankY $bank $v2]
}
proc blater {bank layer u1 v1 u2 v2} {
    set y1 [bankY $bank $v1]
    set y2 [bankY $bank $v2]
    later $layer $u1 [expr {min($y1, $y2)}] $u2 [expr {max($y1, $y2)}]
}

# switch sizes: W and L of the NMOS and PMOS unit, and device types
set device(sum_switch) {0.42 0.15 0.84 0.15 nfet pfet}
set device(tgate) {0.5 0.15 0.42 0.35 nfetlvt pfetlvt}
set device(restore) {0 0 0.5 0.15 {} pfet}
proc segmentWidth {kind fingers tap} {
    lassign $::device($kind) wn ln wp lp
    set pitch [expr {max($ln, $lp) + 0.28}]
    expr {($tap ? 0.71 : 0) + 0.14 + $fingers * $pitch + 0.68}
}

# One row of a switch: fingers of the unit size on one diffusion, gates joined
# by a poly bar on the row's outer side, and a stub from the bar to the gate
# line at the switch's end. The NMOS row has its bar below, the PMOS row above.
proc deviceRow {bank row uf fingers pitch lmax l w type gate} {
    if {$row eq "n"} {
        set inner [dict get $::lineV($bank) nBase]
        set s -1
        lassign {ndiff ndc} diff contact
    } else {
        set inner [dict get $::lineV($bank) pTop]
        set s 1
        lassign {pdiff pdc} diff contact
    }
    set outer [expr {$inner - $s * $w}]
    brect $bank $diff $uf $outer [expr {$uf + 0.28 + $fingers * $pitch}] $inner
    set ug0 [expr {$uf + 0.28 + $lmax / 2}]
    for {set i 0} {$i < $fingers} {incr i} {
        set ug [expr {$ug0 + $i * $pitch}]
        brect $bank poly [expr {$ug - $l / 2}] [expr {$outer - $s * 0.13}] [expr {$ug + $l / 2}] [expr {$inner + $s * 0.2}]
        brect $bank $type [expr {$ug - $l / 2}] $outer [expr {$ug + $l / 2}] $inner
        blater $bank pc [expr {$ug - 0.085}] [expr {$inner + $s * 0.25}] [expr {$ug + 0.085}] [expr {$inner + $s * 0.42}]
    }
    set ugN [expr {$ug0 + ($fingers - 1) * $pitch}]
    set us [expr {$uf + 0.14 + $fingers * $pitch + 0.41}]
    brect $bank poly [expr {$ug0 - $lmax / 2 - 0.1}] [expr {$inner + $s * 0.15}] [expr {$ugN + $lmax / 2 + 0.1}] [expr {$inner + $s * 0.52}]
    brect $bank li [expr {$ug0 - 0.165}] [expr {$inner + $s * 0.25}] [expr {$us + 0.085}] [expr {$inner + $s * 0.42}]
    blater $bank mcon [expr {$us - 0.085}] [expr {$inner + $s * 0.25}] [expr {$us + 0.085}] [expr {$inner + $s * 0.42}]
    set line [dict get $::lineV($bank) gate:$gate]
    brect $bank m1 [expr {$us - 0.13}] [expr {$inner + $s * 0.19}] [expr {$us + 0.13}] [expr {$line - $s * 0.16}]
    bvia1 $bank $us $line
    gateReach $bank $gate [expr {$us + 0.5}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set ur [expr {$uf + 0.14 + $i * $pitch}]
        brect $bank li [expr {$ur - 0.085}] [expr {$outer - $s * 0.02}] [expr {$ur + 0.085}] [expr {$inner + $s * 0.02}]
        blater $bank $contact [expr {$ur - 0.085}] [expr {$outer + $s * 0.06}] [expr {$ur + 0.085}] [expr {$inner - $s * 0.06}]
        blater $bank mcon [expr {$ur - 0.085}] [expr {$outer + $s * 0.06}] [expr {$ur + 0.085}] [expr {$inner - $s * 0.06}]
    }
}

# Substrate and well taps at a switch's start, strapped to the VSS and VDD
# lines.
proc taps {bank u0} {
    set nBase [dict get $::lineV($bank) nBase]
    set pTop [dict get $::lineV($bank) pTop]
    set ut [expr {$u0 + 0.205}]
    brect $bank psd $u0 $nBase [expr {$u0 + 0.41}] [expr {$nBase + 0.5}]
    brect $bank nsd $u0 [expr {$pTop - 0.5}] [expr {$u0 + 0.41}] $pTop
    brect $bank li [expr {$ut - 0.085}] [expr {$nBase + 0.02}] [expr {$ut + 0.085}] [expr {$nBase + 0.48}]
    brect $bank li [expr {$ut - 0.085}] [expr {$pTop - 0.48}] [expr {$ut + 0.085}] [expr {$pTop - 0.02}]
    foreach {contact v1 v2} [list psc [expr {$nBase + 0.1}] [expr {$nBase + 0.4}] nsc [expr {$pTop - 0.4}] [expr {$pTop - 0.1}]] {
        blater $bank $contact [expr {$ut - 0.085}] $v1 [expr {$ut + 0.085}] $v2
        blater $bank mcon [expr {$ut - 0.085}] $v1 [expr {$ut + 0.085}] $v2
    }
    set vss [dict get $::lineV($bank) gate:VSS]
    set vdd [dict get $::lineV($bank) gate:VDD]
    brect $bank m1 [expr {$ut - 0.13}] [expr {$vss - 0.16}] [expr {$ut + 0.13}] [expr {$nBase + 0.46}]
    brect $bank m1 [expr {$ut - 0.13}] [expr {$pTop - 0.46}] [expr {$ut + 0.13}] [expr {$vdd + 0.16}]
    bvia1 $bank $ut $vss
    bvia1 $bank $ut $vdd
}

# One switch of a bank, both rows. Regions alternate between the data net, at
# both ends, and the plate net, so that every plate region is shared by two
# fingers whatever the switch's size. Plate straps end on a short bus above
# the PMOS row, shared by the group's switches on that side. One strap of each
# dummy group ties its plate bus to its data line. A restore switch has no
# NMOS row, and both its nets are data lines.
proc segment {bank u0 kind fingers plate data en enb mode tap} {
    lassign $::device($kind) wn ln wp lp ntype ptype
    set lmax [expr {max($ln, $lp)}]
    set pitch [expr {$lmax + 0.28}]
    set nBase [dict get $::lineV($bank) nBase]
    set pTop [dict get $::lineV($bank) pTop]
    set uf $u0
    if {$tap} {
        taps $bank $u0
        set uf [expr {$u0 + 0.71}]
    }
    if {$wn > 0} { deviceRow $bank n $uf $fingers $pitch $lmax $ln $wn $ntype $en }
    deviceRow $bank p $uf $fingers $pitch $lmax $lp $wp $ptype $enb

    # source and drain straps
    for {set i 0} {$i <= $fingers} {incr i} {
        set ur [expr {$uf + 0.14 + $i * $pitch}]
        if {$i % 2 == 1 && $mode ne "data"} {
            set ends [list plateBus]
        } elseif {$i % 2 == 1} {
            set ends [list data:$plate]
        } else {
            set ends [list data:$data]
        }
        if {$mode eq "dummy" && $i == 0 && $kind eq "tgate"} { lappend ends plateBus }
        set low [expr {$wn > 0 ? $nBase : $pTop - $wp}]
        set high $pTop
        foreach key $ends {
            set v [dict get $::lineV($bank) $key]
            bvia1 $bank $ur $v
            if {$key eq "plateBus"} {
                lappend ::busStraps($::busKey) $ur
                set high [expr {$v + 0.16}]
            } elseif {$key in {data:SUMP data:SUMN}} {
                set low [expr {min($low, [dict get $::lineV($bank) data:SUMP] - 0.16,
                    [dict get $::lineV($bank) data:SUMN] - 0.16)}]
            } else {
                set low [expr {min($low, $v - 0.16)}]
            }
        }
        brect $bank m1 [expr {$ur - 0.115}] $low [expr {$ur + 0.115}] $high
    }
    return [expr {$uf + 0.14 + $fingers * $pitch + 0.68}]
}
proc bvia1 {bank u v} { via1 $u [expr {$::bankBase($bank) + $::bankSign($bank) * $v}] }
proc gateReach {bank net u} {
    if {![info exists ::gateEnd($bank,$net)] || $::gateEnd($bank,$net) < $u} {
        set ::gateEnd($bank,$net) $u
    }
}

# Switches on a group's plates: kind, units, plate net, data net, gate, gate
# bar, mode. A group's tracking switch sits between its SUMP and SUMN
# switches, so that its gate couples to both alike. The replica bitline's
# bottom plates are switched in the top bank.
proc bottomPlateSwitches {g} {
    set n [units $g]
    set plate [bottomNet $g]
    set on {XFER_ON XFER_OFF}
    set off {VSS VDD}
    switch -glob $g {
        C3 {
            return [list [concat sum_switch $n $plate SUMN $off switch] \
                [list tgate $n $plate RBL3 TRKB TRKB_N switch] \
                [concat sum_switch $n $plate SUMP $on switch]]
        }
        C? {
            return [list [concat sum_switch $n $plate SUMN $on switch] \
                [list tgate $n $plate RBL[string index $g 1] TRKB TRKB_N switch] \
                [concat sum_switch $n $plate SUMP $off switch]]
        }
        b? {
            set k [string index $g 1]
            return [list [list sum_switch $n $plate SUMN DP$k DP${k}_N switch] \
                [list tgate $n $plate RBLR TRKB TRKB_N switch] \
                [list sum_switch $n $plate SUMP DN$k DN${k}_N switch]]
        }
        pad? {
            return [list [list tgate $n $plate $plate TRKB TRKB_N dummy] \
                [list sum_switch $n $plate $plate VSS VDD dummy]]
        }
    }
}
proc topPlateSwitches {g} {
    set n [units $g]
    set plate [topNet $g]
    set on {XFER_ON XFER_OFF}
    set off {VSS VDD}
    switch -glob $g {
        C3 {
            return [list [concat sum_switch $n $plate SUMP $off switch] \
                [list sum_switch $n $plate VREF TRK TRK_N switch] \
                [concat sum_switch $n $plate SUMN $on switch]]
        }
        C? {
            return [list [concat sum_switch $n $plate SUMP $on switch] \
                [list sum_switch $n $plate VREF TRK TRK_N switch] \
                [concat sum_switch $n $plate SUMN $off switch]]
        }
        b? {
            set k [string index $g 1]
            return [list [list sum_switch $n $plate SUMP DP$k DP${k}_N switch] \
                [list sum_switch $n $plate VREF TRK TRK_N switch] \
                [list sum_switch $n $plate SUMN DN$k DN${k}_N switch]]
        }
        pad? {
            return [list [list sum_switch $n $plate VREF TRK TRK_N switch]]
        }
    }
}
proc bankSwitches {bank g} {
    if {$bank eq "top"} {
        set specs [topPlateSwitches $g]
        if {[replica $g]} { set specs [concat $specs [bottomPlateSwitches $g]] }
        return $specs
    }
    expr {[replica $g] ? {} : [bottomPlateSwitches $g]}
}

# Each bank is centred on its tracks. Its middle holds the single-unit
# groups and b1; every other switch is split into two halves placed
# mirror-wise, the smallest groups nearest the middle.
foreach key [dict keys $collector] {
    lassign [split $key :] bank net
    foreach x [dict get $collector $key] { lappend trackX($bank) $x }
}
foreach bank {bottom top} {
    set xs [lsort -real $trackX($bank)]
    set centre($bank) [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
}
set outward(bottom) {C0 C1 pad2 C2 pad1 pad0 C3}
set outward(top) {C0 b2 b3 C1 b4 C2 pad2 pad1 C3 pad0}

# A group's first switch carries taps, and so does every switch of four
# fingers or more, to keep each diffusion within 15 um of a tap.
foreach bank {bottom top} {
    set middle {}
    foreach g {padR b0 b1} {
        set tap 1
        foreach spec [bankSwitches $bank $g] { lappend middle [concat $spec $tap]; set tap 0 }
    }
    set halves {}
    foreach g $outward($bank) {
        set tap 1
        foreach spec [bankSwitches $bank $g] {
            set n [expr {[lindex $spec 1] / 2}]
            lset spec 1 $n
            lappend halves [concat $spec [expr {$tap || $n >= 4}]]
            set tap 0
        }
    }
    if {$bank eq "top"} {
        lappend halves {sum_switch 4 SUMP VREF RSTS RSTS_N data 1} {sum_switch 4 SUMN VREF RSTS RSTS_N data 0}
    }

    set width 0
    foreach spec $middle {
        set width [expr {$width + [segmentWidth [lindex $spec 0] [lindex $spec 1] [lindex $spec 7]]}]
    }
    set u [expr {$centre($bank) - $width / 2}]
    foreach spec $middle {
        set busKey $bank,[lindex $spec 2],middle
        set u [segment $bank $u {*}$spec]
    }
    set offset [expr {$width / 2}]
    foreach spec $halves {
        set w [segmentWidth [lindex $spec 0] [lindex $spec 1] [lindex $spec 7]]
        set busKey $bank,[lindex $spec 2],right
        segment $bank [expr {$centre($bank) + $offset}] {*}$spec
        set busKey $bank,[lindex $spec 2],left
        segment $bank [expr {$centre($bank) - $offset - $w}] {*}$spec
        set offset [expr {$offset + $w}]
    }
    set bankEdge($bank) [expr {$centre($bank) + $offset}]

    # bitline restore switches, left of the bank
    set restore [expr {$bank eq "top" ? {RBLR} : {RBL3 RBL2 RBL1 RBL0}}]
    set u [expr {$centre($bank) - $offset - [llength $restore] * [segmentWidth restore 2 0] - 0.71}]
    set bankStart($bank) $u
    set tap 1
    foreach net $restore {
        set u [segment $bank $u restore 2 $net VREF {} RESTORE_N data $tap]
        set tap 0
    }
    set pTop [dict get $lineV($bank) pTop]
    brect $bank nwell [expr {$bankStart($bank) - 0.5}] [expr {$pTop - 1.02}] \
        [expr {$centre($bank) + $offset + 0.5}] [expr {$pTop + 0.35}]
}

# Plate buses, each with one riser for every two units on that side, spread
# along the bus.
foreach key [array names busStraps] {
    lassign [split $key ,] bank net side
    set xs [lsort -real $busStraps($key)]
    set v [dict get $lineV($bank) plateBus]
    brect $bank m2 [expr {[lindex $xs 0] - 0.16}] [expr {$v - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$v + 0.16}]
    set units $lineUnits($bank,$net)
    if {$side ne "middle"} { set units [expr {$units / 2}] }
    set count [expr {max(1, $units / 2)}]
    set line [dict get $lineV($bank) collector:$net]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $xs [expr {int(($i + 0.5) * [llength $xs] / $count)}]]
        brect $bank m1 [expr {$x - 0.115}] $v [expr {$x + 0.115}] [expr {$line + 0.16}]
        bvia1 $bank $x $line
        reach $bank:$net $x
    }
}

# Collector lines. Each reaches symmetrically about its bank's centre, as far
# as its outermost track or riser and at least in proportion to its units at
# the rate of the pads and column 3, whose tracks reach the array's edge. The
# first line of each bitline is then lengthened so that every bitline carries
# the same length of them.
foreach key [dict keys $collector] {
    lassign [split $key :] bank net
    set half 0
    foreach x [dict get $collector $key] {
        set half [expr {max($half, abs($x - $centre($bank)))}]
    }
    set halfLength($bank,$net) [expr {$half + 0.5}]
}
foreach bank {bottom top} {
    set perUnit 0
    foreach key [array names halfLength $bank,*] {
        if {$lineUnits($key) >= 24} {
            set perUnit [expr {max($perUnit, $halfLength($key) / $lineUnits($key))}]
        }
    }
    foreach key [array names halfLength $bank,*] {
        set halfLength($key) [expr {max($halfLength($key), $perUnit * $lineUnits($key))}]
    }
}
set bitlines {0 {RBL0 CB0} 1 {RBL1 CB1} 2 {RBL2 CB2} 3 {CB3} R {DB4 DB3 DB2 DB1 DB0 RBLR}}
set longest 0
dict for {b nets} $bitlines {
    set bank [expr {$b eq "R" ? "top" : "bottom"}]
    set total($b) 0
    foreach net $nets { set total($b) [expr {$total($b) + $halfLength($bank,$net)}] }
    set longest [expr {max($longest, $total($b))}]
}
dict for {b nets} $bitlines {
    set bank [expr {$b eq "R" ? "top" : "bottom"}]
    set net [lindex $nets 0]
    set halfLength($bank,$net) [expr {$halfLength($bank,$net) + $longest - $total($b)}]
}
foreach bank {bottom top} {
    foreach net [lsearch -all -inline -not $collectorOrder($bank) S] {
        set y [lineY $bank collector:$net]
        set h $halfLength($bank,$net)
        rect m2 [expr {$centre($bank) - $h}] [expr {$y - 0.16}] [expr {$centre($bank) + $h}] [expr {$y + 0.16}]
    }
}

# Tracks down to the bottom lines and up to the top lines. Between two bottom
# tracks runs a VSS shield, from the collector's first shield up to just under
# the next stub.
foreach run $runs {
    lassign $run c low high g
    foreach {side net y} [list top [topNet $g] [y0 $high] bottom [bottomNet $g] [y0 $low]] {
        if {$side eq "bottom" && ![replica $g]} {
            set index [dict get $downIndex $run]
            set x [downTrack $c $index]
            set line [lineY bottom collector:$net]
            rect m3 $x [expr {$line - 0.3}] [expr {$x + 0.3}] [expr {$y + 1.85}]
            via2 [expr {$x + 0.15}] $line
            set stubY($c,$index) [expr {$y + 1.55}]
        } else {
            set x [upTrack $c [dict get $upIndex [list $side $run]]]
            set line [lineY top collector:$net]
            set foot [expr {$side eq "top" ? $y + 1.55 : $y + 0.5}]
            rect m4 $x $foot [expr {$x + 0.3}] [expr {$line + 0.2}]
            via2 [expr {$x + 0.15}] $line
            via3 [expr {$x + 0.15}] $line
        }
    }
}
set shieldFoot [bankY bottom [lindex $shields(bottom,collector) 0]]
foreach key [array names stubY] {
    lassign [split $key ,] c index
    if {$index == 0} { continue }
    set x [expr {[downTrack $c [expr {$index - 1}]] + 0.65}]
    rect m3 $x [expr {$shieldFoot - 0.3}] [expr {$x + 0.3}] [expr {$stubY($key) - 0.6}]
    via2 [expr {$x + 0.15}] $shieldFoot
}

# Control cells, rows flipped in turn to share their rails. Pins reach the
# spines on metal2 jogs; each pin of a row has a jog height of its own (in the
# cell's frame), and a pin off that height gets a metal1 riser.
set cellX -46.0
set cellY -4.4
set spineX0 -17.5
set cellWidth {inv_1 1.38 inv_2 1.38 inv_4 2.3 inv_8 4.14 nor3_2 3.68 dlygate4sd3_1 3.68}
set controlRows {
    {inv_8 {A TRK 1.2 1.2 1.2 Y TRK_N 0.845 2.0 2.0}}
    {inv_8 {A TRKB 1.2 1.2 1.2 Y TRKB_N 0.845 2.0 2.0}}
    {inv_2 {A RSTS 0.27 1.2 0.6 Y RSTS_N 0.69 1.95 1.95}
     inv_2 {A XFER 0.27 1.2 1.06 Y XFER_N 0.69 1.6 1.5}}
    {nor3_2 {A XFER_N 0.55 1.18 0.6 B TRKB 1.66 1.18 1.5 C RSTS 2.5 1.5 1.94 Y XFER_ON 3.365 1.0 1.0}}
    {inv_4 {A XFER_ON 0.5 1.2 1.2 Y XFER_OFF 0.73 2.0 2.0}}
    {dlygate4sd3_1 {A TRKB_N 0.43 1.2 0.6 X TRKB_ND 3.4 1.95 1.95}
     inv_2 {A TRKB_ND 0.27 1.2 1.06 Y RESTORE_N 0.69 1.6 1.5}}
}
for {set k 0} {$k < 5} {incr k} {
    lappend controlRows [list inv_1 [list A DP$k 0.485 1.195 0.6 Y DP${k}_N 0.885 1.95 1.95] \
        inv_1 [list A DN$k 0.485 1.195 1.06 Y DN${k}_N 0.885 1.6 1.5]]
}
set spines {TRK TRK_N RSTS RSTS_N XFER_ON XFER_OFF TRKB TRKB_N RESTORE_N}
for {set k 0} {$k < 5} {incr k} { lappend spines DP$k DP${k}_N }
for {set k 0} {$k < 5} {incr k} { lappend spines DN$k DN${k}_N }
lappend spines TRKB_ND XFER_N XFER
set i 0
foreach net $spines {
    set spineX($net) [expr {$spineX0 - 0.7 * $i}]
    incr i
}
proc spineAt {net y} { lappend ::spineY($net) $y }

set row 0
foreach cells $controlRows {
    set base [expr {$cellY + 2.72 * $row}]
    set flip [expr {$row % 2}]
    set orient [expr {$flip ? "v" : "0"}]
    box values [grid $cellX] [grid $base] [grid $cellX] [grid $base]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 $orient
    set x [expr {$cellX + 0.46}]
    foreach {cell pins} $cells {
        box values [grid $x] [grid $base] [grid $x] [grid $base]
        getcell sky130_fd_sc_hd__$cell $orient
        foreach {pin net px py jog} $pins {
            set px [expr {$x + $px}]
            set py [expr {$flip ? $base + 2.72 - $py : $base + $py}]
            set jy [expr {$flip ? $base + 2.72 - $jog : $base + $jog}]
            mcon $px $py
            rect m1 [expr {$px - 0.13}] [expr {min($py, $jy) - 0.16}] [expr {$px + 0.13}] [expr {max($py, $jy) + 0.16}]
            via1 $px $jy
            rect m2 $px [expr {$jy - 0.1}] $spineX($net) [expr {$jy + 0.1}]
            spineAt $net $jy
        }
        set x [expr {$x + [dict get $cellWidth $cell]}]
    }
    incr row
}
set cellTop [expr {$cellY + 2.72 * $row}]

# trunks, SUM risers and data line ends, left of the cells
set vssX -53.0
set vddX -51.4
set sumX(SUMP) -49.6
set sumX(SUMN) -48.8
set sumX(VREF) -48.0
set dataLeft -50.0
for {set j 0} {$j <= $row} {incr j} {
    set y [expr {$cellY + 2.72 * $j}]
    set trunk [expr {$j % 2 ? $vddX : $vssX}]
    rect m1 [expr {$trunk - 0.5}] [expr {$y - 0.24}] $cellX [expr {$y + 0.24}]
    via1 [expr {$trunk - 0.25}] $y
    via2 [expr {$trunk + 0.25}] $y
    rect m2 [expr {$trunk - 0.4}] [expr {$y - 0.14}] [expr {$trunk + 0.45}] [expr {$y + 0.14}]
}

# data lines, each bank's full width
foreach bank {bottom top} {
    foreach net [lsearch -all -inline -not $dataLines($bank) S] {
        set y [lineY $bank data:$net]
        rect m2 $dataLeft [expr {$y - 0.16}] [expr {$bankEdge($bank) + 0.5}] [expr {$y + 0.16}]
        if {[info exists sumX($net)]} { via2 $sumX($net) $y }
    }
}
foreach net {SUMP SUMN VREF} {
    rect m3 [expr {$sumX($net) - 0.15}] [lineY bottom data:$net] [expr {$sumX($net) + 0.15}] [lineY top data:$net]
}

# shields, from the VSS trunk to past the longest line beside them
set shieldY {}
foreach bank {bottom top} {
    set longest 0
    foreach key [array names halfLength $bank,*] {
        set longest [expr {max($longest, $centre($bank) + $halfLength($key))}]
    }
    foreach group {data collector} right [list [expr {$bankEdge($bank) + 0.5}] $longest] {
        foreach v $shields($bank,$group) {
            set y [bankY $bank $v]
            rect m2 [expr {$vssX - 0.4}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            via2 $vssX $y
            lappend shieldY $y
        }
    }
}

# gate lines from the spines, supplies from the trunks
foreach bank {bottom top} {
    foreach net [concat $enLines($bank) $enbLines($bank)] {
        set y [lineY $bank gate:$net]
        if {$net in {VSS VDD}} {
            set left [expr {$net eq "VSS" ? $vssX : $vddX}]
            rect m2 [expr {$left - 0.4}] [expr {$y - 0.16}] [expr {$bankEdge($bank) + 0.5}] [expr {$y + 0.16}]
            via2 $left $y
        } elseif {[info exists gateEnd($bank,$net)]} {
            rect m2 [expr {$spineX($net) - 0.2}] [expr {$y - 0.16}] $gateEnd($bank,$net) [expr {$y + 0.16}]
            spineAt $net $y
        }
    }
}
lappend shieldY [lineY bottom gate:VSS] [lineY top gate:VSS]
set shieldY [lsort -real $shieldY]
rect m3 [expr {$vssX - 0.5}] [expr {[lindex $shieldY 0] - 0.3}] [expr {$vssX + 0.5}] [expr {[lindex $shieldY end] + 0.3}]
rect m3 [expr {$vddX - 0.5}] [lineY bottom gate:VDD] [expr {$vddX + 0.5}] [lineY top gate:VDD]

# spines
foreach net $spines {
    set ys [lsort -real $spineY($net)]
    set x $spineX($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys { via2 $x $y }
}

# dummy ring to VSS
set y [expr {[y0 3] + 1.7}]
rect m4 [expr {$vssX - 0.2}] [expr {$y - 0.3}] [expr {[x0 -1] + 4.9}] [expr {$y + 0.3}]
via3 [expr {[x0 -1] + 4.75}] $y
via3 $vssX $y

# ports, in the schematic's order
proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}
set index 1
set middle [expr {($cellY + $cellTop) / 2}]
foreach {name layer x y} [list \
    VDD metal3 $vddX $middle \
    VSS metal3 $vssX $middle \
    VREF metal2 [expr {$dataLeft + 0.3}] [lineY top data:VREF] \
    RBL0 metal2 [expr {$dataLeft + 0.3}] [lineY bottom data:RBL0] \
    RBL1 metal2 [expr {$dataLeft + 0.3}] [lineY bottom data:RBL1] \
    RBL2 metal2 [expr {$dataLeft + 0.3}] [lineY bottom data:RBL2] \
    RBL3 metal2 [expr {$dataLeft + 0.3}] [lineY bottom data:RBL3] \
    RBLR metal2 [expr {$dataLeft + 0.3}] [lineY top data:RBLR] \
    TRK metal3 $spineX(TRK) [lindex [lsort -real $spineY(TRK)] 0] \
    TRKB metal3 $spineX(TRKB) [lindex [lsort -real $spineY(TRKB)] 0] \
    XFER metal3 $spineX(XFER) [lindex $spineY(XFER) 0] \
    RSTS metal3 $spineX(RSTS) [lindex [lsort -real $spineY(RSTS)] 0]] {
    pin $name $layer $x $y $index
    incr index
}
foreach side {DP DN} {
    for {set k 0} {$k < 5} {incr k} {
        pin $side$k metal3 $spineX($side$k) [lindex [lsort -real $spineY($side$k)] 0] $index
        incr index
    }
}
foreach net {SUMP SUMN} {
    pin $net metal3 $sumX($net) $middle $index
    incr index
}

# contacts last
foreach contact $contacts {
    lassign $contact layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# checks and output
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "shift_add: $errors Magic DRC errors"
file mkdir build/layout
gds write build/layout/shift_add.gds
quit -noprompt
