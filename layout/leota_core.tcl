# ------------------------------------------------------------------------------
# leota_core.tcl   Switch core drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run from the project root, as make layout does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leota_core.tcl
# x = 0 is the ANT axis; the TX arm is drawn at side -1 and the RX arm at +1.
# The switch devices are read from spice/leota_devices.tab, the table that
# spice/arms.py writes the arm netlists from: each device is one guard ring
# holding fingers x rows fingers of finger_w.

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

# An RF node's plate from Metal<low> to TopMetal2 over x1..x2 and y1..y2.
# The sides named in cut ("n", "s" or both) face another net's plate: there
# Metal3 to Metal5 stop 0.35 um short of the edge, TopMetal1 0.82 um and
# TopMetal2 1.0 um, half of each layer's wide spacing.
proc plate {x1 y1 x2 y2 cut {low 3}} {
    set shrink {3 0.35 4 0.35 5 0.35 6 0.82 7 1.0}
    foreach layer {3 4 5 6 7} {
        if {$layer < $low} {
            continue
        }
        set ya $y1
        set yb $y2
        set d [dict get $shrink $layer]
        if {[string first n $cut] >= 0} {
            set yb [expr {$y2 - $d}]
        }
        if {[string first s $cut] >= 0} {
            set ya [expr {$y1 + $d}]
        }
        dict set edge $layer [list $ya $yb]
        rect metal$layer $x1 $ya $x2 $yb
    }
    set inset {3 0.04 4 0.04 5 0.45 6 0.05}
    foreach via {3 4 5 6} {
        if {$via < $low} {
            continue
        }
        lassign [dict get $edge [expr {$via + 1}]] ya yb
        set d [dict get $inset $via]
        rect via$via [expr {$x1 + $d}] [expr {$ya + $d}] [expr {$x2 - $d}] [expr {$yb - $d}]
    }
}

proc list_rows {first last} {
    set rows {}
    for {set r $first} {$r < $last} {incr r} {
        lappend rows $r
    }
    return $rows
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
set port_order {TXP RXP ANTP DTS DTSH DRS DRSH VB VDDH VSS}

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
# Instance table
# ==============================================================================
# Columns: device arm role finger_w length fingers rows rings.  Every switch
# device must have its row, and one ring: only one ring per device is drawn.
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
        lassign $fields device arm role finger_w length fingers rows rings
        foreach key {finger_w length} {
            if {![string is double -strict [set $key]] || [set $key] <= 0} {
                fail "$path:$number: $key '[set $key]' is not a positive number"
            }
        }
        foreach key {fingers rows rings} {
            if {![string is integer -strict [set $key]] || [set $key] < 1} {
                fail "$path:$number: $key '[set $key]' is not a positive integer"
            }
        }
        if {[dict exists $devices $device]} {
            fail "$path:$number: $device listed twice"
        }
        dict set devices $device [dict create arm $arm role $role finger_w $finger_w \
            length $length fingers $fingers rows $rows rings $rings]
    }
    foreach {device arm role} {M_TS tx series M_TSH tx shunt M_RS rx series M_RSH rx shunt} {
        if {![dict exists $devices $device]} {
            fail "$path: no row for $device"
        }
        set row [dict get $devices $device]
        if {[dict get $row arm] ne $arm || [dict get $row role] ne $role} {
            fail "$path: $device must be the $arm arm's $role device"
        }
        if {[dict get $row rings] != 1} {
            fail "$path: $device has [dict get $row rings] rings; the layout draws one ring per device"
        }
        if {[dict get $row fingers] % 2} {
            fail "$path: $device needs an even number of fingers per row"
        }
        if {[dict get $row rows] < 2} {
            fail "$path: $device needs two rows at least, one under each RF plate"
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

# Switch devices: rows share their gate contact rows (poverlap), so each
# gate finger is one poly line through all rows.  Its contacts are left as
# single pads (conn_gates 0) with no via (viagate 0), and only the end
# contact rows are strapped: a Metal1 strap under every source and drain
# column would couple the gate to both RF nets.  The guard ring stands
# 0.85 um off the diffusion to leave room for a Metal1 gate bus at each end
# of the rows.  One cell for each set of sizes.
set device_cells [dict create]

proc device_cell {w l nf m} {
    global device_cells
    set key [list $w $l $nf $m]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sg13g2::sg13_hv_nmos \
            w $w l $l nf $nf m $m guard 1 conn_gates 0 poverlap 1 viagate 0 \
            set_x_to_guard 0.85]
    }
    return [dict get $device_cells $key]
}

