# device sizes
set L_MIN     0.15
set L_SW      0.18
set W_HEAD    600  ; set NF_HEAD 60
set W_M1      302  ; set NF_M1   30
set W_DAMP    100  ; set NF_DAMP 10
set W_M2      102  ; set NF_M2   10
set W_FOOT    600  ; set NF_FOOT 60
set FIX_UNIT  12.4
set N_FIXP    5
set N_FIXN    11
set N_KICK    3
set TRIM_UNIT 9.7
set TRIM_BITS {1 2 4}
set TSW_W     {14 28 56}
set TSW_NF    {2 4 6}
set BIAS_W    0.42 ; set BIAS_L 1
set INVN_W    0.42 ; set INVP_W 0.84

# floorplan
set FIX_COLS  2
set RAIL_W    10.0
set RAIL_WB   4.0
set BAND      4.0
set GAP_PN    1.5
set OUT [expr {[info exists env(TX_CORE_GDS)] ? $env(TX_CORE_GDS) : "build/gds/tx_core.gds"}]

crashbackups stop
drc off
set U [cif scale out]

# drawing helpers
proc sn {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { return "[format %.3f [sn $v]]um" }
proc bx {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc via {kind x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; sky130::${kind}_draw }
proc pin {name layer x y} { bx [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; label $name c $layer }
proc plate {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    via via2 [expr {min($x1,$x2)+0.1}] [expr {min($y1,$y2)+0.1}] [expr {max($x1,$x2)-0.1}] [expr {max($y1,$y2)-0.1}]
}

# mirrored to side s (-1 tank_p, 1 tank_n)
proc srect {s layer x1 y1 x2 y2} { rect $layer [expr {$s*$x1}] $y1 [expr {$s*$x2}] $y2 }
proc svia {s kind x1 y1 x2 y2} {
    set a [expr {$s*$x1}]; set b [expr {$s*$x2}]
    via $kind [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}
proc splate {s x1 y1 x2 y2} { plate [expr {min($s*$x1,$s*$x2)}] $y1 [expr {max($s*$x1,$s*$x2)}] $y2 }

# transistors from the kit's generator
# gx and gy are the half sizes of the guard ring's centre line and p is the stripe pitch. Gate
# pads sit 0.51 inside the ring, at the bottom on even fingers and at the top on odd ones.
proc mos {name kind w l nf {extra {}}} {
    load $name
    set wf [expr {round(100.0 * $w / $nf) / 100.0}]
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [list w $wf l $l nf $nf] $extra]
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
    set fb [property FIXED_BBOX]
    set gx [expr {[lindex $fb 2] * $::U}]
    set gy [expr {[lindex $fb 3] * $::U}]
    load tx_core
    return [dict create name $name kind $kind w $wf l $l nf $nf gx $gx gy $gy p [sn [expr {(2*$gx - 1.14) / $nf}]]]
}
proc place {d x y {orient 0}} { getcell [dict get $d name] $orient child 0 0 parent [um $x] [um $y] }
proc stripe_x {d k x0} { expr {$x0 + ($k - [dict get $d nf] / 2.0) * [dict get $d p]} }
proc finger_x {d j x0} { expr {$x0 + ($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]} }
proc pad_y {d top y0} { expr {$y0 + ($top ? 1 : -1) * ([dict get $d gy] - 0.51)} }

# gate pad strap, widened toward the ring by ext except next to a supply band's metal1,
# which needs 0.28 of space
proc strap {d top y0 x1 x2 {ext 0.14}} {
    set y [pad_y $d $top $y0]
    if {$top} { rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115+$ext}] } else { rect m1 $x1 [expr {$y-0.115-$ext}] $x2 [expr {$y+0.115}] }
}

# stripe vias
# stripes of parity upper take the upper half. Drains get the odd stripes, which are the fewer,
# as the schematics' ad and pd assume.
proc stripe_vias {d x0 y0 {upper 0}} {
    set h [expr {[dict get $d w] / 2.0}]
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        set x [stripe_x $d $k $x0]
        if {$k % 2 == $upper} { via via1 [expr {$x-0.13}] [expr {$y0+0.3}] [expr {$x+0.13}] [expr {$y0+$h-0.1}] } \
        else                  { via via1 [expr {$x-0.13}] [expr {$y0-$h+0.1}] [expr {$x+0.13}] [expr {$y0-0.3}] }
    }
}

