# ------------------------------------------------------------------------------
# leota_core.tcl   Switch core drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run from the project root, as make layout does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leota_core.tcl
# x = 0 is the ANT axis; the TX arm is drawn at side -1 and the RX arm at +1.
# The switch devices are read from spice/leota_devices.tab, the table that
# spice/arms.py writes the arm and well netlists from.

set out     build/gds/leota_core.gds
set rhigh   build/gds/leota_rhigh.gds
set table   spice/leota_devices.tab

# ==============================================================================
# Helpers
# ==============================================================================
# A failure prints its reason and quits before the GDS is written, so that
# make stops with the reason in the log's tail.
proc fail {message} {
    puts stderr "leota_core.tcl: $message"
    puts stdout "leota_core.tcl: ERROR: $message"
    quit -noprompt
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Ring of the given width inside the box x1..x2, y1..y2
proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Contact ring of a tap: Metal1 all round, contacts only along the sides,
# since a cut at a Metal1 corner needs an end cap (M1.c1)
proc tap_frame {contact x1 y1 x2 y2 width} {
    frame metal1 $x1 $y1 $x2 $y2 $width
    set c 0.4
    rect $contact [expr {$x1 + $c}] $y1 [expr {$x2 - $c}] [expr {$y1 + $width}]
    rect $contact [expr {$x1 + $c}] [expr {$y2 - $width}] [expr {$x2 - $c}] $y2
    rect $contact $x1 [expr {$y1 + $c}] [expr {$x1 + $width}] [expr {$y2 - $c}]
    rect $contact [expr {$x2 - $width}] [expr {$y1 + $c}] $x2 [expr {$y2 - $c}]
}

# Metals low..high on the whole box, the vias between them inset so that
# every metal encloses them
proc stack {x1 y1 x2 y2 low high} {
    for {set m $low} {$m <= $high} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    for {set v $low} {$v < $high} {incr v} {
        switch $v {
            5       {set inset 0.45}
            6       {set inset 0.05}
            default {set inset 0.04}
        }
        rect via$v [expr {$xa + $inset}] [expr {$ya + $inset}] \
                   [expr {$xb - $inset}] [expr {$yb - $inset}]
    }
}

proc place {cell x y name {orient 0}} {
    box values 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# Label on metal; ports get their index in the schematic's order
set port_order {TXP RXP ANTP DTS DTSH DRS DRSH VB VDDH VSS
                W_TS W_TSH W_RS W_RSH N_TS N_TSH N_RS N_RSH}

proc tag {name layer x y} {
    global port_order
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    set index [lsearch -exact $port_order $name]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# Via stack onto an rhigh terminal (Metal1, 0.96 x 0.26 um) up to metal top
proc terminal {x y top} {
    stack [expr {$x - 0.4}] [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}] 1 $top
}

# ==============================================================================
# Device table
# ==============================================================================
# Columns: device arm role finger_w length fingers well_w well_l
proc read_table {path} {
    if {[catch {open $path} handle]} {
        fail "cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle
    set devices [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        # Comments run from '#' to the end of the line, as spice/arms.py reads them
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            fail "$path:$number: [llength $fields] columns, expected 8"
        }
        lassign $fields device arm role finger_w length fingers well_w well_l
        foreach key {finger_w length well_w well_l} {
            if {![string is double -strict [set $key]] || [set $key] <= 0} {
                fail "$path:$number: $key '[set $key]' is not a positive number"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
            fail "$path:$number: fingers '$fingers' is not an even number of 2 or more"
        }
        if {[dict exists $devices $device]} {
            fail "$path:$number: $device listed twice"
        }
        dict set devices $device [dict create arm $arm role $role finger_w $finger_w \
            length $length fingers $fingers well_w $well_w well_l $well_l]
    }
    foreach {device arm role} {M_TS tx series M_TSH tx shunt M_RS rx series M_RSH rx shunt} {
        if {![dict exists $devices $device]} {
            fail "$path: no row for $device"
        }
        set row [dict get $devices $device]
        if {[dict get $row arm] ne $arm || [dict get $row role] ne $role} {
            fail "$path: $device must be the $arm arm's $role device"
        }
    }
    return $devices
}

set devices [read_table $table]

# ==============================================================================
# Cells
# ==============================================================================
gds readonly true
gds read $rhigh

# Drain vias on one half of each finger and source vias on the other, so
# that no two Metal2 columns of opposite nets run side by side
set device_cells [dict create]

proc device_cell {row} {
    global device_cells
    set key [list [dict get $row finger_w] [dict get $row length] [dict get $row fingers]]
    if {![dict exists $device_cells $key]} {
        lassign $key w l nf
        dict set device_cells $key [magic::gencell_makecell sg13g2::sg13_hv_nmos \
            w $w l $l nf $nf guard 1 conn_gates 0 viasrc -45 viadrn +45]
    }
    return [dict get $device_cells $key]
}

set blocking [magic::gencell_makecell sg13g2::cap_cmim w 51.6 l 51.6]
set bypass   [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7]
set vbcap    [magic::gencell_makecell sg13g2::cap_cmim w 36.4 l 36.4]

load leota_core
box values 0 0 0 0

# ==============================================================================
# Device and well geometry, um
# ==============================================================================
# The generator centres a device on its origin.  Diffusions stand length +
# 0.38 apart; the guard ring's active edge lies 0.66 beyond the outer
# diffusions' centres and 0.74 beyond the finger ends.  Around it the well
# adds, outward: 0.62 to the n-well ring (NW.f1), the ring of 0.78 with its
# ntap 0.24 inside (NW.e), which is also the nBuLay edge, since Magic's GDS
# spreads nBuLay over a tapped n-well; then 0.50 to a substrate ring of 0.30
# (NBL.f).
set well_inner  0.62
set well_ring   0.78
set tap_inset   0.24
set tap_width   0.30
set sub_gap     0.50
set sub_width   0.30

# A series device is turned so that its fingers run along x; a shunt keeps
# them along y.  Half-sizes of the guard ring and the well come out in x
# and y as drawn.
proc geometry {row turned} {
    global well_inner well_ring
    set w  [dict get $row finger_w]
    set nf [dict get $row fingers]
    set px [expr {[dict get $row length] + 0.38}]
    set across [expr {$nf * $px / 2.0}]
    set along  [expr {$w / 2.0 + 0.74}]
    set guard_across [expr {$across + 0.66}]
    if {$turned} {
        set guard_x $along
        set guard_y $guard_across
    } else {
        set guard_x $guard_across
        set guard_y $along
    }
    return [dict create w $w nf $nf px $px across $across \
        guard_x $guard_x guard_y $guard_y \
        well_x [expr {[dict get $row well_w] / 2.0}] well_y [expr {[dict get $row well_l] / 2.0}] \
        need_x [expr {2 * ($guard_x + $well_inner + $well_ring)}] \
        need_y [expr {2 * ($guard_y + $well_inner + $well_ring)}]]
}

# Isolated p-well of a device at (cx, cy): nBuLay, the n-well ring and its
# ntap, and the substrate ring outside.  The ring's inner gap grows when the
# table asks for a larger well, so the p-well area follows well_w and well_l
# as the isolbox assumes.
proc well {g cx cy} {
    global well_ring tap_inset tap_width sub_gap sub_width
    set hx [dict get $g well_x]
    set hy [dict get $g well_y]
    set x1 [expr {$cx - $hx}]
    set x2 [expr {$cx + $hx}]
    set y1 [expr {$cy - $hy}]
    set y2 [expr {$cy + $hy}]
    rect  dnwell $x1 $y1 $x2 $y2
    frame nwell  $x1 $y1 $x2 $y2 $well_ring
    set t $tap_inset
    frame ntap  [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}] $tap_width
    set t [expr {$tap_inset + 0.07}]
    tap_frame ntapc [expr {$x1 + $t}] [expr {$y1 + $t}] [expr {$x2 - $t}] [expr {$y2 - $t}] [expr {$tap_width - 0.14}]
    set s [expr {$sub_gap + $sub_width}]
    frame ptap  [expr {$x1 - $s}] [expr {$y1 - $s}] [expr {$x2 + $s}] [expr {$y2 + $s}] $sub_width
    set s [expr {$s - 0.07}]
    tap_frame ptapc [expr {$x1 - $s}] [expr {$y1 - $s}] [expr {$x2 + $s}] [expr {$y2 + $s}] [expr {$sub_width - 0.14}]
    # Metal1 centre lines of the three rings, from the device centre
    return [dict create \
        guard_x [expr {[dict get $g guard_x] - 0.15}] guard_y [expr {[dict get $g guard_y] - 0.15}] \
        tap_x [expr {$hx - $tap_inset - $tap_width / 2.0}] \
        tap_y [expr {$hy - $tap_inset - $tap_width / 2.0}] \
        sub_x [expr {$hx + $sub_gap + $sub_width / 2.0}] \
        sub_y [expr {$hy + $sub_gap + $sub_width / 2.0}]]
}

# ==============================================================================
# Floorplan, um
# ==============================================================================
set series_x  30.0      ;# series device centre, from the ANT axis
set shunt_x   62.0      ;# shunt device centre, under its blocking capacitor
set cap_y     45.0      ;# blocking capacitors
set cap_edge  19.2      ;# blocking capacitors' lower edge
set bypass_edge -21.15  ;# bypass capacitors' upper edge
set bypass_y  -50.0
set row_y     -30.0     ;# gate and RF-node bias resistors, body bottom
set div_y     -52.5     ;# divider, body bottom
set vss_y     -57.75    ;# VSS bus centre
set vb_y      -31.95    ;# VB bus centre
set vddh_y    -20.0     ;# VDDH bus to the ring resistors, Metal4
set bottom    -101.0
set g_y       -12.5     ;# series gate track, Metal2
set t_y       -14.5     ;# RF node to R_B, Metal3
set u_y       -16.5     ;# shunt source to R_B, Metal3
set h_y       -18.0     ;# shunt gate track, Metal2
set well_body -10.0     ;# ring and well resistors, body bottom
set well_offset 1.5     ;# substrate ring to the nearer resistor
set well_pitch  2.0     ;# between the two resistors of a well

# rhigh cells of layout/rhigh_core.py and their lengths
set lengths {leota_rh_3p35 3.35 leota_rh_2p4 2.4 leota_rh_4p8 4.8 leota_rh_2p7 2.7
             leota_rh_16p5 16.5 leota_rh_16p0 16.0 leota_rh_20p0 20.0}

# Every well must hold its device's rings, and the four well resistors of
# an arm must fit between the series and shunt wells' substrate rings.
foreach {arm series shunt} {tx M_TS M_TSH rx M_RS M_RSH} {
    set gs [geometry [dict get $devices $series] 1]
    set gh [geometry [dict get $devices $shunt] 0]
    foreach {device g} [list $series $gs $shunt $gh] {
        foreach {axis column} {x well_w y well_l} {
            set need [dict get $g need_$axis]
            if {2 * [dict get $g well_$axis] < $need - 1e-6} {
                fail "$device: $column [format %.3f [expr {2 * [dict get $g well_$axis]}]] um is less than the [format %.3f $need] um its device needs"
            }
        }
    }
    set series_ring [expr {$series_x + [dict get $gs well_x] + $sub_gap + $sub_width}]
    set shunt_ring  [expr {$shunt_x - [dict get $gh well_x] - $sub_gap - $sub_width}]
    if {$shunt_ring - $series_ring < 2 * ($well_offset + $well_pitch) + 2.0} {
        fail "$series and $shunt wells leave [format %.2f [expr {$shunt_ring - $series_ring}]] um for the well resistors"
    }
    foreach {device g} [list $series $gs $shunt $gh] {
        set reach [expr {[dict get $g well_y] + $sub_gap + $sub_width}]
        if {$reach > $cap_edge - 1.0 || -$reach < $bypass_edge + 1.0} {
            fail "$device: its well's substrate ring runs under a capacitor"
        }
        if {$reach - 0.07 < 0.44 - $well_body} {
            fail "$device: its well's substrate ring ends short of the well resistors' lower ends"
        }
    }
}

# ==============================================================================
# Blocking capacitor at ANT
# ==============================================================================
place $blocking 0 $cap_y C_BA

# ANTP: bottom-plate tab to a TopMetal2 pad
rect  metal5 -5 [expr {$cap_y + 26.0}] 5 [expr {$cap_y + 38.0}]
stack -5 [expr {$cap_y + 28.0}] 5 [expr {$cap_y + 38.0}] 5 7

# anti on TopMetal1 and TopMetal2 down to both series devices
foreach s {-1 1} {
    rect  metal6 [expr {$s * 19.0}] -8.6 [expr {$s * 29.0}] [expr {$cap_y - 24.0}]
    stack [expr {$s * 19.0}] -8.6 [expr {$s * 29.0}] 17.5 6 7
}
tag anti metal6 -24.0 14.0

# ==============================================================================
# Arms, mirrored about ANT
# ==============================================================================
proc arm {s rf series_name shunt_name block_name bypass_name gate_s gate_sh} {
    global devices blocking bypass series_x shunt_x cap_y bypass_y row_y lengths \
           g_y t_y u_y h_y vddh_y well_body well_offset well_pitch

    set xs [expr {$s * $series_x}]
    set xh [expr {$s * $shunt_x}]
    set gs [geometry [dict get $devices $series_name] 1]
    set gh [geometry [dict get $devices $shunt_name] 0]

    # Devices: the series one turned so that its fingers point at the ANT
    # axis, with the even diffusions' vias on the outer half
    place [device_cell [dict get $devices $series_name]] $xs 0 $series_name [expr {$s < 0 ? 90 : 270}]
    place [device_cell [dict get $devices $shunt_name]]  $xh 0 $shunt_name
    place $blocking $xh $cap_y    $block_name
    place $bypass   $xh $bypass_y $bypass_name
    set rs [well $gs $xs 0.0]
    set rh [well $gh $xh 0.0]

    # Series source and drain straps on Metal3: outer half to the RF node
    # (even diffusions), inner half to anti (odd diffusions)
    dict with gs {}
    set half  [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set y [expr {-$across + $px * $i}]
        set side [expr {$i % 2 == 0 ? $s : -$s}]
        rect via2 [expr {$xs + $side * 1.1}] [expr {$y - 0.145}] \
                  [expr {$xs + $side * ($half - 0.7)}] [expr {$y + 0.145}]
    }
    set top [expr {$across + 0.3}]
    stack [expr {$xs + $s * 1.0}] -$top [expr {$xs + $s * ($half - 0.6)}] $top 3 6
    stack [expr {$xs - $s * 1.0}] -$top [expr {$xs - $s * ($half - 0.6)}] $top 3 6

    # Series gate: the pads at both finger ends strapped on Metal2 and
    # taken down to a Metal2 track, then to R_G
    foreach side {-1 1} {
        set xa [expr {$xs + $side * ($half + 0.18)}]
        set xb [expr {$xs + $side * ($half + 0.43)}]
        rect metal2 $xa [expr {$across - 0.3}] $xb [expr {$g_y - 0.25}]
    }
    rect metal2 [expr {$s * 2.2}] [expr {$g_y - 0.25}] [expr {$xs + $s * ($half + 0.43)}] [expr {$g_y + 0.25}]
    rect metal2 [expr {$s * 2.2}] [expr {$g_y - 0.25}] [expr {$s * 2.8}] [expr {$row_y + [dict get $lengths leota_rh_2p4] + 0.28}]
    tag $gate_s metal2 [expr {$s * 12.0}] $g_y

    # RF node to R_B on Metal3, down from the middle of the outer plate
    set x [expr {$xs + $s * $half / 2.0}]
    rect metal3 [expr {$x - 0.5}] -$top [expr {$x + 0.5}] [expr {$t_y - 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$x + $s * 0.5}] [expr {$t_y + 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$s * 5.3}] [expr {$row_y + [dict get $lengths leota_rh_3p35] + 0.28}]
    set anti_x [expr {$xs - $s * ($half - 1.1)}]
    set anti_y [expr {-[dict get $rs sub_y] - 0.6}]

    # Shunt straps: upper half to the RF node (odd), lower to the source (even)
    dict with gh {}
    set half [expr {$w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xh - $across + $px * $i}]
        if {$i % 2 == 1} {
            rect via2 [expr {$x - 0.145}] 1.1 [expr {$x + 0.145}] [expr {$half - 0.7}]
        } else {
            rect via2 [expr {$x - 0.145}] -1.1 [expr {$x + 0.145}] [expr {0.7 - $half}]
        }
    }
    set edge [expr {$across + 0.3}]
    stack [expr {$xh - $edge}] 1.0 [expr {$xh + $edge}] [expr {$half - 0.6}] 3 6
    stack [expr {$xh - $edge}] -1.0 [expr {$xh + $edge}] [expr {0.6 - $half}] 3 6

    # Shunt gate: pads strapped at both ends, the lower strap taken straight
    # down on the axis side to a Metal2 track and along it to R_G
    set strap [expr {$across - 0.3}]
    rect metal2 [expr {$xh - $strap}] [expr {$half + 0.18}] [expr {$xh + $strap}] [expr {$half + 0.43}]
    rect metal2 [expr {$xh - $strap}] [expr {-$half - 0.43}] [expr {$xh + $strap}] [expr {-$half - 0.18}]
    set x [expr {$xh - $s * ($strap - 0.3)}]
    rect metal2 [expr {$x - 0.3}] [expr {-$half - 0.18}] [expr {$x + 0.3}] [expr {$h_y - 0.25}]
    rect metal2 [expr {$s * 7.2}] [expr {$h_y - 0.25}] [expr {$x + $s * 0.3}] [expr {$h_y + 0.25}]
    rect metal2 [expr {$s * 7.2}] [expr {$h_y - 0.25}] [expr {$s * 7.8}] [expr {$row_y + [dict get $lengths leota_rh_4p8] + 0.28}]
    tag $gate_sh metal2 [expr {$s * 30.0}] $h_y

    # RF node on TopMetal1 and TopMetal2, from the blocking capacitor to both
    # devices. TopMetal2 stops short of the capacitor to keep TopVia2 off the
    # MIM.
    rect  metal6 [expr {$s * 57.0}] 1.0 [expr {$s * 67.0}] [expr {$cap_y - 24.0}]
    rect  metal6 [expr {$s * 31.0}] -8.6 [expr {$s * 41.0}] [expr {$cap_y - 24.0}]
    stack [expr {$s * 57.0}] 1.0 [expr {$s * 67.0}] 17.5 6 7
    stack [expr {$s * 31.0}] -8.6 [expr {$s * 41.0}] 17.5 6 7
    tag $rf metal6 [expr {$s * 36.0}] 14.0

    # Outer plate: bottom-plate tab to a TopMetal2 pad
    rect  metal5 [expr {$s * 88.0}] [expr {$cap_y - 5.0}] [expr {$s * 100.0}] [expr {$cap_y + 5.0}]
    stack [expr {$s * 90.0}] [expr {$cap_y - 5.0}] [expr {$s * 100.0}] [expr {$cap_y + 5.0}] 5 7

    # Shunt source node on TopMetal1 and TopMetal2 to the bypass capacitor
    set source [expr {$s > 0 ? "rss" : "tss"}]
    rect  metal6 [expr {$s * 57.0}] -1.2 [expr {$s * 67.0}] [expr {$bypass_y + 27.0}]
    stack [expr {$s * 57.0}] -1.2 [expr {$s * 67.0}] [expr {$bypass_y + 30.5}] 6 7
    tag $source metal6 $xh -5.0

    # Shunt source to R_B on Metal3
    rect metal3 [expr {$xh - 0.5}] [expr {0.6 - $half}] [expr {$xh + 0.5}] [expr {$u_y - 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$xh + $s * 0.5}] [expr {$u_y + 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$s * 10.3}] [expr {$row_y + 2.7 + 0.28}]

    # Bypass bottom plate and the shunt's substrate ring to VSS, and the
    # series substrate ring to the shunt's across the gap above the well
    # resistors
    set ring [expr {$xh + $s * [dict get $rh sub_x]}]
    stack [expr {$s * 69.5}] -21.0 [expr {$s * 74.0}] -13.0 1 5
    rect metal1 [expr {$ring - $s * 0.08}] -13.5 [expr {$s * 74.0}] -12.0
    set xa [expr {$xs + $s * ([dict get $rs sub_x] - 0.08)}]
    set xb [expr {$xh - $s * ([dict get $rh sub_x] - 0.08)}]
    set ya [expr {[dict get $rs sub_y] - 0.08}]
    rect metal1 $xa $ya $xb [expr {$ya + 0.5}]

    # Well and ring resistors between the wells, each pair beside its own
    # well: R_W from the guard ring (the well's tap) to the substrate ring,
    # R_N from the ntap ring to VDDH.  Their wires leave each well on the
    # side facing the gap, clear of the RF plates, on Metal2.
    set low    [expr {$well_body - 0.28}]
    set high   [expr {$well_body + 20.28}]
    set wire_w [expr {min([dict get $gs guard_y], [dict get $gh guard_y]) - 1.0}]
    set wire_n [expr {$wire_w - 1.0}]
    set vddh_x 0.0
    foreach {name d r xc} [list $series_name $s $rs $xs $shunt_name [expr {-$s}] $rh $xh] {
        set key  [string range $name 2 end]
        set ring [expr {$xc + $d * [dict get $r sub_x]}]
        set x_w  [expr {$ring + $d * $well_offset}]
        set x_n  [expr {$x_w + $d * $well_pitch}]
        place leota_rh_20p0 [expr {$x_w - 0.5}] $well_body R_W$key
        place leota_rh_20p0 [expr {$x_n - 0.5}] $well_body R_N$key

        # Guard ring pad, its via clear of the series gate strap
        set guard [expr {$xc + $d * [dict get $r guard_x]}]
        rect  metal1 [expr {$guard - $d * 0.08}] [expr {$wire_w - 0.25}] [expr {$guard + $d * 0.42}] [expr {$wire_w + 0.25}]
        stack [expr {$guard + $d * 0.10}] [expr {$wire_w - 0.25}] [expr {$guard + $d * 0.42}] [expr {$wire_w + 0.25}] 1 2
        rect  metal2 [expr {$guard + $d * 0.10}] [expr {$wire_w - 0.15}] [expr {$x_w + $d * 0.15}] [expr {$wire_w + 0.15}]
        rect  metal2 [expr {$x_w - 0.15}] [expr {$wire_w - 0.15}] [expr {$x_w + 0.15}] $high
        terminal $x_w $high 2
        tag W_$key metal1 $guard $wire_w

        # ntap ring pad
        set tap [expr {$xc + $d * [dict get $r tap_x]}]
        stack [expr {$tap - 0.15}] [expr {$wire_n - 0.3}] [expr {$tap + 0.15}] [expr {$wire_n + 0.3}] 1 2
        rect  metal2 $tap [expr {$wire_n - 0.15}] [expr {$x_n + $d * 0.15}] [expr {$wire_n + 0.15}]
        rect  metal2 [expr {$x_n - 0.15}] [expr {$wire_n - 0.15}] [expr {$x_n + 0.15}] $high
        terminal $x_n $high 2
        tag N_$key metal1 $tap [expr {$wire_n - 0.8}]

        # R_W to the substrate ring beside it, R_N down to the VDDH bus
        terminal $x_w $low 1
        rect metal1 $x_w [expr {$low - 0.16}] [expr {$ring - $d * 0.08}] [expr {$low + 0.16}]
        terminal $x_n $low 4
        rect metal4 [expr {$x_n - 0.3}] $low [expr {$x_n + 0.3}] [expr {$vddh_y - 0.3}]
        set vddh_x [expr {max($vddh_x, abs($x_n))}]
    }
    return [dict create anti_x $anti_x anti_y $anti_y vddh_x $vddh_x]
}

set tx [arm -1 txi M_TS M_TSH C_BT C_ST g_ts g_tsh]
set rx [arm  1 rxi M_RS M_RSH C_BR C_SR g_rs g_rsh]

# ==============================================================================
# anti to R_BA
# ==============================================================================
# From the TX series device's inner plate on Metal3, straight across its
# well's rings and along just below them
set x [dict get $tx anti_x]
set y [dict get $tx anti_y]
rect metal3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] -8.6
rect metal3 [expr {$x - 0.5}] [expr {$y - 0.25}] 0.3 [expr {$y + 0.25}]
rect metal3 -0.3 [expr {$y - 0.25}] 0.3 [expr {$row_y + [dict get $lengths leota_rh_3p35] + 0.28}]

