# ------------------------------------------------------------------------------
# leota_core.tcl   Switch core drawn with the kit's generators
# ------------------------------------------------------------------------------
# Run from the project root, as make layout does:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/leota_core.tcl
# x = 0 is the ANT axis; the TX arm is drawn at side -1 and the RX arm at +1.

set out     build/gds/leota_core.gds
set rhigh   build/gds/leota_rhigh.gds

# ==============================================================================
# Helpers
# ==============================================================================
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
# Cells
# ==============================================================================
gds readonly true
gds read $rhigh

# Drain vias on one half of each finger and source vias on the other, so
# that no two Metal2 columns of opposite nets run side by side
set series [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 20 l 0.45 nf 20 guard 1 conn_gates 0 viasrc -45 viadrn +45]
set shunt  [magic::gencell_makecell sg13g2::sg13_hv_nmos \
    w 20 l 0.45 nf 10 guard 1 conn_gates 0 viasrc -45 viadrn +45]
set blocking [magic::gencell_makecell sg13g2::cap_cmim w 51.6 l 51.6]
set bypass   [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7]
set vbcap    [magic::gencell_makecell sg13g2::cap_cmim w 36.4 l 36.4]

load leota_core
box values 0 0 0 0

# ==============================================================================
# Geometry, um
# ==============================================================================
set pitch     0.83      ;# finger pitch of the generator
set strap_lo  10.18     ;# gate pad strap, 0.21 um clear of the finger tops
set strap_hi  10.43
set series_x  30.0      ;# series device centre, from the ANT axis
set shunt_x   62.0
set cap_y     45.0      ;# blocking capacitors
set bypass_y  -50.0
set row_y     -30.0     ;# gate and RF-node bias resistors, body bottom
set div_y     -52.5     ;# divider, body bottom
set vss_y     -57.75    ;# VSS bus centre
set vb_y      -31.95    ;# VB bus centre
set bottom    -101.0

# ==============================================================================
# Blocking capacitor at ANT
# ==============================================================================
place $blocking 0 $cap_y C_BA

# ANTP: bottom-plate tab to a TopMetal2 pad
rect  metal5 -5 [expr {$cap_y + 26.0}] 5 [expr {$cap_y + 38.0}]
stack -5 [expr {$cap_y + 28.0}] 5 [expr {$cap_y + 38.0}] 5 7

# anti on TopMetal1 and TopMetal2 down to both series devices, and to R_BA
# on Metal3
foreach s {-1 1} {
    rect  metal6 [expr {$s * 19.0}] -8.6 [expr {$s * 29.0}] [expr {$cap_y - 24.0}]
    stack [expr {$s * 19.0}] -8.6 [expr {$s * 29.0}] 17.5 6 7
}
rect metal3 -21.6 -10.0 -20.6 -8.6
rect metal3 -21.6 -10.0 0.3 -9.5
rect metal3 -0.3 -10.0 0.3 [expr {$row_y + 3.35 + 0.28}]

