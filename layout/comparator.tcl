# comparator layout on sky130A, run by mk/layout.mk from the project root

load comparator -force
units internal

# drawing helpers in um, mirrored about the axis while flip is set
set flip 0
proc grid {v} { expr {round($v * 200)} }
proc place {x1 y1 x2 y2} { box values [grid $x1] [grid $y1] [grid $x2] [grid $y2] }
proc rect {layer x1 y1 x2 y2} {
    if {$::flip} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    place $x1 $y1 $x2 $y2
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc polycontact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    square pc $x $y 0.085
}
proc m1contact {x y} {
    square m1 $x $y 0.16
    square mcon $x $y 0.085
}
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.17
    square via2 $x $y 0.14
}
proc hwire {layer x1 x2 y half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# A row of transistors on one diffusion, with contacted regions of width sd
# between vertical gates of the given lengths. Returns the region centres.
proc strip {diff x y w sd lengths} {
    set contact [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set centres {}
    set left $x
    foreach l [concat $lengths 0] {
        lappend centres [expr {$left + $sd / 2}]
        set left [expr {$left + $sd + $l}]
    }
    rect $diff $x $y [expr {$left - $l}] [expr {$y + $w}]
    set left $x
    foreach l $lengths {
        set left [expr {$left + $sd}]
        rect poly $left [expr {$y - 0.13}] [expr {$left + $l}] [expr {$y + $w + 0.13}]
        set left [expr {$left + $l}]
    }
    foreach c $centres {
        rect li [expr {$c - 0.085}] [expr {$y - 0.02}] [expr {$c + 0.085}] [expr {$y + $w + 0.02}]
        rect $contact [expr {$c - 0.085}] [expr {$y + 0.06}] [expr {$c + 0.085}] [expr {$y + $w - 0.06}]
    }
    return $centres
}

# floorplan
set half 8.2
set pairBottom 3.1
set pairTop 8.1

# supply rails and taps
rect m1 -$half 0 $half 0.6
rect psd -8.0 0.095 8.0 0.505
rect li -7.88 0.215 7.88 0.385
rect psc -7.8 0.215 7.8 0.385
rect mcon -7.6 0.215 7.6 0.385

rect psd -8.0 10.0 8.0 10.41
rect li -7.88 10.12 7.88 10.29
rect psc -7.8 10.12 7.8 10.29

rect nwell -8.0 13.3 8.0 17.3
rect m1 -$half 16.5 $half 17.1
rect nsd -7.8 16.6 7.8 17.01
rect li -7.68 16.72 7.68 16.89
rect nsc -7.6 16.72 7.6 16.89
rect mcon -7.5 16.72 7.5 16.89

# tail, its gate across a vertical diffusion so that the device sits on the axis
rect ndiff -0.5 0.9 0.5 2.21
rect poly -0.63 1.26 1.0 1.76
rect li -0.52 0.995 0.52 1.165
rect li -0.3 0.215 0.3 1.165
rect ndc -0.44 0.995 0.44 1.165
rect li -0.52 1.9 0.52 2.07
rect ndc -0.44 1.9 0.44 2.07
polycontact 0.835 1.51
m1contact 0.835 1.51
via1 0.835 1.51

# TAIL bus under the pair, CLKC from both spines
rect m1 -6.93 1.84 6.93 2.14
rect mcon -0.35 1.9 0.35 2.07
rect m2 -2.905 1.325 2.905 1.695

# Input pair of 5/1 fingers in the order dummy P P N N N N P P dummy, so that
# MINP and MINN share one centroid on the axis and every finger has a gate on
# both sides.
set regions [strip ndiff -6.98 $pairBottom 5.0 0.36 {1 1 1 1 1 1 1 1 1 1}]
proc gate {j} { expr {[lindex $::regions $j] + 0.68} }
foreach j {0 1 2 7 8 9} {
    vwire poly [gate $j] $pairTop [expr {$pairTop + 0.58}] 0.5
}
foreach j {3 4 5 6} {
    vwire poly [gate $j] [expr {$pairBottom - 0.58}] $pairBottom 0.5
}
foreach {a b} {1 2 7 8} {
    rect poly [expr {[gate $a] - 0.5}] 8.35 [expr {[gate $b] + 0.5}] 8.68
}
foreach {a b} {3 4 5 6} {
    rect poly [expr {[gate $a] - 0.5}] 2.52 [expr {[gate $b] + 0.5}] 2.85
}

# pair sources down to the tail bus
foreach i {0 1 3 5 7 9 10} {
    set x [lindex $regions $i]
    vwire m1 $x 1.84 $pairTop 0.13
    vwire mcon $x 3.16 8.04 0.085
}
# Drains up to their lines. Each input line crosses all four drain columns and
# each input bar one column of its own drain, and VSS lines on both sides keep
# the drain lines alike. A difference of 0.1 fF between DIP and DIN, or SAN
# and SAP, moves the offset by about 0.3 mV, so the upper VSS line stands
# 0.03 um further off DIP than the lower one off DIN, which brings the
# extracted offset within 0.1 mV of zero at every corner.
foreach {i line} {2 9.775 4 9.315 6 9.315 8 9.775} {
    set x [lindex $regions $i]
    vwire m1 $x 2.35 9.935 0.13
    vwire mcon $x 3.16 8.04 0.085
    via1 $x $line
}
hwire m2 -4.24 4.24 9.315 0.16
hwire m2 -4.24 4.24 9.775 0.16
hwire m2 -$half $half 8.915 0.1
via1 8.05 8.915
hwire m2 -$half $half 10.205 0.1
via1 -8.05 10.205
via1 8.05 10.205

# gate contacts, INP above and INN below, dummies tied to TAIL
foreach j {1 2 7 8} {
    polycontact [gate $j] 8.515
    m1contact [gate $j] 8.515
    via1 [gate $j] 8.515
}
hwire m2 -$half [expr {[gate 8] + 0.16}] 8.515 0.16
foreach j {3 4 5 6} {
    polycontact [gate $j] 2.685
    m1contact [gate $j] 2.685
    via1 [gate $j] 2.685
}
hwire m2 -4.92 $half 2.685 0.16
foreach {j i} {0 0 9 10} {
    polycontact [gate $j] 8.515
    m1contact [gate $j] 8.515
    set x [lindex $regions $i]
    vwire m1 $x 8.0 8.675 0.13
    hwire m1 [expr {min($x, [gate $j])}] [expr {max($x, [gate $j])}] 8.515 0.16
}

# One half of the latch and output stage, drawn for the SAP side and mirrored
# for the SAN side.
proc side {} {
    # latch NMOS and PMOS on one gate
    strip ndiff 0.16 10.7 2.0 0.36 {0.5}
    rect pdiff 0 14.3 1.38 16.3
    rect li -0.43 14.28 0.43 16.89
    rect pdc -0.43 14.36 0.43 16.24
    rect li 1.115 14.28 1.285 16.32
    rect pdc 1.115 14.36 1.285 16.24
    rect poly 0.52 10.57 1.02 16.43
    vwire li 1.2 12.7 14.3 0.085

    # resets
    strip pdiff 1.68 15.3 1.0 0.36 {0.15 0.15}
    rect poly 2.04 14.72 2.70 15.17
    polycontact 2.37 14.885
    m1contact 2.37 14.885
    via1 2.37 14.885
    vwire li 2.37 16.3 16.89 0.085

    # buffers
    strip ndiff 3.36 10.7 0.5 0.56 {0.15 0.15}
    strip pdiff 3.36 15.3 1.0 0.56 {0.15 0.15}
    foreach x {3.92 4.63} { rect poly $x 10.83 [expr {$x + 0.15}] 15.17 }
    vwire li 3.64 11.2 15.3 0.085
    vwire li 5.06 11.2 15.3 0.085
    vwire li 4.35 10.12 10.7 0.085
    vwire li 4.35 16.3 16.89 0.085
    polycontact 3.995 13.7
    polycontact 4.705 12.7
    hwire li 3.64 4.705 12.7 0.085

    # NAND of the SR latch
    strip ndiff 5.64 10.7 1.0 0.56 {0.15 0.15}
    strip pdiff 5.64 15.3 1.0 0.56 {0.15 0.15}
    foreach x {6.20 6.91} { rect poly $x 11.83 [expr {$x + 0.15}] 15.17 }
    vwire li 5.92 11.7 15.3 0.085
    vwire li 7.34 10.12 10.7 0.085
    vwire li 6.63 16.3 16.89 0.085
    vwire li 7.34 14.765 15.3 0.085
    hwire li 5.92 7.34 14.85 0.085
    polycontact 6.275 13.2

    # SAP to its own buffer, through the reset's drain
    m1contact 1.2 16.1
    m1contact 2.88 16.1
    hwire m1 1.2 2.88 16.1 0.15
    vwire m1 2.88 13.7 16.1 0.13
    m1contact 3.995 13.7
    hwire m1 2.88 3.995 13.7 0.16

    # DIN from the latch NMOS source and the reset drain
    vwire mcon 0.34 10.78 11.8 0.085
    vwire m1 0.34 10.72 11.86 0.13
    m1contact 1.86 15.53
    vwire m1 1.86 10.72 15.53 0.13

    # SAPI to the NAND
    m1contact 5.06 13.2
    m1contact 6.275 13.2
    hwire m1 5.06 6.275 13.2 0.16

    # VSS in the wing
    rect m1 4.6 9.95 $::half 10.5
    rect mcon 4.75 10.12 7.8 10.29
    rect m1 7.9 0 $::half 10.5

    # CLKC down to the tail. The spine runs over the source column between a
    # DIN and a DIP column, and between an INP and an INN finger.
    hwire m2 2.37 2.72 14.885 0.16
    via2 2.72 14.885
    vwire m3 2.72 1.34 15.055 0.17
    via2 2.72 1.51
}
side
set flip 1
side
set flip 0

# latch cross-coupling, kept off the drains below
m1contact -1.2 13.5
polycontact 0.77 13.5
m1contact 0.77 13.5
hwire m1 -1.2 0.77 13.5 0.13
m1contact 1.2 13.95
polycontact -0.77 13.95
m1contact -0.77 13.95
hwire m1 -0.77 1.2 13.95 0.13

# DIN and DIP down to the pair's drain lines
foreach x {0.34 1.86} {
    vwire m1 $x 9.155 10.72 0.13
    via1 $x 9.315
    vwire m1 -$x 9.155 10.72 0.13
    via1 -$x 9.775
}

# SR latch cross-coupling, over the PMOS so that each track crosses SAN and
# SAP alike
m1contact -5.92 15.4
via1 -5.92 15.4
polycontact 6.985 13.9
m1contact 6.985 13.9
via1 6.985 13.9
vwire m2 6.985 13.9 15.4 0.16
hwire m2 -5.92 6.985 15.4 0.16
m1contact 5.92 15.9
via1 5.92 15.9
polycontact -6.985 14.4
m1contact -6.985 14.4
via1 -6.985 14.4
vwire m2 -6.985 14.4 15.9 0.16
hwire m2 -6.985 5.92 15.9 0.16

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    place $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
pin VDD metal1 -$half 16.5 $half 17.1 1
pin VSS metal1 -$half 0 $half 0.6 2
pin CLKC metal3 -2.89 5.0 -2.55 6.0 3
pin INP metal2 -$half 8.355 -7.5 8.675 4
pin INN metal2 7.5 2.525 $half 2.845 5
pin OUTP metal2 -5.0 15.24 -4.0 15.56 6
pin OUTN metal2 4.0 15.74 5.0 16.06 7

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "comparator: $errors Magic DRC errors"
if {$errors > 0} { puts [drc listall why] }
file mkdir build/layout
cd build/layout
save comparator
gds write comparator
quit -noprompt