# ==============================================================================
# Gate and RF-node bias resistors
# ==============================================================================
# Order from the ANT axis: R_BA, then R_G(series), R_B(RF), R_G(shunt),
# R_B(source) on each side
set resistors {
    0.0   leota_rh_3p35  R_BA     vb
    -2.5  leota_rh_2p4   R_GTS    DTS
    2.5   leota_rh_2p4   R_GRS    DRS
    -5.0  leota_rh_3p35  R_BTX    vb
    5.0   leota_rh_3p35  R_BRX    vb
    -7.5  leota_rh_4p8   R_GTSH   DTSH
    7.5   leota_rh_4p8   R_GRSH   DRSH
    -10.0 leota_rh_2p7   R_BTS    vb
    10.0  leota_rh_2p7   R_BRS    vb
}

foreach {x cell name bottom_net} $resistors {
    place $cell [expr {$x - 0.5}] $row_y $name
    set length [dict get $lengths $cell]
    set top [expr {$row_y + $length + 0.28}]
    set low [expr {$row_y - 0.28}]
    if {$bottom_net eq "vb"} {
        terminal $x $low 2
        rect metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $vb_y
    } else {
        terminal $x $low 4
        rect metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $bottom
        tag $bottom_net metal4 $x [expr {$bottom + 0.3}]
    }
    # Top: Metal2 for the gate nets, Metal3 for the RF nodes
    if {[string match R_G* $name]} {
        terminal $x $top 2
    } else {
        terminal $x $top 3
    }
}

