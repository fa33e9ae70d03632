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
proc bottomNet {g} { lindex [dict get $::groups $g] 0 }
proc topNet {g} { lindex [dict get $::groups $g] 1 }
proc units {g} { lindex [dict get $::groups $g] 2 }

# Floorplan. Every bitline owns a slice of the array, 32 units in parts of
# 1, 1, 2, 4, 8 and 16 units, which is how the DAC divides. Every slice is
# drawn the same way, so that each column capacitor has exactly the plates,
# switches and wiring of the DAC part of its size, and each bitline the same
# load. A part sits in columns of two units, and its switches sit straight
# below (bottom plates) and above (top plates) its own columns. The replica
# slice sits next to the control cells, so that the DAC's select lines stay
# short.
set slices {
    RBLR {padR 1 b0 1 b1 2 b2 4 b3 8 b4 16}
    RBL3 {C3 1 C3 1 C3 2 C3 4 C3 8 C3 16}
    RBL2 {pad2 1 pad2 1 pad2 2 pad2 4 pad2 8 C2 16}
    RBL1 {pad1 1 pad1 1 pad1 2 pad1 4 C1 8 pad1 16}
    RBL0 {pad0 1 pad0 1 pad0 2 C0 4 pad0 8 pad0 16}
}
set pitch 4.6
proc x0 {c} { expr {$c * $::pitch} }
proc y0 {r} { expr {$r * $::pitch} }

# A column holds two units, lower then upper, each as {bottom top}. A part of
# one unit is topped by a dummy on its own top plate, which its top strap
# runs through. The column left empty after the replica slice carries the
# spines of the lines that switch while the DAC's plates float (XFER, RSTS,
# the bitline restore), so that those lines start right of the DAC and never
# pass its plates.
set c 0
set parts {}
dict for {bitline spec} $slices {
    foreach {g n} $spec {
        set first $c
        set unit [list [bottomNet $g] [topNet $g]]
        if {$n == 1} {
            set column($c) [list $unit [list [topNet $g] [topNet $g]]]
            incr c
        } else {
            for {set i 0} {$i < $n / 2} {incr i} {
                set column($c) [list $unit $unit]
                incr c
            }
        }
        lappend parts [list $bitline $g $n $first [expr {$c - 1}]]
    }
    if {$bitline eq "RBLR"} {
        set gap $c
        incr c
    }
}
set cols $c

proc plate {c r} {
    set x [x0 $c]
    set y [y0 $r]
    rect m3 $x $y [expr {$x + 3.4}] [expr {$y + 3.4}]
    rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 3.2}] [expr {$y + 3.2}]
    rect m4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 3.005}] [expr {$y + 3.005}]
    later mimcc [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 3.0}] [expr {$y + 3.0}]
}

# A dummy's plates are shorted through a via3 on a tab, placed on a side
# with no unrelated capacitor within 1.34 um (capm.11). A dummy with no tab
# is shorted through its links.
proc dummy {c r side} {
    plate $c $r
    set x [x0 $c]
    set y [y0 $r]
    switch -- $side {
        left {
            rect m3 [expr {$x - 0.8}] [expr {$y + 1.3}] $x [expr {$y + 2.1}]
            rect m4 [expr {$x - 0.8}] [expr {$y + 1.3}] [expr {$x + 0.395}] [expr {$y + 2.1}]
            later via3 [expr {$x - 0.56}] [expr {$y + 1.54}] [expr {$x - 0.24}] [expr {$y + 1.86}]
        }
        right {
            rect m3 [expr {$x + 3.4}] [expr {$y + 1.3}] [expr {$x + 4.2}] [expr {$y + 2.1}]
            rect m4 [expr {$x + 3.005}] [expr {$y + 1.3}] [expr {$x + 4.2}] [expr {$y + 2.1}]
            later via3 [expr {$x + 3.64}] [expr {$y + 1.54}] [expr {$x + 3.96}] [expr {$y + 1.86}]
        }
        above {
            rect m3 [expr {$x + 1.3}] [expr {$y + 3.4}] [expr {$x + 2.1}] [expr {$y + 4.2}]
            later via3 [expr {$x + 1.54}] [expr {$y + 3.64}] [expr {$x + 1.86}] [expr {$y + 3.96}]
        }
        below {
            rect m4 [expr {$x + 1.3}] [expr {$y - 0.8}] [expr {$x + 2.1}] [expr {$y + 0.395}]
            later via3 [expr {$x + 1.54}] [expr {$y - 0.56}] [expr {$x + 1.86}] [expr {$y - 0.24}]
        }
    }
}

