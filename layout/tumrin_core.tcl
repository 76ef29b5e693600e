# ---------------------------------------------------------------------------
# tumrin_core.tcl: layout of the four-path switch core
# ---------------------------------------------------------------------------

# ===========================================================================
# Setup
# ===========================================================================

set out build/layout
file mkdir $out
snap internal
load tumrin_core -silent
box values 0 0 0 0

# Path k is drawn in the first quadrant's frame and mirrored into its own
set SX 1
set SY 1

proc quadrant {k} {
    global SX SY
    set SX [lindex {1 -1 -1 1} [expr {$k - 1}]]
    set SY [lindex {1 1 -1 -1} [expr {$k - 1}]]
}

proc centre {} {
    global SX SY
    set SX 1
    set SY 1
}

# Microns to internal units (5 nm)
proc I {um} {
    return [expr {int(round($um * 200.0))}]
}

proc R {layer x1 y1 x2 y2} {
    global SX SY
    set ax [I [expr {$SX * $x1}]]
    set bx [I [expr {$SX * $x2}]]
    set ay [I [expr {$SY * $y1}]]
    set by [I [expr {$SY * $y2}]]
    if {$ax > $bx} {lassign [list $bx $ax] ax bx}
    if {$ay > $by} {lassign [list $by $ay] ay by}
    box values $ax $ay $bx $by
    paint $layer
}

proc L {name layer x y {port 0}} {
    global SX SY
    set ix [I [expr {$SX * $x}]]
    set iy [I [expr {$SY * $y}]]
    box values $ix $iy $ix $iy
    label $name c $layer
    if {$port} {
        port make
    }
}

# ===========================================================================
# Devices
# ===========================================================================

set PITCH 0.48

# Kit device, one cell a size, placed centred on (cx, cy)
proc generate {kind cx cy params} {
    global SX SY
    set name [string map {. p} "${kind}_[join $params _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        foreach {key value} $params {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${kind}_draw $p
        load tumrin_core -silent
    }
    set ix [I [expr {$SX * $cx}]]
    set iy [I [expr {$SY * $cy}]]
    box values $ix $iy $ix $iy
    getcell $name child 0 0 parent $ix $iy
}

# Guard ring tap up to met2
proc ringtap {x y vertical} {
    if {$vertical} {
        R mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        R metal1 [expr {$x - 0.13}]  [expr {$y - 0.19}]  [expr {$x + 0.13}]  [expr {$y + 0.19}]
        R via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    } else {
        R mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        R metal1 [expr {$x - 0.19}]  [expr {$y - 0.13}]  [expr {$x + 0.19}]  [expr {$y + 0.13}]
        R via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    }
}

# Via stack over a rectangle, from metal2 up to the given metal
proc stack {x1 y1 x2 y2 top} {
    R metal2 $x1 $y1 $x2 $y2
    foreach {cut metal inset} {via2 metal3 0.10 via3 metal4 0.10 via4 metal5 0.25} {
        R $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        R $metal $x1 $y1 $x2 $y2
        if {$metal eq $top} break
    }
}

