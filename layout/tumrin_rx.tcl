# ---------------------------------------------------------------------------
# tumrin_rx.tcl: layout of the differential clock receiver
# ---------------------------------------------------------------------------

# ===========================================================================
# Setup
# ===========================================================================

set out build/layout
file mkdir $out
snap internal
load tumrin_rx -silent
box values 0 0 0 0

# The P half (CKP, yp, CK) is drawn in its own frame, left of the centre
# line, and the N half is the same frame mirrored about that line.
set WIDTH  70.0
set HEIGHT 36.0
set MIRROR 0

# Microns to internal units (5 nm)
proc I {um} {
    return [expr {int(round($um * 200.0))}]
}

proc X {x} {
    global MIRROR WIDTH
    return [expr {$MIRROR ? $WIDTH - $x : $x}]
}

proc R {layer x1 y1 x2 y2} {
    set ax [I [X $x1]]
    set bx [I [X $x2]]
    set ay [I $y1]
    set by [I $y2]
    if {$ax > $bx} {lassign [list $bx $ax] ax bx}
    if {$ay > $by} {lassign [list $by $ay] ay by}
    box values $ax $ay $bx $by
    paint $layer
}

proc L {name layer x y} {
    set ix [I [X $x]]
    set iy [I $y]
    box values $ix $iy $ix $iy
    label $name c $layer
    port make
}

# ===========================================================================
# Devices and vias
# ===========================================================================

# Kit device, one cell a size, centred on (cx, cy) and flipped in the
# mirrored half
proc generate {kind cx cy params {flip 0} {turn 0}} {
    global MIRROR
    set name [string map {. p} "${kind}_[join $params _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        foreach {key value} $params {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${kind}_draw $p
        load tumrin_rx -silent
    }
    set ix [I [X $cx]]
    set iy [I $cy]
    box values $ix $iy $ix $iy
    getcell $name child 0 0 parent $ix $iy
    if {$turn} {
        # a quarter turn keeps the lower-left corner, so recentre
        lassign [box values] x1 y1 x2 y2
        set shift [expr {(($x2 - $x1) - ($y2 - $y1)) / 2}]
        clockwise 90
        move e $shift
        move s $shift
    }
    if {$MIRROR != $flip} {
        sideways
    }
}

# Via stack centred on (x, y) from one metal up to another (1 to 4)
proc via {x y from to} {
    set pads {1 metal1 2 metal2 3 metal3 4 metal4}
    set cuts {1 {via1 0.13} 2 {via2 0.14} 3 {via3 0.16}}
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == 1} {
            R metal1 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
        } else {
            R [dict get $pads $m] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        if {$m < $to} {
            lassign [dict get $cuts $m] cut half
            R $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Ring tap from li up to met2
proc ringtap {x y vertical} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$vertical} {
        R metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    } else {
        R metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    }
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One-finger MOS with its guard ring. The source faces side src (-1 left,
# +1 right) and is tied to the ring on li, the ring is tapped up to a met2
# spine on that side. The drain is brought up to met2 along its whole
# length, or on fingers wider than 2 um only 1 um at the ends listed in
# ends (low, high), to keep met2 off the drain nets.
proc fet {kind cx cy w l src {ends {low high}}} {
    generate $kind $cx $cy [list w $w nf 1 l $l]
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]
    set ptype [string match pfet* $kind]
    set pad  [expr {$ptype ? 0.205 : 0.16}]
    set ring [expr {$ptype ? 0.915 : 0.87}]

    # source to ring on li
    set xa [expr {$cx + $src * ($hl + 0.06)}]
    set xb [expr {$cx + $src * ($hl + 0.80)}]
    R li $xa [expr {$cy - $hw}] $xb [expr {$cy + $hw}]

    # ring to the supply spine
    set xt [expr {$cx + $src * ($hl + 0.715)}]
    set count [expr {max(1, int($w))}]
    set span [expr {$w + 0.6}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$cy - $span / 2.0 + ($k + 0.5) * $span / $count}]
        ringtap $xt $y 1
    }

    # drain strip, met1 widened for via1
    set xd [expr {$cx - $src * ($hl + 0.145)}]
    set hm [expr {max($hw, 0.18)}]
    if {$w <= 2.0} {
        set spans [list [expr {$cy - $hm}] [expr {$cy + $hm}]]
    } else {
        set spans {}
        foreach end $ends {
            if {$end eq "low"} {
                lappend spans [expr {$cy - $hw}] [expr {$cy - $hw + 1.0}]
            } else {
                lappend spans [expr {$cy + $hw - 1.0}] [expr {$cy + $hw}]
            }
        }
    }
    foreach {ya yb} $spans {
        R metal1 [expr {$xd - 0.13}] $ya [expr {$xd + 0.13}] $yb
        R via1 [expr {$xd - 0.13}] [expr {$ya + 0.05}] [expr {$xd + 0.13}] [expr {$yb - 0.05}]
        R metal2 [expr {$xd - 0.19}] $ya [expr {$xd + 0.19}] $yb
    }

    # gate pads grown away from the channel
    set gh [expr {max(0.145, $hl - 0.02)}]
    foreach sgn {1 -1} {
        set y1 [expr {$cy + $sgn * ($hw + $pad + 0.1)}]
        set y2 [expr {$cy + $sgn * ($hw + $pad + 0.38)}]
        R metal1 [expr {$cx - $gh}] $y1 [expr {$cx + $gh}] $y2
    }

    return [dict create drain $xd bottom [expr {$cy - $hw}] top [expr {$cy + $hw}] \
        gate_low [expr {$cy - $hw - $pad}] gate_high [expr {$cy + $hw + $pad}] \
        ring_low [expr {$cy - $hw - $ring}] ring_high [expr {$cy + $hw + $ring}]]
}