# VB bus
rect metal2 -10.5 [expr {$vb_y - 0.25}] 24.3 [expr {$vb_y + 0.25}]
tag VB metal2 -8.0 $vb_y

# ==============================================================================
# V_B divider, both legs interleaved between dummies
# ==============================================================================
# Eleven 16.5 um pieces of R_T and eight of R_D (seven of 16.5 um, one of
# 16.0 um) keep R_T and R_D at 181.5 and 131.5 um in series.  Each chain
# links alternately at the top and bottom: R_T on Metal2, R_D on Metal3.
set order {X T D T D T D T T D T D T T D T D T D T X}
set t_count 0
set d_count 0
set t_x {}
set d_x {}
for {set i 0} {$i < [llength $order]} {incr i} {
    set x [expr {-20.0 + 2.0 * $i}]
    set kind [lindex $order $i]
    switch $kind {
        T {
            set cell leota_rh_16p5
            set name R_T_$t_count
            lappend t_x $x
            incr t_count
        }
        D {
            set cell [expr {$d_count == 3 ? "leota_rh_16p0" : "leota_rh_16p5"}]
            set name R_D_$d_count
            lappend d_x [list $x [dict get $lengths $cell]]
            incr d_count
        }
        X {
            set cell leota_rh_16p5
            set name R_X_$i
        }
    }
    place $cell [expr {$x - 0.5}] $div_y $name
}

