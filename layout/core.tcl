# Tank core layout (Magic, IHP SG13G2 device generators); writes build/layout/core.gds

# device sizes (cells/core.spice, cells/var_unit.spice)
set pair_w 32.0
set pair_nf 16
set pair_l 0.13
set top_w 90.0
set top_nf 30
set top_l 0.13
set ct_side 50.0
set fix_side 10.0
set bank_side 73.0
set feed_w 1.0
set feed_l 1.65
set var_l 0.5
set var_fingers {var_unit {2 2.7} var_half {1 2.7} var_quarter {1 1.35}}
set dec_pw 0.6
set dec_nw 0.3
set dec_l 0.13
set decap_w 10.0
set decap_l 6.0

# row pitch of the unit cells, kept from the MOS-decoupled cell so that the tank floorplan stays put
set cell_w 52.4

# dummy unit 63: control input and the rail it is tied to
set dummy_ties {RF VSS RP VSS C VSS}

set out build/layout

# drawing helpers, all in microns
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# one via between metal n and n+1, with its landing pads; dir n or s stretches
# the pads away from the device to meet the minimum metal area
proc via {n x y {dir c}} {
    switch $n {
        5 { square metal5 $x $y 1.0; square metal6 $x $y 1.7; square via5 $x $y 0.7 }
        6 { square metal6 $x $y 4.0; square metal7 $x $y 4.0; square via6 $x $y 3.0 }
        default {
            switch $dir {
                c { set y1 [expr {$y - 0.35}]; set y2 [expr {$y + 0.35}] }
                s { set y1 [expr {$y - 0.33}]; set y2 [expr {$y + 0.15}] }
                n { set y1 [expr {$y - 0.15}]; set y2 [expr {$y + 0.33}] }
                t { set y1 [expr {$y - 0.15}]; set y2 [expr {$y + 0.15}] }
            }
            if {$n > 1} { rect metal$n [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
            rect metal[expr {$n + 1}] [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            if {$n == 1 && $dir eq "c"} {
                rect metal1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
            } elseif {$n == 1} {
                rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
            }
            square via$n $x $y 0.2
        }
    }
}

proc stack {x y from to {dir c}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $dir }
}

proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# generator cells, one for each type and parameter set: name, fixed box, bounding box and the
# gate contact's distance from the device centre
set devcells {}
proc devcell {type params} {
    global devcells
    set key [list $type $params]
    if {![dict exists $devcells $key]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$params]
        load $cell
        set fixed [property FIXED_BBOX]
        select top cell
        set bbox [box values]
        set gy 0
        if {[string match *mos $type]} {
            findlabel G
            set gy [expr {abs([lindex [box values] 1])}]
        }
        # gencell_makecell leaves its own cell loaded
        load $::editcell
        dict set devcells $key [list $cell $fixed $bbox $gy]
    }
    return [dict get $devcells $key]
}

proc halfwidth {type params} { return [lindex [devcell $type $params] 2 2] }

# a generated device centred at x y, its geometry kept for routing
proc device {inst type params x y} {
    global geom
    lassign [devcell $type $params] cell fixed bbox gy
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
    set p [dict create {*}$params]
    set l [expr {[dict exists $p l] ? [dict get $p l] : 0}]
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    dict set geom $inst [dict create x $x y $y l $l nf $nf gy $gy \
        ringx [lindex $fixed 2] ringy [lindex $fixed 3]]
}

proc g {inst key} { global geom; return [dict get $geom $inst $key] }

# strip i (0..nf) and gate j (0..nf-1) of a generated MOS
proc strip {inst i} {
    set pitch [expr {[g $inst l] + 0.38}]
    return [expr {[g $inst x] + ($i - [g $inst nf] / 2.0) * $pitch}]
}
proc gate {inst j} {
    set pitch [expr {[g $inst l] + 0.38}]
    return [expr {[g $inst x] + ($j - ([g $inst nf] - 1) / 2.0) * $pitch}]
}

# routing tracks of a bank cell, relative to the device row
set track {K1 2.2 K2 2.2 K 2.8 VDD 3.4 VSS 4.0 KG -2.2 C -2.8 RF -3.4 RP -4.0}
proc ty {net} { global track; return [dict get $track $net] }

# strip up to a track above the devices
proc up {x net} {
    stack $x 0 2 4
    vwire metal4 $x 0 [ty $net]
    via 3 $x [ty $net] t
}

# bottom gate contact down to a track
proc down {x gy net} {
    stack $x [expr {-$gy}] 1 4 s
    vwire metal4 $x [expr {-$gy}] [ty $net]
    via 3 $x [ty $net] t
}

# guard ring, left side, up to a track
proc ring_up {inst net} {
    set x [expr {[g $inst x] - [g $inst ringx]}]
    stack $x 0 1 4
    vwire metal4 $x 0 [ty $net]
    via 3 $x [ty $net] t
}

# all strips and one ring side joined on metal3 at the device centre
proc strap {inst side} {
    set nf [g $inst nf]
    for {set i 0} {$i <= $nf} {incr i} { stack [strip $inst $i] 0 2 3 }
    set xr [expr {[g $inst x] + $side * [g $inst ringx]}]
    stack $xr 0 1 3
    hwire metal3 0 [strip $inst 0] [strip $inst $nf]
    hwire metal3 0 $xr [strip $inst [expr {$side < 0 ? 0 : $nf}]]
}

# ---- bank cell: varactor pair, local decoder and decoupling MIM ----
set gap 0.8
set slot 0.6
proc bank_cell {name nfvar fw} {
    global var_l dec_pw dec_nw dec_l decap_w decap_l cell_w gap slot cell_geom

    cellname create $name
    load $name
    set ::editcell $name
    set var [list w $fw l $var_l nf $nfvar guard 1 viagate 0 conn_gates [expr {$nfvar > 1}]]
    set pdec [list w $dec_pw l $dec_l nf 1 guard 1 viagate 0 gate_to_polycont 0.5]
    set ndec [list w $dec_nw l $dec_l nf 1 guard 1 viagate 0 gate_to_polycont 0.6]

    set order [list \
        XvarP sg13_lv_pmos $var 1.2 \
        XvarN sg13_lv_pmos $var $gap \
        XpRF sg13_lv_pmos $pdec [expr {$gap + $slot}] \
        XpRP sg13_lv_pmos $pdec $gap \
        XpC sg13_lv_pmos $pdec $gap \
        XnRF sg13_lv_nmos $ndec [expr {$gap + 4 * $slot}] \
        XnRP sg13_lv_nmos $ndec $gap \
        XnC sg13_lv_nmos $ndec $gap]
    set cursor 0
    set edges {}
    foreach {inst type params space} $order {
        set hw [halfwidth $type $params]
        set x [expr {$cursor + $space + $hw}]
        device $inst $type $params $x 0
        set cursor [expr {$x + $hw}]
        dict set edges $inst [expr {$x + $hw}]
    }
    set width [expr {max($cursor + $gap / 2.0, $cell_w)}]

    # varactors: strips, wells and channels on K, gates on the bank lines
    strap XvarP 1
    strap XvarN -1
    hwire metal3 0 [strip XvarP $nfvar] [strip XvarN 0]
    set xk [expr {([g XvarP x] + [g XvarP ringx] + [g XvarN x] - [g XvarN ringx]) / 2.0}]
    up $xk K
    set gy [g XvarP gy]
    stack [gate XvarP 0] [expr {-$gy}] 1 5 s
    stack [gate XvarN 0] $gy 1 5 n
    foreach inst {XvarP XvarN} y [list $gy [expr {-$gy}]] {
        rect metal1 [expr {[gate $inst 0] - 0.23}] [expr {$y - 0.105}] [expr {[gate $inst 0] + 0.23}] [expr {$y + 0.105}]
    }
    set half_h [expr {$::unit_h / 2.0 - 0.3}]
    vwire metal5 [gate XvarP 0] [expr {-$half_h}] $half_h 0.6
    vwire metal5 [gate XvarN 0] [expr {-$half_h}] $half_h 0.6

    # decoder K = not(RF + RP.C)
    foreach {inst d s gnet bulk} {
        XpRF K1 VDD RF VDD
        XpRP K K1 RP VDD
        XpC K K1 C VDD
        XnRF K VSS RF VSS
        XnRP K K2 RP VSS
        XnC K2 VSS C VSS
    } {
        up [strip $inst 0] $d
        up [strip $inst 1] $s
        foreach i {0 1} { rect metal1 [expr {[strip $inst $i] - 0.1}] -0.25 [expr {[strip $inst $i] + 0.1}] 0.25 }
        ring_up $inst $bulk
        down [gate $inst 0] [g $inst gy] $gnet
        rect metal1 [expr {[gate $inst 0] - 0.23}] [expr {[g $inst gy] - 0.105}] [expr {[gate $inst 0] + 0.23}] [expr {[g $inst gy] + 0.105}]
    }

    # decoupling MIM, top plate on K and bottom plate on VSS, centred between the decoder and
    # the next cell's BP line to keep its Metal5 plate away from the bank lines
    set plate [expr {$decap_w / 2.0 + 0.6}]
    set xm [expr {([dict get $edges XnC] + $width + [gate XvarP 0]) / 2.0}]
    device XcDec cap_cmim [list w $decap_w l $decap_l] $xm 0
    set xs [expr {$xm - $plate - 1.2}]
    via 3 $xs [ty K] t
    vwire metal4 $xs 0 [ty K]
    via 4 $xs 0
    via 5 $xs 0
    hwire metal6 0 $xs $xm 1.7
    set top [expr {$decap_l / 2.0 + 0.6}]
    foreach xt [list [expr {$xm - $plate + 0.5}] [expr {$xm + $plate - 0.5}]] {
        rect metal5 [expr {$xt - 0.5}] [expr {$top - 0.1}] [expr {$xt + 0.5}] [expr {[ty VSS] + 0.15}]
        via 4 $xt [ty VSS] t
        via 3 $xt [ty VSS] t
        vwire metal4 $xt [ty VDD] [ty VSS]
    }

    # local tracks
    hwire metal3 [ty K] $xk $xs
    hwire metal3 [ty K1] [strip XpRF 0] [strip XpC 1]
    hwire metal3 [ty K2] [strip XnRP 1] [strip XnC 0]
    hwire metal3 [ty C] [gate XpC 0] [gate XnC 0]
    hwire metal3 [ty RF] [gate XpRF 0] [gate XnRF 0]
    hwire metal3 [ty RP] [gate XpRP 0] [gate XnRP 0]
    hwire metal3 [ty VDD] 0 $width
    hwire metal3 [ty VSS] 0 $width

    # column line and tie slots between the PMOS and NMOS halves
    set x0 [expr {[dict get $edges XpC] + $gap / 2.0 + $slot / 2.0 + 0.2}]
    dict set cell_geom $name [dict create width $width bp [gate XvarP 0] bn [gate XvarN 0] gy $gy \
        column $x0 RF [expr {$x0 + $slot}] RP [expr {$x0 + 2 * $slot}] C [expr {$x0 + 3 * $slot}]]
}

# ---- top cell ----
proc unit_x {c} { global array_x unit_w; return [expr {$array_x + $c * $unit_w}] }
proc unit_y {r} { global array_y unit_h; return [expr {$array_y + $r * $unit_h}] }
proc column_x {c} { global cell_geom; return [expr {[unit_x $c] + [dict get $cell_geom var_unit column]}] }

proc place {inst cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    identify $inst
}

# a unit's C input onto column line `line`
proc tap {r c line} {
    set y [expr {[unit_y $r] + [ty C]}]
    hwire metal3 $y [column_x $c] [column_x $line]
    via 3 [column_x $line] $y t
}

# a cell's control input tied to a rail, inside the cell at x0
proc tie {cell x0 y0 input rail} {
    global cell_geom
    set x [expr {$x0 + [dict get $cell_geom $cell $input]}]
    via 3 $x [expr {$y0 + [ty $input]}] t
    vwire metal4 $x [expr {$y0 + [ty $input]}] [expr {$y0 + [ty $rail]}]
    via 3 $x [expr {$y0 + [ty $rail]}] t
}

# tank line onto a MIM top plate or the pair's bus
proc tank_via {x y} { via 6 $x $y }

set unit_h 8.8
foreach {cell shape} $var_fingers { bank_cell $cell {*}$shape }

cellname create core
load core
set editcell core
set unit_w [expr {ceil([dict get $cell_geom var_unit width] * 10) / 10.0}]
set array_x 0.0
set array_y 0.0
set array_right [expr {8 * $unit_w}]

# unit array, serpentine numbering
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set u [expr {$r % 2 == 0 ? 8 * $r + $c : 8 * $r + 7 - $c}]
        place Xu$u var_unit [unit_x $c] [unit_y $r]
    }
}