# MIM units from the kit's generator
# cx and cy locate the capm centre in the cell. The generator brings the bottom plate up to a
# metal4 strip 1.16 to 1.64 right of the capm.
proc mim {name a} {
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $a l $a]]
    set fb [property FIXED_BBOX]
    load tx_core
    return [dict create name $name a $a cx [expr {[lindex $fb 0] * $::U + 0.2}] cy [expr {([lindex $fb 1] + [lindex $fb 3]) * $::U / 2}]]
}

# unit placed by its capm centre
# a dummy's top plate is tied to its bottom plate, which is on vss.
proc unit {u s x y role} {
    set a [dict get $u a]
    place $u [expr {$s * ($x - [dict get $u cx] - $a/2.0)}] [expr {$y - [dict get $u cy]}] [expr {$s > 0 ? 0 : "h"}]
    set h [expr {$a / 2.0}]
    if {$role eq "D"} {
        srect $s m4 [expr {$x+$h-0.5}] [expr {$y-2}] [expr {$x+$h+1.3}] [expr {$y+2}]
    } else {
        svia $s via4 [expr {$x-1.2}] [expr {$y-1.2}] [expr {$x+1.2}] [expr {$y+1.2}]
    }
}

# bottom plates of one net joined
proc join3 {s a x1 y1 x2 y2} {
    set h [expr {$a / 2.0}]
    if {$y1 == $y2} { srect $s m3 [expr {$x1+$h}] [expr {$y1-$h-0.2}] [expr {$x2-$h}] [expr {$y1+$h+0.2}] } \
    else            { srect $s m3 [expr {$x1-$h-0.2}] [expr {$y2+$h}] [expr {$x1+$h+1.66}] [expr {$y1-$h}] }
}

# metal5 spines over the active units
# each column gets a spine and only the top active row a strap to the rail, because a strap
# over every row adds tank capacitance to the vss metal3 between the units.
proc spines {s role nrows ncols px h y0 py} {
    global XT XBK
    set top -1
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $ncols} {incr c} {
            if {[dict get $role $r,$c] ne "D"} {
                if {$top < 0} { set top $r }
                set last($c) $r
            }
        }
    }
    set ytop [expr {$y0 - $top * $py}]
    srect $s m5 [expr {$XT + 0.7}] [expr {$ytop-1.5}] [expr {$XBK - 0.3}] [expr {$ytop+1.5}]
    for {set c 0} {$c < $ncols} {incr c} {
        for {set r $top} {$r <= $last($c)} {incr r} {
            if {[dict get $role $r,$c] eq "D"} { error "a dummy at row $r, column $c lies under a spine" }
        }
        set x [expr {$XT + 0.2 + $c * $px + $h}]
        srect $s m5 [expr {$x-1.5}] [expr {$y0 - $last($c) * $py - 1.5}] [expr {$x+1.5}] [expr {$ytop+1.5}]
    }
}

load tx_core

# stack devices
# devices of one well share a guard-ring side, and the lower one draws no contacts on it.
set head [mos tx_core_head pfet $W_HEAD $L_SW $NF_HEAD {viagt 100}]
set m1   [mos tx_core_m1   pfet $W_M1   $L_MIN $NF_M1 {gtc 0}]
set dampp [mos tx_core_dampp nfet $W_DAMP $L_MIN $NF_DAMP]
set dampn [mos tx_core_dampn nfet $W_DAMP $L_MIN $NF_DAMP {gtc 0}]
set m2   [mos tx_core_m2   nfet $W_M2   $L_MIN $NF_M2 {gtc 0}]
set foot [mos tx_core_foot nfet $W_FOOT $L_SW $NF_FOOT {gtc 0 viagb 100}]
set yH 0.0
set yM1 [expr {$yH - [dict get $head gy] - [dict get $m1 gy]}]
set yDp [expr {$yM1 - [dict get $m1 gy] - $GAP_PN - [dict get $dampp gy]}]
set yDn [expr {$yDp - [dict get $dampp gy] - [dict get $dampn gy]}]
set yM2 [expr {$yDn - [dict get $dampn gy] - [dict get $m2 gy]}]
set yF  [expr {$yM2 - [dict get $m2 gy] - [dict get $foot gy]}]
# the damping switches take their drains from the tank plates beside them and their sources
# from the vss plate between them
foreach {d y upper} [list $head $yH 0 $m1 $yM1 0 $dampp $yDp 1 $dampn $yDn 0 $m2 $yM2 1 $foot $yF 1] {
    place $d 0 $y
    stripe_vias $d 0 $y $upper
}
set XC  [sn [expr {max([dict get $head gx], [dict get $foot gx]) + 1.3}]]
set XM1 [sn [expr {[dict get $m1 gx] + 1.3}]]
set XM2 [sn [expr {max([dict get $m2 gx], [dict get $dampn gx]) + 1.3}]]
set XMD [sn [expr {[dict get $dampp gx] + 1.3}]]
set yTop [expr {$yH + [dict get $head gy] + $BAND}]
set yVss [expr {$yF - [dict get $foot gy] - $BAND}]