# Inverter: pfet above nfet in one column at x c, their rings 1.4 apart
# about y gap, pfet source left and nfet source right. The gates join on
# met1 through the gap, the drains on met2. A gate pad on met2 is put on
# side gside of the gap (0 for none).
proc unit {c gap wp wn gside {pends low} {nends high}} {
    set p [fet pfet_01v8 $c [expr {$gap + 0.7 + 0.915 + $wp / 2.0}] $wp 0.15 -1 $pends]
    set n [fet nfet_01v8 $c [expr {$gap - 0.7 - 0.87 - $wn / 2.0}] $wn 0.15 1 $nends]

    # gate
    R metal1 [expr {$c - 0.145}] [expr {[dict get $n gate_high] + 0.05}] \
        [expr {$c + 0.145}] [expr {[dict get $p gate_low] - 0.05}]
    if {$gside != 0} {
        set xg [expr {$c + $gside * 0.85}]
        R metal1 $c [expr {$gap - 0.16}] $xg [expr {$gap + 0.16}]
        via $xg $gap 1 2
    }

    # drains
    set xp [dict get $p drain]
    set xn [dict get $n drain]
    R metal2 [expr {$xp - 0.19}] [expr {$gap - 0.15}] [expr {$xp + 0.19}] [expr {[dict get $p bottom] + 0.5}]
    R metal2 [expr {$xn - 0.19}] [expr {[dict get $n top] - 0.5}] [expr {$xn + 0.19}] [expr {$gap + 0.15}]
    R metal2 [expr {$xn - 0.19}] [expr {$gap - 0.15}] [expr {$xp + 0.19}] [expr {$gap + 0.15}]

    return [dict create p $p n $n gap $gap]
}

# ===========================================================================
# Floorplan (P half, microns)
# ===========================================================================

# Columns, outer to inner: input inverter over the first buffer stage,
# cross-coupled pull and cross inverters, last stage over the second stage
set COL_C 27.7
set COL_B 30.5
set COL_A 33.3

# Gaps of the inverters: the lower row, then each column's upper ones
set ROW    6.6
set GAP_IV 16.64
set GAP_X2 15.24
set GAP_B3 22.0

set MIM_X 12.5
set MIM_Y 17.5
set RES_X 20.0
set RES_Y 16.7
set RES_L 11.58
set LATCH_N 24.215
set LATCH_P 28.6

