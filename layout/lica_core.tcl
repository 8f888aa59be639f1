# lica_core on IHP SG13G2, drawn with the kit's Magic device generators

# Device sizes: w is per finger, a MIM is its square side (split into units above 75 x 75 um)
set size(M1)   {w 2.7 l 0.13 nf 99}
set size(M2)   {w 2.7 l 0.13 nf 99}
set size(M3)   {w 2.7 l 0.13 nf 40}
set size(M4)   {w 2.7 l 0.13 nf 80}
set size(M0)   {w 2.7 l 0.13 nf 4}
set size(M0C)  {w 2.7 l 0.13 nf 4}
set size(SG1)  {w 1 l 0.13 nf 1}
set size(SG3)  {w 1 l 0.13 nf 1}
set size(SX1)  {w 1 l 0.13 nf 1}
set size(MP1A) {w 2 l 0.13 nf 1}
set size(MP1B) {w 2 l 0.13 nf 1}
set size(MP1C) {w 2 l 0.13 nf 1}
set size(MN1A) {w 2 l 0.13 nf 1}
set size(MN1B) {w 2 l 0.13 nf 1}
set size(MN1C) {w 2 l 0.13 nf 1}
set size(MP2)  {w 2 l 0.13 nf 1}
set size(MN2)  {w 1 l 0.13 nf 1}
set size(MP3)  {w 2 l 0.13 nf 1}
set size(MN3)  {w 1 l 0.13 nf 1}
set size(MP4A) {w 2 l 0.13 nf 1}
set size(MP4B) {w 2 l 0.13 nf 1}
set size(MP4C) {w 2 l 0.13 nf 1}
set size(MN4A) {w 2 l 0.13 nf 1}
set size(MN4B) {w 2 l 0.13 nf 1}
set size(MN4C) {w 2 l 0.13 nf 1}
set size(MP5)  {w 2 l 0.13 nf 1}
set size(MN5)  {w 1 l 0.13 nf 1}
set size(SRN)  {w 2 l 0.13 nf 4}
set size(SRP)  {w 2 l 0.13 nf 40}
set size(SC)   {w 2 l 0.13 nf 2}
set size(SVC)  {w 1 l 0.13 nf 1}
set size(SVB)  {w 1 l 0.13 nf 1}
set size(SDI)  {w 5 l 0.13 nf 60}
set size(SDO)  {w 5 l 0.13 nf 40}
set size(ST1)  {w 5 l 0.13 nf 40}
set size(ST2)  {w 5 l 0.13 nf 40}
set size(SH)   {w 5 l 0.13 nf 10}
set size(C1)   {side 113.5}
set size(C2)   {side 90.6}
set size(C3)   {side 15.8}
set size(CC)   {side 16.1}
set size(C5)   {side 21.98}
set size(C6)   {side 11.94}
set size(CVB)  {side 30}
set size(CVC)  {side 40}
set size(CD1)  {side 60}
set size(CD2)  {side 60}
set size(CD3)  {side 60}
set size(CD4)  {side 60}
set size(CD5)  {side 60}
set size(CDA)  {side 26}
set size(CDB)  {side 26}
set size(RG1)  {w 0.5 l 5}
set size(RG2)  {w 0.5 l 8}
set size(RQ)   {w 2 l 1.58}
set size(RQ2)  {w 2 l 3.84}
set size(RD)   {w 10 l 4}
set size(RDI)  {w 0.5 l 18}
set size(RDO)  {w 0.5 l 18}
set size(RT1)  {w 0.5 l 18}
set size(RT2)  {w 0.5 l 18}
set size(RH)   {w 0.5 l 18}
set size(RDA)  {w 0.5 l 46}
set size(RDB)  {w 0.5 l 46}
set size(MDA1) {w 1 l 0.13 nf 1}
set size(MDA2) {w 1 l 0.13 nf 1}

# Layout constants in um
set pitch      0.51
set mim_max    5625.0
set pad        10.0
set source_w   5.0
set gap        2.0
set switch_bus 3.0
set tm_w       2.5

