# ------------------------------------------------------------------------------
# leota_ls.tcl   Level shifter layout, one device row and a channel
# ------------------------------------------------------------------------------
# Run from the project root by make: the kit's generators draw every device,
# the two rhigh come from the kit's KLayout PCell (build/layout/leota_rdelay.gds).

set build [file normalize build/layout]
set gds_out [file normalize build/gds/leota_ls.gds]
file mkdir $build [file dirname $gds_out]
cd $build

# ==============================================================================
# Devices, left to right
# ==============================================================================
# MOS: name generator w/finger l nf {D G S B}. rdelay: name {PLUS MINUS}.
# mim: name {top bottom}. Spacers widen the gap before the next device.
set devices {
    {XMDP  pmos 0.3  24  1 {absent VDDL VDDH VDDH}}
    {XMDN  nmos 1    1   1 {absent VDDL VSS VSS}}
    {XCDT  mim  {VDDH absent}}
    {XMAP1 pmos 1    0.5 1 {absent_bar absent VDDH VDDH}}
    {XMAN1 nmos 0.5  0.6 1 {absent_bar absent VSS VSS}}
    {XMAP2 pmos 2    0.5 1 {force absent_bar VDDH VDDH}}
    {XMAN2 nmos 1    0.6 1 {force absent_bar VSS VSS}}
    {gap 2}
    {XMIP  lvpmos 1   0.13 1 {in_bar IN VDDL VDDL}}
    {XMIN  lvnmos 0.5 0.13 1 {in_bar IN VSS VSS}}
    {gap 2}
    {XMLN1 nmos 4    0.6 2 {latch_bar IN VSS VSS}}
    {XMLN2 nmos 4    0.6 2 {latch in_bar VSS VSS}}
    {XMLF  nmos 2    0.6 1 {latch force VSS VSS}}
    {XMLP1 pmos 0.5  1   1 {latch_bar latch VDDH VDDH}}
    {XMLP2 pmos 0.5  1   1 {latch latch_bar VDDH VDDH}}
    {XMQP  pmos 4    0.5 1 {q_mid latch_bar VDDH VDDH}}
    {XMQF  pmos 4    0.5 1 {q force q_mid VDDH}}
    {XMRP  pmos 2    0.5 1 {q_bar latch VDDH VDDH}}
    {XMQN  nmos 1    0.6 1 {q latch_bar VSS VSS}}
    {XMQG  nmos 1    0.6 1 {q force VSS VSS}}
    {XMRN  nmos 1    0.6 1 {q_bar latch VSS VSS}}
    {XRD1  rdelay {q_bar slow1}}
    {XCD1  nmos 2.5  4   1 {VSS slow1 VSS VSS}}
    {XMSN1 nmos 1    0.6 1 {fast1 slow1 VSS VSS}}
    {XMSP1 pmos 2    0.5 1 {fast1 slow1 VDDH VDDH}}
    {XRD2  rdelay {fast1 slow2}}
    {XCD2  nmos 2.5  4   1 {VSS slow2 VSS VSS}}
    {XMSN2 nmos 1    0.6 1 {late_bar slow2 VSS VSS}}
    {XMSP2 pmos 2    0.5 1 {late_bar slow2 VDDH VDDH}}
    {XMSP3 pmos 2    0.5 1 {late late_bar VDDH VDDH}}
    {XMSN3 nmos 1    0.6 1 {late late_bar VSS VSS}}
    {XMAN3 nmos 1    0.6 1 {ser_bar q VSS VSS}}
    {XMAN4 nmos 1    0.6 1 {ser_bar late VSS VSS}}
    {XMAP3 pmos 6    0.5 1 {ser_mid q VDDH VDDH}}
    {XMAP4 pmos 6    0.5 1 {ser_bar late ser_mid VDDH}}
    {XMBP3 pmos 9    0.5 1 {shu_mid1 q_bar VDDH VDDH}}
    {XMBP4 pmos 9    0.5 1 {shu_mid2 late_bar shu_mid1 VDDH}}
    {XMBP5 pmos 9    0.5 1 {shu_bar force shu_mid2 VDDH}}
    {XMBN3 nmos 1    0.6 1 {shu_bar q_bar VSS VSS}}
    {XMBN4 nmos 1    0.6 1 {shu_bar late_bar VSS VSS}}
    {XMBN5 nmos 1    0.6 1 {shu_bar force VSS VSS}}
    {XMCN1 nmos 2    0.6 1 {ser_a ser_bar VSS VSS}}
    {XMCN2 nmos 6    0.6 1 {ser_b ser_a VSS VSS}}
    {XMCN3 nmos 6    0.6 4 {SER ser_b VSS VSS}}
    {XMCP1 pmos 4    0.5 1 {ser_a ser_bar VDDH VDDH}}
    {XMCP2 pmos 6    0.5 2 {ser_b ser_a VDDH VDDH}}
    {XMCP3 pmos 6    0.5 8 {SER ser_b VDDH VDDH}}
    {XMDP3 pmos 6    0.5 8 {SHU shu_b VDDH VDDH}}
    {XMDP2 pmos 6    0.5 2 {shu_b shu_a VDDH VDDH}}
    {XMDP1 pmos 4    0.5 1 {shu_a shu_bar VDDH VDDH}}
    {XMDN3 nmos 6    0.6 4 {SHU shu_b VSS VSS}}
    {XMDF  nmos 1    0.6 1 {shu_b force VSS VSS}}
    {XMDN2 nmos 6    0.6 1 {shu_b shu_a VSS VSS}}
    {XMDN1 nmos 2    0.6 1 {shu_a shu_bar VSS VSS}}
}