# column taps, one a unit
tap 0 0 0
tap 0 1 1
tap 0 2 2
tap 0 3 3
tap 0 4 4
tap 0 5 5
tap 0 6 6
tap 0 7 7
tap 1 0 0
tap 1 1 1
tap 1 2 2
tap 1 3 3
tap 1 4 4
tap 1 5 5
tap 1 6 6
tap 1 7 7
tap 2 0 0
tap 2 1 1
tap 2 2 2
tap 2 3 3
tap 2 4 4
tap 2 5 5
tap 2 6 6
tap 2 7 7
tap 3 0 0
tap 3 1 1
tap 3 2 2
tap 3 3 3
tap 3 4 4
tap 3 5 5
tap 3 6 6
tap 3 7 7
tap 4 0 0
tap 4 1 1
tap 4 2 2
tap 4 3 3
tap 4 4 4
tap 4 5 5
tap 4 6 6
tap 4 7 7
tap 5 0 0
tap 5 1 1
tap 5 2 2
tap 5 3 3
tap 5 4 4
tap 5 5 5
tap 5 6 6
tap 5 7 7
tap 6 0 0
tap 6 1 1
tap 6 2 2
tap 6 3 3
tap 6 4 4
tap 6 5 5
tap 6 6 6
tap 6 7 7
tap 7 1 1
tap 7 2 2
tap 7 3 3
tap 7 4 4
tap 7 5 5
tap 7 6 6
tap 7 7 7

