# tx_core: header and footer, oscillator pair, damping switch and trim bank, drawn from the
# kit's Magic device generators (sky130::*_draw).  Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tx_core.tcl
# writes build/gds/tx_core.gds (make gds).
#
# Floorplan, top to bottom, mirror-symmetric about x = 0 between the tank rails
# (tank_p on the left, tank_n on the right, metal4 and metal5, coil pins at their top ends):
#   vdd band | header | M1 | damp | M2 | footer | vss band | trim inverters |
#   trim MIMs, with their switches in the centre | fixed MIMs
# Each transistor has vertical fingers; metal2+metal3 plates take its upper-half stripes to one
# net and its lower-half stripes to the other, and neighbouring devices share a plate, so the
# stack vdd-header-vtop-M1-tank_p ... tank_n-M2-vbot-footer-vss is a column of short, wide plates.

# ---- sizes: keep in step with spice/tx_switch, tx_osc, tx_damp and tx_trim ----------------
set L_MIN    0.15
set W_HEAD   600  ;  set NF_HEAD 60    ;# tx_switch header pfet
set W_M1     403  ;  set NF_M1   40    ;# tx_osc M1 pfet
set W_DAMP   400  ;  set NF_DAMP 40    ;# tx_damp nfet
set W_M2     136  ;  set NF_M2   14    ;# tx_osc M2 nfet
set W_FOOT   600  ;  set NF_FOOT 60    ;# tx_switch footer nfet
set FIX_UNIT 12.4                      ;# fixed cap_mim_m3_1 unit, square, um
set N_FIXP   8                         ;# fixed units on tank_p
set N_FIXN   14                        ;# fixed units on tank_n
set FIX_COLS 2                         ;# columns of each side's fixed array
set TRIM_UNIT 10.4                     ;# switched cap_mim_m3_1 unit, square, um
set TRIM_BITS {1 2 4}                  ;# units per side of bits 0, 1, 2
set TSW_W    {14 28 56}                ;# trim switch nfet width of bits 0, 1, 2
set TSW_NF   {2 4 6}                   ;# and its fingers
set BIAS_W   0.42 ;  set BIAS_L 1      ;# trim bias nfet
set INVN_W   0.42 ;  set INVP_W 0.84   ;# trim inverters
set KICK_A   0                         ;# kick cap_mim_m3_1 pair, square side in um, 0 for none:
                                       ;# top plate tank_p on vtop, top plate tank_n on vbot
# ---- drawing choices ----------------------------------------------------------------------
set RAIL_W   10.0                      ;# width of each tank rail beside the stack (dc path)
set RAIL_WB  4.0                       ;# and beside the bank (ac only, less capacitance)
set BAND     4.0                       ;# height of the vdd and vss bands
set OUT      [expr {[info exists env(TX_CORE_GDS)] ? $env(TX_CORE_GDS) : "build/gds/tx_core.gds"}]

crashbackups stop
drc off
set U [cif scale out]                  ;# um per internal unit