# ==============================================================================
# Geometry
# ==============================================================================
set gap(same)  1.0
set gap(other) 2.2
set channel    1.8
set pitch      0.6
set track_w    0.3
set supply_w   1.0
set ports      {IN VDDL VDDH VSS SER SHU}
set port_left  {IN VDDL}
set port_right {SER SHU}

proc um {value} { return "${value}um" }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via of 0.2 um square, centred
proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ==============================================================================
# Generated cell shapes, read back from its .mag
# ==============================================================================
# A generator's .mag may be written in 5 nm or 10 nm units (magscale line or
# none), so the scale is read from each file.
proc cell_shape {cell} {
    load $cell
    save $cell
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    set layer ""
    set columns {}
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set bbox [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set x [expr {($x1 + $x2) * $scale / 2.0}]
        set y [expr {($y1 + $y2) * $scale / 2.0}]
        if {[regexp {^(hv)?[np]diffc$} $layer]} {
            lappend columns [list [format %.3f $x] [expr {$y1 * $scale}] [expr {$y2 * $scale}]]
        } elseif {$layer eq "polycont"} {
            lappend gates [list $x $y]
        }
    }
    # merge column pieces
    set merged {}
    foreach column [lsort -real -index 0 $columns] {
        lassign $column x y1 y2
        if {[dict exists $merged $x]} {
            lassign [dict get $merged $x] low high
            dict set merged $x [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
        } else {
            dict set merged $x [list $y1 $y2]
        }
    }
    set gates [lsort -real -index 1 $gates]
    return [dict create bbox $bbox columns $merged gate_y [lindex $gates end 1] bottom_y [lindex $gates 0 1]]
}

# ==============================================================================
# Pins: via stacks and Metal3 risers up to Metal4
# ==============================================================================
# Every pin is recorded as net, x and the y where its Metal4 stub starts.
set pins {}

proc pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# Metal2 and Metal3 pads of 0.2 x 0.85 um meet the minimum metal area and
# the via endcaps, and grow upwards.
proc stack {net from x y} {
    set low [expr {$y - 0.15}]
    set high [expr {$y + 0.7}]
    if {$from eq "metal1"} {
        paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via1 $x $y
    }
    if {$from in {metal1 metal2}} {
        paint_box metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        via via2 $x $y
    }
    paint_box metal3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    via via3 $x $y
    pin $net $x $y
}

# A gate or single-finger terminal rises on Metal3 from its Metal2 pad to a
# Via3 just above the row, so no wide pad is needed beside the gate.
proc riser {net x y} {
    global row_top
    set top [expr {$row_top + 1.0}]
    via via2 $x $y
    paint_box metal3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$top + 0.15}]
    via via3 $x $top
    pin $net $x $top
}