set blocking [magic::gencell_makecell sg13g2::cap_cmim w 51.6 l 51.6]
set bypass   [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7]
set vbcap    [magic::gencell_makecell sg13g2::cap_cmim w 36.4 l 36.4]

load leota_core
box values 0 0 0 0

# ==============================================================================
# Switch device geometry, um
# ==============================================================================
# The generator centres a device on its origin.  Diffusion columns (sources
# and drains) stand length + 0.38 apart, rows finger_w + 0.44 apart, and the
# Metal1 gate contact rows lie midway between rows and beyond the end rows.
# The guard ring's Metal1 (0.16 um) stands 1.08 um off the outer columns'
# centres and 0.97 um off the end rows' centres; the cell reaches 0.35 um
# further (thick oxide).
proc geometry {row} {
    set w  [dict get $row finger_w]
    set l  [dict get $row length]
    set nf [dict get $row fingers]
    set m  [dict get $row rows]
    set px [expr {$l + 0.38}]
    set py [expr {$w + 0.44}]
    set half_x [expr {$nf * $px / 2.0}]
    set half_y [expr {($m - 1) * $py / 2.0}]
    return [dict create w $w l $l nf $nf m $m px $px py $py \
        col0 [expr {-$half_x}] row0 [expr {-$half_y}] \
        ring_x [expr {$half_x + 1.08}] ring_y [expr {$half_y + 0.97}] \
        pad [expr {$w / 2.0 - 0.03}] \
        split [expr {-$half_y + ($m / 2 - 0.5) * $py}]]
}

# One device at (cx, cy): the generator's cell, source and drain columns,
# and two plates from Metal5 to TopMetal2.  Even columns (both row ends
# among them) rise to the lower plate and odd columns to the upper plate,
# so the lower plate is the netlist's first (even) net and the upper plate
# the last.  A column rises under its own plate only, so no wide metal lies
# closer than Metal5 over the other net's columns.  The end gate contact
# rows are tied at both ends of the rows by Metal1 buses; the bus on side
# gate_side leaves the ring on Metal2 down from its lower end, to y gate_y.
# Returns the plates' extents and the gate exit's x.
proc device {name row cx cy gate_side gate_y} {
    set g [geometry $row]
    dict with g {}
    place [device_cell $w $l $nf $m] $cx $cy $name

    set ybot  [expr {$cy + $row0 - $pad}]
    set ytop  [expr {$cy - $row0 + $pad}]
    set ysplit [expr {$cy + $split}]
    set xl [expr {$cx + $col0 - 0.15}]
    set xr [expr {$cx - $col0 + 0.15}]

    # Source and drain columns.  Under its own plate a column rises at each
    # row on a stack of 0.27 um pads (M2.d to M4.d) and Via2 to Via4 to the
    # plate.  Metal2 runs only under the other plate, and reach rows into
    # its own half, so opposite-net Metal2 meets mostly the other net's pads.
    # Pads beside the plates' split are moved off it to keep their area.
    set half  0.1
    set reach 2
    set low_rows [expr {$m / 2}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + $col0 + $k * $px}]
        if {$k % 2 == 0} {
            set own [list_rows 0 $low_rows]
            set ya $ybot
            set yb [expr {$ysplit - 0.35}]
            set ma [expr {$cy + $row0 + ($low_rows - $reach) * $py - $pad}]
            set mb $ytop
        } else {
            set own [list_rows $low_rows $m]
            set ya [expr {$ysplit + 0.35}]
            set yb $ytop
            set ma $ybot
            set mb [expr {$cy + $row0 + ($low_rows + $reach - 1) * $py + $pad}]
        }
        rect metal2 [expr {$x - $half}] $ma [expr {$x + $half}] $mb
        foreach r $own {
            set y [expr {$cy + $row0 + $r * $py}]
            set y1 [expr {max($y - 0.27, $ya)}]
            set y2 [expr {min($y + 0.27, $yb)}]
            if {$y1 > $y - 0.27} {
                set y2 [expr {$y1 + 0.54}]
            } elseif {$y2 < $y + 0.27} {
                set y1 [expr {$y2 - 0.54}]
            }
            foreach layer {metal2 metal3 metal4} {
                rect $layer [expr {$x - 0.135}] $y1 [expr {$x + 0.135}] $y2
            }
            foreach via {via2 via3 via4} {
                rect $via [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
            }
        }
    }

    # Inner gate contacts: the generator's pads are too small for M1.d, so
    # each is widened along its row, clear of the diffusion pads
    for {set r 1} {$r < $m} {incr r} {
        set y [expr {$cy + $row0 + ($r - 0.5) * $py}]
        for {set k 0} {$k < $nf} {incr k} {
            set x [expr {$cx + $col0 + ($k + 0.5) * $px}]
            rect metal1 [expr {$x - 0.285}] [expr {$y - 0.08}] [expr {$x + 0.285}] [expr {$y + 0.08}]
        }
    }
    plate $xl $ybot $xr $ysplit n 5
    plate $xl $ysplit $xr $ytop s 5

    # Gate buses: Metal1 0.21 um outside the outer columns' Metal2, joined to
    # the end gate contact rows
    set ylo [expr {$cy + $row0 - $py / 2.0 - 0.08}]
    set yhi [expr {$cy - $row0 + $py / 2.0 + 0.08}]
    foreach side {-1 1} {
        set edge [expr {$cx - $side * $col0}]
        set inner [expr {$edge + $side * 0.36}]
        set outer [expr {$edge + $side * 0.66}]
        rect metal1 $inner $ylo $outer $yhi
        foreach r [list 0 $m] {
            set y [expr {$cy + $row0 + ($r - 0.5) * $py}]
            rect metal1 $inner [expr {$y - 0.08}] [expr {$cx + $side * $col0}] [expr {$y + 0.08}]
        }
        if {$side == $gate_side} {
            stack $inner $ylo $outer [expr {$ylo + 0.5}] 1 2
            rect metal2 $inner $ylo $outer $gate_y
            set gate_x [expr {($inner + $outer) / 2.0}]
        }
    }
    return [dict create xl $xl xr $xr ybot $ybot ytop $ytop split $ysplit gate_x $gate_x \
        col0 [expr {$cx + $col0}] px $px \
        ring_l [expr {$cx - $ring_x}] ring_r [expr {$cx + $ring_x}] \
        ring_b [expr {$cy - $ring_y}] ring_t [expr {$cy + $ring_y}]]
}