set PAD_IN  {18.0 3.5}
set PAD_OUT {33.45 32.5}

# Nets that cross the centre line run on met3 from the P half and on met4
# from the N half, at heights far enough apart that the via pads stay clear
# and each pair couples little
set CROSS [dict create \
    P {layer 3 one 8.45 two 13.4 y 25.0} \
    N {layer 4 one 9.7  two 15.2 y 23.6}]

# ===========================================================================
# Routing on one layer (3 or 4)
# ===========================================================================

# Down to a met2 strip
proc drop {x y top} {
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$top == 4} {
        R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        R metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Drain finger up to met2 at one height
proc tap {x y} {
    R metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R metal2 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]
}

proc run {top x1 y1 x2 y2} {
    R metal$top [expr {min($x1, $x2) - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {max($x1, $x2) + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

# ===========================================================================
# One half
# ===========================================================================

proc half {side} {
    global WIDTH COL_A COL_B COL_C ROW GAP_IV GAP_X2 GAP_B3
    global MIM_X MIM_Y RES_X RES_Y RES_L LATCH_N LATCH_P PAD_IN PAD_OUT CROSS
    set own [dict get $CROSS $side]
    set top [dict get $own layer]

    # ---- inverters ----
    set b1 [unit $COL_C $ROW    2.5  1   0]
    set iv [unit $COL_C $GAP_IV 7    2   1   low {low high}]
    set x1 [unit $COL_B $ROW    1.75 0.7 -1]
    set x2 [unit $COL_B $GAP_X2 3.5  1.4 0]
    set b2 [unit $COL_A $ROW    5    2   -1  {low high}]
    set b3 [unit $COL_A $GAP_B3 10   4   0   {low high}]

    # ---- cross-coupled pull, nfet turned to fit the column ----
    set cx $COL_B
    set lp [fet pfet_01v8 [expr {$cx - 0.1}] $LATCH_P 1.05 1 -1]
    generate nfet_01v8 $cx $LATCH_N {w 0.42 nf 1 l 3} 0 1
    set yl [expr {$LATCH_N - 1.645}]
    set yh [expr {$LATCH_N + 1.645}]
    # source (lower strip) to ring on li, ring to VSS
    R li [expr {$cx - 0.21}] [expr {$LATCH_N - 2.3}] [expr {$cx + 0.21}] [expr {$yl + 0.085}]
    ringtap [expr {$cx + 0.995}] [expr {$LATCH_N - 1.7}] 1
    # drain (upper strip) to the pfet's drain
    R metal1 [expr {$cx - 0.21}] [expr {$yh - 0.13}] [expr {$cx + 0.21}] [expr {$yh + 0.13}]
    R via1 [expr {$cx - 0.13}] [expr {$yh - 0.13}] [expr {$cx + 0.13}] [expr {$yh + 0.13}]
    set xd [dict get $lp drain]
    R metal2 [expr {$cx - 0.25}] [expr {$yh - 0.25}] [expr {$xd + 0.19}] [expr {$yh + 0.25}]
    R metal2 [expr {$xd - 0.19}] [expr {$yh - 0.25}] [expr {$xd + 0.19}] [dict get $lp top]
    # gate, from the nfet's left pad up to the pfet's lower pad
    R metal1 [expr {$cx - 0.6}] [expr {$LATCH_N + 1.3}] [expr {$cx - 0.37}] [expr {[dict get $lp gate_low] - 0.1}]
    # pfet ring to the VDD spine
    R metal2 [expr {$cx - 1.5}] [expr {$LATCH_P - 0.25}] [expr {$cx - 0.6}] [expr {$LATCH_P + 0.25}]

    # ---- supply spines ----
    foreach c [list $COL_C $COL_B $COL_A] low [list $b1 $x1 $b2] high [list $iv {} $b3] {
        set ylow [expr {[dict get $low p bottom] - 0.45}]
        R metal2 [expr {$c - 1.1}] $ylow [expr {$c - 0.6}] 34.5
        if {$high eq ""} {
            set yhigh [expr {$LATCH_N - 1.7 + 0.25}]
            R metal2 [expr {$c + 0.6}] [expr {$LATCH_N - 2.0}] [expr {$c + 1.16}] $yhigh
        } else {
            set yhigh [expr {[dict get $high n top] + 0.45}]
        }
        R metal2 [expr {$c + 0.6}] 1.5 [expr {$c + 1.1}] $yhigh
    }

    # ---- nwell joining neighbouring pfets ----
    set edge [expr {$WIDTH / 2.0}]
    foreach {xa ya xb yb} [list \
        34.355 22.52 $edge  34.71 \
        34.355 7.12  $edge  14.31 \
        28.755 17.16 29.445 21.45 \
        26.645 26.35 28.755 28.0 \
        28.755 26.86 29.3   28.0 \
        31.88  26.98 32.245 30.22 \
        28.755 7.12  29.445 11.06 \
        31.555 7.12  32.245 11.06] {
        R nwell $xa $ya $xb $yb
    }

    # ---- coupling capacitor, drawn with its bottom-plate strip outside ----
    generate cap_mim_m3_1 $MIM_X $MIM_Y {w 22 l 22} 1

    # input pad, reaching the bottom plate on met2 below y 5
    lassign $PAD_IN xi yi
    R metal3 [expr {$xi - 0.5}] [expr {$yi - 0.5}] [expr {$xi + 0.5}] [expr {$yi + 0.5}]
    R via2 [expr {$xi - 0.14}] [expr {$yi - 0.39}] [expr {$xi + 0.14}] [expr {$yi - 0.11}]
    R metal2 [expr {$xi - 0.5}] [expr {$yi - 0.5}] [expr {$xi + 0.5}] 5.75
    R via2 [expr {$xi - 0.14}] 5.26 [expr {$xi + 0.14}] 5.54
    R metal3 [expr {$xi - 0.5}] 5.05 [expr {$xi + 0.5}] 6.4
    L [expr {$side eq "P" ? "CKP" : "CKN"}] metal3 $xi $yi

    # ---- bias resistor under the capacitor, both ends at the bottom ----
    generate res_high_po_0p35 $RES_X $RES_Y [list l $RES_L nx 8 snake 1]
    set yring [expr {$RES_Y - 6.545 + 0.085}]
    foreach x {19.3 20.1 20.9} {
        ringtap $x $yring 0
    }
    R metal2 19.1 1.5 21.1 [expr {$yring + 0.19}]

    # ---- input node A: top plate, far resistor end, inverter gate ----
    set ga [dict get $iv gap]
    set xa 25.85
    set xr [expr {$RES_X - 2.905}]
    R mcon [expr {$xr - 0.085}] [expr {$RES_Y - 4.285}] [expr {$xr + 0.085}] [expr {$RES_Y - 4.115}]
    R metal1 [expr {$xr - 0.15}] [expr {$RES_Y - 4.35}] [expr {$xr + 0.15}] [expr {$ga + 0.15}]
    R metal1 [expr {$xr - 0.15}] [expr {$ga - 0.15}] $xa [expr {$ga + 0.15}]
    via $xa $ga 1 4
    via [expr {$COL_C + 0.85}] $ga 2 4
    R metal4 24.0 [expr {$ga - 0.25}] [expr {$COL_C + 1.1}] [expr {$ga + 0.25}]

    # ---- Y: near resistor end, input inverter, first stage, pull ----
    # input inverter's nfet drain down to the first stage's upper gate pad
    set xn [dict get $iv n drain]
    set yb [expr {[dict get $b1 p gate_high] + 0.19}]
    R metal2 [expr {$xn - 0.19}] [expr {$yb - 0.16}] [expr {$xn + 0.19}] [dict get $iv n bottom]
    R metal2 [expr {$xn - 0.19}] [expr {$yb - 0.16}] [expr {$COL_C + 0.16}] [expr {$yb + 0.16}]
    R via1 [expr {$COL_C - 0.13}] [expr {$yb - 0.13}] [expr {$COL_C + 0.13}] [expr {$yb + 0.13}]
    # resistor end on met1 to that drain
    set xr [expr {$RES_X + 2.905}]
    R mcon [expr {$xr - 0.085}] 11.915 [expr {$xr + 0.085}] 12.085
    R metal1 [expr {$xr - 0.15}] 11.85 $xn 12.15
    via $xn 12.0 1 1
    R via1 [expr {$xn - 0.13}] 11.87 [expr {$xn + 0.13}] 12.13

    # ---- output pad on the last stage's drain ----
    lassign $PAD_OUT xo yo
    R metal3 [expr {$xo - 0.5}] [expr {$yo - 0.5}] [expr {$xo + 0.5}] [expr {$yo + 0.5}]
    set xd [dict get $b3 p drain]
    R via2 [expr {$xd - 0.14}] [expr {$yo + 0.18}] [expr {$xd + 0.14}] [expr {$yo + 0.46}]
    L [expr {$side eq "P" ? "CK" : "CKB"}] metal3 $xo $yo

    # ---- second stage's drain up to the last stage's lower gate pad ----
    set xp [dict get $b2 p drain]
    set yc [expr {[dict get $b3 n gate_low] - 0.22}]
    R metal2 [expr {$xp - 0.19}] [expr {[dict get $b2 p top] - 1.0}] [expr {$xp + 0.19}] [expr {$yc + 0.16}]
    R metal2 [expr {$COL_A - 0.16}] [expr {$yc - 0.16}] [expr {$xp + 0.19}] [expr {$yc + 0.16}]
    R via1 [expr {$COL_A - 0.13}] [expr {$yc - 0.13}] [expr {$COL_A + 0.13}] [expr {$yc + 0.13}]

    # ---- nets of this half that reach the far half ----
    # Y: input inverter, this pull's drain, the far pull's gate
    set y [dict get $own y]
    set xb [expr {[dict get $lp drain]}]
    set xg [expr {$WIDTH - ($COL_B + 0.48)}]
    set xi [dict get $iv p drain]
    tap $xi $y
    drop $xi $y $top
    run $top $xi $y $xg $y
    run $top $xb $y $xb 26.0
    drop $xb 26.0 $top
    run $top $xg $y $xg 24.0
    via $xg 24.0 1 $top

    # P1: first stage out, second stage and cross inverter in
    set y [dict get $own one]
    set xg [expr {$WIDTH - ($COL_B - 0.85)}]
    set xs [dict get $b1 p drain]
    run $top $xs $y $xg $y
    tap $xs $y
    drop $xs $y $top
    tap [dict get $x1 p drain] $y
    drop [dict get $x1 p drain] $y $top
    set x [expr {$COL_A - 0.85}]
    run $top $x $y $x $ROW
    via $x $ROW 2 $top
    run $top $xg $y $xg $ROW
    via $xg $ROW 2 $top

    # P2: second stage out, its cross inverter, the far one's lower gate pad
    set y [dict get $own two]
    set xg [expr {$WIDTH - $COL_B}]
    set yg [expr {[dict get $x2 n gate_low] - 0.25}]
    set xs [dict get $x2 n drain]
    run $top $xs $y $xg $y
    drop $xs $y $top
    drop [dict get $b2 p drain] $y $top
    run $top $xg $y $xg $yg
    via $xg $yg 1 $top
}

# ===========================================================================
# Rails and halves
# ===========================================================================

R metal2 0 0 $WIDTH 2.0
R metal2 0 34.0 $WIDTH $HEIGHT
L VDD metal2 [expr {$WIDTH / 2.0}] 35.0
L VSS metal2 [expr {$WIDTH / 2.0}] 1.0

set MIRROR 0
half P
set MIRROR 1
half N
set MIRROR 0

# Port order of the subcircuit
foreach {name index} {VDD 1 VSS 2 CKP 3 CKN 4 CK 5 CKB 6} {
    port $name index $index
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
cd $out
writeall force
gds write tumrin_rx.gds
puts "wrote $out/tumrin_rx.gds"
quit -noprompt