proc sn {v} { expr {round($v * 200.0) / 200.0} }
proc um {v} { return "[format %.3f [sn $v]]um" }
proc bx {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
proc via {kind x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; sky130::${kind}_draw }
proc pin {name layer x y} { bx [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]; label $name c $layer }

# A transistor cell from the kit's generator, with what the wiring needs to know of it:
# gx, gy = half width and height of the guard ring's centre line (its FIXED_BBOX), which is
# nf p + 1.14 wide, p being the stripe pitch; source/drain stripe k (0..nf) is at
# x = (k - nf/2) p; short gates alternate their contacts, bottom on even fingers and top on
# odd, long ones have both; the gate pad rows sit 0.51 inside the ring.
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
# metal1 strap over a row of gate pads from x1 to x2, widened by ext toward the ring
# (0.14; none where the ring carries the metal1 of a supply band, which wants 0.28 of space)
proc strap {d top y0 x1 x2 {ext 0.14}} {
    set y [pad_y $d $top $y0]
    if {$top} { rect m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115+$ext}] } else { rect m1 $x1 [expr {$y-0.115-$ext}] $x2 [expr {$y+0.115}] }
}
# via1 on the stripes of one net: even stripes in the upper half, odd stripes in the lower half
proc stripe_vias {d x0 y0} {
    set h [expr {[dict get $d w] / 2.0}]
    for {set k 0} {$k <= [dict get $d nf]} {incr k} {
        set x [stripe_x $d $k $x0]
        if {$k % 2 == 0} { via via1 [expr {$x-0.13}] [expr {$y0+0.3}] [expr {$x+0.13}] [expr {$y0+$h-0.1}] } \
        else             { via via1 [expr {$x-0.13}] [expr {$y0-$h+0.1}] [expr {$x+0.13}] [expr {$y0-0.3}] }
    }
}
# metal2 + metal3 plate, with via2 over it
proc plate {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    via via2 [expr {min($x1,$x2)+0.1}] [expr {min($y1,$y2)+0.1}] [expr {max($x1,$x2)-0.1}] [expr {max($y1,$y2)-0.1}]
}

# the same on the side s (1 right, -1 left: x mirrored)
proc srect {s layer x1 y1 x2 y2} { rect $layer [expr {$s*$x1}] $y1 [expr {$s*$x2}] $y2 }
proc svia {s kind x1 y1 x2 y2} {
    set a [expr {$s*$x1}]; set b [expr {$s*$x2}]
    via $kind [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}
proc splate {s x1 y1 x2 y2} { plate [expr {min($s*$x1,$s*$x2)}] $y1 [expr {max($s*$x1,$s*$x2)}] $y2 }

load tx_core

# ---- the stack column ------------------------------------------------------------------
set head [mos tx_core_head pfet $W_HEAD $L_MIN $NF_HEAD {viagt 100}]
set m1   [mos tx_core_m1   pfet $W_M1   $L_MIN $NF_M1 {gtc 0}]
set damp [mos tx_core_damp nfet $W_DAMP $L_MIN $NF_DAMP]
set m2   [mos tx_core_m2   nfet $W_M2   $L_MIN $NF_M2 {gtc 0}]
set foot [mos tx_core_foot nfet $W_FOOT $L_MIN $NF_FOOT {gtc 0 viagb 100}]
set GAP_PN 1.5                         ;# ring centre line of M1 (n-well) to that of the damping switch

# device centres: neighbours of one well share a guard-ring side (the lower one draws no
# contacts on it, gtc 0, so the two rows of contacts do not collide)
set yH 0.0
set yM1 [expr {$yH - [dict get $head gy] - [dict get $m1 gy]}]
set yD  [expr {$yM1 - [dict get $m1 gy] - $GAP_PN - [dict get $damp gy]}]
set yM2 [expr {$yD - [dict get $damp gy] - [dict get $m2 gy]}]
set yF  [expr {$yM2 - [dict get $m2 gy] - [dict get $foot gy]}]
set column [list $head $yH $m1 $yM1 $damp $yD $m2 $yM2 $foot $yF]
set gxmax 0
foreach {d y} $column { place $d 0 $y; stripe_vias $d 0 $y; set gxmax [expr {max($gxmax, [dict get $d gx])}] }
set XC [sn [expr {$gxmax + 1.3}]]      ;# half width of the column's plates
set yTop [expr {$yH + [dict get $head gy] + $BAND}]
set yVss [expr {$yF - [dict get $foot gy] - $BAND}]


# ---- the trim bank's devices ------------------------------------------------------------
# A MIM unit from the kit's generator; c = its capm, relative to the cell's origin.  The
# generator brings the bottom plate up to a metal4 strip 1.16 um to 1.64 um right of the capm.
proc mim {name a} {
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $a l $a]]
    set fb [property FIXED_BBOX]       ;# the capm grown by 0.2
    load tx_core
    return [dict create name $name a $a cx [expr {[lindex $fb 0] * $::U + 0.2}] cy [expr {([lindex $fb 1] + [lindex $fb 3]) * $::U / 2}]]
}
set nbits [llength $TRIM_BITS]
set bias [mos tx_core_bias nfet $BIAS_W $BIAS_L 1 {grc 0}]  ;# shares its switch's ring side
set invn [mos tx_core_invn nfet $INVN_W $L_MIN 1 {viagl 100}]
set invp [mos tx_core_invp pfet $INVP_W $L_MIN 1 {viagl 100}]
set sws {}
for {set b 0} {$b < $nbits} {incr b} {
    lappend sws [mos tx_core_sw$b nfet [lindex $TSW_W $b] $L_MIN [lindex $TSW_NF $b] {viagt 100}]
}
set tunit [mim tx_core_trim $TRIM_UNIT]
set funit [mim tx_core_fix $FIX_UNIT]

