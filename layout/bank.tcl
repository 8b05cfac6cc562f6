# bank layout

# Geometry helpers, in microns on the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Open a device cell and let the kit's generator draw it at the origin
proc start {name kind values} {
    load $name -silent
    box 0 0 0 0
    set parameters [sg13g2::${kind}_defaults]
    foreach {key value} $values {
        dict set parameters $key $value
    }
    sg13g2::${kind}_draw $parameters
    return [property FIXED_BBOX]
}

proc labelxy {name} {
    findlabel $name
    set where [box values]
    return [list [lindex $where 0] [lindex $where 1]]
}

# Stack a metal2 pad up to a metal3 pad, large enough for the minimum-area rules
proc m3pad {x y} {
    square metal2 $x $y 0.2
    square via2 $x $y 0.1
    square metal3 $x $y 0.2
}

# Bring the ring's left side out to a metal3 pad for the body terminal
proc bodypad {left y} {
    rect metal1 [expr {$left - 0.3}] [expr {$y - 0.2}] [expr {$left + 0.16}] [expr {$y + 0.2}]
    square via1 [expr {$left - 0.15}] $y 0.1
    m3pad [expr {$left - 0.15}] $y
}

# MOS cell in its ring. Contacts at both gate ends keep the implant around the gate; the gate
# is taken up to a metal3 pad inside the ring, drain and source to metal3 pads or bars on the stripes.
proc mos {name kind w l nf} {
    global terminals extent
    set box [start $name $kind [list w $w l $l nf $nf guard 1 topc 1 botc 1 \
        conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0 set_y_to_guard 0.9]]
    lassign $box left bottom right top

    # Find the stripes: finger i has its left stripe labelled, the last one is not
    if {$nf == 1} {
        lassign [labelxy D] first middle
        set pitch [expr {[lindex [labelxy S] 0] - $first}]
    } else {
        lassign [labelxy D0] first middle
        set pitch [expr {[lindex [labelxy S1] 0] - $first}]
    }
    lassign [labelxy G] gate_x gate_y

    # Drain and source bars on metal3, apart in y when the stripes alternate
    set offset [expr {$nf > 1 ? 0.55 : 0.0}]
    set drain_y [expr {$middle + $offset}]
    set source_y [expr {$middle - $offset}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$first + $i * $pitch}]
        if {$i % 2 == 0} {
            set y $drain_y
            lappend drains $x
        } else {
            set y $source_y
            lappend sources $x
        }
        square via1 $x $y 0.1
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
        square via2 $x $y 0.1
    }
    foreach xs [list $drains $sources] y [list $drain_y $source_y] {
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.25}]
    }

    # Gate up from its contact to a pad clear of the stripes
    set pad_y [expr {$gate_y + 0.4}]
    rect metal1 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$pad_y + 0.15}]
    square via1 $gate_x $pad_y 0.1
    m3pad $gate_x $pad_y

    # Widen a lone bottom gate contact to the minimum metal1 area
    if {$nf == 1} {
        set lower [expr {2 * $middle - $gate_y}]
        rect metal1 [expr {$gate_x - 0.15}] [expr {$lower - 0.3}] [expr {$gate_x + 0.15}] [expr {$lower + 0.08}]
    }

    set body_y [expr {$nf > 1 ? $source_y : $middle}]
    bodypad $left $body_y
    dict set terminals $name [dict create g [list $gate_x $pad_y up] d [list [lindex $drains 0] $drain_y down] \
        s [list [lindex $sources end] $source_y down] b [list [expr {$left - 0.15}] $body_y down]]
    dict set extent $name [list [expr {$left - 0.35}] $bottom $right $top]
    load bank
}