set low       [expr {$div_y - 0.28}]
set t_top_y   [expr {$div_y + 16.5 + 0.28 + 1.0}]
set d_top_y   [expr {$div_y + 16.5 + 0.28 + 2.0}]
set t_low_y   [expr {$low - 1.0}]
set d_low_y   [expr {$low - 2.0}]

# R_T: VDDH at the bottom of the first piece, VB at the top of the last
for {set k 0} {$k < [llength $t_x]} {incr k} {
    set x [lindex $t_x $k]
    set high [expr {$div_y + 16.5 + 0.28}]
    if {$k < [llength $t_x] - 1} {
        set next [lindex $t_x [expr {$k + 1}]]
        if {$k % 2 == 0} {
            terminal $x $high 2
            terminal $next $high 2
            rect metal2 [expr {$x - 0.3}] $high [expr {$x + 0.3}] [expr {$t_top_y + 0.25}]
            rect metal2 [expr {$next - 0.3}] $high [expr {$next + 0.3}] [expr {$t_top_y + 0.25}]
            rect metal2 [expr {$x - 0.3}] [expr {$t_top_y - 0.25}] [expr {$next + 0.3}] [expr {$t_top_y + 0.25}]
        } else {
            terminal $x $low 2
            terminal $next $low 2
            rect metal2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$t_low_y - 0.25}]
            rect metal2 [expr {$next - 0.3}] $low [expr {$next + 0.3}] [expr {$t_low_y - 0.25}]
            rect metal2 [expr {$x - 0.3}] [expr {$t_low_y - 0.25}] [expr {$next + 0.3}] [expr {$t_low_y + 0.25}]
        }
    }
}
set first [lindex $t_x 0]
terminal $first $low 4
rect metal3 [expr {$first - 0.3}] $low [expr {$first + 0.3}] $bottom
tag VDDH metal3 $first [expr {$bottom + 0.3}]