# ==============================================================================
# MOS device: place and tie off its terminals
# ==============================================================================
proc mos {name kind w l nf nets left} {
    global row_top
    lassign $nets drain gate source bulk
    set generator [dict get {nmos sg13_hv_nmos pmos sg13_hv_pmos lvnmos sg13_lv_nmos lvpmos sg13_lv_pmos} $kind]
    set thin [string match lv* $kind]
    set options [list w $w l $l nf $nf guard 1]
    if {$thin} {
        # Thin-oxide fingers are too close for Metal2 on both the diffusion
        # and the gate, so their contacts stay on Metal1 and leave sideways
        # inside a wider guard ring.
        lappend options viasrc 0 viadrn 0 set_x_to_guard 1.0
    }
    set cell [magic::gencell_makecell sg13g2::$generator {*}$options]
    set shape [cell_shape $cell]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set dx [expr {$left - $bx1}]
    set dy [expr {$row_top - $by2}]

    load leota_ls
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    identify $name

    set columns {}
    dict for {x span} [dict get $shape columns] {
        lappend columns [list [expr {$x + $dx}] [expr {[lindex $span 0] + $dy}] [expr {[lindex $span 1] + $dy}]]
    }
    set x0 [lindex $columns 0 0]
    set x1 [lindex $columns 1 0]
    set gate_y [expr {[dict get $shape gate_y] + $dy}]
    set bottom_y [expr {[dict get $shape bottom_y] + $dy}]

    # gate
    set gate_x [expr {($x0 + $x1) / 2.0}]
    if {$nf == 1} {
        # lone gate pads reach the Metal2 area away from the diffusion
        paint_box metal2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.145}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.6}]
        paint_box metal2 [expr {$gate_x - 0.1}] [expr {$bottom_y - 0.6}] [expr {$gate_x + 0.1}] [expr {$bottom_y + 0.145}]
        riser $gate $gate_x $gate_y
    } else {
        # The generator's own gate strap passes 0.15 um from the finger
        # tops, so the pads are joined here on bars 0.21 um clear of them.
        lassign [lindex $columns 0] - y1 y2
        set pad_left [expr {$gate_x - 0.19}]
        set pad_right [expr {([lindex $columns end-1 0] + [lindex $columns end 0]) / 2.0 + 0.19}]
        set bar_y [expr {$y2 + 0.36}]
        paint_box metal2 $pad_left [expr {$bar_y - 0.1}] $pad_right [expr {$bar_y + 0.1}]
        paint_box metal2 $pad_left [expr {$y1 - 0.46}] $pad_right [expr {$y1 - 0.26}]
        riser $gate $gate_x $bar_y
    }

    # drain and source
    if {$nf == 1} {
        foreach column $columns net [list $drain $source] side {-1 1} {
            lassign $column x y1 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$y2 - $y1 < 0.3} {
                # a narrow finger's contact is short of the Metal1 area
                set outer [expr {$x + 0.23 * $side}]
                set inner [expr {$x + 0.05 * $side}]
                paint_box metal1 [expr {min($inner, $outer)}] [expr {$y - 0.2}] [expr {max($inner, $outer)}] [expr {$y + 0.2}]
            }
            if {!$thin && $y2 - $y1 < 0.65} {
                # a short column is widened outwards to the Metal2 area
                set x_out [expr {$x + 0.45 * $side}]
                paint_box metal2 [expr {min($x, $x_out) - 0.1}] [expr {$y - 0.1}] [expr {max($x, $x_out) + 0.1}] [expr {$y + 0.1}]
            }
            if {$thin} {
                set x_out [expr {$x + 0.55 * $side}]
                paint_box metal1 [expr {min($x, $x_out) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $x_out) + 0.15}] [expr {$y + 0.15}]
                via via1 $x_out $y
                paint_box metal2 [expr {$x_out - 0.1}] [expr {$y - 0.15}] [expr {$x_out + 0.1}] [expr {$y + 0.6}]
                set x $x_out
            }
            riser $net $x $y
        }
    } else {
        lassign [lindex $columns 0] - y1 y2
        set height [expr {$y2 - $y1}]
        set strap_y(0) [expr {$y1 + 0.75 * $height}]
        set strap_y(1) [expr {$y1 + 0.25 * $height}]
        foreach parity {0 1} net [list $drain $source] {
            set xs {}
            set index 0
            foreach column $columns {
                if {$index % 2 == $parity} {
                    lappend xs [lindex $column 0]
                    via via2 [lindex $column 0] $strap_y($parity)
                }
                incr index
            }
            set strap_left [expr {[lindex $xs 0] - 0.15}]
            set strap_right [expr {max([lindex $xs end] + 0.15, $strap_left + 0.8)}]
            paint_box metal3 $strap_left [expr {$strap_y($parity) - 0.1}] $strap_right [expr {$strap_y($parity) + 0.1}]
            via via3 [lindex $xs 0] $strap_y($parity)
            pin $net [lindex $xs 0] $strap_y($parity)
        }
    }

    # guard ring, tied at its top right corner
    stack $bulk metal1 [expr {$bx2 + $dx}] [expr {$by2 + $dy}]
    return [expr {$bx2 + $dx}]
}