# MOS with gate bars, met2 comb and spines. The odd strips (drain) get the
# spine on side odd (+1 right, -1 left), and the gate loop runs on side gate.
proc mos {kind cx cy w nf bars odd gate spine top} {
    global PITCH
    generate $kind $cx $cy [list w $w nf $nf l 0.15]

    set half [expr {$w / 2.0}]
    set ring [expr {$nf * $PITCH / 2.0 + 0.655}]
    set first [expr {$cx - ($nf - 1) * $PITCH / 2.0}]
    set last  [expr {$cx + ($nf - 1) * $PITCH / 2.0}]

    # gate bars at both ends, poly and met1
    # At L = 0.15 the kit contacts each finger at one end only, alternating.
    # Poly bars tie every finger at both ends, because neither the models nor
    # the extraction see the 8.7 kohm along a 27 um finger.
    foreach s {1 -1} {
        set y1 [expr {$cy + $s * ($half + 0.11)}]
        set y2 [expr {$cy + $s * ($half + 0.44)}]
        R poly [expr {$first - 0.165}] $y1 [expr {$last + 0.165}] $y2
        set y1 [expr {$cy + $s * ($half + 0.16)}]
        set y2 [expr {$cy + $s * ($half + 0.39)}]
        if {$gate > 0} {
            R metal1 [expr {$first - 0.145}] $y1 [expr {$cx + $ring + 0.6}] $y2
        } else {
            R metal1 [expr {$cx - $ring - 0.6}] $y1 [expr {$last + 0.145}] $y2
        }
    }
    set x1 [expr {$cx + $gate * ($ring + 0.3)}]
    set x2 [expr {$cx + $gate * ($ring + 0.6)}]
    R metal1 $x1 [expr {$cy - $half - 0.39}] $x2 [expr {$cy + $half + 0.39}]

    # source and drain comb on met2
    set step [expr {double($w) / $bars}]
    set inner [expr {$ring - 0.3}]
    set extent [dict create]
    for {set k 0} {$k < $bars} {incr k} {
        set y [expr {$cy - $half + ($k + 0.5) * $step}]
        set y1 [expr {$y - 0.4}]
        set y2 [expr {$y + 0.4}]
        set parity [expr {($k % 2 == 0) ? 1 : 0}]
        set side [expr {$parity ? $odd : -$odd}]
        set far $cx
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xs [expr {$cx + ($i - $nf / 2.0) * $PITCH}]
            R metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            R via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
            if {$side * ($cx - $xs) > $side * ($cx - $far)} {set far $xs}
        }
        set edge [expr {$cx + $side * ($inner + 0.1)}]
        R metal2 [expr {$far - $side * 0.13}] $y1 $edge $y2
        if {![dict exists $extent $side]} {
            dict set extent $side [list $y1 $y2]
        } else {
            dict set extent $side [list [lindex [dict get $extent $side] 0] $y2]
        }
    }

    set result [dict create ring $ring]
    foreach side {1 -1} {
        lassign [dict get $extent $side] y1 y2
        set y1 [expr {min($y1, $cy - $half - 0.1)}]
        set y2 [expr {max($y2, $cy + $half + 0.1)}]
        set xa [expr {$cx + $side * $inner}]
        set xb [expr {$cx + $side * ($inner + $spine)}]
        if {$xa > $xb} {lassign [list $xb $xa] xa xb}
        if {$top eq "metal2"} {
            R metal2 $xa $y1 $xb $y2
        } else {
            stack $xa $y1 $xb $y2 $top
        }
        set name [expr {$side == $odd ? "drain" : "source"}]
        dict set result $name [list $xa $y1 $xb $y2]
    }
    dict set result topbar [expr {$cy + $half + 0.16}]
    dict set result bottombar [expr {$cy - $half - 0.16}]
    return $result
}

# Guard ring to the source spine, on the ring's vertical side
proc bodytie {cx cy w ring side count} {
    set x [expr {$cx + $side * ($ring - 0.085)}]
    set step [expr {double($w) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$cy - $w / 2.0 + ($k + 0.5) * $step}]
        ringtap $x $y 1
    }
}

# Unit centres of a generated MIM array, from the generator's pitch
proc mim_centres {cx cy unit nx ny} {
    set width [expr {$nx * ($unit + 3.06) - 1.2}]
    set centres {}
    for {set j 0} {$j < $nx} {incr j} {
        for {set i 0} {$i < $ny} {incr i} {
            lappend centres \
                [expr {$cx - $width / 2.0 + 0.2 + $unit / 2.0 + $j * ($unit + 3.06)}] \
                [expr {$cy + ($i - ($ny - 1) / 2.0) * ($unit + 1.6)}]
        }
    }
    return $centres
}

# ===========================================================================
# Floorplan (first quadrant, microns)
# ===========================================================================

set SW_W      27
set SW_NF     10
set SW_BARS   12
set SW_Y      30.0
set SW_B_X    100.0
set SW_A_X    118.0
set SPINE     2.4