# VDDH on Metal4 up over the first R_T piece to the ring resistors' bus
set reach [expr {max([dict get $tx vddh_x], [dict get $rx vddh_x]) + 0.3}]
rect metal4 [expr {$first - 0.3}] $low [expr {$first + 0.3}] $vddh_y
rect metal4 -$reach [expr {$vddh_y - 0.3}] $reach [expr {$vddh_y + 0.3}]

# R_D: VSS at the top of the first piece, VB at the top of the last
for {set k 0} {$k < [llength $d_x]} {incr k} {
    lassign [lindex $d_x $k] x length
    set high [expr {$div_y + $length + 0.28}]
    if {$k < [llength $d_x] - 1} {
        lassign [lindex $d_x [expr {$k + 1}]] next next_length
        set next_high [expr {$div_y + $next_length + 0.28}]
        if {$k % 2 == 0} {
            terminal $x $low 3
            terminal $next $low 3
            rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] [expr {$d_low_y - 0.25}]
            rect metal3 [expr {$next - 0.3}] $low [expr {$next + 0.3}] [expr {$d_low_y - 0.25}]
            rect metal3 [expr {$x - 0.3}] [expr {$d_low_y - 0.25}] [expr {$next + 0.3}] [expr {$d_low_y + 0.25}]
        } else {
            terminal $x $high 3
            terminal $next $next_high 3
            rect metal3 [expr {$x - 0.3}] $high [expr {$x + 0.3}] [expr {$d_top_y + 0.25}]
            rect metal3 [expr {$next - 0.3}] $next_high [expr {$next + 0.3}] [expr {$d_top_y + 0.25}]
            rect metal3 [expr {$x - 0.3}] [expr {$d_top_y - 0.25}] [expr {$next + 0.3}] [expr {$d_top_y + 0.25}]
        }
    }
}