# bank devices
set nbits [llength $TRIM_BITS]
set bias [mos tx_core_bias nfet $BIAS_W $BIAS_L 1 {grc 0}]
set invn [mos tx_core_invn nfet $INVN_W $L_MIN 1 {viagl 100}]
set invp [mos tx_core_invp pfet $INVP_W $L_MIN 1 {viagl 100}]
set sws {}
for {set b 0} {$b < $nbits} {incr b} {
    lappend sws [mos tx_core_sw$b nfet [lindex $TSW_W $b] $L_MIN [lindex $TSW_NF $b] {viagt 100}]
}
set tunit [mim tx_core_trim $TRIM_UNIT]
set funit [mim tx_core_fix $FIX_UNIT]

# bank centre lines
set INV_PITCH 5.0
set xis {}
for {set b 0} {$b < $nbits} {incr b} { lappend xis [expr {($b - ($nbits - 1) / 2.0) * $INV_PITCH}] }
set xlast [lindex $xis end]
set SPINE [list [expr {$xlast - 0.6}] [expr {$xlast + 2.4}]]
set XLINES [expr {$xlast + 2.4 + 0.5}]
set wsw 0
foreach d $sws { set wsw [expr {max($wsw, 2 * [dict get $d gx])}] }
set XT [sn [expr {$XLINES + 2.2 + $wsw + 2 * [dict get $bias gx]}]]

# trim array rows
# the bits run largest first between two dummy rows, and an odd unit count ends beside a dummy.
set TCOLS 2
set rows {D}
for {set b [expr {$nbits - 1}]} {$b >= 0} {incr b -1} {
    for {set k 0} {$k < ([lindex $TRIM_BITS $b] + 1) / 2} {incr k} { lappend rows $b }
}
lappend rows D
set PX_T [expr {$TRIM_UNIT + 3.2}]
set PY_T [expr {$TRIM_UNIT + 2.0}]
for {set b 0} {$b < $nbits} {incr b} {
    set n [llength [lsearch -all $rows $b]]
    set PY_T [expr {max($PY_T, (2 * [dict get [lindex $sws $b] gy] + 1.6) / $n)}]
}
set PY_T [sn $PY_T]

# fixed array
# the kick units take the top of the outer column on both sides, so the two arrays stay mirror
# images. Fixed units follow, and dummies fill the spare places on the tank_p side.
set PX_F [expr {$FIX_UNIT + 3.2}]
set PY_F [expr {$FIX_UNIT + 2.0}]
set places [expr {max($N_FIXP, $N_FIXN) + $N_KICK}]
set FROWS [expr {($places + $FIX_COLS - 1) / $FIX_COLS}]
if {$N_KICK >= $FROWS} { error "the kick units need a row of units below them" }

# array edges, rails and kick lines
set xTout [expr {$XT + 0.2 + ($TCOLS - 1) * $PX_T + $TRIM_UNIT + 1.66}]
set xFout [expr {$XT + 0.2 + ($FIX_COLS - 1) * $PX_F + $FIX_UNIT + 1.66}]
set XVS [sn [expr {$xTout + 0.4}]]
set XR  [sn [expr {max($XVS + 1.5, $xFout, $XC + 4.0) + 1.0}]]
set XE  [expr {$XR + $RAIL_W}]
set XIN [expr {$XE - 0.3}]
set XBK [expr {$XR + $RAIL_WB}]
set XKICK [sn [expr {$xFout - 0.9}]]
if {$XKICK - 0.5 < $XVS + 1.5 + 0.3} { error "no room for the kick lines beside the trim array" }