proc fail {message} {
    puts stderr "lica_core.tcl: $message"
    exit 1
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Metals m1 to m7 (m6 TopMetal1, m7 TopMetal2) and the vias between
proc stack {x1 y1 x2 y2 low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    # Magic places the cuts up to the contact's edge, so the lower vias are
    # drawn 0.1 um inside the metal to keep the enclosure rules
    for {set level $low} {$level < $high} {incr level} {
        if {$level <= 4} {
            rect via$level [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
                [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
    # Magic's TopVia1 cuts sit closer to the edge than TV1.d allows
    if {$low <= 5 && $high >= 6} {
        rect m6 [expr {min($x1, $x2) - 0.5}] [expr {min($y1, $y2) - 0.5}] \
            [expr {max($x1, $x2) + 0.5}] [expr {max($y1, $y2) + 0.5}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc bbox {inst} {
    select cell $inst
    set values [box values]
    select clear
    return $values
}

# Place a device with its lower-left corner at x y
proc place {inst device parameters x y {flip 0}} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {[catch {magic::gencell sg13g2::$device $inst {*}$parameters} message]} {
        fail "$inst: $message"
    }
    if {$flip} {
        select cell $inst
        upsidedown
        select cell $inst
        move to [snap $x]um [snap $y]um
        select clear
    }
    return [bbox $inst]
}

# MOS geometry from the bounding box: finger centres, diffusion edges
proc mos {inst type sizes x y flip {extra {}}} {
    global pitch
    set w [dict get $sizes w]
    set nf [dict get $sizes nf]
    set parameters [list w $w l [dict get $sizes l] nf $nf topc 1 botc 0 conn_gates 1 {*}$extra]
    lassign [place $inst sg13_lv_$type $parameters $x $y $flip] x1 y1 x2 y2
    set edge [expr {$type eq "pmos" ? 0.31 : 0.18}]
    if {$flip} {
        set dtop [expr {$y2 - $edge}]
        set dbot [expr {$dtop - $w}]
    } else {
        set dbot [expr {$y1 + $edge}]
        set dtop [expr {$dbot + $w}]
    }
    return [dict create inst $inst cx [expr {($x1 + $x2) / 2.0}] dbot $dbot dtop $dtop \
        nf $nf w $w flip $flip x1 $x1 y1 $y1 x2 $x2 y2 $y2]
}

proc finger {device index} {
    global pitch
    return [expr {[dict get $device cx] + ($index - [dict get $device nf] / 2.0) * $pitch}]
}

# Extend the contacts of one parity (0 drain, 1 source) to y on m1 or m2
proc strips {device parity layer y} {
    set flip [dict get $device flip]
    if {$layer eq "m1"} {
        set half 0.13
        set inset 0.07
    } else {
        set half 0.1
        set inset 0.135
    }
    set start [expr {$flip ? [dict get $device dtop] - $inset : [dict get $device dbot] + $inset}]
    for {set i $parity} {$i <= [dict get $device nf]} {incr i 2} {
        set x [finger $device $i]
        rect $layer [expr {$x - $half}] $start [expr {$x + $half}] $y
    }
}

# Bus on m1 doubled by m3 to m5: via1/via2 on the m1 strips of one parity,
# between the other terminal's m2 strips. It must stop at a via stack: painting a
# via again over Magic's stacked contact drops the vias below it.
proc strap {device parity x1 y1 x2 y2} {
    set inset 0.15
    for {set i $parity} {$i <= [dict get $device nf]} {incr i 2} {
        set x [finger $device $i]
        rect via1 [expr {$x - 0.13}] [expr {$y1 + $inset}] [expr {$x + 0.13}] [expr {$y2 - $inset}]
        rect via2 [expr {$x - 0.13}] [expr {$y1 + $inset}] [expr {$x + 0.13}] [expr {$y2 - $inset}]
    }
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Gate bar widened on m2 and doubled on m3; returns its y span
proc gate_strap {device {length 1.0}} {
    set x1 [finger $device 0]
    set x2 [finger $device [dict get $device nf]]
    if {[dict get $device nf] == 1} {
        set x1 [expr {$x1 - 0.05}]
        set x2 [expr {$x2 + 0.05}]
    }
    if {[dict get $device flip]} {
        set top [expr {[dict get $device dbot] - 0.12}]
        set bottom [expr {$top - $length}]
    } else {
        set bottom [expr {[dict get $device dtop] + 0.12}]
        set top [expr {$bottom + $length}]
    }
    rect m2 $x1 $bottom $x2 $top
    rect via2 $x1 $bottom $x2 $top
    return [list $x1 $bottom $x2 $top]
}

# Substrate tie strip on m1
proc ptap_strip {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

proc ntap_strip {x1 y1 x2 y2} {
    rect ntap $x1 $y1 $x2 $y2
    rect ntapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}

# MIM units of equal area, each within the kit's largest (MIM.g)
proc mim_units {name} {
    global size mim_max
    set side [dict get $size($name) side]
    set units [expr {int(ceil($side * $side / $mim_max))}]
    return [list [snap [expr {$side / sqrt($units)}]] $units]
}

# A column of MIM units from x y upward; returns {x1 y1 x2 y2} of the plates
proc mim {name x y} {
    global gap
    lassign [mim_units $name] side units
    set plate [expr {$side + 1.2}]
    set boxes {}
    for {set i 0} {$i < $units} {incr i} {
        set inst [expr {$units == 1 ? $name : "${name}_$i"}]
        set yi [expr {$y + $i * ($plate + $gap)}]
        place $inst cap_cmim [list w $side l $side wmax 0 lmax 0] $x $yi
        lappend boxes [list $x $yi [expr {$x + $plate}] [expr {$yi + $plate}]]
    }
    set top [expr {$y + $units * $plate + ($units - 1) * $gap}]
    if {$units > 1} {
        # top plates joined on TopMetal1, bottom plates on Metal5 at the left
        set cx [expr {$x + $plate / 2.0}]
        rect m6 [expr {$cx - 4}] [expr {$y + 1}] [expr {$cx + 4}] [expr {$top - 1}]
        rect m5 $x [expr {$y + 0.6}] [expr {$x + 3}] [expr {$top - 0.6}]
    }
    return [list $x $y [expr {$x + $plate}] $top]
}

# Top and bottom plate edges of a single-unit MIM placed by mim
proc plate_inner {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]]
}

proc resistor {inst type sizes x y} {
    set parameters [list w [dict get $sizes w] l [dict get $sizes l] bar 0 guard 0]
    lassign [place $inst $type $parameters $x $y] x1 y1 x2 y2
    # terminals: m1 pads 0.29 um tall at both ends
    set cx [expr {($x1 + $x2) / 2.0}]
    set half [expr {[dict get $sizes w] / 2.0 - 0.02}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set reach [expr {($y2 - $y1) / 2.0 - 0.045}]
    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 cx $cx \
        top [list [expr {$cx - $half}] [expr {$cy + $reach - 0.29}] [expr {$cx + $half}] [expr {$cy + $reach}]] \
        bottom [list [expr {$cx - $half}] [expr {$cy - $reach}] [expr {$cx + $half}] [expr {$cy - $reach + 0.29}]]]
}

# Width of a MOS bounding box before placement
proc mos_width {sizes {type nmos}} {
    global pitch
    set extra [expr {$type eq "pmos" ? 0.62 : 0.3}]
    return [expr {[dict get $sizes nf] * $pitch + $extra}]
}

# Coil pad on TopMetal2 at the bottom edge, fed from Metal5 or TopMetal1
proc coil_pad {name cx from} {
    global pad
    set x1 [expr {$cx - $pad / 2.0}]
    set x2 [expr {$cx + $pad / 2.0}]
    pin $name m7 $x1 0 $x2 $pad
    if {$from == 5} {
        stack [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] [expr {$pad - 0.5}] 5 7
    } else {
        stack [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] [expr {$pad - 0.5}] 6 7
    }
}

# Drop on m4 from a trunk down to y, with via3 at the trunk
proc drop {name x y {width 0.8}} {
    global trunk
    lassign $trunk($name) t1 t2
    rect m4 $x $y [expr {$x + $width}] $t2
    rect via3 $x $t1 [expr {$x + $width}] $t2
}

# Gate strap of a pull-down switch up to the enb trunk
proc enb_gate {sw} {
    set strap [gate_strap $sw]
    set x [expr {[dict get $sw cx] - 0.4}]
    rect m3 [expr {$x - 0.2}] [lindex $strap 1] [expr {$x + 1.0}] [lindex $strap 3]
    rect via3 $x [lindex $strap 1] [expr {$x + 0.8}] [lindex $strap 3]
    drop enb $x [lindex $strap 1]
}

# Gate resistors and pull-down switches above each stage
proc gate_bias {tag gate_x gate_y rg_sizes sg_sizes} {
    global y_tie_top
    # gate line on m4 from the drop up to the resistor
    set y_r [expr {$y_tie_top + 3.0}]
    set rg [resistor R$tag rppd $rg_sizes [expr {$gate_x + 0.5}] $y_r]
    lassign [dict get $rg bottom] bx1 by1 bx2 by2
    rect m1 $bx1 $by1 $bx2 $by2
    set x1 $gate_x
    set x2 [expr {$gate_x + 1.0}]
    rect m4 $x1 $gate_y $x2 $by2
    stack $x1 [expr {$by1 - 1.2}] $x2 [expr {$by1 - 0.2}] 1 4
    rect m1 $x1 [expr {$by1 - 1.2}] $bx2 $by2
    rect m2 $x1 [expr {$by1 - 1.2}] $bx2 $by2
    # resistor top to vb
    lassign [dict get $rg top] tx1 ty1 tx2 ty2
    stack $x1 [expr {$ty2 + 0.2}] $x2 [expr {$ty2 + 1.2}] 1 4
    rect m1 $x1 $ty1 $tx2 [expr {$ty2 + 1.2}]
    rect m2 $x1 $ty1 $tx2 [expr {$ty2 + 1.2}]
    drop vb $x1 [expr {$ty2 + 0.2}] 1.0
    # switch: drain to the gate line, source to vss, gate to enb
    set x_sw [expr {[dict get $rg x2] + 3.0}]
    set sw [mos S$tag nmos $sg_sizes $x_sw [expr {$y_r + 1.5}] 0 {viasrc 100 viadrn 0}]
    set y_near2 [expr {[dict get $sw y1]}]
    set y_near1 [expr {$y_near2 - 0.8}]
    strips $sw 0 m1 [expr {$y_near1 + 0.1}]
    rect m1 $x1 [expr {$by1 - 1.2}] [expr {[finger $sw 0] + 0.13}] [expr {$by1 - 0.2}]
    rect m1 [expr {[finger $sw 0] - 0.13}] [expr {$by1 - 1.2}] [expr {[finger $sw 0] + 0.13}] $y_near2
    set xs [finger $sw 1]
    strips $sw 1 m2 [expr {$y_near1 - 1.5}]
    set vss_x [expr {$xs + 0.8}]
    rect m2 [expr {$xs - 0.1}] [expr {$y_near1 - 1.5}] [expr {$vss_x + 0.8}] [expr {$y_near1 - 0.7}]
    stack $vss_x [expr {$y_near1 - 1.5}] [expr {$vss_x + 0.8}] [expr {$y_near1 - 0.7}] 1 4
    drop vss $vss_x [expr {$y_near1 - 1.5}]
    ptap_strip [expr {$vss_x + 1.2}] [expr {$y_near1 - 1.5}] [expr {$vss_x + 2.4}] [expr {$y_near1 + 2.0}]
    rect m1 $vss_x [expr {$y_near1 - 1.5}] [expr {$vss_x + 2.4}] [expr {$y_near1 - 0.7}]
    enb_gate $sw
}

# Load resistors: d1 and d3 to vdd
proc load_resistor {inst sizes x_col y_drain} {
    global y_tie_top
    set rq [resistor $inst rppd $sizes [expr {$x_col + 2.0}] [expr {$y_tie_top + 4.0}]]
    lassign [dict get $rq bottom] bx1 by1 bx2 by2
    set x1 $x_col
    set x2 [expr {$x_col + 1.0}]
    rect m4 $x1 $y_drain $x2 $by2
    stack $x1 [expr {$by1 - 0.6}] $x2 $by2 1 4
    rect m1 $x1 [expr {$by1 - 0.6}] $bx2 $by2
    lassign [dict get $rq top] tx1 ty1 tx2 ty2
    stack $x1 $ty1 $x2 [expr {$ty2 + 0.6}] 1 4
    rect m1 $x1 $ty1 $tx2 $ty2
    drop vdd $x1 $ty1 1.0
}

# Bias device, flipped: buses above it, m2 risers down to the trunks
proc bias_device {inst type sizes x source drain} {
    global y_cluster trunk
    set dev [mos $inst $type $sizes $x $y_cluster 1 {viasrc 0 viadrn 100}]
    set nf [dict get $dev nf]
    set y_near [expr {[dict get $dev y2]}]
    set y_far [expr {$y_near + 0.9}]
    strips $dev 1 m1 [expr {$y_near + 0.5}]
    rect m1 [expr {[dict get $dev x1] - 1.4}] $y_near [expr {[finger $dev [expr {$nf - ($nf % 2 == 0 ? 1 : 0)}]] + 0.13}] [expr {$y_near + 0.6}]
    strips $dev 0 m2 [expr {$y_far + 0.5}]
    rect m2 [expr {[finger $dev 0] - 0.1}] $y_far [expr {[dict get $dev x2] + 1.4}] [expr {$y_far + 0.6}]
    # source riser on the left, drain riser on the right, on m2
    set xs [expr {[dict get $dev x1] - 1.4}]
    stack $xs $y_near [expr {$xs + 0.6}] [expr {$y_near + 0.6}] 1 2
    lassign $trunk($source) t1 t2
    rect m2 $xs $t1 [expr {$xs + 0.6}] [expr {$y_near + 0.6}]
    rect via2 $xs $t1 [expr {$xs + 0.6}] $t2
    set xd [expr {[dict get $dev x2] + 0.8}]
    lassign $trunk($drain) t1 t2
    rect m2 $xd $t1 [expr {$xd + 0.6}] [expr {$y_far + 0.6}]
    rect via2 $xd $t1 [expr {$xd + 0.6}] $t2
    return $dev
}

# Gate strap to its trunk on m4
proc bias_gate {dev name} {
    global trunk
    set strap [gate_strap $dev 0.8]
    set x [expr {[dict get $dev cx] - 0.3}]
    lassign $trunk($name) t1 t2
    rect m4 $x $t1 [expr {$x + 0.6}] [lindex $strap 3]
    rect via3 $x [lindex $strap 1] [expr {$x + 0.6}] [lindex $strap 3]
    rect via3 $x $t1 [expr {$x + 0.6}] $t2
}

# Off NMOS as the antenna diode under a flipped bias device's gate, turned on its side
# and kept 0.35 um above the vss tie strip (pSD.j). In the turned cell the drain row is
# on top and rises on Metal2 into the gate strap, ahead of the trunks and plates, and
# the source row and the gate contact (right end) go down to the strip on Metal1.
proc antenna_mos {inst sizes dev y_tie} {
    set cx [dict get $dev cx]
    set x [expr {$cx - 0.68}]
    set y [expr {$y_tie + 0.35}]
    place $inst sg13_lv_nmos [list {*}$sizes topc 1 botc 0 viasrc 0 viadrn 100 viagate 0] $x $y
    select cell $inst
    clockwise 90
    select cell $inst
    move to [snap $x]um [snap $y]um
    select clear
    rect m1 [expr {$x + 0.25}] [expr {$y_tie - 0.2}] [expr {$x + 1.48}] [expr {$y + 0.28}]
    rect m2 [expr {$x + 0.21}] [expr {$y + 0.56}] [expr {$x + 1.15}] [expr {[dict get $dev dbot] - 0.5}]
}

# Cascode pair: lower device's drain strips and the upper's source strips meet on an m2 bar
proc cascode {lower upper x} {
    global size y_stack y_top_dev y_s1 y_x1 y_d1 bar_h near_h
    set bottom [mos $lower nmos $size($lower) $x $y_stack 1 {viasrc 0 viadrn 100}]
    set top [mos $upper nmos $size($upper) $x $y_top_dev 0 {viasrc 100 viadrn 0}]
    set nf [dict get $bottom nf]
    strips $bottom 1 m1 [expr {$y_s1 + 0.1}]
    strips $bottom 0 m2 [expr {$y_x1 + 0.1}]
    # the upper device may have more fingers than the lower one, so the bar spans both
    set x_end [expr {max([finger $bottom $nf], [finger $top [dict get $top nf]])}]
    rect m2 [expr {[finger $bottom 0] - 0.1}] $y_x1 [expr {$x_end + 0.1}] [expr {$y_x1 + $bar_h}]
    strips $top 1 m2 [expr {$y_x1 + $bar_h - 0.1}]
    strips $top 0 m1 [expr {$y_d1 + $near_h - 0.1}]
    return [list $bottom $top]
}

# Drain bus of a cascode's upper device, out to the right and down to its pad on Metal5
proc drain_bus {upper nf} {
    global y_d1 near_h source_w
    set x1 [expr {[finger $upper $nf] + 1.5}]
    set x2 [expr {$x1 + $source_w}]
    rect m1 [expr {[finger $upper 0] - 0.13}] $y_d1 $x2 [expr {$y_d1 + $near_h}]
    stack $x1 $y_d1 $x2 [expr {$y_d1 + $near_h}] 1 5
    strap $upper 0 [expr {[finger $upper 0] - 0.13}] $y_d1 $x1 [expr {$y_d1 + $near_h}]
    rect m5 $x1 1 $x2 [expr {$y_d1 + $near_h}]
    return [list $x1 $x2]
}

# Decap plates down to the trunks on Metal5 or TopMetal1
proc spine {name layer x y_from} {
    global trunk
    lassign $trunk($name) t1 t2
    if {$layer == 6} {
        rect m6 $x $t1 [expr {$x + 3.0}] $y_from
        stack $x $t1 [expr {$x + 3.0}] $t2 3 6
    } else {
        rect m5 $x $t1 [expr {$x + 3.0}] $y_from
        stack $x $t1 [expr {$x + 3.0}] $t2 3 5
    }
}

# Switch with its two buses on opposite sides, so that they never overlap and the
# fingers interleave on Metal1 only. Low bus under the device: even fingers on
# Metal1, stacked to Metal5 outside the diffusion. High bus over the gate bar:
# odd fingers rise to Metal2 only at their upper ends and cross the Metal1 gate
# bar, which leaves the device at the left end to a stack up to Metal3. The
# substrate tie sits over the high bus, or under the low bus when that is vss.
proc rf_switch {inst sizes x y {tie_side high}} {
    global switch_bus
    set dev [mos $inst nmos $sizes $x $y 0 {viasrc -10 viadrn 0 viagate 0}]
    set nf [dict get $dev nf]
    set dtop [dict get $dev dtop]
    set x1 [expr {[finger $dev 0] - 0.13}]
    set x2 [expr {[finger $dev $nf] + 0.13}]

    set low [list $x1 [expr {[dict get $dev y1] - $switch_bus}] $x2 [dict get $dev y1]]
    strips $dev 0 m1 [expr {[lindex $low 1] + 0.1}]
    stack {*}$low 1 5

    set high [list $x1 [expr {$dtop + 0.6}] $x2 [expr {$dtop + 0.6 + $switch_bus}]]
    for {set i 1} {$i <= $nf} {incr i 2} {
        set xf [finger $dev $i]
        rect m2 [expr {$xf - 0.1}] [expr {$dtop - 0.7}] [expr {$xf + 0.1}] [expr {[lindex $high 1] + 0.5}]
    }
    stack {*}$high 2 5

    set gate [list [expr {$x1 - 1.8}] [expr {$dtop - 0.3}] [expr {$x1 - 0.8}] [expr {$dtop + 0.7}]]
    rect m1 [lindex $gate 0] [expr {$dtop + 0.14}] [finger $dev 0] [expr {$dtop + 0.3}]
    stack {*}$gate 1 3

    if {$tie_side eq "high"} {
        set tie [list $x1 [expr {[lindex $high 3] + 0.6}] $x2 [expr {[lindex $high 3] + 1.4}]]
    } else {
        set tie [list $x1 [expr {[lindex $low 1] - 0.8}] $x2 [lindex $low 1]]
    }
    ptap_strip {*}$tie
    return [dict merge $dev [dict create low $low high $high gate $gate tie $tie]]
}

# Tie of a switch to a vss line on Metal3 above, up a Metal4 riser at its right end
proc tie_riser {sw name} {
    lassign [dict get $sw tie] x1 y1 x2 y2
    stack [expr {$x2 - 1.0}] $y1 $x2 $y2 1 4
    drop $name [expr {$x2 - 1.0}] $y1 1.0
}

# rppd with each end stacked to m4 in a lane beside the body: the lower end on
# the left and the upper end on the right, or the other way round if mirrored
proc resistor_lanes {inst sizes x y {mirror 0}} {
    set res [resistor $inst rppd $sizes [expr {$x + 1.5}] $y]
    set left [list $x [expr {$x + 1.0}]]
    set right [list [expr {[dict get $res x2] + 0.5}] [expr {[dict get $res x2] + 1.5}]]
    if {$mirror} {
        lassign [list $right $left] low_lane high_lane
    } else {
        lassign [list $left $right] low_lane high_lane
    }
    lassign [dict get $res bottom] bx1 by1 bx2 by2
    lassign $low_lane lx1 lx2
    set low [list $lx1 [expr {$by1 - 1.2}] $lx2 [expr {$by1 - 0.2}]]
    stack {*}$low 1 4
    foreach layer {m1 m2} {
        rect $layer [expr {min($lx1, $bx1)}] [expr {$by1 - 1.2}] [expr {max($lx2, $bx2)}] $by2
    }
    lassign [dict get $res top] tx1 ty1 tx2 ty2
    lassign $high_lane hx1 hx2
    set high [list $hx1 [expr {$ty2 + 0.2}] $hx2 [expr {$ty2 + 1.2}]]
    stack {*}$high 1 4
    foreach layer {m1 m2} {
        rect $layer [expr {min($hx1, $tx1)}] $ty1 [expr {max($hx2, $tx2)}] [expr {$ty2 + 1.2}]
    }
    return [dict merge $res [dict create low $low high $high right [expr {[lindex $right 1]}]]]
}

# Gate resistor over a switch: lower end down to the gate strap on m3
proc gate_resistor {inst sizes sw} {
    global size
    lassign [dict get $sw gate] gx1 gy1 gx2 gy2
    set tie_top [lindex [dict get $sw tie] 3]
    set res [resistor_lanes $inst $sizes $gx1 [expr {$tie_top + 2.0}]]
    lassign [dict get $res low] lx1 ly1 lx2 ly2
    rect m3 $lx1 $gy1 $lx2 $ly2
    return $res
}

# m4 from a stack to a trunk, with via3 at the trunk
proc lane_drop {name box} {
    global trunk
    lassign $box x1 y1 x2 y2
    set y [expr {[lindex $trunk($name) 0] > $y2 ? $y1 : $y2}]
    drop $name $x1 $y [expr {$x2 - $x1}]
}

# Magic writes rppd without EXTBlock (111/0): this adds it around each rppd's
# poly, grown by 0.18 um as the kit's cifoutput rule means to
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = round(0.18 / layout.dbu)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and cell.shapes(extblock).is_empty():
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))
        cell.shapes(extblock).insert(db.Region(body.bbox()).sized(grow))
layout.write(sys.argv[1])
}

# A Tcl error would otherwise leave Magic with exit status 0
if {[catch {
    load lica_core
    box 0 0 0 0

    # Cascode rows: heights of the buses between the two devices
    set near_h 1.5
    set bar_h 1.5
    set bus_gap 0.3
    set w1 [dict get $size(M1) w]
    set row_h [expr {$w1 + 0.55}]

    # Vertical positions
    set y_sig [expr {$pad + 6.0}]
    set y_tie_low [expr {$y_sig + 1.0}]
    set y_stack [expr {$y_tie_low + 2.6}]
    set y_s1 [expr {$y_stack + $row_h}]
    set y_x1 [expr {$y_s1 + $near_h + $bus_gap}]
    set y_d1 [expr {$y_x1 + $bar_h + $bus_gap}]
    set y_top_dev [expr {$y_d1 + $near_h}]
    set y_stack_top [expr {$y_top_dev + $row_h}]
    set y_tie_high [expr {$y_stack_top + 1.8}]

    # Input network columns
    set x_c1 [expr {$pad + 5.0}]
    set c1_box [mim C1 $x_c1 $y_sig]
    set x_c2 [expr {[lindex $c1_box 2] + 6.0}]
    set c2_box [mim C2 $x_c2 $y_sig]
    set x_c3 [expr {[lindex $c2_box 2] + 4.0}]
    set c3_box [mim C3 $x_c3 $y_sig]

    # M0 group: dummy, M0 over M0C, gap for vb, dummy
    set dummy_sizes [dict create w $w1 l 0.13 nf 1]
    set dummy_opts {viasrc 0 viadrn 0 viagate 0}
    set x_m0 [expr {[lindex $c3_box 2] + 4.0}]
    set dummy_w [mos_width $dummy_sizes]
    set unit_w [mos_width $size(M0)]
    set x_m0_dev [expr {$x_m0 + $dummy_w + 0.6}]
    set x_vb_col [expr {$x_m0_dev + $unit_w + 0.5}]
    set x_dummy_r [expr {$x_vb_col + 2.0}]
    set dl0 [mos DL0 nmos $dummy_sizes $x_m0 $y_stack 1 $dummy_opts]
    set dl1 [mos DL1 nmos $dummy_sizes $x_m0 $y_top_dev 0 $dummy_opts]
    set dr0 [mos DR0 nmos $dummy_sizes $x_dummy_r $y_stack 1 $dummy_opts]
    set dr1 [mos DR1 nmos $dummy_sizes $x_dummy_r $y_top_dev 0 $dummy_opts]
    set m0 [mos M0 nmos $size(M0) $x_m0_dev $y_stack 1 {viasrc 0 viadrn 100}]
    set m0c [mos M0C nmos $size(M0C) $x_m0_dev $y_top_dev 0 {viasrc 100 viadrn 0}]
    set x_m0_end [expr {[dict get $dr0 x2]}]

    # M0 over M0C: source vss on the s row, x0 bar, drain vb on the d row
    rect m1 [dict get $dl0 x1] $y_s1 [dict get $dr0 x2] [expr {$y_s1 + $near_h}]
    strips $m0 1 m1 [expr {$y_s1 + 0.1}]
    strips $m0 0 m2 [expr {$y_x1 + 0.1}]
    rect m2 [expr {[finger $m0 0] - 0.1}] $y_x1 [expr {[finger $m0 [dict get $m0 nf]] + 0.1}] [expr {$y_x1 + $bar_h}]
    strips $m0c 1 m2 [expr {$y_x1 + $bar_h - 0.1}]
    strips $m0c 0 m1 [expr {$y_d1 + $near_h - 0.1}]
    rect m1 [expr {[finger $m0c 0] - 0.13}] $y_d1 [expr {$x_vb_col + 1.2}] [expr {$y_d1 + $near_h}]
    set vb_gate [gate_strap $m0]
    set vc_gate0 [gate_strap $m0c]

    # vb column: M0C drain and M0 gate
    set vb_x1 [expr {$x_vb_col + 0.2}]
    set vb_x2 [expr {$x_vb_col + 1.2}]
    stack $vb_x1 $y_d1 $vb_x2 [expr {$y_d1 + $near_h}] 1 4
    rect m3 [lindex $vb_gate 2] [lindex $vb_gate 1] $vb_x2 [lindex $vb_gate 3]
    rect via3 $vb_x1 [lindex $vb_gate 1] $vb_x2 [lindex $vb_gate 3]

    # Channel between M0 group and M1: g1 drop on the left, s1 route on the right
    set x_ch [expr {$x_m0_end + 1.5}]
    set x_g1_1 $x_ch
    set x_g1_2 [expr {$x_ch + 2.5}]
    set x_s1_1 [expr {$x_g1_2 + 2.0}]
    set x_s1_2 [expr {$x_s1_1 + $source_w}]
    set x_m1 [expr {$x_s1_2 + 1.5}]

    # M1 under M2
    lassign [cascode M1 M2 $x_m1] m1 m2
    set nf1 [dict get $m1 nf]
    set g1_gate [gate_strap $m1]
    set vc_gate1 [gate_strap $m2]

    # s1: source bus out to the channel, then Metal5 down to its pad
    set x_m1_end [dict get $m1 x2]
    rect m1 $x_s1_1 $y_s1 [expr {[finger $m1 $nf1] + 0.13}] [expr {$y_s1 + $near_h}]
    stack $x_s1_1 $y_s1 $x_s1_2 [expr {$y_s1 + $near_h}] 1 5
    strap $m1 1 $x_s1_2 $y_s1 [expr {[finger $m1 $nf1] + 0.13}] [expr {$y_s1 + $near_h}]
    rect m5 $x_s1_1 1 $x_s1_2 [expr {$y_s1 + $near_h}]
    set s1_route [list [expr {$y_s1 + $near_h - $pad}] [expr {[finger $m1 0] - $x_s1_2}] [expr {[finger $m1 $nf1] - [finger $m1 0]}]]

    # g1: gate strap out to the channel, up to TopMetal1
    rect m3 $x_g1_1 [lindex $g1_gate 1] [lindex $g1_gate 0] [lindex $g1_gate 3]
    set g1_drop [list $x_g1_1 [expr {[lindex $g1_gate 3] - 2.5}] $x_g1_2 [lindex $g1_gate 3]]
    stack {*}$g1_drop 3 6

    # vc: straps of M2 and M0C joined on m3 across the channel
    rect m3 [lindex $vc_gate0 0] [lindex $vc_gate0 1] [lindex $vc_gate1 0] [lindex $vc_gate1 3]

    # Stage 1 ties above and below, joined by the dummy columns
    set x_tie1_1 [expr {$x_m0 - 0.5}]
    set x_tie1_2 [expr {$x_m1_end + 0.5}]
    set y_low_tie [expr {[lindex $g1_gate 1] - 1.6}]
    set y_high_tie [expr {[lindex $vc_gate1 3] + 0.8}]
    ptap_strip $x_tie1_1 $y_low_tie $x_tie1_2 [expr {$y_low_tie + 0.8}]
    ptap_strip $x_tie1_1 $y_high_tie $x_tie1_2 [expr {$y_high_tie + 0.8}]
    foreach low [list $dl0 $dr0] {
        rect m1 [dict get $low x1] $y_low_tie [dict get $low x2] [expr {$y_high_tie + 0.8}]
    }

    # d1: drain bus out to the right, Metal5 to CC and to its pad
    lassign [drain_bus $m2 $nf1] x_d1_1 x_d1_2

    # CC: bottom plate d1, top plate g3
    set x_cc [expr {$x_d1_2 + 4.0}]
    set cc_box [mim CC $x_cc $y_sig]
    rect m5 $x_d1_1 $y_d1 [expr {[lindex $cc_box 0] + 0.6}] [expr {$y_d1 + $near_h}]

    # Stage 2: g3 channel, M3 under M4
    set x_g3_1 [expr {[lindex $cc_box 2] + 2.0}]
    set x_g3_2 [expr {$x_g3_1 + 2.5}]
    set x_vss2 [expr {$x_g3_2 + 1.5}]
    set x_m3 [expr {$x_vss2 + 2.0}]
    lassign [cascode M3 M4 $x_m3] m3 m4
    set nf3 [dict get $m3 nf]
    set g3_gate [gate_strap $m3]
    set vc_gate2 [gate_strap $m4]
    set nf4 [dict get $m4 nf]
    set x_m3_end [expr {max([dict get $m3 x2], [dict get $m4 x2])}]

    # M3 source bus to vss: strapped bus, a column on the left up to the ties
    rect m1 $x_vss2 $y_s1 [expr {[finger $m3 $nf3] + 0.13}] [expr {$y_s1 + $near_h}]
    strap $m3 1 [expr {$x_vss2 + 1.0}] $y_s1 [expr {[finger $m3 $nf3] + 0.13}] [expr {$y_s1 + $near_h}]
    set x_tie2_1 [expr {$x_vss2 - 0.5}]
    set x_tie2_2 [expr {$x_m3_end + 0.5}]
    ptap_strip $x_tie2_1 $y_low_tie $x_tie2_2 [expr {$y_low_tie + 0.8}]
    ptap_strip $x_tie2_1 $y_high_tie $x_tie2_2 [expr {$y_high_tie + 0.8}]
    rect m1 $x_vss2 $y_low_tie [expr {$x_vss2 + 1.0}] [expr {$y_high_tie + 0.8}]

    # g3: CC top plate down to the M3 gate strap
    rect m3 $x_g3_1 [lindex $g3_gate 1] [lindex $g3_gate 0] [lindex $g3_gate 3]
    set g3_drop [list $x_g3_1 [expr {[lindex $g3_gate 3] - 2.5}] $x_g3_2 [lindex $g3_gate 3]]
    stack {*}$g3_drop 3 6
    lassign [plate_inner $cc_box] cc_x1 cc_y1 cc_x2 cc_y2
    rect m6 [expr {$cc_x2 - 2.0}] [lindex $g3_drop 1] $x_g3_2 [lindex $g3_drop 3]

    # d3: drain bus out to the right, Metal5 to C5 and to its pad
    lassign [drain_bus $m4 $nf4] x_d3_1 x_d3_2

    # Output match: C5 (bottom d3, top m5), SDO from m5 to mx, C6 (bottom vss, top rfout)
    set x_c5 [expr {$x_d3_2 + 4.0}]
    set c5_box [mim C5 $x_c5 $y_sig]
    rect m5 $x_d3_1 $y_d1 [expr {[lindex $c5_box 0] + 0.6}] [expr {$y_d1 + $near_h}]
    set y_switch_low [expr {$pad + 0.5 + 2 * $switch_bus + $bus_gap}]
    set sdo [rf_switch SDO $size(SDO) [expr {[lindex $c5_box 2] + 3.0}] $y_switch_low]
    set rdo [gate_resistor RDO $size(RDO) $sdo]
    set x_c6 [expr {[dict get $sdo x2] + 4.0}]
    set c6_box [mim C6 $x_c6 $y_sig]
    lassign [plate_inner $c6_box] c6_x1 c6_y1 c6_x2 c6_y2
    set c6_cy [expr {($c6_y1 + $c6_y2) / 2.0}]

    # ST2 over the rfout bar: low bus on rfout, high bus on tm. It stands 3.5 um
    # off C6 so that its tie riser clears the vss riser to the top line (M4.e).
    set y_st2 [expr {$c6_cy + $pad / 2.0 + 1.0}]
    set st2 [rf_switch ST2 $size(ST2) [expr {[lindex $c6_box 2] + 3.5}] $y_st2]
    set rt2 [gate_resistor RT2 $size(RT2) $st2]

    # Core width: the bottom row ends in ST2, the decoupling rows in the decode
    # RC, two risers, RH and SH; the tm line runs down the right edge
    set lower_row 0.0
    foreach name {CD1 CD2 CVB CVC CDA CDB} {
        set lower_row [expr {$lower_row + [lindex [mim_units $name] 0] + 4.2}]
    }
    set upper_row [expr {[dict get $size(RD) w] + 5.0}]
    foreach name {CD3 CD4 CD5} {
        set upper_row [expr {$upper_row + [lindex [mim_units $name] 0] + 4.2}]
    }
    set x_riser [expr {[lindex $c2_box 2] + 3.0 + $lower_row}]
    set x_rh [expr {$x_riser + 4.0}]
    set x_sh [expr {$x_rh + 5.5}]
    set x_core [expr {max([dict get $st2 x2] + 3.0 + $tm_w, $x_sh + [mos_width $size(SH)] + 2.0 + $pad)}]
    set x_core [expr {max($x_core, [lindex $c2_box 2] + 3.0 + $upper_row)}]
    set x_tm [expr {$x_core - $tm_w}]

    # Input network wiring
    lassign [plate_inner $c1_box] c1_x1 c1_y1 c1_x2 c1_y2
    lassign [plate_inner $c2_box] c2_x1 c2_y1 c2_x2 c2_y2
    lassign [plate_inner $c3_box] c3_x1 c3_y1 c3_x2 c3_y2
    set c1_cy [expr {($c1_y1 + $c1_y2) / 2.0}]
    # t0: pad at the left edge to the C1 top plates
    rect m6 0 [expr {$c1_cy - $pad / 2.0}] [expr {($c1_x1 + $c1_x2) / 2.0 + 4.0}] [expr {$c1_cy + $pad / 2.0}]
    pin t0 m7 0 [expr {$c1_cy - $pad / 2.0}] $pad [expr {$c1_cy + $pad / 2.0}]
    rect via6 0.5 [expr {$c1_cy - $pad / 2.0 + 0.5}] [expr {$pad - 0.5}] [expr {$c1_cy + $pad / 2.0 - 0.5}]

    # t1, t2: bottom plates straight down
    set c1_cx [expr {([lindex $c1_box 0] + [lindex $c1_box 2]) / 2.0}]
    set c2_cx [expr {([lindex $c2_box 0] + [lindex $c2_box 2]) / 2.0}]
    rect m5 [expr {$c1_cx - 4}] 1 [expr {$c1_cx + 4}] [expr {[lindex $c1_box 1] + 0.6}]
    coil_pad t1 $c1_cx 5
    rect m5 [expr {$c2_cx - 4}] 1 [expr {$c2_cx + 4}] [expr {[lindex $c2_box 1] + 0.6}]
    coil_pad t2 $c2_cx 5

    # g1 on TopMetal1: C2 and C3 top plates to the drop in the channel
    set g1_y1 [lindex $g1_drop 1]
    set g1_y2 [expr {[lindex $g1_drop 3]}]
    rect m6 [expr {$c2_x2 - 2.0}] $g1_y1 $x_g1_2 $g1_y2

    # s1: C3 bottom plate down, then along the bottom on Metal5
    set s1_cx [expr {($x_s1_1 + $x_s1_2) / 2.0}]
    rect m5 [lindex $c3_box 0] 1 [expr {[lindex $c3_box 0] + 3.0}] [expr {[lindex $c3_box 1] + 0.6}]
    rect m5 [lindex $c3_box 0] 1 $x_s1_2 [expr {1 + $source_w}]
    coil_pad s1 $s1_cx 5
    coil_pad d1 [expr {($x_d1_1 + $x_d1_2) / 2.0}] 5
    coil_pad d3 [expr {($x_d3_1 + $x_d3_2) / 2.0}] 5

    # m5: C5 top plate to the SDO high bus; mx: SDO low bus down to its pad
    lassign [plate_inner $c5_box] c5_x1 c5_y1 c5_x2 c5_y2
    lassign [dict get $sdo high] nx1 ny1 nx2 ny2
    stack $nx1 $ny1 [expr {$nx1 + 3.0}] $ny2 5 6
    rect m6 [expr {$c5_x2 - 2.0}] $ny1 [expr {$nx1 + 3.0}] [expr {[lindex $c5_box 1] + 2.0}]
    set sdo_cx [dict get $sdo cx]
    lassign [dict get $sdo low] fx1 fy1 fx2 fy2
    rect m5 [expr {$sdo_cx - 4}] [expr {$pad - 1.0}] [expr {$sdo_cx + 4}] [expr {$fy1 + 0.5}]
    coil_pad mx $sdo_cx 5

    # ST2: low bus onto the rfout bar, high bus out to the tm line. TopMetal1
    # grows 0.5 um round a stack, so the stack stops short of the edge.
    lassign [dict get $st2 low] fx1 fy1 fx2 fy2
    stack $fx1 $fy1 $fx2 $fy2 5 6
    lassign [dict get $st2 high] nx1 ny1 nx2 ny2
    stack $nx2 $ny1 $x_core $ny2 3 5
    stack [expr {$x_tm - 0.5}] $ny1 [expr {$x_core - 0.5}] $ny2 5 7
    set y_tm_low $ny1

    # rfout: C6 top plate to the right edge
    rect m6 [expr {$c6_x2 - 2.0}] [expr {$c6_cy - $pad / 2.0}] $x_core [expr {$c6_cy + $pad / 2.0}]
    pin rfout m7 [expr {$x_core - $pad}] [expr {$c6_cy - $pad / 2.0}] $x_core [expr {$c6_cy + $pad / 2.0}]
    rect via6 [expr {$x_core - $pad + 0.5}] [expr {$c6_cy - $pad / 2.0 + 0.5}] [expr {$x_core - 0.5}] [expr {$c6_cy + $pad / 2.0 - 0.5}]

    # Trunks on m3 above the signal row
    set y_sig_top [expr {max([lindex $cc_box 3], [lindex $c5_box 3], $y_high_tie + 30.0,
        [lindex [dict get $rdo high] 3] + 1.0, [lindex [dict get $rt2 high] 3] + 1.0)}]
    set trunk_x1 [expr {[lindex $c2_box 2] + 3.0}]
    set trunk_x2 $x_core
    set y_trunk [expr {$y_sig_top + 3.0}]
    set trunk_names {vss vdd vb vc enb eni ton bypn tonb n1a n1b n4a n4b bypnd bypd en byp iref}
    foreach name $trunk_names {
        set height [expr {$name in {vss vdd} ? 5.0 : 1.0}]
        set trunk($name) [list $y_trunk [expr {$y_trunk + $height}]]
        rect m3 $trunk_x1 $y_trunk $trunk_x2 [expr {$y_trunk + $height}]
        set y_trunk [expr {$y_trunk + $height + 1.0}]
    }
    foreach name {vss vdd en byp iref} {
        pin $name m3 [expr {$trunk_x2 - 2.0}] [lindex $trunk($name) 0] $trunk_x2 [lindex $trunk($name) 1]
    }

    # vb column and vc straps
    drop vb $vb_x1 [lindex $vb_gate 1] 1.0
    set x_vc1 [expr {[dict get $m2 cx] - 0.4}]
    drop vc $x_vc1 [lindex $vc_gate1 1]
    rect via3 $x_vc1 [lindex $vc_gate1 1] [expr {$x_vc1 + 0.8}] [lindex $vc_gate1 3]
    set x_vc2 [expr {[dict get $m4 cx] - 0.4}]
    drop vc $x_vc2 [lindex $vc_gate2 1]
    rect via3 $x_vc2 [lindex $vc_gate2 1] [expr {$x_vc2 + 0.8}] [lindex $vc_gate2 3]

    # Stage ties to the vss trunk; M3's source current comes this way too
    set y_tie_top [expr {$y_high_tie + 0.8}]
    foreach x [list [expr {$x_m1 + 3.0}] [expr {$x_m3 + 3.0}]] {
        stack $x $y_high_tie [expr {$x + 3.0}] $y_tie_top 1 4
        drop vss $x $y_high_tie 3.0
    }
    stack $x_vss2 $y_s1 [expr {$x_vss2 + 1.0}] $y_tie_top 1 4
    rect m4 $x_vss2 $y_high_tie [expr {$x_m3 + 3.0}] $y_tie_top

    gate_bias G1 $x_g1_1 [lindex $g1_drop 1] $size(RG1) $size(SG1)
    gate_bias G3 $x_g3_1 [lindex $g3_drop 1] $size(RG2) $size(SG3)

    # x1 pull-down SX1 in the gap before CC. x1 is an RF node, so it reaches
    # SX1 on a narrow Metal2 spur off the bar's right end, kept low under the d1 column.
    set sx [mos SX1 nmos $size(SX1) [expr {$x_d1_2 + 1.0}] [expr {$y_x1 + $bar_h + 0.4}] 0 {viasrc 0 viadrn 100}]
    set y_spur [expr {$y_x1 + 0.2}]
    rect m2 [finger $m1 $nf1] $y_spur [expr {[finger $sx 0] + 0.1}] [expr {$y_spur + 0.3}]
    strips $sx 0 m2 $y_spur
    set x_source [finger $sx 1]
    set x_sx_tie [expr {$x_source + 0.8}]
    ptap_strip $x_sx_tie [dict get $sx y1] [expr {$x_sx_tie + 1.0}] $y_tie_top
    rect m1 [expr {$x_source - 0.13}] [expr {[dict get $sx dbot] + 0.2}] $x_sx_tie [expr {[dict get $sx dtop] - 0.2}]
    # source tie joined to the stage's upper tie
    rect m1 $x_tie1_2 $y_high_tie $x_sx_tie $y_tie_top
    enb_gate $sx

    load_resistor RQ $size(RQ) $x_d1_1 $y_d1
    load_resistor RQ2 $size(RQ2) $x_d3_1 $y_d1
    lane_drop eni [dict get $rdo high]
    lane_drop ton [dict get $rt2 high]
    tie_riser $sdo vss
    tie_riser $st2 vss

    # C6 bottom plate to vss
    rect m5 [lindex $c6_box 0] [lindex $c6_box 3] [expr {[lindex $c6_box 0] + 3.0}] [expr {[lindex $c6_box 3] + 4.0}]
    set x_c6v [lindex $c6_box 0]
    stack $x_c6v [expr {[lindex $c6_box 3] + 2.0}] [expr {$x_c6v + 3.0}] [expr {[lindex $c6_box 3] + 4.0}] 4 5
    drop vss $x_c6v [expr {[lindex $c6_box 3] + 2.0}] 3.0

    # Bias and mode decode above the trunks: flipped devices with risers down
    set y_cluster [expr {$y_trunk + 3.0}]

    # name type source drain gate
    set bias_list {
        MN1A nmos n1a enb en
        MN1B nmos n1b n1a bypn
        MN1C nmos vss n1b bypnd
        MN2 nmos vss eni enb
        MN3 nmos vss bypn byp
        MN4A nmos n4a tonb en
        MN4B nmos n4b n4a byp
        MN4C nmos vss n4b bypd
        MN5 nmos vss ton tonb
        SRN nmos vb iref eni
        SVC nmos vss vc enb
        SVB nmos vss vb enb
        MP1A pmos vdd enb en
        MP1B pmos vdd enb bypn
        MP1C pmos vdd enb bypnd
        MP2 pmos vdd eni enb
        MP3 pmos vdd bypn byp
        MP4A pmos vdd tonb en
        MP4B pmos vdd tonb byp
        MP4C pmos vdd tonb bypd
        MP5 pmos vdd ton tonb
        SRP pmos iref vb enb
        SC pmos vdd vc enb
    }
    set x_bias [expr {$trunk_x1 + 3.0}]
    set nmos_x1 $x_bias
    set previous nmos
    foreach {inst type source drain gate} $bias_list {
        if {$type ne $previous} {
            set nmos_x2 [expr {$x_bias - 1.0}]
            set x_bias [expr {$x_bias + 4.0}]
            set pmos_x1 $x_bias
            set previous $type
        }
        set dev [bias_device $inst $type $size($inst) [expr {$x_bias + 1.6}] $source $drain]
        bias_gate $dev $gate
        set bias($inst) $dev
        set x_bias [expr {[dict get $dev x2] + 3.2}]
    }
    set pmos_x2 $x_bias
    set y_bias_low [expr {$y_cluster - 2.6}]
    set x_tie [expr {$nmos_x1 - 2.0}]
    ptap_strip $x_tie $y_bias_low $nmos_x2 [expr {$y_bias_low + 0.8}]
    # antenna protection of bypd and bypnd
    antenna_mos MDA1 $size(MDA1) $bias(MN4C) [expr {$y_bias_low + 0.8}]
    antenna_mos MDA2 $size(MDA2) $bias(MN1C) [expr {$y_bias_low + 0.8}]
    stack $x_tie $y_bias_low [expr {$x_tie + 0.6}] [expr {$y_bias_low + 0.8}] 1 2
    rect m2 $x_tie [lindex $trunk(vss) 0] [expr {$x_tie + 0.6}] [expr {$y_bias_low + 0.8}]
    rect via2 $x_tie [lindex $trunk(vss) 0] [expr {$x_tie + 0.6}] [lindex $trunk(vss) 1]
    rect nwell [expr {$pmos_x1 - 1.0}] [expr {$y_bias_low - 0.6}] [expr {$pmos_x2 - 1.5}] [expr {$y_cluster + 4.0}]
    ntap_strip $pmos_x1 $y_bias_low [expr {$pmos_x2 - 2.5}] [expr {$y_bias_low + 1.0}]
    stack $pmos_x1 $y_bias_low [expr {$pmos_x1 + 0.6}] [expr {$y_bias_low + 1.0}] 1 2
    rect m2 $pmos_x1 [lindex $trunk(vdd) 0] [expr {$pmos_x1 + 0.6}] [expr {$y_bias_low + 1.0}]
    rect via2 $pmos_x1 [lindex $trunk(vdd) 0] [expr {$pmos_x1 + 0.6}] [lindex $trunk(vdd) 1]

    # Decoupling beside the input network, above the bias cluster: a row on vss
    # (CD1, CD2, CVB, CVC) and above it RD and the caps on nd (CD3 to CD5)
    set x_dec0 $trunk_x1
    set y_dec [expr {$y_cluster + 10.0}]
    set x_dec $x_dec0
    foreach name {CD1 CD2 CVB CVC CDA CDB} {
        set cap($name) [mim $name $x_dec $y_dec]
        set x_dec [expr {[lindex $cap($name) 2] + 3.0}]
    }
    set y_dec2 [expr {[lindex $cap(CD1) 3] + 3.0}]
    set rd [resistor RD rsil $size(RD) [expr {$x_dec0 + 2.0}] [expr {$y_dec2 + 20.0}]]
    set x_dec [expr {[dict get $rd x2] + 3.0}]
    foreach name {CD3 CD4 CD5} {
        set cap($name) [mim $name $x_dec $y_dec2]
        set x_dec [expr {[lindex $cap($name) 2] + 3.0}]
    }
    set y_dec_top [expr {max([lindex $cap(CD3) 3], [lindex $c1_box 3], [lindex $c2_box 3])}]

    # vdd top plates joined on TopMetal1 through the middle of each row, and between rows
    set y_mid [expr {$y_dec + [lindex [mim_units CD1] 0] / 2.0 - 1.4}]
    rect m6 [lindex $cap(CD1) 0] $y_mid [lindex $cap(CD2) 2] [expr {$y_mid + 4.0}]
    set y_mid2 [expr {$y_dec2 + [lindex [mim_units CD3] 0] / 2.0 - 1.4}]
    rect m6 [lindex $cap(CD3) 0] $y_mid2 [lindex $cap(CD5) 2] [expr {$y_mid2 + 4.0}]
    set x_join [expr {[lindex $cap(CD3) 0] + 10.0}]
    rect m6 $x_join $y_mid [expr {$x_join + 4.0}] [expr {$y_mid2 + 4.0}]

    # nd bottom plates joined on Metal5 along the lower edge of the upper row
    rect m5 [lindex $cap(CD3) 0] $y_dec2 [lindex $cap(CD5) 2] [expr {$y_dec2 + 3.0}]

    # RD: stacks clear of the resistor's own terminal vias; nd to CD3, vss down to CD1
    lassign [dict get $rd top] rx1 ry1 rx2 ry2
    rect m1 $rx1 $ry1 $rx2 [expr {$ry2 + 2.5}]
    stack $rx1 [expr {$ry2 + 0.5}] $rx2 [expr {$ry2 + 2.5}] 1 5
    rect m5 $rx1 [expr {$ry2 + 0.5}] [expr {[lindex $cap(CD3) 0] + 1.0}] [expr {$ry2 + 2.5}]
    lassign [dict get $rd bottom] rx1 ry1 rx2 ry2
    rect m1 $rx1 [expr {$ry1 - 2.5}] $rx2 $ry2
    stack $rx1 [expr {$ry1 - 2.5}] $rx2 [expr {$ry1 - 0.5}] 1 5
    rect m5 $rx1 [expr {[lindex $cap(CD1) 3] - 1.0}] $rx2 [expr {$ry1 - 0.5}]

    # SH at the end of the lower row: low bus on the vss rail, high bus out to the tm line
    set sh [rf_switch SH $size(SH) $x_sh [expr {$y_dec + $switch_bus}] low]
    lassign [dict get $sh high] nx1 ny1 nx2 ny2
    stack $nx2 $ny1 $x_core $ny2 3 5
    stack [expr {$x_tm - 0.5}] $ny1 [expr {$x_core - 0.5}] $ny2 5 7
    set tm_cy [expr {($ny1 + $ny2) / 2.0}]
    pin tm m7 [expr {$x_core - $pad}] [expr {$tm_cy - $pad / 2.0}] $x_core [expr {$tm_cy + $pad / 2.0}]
    lassign [dict get $sh gate] gx1 gy1 gx2 gy2
    set rh [resistor_lanes RH $size(RH) $x_rh [expr {$gy1 + 1.155}] 1]
    lassign [dict get $rh low] lx1 ly1 lx2 ly2
    rect m3 $lx1 $gy1 [expr {$gx1 + 1.0}] [expr {$gy1 + 1.0}]
    lane_drop bypn [dict get $rh high]

    # vss bottom plates joined on Metal5 along the lower edge of the lower row, on to SH
    rect m5 [lindex $cap(CD1) 0] $y_dec [expr {[lindex [dict get $sh low] 0] + 1.0}] [expr {$y_dec + 3.0}]

    spine vss 5 [expr {[lindex $cap(CD2) 0] + 10.0}] [expr {$y_dec + 3.0}]
    spine vdd 6 [expr {[lindex $cap(CD2) 0] + 20.0}] [expr {$y_dec + 3.0}]
    spine vb 6 [expr {[lindex $cap(CVB) 0] + 10.0}] [expr {$y_dec + 3.0}]
    spine vc 6 [expr {[lindex $cap(CVC) 0] + 10.0}] [expr {$y_dec + 3.0}]
    spine bypnd 6 [expr {[lindex $cap(CDA) 0] + 10.0}] [expr {$y_dec + 3.0}]
    spine bypd 6 [expr {[lindex $cap(CDB) 0] + 10.0}] [expr {$y_dec + 3.0}]
    foreach name {CD2 CVB CVC CDA CDB} {
        set cx [expr {[lindex $cap($name) 0] + ($name eq "CD2" ? 20.0 : 10.0)}]
        rect m6 $cx [expr {$y_dec + 0.6}] [expr {$cx + 3.0}] [expr {$y_dec + 3.0}]
    }

    # Decode delays: RDA and RDB above their caps, both ends down to the trunks
    foreach {name below low high} {RDA CDA bypn bypnd RDB CDB byp bypd} {
        set res [resistor_lanes $name $size($name) [expr {[lindex $cap($below) 0] + 2.0}] [expr {[lindex $cap($below) 3] + 3.0}]]
        lane_drop $low [dict get $res low]
        lane_drop $high [dict get $res high]
    }

    # Input switches above C1, on one rfin bus from the pad: SDI to t0, ST1 to tm
    set y_top_switch [expr {max([lindex $c1_box 3], [lindex $c2_box 3]) + 2.5 + $switch_bus}]
    set sdi [rf_switch SDI $size(SDI) [expr {$pad + 3.0}] $y_top_switch]
    set st1 [rf_switch ST1 $size(ST1) [expr {max([dict get $sdi x2], $c1_cx + 4.0) + 3.0}] $y_top_switch]
    lassign [dict get $sdi low] ax1 ay1 ax2 ay2
    lassign [dict get $st1 low] bx1 by1 bx2 by2
    stack $ax2 $ay1 $bx1 $ay2 3 5
    set py1 [expr {($ay1 + $ay2 - $pad) / 2.0}]
    pin rfin m7 0 $py1 $pad [expr {$py1 + $pad}]
    stack 0.5 [expr {$py1 + 0.5}] [expr {$pad - 0.5}] [expr {$py1 + $pad - 0.5}] 3 7
    stack [expr {$pad - 0.5}] $ay1 $ax1 $ay2 3 5

    # t0: SDI high bus onto the C1 top plates
    lassign [dict get $sdi high] fx1 fy1 fx2 fy2
    rect m5 $fx2 $fy1 [expr {max($fx2, $c1_cx + 4.0)}] $fy2
    stack [expr {$c1_cx - 4.0}] $fy1 [expr {$c1_cx + 4.0}] $fy2 5 6
    rect m6 [expr {$c1_cx - 4.0}] [expr {[lindex $c1_box 3] - 2.0}] [expr {$c1_cx + 4.0}] $fy2

    # tm: ST1 high bus up to the line along the top edge, down the right edge to ST2
    lassign [dict get $st1 high] fx1 fy1 fx2 fy2
    set x_tm_left [expr {$fx2 + 2.0}]
    set y_tm1 [expr {$y_dec_top + 3.0}]
    set y_tm2 [expr {$y_tm1 + $tm_w}]
    rect m5 $fx2 $fy1 [expr {$x_tm_left + $tm_w}] $fy2
    stack $x_tm_left $fy1 [expr {$x_tm_left + $tm_w}] $fy2 5 7
    rect m7 $x_tm_left $fy1 [expr {$x_tm_left + $tm_w}] $y_tm2
    rect m7 $x_tm_left $y_tm1 $x_core $y_tm2
    rect m7 $x_tm $y_tm_low $x_core $y_tm2

    # eni and ton: gate resistors up to lines along the top edge, fed by risers
    # beside the decode RC
    set rdi [gate_resistor RDI $size(RDI) $sdi]
    set rt1 [gate_resistor RT1 $size(RT1) $st1]
    set y_line [expr {max([lindex [dict get $rdi high] 3], [lindex [dict get $rt1 high] 3], $y_tm2) + 2.0}]
    set trunk(top_eni) [list $y_line [expr {$y_line + 1.0}]]
    set trunk(top_ton) [list [expr {$y_line + 2.0}] [expr {$y_line + 3.0}]]
    set trunk(top_vss) [list [expr {$y_line + 4.0}] [expr {$y_line + 5.0}]]
    foreach {name x} [list eni $x_riser ton [expr {$x_riser + 2.0}] vss [expr {$x_riser - 2.0}]] {
        lassign $trunk($name) t1 t2
        lassign $trunk(top_$name) u1 u2
        rect m3 [expr {$pad + 1.0}] $u1 [expr {$x + 1.0}] $u2
        rect m4 $x $t1 [expr {$x + 1.0}] $u2
        rect via3 $x $t1 [expr {$x + 1.0}] $t2
        rect via3 $x $u1 [expr {$x + 1.0}] $u2
    }
    lane_drop top_eni [dict get $rdi high]
    lane_drop top_ton [dict get $rt1 high]
    tie_riser $sdi top_vss
    tie_riser $st1 top_vss
    set y_top [expr {[lindex $trunk(top_vss) 1] + 1.0}]

    # Write the GDS
    select top cell
    set gds_dir [file join [pwd] build gds]
    file mkdir $gds_dir
    set gds_file [file join $gds_dir lica_core.gds]
    if {[catch {gds write $gds_file} message]} {
        fail "gds write: $message"
    }

    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python -c $extblock $gds_file} message]} {
        fail "EXTBlock: $message"
    }
    puts "lica_core: [snap $x_core] x [snap $y_top] um"
    lassign $s1_route s1_down s1_across s1_fingers
    puts "s1 route: Metal5 $source_w um wide, [snap $s1_down] um from the pad edge to the source bus;\
        bus $near_h um wide (Metal1, Metal3 to Metal5), [snap $s1_across] um to the first finger, [snap $s1_fingers] um along the fingers"
} message]} {
    fail $message
}
quit -noprompt