# VB: last R_D piece and last R_T piece up to the VB bus
lassign [lindex $d_x end] x_vb length
set x_last [lindex $t_x end]
set high [expr {$div_y + 16.5 + 0.28}]
terminal $x_vb $high 3
terminal $x_last $high 3
rect metal3 [expr {$x_vb - 0.3}] $high [expr {$x_vb + 0.3}] [expr {$d_top_y + 0.25}]
rect metal3 [expr {$x_last - 0.3}] $high [expr {$x_last + 0.3}] $vb_y
rect metal3 [expr {$x_vb - 0.3}] [expr {$d_top_y - 0.25}] [expr {$x_last + 0.3}] [expr {$d_top_y + 0.25}]
stack [expr {$x_last - 0.35}] [expr {$vb_y - 0.25}] [expr {$x_last + 0.35}] [expr {$vb_y + 0.25}] 2 3

# VSS: first R_D piece and both dummies to a Metal3 column at each end
set x_vss [lindex [lindex $d_x 0] 0]
set dummy_left  -20.0
set dummy_right  20.0
terminal $x_vss $high 3
rect metal3 [expr {$x_vss - 0.3}] $high [expr {$x_vss + 0.3}] [expr {$d_top_y + 0.25}]
rect metal3 -22.8 [expr {$d_top_y - 0.25}] [expr {$x_vss + 0.3}] [expr {$d_top_y + 0.25}]
foreach {x column} [list $dummy_left -22.5 $dummy_right 22.5] {
    terminal $x $high 3
    terminal $x $low 3
    rect metal3 [expr {$x - 0.3}] [expr {$high - 0.15}] $column [expr {$high + 0.15}]
    rect metal3 [expr {$x - 0.3}] [expr {$low - 0.15}] $column [expr {$low + 0.15}]
    rect metal3 [expr {$column - 0.3}] [expr {$low - 0.15}] [expr {$column + 0.3}] [expr {$high + 0.15}]
}
rect metal3 -22.8 [expr {$high - 0.15}] -22.2 [expr {$d_top_y + 0.25}]
rect metal3 -22.8 $vss_y -22.2 $low
rect metal3  22.2 $vss_y  22.8 $low
stack -22.8 [expr {$vss_y - 0.4}] -22.2 [expr {$vss_y + 0.4}] 2 3
stack  22.2 [expr {$vss_y - 0.4}]  22.8 [expr {$vss_y + 0.4}] 2 3