# centre of the bank: an inverter a bit at x = xi, its input line (trim) at xi and its
# output line (en) at xi + 1.6, both metal2 running down; metal3 vss spine right of them
set INV_PITCH 5.0
set xis {}
for {set b 0} {$b < $nbits} {incr b} { lappend xis [expr {($b - ($nbits - 1) / 2.0) * $INV_PITCH}] }
set xlast [lindex $xis end]
set SPINE [list [expr {$xlast - 0.6}] [expr {$xlast + 2.4}]]
set XLINES [expr {$xlast + 2.4 + 0.5}]
# switch of a bit: outer ring side 1.5 um inside the trim array's metal3 (XT); its bias
# transistor shares the inner ring side
set wsw 0
foreach d $sws { set wsw [expr {max($wsw, 2 * [dict get $d gx])}] }
set XT [sn [expr {$XLINES + 2.2 + $wsw + 2 * [dict get $bias gx]}]]

# trim array, each side: two columns; a dummy row above and below, each bit's units in rows
# between (largest bit on top), a bit's odd unit beside a dummy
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
set PX_F [expr {$FIX_UNIT + 3.2}]
set PY_F [expr {$FIX_UNIT + 2.0}]
set NFPOS [expr {max($N_FIXP, $N_FIXN)}]
set FROWS [expr {($NFPOS + $FIX_COLS - 1) / $FIX_COLS}]
# outer metal3 edges of both arrays, vss strip beside them, rails beyond
set xTout [expr {$XT + 0.2 + ($TCOLS - 1) * $PX_T + $TRIM_UNIT + 1.66}]
set xFout [expr {$XT + 0.2 + ($FIX_COLS - 1) * $PX_F + $FIX_UNIT + 1.66}]
set XVS [sn [expr {$xTout + 0.4}]]
set XR  [sn [expr {max($XVS + 1.5, $xFout, $XC + 4.0) + 1.0}]]
set XE  [expr {$XR + $RAIL_W}]         ;# the cell's left and right edges are at -XE and XE

# bank rows, top to bottom
set yIN [expr {$yVss - 1.0 - [dict get $invn gy]}]
set yIP [expr {$yIN - [dict get $invn gy] - $GAP_PN - [dict get $invp gy]}]
set yT0 [expr {$yIP - [dict get $invp gy] - 2.5 - $TRIM_UNIT / 2.0}]
set yTlast [expr {$yT0 - ([llength $rows] - 1) * $PY_T}]
set yX0 [expr {$yTlast - $TRIM_UNIT / 2.0 - 2.0 - $FIX_UNIT / 2.0}]
set yXlast [expr {$yX0 - ($FROWS - 1) * $PY_F}]
set yBot [expr {$yXlast - $FIX_UNIT / 2.0 - 0.2 - 1.5}]