set DRV_Y     59.0
set DRVP_DX   -5.0
set DRVN_DX    4.0

set VSS_RAIL  {46.0 48.0}
set VDD_RAIL  {69.0 71.0}
set RAIL_END  128.0

set MIM_UNIT  23.8
set MIM_X0    90.0
set MIM_Y0    78.0
set MIM_W     106.24
set MIM_H     101.6

set P1_HALF   12.0
set P2_BRANCH {20.0 40.0}
set P2_TRUNK  8.0
set P2_BRIDGE 20.0
set P3_HALF   24.0

# ===========================================================================
# Path quadrants
# ===========================================================================

proc switch_cell {k bank xs} {
    global SW_W SW_NF SW_BARS SW_Y SPINE DRV_Y DRVP_DX DRVN_DX VSS_RAIL VDD_RAIL
    # port spine faces away from the other switch
    set odd [expr {$bank eq "B" ? -1 : 1}]
    set xside [expr {-$odd}]

    set sw [mos nfet_01v8 $xs $SW_Y $SW_W $SW_NF $SW_BARS $odd $xside $SPINE metal5]

    # switch body to VSS over the ring's top side
    set yr [expr {$SW_Y + $SW_W / 2.0 + 0.785}]
    foreach dx {-2.0 -1.2 1.2 2.0} {
        ringtap [expr {$xs + $dx}] $yr 0
    }
    R metal2 [expr {$xs - 2.2}] [expr {$yr - 0.2}] [expr {$xs + 2.2}] [expr {$yr + 0.2}]
    R metal2 [expr {$xs - 2.2}] [expr {$yr - 0.2}] [expr {$xs - 1.0}] [lindex $VSS_RAIL 0]
    R metal2 [expr {$xs + 1.0}] [expr {$yr - 0.2}] [expr {$xs + 2.2}] [lindex $VSS_RAIL 0]

    # last driver stage, pfet left and nfet right, drains facing
    set xp [expr {$xs + $DRVP_DX}]
    set xn [expr {$xs + $DRVN_DX}]
    set pf [mos pfet_01v8 $xp $DRV_Y 13 10 6 1 -1 0.8 metal2]
    set nf [mos nfet_01v8 $xn $DRV_Y 11 4 4 -1 1 0.8 metal2]
    bodytie $xp $DRV_Y 13 [dict get $pf ring] -1 4
    bodytie $xn $DRV_Y 11 [dict get $nf ring] 1 3

    # supplies
    lassign [dict get $pf source] x1 y1 x2 y2
    R metal2 $x1 $y1 $x2 [lindex $VDD_RAIL 0]
    lassign [dict get $nf source] x1 y1 x2 y2
    R metal2 $x1 [lindex $VSS_RAIL 1] $x2 $y2

    # driver output to both ends of the switch gate
    set yj [expr {[lindex $VSS_RAIL 1] + 1.2}]
    lassign [dict get $pf drain] px1 py1 px2 py2
    lassign [dict get $nf drain] nx1 ny1 nx2 ny2
    R metal2 $px1 $yj $px2 $py2
    R metal2 $nx1 $yj $nx2 $ny2
    R metal2 $px1 $yj $nx2 [expr {$yj + 0.8}]
    R via1 [expr {$xs - 0.13}] [expr {$yj + 0.27}] [expr {$xs + 0.13}] [expr {$yj + 0.53}]
    R metal1 [expr {$xs - 0.2}] [dict get $sw topbar] [expr {$xs + 0.2}] [expr {$yj + 0.8}]
    L S$bank$k metal1 $xs [expr {$yj - 1.0}]

    # driver input, pfet and nfet gates joined over the drains
    set ytp [dict get $pf topbar]
    set ytn [dict get $nf topbar]
    R metal1 [expr {$xs + 0.5}] $ytn [expr {$xs + 0.9}] [expr {$ytp + 0.23}]
    R metal1 [expr {$xp}] $ytp [expr {$xs + 0.9}] [expr {$ytp + 0.23}]
    R metal1 [expr {$xs + 0.5}] $ytn [expr {$xn}] [expr {$ytn + 0.23}]
    L G$bank$k metal1 [expr {$xs + 0.7}] [expr {$ytn + 0.6}] 1

    return $sw
}