# Links between rows r and r + 1 of a column. The bottom link sits on the
# left and the top link on the right, so the two plates overlap nowhere
# outside the unit.
proc link {c r bottom top} {
    set x [x0 $c]
    if {$bottom} {
        rect m3 [expr {$x + 0.3}] [expr {[y0 $r] + 3.4}] [expr {$x + 1.1}] [y0 [expr {$r + 1}]]
    }
    if {$top} {
        rect m4 [expr {$x + 2.3}] [expr {[y0 $r] + 3.0}] [expr {$x + 3.0}] [expr {[y0 [expr {$r + 1}]] + 0.4}]
    }
}

# Array with its dummy ring. A ring unit above or below a column is shorted
# onto the plate that passes through it, the top plate going up and the
# bottom plate going down; the ring's side columns are on VSS.
for {set c -1} {$c <= $cols} {incr c} {
    for {set r -1} {$r <= 2} {incr r} {
        if {$c < 0 || $c >= $cols} {
            dummy $c $r [expr {$c < 0 ? "left" : "right"}]
            if {$r < 2} { link $c $r 1 1 }
            continue
        }
        if {![info exists column($c)]} { continue }
        lassign $column($c) lower upper
        switch -- $r {
            -1 { dummy $c $r below; link $c $r 1 0 }
            0 {
                plate $c $r
                link $c $r [expr {[lindex $lower 0] eq [lindex $upper 0]}] [expr {[lindex $lower 1] eq [lindex $upper 1]}]
            }
            1 {
                if {[lindex $upper 0] eq [lindex $upper 1]} { dummy $c $r none; link $c $r 1 1 } else { plate $c $r; link $c $r 0 1 }
            }
            2 { dummy $c $r above }
        }
    }
}

# Switch banks. A bank is drawn in its own frame (u along x, v from its outer
# edge towards the array): NMOS gate lines, data lines, NMOS row, PMOS row,
# two plate bus tracks, PMOS gate lines. Every source or drain region has a
# metal1 strap through both rows, on to a data line or a plate bus. Gate
# stubs cross the data lines and no data strap crosses a gate line, so that a
# gate couples to SUMP and SUMN alike. Each plate net has one bus, on one of
# two tracks, so that a net's bus may pass its neighbour's. The bitlines
# share two data tracks in the same way. S marks a VSS shield.
set dataLines(bottom) {RBLA RBLB VREF S SUMN S SUMP S}
set dataLines(top) {VREF S SUMN S SUMP S}
set enLines(bottom) {TRKB XFER_ON DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 VSS}
set enbLines(bottom) {VDD TRKB_N XFER_OFF RESTORE_N DP0_N DP1_N DP2_N DP3_N DP4_N DN0_N DN1_N DN2_N DN3_N DN4_N}
set enLines(top) {TRK XFER_ON RSTS DP0 DP1 DP2 DP3 DP4 DN0 DN1 DN2 DN3 DN4 VSS}
set enbLines(top) {VDD TRK_N XFER_OFF RSTS_N DP0_N DP1_N DP2_N DP3_N DP4_N DN0_N DN1_N DN2_N DN3_N DN4_N}
set dataTrack {RBLR RBLA RBL3 RBLB RBL2 RBLA RBL1 RBLB RBL0 RBLA}