# ---- the column's wiring -----------------------------------------------------------------
# plates: vdd | vtop | tank_p (to the left rail) | tank_n (to the right rail) | vbot | vss
# (across the bank, short of the rails), 0.4 apart (wide metal3 spacing)
proc railvia {s y1 y2} {
    global XR XE
    set a [expr {$s * ($XR + 0.3)}]; set b [expr {$s * ($XE - 0.3)}]
    via via3 [expr {min($a,$b)}] [expr {$y1 + 0.3}] [expr {max($a,$b)}] [expr {$y2 - 0.3}]
}
set XIN [expr {$XE - 0.3}]             ;# plates reach this far into a rail
plate -$XC [expr {$yH+0.2}] $XC $yTop
plate -$XC [expr {$yH-0.2}] $XC [expr {$yM1+0.2}]
plate -$XIN [expr {$yM1-0.2}] $XC [expr {$yD+0.2}]
plate -$XC [expr {$yD-0.2}] $XIN [expr {$yM2+0.2}]
# the tank plates carry the pair's current to the rails: metal4 and metal5 over them beside
# the stack, where those metals are free
foreach {s y1 y2} [list -1 [expr {$yD+0.2}] [expr {$yM1-0.2}] 1 [expr {$yM2+0.2}] [expr {$yD-0.2}]] {
    railvia $s $y1 $y2
    srect $s m4 $XC $y1 $XR $y2
    srect $s m5 $XC $y1 $XR $y2
    svia $s via3 [expr {$XC+0.3}] [expr {$y1+0.3}] [expr {$XR-0.3}] [expr {$y2-0.3}]
    svia $s via4 [expr {$XC+0.3}] [expr {$y1+0.3}] [expr {$XR-0.3}] [expr {$y2-0.3}]
}
plate -$XC [expr {$yM2-0.2}] $XC [expr {$yF+0.2}]
plate [expr {-$XVS-1.5}] [expr {$yF-0.2}] [expr {$XVS+1.5}] $yVss
# guard rings of the supply ends to the bands' metal1
set r [expr {[dict get $head gx] - 0.4}]
rect m1 -$r [expr {$yH + [dict get $head gy] - 0.085}] $r $yTop
via via1 [expr {-$r+0.1}] [expr {$yH + [dict get $head gy] + 0.4}] [expr {$r-0.1}] [expr {$yTop-0.2}]
set r [expr {[dict get $foot gx] - 0.4}]
rect m1 -$r [expr {$yF - [dict get $foot gy] + 0.085}] $r $yVss
via via1 [expr {-$r+0.1}] [expr {$yVss+0.2}] [expr {$r-0.1}] [expr {$yF - [dict get $foot gy] - 0.4}]

# gate straps; header, damping switch and footer join theirs on the left, x = -(ring + 0.6),
# and run on to their pins at the left edge
foreach {d y band port} [list $head $yH 1 on_b $damp $yD -1 damp $foot $yF 0 on] {
    set xk [expr {-[dict get $d gx] - 0.6}]
    set x2 [expr {[finger_x $d [expr {[dict get $d nf]-1}] 0] + 0.145}]
    foreach top {1 0} { strap $d $top $y [expr {$xk-0.2}] $x2 [expr {$top == $band ? 0 : 0.14}] }
    rect m1 [expr {$xk-0.2}] [expr {[pad_y $d 0 $y]-0.255}] [expr {$xk+0.2}] [expr {[pad_y $d 1 $y]+0.255}]
    set yp [pad_y $d 1 $y]
    rect m1 -$XE [expr {$yp-0.15}] $xk [expr {$yp+0.15}]
    pin $port m1 [expr {-$XE+0.2}] $yp
}
# M1's gates (tank_n) leave to the right, M2's (tank_p) to the left, each to a metal2+3 block
# that reaches its rail
set XB [expr {$XC + 0.45}]             ;# inner edge of the side blocks
foreach {d y side} [list $m1 $yM1 1 $m2 $yM2 -1] {
    set xe [expr {$side * ($XB + 0.6)}]
    set x0 [expr {[finger_x $d 0 0] - 0.145}]
    set x1 [expr {[finger_x $d [expr {[dict get $d nf]-1}] 0] + 0.145}]
    foreach top {1 0} {
        strap $d $top $y [expr {$side > 0 ? $x0 : $xe}] [expr {$side > 0 ? $xe : $x1}]
        set yp [pad_y $d $top $y]
        via via1 [expr {$side*($XB+0.05)}] [expr {$yp-0.13}] [expr {$side*($XB+0.45)}] [expr {$yp+0.13}]
    }
    set y1 [expr {[pad_y $d 0 $y] - 0.5}]
    set y2 [expr {[pad_y $d 1 $y] + 0.5}]
    plate [expr {$side * $XB}] $y1 [expr {$side * $XIN}] $y2
    railvia $side $y1 $y2
}