# bank rows, top to bottom
set yIN [expr {$yVss - 1.0 - [dict get $invn gy]}]
set yIP [expr {$yIN - [dict get $invn gy] - $GAP_PN - [dict get $invp gy]}]
set yT0 [expr {$yIP - [dict get $invp gy] - 2.5 - $TRIM_UNIT / 2.0}]
set yTlast [expr {$yT0 - ([llength $rows] - 1) * $PY_T}]
set yX0 [expr {$yTlast - $TRIM_UNIT / 2.0 - 2.0 - $FIX_UNIT / 2.0}]
set yXlast [expr {$yX0 - ($FROWS - 1) * $PY_F}]
set yBot [expr {$yXlast - $FIX_UNIT / 2.0 - 0.2 - 1.5}]

# stack plates
# the tank plates, and vtop and vbot where they meet the pair, are only as wide as the pair to
# keep the tank's wiring capacitance low.
proc railvia {s y1 y2} {
    global XR XE
    svia $s via3 [expr {$XR + 0.3}] [expr {$y1 + 0.3}] [expr {$XE - 0.3}] [expr {$y2 - 0.3}]
}
set yHlow [expr {$yH - [dict get $head gy] + 0.4}]
set yFhigh [expr {$yF + [dict get $foot gy] - 0.4}]
plate -$XC [expr {$yH+0.2}] $XC $yTop
plate -$XC $yHlow $XC [expr {$yH-0.2}]
plate -$XM1 [expr {$yM1+0.2}] $XM1 [expr {$yHlow+0.4}]
plate -$XIN [expr {$yM1-0.2}] $XM1 [expr {$yDp+0.2}]
plate -$XMD [expr {$yDp-0.2}] $XMD [expr {$yDn+0.2}]
plate -$XM2 [expr {$yDn-0.2}] $XIN [expr {$yM2+0.2}]
plate -$XM2 [expr {$yFhigh-0.4}] $XM2 [expr {$yM2-0.2}]
plate -$XC [expr {$yF+0.2}] $XC $yFhigh
plate [expr {-$XVS-1.5}] [expr {$yF-0.2}] [expr {$XVS+1.5}] $yVss

# tank plates to the rails
foreach {s xd y1 y2} [list -1 $XM1 [expr {$yDp+0.2}] [expr {$yM1-0.2}] 1 $XM2 [expr {$yM2+0.2}] [expr {$yDn-0.2}]] {
    railvia $s $y1 $y2
    srect $s m4 $xd $y1 $XR $y2
    srect $s m5 $xd $y1 $XR $y2
    svia $s via3 [expr {$xd+0.3}] [expr {$y1+0.3}] [expr {$XR-0.3}] [expr {$y2-0.3}]
    svia $s via4 [expr {$xd+0.3}] [expr {$y1+0.3}] [expr {$XR-0.3}] [expr {$y2-0.3}]
}

# supply bands
set r [expr {[dict get $head gx] - 0.4}]
rect m1 -$r [expr {$yH + [dict get $head gy] - 0.085}] $r $yTop
via via1 [expr {-$r+0.1}] [expr {$yH + [dict get $head gy] + 0.4}] [expr {$r-0.1}] [expr {$yTop-0.2}]
set r [expr {[dict get $foot gx] - 0.4}]
rect m1 -$r [expr {$yF - [dict get $foot gy] + 0.085}] $r $yVss
via via1 [expr {-$r+0.1}] [expr {$yVss+0.2}] [expr {$r-0.1}] [expr {$yF - [dict get $foot gy] - 0.4}]

# vss of the damping switches
# a metal4 strip down the middle, over the pair and the footer, to the vss band
rect m4 -1.0 $yVss 1.0 [expr {$yDp-0.2}]
via via3 -0.9 [expr {$yDn+0.5}] 0.9 [expr {$yDp-0.5}]
via via3 -0.9 [expr {$yVss+0.3}] 0.9 [expr {$yF-0.2-0.3}]