proc frame {bank} {
    set v 0.6
    foreach net $::enLines($bank) {
        dict set ::lineV($bank) gate:$net $v
        set v [expr {$v + 0.46}]
    }
    set v [expr {$v - 0.46 + 0.8}]
    foreach net $::dataLines($bank) {
        if {$net eq "S"} { lappend ::shields($bank) $v } else { dict set ::lineV($bank) data:$net $v }
        set v [expr {$v + 0.8}]
    }
    set nBase [expr {$v - 0.8 + 1.3}]
    set pTop [expr {$nBase + 2.1}]
    dict set ::lineV($bank) nBase $nBase
    dict set ::lineV($bank) pTop $pTop
    dict set ::lineV($bank) busA [expr {$pTop + 1.0}]
    dict set ::lineV($bank) busB [expr {$pTop + 1.8}]
    set v [expr {$pTop + 2.4}]
    foreach net $::enbLines($bank) {
        dict set ::lineV($bank) gate:$net $v
        set v [expr {$v + 0.46}]
    }
    dict set ::lineV($bank) top [expr {$v - 0.46 + 0.6}]
}
frame bottom
frame top
foreach {net track} $dataTrack {
    dict set lineV(bottom) data:$net [dict get $lineV(bottom) data:$track]
}
set bankBase(bottom) [expr {[y0 -1] - 1.6 - [dict get $lineV(bottom) top]}]
set bankBase(top) [expr {[y0 2] + 3.4 + 1.6 + [dict get $lineV(top) top]}]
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
# fingers whatever the switch's size. Plate straps end on their net's bus
# above the PMOS row. One strap of each pad part ties its bus to its data
# line. A restore switch has no NMOS row, and both its nets are data lines.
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
            set ends [list $::busTrack]
        } elseif {$i % 2 == 1} {
            set ends [list data:$plate]
        } else {
            set ends [list data:$data]
        }
        if {$mode eq "dummy" && $i == 0 && $kind eq "tgate"} { lappend ends $::busTrack }
        set low [expr {$wn > 0 ? $nBase : $pTop - $wp}]
        set high $pTop
        foreach key $ends {
            set v [dict get $::lineV($bank) $key]
            bvia1 $bank $ur $v
            if {$key eq $::busTrack} {
                lappend ::busStraps($::busKey) $ur
                set high [expr {$v + 0.16}]
            } elseif {$key in {data:SUMP data:SUMN}} {
                lappend ::dataStraps($bank,[string range $key 5 end]) $ur
                set low [expr {min($low, [dict get $::lineV($bank) data:SUMP] - 0.16,
                    [dict get $::lineV($bank) data:SUMN] - 0.16)}]
            } else {
                lappend ::dataStraps($bank,[string range $key 5 end]) $ur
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
    if {![info exists ::gateStart($bank,$net)] || $::gateStart($bank,$net) > $u - 1.0} {
        set ::gateStart($bank,$net) [expr {$u - 1.0}]
    }
}

# Switches on the plates of n units of a group: kind, units, plate net, data
# net, gate, gate bar, mode. A group's tracking switch sits between its SUMP
# and SUMN switches, so that its gate couples to both alike.
proc bottomPlateSwitches {g n} {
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
proc topPlateSwitches {g n} {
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

# Bank placement. Each part's switches are centred under its own columns and
# pushed right where the part before them ran long, and each slice ends with
# its bitline's restore switch. Every plate then reaches its bus through one
# short drop a column. A switch's gate stub sits at its right end, beside the
# next switch's first data strap, so every other part is drawn in reverse
# order and the tracking switches' stubs face SUMP and SUMN alike.
proc bankSwitches {bank g n} {
    if {$bank eq "top"} { return [topPlateSwitches $g $n] }
    bottomPlateSwitches $g $n
}

# A switch gets a tap where its far end would lie more than 14 um from the
# last one, which keeps every diffusion within 15 um of a tap with far fewer
# taps in the replica slice's run of small switches.
proc placeSwitch {bank u spec} {
    set width [segmentWidth [lindex $spec 0] [lindex $spec 1] 0]
    set tap [expr {$::lastTap($bank) eq "" || $u + $width - $::lastTap($bank) > 14}]
    if {$tap} { set ::lastTap($bank) $u }
    segment $bank $u {*}$spec $tap
}
proc switchesWidth {bank u specs} {
    set last $::lastTap($bank)
    foreach spec $specs {
        set width [segmentWidth [lindex $spec 0] [lindex $spec 1] 0]
        if {$last eq "" || $u + $width - $last > 14} {
            set last $u
            set width [expr {$width + 0.71}]
        }
        set u [expr {$u + $width}]
    }
    return $u
}


foreach bank {bottom top} {
    set cursor [x0 -1]
    set bankStart($bank) $cursor
    set lastTap($bank) ""
    set index 0
    foreach part $parts {
        lassign $part bitline g n first last
        set specs [bankSwitches $bank $g $n]
        if {[incr ordinal($bank,$bitline)] % 2 == 0} { set specs [lreverse $specs] }
        set centre [expr {([x0 $first] + [x0 $last] + 3.4) / 2}]
        set u [expr {max($cursor, $centre - ([switchesWidth $bank $cursor $specs] - $cursor) / 2)}]
        set net [expr {$bank eq "top" ? [topNet $g] : [bottomNet $g]}]
        set busKey $bank,$net
        if {![info exists busTrackOf($busKey)]} {
            set busTrackOf($busKey) [expr {$index % 2 ? "busB" : "busA"}]
            incr index
        }
        set busTrack $busTrackOf($busKey)
        lappend busCols($busKey) $first $last
        foreach spec $specs {
            set u [placeSwitch $bank $u $spec]
        }
        set cursor $u
        if {$bank eq "bottom" && $last == [lindex [lsearch -index 0 -inline -all $parts $bitline] end 4]} {
            set cursor [placeSwitch $bank $cursor [list restore 2 $bitline VREF {} RESTORE_N data]]
        }
    }
    if {$bank eq "top"} {
        foreach net {SUMP SUMN} {
            set cursor [placeSwitch $bank $cursor [list sum_switch 8 $net VREF RSTS RSTS_N data]]
        }
    }
    set bankEdge($bank) $cursor
    set pTop [dict get $lineV($bank) pTop]
    brect $bank nwell [expr {$bankStart($bank) - 0.5}] [expr {$pTop - 1.02}] \
        [expr {$bankEdge($bank) + 0.5}] [expr {$pTop + 0.35}]
}

# Plate buses, one a net, and the drops from the columns: bottom plates down
# on metal3, top plates up on metal4.
foreach key [array names busStraps] {
    lassign [split $key ,] bank net
    set y [lineY $bank $busTrackOf($key)]
    set xs $busStraps($key)
    foreach {first last} $busCols($key) {
        for {set c $first} {$c <= $last} {incr c} {
            set x [expr {[x0 $c] + 1.7}]
            lappend xs $x
            if {$bank eq "bottom"} {
                rect m3 [expr {$x - 0.17}] [expr {$y - 0.3}] [expr {$x + 0.17}] [expr {[y0 -1] + 0.5}]
                via2 $x $y
            } else {
                rect m4 [expr {$x - 0.2}] [expr {[y0 2] + 2.9}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                via3 $x $y
                via2 $x $y
            }
        }
    }
    set xs [lsort -real $xs]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    lappend busSpans($bank,$busTrackOf($key)) [list $left $right $net]
    rect m2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
}
foreach key [array names busSpans] {
    set end -1e9
    foreach span [lsort -real -index 0 $busSpans($key)] {
        lassign $span left right net
        if {$left < $end + 0.3} { error "bus $net overlaps another on $key" }
        set end $right
    }
}

# Control cells, rows flipped in turn to share their rails. Pins reach the
# spines on metal2 jogs; each pin of a row has a jog height of its own (in the
# cell's frame), and a pin off that height gets a metal1 riser. The cells sit
# above the top bank, so that no jog crosses a bank's lines.
set cellX -46.0
set cellY [expr {$bankBase(top) + 1.8}]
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
set j 0
foreach net $spines {
    if {$net in {XFER_ON XFER_OFF RESTORE_N RSTS RSTS_N}} {
        set spineX($net) [expr {[x0 $gap] + 0.3 + 0.7 * $j}]
        incr j
    } else {
        set spineX($net) [expr {$spineX0 - 0.7 * $i}]
        incr i
    }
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


# trunks, SUM risers and data line ends, left of the banks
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

# data lines: VREF and the SUM nodes along each bank, each bitline over its
# own slice
foreach bank {bottom top} {
    foreach net [lsearch -all -inline -not $dataLines($bank) S] {
        if {[string match RBL? $net]} { continue }
        set y [lineY $bank data:$net]
        rect m2 $dataLeft [expr {$y - 0.16}] [expr {$bankEdge($bank) + 0.5}] [expr {$y + 0.16}]
        via2 $sumX($net) $y
    }
}
# Every bitline line is as long as the longest, centred on its own straps.
set bitlineLength 0
foreach net {RBLR RBL3 RBL2 RBL1 RBL0} {
    set xs [lsort -real $dataStraps(bottom,$net)]
    set bitlineLength [expr {max($bitlineLength, [lindex $xs end] - [lindex $xs 0] + 0.4)}]
}
foreach net {RBLR RBL3 RBL2 RBL1 RBL0} {
    set xs [lsort -real $dataStraps(bottom,$net)]
    set y [lineY bottom data:$net]
    set bitlineLeft($net) [expr {([lindex $xs 0] + [lindex $xs end] - $bitlineLength) / 2}]
    rect m2 $bitlineLeft($net) [expr {$y - 0.16}] [expr {$bitlineLeft($net) + $bitlineLength}] [expr {$y + 0.16}]
}
foreach net {SUMP SUMN VREF} {
    rect m3 [expr {$sumX($net) - 0.15}] [lineY bottom data:$net] [expr {$sumX($net) + 0.15}] [lineY top data:$net]
}

# shields, from the VSS trunk along the bank
set trunkY [list $cellY [expr {$cellY + 2.72 * $row}]]
foreach bank {bottom top} {
    foreach v $shields($bank) {
        set y [bankY $bank $v]
        rect m2 [expr {$vssX - 0.4}] [expr {$y - 0.16}] [expr {$bankEdge($bank) + 0.5}] [expr {$y + 0.16}]
        via2 $vssX $y
        lappend trunkY $y
    }
}

# gate lines from the spines, supplies from the trunks. The bottom VSS line
# runs on under the ring's right column, which drops onto it.
set ringX [expr {[x0 $cols] + 1.7}]
foreach bank {bottom top} {
    foreach net [concat $enLines($bank) $enbLines($bank)] {
        set y [lineY $bank gate:$net]
        if {$net in {VSS VDD}} {
            set left [expr {$net eq "VSS" ? $vssX : $vddX}]
            set right [expr {max($bankEdge($bank) + 0.5, $ringX + 0.3)}]
            rect m2 [expr {$left - 0.4}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            via2 $left $y
            if {$net eq "VSS"} { lappend trunkY $y }
        } elseif {[info exists gateEnd($bank,$net)]} {
            set left [expr {min($spineX($net) - 0.2, $gateStart($bank,$net))}]
            set right [expr {max($spineX($net) + 0.2, $gateEnd($bank,$net))}]
            rect m2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
            spineAt $net $y
        }
    }
}
set trunkY [lsort -real $trunkY]
rect m3 [expr {$vssX - 0.5}] [expr {[lindex $trunkY 0] - 0.3}] [expr {$vssX + 0.5}] [expr {[lindex $trunkY end] + 0.3}]
rect m3 [expr {$vddX - 0.5}] [expr {[lineY bottom gate:VDD] - 0.3}] [expr {$vddX + 0.5}] [expr {$cellY + 2.72 * $row + 0.3}]


# spines
foreach net $spines {
    set ys [lsort -real $spineY($net)]
    set x $spineX($net)
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys { via2 $x $y }
}

# ring to VSS: the left column by metal4 from the trunk, the right column by
# a metal3 drop onto the bottom VSS line
set y [expr {[y0 0] + 1.7}]
rect m4 [expr {$vssX - 0.2}] [expr {$y - 0.3}] [expr {[x0 -1] + 3.0}] [expr {$y + 0.3}]
via3 $vssX $y
set y [lineY bottom gate:VSS]
rect m3 [expr {$ringX - 0.3}] [expr {$y - 0.3}] [expr {$ringX + 0.3}] [expr {[y0 -1] + 0.5}]
via2 $ringX $y

# ports, in the schematic's order
proc pin {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}
set index 1
set middle [expr {$cellY + 1.36 * $row}]
set between [expr {([y0 -1] + [y0 2] + 3.4) / 2}]
set ports [list \
    VDD metal3 $vddX $middle \
    VSS metal3 $vssX $middle \
    VREF metal2 [expr {$dataLeft + 0.3}] [lineY top data:VREF]]
foreach net {RBL0 RBL1 RBL2 RBL3 RBLR} {
    lappend ports $net metal2 [expr {$bitlineLeft($net) + 0.3}] [lineY bottom data:$net]
}
foreach net {TRK TRKB XFER RSTS} {
    lappend ports $net metal3 $spineX($net) [lindex [lsort -real $spineY($net)] 0]
}
foreach side {DP DN} {
    for {set k 0} {$k < 5} {incr k} {
        lappend ports $side$k metal3 $spineX($side$k) [lindex [lsort -real $spineY($side$k)] 0]
    }
}
lappend ports SUMP metal3 $sumX(SUMP) $between SUMN metal3 $sumX(SUMN) $between
foreach {name layer x y} $ports {
    pin $name $layer $x $y $index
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