# ==============================================================================
# Arms, mirrored about ANT
# ==============================================================================
proc arm {s rf series_name shunt_name block_name bypass_name gate_s gate_sh} {
    global series shunt blocking bypass pitch strap_lo strap_hi series_x shunt_x \
           cap_y bypass_y row_y

    # Devices: the series one turned so that its fingers point at the ANT
    # axis, with the even diffusions' vias on the outer half
    place $series [expr {$s * $series_x}] 0 $series_name [expr {$s < 0 ? 90 : 270}]
    place $shunt  [expr {$s * $shunt_x}]  0 $shunt_name
    place $blocking [expr {$s * $shunt_x}] $cap_y  $block_name
    place $bypass   [expr {$s * $shunt_x}] $bypass_y $bypass_name

    # Series source and drain straps on Metal3: outer half to the RF node
    # (even diffusions), inner half to anti (odd diffusions)
    set xs [expr {$s * $series_x}]
    for {set i 0} {$i <= 20} {incr i} {
        set y [expr {-8.3 + $pitch * $i}]
        if {$i % 2 == 0} {
            rect via2 [expr {$xs + $s * 1.1}] [expr {$y - 0.145}] \
                      [expr {$xs + $s * 9.3}] [expr {$y + 0.145}]
        } else {
            rect via2 [expr {$xs - $s * 1.1}] [expr {$y - 0.145}] \
                      [expr {$xs - $s * 9.3}] [expr {$y + 0.145}]
        }
    }
    stack [expr {$xs + $s * 1.0}] -8.6 [expr {$xs + $s * 9.4}] 8.6 3 6
    stack [expr {$xs - $s * 1.0}] -8.6 [expr {$xs - $s * 9.4}] 8.6 3 6

    # Shunt straps: upper half to the RF node (odd), lower to the source (even)
    set xh [expr {$s * $shunt_x}]
    for {set i 0} {$i <= 10} {incr i} {
        set x [expr {$xh - 4.15 + $pitch * $i}]
        if {$i % 2 == 1} {
            rect via2 [expr {$x - 0.145}] 1.1 [expr {$x + 0.145}] 9.3
        } else {
            rect via2 [expr {$x - 0.145}] -1.1 [expr {$x + 0.145}] -9.3
        }
    }
    stack [expr {$xh - 4.45}] 1.0 [expr {$xh + 4.45}] 9.4 3 6
    stack [expr {$xh - 4.45}] -1.0 [expr {$xh + 4.45}] -9.4 3 6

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
    tag $source metal6 [expr {$s * 62.0}] -5.0

    # Bypass bottom plate and shunt guard ring to VSS
    stack [expr {$s * 69.0}] -21.0 [expr {$s * 74.0}] -13.0 1 5
    rect metal1 [expr {$s * 66.62}] -14.0 [expr {$s * 74.0}] -9.5

    # Series gate: the pads at both finger ends strapped on Metal2 and
    # taken down to a Metal2 track, then to R_G
    set g_y -12.5
    foreach side {-1 1} {
        set xa [expr {$xs + $side * $strap_lo}]
        set xb [expr {$xs + $side * $strap_hi}]
        rect metal2 $xa 8.0 $xb [expr {$g_y - 0.25}]
    }
    rect metal2 [expr {$s * 2.2}] [expr {$g_y - 0.25}] [expr {$xs + $s * $strap_hi}] [expr {$g_y + 0.25}]
    rect metal2 [expr {$s * 2.2}] [expr {$g_y - 0.25}] [expr {$s * 2.8}] [expr {$row_y + 3.0 + 0.28}]
    tag $gate_s metal2 [expr {$s * 12.0}] $g_y

    # Shunt gate: pads strapped at both ends, the lower strap out toward
    # ANT, down, and along a Metal2 track
    set h_y -18.0
    rect metal2 [expr {$xh - 3.85}] $strap_lo [expr {$xh + 3.85}] $strap_hi
    rect metal2 [expr {$xh - 3.85}] [expr {-$strap_hi}] [expr {$xh + 3.85}] [expr {-$strap_lo}]
    rect metal2 $xh [expr {-$strap_hi}] [expr {$s * 54.7}] [expr {-$strap_lo}]
    rect metal2 [expr {$s * 54.7}] [expr {-$strap_lo}] [expr {$s * 55.3}] [expr {$h_y - 0.25}]
    rect metal2 [expr {$s * 7.2}] [expr {$h_y - 0.25}] [expr {$s * 55.3}] [expr {$h_y + 0.25}]
    rect metal2 [expr {$s * 7.2}] [expr {$h_y - 0.25}] [expr {$s * 7.8}] [expr {$row_y + 6.0 + 0.28}]
    tag $gate_sh metal2 [expr {$s * 30.0}] $h_y

    # RF node to R_B on Metal3
    set t_y -14.5
    rect metal3 [expr {$s * 35.0}] -8.6 [expr {$s * 36.0}] [expr {$t_y - 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$s * 36.0}] [expr {$t_y + 0.25}]
    rect metal3 [expr {$s * 4.7}] [expr {$t_y - 0.25}] [expr {$s * 5.3}] [expr {$row_y + 3.35 + 0.28}]

    # Shunt source to R_B on Metal3
    set u_y -16.5
    rect metal3 [expr {$xh - 0.5}] -9.4 [expr {$xh + 0.5}] [expr {$u_y - 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$xh + $s * 0.5}] [expr {$u_y + 0.25}]
    rect metal3 [expr {$s * 9.7}] [expr {$u_y - 0.25}] [expr {$s * 10.3}] [expr {$row_y + 2.7 + 0.28}]
}

arm -1 txi M_TS M_TSH C_BT C_ST g_ts g_tsh
arm  1 rxi M_RS M_RSH C_BR C_SR g_rs g_rsh

# ==============================================================================
# Gate and RF-node bias resistors
# ==============================================================================
# Order from the ANT axis: R_BA, then R_G(series), R_B(RF), R_G(shunt),
# R_B(source) on each side
set resistors {
    0.0   leota_rh_3p35  R_BA     vb
    -2.5  leota_rh_3p0   R_GTS    DTS
    2.5   leota_rh_3p0   R_GRS    DRS
    -5.0  leota_rh_3p35  R_BTX    vb
    5.0   leota_rh_3p35  R_BRX    vb
    -7.5  leota_rh_6p0   R_GTSH   DTSH
    7.5   leota_rh_6p0   R_GRSH   DRSH
    -10.0 leota_rh_2p7   R_BTS    vb
    10.0  leota_rh_2p7   R_BRS    vb
}
set lengths {leota_rh_3p35 3.35 leota_rh_3p0 3.0 leota_rh_6p0 6.0 leota_rh_2p7 2.7
             leota_rh_16p5 16.5 leota_rh_16p0 16.0}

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
tag anti metal6  -24.0  14.0

gds write $out
quit -noprompt