# switch and damping gates
# the damping gates leave by the lower pad row of tank_n's switch, which keeps their line out
# from under the tank_p plate; the upper switch's gates join it by a metal1 line beside the
# two rings.
set ypins {}
set xk [expr {-[dict get $dampp gx] - 0.6}]
rect m1 [expr {$xk-0.2}] [expr {[pad_y $dampn 1 $yDn]}] [expr {$xk+0.2}] [expr {[pad_y $dampp 0 $yDp]}]
foreach {d y band row port} [list $head $yH 1 1 on_b $dampp $yDp -1 -1 {} $dampn $yDn -1 0 damp $foot $yF 0 1 on] {
    set xk [expr {-[dict get $d gx] - 0.6}]
    set x2 [expr {[finger_x $d [expr {[dict get $d nf]-1}] 0] + 0.145}]
    if {$port eq "on_b"} { set x2 [expr {-$xk + 0.2}] }
    foreach top {1 0} { strap $d $top $y [expr {$xk-0.2}] $x2 [expr {$top == $band ? 0 : 0.14}] }
    rect m1 [expr {$xk-0.2}] [expr {[pad_y $d 0 $y]-0.255}] [expr {$xk+0.2}] [expr {[pad_y $d 1 $y]+0.255}]
    if {$row < 0} continue
    set yp [pad_y $d $row $y]
    rect m1 -$XE [expr {$yp-0.15}] $xk [expr {$yp+0.15}]
    pin $port m1 [expr {-$XE+0.2}] $yp
    dict set ypins $port $yp
}

# kick lines, on to the left array and on_b to the right
# on_b is taken from the header's right side and passes under the tank_n plates in metal1.
set d $head
set xk [expr {[dict get $d gx] + 0.6}]
rect m1 [expr {$xk-0.2}] [expr {[pad_y $d 0 $yH]-0.255}] [expr {$xk+0.2}] [expr {[pad_y $d 1 $yH]+0.255}]
set yOnB [dict get $ypins on_b]
set yOn [dict get $ypins on]
rect m1 $xk [expr {$yOnB-0.15}] [expr {$XKICK+0.5}] [expr {$yOnB+0.15}]
rect m1 [expr {$XKICK-0.5}] [expr {$yOn-0.5}] [expr {$XKICK+0.5}] [expr {$yOnB+0.15}]
rect m1 [expr {-$XKICK-0.5}] [expr {$yOn-0.5}] [expr {-$XKICK+0.5}] [expr {$yOn+0.15}]
set yKick [expr {$yX0 - ($N_KICK - 1) * $PY_F}]
foreach s {-1 1} {
    svia $s via1 [expr {$XKICK-0.5}] [expr {$yOn-0.5}] [expr {$XKICK+0.5}] [expr {$yOn+0.15}]
    srect $s m2 [expr {$XKICK-0.5}] $yKick [expr {$XKICK+0.5}] [expr {$yOn+0.15}]
}

# pair gates to the opposite rails
foreach {d y side xp} [list $m1 $yM1 1 $XM1 $m2 $yM2 -1 $XM2] {
    set xb [expr {$xp + 0.45}]
    set xe [expr {$side * ($xb + 0.6)}]
    set x0 [expr {[finger_x $d 0 0] - 0.145}]
    set x1 [expr {[finger_x $d [expr {[dict get $d nf]-1}] 0] + 0.145}]
    foreach top {1 0} {
        strap $d $top $y [expr {$side > 0 ? $x0 : $xe}] [expr {$side > 0 ? $xe : $x1}]
        set yp [pad_y $d $top $y]
        via via1 [expr {$side*($xb+0.05)}] [expr {$yp-0.13}] [expr {$side*($xb+0.45)}] [expr {$yp+0.13}]
    }
    rect m2 [expr {$side*$xb}] [expr {[pad_y $d 0 $y] - 0.3}] [expr {$side*($xb+0.5)}] [expr {[pad_y $d 1 $y] + 0.3}]
    plate [expr {$side * $xb}] [expr {$y-1}] [expr {$side * $XIN}] [expr {$y+1}]
    railvia $side [expr {$y-1}] [expr {$y+1}]
}