# dummy unit 63 at row 7, column 0
foreach {input rail} $dummy_ties { tie var_unit [unit_x 0] [unit_y 7] $input $rail }

# LSB cells in a row of their own under the array
set lsb_y [unit_y -1]
place Xhalf var_half [unit_x 0] $lsb_y
place Xquarter var_quarter [unit_x 7] $lsb_y
foreach {cell c} {var_half 0 var_quarter 7} {
    tie $cell [unit_x $c] $lsb_y RP VSS
    tie $cell [unit_x $c] $lsb_y C VSS
}
set x [expr {[unit_x 0] + [dict get $cell_geom var_half RF]}]
hwire metal3 [expr {$lsb_y + [ty RF]}] -10 $x
pin DH metal3 -10 [expr {$lsb_y + [ty RF]}]
set x [expr {[unit_x 7] + [dict get $cell_geom var_quarter RF]}]
hwire metal3 [expr {$lsb_y + [ty RF]}] $x [expr {$array_right + 10}]
pin DQ metal3 [expr {$array_right + 10}] [expr {$lsb_y + [ty RF]}]

# row lines; unit 63 keeps its own inputs
for {set r 0} {$r < 8} {incr r} {
    set x0 [expr {$r == 7 ? [unit_x 1] - 1.0 : -10}]
    foreach line {RF RP} {
        set y [expr {[unit_y $r] + [ty $line]}]
        hwire metal3 $y $x0 [expr {$array_right - 1.0}]
        pin $line$r metal3 $x0 $y
    }
}