# ---- tank rails: metal4 + metal5, from the top edge to the bottom edge, coil pins on top;
# RAIL_W wide beside the stack, RAIL_WB beside the bank, inner edges in line ------------------
set XBK [expr {$XR + $RAIL_WB}]        ;# outer edge of the rails beside the bank
foreach s {-1 1} {
    foreach {x2 y1 y2} [list $XE $yF $yTop $XBK $yBot $yF] {
        rect m4 [expr {$s*$XR}] $y1 [expr {$s*$x2}] $y2
        rect m5 [expr {$s*$XR}] $y1 [expr {$s*$x2}] $y2
        via via4 [expr {$s*($XR+0.3)}] [expr {$y1+0.3}] [expr {$s*($x2-0.3)}] [expr {$y2-0.3}]
    }
}
pin tank_p m5 [expr {-$XR - $RAIL_W/2}] [expr {$yTop - 1}]
pin tank_n m5 [expr {$XR + $RAIL_W/2}] [expr {$yTop - 1}]
pin vdd m3 0 [expr {$yTop - 1}]
pin vss m3 0 [expr {$yVss + 1}]
pin vtop m3 0 [expr {($yH + $yM1) / 2}]
pin vbot m3 0 [expr {($yM2 + $yF) / 2}]

# ---- the trim bank ---------------------------------------------------------------------------

# inverters: nfet below the vss band (source and ring to its metal1), pfet below it (source
# and ring to the vdd feed in metal4), input between them, output right of them
set gn [dict get $invn gy]; set gp [dict get $invp gy]
set XV [expr {[lindex $xis 0] - 1.6}]  ;# vdd feed, metal4, down from the vdd band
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
    # the unused gate pads (nfet top, pfet bottom), grown to metal1's minimum area
    rect m1 [expr {$xi-0.145}] [expr {$yIN+$gn-0.625}] [expr {$xi+0.145}] [expr {$yIN+$gn-0.255}]
    rect m1 [expr {$xi-0.145}] [expr {$yIP-$gp+0.255}] [expr {$xi+0.145}] [expr {$yIP-$gp+0.625}]
    rect m1 [expr {$xi-0.145}] [expr {$yIP+$gp-0.625}] [expr {$xi+0.145}] [expr {$yIN-$gn+0.625}]
    via via1 [expr {$xi-0.15}] [expr {$yIn-0.13}] [expr {$xi+0.15}] [expr {$yIn+0.13}]
    rect m2 [expr {$xi-0.15}] $yBot [expr {$xi+0.15}] [expr {$yIn+0.18}]
    pin trim$b m2 $xi [expr {$yBot+0.2}]
}