proc path_quadrant {k} {
    global SW_A_X SW_B_X SW_Y SW_W MIM_UNIT MIM_X0 MIM_Y0 MIM_W MIM_H SPINE
    global P1_HALF P2_BRANCH VSS_RAIL VDD_RAIL RAIL_END
    quadrant $k

    set swb [switch_cell $k B $SW_B_X]
    set swa [switch_cell $k A $SW_A_X]

    # P1 branch down to the trunk, widened outward
    lassign [dict get $swa drain] x1 y1 x2 y2
    R metal5 $x1 0 [expr {$x2 + 7.0}] $y2
    # P2 branch toward the centre trunk
    lassign [dict get $swb drain] x1 y1 x2 y2
    R metal5 0 [lindex $P2_BRANCH 0] $x2 [lindex $P2_BRANCH 1]

    # path node on met4 and met5, from both switches to the MIM top plates
    lassign [dict get $swb source] bx1 by1 bx2 by2
    lassign [dict get $swa source] ax1 ay1 ax2 ay2
    set ywide [lindex $VSS_RAIL 1]
    foreach metal {metal4 metal5} {
        R $metal $bx1 $by1 $ax2 $ywide
    }
    R metal4 [expr {$SW_B_X - 5.0}] $ywide [expr {$SW_A_X + 6.0}] [expr {$MIM_Y0 - 1.0}]
    R metal5 [expr {$SW_B_X - 5.0}] $ywide [expr {$SW_A_X + 6.0}] [expr {$MIM_Y0 + 0.5}]
    R via4 [expr {$SW_B_X - 4.5}] [expr {$ywide + 1.0}] [expr {$SW_A_X + 5.5}] [expr {$MIM_Y0 - 1.0}]
    L X$k metal4 [expr {($SW_A_X + $SW_B_X) / 2.0}] [expr {$ywide - 8.0}]

    # path capacitor, 4 x 4 units
    # Bottom plates are joined by a met3 sheet. Top plates are joined on met5
    # through via4 on each unit, because the generator brings every bottom
    # plate up to met4 beside its unit and a met4 sheet would short them.
    set cx [expr {$MIM_X0 + $MIM_W / 2.0}]
    set cy [expr {$MIM_Y0 + $MIM_H / 2.0}]
    generate cap_mim_m3_1 $cx $cy [list w $MIM_UNIT l $MIM_UNIT nx 4 ny 4]
    R metal3 $MIM_X0 $MIM_Y0 [expr {$MIM_X0 + $MIM_W}] [expr {$MIM_Y0 + $MIM_H}]
    R metal5 $MIM_X0 $MIM_Y0 [expr {$MIM_X0 + $MIM_W}] [expr {$MIM_Y0 + $MIM_H}]
    foreach {xc yc} [mim_centres $cx $cy $MIM_UNIT 4 4] {
        R via4 [expr {$xc - 9.0}] [expr {$yc - 9.0}] [expr {$xc + 9.0}] [expr {$yc + 9.0}]
    }

    # P3 sheet from the bottom plates to the hub bar
    R metal3 0 $MIM_Y0 $MIM_X0 [expr {$MIM_Y0 + $MIM_H}]

    # supply rails, joined to the mirrored half at the outer end
    R metal2 0 [lindex $VSS_RAIL 0] $RAIL_END [lindex $VSS_RAIL 1]
    R metal2 0 [lindex $VDD_RAIL 0] [expr {$RAIL_END + 3.0}] [lindex $VDD_RAIL 1]
    R metal2 [expr {$RAIL_END - 2.0}] 0 $RAIL_END [lindex $VSS_RAIL 1]
    R metal2 [expr {$RAIL_END + 1.0}] 0 [expr {$RAIL_END + 3.0}] [lindex $VDD_RAIL 1]
}