# ==============================================================================
# rhigh of a delay section, laid along the row
# ==============================================================================
# The PCell's body runs up from its origin with a Metal1 terminal bar 0.26 um
# high across each end. Turned 90 degrees clockwise, the body runs to the
# right and is 2.4 um high, so the row stays as low as the tallest MOS device.
proc rdelay {name nets left} {
    global row_top
    lassign $nets plus minus
    load leota_ls
    box values 0 0 0 0
    set dx [expr {$left + 0.61}]
    set dy [expr {$row_top - 0.2}]
    getcell leota_rdelay 90 child 0 0 parent [um $dx] [um $dy]
    identify $name
    set y [expr {$dy - 1.0}]
    stack $plus metal1 [expr {$dx + 25.28}] $y
    stack $minus metal1 [expr {$dx - 0.28}] $y
    return [expr {$dx + 25.61}]
}

# ==============================================================================
# MIM capacitor with both plates brought out
# ==============================================================================
# The top plate (TopMetal1) leaves to the left through one TopVia1 onto a
# Metal5 island. The bottom plate (Metal5) is widened to the right, with its
# Via4 outside the MIM.
proc mim {name nets left} {
    global row_top
    lassign $nets top bottom
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7]
    set shape [cell_shape $cell]
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    set dx [expr {$left + 3.0 - $bx1}]
    set dy [expr {$row_top - $by2}]
    load leota_ls
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    identify $name

    set x [expr {$dx - 6.3}]
    paint_box metal6 $x [expr {$dy - 1.0}] [expr {$dx - 3.3}] [expr {$dy + 1.0}]
    paint_box metal5 [expr {$x + 0.3}] [expr {$dy - 0.5}] [expr {$x + 1.3}] [expr {$dy + 0.5}]
    paint_box via5 [expr {$x + 0.49}] [expr {$dy - 0.31}] [expr {$x + 1.11}] [expr {$dy + 0.31}]
    via via4 [expr {$x + 0.8}] $dy
    paint_box metal4 [expr {$x + 0.7}] [expr {$dy - 0.15}] [expr {$x + 0.9}] [expr {$dy + 0.15}]
    pin $top [expr {$x + 0.8}] $dy

    paint_box metal5 [expr {$dx + $bx2}] [expr {$dy - 0.5}] [expr {$dx + $bx2 + 1.0}] [expr {$dy + 0.5}]
    set xb [expr {$dx + $bx2 + 0.5}]
    via via4 $xb $dy
    paint_box metal4 [expr {$xb - 0.1}] [expr {$dy - 0.15}] [expr {$xb + 0.1}] [expr {$dy + 0.15}]
    pin $bottom $xb $dy
    return [expr {$dx + $bx2 + 1.0}]
}