# column lines
set column_top [expr {[unit_y 7] + [ty VSS]}]
for {set c 0} {$c < 8} {incr c} {
    vwire metal4 [column_x $c] [expr {[unit_y 0] + [ty RP]}] $column_top
    pin C$c metal4 [column_x $c] $column_top
}

# supply spines at both sides of the array, rails joined at every row
set vss_left -1.5
set vdd_left -3.0
set bp_x -6.0
set vss_right [expr {$array_right + 1.5}]
set vdd_right [expr {$array_right + 3.0}]
set bn_x [expr {$array_right + 6.0}]
set vss_trunk 69.5
set vdd_trunk 68.0
set vb_y 67.0
set bottom [expr {[unit_y -1] + [ty RP]}]
vwire metal4 $vss_left $bottom $vss_trunk 1.0
vwire metal4 $vdd_left $bottom $vdd_trunk 1.0
vwire metal4 $vss_right $bottom $vss_trunk 1.0
vwire metal4 $vdd_right $bottom $vdd_trunk 1.0
pin VSS metal4 $vss_left $bottom
pin VDD metal4 $vdd_left $bottom
for {set r -1} {$r < 8} {incr r} {
    foreach {rail left right} [list VSS $vss_left $vss_right VDD $vdd_left $vdd_right] {
        set y [expr {[unit_y $r] + [ty $rail]}]
        hwire metal3 $y $left 0
        hwire metal3 $y $array_right $right
        via 3 $left $y t
        via 3 $right $y t
    }
}
hwire metal3 [expr {$lsb_y + [ty VSS]}] 0 $array_right
hwire metal3 [expr {$lsb_y + [ty VDD]}] 0 $array_right
hwire metal4 $vss_trunk $vss_left $vss_right 1.0
hwire metal5 $vdd_trunk $vdd_left $vdd_right 1.0
via 4 $vdd_left $vdd_trunk
via 4 $vdd_right $vdd_trunk