foreach k {1 2 3 4} {
    path_quadrant $k
}

# ===========================================================================
# Centre: ports, P3 hub and tuning bank
# ===========================================================================

centre

# P1 trunk on met5 along x
R metal5 [expr {-$SW_A_X - 5.155}] -$P1_HALF [expr {$SW_A_X + 5.155}] $P1_HALF

# P2 trunk along y, dropping to met4 under the P1 trunk
R metal5 -$P2_TRUNK [expr {$P1_HALF + 4.0}] $P2_TRUNK [lindex $P2_BRANCH 1]
R metal5 -$P2_TRUNK [expr {-$P1_HALF - 4.0}] $P2_TRUNK [expr {-[lindex $P2_BRANCH 1]}]
R metal4 -$P2_TRUNK -$P2_BRIDGE $P2_TRUNK $P2_BRIDGE
R via4 [expr {-$P2_TRUNK + 1.0}] [expr {$P1_HALF + 4.5}] [expr {$P2_TRUNK - 1.0}] [expr {$P2_BRIDGE - 0.5}]
R via4 [expr {-$P2_TRUNK + 1.0}] [expr {-$P2_BRIDGE + 0.5}] [expr {$P2_TRUNK - 1.0}] [expr {-$P1_HALF - 4.5}]

# P3 hub bar along y
R metal3 -$P3_HALF -$MIM_Y0 $P3_HALF $MIM_Y0

L P1 metal5 0 0 1
L P2 metal5 0 [expr {([lindex $P2_BRANCH 0] + [lindex $P2_BRANCH 1]) / 2.0}] 1
L P3 metal3 0 0 1
L VSS metal2 0 [expr {([lindex $VSS_RAIL 0] + [lindex $VSS_RAIL 1]) / 2.0}] 1
L VDD metal2 0 [expr {([lindex $VDD_RAIL 0] + [lindex $VDD_RAIL 1]) / 2.0}] 1

# Tuning bank, one row of units in each quadrant between the supply rails.
# The row stays clear of the P1 and P2 buses on met5 to keep them off P3.
set TUNE_Y     57.0
set TUNE_UNIT  22.2
set TUNE_X     54.0
set TUNE_FET_X 84.0

# Units in one row, top plates to the P3 hub bar. Each unit is reached from
# above, clear of the bottom-plate met4 that the generator runs up every
# column's right edge.
proc tune_array {nx} {
    global P3_HALF TUNE_Y TUNE_UNIT TUNE_X
    generate cap_mim_m3_1 $TUNE_X $TUNE_Y [list w $TUNE_UNIT l $TUNE_UNIT nx $nx ny 1]
    set half [expr {($nx * 25.26 - 1.2) / 2.0}]
    set top [expr {$TUNE_Y + 11.3}]
    R metal3 [expr {$TUNE_X - $half}] [expr {$TUNE_Y - 11.3}] [expr {$TUNE_X + $half}] $top

    set bar [expr {$top + 1.5}]
    foreach {xc yc} [mim_centres $TUNE_X $TUNE_Y $TUNE_UNIT $nx 1] {
        R metal4 [expr {$xc - 6.0}] [expr {$top - 3.2}] [expr {$xc + 4.0}] [expr {$bar + 3.0}]
    }
    set hub [expr {$P3_HALF - 8.0}]
    R metal4 $hub $bar [expr {$TUNE_X + $half}] [expr {$bar + 3.0}]
    R via3 [expr {$hub + 0.5}] [expr {$bar + 0.5}] [expr {$hub + 6.0}] [expr {$bar + 2.5}]
}