# tank rails, narrower beside the bank
foreach s {-1 1} {
    foreach {x2 y1 y2} [list $XE $yF $yTop $XBK [expr {$yX0 - 1.5}] $yF] {
        srect $s m4 $XR $y1 $x2 $y2
        srect $s m5 $XR $y1 $x2 $y2
        svia $s via4 [expr {$XR+0.3}] [expr {$y1+0.3}] [expr {$x2-0.3}] [expr {$y2-0.3}]
    }
}
pin tank_p m5 [expr {-$XR - $RAIL_W/2}] [expr {$yTop - 1}]
pin tank_n m5 [expr {$XR + $RAIL_W/2}] [expr {$yTop - 1}]
pin vdd m3 0 [expr {$yTop - 1}]
pin vss m3 0 [expr {$yVss + 1}]
pin vtop m3 0 [expr {($yH + $yM1) / 2}]
pin vbot m3 0 [expr {($yM2 + $yF) / 2}]

# trim inverters and their vdd feed
set gn [dict get $invn gy]; set gp [dict get $invp gy]
set XV [expr {[lindex $xis 0] - 1.6}]
rect m4 [expr {$XV-0.5}] [expr {$yIP-0.4}] [expr {$XV+0.5}] [expr {$yTop-0.5}]
via via3 [expr {$XV-0.5}] [expr {$yTop-2.0}] [expr {$XV+0.5}] [expr {$yTop-0.5}]
rect m4 [expr {$XV-0.5}] [expr {$yIP-0.4}] [expr {$xlast-1.1}] [expr {$yIP+0.4}]
set yIn [expr {($yIN - $gn + $yIP + $gp) / 2}]
for {set b 0} {$b < $nbits} {incr b} {
    set xi [lindex $xis $b]
    place $invn $xi $yIN
    place $invp $xi $yIP
    set xl [expr {$xi - [dict get $invn gx]}]
    rect m1 [expr {$xl-0.115}] $yIN [expr {$xl+0.115}] [expr {$yVss+0.1}]
    foreach {d y} [list $invn $yIN $invp $yIP] {
        rect m1 [expr {$xi - [dict get $d gx]}] [expr {$y-0.1}] [expr {$xi-0.22}] [expr {$y+0.1}]
        rect m1 [expr {$xi+0.22}] [expr {$y-0.1}] [expr {$xi+1.75}] [expr {$y+0.1}]
        via via1 [expr {$xi+1.45}] [expr {$y-0.13}] [expr {$xi+1.75}] [expr {$y+0.13}]
    }
    rect m1 [expr {$xi-1.75}] [expr {$yIP-0.1}] [expr {$xi-0.22}] [expr {$yIP+0.1}]
    via via1 [expr {$xi-1.75}] [expr {$yIP-0.15}] [expr {$xi-1.45}] [expr {$yIP+0.15}]
    via via2 [expr {$xi-1.75}] [expr {$yIP-0.15}] [expr {$xi-1.45}] [expr {$yIP+0.15}]
    via via3 [expr {$xi-1.77}] [expr {$yIP-0.17}] [expr {$xi-1.43}] [expr {$yIP+0.17}]
    rect m3 [expr {$xi-1.9}] [expr {$yIP-0.3}] [expr {$xi-1.3}] [expr {$yIP+0.3}]
    # unused gate pads, grown to the metal1 minimum area
    rect m1 [expr {$xi-0.145}] [expr {$yIN+$gn-0.625}] [expr {$xi+0.145}] [expr {$yIN+$gn-0.255}]
    rect m1 [expr {$xi-0.145}] [expr {$yIP-$gp+0.255}] [expr {$xi+0.145}] [expr {$yIP-$gp+0.625}]
    rect m1 [expr {$xi-0.145}] [expr {$yIP+$gp-0.625}] [expr {$xi+0.145}] [expr {$yIN-$gn+0.625}]
    via via1 [expr {$xi-0.15}] [expr {$yIn-0.13}] [expr {$xi+0.15}] [expr {$yIn+0.13}]
    rect m2 [expr {$xi-0.15}] $yBot [expr {$xi+0.15}] [expr {$yIn+0.18}]
    pin trim$b m2 $xi [expr {$yBot+0.2}]
}