# ==============================================================================
# C_VB and the VSS bus
# ==============================================================================
place $vbcap 0 -80.0 C_VB

rect metal2 -34.0 [expr {$vss_y - 0.75}] 34.0 [expr {$vss_y + 0.75}]
tag VSS metal2 -12.0 $vss_y

# Bypass and C_VB bottom plates onto the bus
foreach s {-1 1} {
    stack [expr {$s * 29.0}] [expr {$vss_y - 0.75}] [expr {$s * 32.0}] [expr {$vss_y + 0.75}] 2 5
    rect metal5 [expr {$s * 29.0}] [expr {$vss_y - 0.75}] [expr {$s * 33.2}] [expr {$vss_y + 0.75}]
}
rect  metal5 -28.0 -61.5 -18.5 [expr {$vss_y + 0.75}]
stack -28.0 [expr {$vss_y - 0.75}] -23.5 [expr {$vss_y + 0.75}] 2 5

# VB down to the C_VB top plate on Metal4
stack 23.65 [expr {$vb_y - 0.25}] 24.35 [expr {$vb_y + 0.25}] 2 4
rect  metal4 23.7 $vb_y 24.3 -62.0
stack 21.5 -64.0 25.0 -60.5 4 6
rect  metal6 17.0 -64.0 25.0 -60.5

# ==============================================================================
# RF port labels
# ==============================================================================
tag TXP  metal7 -95.0 $cap_y
tag RXP  metal7  95.0 $cap_y
tag ANTP metal7  0.0  [expr {$cap_y + 33.0}]

gds write $out
quit -noprompt
