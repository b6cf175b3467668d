# Yosys netlist of batstore_ctrl to a SPICE subcircuit of kit cells
# usage: tclsh scripts/ctrl_spice.tcl NETLIST.v OUTPUT.sp

proc fail {message} {
    puts stderr "ctrl_spice: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/ctrl_spice.tcl NETLIST.v OUTPUT.sp"
}
lassign $argv netlist_path output_path
set top batstore_ctrl

# subcircuit ports, in order, with their Verilog bits
set ports {
    CLK input CLK
    CEN input CEN
    WEN input WEN
    A0 input A[0] A1 input A[1] A2 input A[2] A3 input A[3]
    D0 input D[0] D1 input D[1] D2 input D[2] D3 input D[3]
    D4 input D[4] D5 input D[5] D6 input D[6] D7 input D[7]
    D8 input D[8] D9 input D[9] D10 input D[10] D11 input D[11]
    D12 input D[12] D13 input D[13] D14 input D[14] D15 input D[15]
    MODE input MODE
    RST_N input RST_N
    ADDR0 output addr[0] ADDR1 output addr[1] ADDR2 output addr[2] ADDR3 output addr[3]
    DIN0 output din[0] DIN1 output din[1] DIN2 output din[2] DIN3 output din[3]
    DIN4 output din[4] DIN5 output din[5] DIN6 output din[6] DIN7 output din[7]
    DIN8 output din[8] DIN9 output din[9] DIN10 output din[10] DIN11 output din[11]
    DIN12 output din[12] DIN13 output din[13] DIN14 output din[14] DIN15 output din[15]
    WE output we
    MODE_Q output mode_q
    GCLK output gclk
    RSTB output rstb
}

