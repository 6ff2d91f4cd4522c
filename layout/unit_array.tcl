# unit array layout

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root build layout unit_array_placement.tcl]
set output [file join $root build layout unit_array.gds]

# cell pitch and device centres inside a cell, in um
set pitch_x 9.0
set pitch_y 16.4
set device_x 4.5
set source_y 3.8
set cascode_y 8.8
set centre_x [expr {$frame_size * $pitch_x / 2.0}]
set top_y [expr {$frame_size * $pitch_y}]

# straps and spines left of the centre line; the right side is their mirror
set vbn_strap {7.9 8.3}
set vbc_strap {8.6 9.0}
set vss_spine {-4.0 -3.2}
set vbn_spine {-6.0 -5.4}
set vbc_spine {-10.0 -9.4}
set vbn_turn [expr {$top_y + 3.8}]
set vbc_turn [expr {$top_y + 6.0}]
set trunk_pitch 0.8
set trunk_bottom -4.0

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# A pad, when given, is metal on both sides of the cut, for vias that end a wire.
proc via {layer x y {half 0.13} {pad 0}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}
    if {$pad > 0} {
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mirror {x} {
    global centre_x
    return [expr {2.0 * $centre_x - $x}]
}

# Draw each device kind once with the kit's generator and keep its cell.
proc prototype {kind generator args} {
    global prototypes
    box values 0 0 0 0
    magic::gencell sg13g2::$generator proto_$kind {*}$args
    set prototypes($kind) [instance list celldef proto_$kind]
    select cell proto_$kind
    delete
}

proc place {kind x y} {
    global prototypes
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $prototypes($kind) child 0 0
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

drc off
units microns
load unit_array -silent

# device prototypes
prototype source sg13_lv_nmos w 4.25 l 1 nf 4 guard 0 conn_gates 1 topc 0 botc 1 viagate 0
prototype cascode sg13_lv_nmos w 4 l 0.4 nf 2 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
prototype clamp_vbn sg13_lv_nmos w 2 l 0.13 nf 4 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
prototype clamp_vbc sg13_lv_nmos w 2 l 0.13 nf 1 guard 0 topc 1 botc 0
prototype enable_n sg13_lv_nmos w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0
prototype enable_p sg13_lv_pmos w 1 l 0.5 nf 1 guard 1 topc 1 botc 1
prototype decouple_vbn cap_cmim w 26 l 26
prototype decouple_vbc cap_cmim w 26.8 l 26.8 ny 2

# Place the units, spare and dummies, wired by their role.
set index 0
foreach net $trunks {
    set position($net) [expr {$centre_x + $trunk_pitch * ($index - ([llength $trunks] - 1) / 2.0)}]
    incr index
}

foreach slot $slots {
    lassign $slot row column net
    set x0 [expr {$column * $pitch_x}]
    set y0 [expr {($frame_size - 1 - $row) * $pitch_y}]
    set xc [expr {$x0 + $device_x}]
    place source $xc [expr {$y0 + $source_y}]
    place cascode $xc [expr {$y0 + $cascode_y}]

    # join the source drain to the cascode source
    rect metal2 [expr {$xc - 0.1}] [expr {$y0 + 5.9}] [expr {$xc + 0.1}] [expr {$y0 + 6.9}]

    if {$net eq "dummy"} {
        # tie every terminal to vss
        rect metal1 [expr {$xc + 1.23}] [expr {$y0 + 1.47}] [expr {$xc + 1.53}] [expr {$y0 + 1.9}]
        rect metal1 [expr {$xc + 0.63}] [expr {$y0 + 10.6}] [expr {$xc + 0.93}] [expr {$y0 + 11.005}]
        foreach offset {-2.76 -1.38 0 1.38 2.76} {
            via via2 [expr {$xc + $offset}] [expr {$y0 + 4.8}]
        }
        foreach offset {-0.78 0 0.78} {
            via via2 [expr {$xc + $offset}] [expr {$y0 + 8.8}]
        }
        rect metal3 [expr {$x0 + 1.45}] [expr {$y0 + 0.2}] [expr {$x0 + 7.55}] [expr {$y0 + 11.2}]
        rect metal2 [expr {$x0 + 2.3}] [expr {$y0 + 0.37}] [expr {$x0 + 3.7}] [expr {$y0 + 0.73}]
        via via1 [expr {$x0 + 2.5}] [expr {$y0 + 0.55}]
        via via2 [expr {$x0 + 3.5}] [expr {$y0 + 0.55}]
        continue
    }

    # source to vss, drain to the middle node
    foreach offset {-1.38 1.38} {
        via via2 [expr {$xc + $offset}] [expr {$y0 + 4.8}]
    }
    foreach offset {-2.76 0 2.76} {
        via via2 [expr {$xc + $offset}] [expr {$y0 + 2.55}]
    }
    rect metal3 [expr {$xc - 3.0}] [expr {$y0 + 2.3}] [expr {$xc + 3.0}] [expr {$y0 + 2.8}]
    foreach offset {-0.78 0.78} {
        via via2 [expr {$xc + $offset}] [expr {$y0 + 8.8}]
    }

    if {$net eq "spare"} {
        # gates and cascode drain to vss
        rect metal1 [expr {$xc + 1.23}] [expr {$y0 + 1.47}] [expr {$xc + 1.53}] [expr {$y0 + 1.9}]
        rect metal1 [expr {$xc + 0.63}] [expr {$y0 + 10.6}] [expr {$xc + 0.93}] [expr {$y0 + 11.005}]
        rect metal3 [expr {$xc - 1.0}] [expr {$y0 + 8.45}] [expr {$xc + 2.4}] [expr {$y0 + 9.15}]
        rect metal3 [expr {$xc + 2.0}] [expr {$y0 + 4.4}] [expr {$xc + 2.4}] [expr {$y0 + 9.15}]
        set spare_x0 $x0
        set spare_row $row
        continue
    }

    # Take the cascode drain up to the row's channel and along it to the net's trunk.
    # Left-half cells hop at their left edge and right-half cells at their right edge, so
    # a group's four stubs pair up about the centre line.
    if {$column <= $frame_size / 2 - 1} {
        set hop_x [expr {$x0 + 0.8}]
        rect metal3 [expr {$x0 + 0.6}] [expr {$y0 + 8.45}] [expr {$xc + 1.03}] [expr {$y0 + 9.15}]
    } else {
        set hop_x [expr {$x0 + $pitch_x - 0.8}]
        rect metal3 [expr {$xc - 1.03}] [expr {$y0 + 8.45}] [expr {$x0 + $pitch_x - 0.6}] [expr {$y0 + 9.15}]
    }
    set track_y [expr {$y0 + 11.6 + 0.6 * ($column - 1)}]
    set trunk $position($net)
    via via3 $hop_x [expr {$y0 + 8.8}]
    rect metal4 [expr {$hop_x - 0.2}] [expr {$y0 + 8.45}] [expr {$hop_x + 0.2}] [expr {$track_y + 0.2}]
    rect metal3 [expr {min($hop_x, $trunk) - 0.25}] [expr {$track_y - 0.15}] [expr {max($hop_x, $trunk) + 0.25}] [expr {$track_y + 0.15}]
    via via3 $hop_x $track_y
    via via3 $trunk $track_y
}

# output trunks, all of one length, pinned at the bottom edge
set trunk_top [expr {($frame_size - 2) * $pitch_y + 11.6 + 0.6 * ($frame_size - 3) + 0.3}]
foreach net $trunks {
    set x $position($net)
    rect metal4 [expr {$x - 0.2}] $trunk_bottom [expr {$x + 0.2}] $trunk_top
    pin $net metal4 $x [expr {$trunk_bottom + 0.2}]
}

# Run every row's vss line, substrate tie and gate lines.
set right_edge [expr {$frame_size * $pitch_x}]
for {set row 0} {$row < $frame_size} {incr row} {
    set y0 [expr {($frame_size - 1 - $row) * $pitch_y}]
    rect metal3 [lindex $vss_spine 0] [expr {$y0 + 4.4}] [mirror [lindex $vss_spine 0]] [expr {$y0 + 5.2}]
    rect psd -2.6 [expr {$y0 + 0.25}] [expr {$right_edge + 2.6}] [expr {$y0 + 0.85}]
    rect psc -2.5 [expr {$y0 + 0.37}] [expr {$right_edge + 2.5}] [expr {$y0 + 0.73}]
    if {$row == 0 || $row == $frame_size - 1} {
        continue
    }

    # Break the lines at the spare, whose gates sit on vss.
    set vbn_y [expr {$y0 + 1.55}]
    set vbc_y [expr {$y0 + 10.925}]
    set vbn_left [lindex $vbn_strap 0]
    set vbc_left [lindex $vbc_strap 0]
    if {$row == $spare_row} {
        set breaks [list [expr {$spare_x0 + 1.0}] [expr {$spare_x0 + 8.0}]]
    } else {
        set breaks {}
    }
    foreach {name line_y half left} [list vbn $vbn_y 0.1 $vbn_left vbc $vbc_y 0.1 $vbc_left] {
        set ends [concat $left $breaks [mirror $left]]
        foreach {start stop} $ends {
            rect metal1 $start [expr {$line_y - $half}] $stop [expr {$line_y + $half}]
        }
        set strap_x [expr {$left + 0.2}]
        foreach x [list $strap_x [mirror $strap_x]] {
            via via1 $x $line_y 0.1 0.25
            via via2 $x $line_y 0.1 0.25
            via via3 $x $line_y 0.1 0.25
        }
    }
}

# guard ring
set ring_top [expr {$top_y + 0.4}]
foreach {layer inset} {psd 0 psc 0.12} {
    rect $layer [expr {-2.6 + $inset}] [expr {-2.6 + $inset}] [expr {$right_edge + 2.6 - $inset}] [expr {-2.0 - $inset}]
    rect $layer [expr {-2.6 + $inset}] [expr {$ring_top + $inset}] [expr {$right_edge + 2.6 - $inset}] [expr {$ring_top + 0.6 - $inset}]
    rect $layer [expr {-2.6 + $inset}] [expr {-2.6 + $inset}] [expr {-2.0 - $inset}] [expr {$ring_top + 0.6 - $inset}]
    rect $layer [expr {$right_edge + 2.0 + $inset}] [expr {-2.6 + $inset}] [expr {$right_edge + 2.6 - $inset}] [expr {$ring_top + 0.6 - $inset}]
}

# Strap both gate lines from both sides and turn them out over the top to the spines.
# vbc turns above vbn on both sides, so neither crosses the other.
set logic_y 10.0
foreach side {left right} {
    foreach {strap spine turn} [list $vbn_strap $vbn_spine $vbn_turn $vbc_strap $vbc_spine $vbc_turn] {
        lassign $strap a b
        lassign $spine c d
        if {$side eq "right"} {
            lassign [list [mirror $b] [mirror $a] [mirror $d] [mirror $c]] a b c d
        }
        rect metal4 $a [expr {$pitch_y + 0.6}] $b [expr {$turn + 0.6}]
        rect metal4 [expr {min($a, $c)}] $turn [expr {max($b, $d)}] [expr {$turn + 0.6}]
    }
}
set vss_right [list [mirror [lindex $vss_spine 1]] [mirror [lindex $vss_spine 0]]]
rect metal3 [lindex $vss_spine 0] [expr {$logic_y - 2.75}] [lindex $vss_spine 1] [expr {$top_y + 1.0}]
rect metal3 [lindex $vss_right 0] 2.0 [lindex $vss_right 1] [expr {$top_y + 1.0}]
rect metal4 [lindex $vbn_spine 0] [expr {$logic_y + 2.8}] [lindex $vbn_spine 1] $vbn_turn
rect metal4 [lindex $vbc_spine 0] [expr {$logic_y + 3.8}] [lindex $vbc_spine 1] $vbc_turn
rect metal4 [mirror [lindex $vbn_spine 1]] 60.0 [mirror [lindex $vbn_spine 0]] $vbn_turn
rect metal4 [mirror [lindex $vbc_spine 1]] 110.0 [mirror [lindex $vbc_spine 0]] $vbc_turn

# Decouple vbn and vbc on both sides, top plates up through the spines, bottom plates to vss.
# Each vbc capacitor is two plates, each reached by its own top-metal bar.
foreach {kind half plates centre_y spine} [list decouple_vbc 14.0 {-14.3 14.3} 128.0 $vbc_spine decouple_vbn 13.6 0 75.0 $vbn_spine] {
    set spine_x [expr {([lindex $spine 0] + [lindex $spine 1]) / 2.0}]
    set vss_x [expr {([lindex $vss_spine 0] + [lindex $vss_spine 1]) / 2.0}]
    foreach sign {1 -1} {
        set cap_x [expr {-13.0 - $half}]
        set x [expr {$spine_x}]
        set tie_x $vss_x
        set edge -13.0
        if {$sign < 0} {
            set cap_x [mirror $cap_x]
            set x [mirror $x]
            set tie_x [mirror $vss_x]
            set edge [mirror -13.0]
        }
        place $kind $cap_x $centre_y
        set plate [expr {$half - 0.8}]
        foreach plate_y $plates {
            set y [expr {$centre_y + $plate_y}]
            rect metal6 [expr {$cap_x + $sign * ($plate - 1.0)}] [expr {$y - 1.0}] [expr {$x + $sign * 1.0}] [expr {$y + 1.0}]
            rect metal6 [expr {$x - 1.0}] [expr {min($y, $centre_y) - 1.0}] [expr {$x + 1.0}] [expr {max($y, $centre_y) + 1.0}]
        }
        rect metal5 [expr {$x - 1.0}] [expr {$centre_y - 1.0}] [expr {$x + 1.0}] [expr {$centre_y + 1.0}]
        rect metal4 [expr {$x - 1.0}] [expr {$centre_y - 1.0}] [expr {$x + 1.0}] [expr {$centre_y + 1.0}]
        via via4 $x $centre_y 0.5
        via via5 $x $centre_y 0.5
        set tab_y [expr {$centre_y - 10.0}]
        rect metal5 [expr {min($edge - $sign * 0.5, $tie_x)}] [expr {$tab_y - 0.5}] [expr {max($edge - $sign * 0.5, $tie_x)}] [expr {$tab_y + 0.5}]
        via via4 $tie_x $tab_y 0.3
        via via3 $tie_x $tab_y 0.3
    }
}

# Enable inverters and clamps, left of the array below the capacitors.
place enable_p -40.0 $logic_y
place enable_p -36.0 $logic_y
place enable_n -32.0 $logic_y
place enable_n -29.0 $logic_y
place clamp_vbc -26.0 $logic_y
place clamp_vbn -22.0 $logic_y

# bodies of the PMOS to their sources
foreach x {-40.0 -36.0} {
    rect metal1 [expr {$x + 0.5}] [expr {$logic_y - 0.3}] [expr {$x + 1.0}] [expr {$logic_y + 0.0}]
}

# substrate tie beside the NMOS
rect psd -33.5 [expr {$logic_y - 2.9}] -18.0 [expr {$logic_y - 2.1}]
rect psc -33.4 [expr {$logic_y - 2.78}] -18.1 [expr {$logic_y - 2.22}]
foreach x {-33.0 -27.5 -24.0 -19.0} {
    via via1 $x [expr {$logic_y - 2.5}] 0.1 0.25
    via via2 $x [expr {$logic_y - 2.5}] 0.1 0.25
}

# supply buses under the devices
rect metal3 -40.0 [expr {$logic_y - 2.75}] -35.0 [expr {$logic_y - 2.25}]
rect metal3 -33.3 [expr {$logic_y - 2.75}] [lindex $vss_spine 1] [expr {$logic_y - 2.25}]
pin vdd metal3 -37.5 [expr {$logic_y - 2.5}]

# Bring each terminal to an M3 riser: sources down to the supply buses, the rest up to M4 buses.
# A riser that would pass a gate pad first jogs out to the left.
set buses {vbn vbc bias_off ref_off bias_en ref_en}
proc riser {net x pad_x pad_y {pad_half 0.1}} {
    global logic_y buses bus_x
    via via2 $pad_x $pad_y $pad_half
    if {$net eq "vdd" || $net eq "vss"} {
        rect metal3 [expr {$x - 0.1}] [expr {$logic_y - 2.6}] [expr {$x + 0.1}] [expr {$pad_y + 0.15}]
        return
    }
    set bus_y [expr {$logic_y + 3.0 + [lsearch $buses $net]}]
    rect metal3 [expr {min($x, $pad_x) - 0.15}] [expr {$pad_y - 0.1}] [expr {max($x, $pad_x) + 0.15}] [expr {$pad_y + 0.1}]
    rect metal3 [expr {$x - 0.1}] [expr {$pad_y - 0.15}] [expr {$x + 0.1}] [expr {$bus_y + 0.2}]
    via via3 $x $bus_y 0.1
    lappend bus_x($net) $x
}

set y $logic_y
foreach {x drain gate} {-40.0 bias_off bias_en -36.0 ref_off ref_en} {
    riser $drain [expr {$x - 1.0}] [expr {$x - 0.44}] [expr {$y - 0.1}]
    rect metal2 [expr {$x - 0.14}] [expr {$y + 0.575}] [expr {$x + 0.14}] [expr {$y + 1.1}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 1.1}] [expr {$x + 0.14}] [expr {$y - 0.575}]
    riser $gate $x $x [expr {$y + 0.72}]
    riser vdd [expr {$x + 0.44}] [expr {$x + 0.44}] [expr {$y - 0.1}]
}
foreach {x drain gate} {-32.0 bias_off bias_en -29.0 ref_off ref_en} {
    riser $drain [expr {$x - 1.0}] [expr {$x - 0.44}] [expr {$y - 0.1}]
    rect metal2 [expr {$x - 0.14}] [expr {$y + 0.23}] [expr {$x + 0.14}] [expr {$y + 0.78}]
    foreach offset {-0.44 0.44} {
        rect metal2 [expr {$x + $offset - 0.1}] [expr {$y - 0.75}] [expr {$x + $offset + 0.1}] [expr {$y + 0.125}]
    }
    riser $gate $x $x [expr {$y + 0.375}]
    riser vss [expr {$x + 0.44}] [expr {$x + 0.44}] [expr {$y - 0.1}]
}
riser vbc -26.8 -26.255 [expr {$y - 0.1}]
rect metal2 -26.14 [expr {$y + 0.98}] -25.86 [expr {$y + 1.5}]
riser ref_off -26.0 -26.0 [expr {$y + 1.125}]
riser vss -25.745 -25.745 [expr {$y - 0.1}]
foreach offset {-1.02 0 1.02} {
    riser vbn [expr {-22.0 + $offset}] [expr {-22.0 + $offset}] [expr {$y - 0.1}]
}
foreach offset {-0.51 0.51} {
    riser vss [expr {-22.0 + $offset}] [expr {-22.0 + $offset}] [expr {$y - 0.1}]
}
rect metal1 -21.0 [expr {$y + 1.045}] -20.2 [expr {$y + 1.205}]
via via1 -20.35 [expr {$y + 1.125}] 0.1 0.25
riser bias_off -20.35 -20.35 [expr {$y + 1.125}] 0.13

# M4 buses; vbn and vbc run on to their spines
foreach net $buses {
    set bus_y [expr {$logic_y + 3.0 + [lsearch $buses $net]}]
    set left [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 0.3}]
    if {$net eq "vbn"} {set right [lindex $vbn_spine 1]}
    if {$net eq "vbc"} {set right [lindex $vbc_spine 1]}
    rect metal4 $left [expr {$bus_y - 0.2}] $right [expr {$bus_y + 0.2}]
}
pin ref_en metal4 -34.0 [expr {$logic_y + 8.0}]
pin bias_en metal4 -34.0 [expr {$logic_y + 7.0}]

# remaining ports
pin vss metal3 [expr {[lindex $vss_spine 0] + 0.4}] 60.0
pin vbn metal4 [expr {[lindex $vbn_spine 0] + 0.3}] 60.0
pin vbc metal4 [expr {[lindex $vbc_spine 0] + 0.3}] 60.0

# Write GDS only; a saved .mag would be read back by the next run with stale generated cells.
select top cell
file delete -force $output
gds write $output
if {[file exists $output] && [file size $output] > 0} {
    puts "wrote $output"
}
quit -noprompt