# bank lines: one BP and one BN line down every column, crossing the row lines at right
# angles; BP gathers above the array and goes to the left spine, BN below and to the right
set mim_bottom 72.0
set tank_y [expr {$mim_bottom + $bank_side / 2.0 + 0.6}]
set gy_var [dict get $cell_geom var_unit gy]
set bp_strap [expr {$vb_y - 0.3}]
set bn_strap [expr {[unit_y -1] + [ty RP] - 1.6}]
for {set c 0} {$c < 8} {incr c} {
    set xp [expr {[unit_x $c] + [dict get $cell_geom var_unit bp]}]
    set xn [expr {[unit_x $c] + [dict get $cell_geom var_unit bn]}]
    set y0 [expr {$c == 0 || $c == 7 ? [unit_y -1] - $gy_var : [unit_y 0] - $unit_h / 2.0}]
    vwire metal5 $xp $y0 $bp_strap 0.6
    vwire metal5 $xn $bn_strap [expr {[unit_y 7] + $gy_var}] 0.6
}
foreach {cell c} {var_half 0 var_quarter 7} {
    set x0 [unit_x $c]
    hwire metal5 [expr {$lsb_y - $gy_var}] [expr {$x0 + [dict get $cell_geom $cell bp]}] [expr {$x0 + [dict get $cell_geom var_unit bp]}] 0.6
    hwire metal5 [expr {$lsb_y + $gy_var}] [expr {$x0 + [dict get $cell_geom $cell bn]}] [expr {$x0 + [dict get $cell_geom var_unit bn]}] 0.6
}
hwire metal5 $bp_strap $bp_x [expr {[unit_x 7] + [dict get $cell_geom var_unit bp]}] 0.6
hwire metal5 $bn_strap [expr {[unit_x 0] + [dict get $cell_geom var_unit bn]}] $bn_x 0.6
vwire metal5 $bp_x $bp_strap $tank_y 1.0
vwire metal5 $bn_x $bn_strap $tank_y 1.0

# bank feeds from VB
set feed [list w $feed_w l $feed_l bar 0]
foreach {inst side spine vss} [list XrFeedP -1 $bp_x $vss_left XrFeedN 1 $bn_x $vss_right] {
    set xc [expr {$side < 0 ? $bp_x - 8.0 : $bn_x + 8.0}]
    set hl [expr {$feed_l / 2.0 + 0.56}]
    device $inst rppd $feed $xc [expr {$vb_y + $hl}]
    set top [expr {$vb_y + 2 * $hl}]
    stack $xc $top 2 5
    hwire metal5 $top $xc $spine 0.6
    stack $xc $vb_y 2 3 t
    set xr [expr {$xc - $side * [g $inst ringx]}]
    stack $xr [expr {$vb_y + $hl}] 1 3
    hwire metal3 [expr {$vb_y + $hl}] $xr $vss
    via 3 $vss [expr {$vb_y + $hl}] t
}
hwire metal3 $vb_y [expr {$bp_x - 8.0}] [expr {$bn_x + 8.0}]
pin VB metal3 [expr {$bp_x - 8.0}] $vb_y

