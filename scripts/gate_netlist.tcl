#!/usr/bin/env tclsh
# Yosys gate netlist (write_verilog -noattr -noexpr) to a SPICE subcircuit of kit cells
#
# usage: gate_netlist.tcl -verilog NETLIST.v -cells KIT.spice -top NAME -out OUT.spice
#          [-ports "VDD VSS A B0 B1 ..."] [-wireload "BASE_FF PIN_FF"]

proc fail {message} {
    puts stderr "gate_netlist: $message"
    exit 1
}

# Options
array set option {-verilog "" -cells "" -top "" -out "" -ports "" -wireload ""}
foreach {key value} $argv {
    if {![info exists option($key)]} { fail "unknown option $key" }
    set option($key) $value
}
foreach key {-verilog -cells -top -out} {
    if {$option($key) eq ""} { fail "missing $key" }
}

proc read_text {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# Pin order of every kit cell, from its .subckt line
set kit_text [string map {"\n+" " "} [read_text $option(-cells)]]
foreach line [split $kit_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set kit_pins($cell) [regexp -all -inline {\S+} $pins]
    }
}
if {[array size kit_pins] == 0} { fail "no .subckt line in $option(-cells)" }

# Statements of the netlist, comments and attributes removed
set text [read_text $option(-verilog)]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
regsub -all {\(\*.*?\*\)} $text {} text

# Escaped identifiers become plain names
proc plain_name {name} {
    if {[string index $name 0] eq "\\"} { set name [string range $name 1 end] }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}
regsub -all {\\(\S+)} $text {@@\1@@} text
while {[regexp {@@(\S+?)@@} $text -> raw]} {
    set text [string map [list "@@${raw}@@" [plain_name $raw]] $text]
}

set module_found 0
set ports {}
set cells {}
set assigns {}
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name port_list]} {
        if {$name ne $option(-top)} { fail "module $name is not $option(-top)" }
        set module_found 1
        foreach port [split $port_list ,] { lappend ports [string trim $port] }
    } elseif {[regexp {^(input|output|inout|wire|reg) (?:signed )?(?:\[(\d+):(\d+)\] )?(\S+)$} \
                   $statement -> kind msb lsb name]} {
        if {$msb eq ""} {
            set width($name) {}
        } else {
            set width($name) [list $msb $lsb]
        }
        if {$kind in {input output inout}} { set direction($name) $kind }
    } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
        lappend assigns $left $right
    } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance connections]} {
        set pins {}
        foreach connection [regexp -all -inline {\.[A-Za-z0-9_]+ ?\([^()]*\)} $connections] {
            regexp {^\.([A-Za-z0-9_]+) ?\((.*)\)$} $connection -> pin expression
            lappend pins $pin [string trim $expression]
        }
        lappend cells [list $cell $instance $pins]
    } elseif {$statement eq "endmodule"} {
        break
    } else {
        fail "cannot read statement: $statement"
    }
}
if {!$module_found} { fail "no module $option(-top) in $option(-verilog)" }

# Bits of an expression, most significant first
proc bit_name {name index} {
    global direction
    if {[info exists direction($name)]} { return "$name$index" }
    return "${name}_$index"
}

proc wire_bits {name} {
    global width
    if {![info exists width($name)]} { fail "undeclared net $name" }
    if {$width($name) eq ""} { return [list $name] }
    lassign $width($name) msb lsb
    return [range_bits $name $msb $lsb]
}

proc range_bits {name msb lsb} {
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {1} {incr i $step} {
        lappend bits [bit_name $name $i]
        if {$i == $lsb} break
    }
    return $bits
}

proc expression_bits {expression} {
    set expression [string trim $expression]
    if {$expression eq ""} { return {} }
    if {[string index $expression 0] eq "\{"} {
        set bits {}
        foreach part [split [string range $expression 1 end-1] ,] {
            lappend bits {*}[expression_bits $part]
        }
        return $bits
    }
    if {[regexp {^(\d+)'([bhd])([0-9a-fA-FxXzZ]+)$} $expression -> size base digits]} {
        if {[regexp {[xXzZ]} $digits]} { fail "undefined constant $expression" }
        switch $base {
            b { set value [expr "0b$digits"] }
            h { set value [expr "0x$digits"] }
            d { set value [expr {$digits}] }
        }
        set bits {}
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            lappend bits [expr {($value >> $i) & 1 ? "1'1" : "1'0"}]
        }
        return $bits
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*) ?\[(\d+):(\d+)\]$} $expression -> name msb lsb]} {
        return [range_bits $name $msb $lsb]
    }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*) ?\[(\d+)\]$} $expression -> name index]} {
        return [list [bit_name $name $index]]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $expression]} {
        return [wire_bits $expression]
    }
    fail "cannot read expression $expression"
}