# trim switches and bias transistors
rect m3 [lindex $SPINE 0] [expr {$yX0 + $FIX_UNIT/2}] [lindex $SPINE 1] [expr {$yVss+0.5}]
for {set b 0} {$b < $nbits} {incr b} {
    set d [lindex $sws $b]
    set gx [dict get $d gx]; set gy [dict get $d gy]
    set rs [lsearch -all $rows $b]
    set ysw [expr {$yT0 - ([lindex $rs 0] + [lindex $rs end]) * $PY_T / 2.0}]
    set xsw [expr {$XT - 1.5 - $gx}]
    set xb [expr {$xsw - $gx - [dict get $bias gx]}]
    set yb [expr {$ysw - [dict get $d w] / 4.0 - 0.2}]
    set xen [expr {[lindex $xis $b] + 1.6}]
    set xtr [lindex $xis $b]
    set yen [pad_y $d 1 $ysw]
    set ytr [expr {$yb - 0.485}]
    set xk [expr {$xsw + $gx + 0.6}]
    # en and trim lines
    rect m2 [expr {$xen-0.15}] [expr {$yen-0.15}] [expr {$xen+0.15}] [expr {$yIN+0.18}]
    via via1 [expr {$xen-0.15}] [expr {$yen-0.13}] [expr {$xen+0.15}] [expr {$yen+0.13}]
    rect m1 [expr {-$xb+0.48}] [expr {$ytr-0.115}] [expr {$xb-0.48}] [expr {$ytr+0.115}]
    via via1 [expr {$xtr-0.15}] [expr {$ytr-0.13}] [expr {$xtr+0.15}] [expr {$ytr+0.13}]
    # vss bar
    rect m3 [expr {-$xsw-$gx-0.3}] [expr {$ysw+0.2}] [expr {$xsw+$gx+0.3}] [expr {$ysw+$gy+0.7}]
    foreach s {1 -1} {
        set o [expr {$s > 0 ? 0 : "h"}]
        place $d [expr {$s*$xsw}] $ysw $o
        place $bias [expr {$s*$xb}] $yb $o
        stripe_vias $d [expr {$s*$xsw}] $ysw
        # gate straps
        rect m1 $xen [expr {$yen-0.115}] [expr {$s*($xk+0.2)}] [expr {$yen+0.115}]
        srect $s m1 [expr {$xsw-$gx+0.3}] [expr {[pad_y $d 0 $ysw]-0.255}] [expr {$xk+0.2}] [expr {[pad_y $d 0 $ysw]+0.115}]
        srect $s m1 [expr {$xk-0.2}] [expr {[pad_y $d 0 $ysw]-0.255}] [expr {$xk+0.2}] [expr {$yen+0.115}]
        # sources
        splate $s [expr {$xsw-$gx-0.3}] [expr {$ysw+0.2}] [expr {$xsw+$gx+0.3}] [expr {$ysw+$gy+0.7}]
        srect $s m1 [expr {$xsw-$gx+0.1}] [expr {$ysw+$gy}] [expr {$xsw+$gx-0.1}] [expr {$ysw+$gy+0.6}]
        svia $s via1 [expr {$xsw-$gx+0.2}] [expr {$ysw+$gy+0.2}] [expr {$xsw+$gx-0.2}] [expr {$ysw+$gy+0.5}]
        # switched node
        splate $s [expr {$xb+0.345}] [expr {$ysw-$gy+0.6}] [expr {$XT-0.3}] [expr {$ysw-0.2}]
        srect $s m3 [expr {$XT-0.5}] [expr {$ysw-$gy+0.6}] [expr {$XT+1.0}] [expr {$ysw-0.2}]
        svia $s via1 [expr {$xb+0.515}] [expr {$yb-0.13}] [expr {$xb+0.775}] [expr {$yb+0.13}]
        # bias drain to the inner unit's top plate
        set xd [expr {$xb - 0.645}]
        svia $s via1 [expr {$xd-0.13}] [expr {$yb-0.13}] [expr {$xd+0.13}] [expr {$yb+0.13}]
        svia $s via2 [expr {$xd-0.15}] [expr {$yb-0.15}] [expr {$xd+0.15}] [expr {$yb+0.15}]
        svia $s via3 [expr {$xd-0.17}] [expr {$yb-0.17}] [expr {$xd+0.17}] [expr {$yb+0.17}]
        srect $s m3 [expr {$xd-0.3}] [expr {$yb-0.3}] [expr {$xd+0.3}] [expr {$yb+0.3}]
        srect $s m4 [expr {$xd-0.3}] [expr {$yb-0.3}] [expr {$XT+1.5}] [expr {$yb+0.3}]
    }
}