# MIMs along the tank lines
set centre [expr {$array_right / 2.0}]
set bank_offset [expr {$bank_side / 2.0 + 0.6}]
set bank_x(P) [expr {$bp_x - 1.0 + $bank_offset}]
set bank_x(N) [expr {$bn_x + 1.0 - $bank_offset}]
device XcBankP cap_cmim [list w $bank_side l $bank_side] $bank_x(P) $tank_y
device XcBankN cap_cmim [list w $bank_side l $bank_side] $bank_x(N) $tank_y
set fix_x(P) [expr {$centre - 110.0}]
set fix_x(N) [expr {$centre + 110.0}]
device XcFixP cap_cmim [list w $fix_side l $fix_side] $fix_x(P) $tank_y
device XcFixN cap_cmim [list w $fix_side l $fix_side] $fix_x(N) $tank_y
foreach side {P N} {
    set yb [expr {$tank_y - $fix_side / 2.0 - 0.3}]
    vwire metal5 $fix_x($side) $yb [expr {$yb - 2.0}]
    set yb [expr {$yb - 2.0}]
    via 4 $fix_x($side) $yb
    vwire metal4 $fix_x($side) $yb $vss_trunk
}

# cross-coupled pair, ABBA: A is XmP (drain P, gate N), B is XmN
set pair_y 78.0
set seg_nf [expr {$pair_nf / 2}]
set seg [list w [expr {$pair_w / $pair_nf}] l $pair_l nf $seg_nf guard 1 viagate 0 conn_gates 1 gate_to_polycont 0.5]
set seg_half [halfwidth sg13_lv_nmos $seg]
set seg_pitch [expr {2 * $seg_half + 0.8}]
set pair_left [expr {$centre - 2 * $seg_pitch}]
set pair_right [expr {$centre + 2 * $seg_pitch}]
set bus {P 3.0 N 3.6 GN -3.0 GP -3.6}
set i 0
foreach {inst drain gbus} {XmP1 P GN XmN1 N GP XmN2 N GP XmP2 P GN} {
    set x [expr {$pair_left + ($i + 0.5) * $seg_pitch}]
    device $inst sg13_lv_nmos $seg $x $pair_y
    for {set k 0} {$k <= $seg_nf} {incr k} {
        set xs [strip $inst $k]
        if {$k % 2 == 0} {
            stack $xs [expr {$pair_y - 0.5}] 2 3
        } else {
            stack $xs [expr {$pair_y + 0.5}] 2 4
            vwire metal4 $xs [expr {$pair_y + 0.5}] [expr {$pair_y + [dict get $bus $drain]}]
            via 3 $xs [expr {$pair_y + [dict get $bus $drain]}] t
        }
    }
    set xg [gate $inst [expr {$seg_nf / 2}]]
    set yg [expr {$pair_y - [g $inst gy]}]
    stack $xg $yg 1 4 s
    vwire metal4 $xg $yg [expr {$pair_y + [dict get $bus $gbus]}]
    via 3 $xg [expr {$pair_y + [dict get $bus $gbus]}] t
    stack [expr {$x - [g $inst ringx]}] [expr {$pair_y - 0.5}] 1 3
    incr i
}
hwire metal3 [expr {$pair_y - 0.5}] [expr {$pair_left - 2.0}] [expr {$pair_right - 0.4}]
via 3 [expr {$pair_left - 2.0}] [expr {$pair_y - 0.5}] t
vwire metal4 [expr {$pair_left - 2.0}] [expr {$pair_y - 0.5}] $vss_trunk
set tank_x(P) [expr {$pair_left - 4.0}]
set tank_x(N) [expr {$pair_right + 4.0}]
hwire metal3 [expr {$pair_y + 3.0}] $tank_x(P) [expr {$pair_right - 0.4}]
hwire metal3 [expr {$pair_y + 3.6}] [expr {$pair_left + 0.4}] $tank_x(N)
hwire metal3 [expr {$pair_y - 3.6}] [expr {$pair_left - 1.0}] [expr {$pair_right - 0.4}]
hwire metal3 [expr {$pair_y - 3.0}] [expr {$pair_left + 0.4}] [expr {$pair_right + 1.0}]
foreach {x y1 y2} [list [expr {$pair_left - 1.0}] -3.6 3.0 [expr {$pair_right + 1.0}] -3.0 3.6] {
    vwire metal4 $x [expr {$pair_y + $y1}] [expr {$pair_y + $y2}]
    via 3 $x [expr {$pair_y + $y1}] t
    via 3 $x [expr {$pair_y + $y2}] t
}
stack $tank_x(P) [expr {$pair_y + 3.0}] 3 6
stack $tank_x(N) [expr {$pair_y + 3.6}] 3 6