# switches, bias transistors and their lines, both sides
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
    # output line: down to the switches' top gate straps, which reach it from both sides
    rect m2 [expr {$xen-0.15}] [expr {$yen-0.15}] [expr {$xen+0.15}] [expr {$yIN+0.18}]
    via via1 [expr {$xen-0.15}] [expr {$yen-0.13}] [expr {$xen+0.15}] [expr {$yen+0.13}]
    # input line: the bias gates' line crosses it
    rect m1 [expr {-$xb+0.48}] [expr {$ytr-0.115}] [expr {$xb-0.48}] [expr {$ytr+0.115}]
    via via1 [expr {$xtr-0.15}] [expr {$ytr-0.13}] [expr {$xtr+0.15}] [expr {$ytr+0.13}]
    # vss bar across the centre at the switches' upper halves
    rect m3 [expr {-$xsw-$gx-0.3}] [expr {$ysw+0.2}] [expr {$xsw+$gx+0.3}] [expr {$ysw+$gy+0.7}]
    foreach s {1 -1} {
        set o [expr {$s > 0 ? 0 : "h"}]
        place $d [expr {$s*$xsw}] $ysw $o
        place $bias [expr {$s*$xb}] $yb $o
        stripe_vias $d [expr {$s*$xsw}] $ysw
        # gate straps: top one from the output line, bottom one, joined outside the ring
        rect m1 $xen [expr {$yen-0.115}] [expr {$s*($xk+0.2)}] [expr {$yen+0.115}]
        srect $s m1 [expr {$xsw-$gx+0.3}] [expr {[pad_y $d 0 $ysw]-0.255}] [expr {$xk+0.2}] [expr {[pad_y $d 0 $ysw]+0.115}]
        srect $s m1 [expr {$xk-0.2}] [expr {[pad_y $d 0 $ysw]-0.255}] [expr {$xk+0.2}] [expr {$yen+0.115}]
        # upper plate: vss, tied to the ring's top metal1
        splate $s [expr {$xsw-$gx-0.3}] [expr {$ysw+0.2}] [expr {$xsw+$gx+0.3}] [expr {$ysw+$gy+0.7}]
        srect $s m1 [expr {$xsw-$gx+0.1}] [expr {$ysw+$gy}] [expr {$xsw+$gx-0.1}] [expr {$ysw+$gy+0.6}]
        svia $s via1 [expr {$xsw-$gx+0.2}] [expr {$ysw+$gy+0.2}] [expr {$xsw+$gx-0.2}] [expr {$ysw+$gy+0.5}]
        # lower plate: the switched node, over the bias source and on to the units' metal3
        splate $s [expr {$xb+0.345}] [expr {$ysw-$gy+0.6}] [expr {$XT-0.3}] [expr {$ysw-0.2}]
        srect $s m3 [expr {$XT-0.5}] [expr {$ysw-$gy+0.6}] [expr {$XT+1.0}] [expr {$ysw-0.2}]
        svia $s via1 [expr {$xb+0.515}] [expr {$yb-0.13}] [expr {$xb+0.775}] [expr {$yb+0.13}]
        # bias drain: stacked vias to a metal4 line onto the inner unit's top plate
        set xd [expr {$xb - 0.645}]
        svia $s via1 [expr {$xd-0.13}] [expr {$yb-0.13}] [expr {$xd+0.13}] [expr {$yb+0.13}]
        svia $s via2 [expr {$xd-0.15}] [expr {$yb-0.15}] [expr {$xd+0.15}] [expr {$yb+0.15}]
        svia $s via3 [expr {$xd-0.17}] [expr {$yb-0.17}] [expr {$xd+0.17}] [expr {$yb+0.17}]
        srect $s m3 [expr {$xd-0.3}] [expr {$yb-0.3}] [expr {$xd+0.3}] [expr {$yb+0.3}]
        srect $s m4 [expr {$xd-0.3}] [expr {$yb-0.3}] [expr {$XT+1.5}] [expr {$yb+0.3}]
    }
}