# ==============================================================================
# Row
# ==============================================================================
gds readonly true
gds read leota_rdelay.gds
load leota_ls
set row_top 0.0

set left 0.0
set previous ""
set extra 0.0
foreach device $devices {
    set name [lindex $device 0]
    set kind [lindex $device 1]
    if {$name eq "gap"} {
        set extra $kind
        continue
    }
    if {$previous eq ""} {
        set space 0.0
    } elseif {$previous eq $kind && $kind in {nmos pmos}} {
        set space $gap(same)
    } else {
        set space $gap(other)
    }
    set start [expr {$left + $space + $extra}]
    switch $kind {
        rdelay  { set left [rdelay $name [lindex $device 2] $start] }
        mim     { set left [mim $name [lindex $device 2] $start] }
        default { set left [mos $name {*}[lrange $device 1 end] $start] }
    }
    set previous $kind
    set extra 0.0
}
set right [expr {$left + 1.0}]
set origin -1.0

# ==============================================================================
# Channel: one Metal5 track per net, shared where spans do not overlap
# ==============================================================================
set nets {}
foreach pin $pins {
    lassign $pin net x y
    if {![dict exists $nets $net]} {
        dict set nets $net [list $x $x]
    }
    lassign [dict get $nets $net] low high
    dict set nets $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}
foreach net $port_left {
    dict set nets $net [list $origin [lindex [dict get $nets $net] 1]]
}
foreach net $port_right {
    dict set nets $net [list [lindex [dict get $nets $net] 0] $right]
}

# supplies first, full width
set y [expr {$row_top + $channel}]
foreach net {VSS VDDH} {
    set track_y($net) [expr {$y + $supply_w / 2.0}]
    set track_width($net) $supply_w
    dict set nets $net [list $origin $right]
    set y [expr {$y + $supply_w + 0.5}]
}

# left-edge assignment for the others
set ends {}
set order {}
dict for {net span} $nets {
    if {$net ni {VSS VDDH}} { lappend order [list $net {*}$span] }
}
foreach item [lsort -real -index 1 $order] {
    lassign $item net low high
    set track -1
    for {set index 0} {$index < [llength $ends]} {incr index} {
        if {[lindex $ends $index] + $pitch < $low} {
            set track $index
            break
        }
    }
    if {$track < 0} {
        set track [llength $ends]
        lappend ends 0
    }
    lset ends $track $high
    set track_y($net) [expr {$y + $track_w / 2.0 + $track * $pitch}]
    set track_width($net) $track_w
}
set channel_top [expr {$y + [llength $ends] * $pitch}]

load leota_ls
dict for {net span} $nets {
    lassign $span low high
    set half [expr {$track_width($net) / 2.0}]
    paint_box metal5 [expr {$low - 0.15}] [expr {$track_y($net) - $half}] [expr {$high + 0.15}] [expr {$track_y($net) + $half}]
}
foreach pin $pins {
    lassign $pin net x y
    paint_box metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$track_y($net) + 0.145}]
    via via4 $x $track_y($net)
}

# ==============================================================================
# Ports
# ==============================================================================
set index 1
foreach net $ports {
    lassign [dict get $nets $net] low high
    set x [expr {$net in $port_right ? $high - 0.5 : $low + 0.5}]
    set half [expr {$track_width($net) / 2.0}]
    box values [um [expr {$x - 0.3}]] [um [expr {$track_y($net) - $half}]] [um [expr {$x + 0.3}]] [um [expr {$track_y($net) + $half}]]
    label $net c metal5
    port make $index
    incr index
}

# ==============================================================================
# Write
# ==============================================================================
select top cell
puts "leota_ls: [format %.1f [expr {$right - $origin}]] um x [format %.1f [expr {$channel_top - $row_top}]] um channel, [llength $ends] tracks"
gds write $gds_out
quit -noprompt