# x of the even column (lower plate's net) of a drawn device nearest to x
proc even_column {d x} {
    set k [expr {2 * round(($x - [dict get $d col0]) / [dict get $d px] / 2.0)}]
    return [expr {[dict get $d col0] + $k * [dict get $d px]}]
}

# ==============================================================================
# Floorplan, um
# ==============================================================================
set axis_gap  3.0       ;# series ring's Metal1 from the ANT axis
set ring_gap  3.0       ;# between the series and shunt rings, at least
set shunt_x   62.0      ;# shunt device centre, under its blocking capacitor
set cap_y     45.0      ;# blocking capacitors
set bypass_y  -50.0
set row_y     -30.0     ;# gate and RF-node bias resistors, body bottom
set div_y     -52.5     ;# divider, body bottom
set vss_y     -57.75    ;# VSS bus centre
set vb_y      -31.95    ;# VB bus centre
set bottom    -101.0
set cap_edge  19.2      ;# blocking capacitors' lower edge
set bypass_edge -21.15  ;# bypass capacitors' upper edge
set g_y       -13.0     ;# series gate jog
set t_y       -14.5     ;# RF node to R_B, Metal3
set u_y       -16.5     ;# shunt source to R_B, Metal3
set h_y       -18.0     ;# shunt gate track, Metal2

# rhigh cells of layout/rhigh_core.py and their lengths
set lengths {leota_rh_3p35 3.35 leota_rh_2p4 2.4 leota_rh_4p8 4.8 leota_rh_2p7 2.7
             leota_rh_16p5 16.5 leota_rh_16p0 16.0}

# Series devices stand on y = 0 with their lower rows level with the
# shunt's, whose upper plate meets the series lower plate beside it.
foreach {arm series shunt} {tx M_TS M_TSH rx M_RS M_RSH} {
    set gs [geometry [dict get $devices $series]]
    set gh [geometry [dict get $devices $shunt]]
    set series_x($arm) [expr {$axis_gap + [dict get $gs ring_x]}]
    set shunt_y($arm)  [expr {[dict get $gh ring_y] - [dict get $gs ring_y]}]
    set series_outer [expr {$axis_gap + 2 * [dict get $gs ring_x]}]
    set shunt_inner  [expr {$shunt_x - [dict get $gh ring_x]}]
    if {$shunt_inner - $series_outer < $ring_gap} {
        fail "$series is too wide for the core: its ring ends at [format %.2f $series_outer] um and the ring of $shunt starts at [format %.2f $shunt_inner] um"
    }
    if {$shunt_x + [dict get $gh ring_x] > 88.0} {
        fail "$shunt is too wide for the core"
    }
    if {[dict get $gs ring_y] > $cap_edge - 4.0 || [dict get $gs ring_y] > -$g_y - 1.5} {
        fail "$series is too tall for the core: [expr {2 * [dict get $gs ring_y]}] um"
    }
    if {[dict get $gh ring_y] > [dict get $gs ring_y]} {
        fail "$shunt is taller than $series"
    }
}