# Bit switch beside its row, drain toward the units, source to VSS
proc tune_switch {bit nf} {
    global TUNE_Y TUNE_X TUNE_FET_X VSS_RAIL
    set d [mos nfet_01v8 $TUNE_FET_X $TUNE_Y 8 $nf 4 -1 1 0.8 metal2]
    set ring [dict get $d ring]
    bodytie $TUNE_FET_X $TUNE_Y 8 $ring 1 2
    lassign [dict get $d drain] dx1 dy1 dx2 dy2
    R metal3 $TUNE_X [expr {$TUNE_Y - 4.0}] $dx2 [expr {$TUNE_Y + 4.0}]
    R via2 [expr {$dx1 + 0.1}] [expr {$TUNE_Y - 3.0}] [expr {$dx2 - 0.1}] [expr {$TUNE_Y + 3.0}]
    lassign [dict get $d source] sx1 sy1 sx2 sy2
    R metal2 $sx1 [lindex $VSS_RAIL 1] $sx2 $sy2
    L T$bit metal1 [expr {$TUNE_FET_X + $ring + 0.45}] $TUNE_Y 1
    tune_bias $d
}

# Off-bit bias above the bit switch: pfet on T from VDD to M, nfet diode
# from M to the bottom plate
set BIAS_Y     65.0
set BIAS_D_X   83.2
set BIAS_P_X   87.3

proc tune_bias {sw} {
    global TUNE_Y TUNE_FET_X VDD_RAIL BIAS_Y BIAS_D_X BIAS_P_X
    set ring [dict get $sw ring]
    set gx1 [expr {$TUNE_FET_X + $ring + 0.3}]
    set gx2 [expr {$TUNE_FET_X + $ring + 0.6}]
    set top [dict get $sw topbar]

    set dn [mos nfet_01v8 $BIAS_D_X $BIAS_Y 2 2 2 1 1 0.5 metal2]
    set pp [mos pfet_01v8 $BIAS_P_X $BIAS_Y 2 2 2 -1 1 0.5 metal2]
    bodytie $BIAS_P_X $BIAS_Y 2 [dict get $pp ring] 1 1
    set low [expr {$BIAS_Y - 1.39}]

    # diode source to the bit switch's drain spine
    lassign [dict get $dn source] x1 y1 x2 y2
    lassign [dict get $sw drain] tx1 ty1 tx2 ty2
    R metal2 $x1 62.2 $x2 $y2
    R metal2 [expr {min($tx1, $x1)}] 62.2 [expr {max($tx2, $x2)}] 62.7
    R metal2 $tx1 $ty2 $tx2 62.7

    # diode gate to its drain, M, and M to the pfet's drain
    lassign [dict get $dn drain] mx1 my1 mx2 my2
    set lx [expr {$BIAS_D_X + [dict get $dn ring] + 0.45}]
    R metal2 $mx1 [expr {$BIAS_Y + 1.1}] [expr {$lx + 0.15}] [expr {$BIAS_Y + 1.45}]
    R via1 [expr {$lx - 0.13}] [expr {$BIAS_Y + 1.14}] [expr {$lx + 0.13}] [expr {$BIAS_Y + 1.4}]
    R metal1 [expr {$lx - 0.15}] [expr {$BIAS_Y + 1.1}] [expr {$lx + 0.15}] [expr {$BIAS_Y + 1.45}]
    lassign [dict get $pp drain] px1 py1 px2 py2
    R metal2 $mx2 [expr {$BIAS_Y - 0.4}] $px1 [expr {$BIAS_Y + 0.4}]

    # diode body to VSS at the bit switch's source spine
    set bx [expr {$BIAS_D_X + 0.7}]
    ringtap $bx [expr {$BIAS_Y - 1.785}] 0
    lassign [dict get $sw source] sx1 sy1 sx2 sy2
    R metal2 [expr {$bx - 0.2}] 61.3 [expr {$bx + 0.2}] [expr {$BIAS_Y - 1.585}]
    R metal2 [expr {$bx - 0.2}] 61.3 $sx2 61.7
    R metal2 $sx1 $sy2 $sx2 61.7

    # pfet source to VDD
    lassign [dict get $pp source] vx1 vy1 vx2 vy2
    R metal2 $vx1 $vy2 $vx2 [lindex $VDD_RAIL 0]

    # pfet gate to the bit switch's gate loop, on T
    R metal1 $gx1 $top $gx2 [expr {$low + 0.23}]
    R metal1 $gx1 $low [expr {$BIAS_P_X - 0.24}] [expr {$low + 0.23}]
}