# tank lines on TopMetal2
set tank_w 4.0
foreach side {P N} {
    hwire metal7 $tank_y $bank_x($side) $tank_x($side) $tank_w
    set yp [expr {$pair_y + ($side eq "P" ? 3.0 : 3.6)}]
    vwire metal7 $tank_x($side) $yp $tank_y $tank_w
    pin $side metal7 $bank_x($side) $tank_y
}
tank_via $bank_x(P) $tank_y
tank_via $fix_x(P) $tank_y
tank_via $tank_x(P) [expr {$pair_y + 3.0}]
tank_via $bank_x(N) $tank_y
tank_via $fix_x(N) $tank_y
tank_via $tank_x(N) [expr {$pair_y + 3.6}]

# top source: sources on VDD, drains on CT, gate on VG
set top_y 114.0
set top_dev [list w [expr {$top_w / $top_nf}] l $top_l nf $top_nf guard 1 viagate 0 conn_gates 1 gate_to_polycont 0.5]
device XmTop sg13_lv_pmos $top_dev $centre $top_y
for {set k 0} {$k <= $top_nf} {incr k} {
    set xs [strip XmTop $k]
    if {$k % 2 == 0} {
        stack $xs [expr {$top_y - 0.8}] 2 3
    } else {
        stack $xs [expr {$top_y + 0.8}] 2 4
        vwire metal4 $xs [expr {$top_y + 0.8}] [expr {$top_y + 3.5}]
        via 3 $xs [expr {$top_y + 3.5}] t
    }
}
set xg [gate XmTop [expr {$top_nf / 2}]]
set yg [expr {$top_y - [g XmTop gy]}]
stack $xg $yg 1 4 s
vwire metal4 $xg $yg [expr {$top_y - 3.5}]
via 3 $xg [expr {$top_y - 3.5}] t
hwire metal3 [expr {$top_y - 3.5}] [expr {$centre - 30.0}] $xg
pin VG metal3 [expr {$centre - 30.0}] [expr {$top_y - 3.5}]
set xr [expr {$centre - [g XmTop ringx]}]
stack $xr [expr {$top_y - 0.8}] 1 3
set vdd_x [expr {$centre + 30.0}]
hwire metal3 [expr {$top_y - 0.8}] $xr $vdd_x
stack $vdd_x [expr {$top_y - 0.8}] 3 5
vwire metal5 $vdd_x [expr {$top_y - 0.8}] $vdd_trunk 1.0
hwire metal3 [expr {$top_y + 3.5}] [strip XmTop 1] [strip XmTop [expr {$top_nf - 1}]]

# centre tap MIM, reached on TopMetal2
set ct_y [expr {$top_y + 10.0 + $ct_side / 2.0}]
device XcCT cap_cmim [list w $ct_side l $ct_side] $centre $ct_y
stack $centre [expr {$top_y + 3.5}] 3 7
vwire metal7 $centre [expr {$top_y + 3.5}] $ct_y $tank_w
via 6 $centre $ct_y
pin CT metal7 $centre $ct_y
set x [expr {$centre + 22.0}]
set yb [expr {$ct_y - $ct_side / 2.0 - 0.3}]
vwire metal5 $x $yb [expr {$yb - 2.0}]
set yb [expr {$yb - 2.0}]
via 4 $x $yb
vwire metal4 $x $yb $vss_trunk

# output
# make layout adds EXTBlock and writes core.gds from this file
file mkdir $out
select top cell
gds write $out/core_magic.gds
