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
proc generate {kind cx cy params {flip 0}} {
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
# spine on that side, and the drain gets a met2 strip over its met1.
proc fet {kind cx cy w l src} {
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
    R metal1 [expr {$xd - 0.13}] [expr {$cy - $hm}] [expr {$xd + 0.13}] [expr {$cy + $hm}]
    R via1 [expr {$xd - 0.13}] [expr {$cy - $hm + 0.05}] [expr {$xd + 0.13}] [expr {$cy + $hm - 0.05}]
    R metal2 [expr {$xd - 0.19}] [expr {$cy - $hm}] [expr {$xd + 0.19}] [expr {$cy + $hm}]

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

# Inverter: pfet above nfet in one column at x c, pfet source left, nfet
# source right. The gate joins through the gap on met1 and is brought to a
# met2 pad on side gside of the gap, the drains join on met2 in the gap.
proc inverter {c yp wp yn wn gside} {
    set p [fet pfet_01v8 $c $yp $wp 0.15 -1]
    set n [fet nfet_01v8 $c $yn $wn 0.15 1]
    set gap [expr {([dict get $n ring_high] + [dict get $p ring_low]) / 2.0}]

    # gate
    R metal1 [expr {$c - 0.145}] [expr {[dict get $n gate_high] + 0.05}] \
        [expr {$c + 0.145}] [expr {[dict get $p gate_low] - 0.05}]
    set xg [expr {$c + $gside * 0.85}]
    R metal1 $c [expr {$gap - 0.16}] $xg [expr {$gap + 0.16}]
    via $xg $gap 1 2

    # drains
    set xp [dict get $p drain]
    set xn [dict get $n drain]
    R metal2 [expr {$xp - 0.19}] [expr {$gap - 0.15}] [expr {$xp + 0.19}] [dict get $p top]
    R metal2 [expr {$xn - 0.19}] [dict get $n bottom] [expr {$xn + 0.19}] [expr {$gap + 0.15}]
    R metal2 [expr {$xn - 0.19}] [expr {$gap - 0.15}] [expr {$xp + 0.19}] [expr {$gap + 0.15}]

    return [dict create p $p n $n gap $gap gate $xg]
}

# ===========================================================================
# Floorplan (P half, microns)
# ===========================================================================

# Inverter columns, inner to outer
set COL_A 33.3
set COL_B 30.5
set COL_C 27.7

set MIM_X 12.5
set MIM_Y 17.5
set RES_X 19.8
set RES_Y 12.0
set RES_L 11.58
set LATCH_X 10.0

set PAD_IN  {18.0 3.5}
set PAD_OUT {33.45 32.5}

# Trunk heights on met3, P half first. Each cross-coupled pair of nets
# runs at two heights between its two ends, so both nets get the same length.
set TRUNK [dict create \
    P {one 8.7 two 10.6 y 27.0} \
    N {one 9.55 two 11.45 y 27.8}]

# ===========================================================================
# One half
# ===========================================================================

proc half {side other} {
    global WIDTH COL_A COL_B COL_C MIM_X MIM_Y RES_X RES_Y RES_L LATCH_X
    global PAD_IN PAD_OUT TRUNK
    set own [dict get $TRUNK $side]
    set far [dict get $TRUNK $other]

    # ---- inverter columns ----
    # tier 2 gates are taken on the inner side of the gap, tier 1 on the
    # outer side, clear of the supply spines that pass the gap
    set b3 [inverter $COL_A 27.705 10   17.24 4   1]
    set x1 [inverter $COL_A 8.91   1.75 4.22  0.7 -1]
    set iv [inverter $COL_B 29.205 7    21.24 2   1]
    set x2 [inverter $COL_B 10.485 3.5  4.57  1.4 -1]
    set b2 [inverter $COL_C 30.205 5    23.24 2   1]
    set b1 [inverter $COL_C 9.585  2.5  4.37  1   -1]

    # supply spines, VDD down to the tier 1 pfet, VSS up to the tier 2 nfet
    foreach c [list $COL_A $COL_B $COL_C] top [list $b3 $iv $b2] low [list $x1 $x2 $b1] {
        set ylow [expr {[dict get $low p bottom] - 0.45}]
        R metal2 [expr {$c - 1.1}] $ylow [expr {$c - 0.6}] 34.5
        set yhigh [expr {[dict get $top n top] + 0.45}]
        R metal2 [expr {$c + 0.6}] 1.5 [expr {$c + 1.1}] $yhigh
    }

    # nwell between the pfets of one tier, across the centre line too
    set edge [expr {$WIDTH / 2.0}]
    foreach {xa xb ya yb} [list \
        [expr {$COL_C + 1.0}] [expr {$COL_B - 1.0}] 26.61 33.8 \
        [expr {$COL_B + 1.0}] [expr {$COL_A - 1.0}] 24.61 33.8 \
        [expr {$COL_A + 1.0}] $edge                 21.61 33.8 \
        [expr {$COL_C + 1.0}] [expr {$COL_B - 1.0}] 7.64  11.93 \
        [expr {$COL_B + 1.0}] [expr {$COL_A - 1.0}] 7.64  10.88 \
        [expr {$COL_A + 1.0}] $edge                 6.94  10.88] {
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
    set yend [expr {$RES_Y - 4.8}]
    set ring [expr {$RES_Y - 6.545 + 0.085}]
    foreach x {20.5 21.3 22.1} {
        ringtap $x $ring 0
    }
    R metal2 20.3 1.5 22.3 [expr {$ring + 0.19}]

    # ---- input node A: top plate, resistor end, inverter gate ----
    set ga [dict get $iv gap]
    set xa 25.82
    R metal4 24.0 [expr {$ga - 0.22}] [expr {$xa + 0.22}] [expr {$ga + 0.22}]
    set xr [expr {$RES_X + 2.905}]
    R mcon [expr {$xr - 0.085}] [expr {$yend + 0.515}] [expr {$xr + 0.085}] [expr {$yend + 0.685}]
    R metal1 [expr {$xr - 0.145}] [expr {$yend + 0.4}] [expr {$xr + 0.145}] [expr {$ga + 0.16}]
    R metal1 [expr {$xr - 0.145}] [expr {$ga - 0.16}] $xa [expr {$ga + 0.16}]
    via $xa $ga 1 4
    R metal3 $xa [expr {$ga - 0.25}] [expr {[dict get $iv gate] + 0.25}] [expr {$ga + 0.25}]
    R via2 [expr {[dict get $iv gate] - 0.14}] [expr {$ga - 0.14}] \
        [expr {[dict get $iv gate] + 0.14}] [expr {$ga + 0.14}]

    # ---- output node Y ----
    # resistor end to the first buffer's gate on met2, and up on met4
    set xl [expr {$RES_X - 2.905}]
    set gy [dict get $b1 gap]
    ringtap $xl $gy 1
    R metal2 [expr {$xl - 0.25}] [expr {$gy - 0.25}] [expr {$xl + 0.25}] [expr {$gy + 0.25}]
    R metal2 $xl [expr {$gy - 0.15}] [dict get $b1 gate] [expr {$gy + 0.15}]
    set xy 26.6
    set yy [dict get $own y]
    via $xy $gy 2 4
    R metal4 [expr {$xy - 0.22}] $gy [expr {$xy + 0.22}] $yy
    via $xy $yy 3 4
    R metal3 [expr {$xy - 0.25}] [expr {$yy - 0.25}] [expr {$WIDTH - $xa + 0.25}] [expr {$yy + 0.25}]
    drop [dict get $iv p drain] $yy

    # ---- cross-coupled pull under the capacitor ----
    set ln [fet nfet_01v8 $LATCH_X 24.5 0.42 3 -1]
    set lp [fet pfet_01v8 $LATCH_X 28.62 1.05 1 1]
    R metal2 [expr {$LATCH_X - 2.55}] 1.5 [expr {$LATCH_X - 1.9}] 24.9
    R metal2 [expr {$LATCH_X + 0.95}] 27.3 [expr {$LATCH_X + 1.5}] 34.5
    R metal1 [expr {$LATCH_X - 0.145}] [expr {[dict get $ln gate_high] + 0.05}] \
        [expr {$LATCH_X + 0.145}] [expr {[dict get $lp gate_low] - 0.05}]

    # drains to Y
    set xdn [dict get $ln drain]
    set xdp [dict get $lp drain]
    set gl [expr {([dict get $ln ring_high] + [dict get $lp ring_low]) / 2.0}]
    R metal2 [expr {$xdp - 0.19}] [expr {$gl - 0.15}] [expr {$xdp + 0.19}] [dict get $lp top]
    R metal2 [expr {$xdn - 0.19}] [dict get $ln bottom] [expr {$xdn + 0.19}] [expr {$gl + 0.15}]
    R metal2 [expr {$xdp - 0.19}] [expr {$gl - 0.15}] [expr {$xdn + 0.19}] [expr {$gl + 0.15}]
    R metal2 [expr {$xdn - 0.19}] 25.85 $xa 26.15
    R metal2 [expr {$xdn - 0.19}] 25.85 [expr {$xdn + 0.19}] $gl
    via $xa 26.0 2 3
    R metal3 $xa 25.75 [expr {$xy + 0.25}] 26.25
    via $xy 26.0 3 4

    # gate from the far half's Y, over the pfet and around its VDD spine
    set yg [dict get $far y]
    set top [expr {[dict get $lp gate_high] + 0.05}]
    R metal1 [expr {$LATCH_X - 0.145}] $top [expr {$LATCH_X + 0.145}] 30.76
    R metal1 [expr {$LATCH_X - 0.145}] 30.44 [expr {$LATCH_X + 2.1}] 30.76
    via [expr {$LATCH_X + 2.0}] 30.6 1 2
    R metal2 [expr {$LATCH_X + 2.0}] 30.45 24.95 30.75
    R metal2 24.65 $yg 24.95 30.75
    R metal2 24.65 [expr {$yg - 0.15}] $xa [expr {$yg + 0.15}]
    via $xa $yg 2 3

    # ---- P1: first buffer stage out, to the second stage and the far
    # half's cross inverter ----
    set y1 [dict get $own one]
    set xfar [expr {$WIDTH - [dict get $x1 gate]}]
    R metal3 [expr {[dict get $b1 p drain] - 0.25}] [expr {$y1 - 0.25}] [expr {$xfar + 0.25}] [expr {$y1 + 0.25}]
    drop [dict get $b1 p drain] $y1
    drop [dict get $x1 p drain] $y1
    riser [dict get $b2 gate] $y1 [dict get $b2 gap]
    riser $xfar $y1 [dict get $x1 gap]

    # ---- P2: second stage out, to the last stage and the far half ----
    set y2 [dict get $own two]
    set xfar [expr {$WIDTH - [dict get $x2 gate]}]
    set xb2 [dict get $b2 n drain]
    R metal3 [expr {$xb2 - 0.25}] [expr {$y2 - 0.25}] [expr {$xfar + 0.25}] [expr {$y2 + 0.25}]
    drop [dict get $x2 p drain] $y2
    riser [dict get $b3 gate] $y2 [dict get $b3 gap]
    riser $xfar $y2 [dict get $x2 gap]
    via $xb2 $y2 3 4
    R metal4 [expr {$xb2 - 0.22}] $y2 [expr {$xb2 + 0.22}] 22.6
    via $xb2 22.6 3 4
    drop $xb2 22.6

    # ---- output pad on the last stage's drain ----
    lassign $PAD_OUT xo yo
    R metal3 [expr {$xo - 0.5}] [expr {$yo - 0.5}] [expr {$xo + 0.5}] [expr {$yo + 0.5}]
    set xd [dict get $b3 p drain]
    R via2 [expr {$xd - 0.14}] [expr {$yo - 0.39}] [expr {$xd + 0.14}] [expr {$yo - 0.11}]
    L [expr {$side eq "P" ? "CK" : "CKB"}] metal3 $xo $yo
}

# via2 from a met2 strip to a met3 trunk
proc drop {x y} {
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    R metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# met4 from a trunk at y1 to a gate pad (met2) at y2
proc riser {x y1 y2} {
    via $x $y1 3 4
    R metal4 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
    via $x $y2 2 4
}

# ===========================================================================
# Rails and halves
# ===========================================================================

R metal2 0 0 $WIDTH 2.0
R metal2 0 34.0 $WIDTH $HEIGHT
L VDD metal2 [expr {$WIDTH / 2.0}] 35.0
L VSS metal2 [expr {$WIDTH / 2.0}] 1.0

set MIRROR 0
half P N
set MIRROR 1
half N P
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