# Port bits in the subcircuit's order, buses index 0 first
set port_bits {}
foreach port $ports {
    if {![info exists direction($port)]} { fail "port $port has no direction" }
    lappend port_bits {*}[lreverse [wire_bits $port]]
    foreach bit [wire_bits $port] { set is_port($bit) 1 }
}
set subckt_ports [concat VDD VSS $port_bits]
if {$option(-ports) ne "" && $subckt_ports ne [regexp -all -inline {\S+} $option(-ports)]} {
    fail "port order [join $subckt_ports] differs from the required [join $option(-ports)]"
}

# Aliases from assign statements, a port or a constant is kept as the name
proc find {bit} {
    global parent
    if {![info exists parent($bit)]} { return $bit }
    set root [find $parent($bit)]
    set parent($bit) $root
    return $root
}

proc rank {bit} {
    global is_port
    if {[info exists is_port($bit)]} { return 2 }
    if {[string match "1'*" $bit]} { return 1 }
    return 0
}

foreach {left right} $assigns {
    set left_bits [expression_bits $left]
    set right_bits [expression_bits $right]
    if {[llength $left_bits] != [llength $right_bits]} {
        fail "width mismatch in assign $left = $right"
    }
    foreach a $left_bits b $right_bits {
        set a [find $a]
        set b [find $b]
        if {$a eq $b} continue
        if {[rank $a] == [rank $b] && [rank $a] > 0} {
            fail "assign ties $a to $b, which needs a buffer cell"
        }
        if {[rank $a] < [rank $b]} { lassign [list $b $a] a b }
        set parent($b) $a
        if {[rank $b] == 1} { set tied($a) [expr {$b eq "1'1" ? "HI" : "LO"}] }
        if {[info exists tied($b)]} {
            if {[info exists tied($a)]} { fail "port $a is tied twice" }
            set tied($a) $tied($b)
        }
    }
}

set tie_needed 0
proc net_of {bit} {
    global tie_needed
    set net [find $bit]
    if {$net eq "1'1"} { set tie_needed 1; return tie_hi }
    if {$net eq "1'0"} { set tie_needed 1; return tie_lo }
    return $net
}

# Cell instances with their pins in the kit's order
set lines {}
set pin_count [dict create]
foreach cell_entry $cells {
    lassign $cell_entry cell instance pins
    if {![info exists kit_pins($cell)]} { fail "cell $cell of $instance is not in the kit" }
    set connection [dict create]
    foreach {pin expression} $pins {
        set bits [expression_bits $expression]
        if {[llength $bits] > 1} { fail "pin $pin of $instance is wider than one bit" }
        if {[llength $bits] == 1} { dict set connection $pin [net_of [lindex $bits 0]] }
    }
    set nodes {}
    foreach pin $kit_pins($cell) {
        if {$pin in {VPWR VPB}} {
            lappend nodes VDD
        } elseif {$pin in {VGND VNB}} {
            lappend nodes VSS
        } elseif {[dict exists $connection $pin]} {
            set net [dict get $connection $pin]
            lappend nodes $net
            dict incr pin_count $net
        } elseif {$pin in {KAPWR VPWRIN LOWLVPWR}} {
            fail "cell $cell of $instance needs its own supply $pin"
        } else {
            lappend nodes "nc_${instance}_$pin"
        }
    }
    foreach pin [dict keys $connection] {
        if {$pin ni $kit_pins($cell)} { fail "cell $cell has no pin $pin ($instance)" }
    }
    lappend lines "X$instance [join $nodes] $cell"
}
if {$tie_needed} {
    lappend lines "Xtie VSS VSS VDD VDD tie_hi tie_lo sky130_fd_sc_hd__conb_1"
}

# Ports tied to a constant get a tie cell of their own
foreach port [lsort [array names tied]] {
    if {[find $port] ne $port} continue
    if {$tied($port) eq "HI"} {
        lappend lines "Xtie_$port VSS VSS VDD VDD $port nc_tie_$port sky130_fd_sc_hd__conb_1"
    } else {
        lappend lines "Xtie_$port VSS VSS VDD VDD nc_tie_$port $port sky130_fd_sc_hd__conb_1"
    }
}

# Written netlist
if {[catch {open $option(-out) w} out]} { fail "cannot write $option(-out)" }
puts $out "* $option(-top), kit cells of sky130_fd_sc_hd mapped by Yosys"
puts $out ".subckt $option(-top) [join $subckt_ports]"
foreach line $lines { puts $out $line }
if {$option(-wireload) ne ""} {
    lassign $option(-wireload) base per_pin
    puts $out "* Estimated wire loads before layout: $base fF a net and $per_pin fF a pin"
    foreach net [lsort [dict keys $pin_count]] {
        set farads [expr {$base + $per_pin * [dict get $pin_count $net]}]
        puts $out "Cwire_$net $net VSS [format %.2f $farads]f"
    }
}
puts $out ".ends $option(-top)"
close $out
puts "gate_netlist: [llength $lines] cells in $option(-out)"