# ==============================================================================
# Blocking capacitor at ANT
# ==============================================================================
place $blocking 0 $cap_y C_BA

# ANTP: bottom-plate tab to a TopMetal2 pad
rect  metal5 -5 [expr {$cap_y + 26.0}] 5 [expr {$cap_y + 38.0}]
stack -5 [expr {$cap_y + 28.0}] 5 [expr {$cap_y + 38.0}] 5 7

# ==============================================================================
# Arms, mirrored about ANT
# ==============================================================================
proc arm {s key rf series_name shunt_name block_name bypass_name gate_s gate_sh} {
    global devices blocking bypass series_x shunt_x shunt_y cap_y bypass_y row_y \
           g_y t_y u_y h_y lengths anti_plates

    place $blocking [expr {$s * $shunt_x}] $cap_y  $block_name
    place $bypass   [expr {$s * $shunt_x}] $bypass_y $bypass_name

    # Series device: lower plate (even columns) on the RF node, upper on
    # anti; gate out on the side of the ANT axis.  Shunt: lower plate on the
    # source, upper on the RF node; gate out on the side of the series device.
    set xs [expr {$s * $series_x($key)}]
    set xh [expr {$s * $shunt_x}]
    set ds [device $series_name [dict get $devices $series_name] $xs 0.0 [expr {-$s}] $g_y]
    set dh [device $shunt_name [dict get $devices $shunt_name] $xh $shunt_y($key) [expr {-$s}] $h_y]
    lappend anti_plates $ds

    # RF node: the series lower plate and the shunt upper plate joined
    # between the rings, where both overlap in y, from Metal5 up as the
    # plates are
    set lo [expr {max([dict get $ds ybot], [dict get $dh split])}]
    set hi [expr {min([dict get $ds split], [dict get $dh ytop])}]
    if {$s < 0} {
        set xa [dict get $dh xr]
        set xb [dict get $ds xl]
    } else {
        set xa [dict get $ds xr]
        set xb [dict get $dh xl]
    }
    plate $xa $lo $xb $hi ns 5

    # RF node on TopMetal1 and TopMetal2 from the shunt's upper plate to the
    # blocking capacitor. TopMetal2 stops short of the capacitor to keep
    # TopVia2 off the MIM.
    set top_lo [expr {[dict get $dh split] + 1.0}]
    rect  metal6 [expr {$xh - 5.0}] $top_lo [expr {$xh + 5.0}] [expr {$cap_y - 24.0}]
    stack [expr {$xh - 5.0}] $top_lo [expr {$xh + 5.0}] 17.5 6 7
    tag $rf metal6 $xh 14.0

    # Outer plate: bottom-plate tab to a TopMetal2 pad
    rect  metal5 [expr {$s * 88.0}] [expr {$cap_y - 5.0}] [expr {$s * 100.0}] [expr {$cap_y + 5.0}]
    stack [expr {$s * 90.0}] [expr {$cap_y - 5.0}] [expr {$s * 100.0}] [expr {$cap_y + 5.0}] 5 7

    # Shunt source node on TopMetal1 and TopMetal2 from the shunt's lower
    # plate to the bypass capacitor
    set source [expr {$s > 0 ? "rss" : "tss"}]
    set low_hi [expr {[dict get $dh split] - 1.0}]
    rect  metal6 [expr {$xh - 5.0}] [expr {$bypass_y + 27.0}] [expr {$xh + 5.0}] $low_hi
    stack [expr {$xh - 5.0}] [expr {$bypass_y + 30.5}] [expr {$xh + 5.0}] $low_hi 6 7
    tag $source metal6 $xh -15.0

    # Bypass bottom plate and both guard rings to VSS: the shunt ring's
    # outer side out and down to a stack onto Metal5, the series ring to the
    # shunt ring on Metal1 between them.  Metal1 joins the rings at their
    # sides, where the gate buses inside stand 0.26 um off, enough for the
    # wide-metal spacing.
    set xo [expr {$s > 0 ? [dict get $dh ring_r] : [dict get $dh ring_l]}]
    stack [expr {$xo + $s * 1.0}] -21.0 [expr {$xo + $s * 6.0}] $g_y 1 5
    rect metal1 [expr {$xo - $s * 0.1}] [expr {[dict get $dh ring_b] + 0.5}] \
                [expr {$xo + $s * 6.0}] [expr {[dict get $dh ring_b] + 1.5}]
    rect metal1 [expr {$xo + $s * 1.0}] [expr {[dict get $dh ring_b] + 1.5}] \
                [expr {$xo + $s * 6.0}] $g_y
    if {$s < 0} {
        set xa [expr {[dict get $dh ring_r] - 0.1}]
        set xb [expr {[dict get $ds ring_l] + 0.1}]
    } else {
        set xa [expr {[dict get $ds ring_r] - 0.1}]
        set xb [expr {[dict get $dh ring_l] + 0.1}]
    }
    set yb [expr {max([dict get $ds ring_b], [dict get $dh ring_b]) + 0.05}]
    rect metal1 $xa $yb $xb [expr {$yb + 0.5}]

    # Series gate: from the bus down to a jog and along to R_G
    set gx [dict get $ds gate_x]
    set rx [expr {$s * 2.5}]
    rect metal2 [expr {$gx - 0.15}] [expr {$g_y - 0.25}] [expr {$rx - $s * 0.3}] [expr {$g_y + 0.25}]
    rect metal2 [expr {$rx - 0.3}] [expr {$g_y + 0.25}] [expr {$rx + 0.3}] [expr {$row_y + [dict get $lengths leota_rh_2p4] + 0.28}]
    tag $gate_s metal2 [expr {($gx + $rx) / 2.0}] $g_y

    # Shunt gate: from the bus down to a Metal2 track and along to R_G
    set gx [dict get $dh gate_x]
    rect metal2 [expr {$gx - 0.15}] [expr {$h_y - 0.25}] [expr {$s * 7.2}] [expr {$h_y + 0.25}]
    rect metal2 [expr {$s * 7.2}] [expr {$h_y - 0.25}] [expr {$s * 7.8}] [expr {$row_y + [dict get $lengths leota_rh_4p8] + 0.28}]
    tag $gate_sh metal2 [expr {$s * 30.0}] $h_y

    # RF node to R_B on Metal3, down from the bottom
    # pad of an even column of the series device
    set x [even_column $ds [expr {$s * 35.0}]]
    rect metal3 [expr {$x - 0.15}] [expr {[dict get $ds ybot] + 0.1}] [expr {$x + 0.15}] [expr {$t_y - 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$x + $s * 0.15}] [expr {$t_y + 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$s * 5.3}] [expr {$row_y + [dict get $lengths leota_rh_3p35] + 0.28}]

    # Shunt source to R_B on Metal3, down from the bottom
    # pad of an even column of the shunt device
    set x [even_column $dh $xh]
    rect metal3 [expr {$x - 0.15}] [expr {[dict get $dh ybot] + 0.1}] [expr {$x + 0.15}] [expr {$u_y - 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$x + $s * 0.15}] [expr {$u_y + 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$s * 10.3}] [expr {$row_y + [dict get $lengths leota_rh_2p7] + 0.28}]
}

set anti_plates {}
arm -1 tx txi M_TS M_TSH C_BT C_ST g_ts g_tsh
arm  1 rx rxi M_RS M_RSH C_BR C_SR g_rs g_rsh

# ==============================================================================
# anti
# ==============================================================================
# Both series upper plates joined across the axis, on TopMetal1 and
# TopMetal2 up to the blocking capacitor, and to R_BA on Metal3
lassign $anti_plates tx rx
set lo [expr {max([dict get $tx split], [dict get $rx split])}]
set hi [expr {min([dict get $tx ytop], [dict get $rx ytop])}]
plate [dict get $tx xr] $lo [dict get $rx xl] $hi s
rect  metal6 -12.0 [expr {$lo + 1.0}] 12.0 [expr {$cap_y - 24.0}]
stack -12.0 [expr {$lo + 1.0}] 12.0 17.5 6 7
rect metal3 -0.3 [expr {$lo + 0.5}] 0.3 [expr {$row_y + [dict get $lengths leota_rh_3p35] + 0.28}]
tag anti metal6 0.0 14.0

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
terminal $first $low 3
rect metal3 [expr {$first - 0.3}] $low [expr {$first + 0.3}] $bottom
tag VDDH metal3 $first [expr {$bottom + 0.3}]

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