# MIM arrays.  A unit's role: a bit, or D for a dummy, whose plates are both on vss (the
# generator's metal4 strip on its bottom plate is joined to its top plate).  Units of one net
# share their metal3; an active unit's top plate has via4 to a metal5 strap on to its rail.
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
# metal3 between two neighbouring units of one net (x, y: capm centres)
proc join3 {s a x1 y1 x2 y2} {
    set h [expr {$a / 2.0}]
    if {$y1 == $y2} { srect $s m3 [expr {$x1+$h}] [expr {$y1-$h-0.2}] [expr {$x2-$h}] [expr {$y1+$h+0.2}] } \
    else            { srect $s m3 [expr {$x1-$h-0.2}] [expr {$y2+$h}] [expr {$x1+$h+1.66}] [expr {$y1-$h}] }
}
set TA [expr {$TRIM_UNIT / 2.0}]
set FA [expr {$FIX_UNIT / 2.0}]
foreach s {1 -1} {
    set nfix [expr {$s > 0 ? $N_FIXN : $N_FIXP}]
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
        if {[lsearch [dict values [dict filter $role key $r,*]] {[0-9]*}] >= 0} {
            srect $s m5 [expr {$XT + 0.7}] [expr {$y-1.5}] [expr {$XBK - 0.3}] [expr {$y+1.5}]
        }
    }
    # the dummy row on top meets the vss band; a vss strip beside the array meets both
    srect $s m3 $XT [expr {$yT0+$TA}] [expr {$xTout}] [expr {$yVss+0.5}]
    srect $s m3 $XVS [expr {$yX0+$FA}] [expr {$XVS+1.5}] [expr {$yVss+0.5}]
    # fixed array: positions for the larger count on both sides, the spare ones dummies
    for {set i 0} {$i < $FROWS * $FIX_COLS} {incr i} {
        set r [expr {$i / $FIX_COLS}]; set c [expr {$i % $FIX_COLS}]
        set x [expr {$XT + 0.2 + $c * $PX_F + $FA}]
        set y [expr {$yX0 - $r * $PY_F}]
        unit $funit $s $x $y [expr {$i < $nfix ? "F" : "D"}]
        if {$c == 0 && $i < $nfix} { srect $s m5 [expr {$XT + 0.7}] [expr {$y-1.5}] [expr {$XBK - 0.3}] [expr {$y+1.5}] }
    }
}
# one vss sheet under both fixed arrays, the dummy row above them and the centre
rect m3 -$xFout [expr {$yXlast-$FA-0.2}] $xFout [expr {$yTlast+$TA+0.2}]

# ---- kick capacitors: on the vtop and vbot plates (their bottom plates), top plates by
# metal5 to the tank_p and tank_n rails; the left one clear of the vdd feed ---------------------
if {$KICK_A > 0} {
    set kick [mim tx_core_kick $KICK_A]
    set ka [expr {$KICK_A / 2.0}]
    # a plate's height must hold the capm, 0.2 of metal3 round it and 1.34 to the next plate
    if {$KICK_A + 2 * 1.94 > min($yH - $yM1, $yM2 - $yF) - 0.4} { error "a kick cap of $KICK_A um does not fit on the vtop and vbot plates" }
    set xkick [expr {$XV - 0.8 - 1.66 - $ka}]
    foreach {s y} [list 1 [expr {($yH + $yM1) / 2}] -1 [expr {($yM2 + $yF) / 2}]] {
        set x [expr {$s * $xkick}]
        # no via2 under the capm (capm.8): clear the plate's via2 there, keep its metal
        bx [expr {$x-$ka-1.0}] [expr {$y-$ka-1.0}] [expr {$x+$ka+1.0}] [expr {$y+$ka+1.0}]
        erase via2
        paint m2
        paint m3
        unit $kick $s $xkick $y K
        rect m5 [expr {$s > 0 ? -$XIN : $x}] [expr {$y-1.0}] [expr {$s > 0 ? $x : $XIN}] [expr {$y+1.0}]
    }
}

load tx_core
select top cell
file mkdir [file dirname $OUT]
gds write $OUT
puts "wrote $OUT"
quit -noprompt