# kit cells: subcircuit pin order, then output pins
set power_net {VGND VSS VNB VSS VPB VDD VPWR VDD}
set kit_cells {
    sky130_fd_sc_hd__buf_1     {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__buf_2     {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__buf_4     {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__buf_8     {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__buf_16    {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkbuf_1  {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkbuf_2  {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkbuf_4  {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkbuf_8  {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkbuf_16 {{A VGND VNB VPB VPWR X} {X}}
    sky130_fd_sc_hd__clkinv_1  {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__clkinv_2  {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__clkinv_4  {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__inv_1     {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__inv_2     {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__inv_4     {{A VGND VNB VPB VPWR Y} {Y}}
    sky130_fd_sc_hd__conb_1    {{VGND VNB VPB VPWR HI LO} {HI LO}}
    sky130_fd_sc_hd__dfrtp_1   {{CLK D RESET_B VGND VNB VPB VPWR Q} {Q}}
    sky130_fd_sc_hd__dfrtp_2   {{CLK D RESET_B VGND VNB VPB VPWR Q} {Q}}
    sky130_fd_sc_hd__dfrtp_4   {{CLK D RESET_B VGND VNB VPB VPWR Q} {Q}}
    sky130_fd_sc_hd__dlclkp_1  {{CLK GATE VGND VNB VPB VPWR GCLK} {GCLK}}
    sky130_fd_sc_hd__dlclkp_2  {{CLK GATE VGND VNB VPB VPWR GCLK} {GCLK}}
    sky130_fd_sc_hd__dlclkp_4  {{CLK GATE VGND VNB VPB VPWR GCLK} {GCLK}}
}

# read netlist
if {![file isfile $netlist_path]} {
    fail "no netlist at $netlist_path"
}
if {[catch {
    set channel [open $netlist_path r]
    set text [read $channel]
    close $channel
} message]} {
    fail "cannot read $netlist_path: $message"
}

# Drop comments, then split on semicolons. Yosys writes endmodule without one, so it is
# taken off the front of the statement that follows it.
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
set statements {}
set endmodules 0
foreach piece [split $text ";"] {
    set piece [string trim [regsub -all {\s+} $piece " "]]
    while {[regexp {^endmodule\M\s*(.*)$} $piece -> rest]} {
        incr endmodules
        set piece $rest
    }
    if {$piece ne ""} {
        lappend statements $piece
    }
}
if {$endmodules != 1} {
    fail "expected one module in $netlist_path, found $endmodules endmodule lines"
}

# net references
set identifier {(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)}

proc bare {name} {
    return [string trimleft $name "\\"]
}

proc net_bit {reference} {
    global identifier widths
    if {![regexp "^($identifier)\\s*(?:\\\[(\\d+)\\\])?\$" $reference -> name index]} {
        fail "cannot read net reference '$reference'"
    }
    set name [bare $name]
    if {![dict exists $widths $name]} {
        fail "net '$name' is not declared"
    }
    lassign [dict get $widths $name] low high
    if {$index eq ""} {
        if {$low != $high} {
            fail "bus '$name' is connected whole to a one-bit pin"
        }
        return [expr {$low == -1 ? $name : "$name\[$low\]"}]
    }
    if {$low == -1 || $index < $low || $index > $high} {
        fail "bit '$reference' is outside its declaration"
    }
    return "$name\[$index\]"
}

# declarations and instances
set module ""
set widths [dict create]
set directions [dict create]
set instances {}
set aliases {}
foreach statement $statements {
    if {[regexp "^module ($identifier) ?\\((.*)\\)\$" $statement -> name port_list]} {
        if {$module ne ""} {
            fail "more than one module in $netlist_path"
        }
        set module [bare $name]
    } elseif {[regexp "^(input|output|wire) (?:\\\[(\\d+):(\\d+)\\\] ?)?($identifier)\$" \
                   $statement -> kind msb lsb name]} {
        set name [bare $name]
        if {$msb eq ""} {
            set range {-1 -1}
        } else {
            set range [list [expr {min($msb, $lsb)}] [expr {max($msb, $lsb)}]]
        }
        if {[dict exists $widths $name] && [dict get $widths $name] ne $range} {
            fail "net '$name' is declared with two widths"
        }
        dict set widths $name $range
        if {$kind ne "wire"} {
            dict set directions $name $kind
        }
    } elseif {[regexp {^assign (.+?) = (.+)$} $statement -> left right]} {
        lappend aliases $left $right
    } elseif {[regexp "^($identifier) ($identifier) ?\\((.*)\\)\$" \
                   $statement -> cell name body]} {
        set cell [bare $cell]
        set name [bare $name]
        if {![dict exists $kit_cells $cell]} {
            fail "unknown cell '$cell' (instance $name)"
        }
        set pins [dict create]
        set body [string trim $body]
        while {$body ne ""} {
            if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\(([^()]*)\) ?(?:,|$) ?(.*)$} \
                      $body -> pin reference body]} {
                fail "cannot read the connections of instance $name: '$body'"
            }
            if {[dict exists $pins $pin]} {
                fail "pin $pin of instance $name is connected twice"
            }
            dict set pins $pin [string trim $reference]
        }
        lappend instances [list $name $cell $pins]
    } else {
        fail "cannot read statement '$statement'"
    }
}
if {$module ne $top} {
    fail "expected module $top in $netlist_path, found '$module'"
}

# check ports against the subcircuit
set port_of_bit [dict create]
set expected_bits [dict create]
foreach {spice_name direction bit} $ports {
    dict set expected_bits $bit $direction
}
dict for {name direction} $directions {
    lassign [dict get $widths $name] low high
    set bits [expr {$low == -1 ? [list $name] : {}}]
    if {$low != -1} {
        for {set index $low} {$index <= $high} {incr index} {
            lappend bits "$name\[$index\]"
        }
    }
    foreach bit $bits {
        if {![dict exists $expected_bits $bit]} {
            fail "unexpected port bit $bit"
        }
        if {[dict get $expected_bits $bit] ne $direction} {
            fail "port bit $bit is an $direction"
        }
        dict unset expected_bits $bit
    }
}
if {[dict size $expected_bits] > 0} {
    fail "ports missing from the netlist: [dict keys $expected_bits]"
}
foreach {spice_name direction bit} $ports {
    dict set port_of_bit $bit $spice_name
}

# Resolve assigns as net aliases. A port keeps its own name, and two ports joined by an
# assign cannot be written without a device, so they stop the run.
set parent [dict create]
proc root {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}
foreach {left right} $aliases {
    if {[regexp {'} $left$right]} {
        fail "constant in 'assign $left = $right' (map constants to conb cells)"
    }
    set left [root [net_bit $left]]
    set right [root [net_bit $right]]
    if {$left eq $right} {
        continue
    }
    if {[dict exists $port_of_bit $left] && [dict exists $port_of_bit $right]} {
        fail "ports $left and $right are joined by an assign"
    }
    if {[dict exists $port_of_bit $right]} {
        dict set parent $left $right
    } else {
        dict set parent $right $left
    }
}

# SPICE net names
set spice_of_bit [dict create]
set bit_of_spice [dict create]
proc spice_net {bit} {
    global port_of_bit spice_of_bit bit_of_spice
    set bit [root $bit]
    if {[dict exists $spice_of_bit $bit]} {
        return [dict get $spice_of_bit $bit]
    }
    if {[dict exists $port_of_bit $bit]} {
        set spice [dict get $port_of_bit $bit]
    } else {
        regsub -all {[^A-Za-z0-9_]+} $bit "_" spice
        set spice [string trim $spice "_"]
        if {$spice eq "" || [string is digit [string index $spice 0]]} {
            set spice "n$spice"
        }
    }
    set key [string tolower $spice]
    if {$key in {vdd vss}} {
        fail "net $bit maps to the supply name $spice"
    }
    if {[dict exists $bit_of_spice $key]} {
        fail "nets $bit and [dict get $bit_of_spice $key] both map to $spice"
    }
    dict set bit_of_spice $key $bit
    dict set spice_of_bit $bit $spice
    return $spice
}
foreach {spice_name direction bit} $ports {
    spice_net $bit
}

# instance lines
set lines {}
set instance_names [dict create]
set drivers [dict create]
set loads [dict create]
set cells_used {}
foreach instance $instances {
    lassign $instance name cell pins
    lassign [dict get $kit_cells $cell] pin_order outputs
    regsub -all {[^A-Za-z0-9_]+} $name "_" spice_name
    set spice_name "X[string trim $spice_name _]"
    if {[dict exists $instance_names [string tolower $spice_name]]} {
        fail "instances $name and [dict get $instance_names [string tolower $spice_name]] both map to $spice_name"
    }
    dict set instance_names [string tolower $spice_name] $name
    set nodes {}
    foreach pin $pin_order {
        if {[dict exists $power_net $pin]} {
            lappend nodes [dict get $power_net $pin]
            continue
        }
        set reference ""
        if {[dict exists $pins $pin]} {
            set reference [dict get $pins $pin]
            dict unset pins $pin
        }
        if {$reference eq ""} {
            if {$pin ni $outputs} {
                fail "input $pin of instance $name is not connected"
            }
            set net "nc_[string range $spice_name 1 end]_$pin"
            lappend nodes [spice_net $net]
            continue
        }
        if {[regexp {'} $reference]} {
            fail "constant on pin $pin of instance $name (map constants to conb cells)"
        }
        set bit [root [net_bit $reference]]
        if {$pin in $outputs} {
            if {[dict exists $drivers $bit]} {
                fail "net $bit has two drivers"
            }
            dict set drivers $bit $name
        } else {
            dict incr loads $bit
        }
        lappend nodes [spice_net $bit]
    }
    if {[dict size $pins] > 0} {
        fail "instance $name ($cell) has unknown pins: [dict keys $pins]"
    }
    lappend lines "$spice_name [join $nodes " "] $cell"
    if {$cell ni $cells_used} {
        lappend cells_used $cell
    }
}

# connectivity checks
foreach {spice_name direction bit} $ports {
    set bit [root $bit]
    if {$direction eq "input" && [dict exists $drivers $bit]} {
        fail "input $spice_name is driven by instance [dict get $drivers $bit]"
    }
    if {$direction eq "output" && ![dict exists $drivers $bit]} {
        fail "output $spice_name has no driver"
    }
}
dict for {bit count} $loads {
    if {![dict exists $port_of_bit $bit] && ![dict exists $drivers $bit]} {
        fail "net $bit has loads but no driver"
    }
}

# write through a temporary file so that a failure leaves no partial output
set port_names {}
foreach {spice_name direction bit} $ports {
    lappend port_names $spice_name
}
set output "* Generated by scripts/ctrl_spice.tcl from rtl/batstore_ctrl.sv. Do not edit by hand.\n"
append output "* kit cells: [join [lsort $cells_used] " "]\n"
append output ".subckt $top [join $port_names " "] VDD VSS\n"
append output [join $lines "\n"] "\n"
append output ".ends $top\n"

set temporary "$output_path.tmp[pid]"
if {[catch {
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $output
    close $channel
    file rename -force $temporary $output_path
} message]} {
    catch {close $channel}
    file delete -force $temporary
    fail "cannot write $output_path: $message"
}