# vss between the fixed arrays
# the fixed units' bottom plates join by narrow bridges, since a vss sheet between the units
# adds to the tank capacitance.
set TA [expr {$TRIM_UNIT / 2.0}]
set FA [expr {$FIX_UNIT / 2.0}]
rect m3 -$XT [expr {$yXlast-$FA-0.2}] $XT [expr {$yTlast+$TA+0.2}]

# unit arrays
foreach s {1 -1} {
    # trim array
    set role {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set b [lindex $rows $r]
        set k [expr {$b eq "D" ? 0 : $r - [lsearch $rows $b]}]
        for {set c 0} {$c < $TCOLS} {incr c} {
            set x [expr {$XT + 0.2 + $c * $PX_T + $TA}]
            set y [expr {$yT0 - $r * $PY_T}]
            set n [expr {$b eq "D" || 2*$k + $c >= [lindex $TRIM_BITS $b] ? "D" : $b}]
            dict set role $r,$c $n
            unit $tunit $s $x $y $n
            if {$c > 0 && [dict get $role $r,[expr {$c-1}]] eq $n} { join3 $s $TRIM_UNIT [expr {$x-$PX_T}] $y $x $y }
            if {$r > 0 && [dict get $role [expr {$r-1}],$c] eq $n} { join3 $s $TRIM_UNIT $x [expr {$y+$PY_T}] $x $y }
            if {$n eq "D" && $c == $TCOLS - 1} { srect $s m3 [expr {$x+$TA+1.0}] [expr {$y-$TA-0.2}] [expr {$XVS+0.5}] [expr {$y+$TA+0.2}] }
        }
    }
    spines $s $role [llength $rows] $TCOLS $PX_T $TA $yT0 $PY_T
    # vss to the band
    srect $s m3 $XT [expr {$yT0+$TA}] $xTout [expr {$yVss+0.5}]
    srect $s m3 $XVS [expr {$yTlast-$TA-0.2}] [expr {$XVS+1.5}] [expr {$yVss+0.5}]

    # fixed array
    set nfix [expr {$s > 0 ? $N_FIXN : $N_FIXP}]
    set placed 0
    set role {}
    for {set r 0} {$r < $FROWS} {incr r} {
        set y [expr {$yX0 - $r * $PY_F}]
        for {set c 0} {$c < $FIX_COLS} {incr c} {
            set x [expr {$XT + 0.2 + $c * $PX_F + $FA}]
            if {$c == $FIX_COLS - 1 && $r < $N_KICK} {
                set n K
            } elseif {$placed < $nfix} {
                set n F
                incr placed
            } else {
                set n D
            }
            dict set role $r,$c $n
            unit $funit $s $x $y $n
            if {$n eq "K"} {
                svia $s via2 [expr {$XKICK-0.5}] [expr {$y-$FA}] [expr {$XKICK+0.5}] [expr {$y+$FA}]
                if {$r > 0} { join3 $s $FIX_UNIT $x [expr {$y+$PY_F}] $x $y }
            } else {
                if {$c > 0 && [dict get $role $r,[expr {$c-1}]] ne "K"} {
                    srect $s m3 [expr {$x-$PX_F+$FA+1.5}] [expr {$y-0.5}] [expr {$x-$FA}] [expr {$y+0.5}]
                }
                if {$r > 0 && [dict get $role [expr {$r-1}],$c] ne "K"} {
                    srect $s m3 [expr {$x-$FA+0.5}] [expr {$y+$FA}] [expr {$x-$FA+1.5}] [expr {$y+$PY_F-$FA}]
                }
            }
        }
    }
    spines $s $role $FROWS $FIX_COLS $PX_F $FA $yX0 $PY_F
}

load tx_core
select top cell
file mkdir [file dirname $OUT]
gds write $OUT
puts "wrote $OUT"
quit -noprompt