# bit 1 and bit 0 on the right, bit 2 in two rows on the left
quadrant 1
tune_array 2
tune_switch 1 4
quadrant 4
tune_array 1
tune_switch 0 2
quadrant 2
tune_array 2
tune_switch 2 8
quadrant 3
tune_array 2

# bit 2 bottom plates joined across the P1 trunk
centre
set edge [expr {$TUNE_X + (2 * 25.26 - 1.2) / 2.0}]
R metal3 -$edge [expr {-$TUNE_Y}] [expr {-$edge + 4.0}] $TUNE_Y

# ===========================================================================
# Wiring estimate
# ===========================================================================

# Sheet resistances from the kit's Magic technology file, mohm per square
proc sheet {layer} {
    global env
    set tech [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $tech]
    close $tech
    if {![regexp "resist \\(all[string map {metal m} $layer]\\)/$layer\\s+(\\d+)" $text -> value]} {
        error "no sheet resistance for $layer"
    }
    return [expr {$value / 1000.0}]
}

set m3 [sheet metal3]
set m4 [sheet metal4]
set m5 [sheet metal5]
set m45 [expr {1.0 / (1.0 / $m4 + 1.0 / $m5)}]

# squares along each leg, from the drawn sizes
set gap    [expr {$SW_A_X - $SW_B_X - 2.0 * 2.755}]
set wide   [expr {$SW_A_X - $SW_B_X + 11.0}]
set ywide  [lindex $VSS_RAIL 1]
set legs_a [list \
    "P1 trunk, centre to branch"  $m5  [expr {($SW_A_X + 5.155) / (2.0 * $P1_HALF)}] \
    "P1 branch to switch centre"  $m5  [expr {($SW_Y - $P1_HALF) / ($SPINE + 7.0)}] \
]
set legs_b [list \
    "P2 bridge, centre to via"    $m4  [expr {$P2_BRIDGE / (2.0 * $P2_TRUNK)}] \
    "P2 branch to switch"         $m5  [expr {$SW_B_X / ([lindex $P2_BRANCH 1] - [lindex $P2_BRANCH 0])}] \
]
set legs_x [list \
    "X node between the switches" $m45 [expr {($ywide - $SW_Y) / $gap}] \
    "X node up to the MIM edge"   $m45 [expr {($MIM_Y0 - $ywide) / $wide}] \
    "MIM top plates (met5)"       $m5  [expr {0.5 * $MIM_H / $MIM_W}] \
    "MIM bottom plates (met3)"    $m3  [expr {0.5 * $MIM_H / $MIM_W}] \
    "P3 sheet to hub bar"         $m3  [expr {($MIM_X0 - $P3_HALF) / $MIM_H}] \
    "P3 hub bar to centre"        $m3  [expr {$MIM_Y0 / (2.0 * $P3_HALF)}] \
]

puts "Wiring resistance a path, estimated from drawn squares (not an extraction)"
set over 0
foreach {bank legs} [list A $legs_a B $legs_b] {
    set total 0.0
    foreach {name rs squares} [concat $legs $legs_x] {
        set ohm [expr {$rs * $squares}]
        set total [expr {$total + $ohm}]
        puts [format "  bank %s  %-30s %6.2f sq  %6.3f ohm" $bank $name $squares $ohm]
    }
    puts [format "  bank %s  %-30s %16s %6.3f ohm (budget 0.5)" $bank "total" "" $total]
    if {$total > 0.5} {
        set over 1
    }
}

# No GDS past the budget, so that make layout fails
if {$over} {
    puts "wiring estimate over 0.5 ohm a path, no GDS written"
    quit -noprompt
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
cd $out
writeall force
gds write tumrin_core.gds
puts "wrote $out/tumrin_core.gds"
quit -noprompt