# rppd cell: one end goes down at the middle, the other on a metal3 stub beside the body
proc resistor {name w l} {
    global terminals extent
    lassign [start $name rppd [list w $w l $l bar 0]] left bottom right top
    lassign [labelxy R1] x1 y1
    lassign [labelxy R2] x2 y2
    m3pad $x1 $y1
    m3pad $x2 $y2
    set side [expr {$right + 0.45}]
    rect metal3 $x1 [expr {$y1 - 0.2}] [expr {$side + 0.2}] [expr {$y1 + 0.2}]
    bodypad $left 0
    dict set terminals $name [dict create r1 [list $side $y1 down] r2 [list $x2 $y2 down] \
        b [list [expr {$left - 0.15}] 0 down]]
    dict set extent $name [list [expr {$left - 0.35}] $bottom [expr {$side + 0.2}] $top]
    load bank
}

proc capacitor {name side} {
    global extent
    set box [start $name cap_cmim [list w $side l $side]]
    dict set extent $name $box
    load bank
}

# Place a cell with its origin at x y
proc place {cell x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0
}

# Routing on the top level: metal4 runs up and down, metal5 across the channels
set jogs {}
set tracks [dict create]

proc jog {net x from to} {
    global jogs
    set low [expr {min($from, $to) - 0.15}]
    set high [expr {max($from, $to) + 0.15}]
    rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    lappend jogs [list $net [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
}

proc via {layer x y} {
    square $layer $x $y 0.1
}

# Join one terminal of a placed cell to its net's track in a channel
proc connect {cell x0 y0 terminal net channel} {
    global terminals tracks
    lassign [dict get $terminals $cell $terminal] x y
    set x [expr {$x0 + $x}]
    set y [expr {$y0 + $y}]
    set track [track_y $channel $net]
    via via3 $x $y
    via via4 $x $track
    jog $net $x $y $track
    dict lappend tracks "$channel $net" $x
}

# Metal4 that a cell's terminals would need, for a trial placement
proc planned {cell x0 y0 ties channels} {
    global terminals
    set runs {}
    foreach {terminal net} $ties {
        lassign [dict get $terminals $cell $terminal] x y direction
        set x [expr {$x0 + $x}]
        set y [expr {$y0 + $y}]
        set track [track_y [dict get $channels $direction] $net]
        lappend runs [list $net [expr {$x - 0.15}] [expr {min($y, $track) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($y, $track) + 0.15}]]
    }
    return $runs
}

proc clear {runs} {
    global jogs
    foreach run $runs {
        lassign $run net left low right high
        foreach old $jogs {
            lassign $old other oleft olow oright ohigh
            if {$net ne $other && $left < $oright + 0.2 && $oleft < $right + 0.2 \
                    && $low < $ohigh + 0.2 && $olow < $high + 0.2} {
                return 0
            }
        }
    }
    return 1
}

# Place a cell with its left edge at or beyond x, stepping outward until its metal4 is clear
proc settle {cell x y ties channels step} {
    global extent
    lassign [dict get $extent $cell] left bottom right top
    while 1 {
        set x0 [expr {$x - $left}]
        set y0 [expr {$y - $top}]
        if {[clear [planned $cell $x0 $y0 $ties $channels]]} break
        set x [expr {$x + $step}]
    }
    place $cell $x0 $y0
    foreach {terminal net} $ties {
        set direction [lindex [dict get $::terminals $cell $terminal] 2]
        connect $cell $x0 $y0 $terminal $net [dict get $channels $direction]
    }
    return [list [expr {$x0 + $left}] [expr {$x0 + $right}]]
}

# Channels: a list of track slots from the top, 0.9 um apart
set channels [dict create]
proc channel {name top slots} {
    global channels
    dict set channels $name [list $top $slots]
    return [expr {$top - 0.9 * [llength $slots] - 0.6}]
}

proc track_y {channel net} {
    global channels
    lassign [dict get $channels $channel] top slots
    set index 0
    foreach slot $slots {
        if {$net in [split $slot |]} {
            return [expr {$top - 0.6 - 0.9 * $index}]
        }
        incr index
    }
    error "no track for $net in channel $channel"
}

proc draw_tracks {} {
    global tracks
    dict for {key xs} $tracks {
        lassign $key channel net
        set y [track_y $channel $net]
        set xs [lsort -real $xs]
        rect metal5 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}

set clashes 0

# Refuse two metal4 runs of different nets that come closer than the spacing rule
proc check_jogs {} {
    global jogs
    set count [llength $jogs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $jogs $i] net left low right high
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $jogs $j] other oleft olow oright ohigh
            if {$net eq $other} continue
            if {$left < $oright + 0.2 && $oleft < $right + 0.2 && $low < $ohigh + 0.2 && $olow < $high + 0.2} {
                puts "bank: metal4 of $net ($left $low $right $high) meets $other ($oleft $olow $oright $ohigh)"
                set ::clashes 1
            }
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name center $layer
    port make
}

# Device cells
set terminals [dict create]
set extent [dict create]
load bank -silent

# Draw the switch in few wide fingers. Its gate is static, and every finger extracts as a device of its own.
mos switch sg13_lv_nmos 4 0.13 6
mos pulldown sg13_lv_nmos 0.5 0.13 1
mos inverter_p sg13_lv_pmos 1 0.13 1
mos inverter_n sg13_lv_nmos 0.5 0.13 1
mos pass_n sg13_lv_nmos 1 0.13 1
mos pass_p sg13_lv_pmos 1 0.13 1
mos varactor_base sg13_lv_pmos 2.75 0.5 12
mos varactor_0 sg13_lv_pmos 0.5 0.5 1
mos varactor_1 sg13_lv_pmos 1.0 0.5 1
mos varactor_2 sg13_lv_pmos 2.0 0.5 1
mos varactor_3 sg13_lv_pmos 2.0 0.5 2
foreach bit {0 1 2 3} {
    resistor park_$bit [expr {0.5 * 2 ** $bit}] 27
}
capacitor unit 5.7
capacitor fixed 1.6

# Floorplan: the tank's axis is x = 0, outp on the left and outn on the right
set cap_x 14.2
# Rows are 7.2 um apart: the switch rings of neighbouring rows need 0.21 um of Activ spacing (Act.b), and the
# units' Metal5 bottom plates 0.21 um of space (M5.b)
set row_pitch 7.2
set order {3 3 2 3 2 1 3 0 3 1 2 3 2 3 3}
set strap_half 1.5
set vss_bus -10.2
proc bus_x {kind bit} {
    switch $kind {
        band {return [expr {-1.35 + 0.9 * $bit}]}
        sa {return [expr {-3.8 - 1.8 * $bit}]}
        sb {return [expr {3.8 + 1.8 * $bit}]}
    }
}

# Fixed capacitor at the top, its top plate on outp
set fixed_y 0.0
place fixed 0 $fixed_y
set fixed_edge [lindex [dict get $extent fixed] 2]
rect metal6 [expr {-$cap_x}] [expr {$fixed_y - 1.5}] 1.5 [expr {$fixed_y + 1.5}]
rect metal5 [expr {$fixed_edge - 0.3}] [expr {$fixed_y - 1.5}] [expr {$cap_x + 1.0}] [expr {$fixed_y + 1.5}]
square via5 $cap_x $fixed_y 0.31

# Unit rows: cap, switch, cap, in common-centroid order of the bits
set first_row [expr {$fixed_y - 8.0}]
set switch_terms [dict get $terminals switch]
set row 0
foreach bit $order {
    set y [expr {$first_row - $row * $row_pitch}]
    place unit [expr {-$cap_x}] $y
    place unit $cap_x $y
    set unit_edge [expr {$cap_x - [lindex [dict get $extent unit] 2]}]

    # Bottom plates out to their buses
    set sa [bus_x sa $bit]
    set sb [bus_x sb $bit]
    rect metal5 [expr {-$unit_edge}] [expr {$y - 0.5}] [expr {$sa + 0.25}] [expr {$y + 0.5}]
    rect metal5 [expr {$sb - 0.25}] [expr {$y - 0.5}] $unit_edge [expr {$y + 0.5}]
    via via4 $sa $y
    via via4 $sb $y

    # Switch between the plates, its gate on the bit's bus and its ring on vss
    place switch 0 $y
    lassign [dict get $switch_terms d] dx dy
    lassign [dict get $switch_terms s] sx sy
    lassign [dict get $switch_terms g] gx gy
    lassign [dict get $switch_terms b] bx by
    set dy [expr {$y + $dy}]
    set sy [expr {$y + $sy}]
    set gy [expr {$y + $gy}]
    set by [expr {$y + $by}]
    set band [bus_x band $bit]
    rect metal3 [expr {$sa - 0.2}] [expr {$dy - 0.2}] $dx [expr {$dy + 0.2}]
    rect metal3 $sx [expr {$sy - 0.2}] [expr {$sb + 0.2}] [expr {$sy + 0.2}]
    rect metal3 [expr {min($band, $gx) - 0.2}] [expr {$gy - 0.2}] [expr {max($band, $gx) + 0.2}] [expr {$gy + 0.2}]
    rect metal3 [expr {$vss_bus - 0.2}] [expr {$by - 0.2}] $bx [expr {$by + 0.2}]
    via via3 $sa $dy
    via via3 $sb $sy
    via via3 $band $gy
    via via3 $vss_bus $by
    incr row
}
set last_row [expr {$first_row - ($row - 1) * $row_pitch}]
set caps_bottom [expr {$last_row - 3.5}]

# Channels around the row of pull-downs and park resistors
set ch1 [expr {$caps_bottom - 0.5}]
set row_p_top [channel 1 $ch1 {band0 band1 band2 band3}]
set park_height [expr {[lindex [dict get $extent park_0] 3] - [lindex [dict get $extent park_0] 1]}]
set row_p_bottom [expr {$row_p_top - $park_height - 0.5}]
set ch2 [expr {$row_p_bottom - 0.5}]
set row_c_top [channel 2 $ch2 {sa0|sb0 sa1|sb1 sa2|sb2 sa3|sb3 vss band0 band1 band2 band3 bandb0 bandb1 bandb2 bandb3}]

# Buses from the unit rows down to their tracks
proc bus {net x half top channels} {
    global jogs tracks
    set low [track_y [lindex $channels end] $net]
    rect metal4 [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] $top
    foreach channel $channels {
        via via4 $x [track_y $channel $net]
        dict lappend tracks "$channel $net" $x
    }
    lappend jogs [list $net [expr {$x - $half}] [expr {$low - 0.2}] [expr {$x + $half}] $top]
}

# Each bit's buses start at its first row, which keeps them short and apart from the others
set bus_top [expr {$first_row + 2.5}]
foreach bit {0 1 2 3} {
    set top [expr {$first_row - [lsearch $order $bit] * $row_pitch}]
    bus sa$bit [bus_x sa $bit] 0.25 [expr {$top + 1.0}] 2
    bus sb$bit [bus_x sb $bit] 0.25 [expr {$top + 1.0}] 2
    set x [bus_x band $bit]
    # End each band bus above the gate pad of its first switch
    set band_top [expr {$top + [lindex [dict get $switch_terms g] 1] + 0.7}]
    bus band$bit $x 0.2 $band_top {1 2}
    pin band$bit metal4 [expr {$x - 0.2}] [expr {$band_top - 0.4}] [expr {$x + 0.2}] $band_top
}
bus vss $vss_bus 0.25 $bus_top 2

# Row of pull-downs and park resistors, sa on the left and sb on the right
foreach {sign node} {-1 sa 1 sb} {
    set x [expr {$sign * 11.5}]
    foreach bit {0 1 2 3} {
        foreach {cell ties} [list pulldown [list d $node$bit g band$bit s vss b vss] \
                park_$bit [list r1 $node$bit r2 vss b vss]] {
            lassign [dict get $extent $cell] left bottom right top
            if {$sign < 0} {
                set x [expr {$x - ($right - $left)}]
            }
            lassign [settle $cell $x $row_p_top $ties {up 1 down 2} [expr {$sign * 0.3}]] west east
            set x [expr {$sign > 0 ? $east + 2.5 : $west - 2.5}]
        }
    }
}

# Row of gate inverters, tune gates and park switches
set row_c_height 3.6
set ch3 [expr {$row_c_top - $row_c_height - 1.2}]
set row_v_top [channel 3 $ch3 {bandb0 bandb1 bandb2 bandb3 vdd vss tune vg0 vg1 vg2 vg3 vreg}]
set x -36.0
foreach bit {0 1 2 3} {
    foreach {cell ties} [list \
            inverter_p [list g band$bit d bandb$bit s vdd b vdd] \
            inverter_n [list g band$bit d bandb$bit s vss b vss] \
            pass_n [list g band$bit d tune s vg$bit b vss] \
            pass_p [list g bandb$bit d vg$bit s tune b vdd] \
            pass_p [list g band$bit d vg$bit s vreg b vreg]] {
        lassign [settle $cell $x $row_c_top $ties {up 2 down 3} 0.3] west east
        set x [expr {$east + 2.6}]
    }
}

# Links between channels 2 and 3 at the far left
set x -38.0
foreach net {bandb0 bandb1 bandb2 bandb3 vss} {
    set upper [track_y 2 $net]
    set lower [track_y 3 $net]
    via via4 $x $upper
    via via4 $x $lower
    jog $net $x $lower $upper
    dict lappend tracks "2 $net" $x
    dict lappend tracks "3 $net" $x
    set x [expr {$x - 0.9}]
}

# Varactor row, mirrored about the axis
set ch4 [expr {$row_v_top - 6.0}]
channel 4 $ch4 {outp|outn}
foreach {sign node} {-1 outp 1 outn} {
    set x [expr {$sign * 3.0}]
    foreach {cell gate} {varactor_base tune varactor_0 vg0 varactor_1 vg1 varactor_2 vg2 varactor_3 vg3} {
        lassign [dict get $extent $cell] left bottom right top
        if {$sign < 0} {
            set x [expr {$x - ($right - $left)}]
        }
        set ties [list g $gate d $node s $node b $node]
        lassign [settle $cell $x $row_v_top $ties {up 3 down 4} [expr {$sign * 0.3}]] west east
        set x [expr {$sign > 0 ? $east + 2.6 : $west - 2.6}]
    }
}

dict lappend tracks "4 outp" [expr {-$cap_x}]
dict lappend tracks "4 outn" $cap_x
check_jogs
draw_tracks

# Tank straps on TopMetal1 over each unit column, down to the varactors' track
set strap_top [expr {$first_row + 3.6}]
set strap_bottom [expr {[track_y 4 outp] - 1.0}]
foreach {sign node} {-1 outp 1 outn} {
    set x [expr {$sign * $cap_x}]
    rect metal6 [expr {$x - $strap_half}] $strap_bottom [expr {$x + $strap_half}] $strap_top
    set y [track_y 4 $node]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    square via5 $x $y 0.31
    pin $node metal6 [expr {$x - 0.5}] [expr {$strap_top - 1.0}] [expr {$x + 0.5}] $strap_top
}
rect metal6 [expr {-$cap_x - $strap_half}] $strap_top [expr {-$cap_x + $strap_half}] [expr {$fixed_y + 1.5}]
rect metal6 [expr {$cap_x - $strap_half}] $strap_top [expr {$cap_x + $strap_half}] [expr {$fixed_y + 1.5}]

# Supply and tune ports on their tracks
foreach net {tune vreg vdd vss} {
    set y [track_y 3 $net]
    set xs [lsort -real [dict get $tracks "3 $net"]]
    set x [lindex $xs 0]
    pin $net metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

if {$clashes} {
    puts "bank: metal4 runs clash, see above"
    exit 1
}

# Write the cell
select top cell
puts "bank: bounding box [box values]"
set out [expr {[info exists env(BANK_OUT)] ? $env(BANK_OUT) : "build/layout"}]
file mkdir $out
gds write $out/bank.gds
quit -noprompt
