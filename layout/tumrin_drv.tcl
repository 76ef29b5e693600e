# ---------------------------------------------------------------------------
# tumrin_drv.tcl: layout of the eight switch gate driver chains
# ---------------------------------------------------------------------------

# ===========================================================================
# Setup
# ===========================================================================

set out build/layout
file mkdir $out
snap internal
load tumrin_drv -silent
box values 0 0 0 0

# Microns to internal units (5 nm)
proc I {um} {
    return [expr {int(round($um * 200.0))}]
}

proc R {layer x1 y1 x2 y2} {
    set ax [I $x1]
    set bx [I $x2]
    set ay [I $y1]
    set by [I $y2]
    if {$ax > $bx} {lassign [list $bx $ax] ax bx}
    if {$ay > $by} {lassign [list $by $ay] ay by}
    box values $ax $ay $bx $by
    paint $layer
}

proc L {name layer x y {port 0}} {
    set ix [I $x]
    set iy [I $y]
    box values $ix $iy $ix $iy
    label $name c $layer
    if {$port} {
        port make
    }
}

# ===========================================================================
# Devices
# ===========================================================================

# Kit device, one cell a size, placed centred on (cx, cy). The cell names
# carry the block's prefix, so that the top cell never mixes them up with
# the core's.
proc generate {kind cx cy params} {
    set name [string map {. p} "drv_${kind}_[join $params _]"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        foreach {key value} $params {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${kind}_draw $p
        load tumrin_drv -silent
    }
    box values [I $cx] [I $cy] [I $cx] [I $cy]
    getcell $name child 0 0 parent [I $cx] [I $cy]
}

# Guard ring tap up to met2, on a vertical side of the ring
proc ringtap {x y} {
    R mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R metal1 [expr {$x - 0.13}]  [expr {$y - 0.19}]  [expr {$x + 0.13}]  [expr {$y + 0.19}]
    R via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

# Finger pitch and outer half width of the guard ring. A single finger is
# drawn on a narrower diffusion than the pitch of a multi-finger device.
proc pitch {nf} {
    return [expr {$nf == 1 ? 0.44 : 0.48}]
}

proc ring {nf} {
    return [expr {$nf == 1 ? 0.875 : $nf * 0.24 + 0.655}]
}

# MOS with gate bars, met2 comb and spines, as the core draws it. Drains
# (odd strips) get the spine on the right and the gate loop runs on the
# left, so every device of a chain faces the same way.
proc mos {kind cx cy w nf bars spine} {
    generate $kind $cx $cy [list w $w nf $nf l 0.15]
    set pitch [pitch $nf]
    set ring [ring $nf]
    set half [expr {$w / 2.0}]
    set first [expr {$cx - ($nf - 1) * $pitch / 2.0}]
    set last  [expr {$cx + ($nf - 1) * $pitch / 2.0}]

    # gate bars at both ends, poly and met1, and the loop on the left
    foreach s {1 -1} {
        R poly [expr {$first - 0.165}] [expr {$cy + $s * ($half + 0.11)}] \
               [expr {$last + 0.165}]  [expr {$cy + $s * ($half + 0.44)}]
        R metal1 [expr {$cx - $ring - 0.6}] [expr {$cy + $s * ($half + 0.16)}] \
                 [expr {$last + 0.145}]     [expr {$cy + $s * ($half + 0.39)}]
    }
    set gx1 [expr {$cx - $ring - 0.6}]
    set gx2 [expr {$cx - $ring - 0.3}]
    R metal1 $gx1 [expr {$cy - $half - 0.39}] $gx2 [expr {$cy + $half + 0.39}]

    # source and drain comb on met2
    set step [expr {double($w) / $bars}]
    set inner [expr {$ring - 0.3}]
    for {set k 0} {$k < $bars} {incr k} {
        set y [expr {$cy - $half + ($k + 0.5) * $step}]
        set y1 [expr {$y - 0.4}]
        set y2 [expr {$y + 0.4}]
        set parity [expr {($k % 2 == 0) ? 1 : 0}]
        set side [expr {$parity ? 1 : -1}]
        set far $cx
        for {set i $parity} {$i <= $nf} {incr i 2} {
            set xs [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            R metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
            R via1 [expr {$xs - 0.13}] [expr {$y1 + 0.05}] [expr {$xs + 0.13}] [expr {$y2 - 0.05}]
            if {$side * ($cx - $xs) > $side * ($cx - $far)} {set far $xs}
        }
        R metal2 [expr {$far - $side * 0.13}] $y1 [expr {$cx + $side * ($inner + 0.1)}] $y2
    }

    # spines, drain right and source left
    set y1 [expr {$cy - $half - 0.1}]
    set y2 [expr {$cy + $half + 0.1}]
    set drain  [list [expr {$cx + $inner}] $y1 [expr {$cx + $inner + $spine}] $y2]
    set source [list [expr {$cx - $inner - $spine}] $y1 [expr {$cx - $inner}] $y2]
    R metal2 {*}$drain
    R metal2 {*}$source
    return [dict create ring $ring drain $drain source $source gate [list $gx1 $gx2]]
}

# Guard ring to the source spine, on the ring's left side
proc bodytie {cx cy w ring count} {
    set x [expr {$cx - $ring + 0.085}]
    set step [expr {double($w) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        ringtap $x [expr {$cy - $w / 2.0 + ($k + 0.5) * $step}]
    }
}

# ===========================================================================
# Floorplan (microns)
# ===========================================================================

set WIDTH     102.5
set VSS_RAIL  {0.0 2.0}
set VDD_RAIL  {34.0 36.0}
set PAD_Y     32.5

# Chains at one pitch, all in one orientation, input on the left
set X0        1.0
set PITCH     12.5

# nfet rings end at N_TOP and pfet rings start at P_BOTTOM. The gap holds
# each stage's gate join on met1 and drain join on met2, and the met1 run
# from each drain to the next stage's gate.
set N_TOP     15.0
set P_BOTTOM  17.4
set GATE_Y    {15.9 16.2}
set DRAIN_Y   {16.4 17.0}
set JOIN_Y    {16.5 16.8}

# Chain-relative places: inverter centres, the input landing, the input
# riser and the PH pad's drop, which sits in the next chain
set INV_X     {2.2 5.35 9.72}
set LAND_X    0.6
set STUB_Y    20.5
set RISER_X   9.45
set BAR_Y     {28.45 29.25}
set DROP_X    [expr {$RISER_X + $PITCH / 2.0}]

# Stage sizes from the leaf schematics: pfet w nf bars spine, nfet w nf bars
set STAGES {
    {4    1 3 0.5   2    1 2}
    {10.5 1 6 0.5   7.5  1 5}
    {9    6 6 0.8   10.5 2 6}
}

# ===========================================================================
# Chain
# ===========================================================================

# One inverter, pfet above nfet, gates joined on the left and drains on the
# right in the gap between them
proc inverter {cx wp nfp barsp spine wn nfn barsn} {
    global N_TOP P_BOTTOM GATE_Y DRAIN_Y VSS_RAIL VDD_RAIL
    set halfp [expr {$wp / 2.0}]
    set halfn [expr {$wn / 2.0}]
    set cyp [expr {$P_BOTTOM + $halfp + 0.915}]
    set cyn [expr {$N_TOP - $halfn - 0.87}]

    set pf [mos pfet_01v8 $cx $cyp $wp $nfp $barsp $spine]
    set nf [mos nfet_01v8 $cx $cyn $wn $nfn $barsn $spine]
    bodytie $cx $cyp $wp [dict get $pf ring] [expr {max(1, int(round($wp / 3.0)))}]
    bodytie $cx $cyn $wn [dict get $nf ring] [expr {max(1, int(round($wn / 3.0)))}]

    # supplies
    lassign [dict get $pf source] x1 y1 x2 y2
    R metal2 $x1 $y1 $x2 [lindex $VDD_RAIL 0]
    lassign [dict get $nf source] x1 y1 x2 y2
    R metal2 $x1 [lindex $VSS_RAIL 1] $x2 $y2

    # gates, with a jog where the two rings differ
    set bottom [expr {$cyp - $halfp - 0.39}]
    set top [expr {$cyn + $halfn + 0.39}]
    lassign $GATE_Y y1 y2
    lassign [dict get $pf gate] px1 px2
    lassign [dict get $nf gate] nx1 nx2
    R metal1 $px1 $y1 $px2 $bottom
    R metal1 $nx1 $top $nx2 $y2
    R metal1 [expr {min($px1, $nx1)}] $y1 [expr {max($px2, $nx2)}] $y2

    # drains, with a jog where the two rings differ
    lassign $DRAIN_Y y1 y2
    lassign [dict get $pf drain] px1 py1 px2 py2
    lassign [dict get $nf drain] nx1 ny1 nx2 ny2
    R metal2 $px1 $y1 $px2 $py1
    R metal2 $nx1 $ny2 $nx2 $y2
    R metal2 [expr {min($px1, $nx1)}] $y1 [expr {max($px2, $nx2)}] $y2

    return [dict create input [dict get $pf gate] output [list $nx1 $nx2] pdrain [dict get $pf drain]]
}

proc chain {x} {
    global INV_X STAGES JOIN_Y LAND_X STUB_Y RISER_X BAR_Y PAD_Y
    set stages {}
    foreach cx $INV_X sizes $STAGES {
        lassign $sizes wp nfp barsp spine wn nfn barsn
        lappend stages [inverter [expr {$x + $cx}] $wp $nfp $barsp $spine $wn $nfn $barsn]
    }

    # stage to stage on met1 across the gap, from the drain join
    lassign $JOIN_Y y1 y2
    foreach from [lrange $stages 0 1] to [lrange $stages 1 2] {
        lassign [dict get $from output] dx1 dx2
        lassign [dict get $to input] gx1 gx2
        set xv [expr {($dx1 + $dx2) / 2.0}]
        R metal1 [expr {$xv - 0.2}] $y1 $gx2 $y2
        R via1 [expr {$xv - 0.13}] [expr {$y1 + 0.02}] [expr {$xv + 0.13}] [expr {$y2 - 0.02}]
    }

    # input: first gate left to the landing, up to met3 and right to the riser
    lassign [dict get [lindex $stages 0] input] gx1 gx2
    set xl [expr {$x + $LAND_X}]
    set xr [expr {$x + $RISER_X}]
    R metal1 [expr {$xl - 0.3}] [expr {$STUB_Y - 0.3}] $gx2 [expr {$STUB_Y + 0.3}]
    R via1   [expr {$xl - 0.13}] [expr {$STUB_Y - 0.13}] [expr {$xl + 0.13}] [expr {$STUB_Y + 0.13}]
    R metal2 [expr {$xl - 0.3}] [expr {$STUB_Y - 0.3}] [expr {$xl + 0.3}] [expr {$STUB_Y + 0.3}]
    R via2   [expr {$xl - 0.2}] [expr {$STUB_Y - 0.2}] [expr {$xl + 0.2}] [expr {$STUB_Y + 0.2}]
    R metal3 [expr {$xl - 0.3}] [expr {$STUB_Y - 0.3}] [expr {$xr + 0.3}] [expr {$STUB_Y + 0.3}]
    R metal3 [expr {$xr - 0.3}] [expr {$STUB_Y - 0.3}] [expr {$xr + 0.3}] [lindex $BAR_Y 1]

    # output: the last pfet's drain spine straight up to its pad
    lassign [dict get [lindex $stages 2] pdrain] x1 y1 x2 y2
    R metal2 $x1 $y2 $x2 [expr {$PAD_Y + 0.5}]
    return [expr {($x1 + $x2) / 2.0}]
}

# Pad on met3 over a met2 end, labelled and made a port
proc pad {name x} {
    global PAD_Y
    R metal2 [expr {$x - 0.4}] [expr {$PAD_Y - 0.5}] [expr {$x + 0.4}] [expr {$PAD_Y + 0.5}]
    R via2   [expr {$x - 0.3}] [expr {$PAD_Y - 0.3}] [expr {$x + 0.3}] [expr {$PAD_Y + 0.3}]
    R metal3 [expr {$x - 0.5}] [expr {$PAD_Y - 0.5}] [expr {$x + 0.5}] [expr {$PAD_Y + 0.5}]
    L $name metal3 $x $PAD_Y 1
}

# ===========================================================================
# Pairs
# ===========================================================================

# Each pair shares one phase: bank A chain k and bank B chain k+1 take PHk.
# The PH pad drops at the midpoint of the two risers, so both chains see
# the same length from it, and every G pad sits straight above its chain's
# last drain.
set PAIRS {{A1 B2 PH1} {A2 B3 PH2} {A3 B4 PH3} {A4 B1 PH4}}

set n 0
foreach pair $PAIRS {
    lassign $pair first second phase
    set xa [expr {$X0 + 2 * $n * $PITCH}]
    set xb [expr {$xa + $PITCH}]
    set ga [chain $xa]
    set gb [chain $xb]

    # phase bar between the two risers, and its drop to the pad
    R metal3 [expr {$xa + $RISER_X - 0.3}] [lindex $BAR_Y 0] [expr {$xb + $RISER_X + 0.3}] [lindex $BAR_Y 1]
    set xd [expr {$xa + $DROP_X}]
    R metal2 [expr {$xd - 0.4}] [lindex $BAR_Y 0] [expr {$xd + 0.4}] $PAD_Y
    R via2 [expr {$xd - 0.3}] [expr {[lindex $BAR_Y 0] + 0.1}] [expr {$xd + 0.3}] [expr {[lindex $BAR_Y 1] - 0.1}]

    pad G$first $ga
    pad $phase $xd
    pad G$second $gb
    incr n
}

# ===========================================================================
# Wells and rails
# ===========================================================================

# One n-well under every pfet, so that no two wells sit closer than the
# well spacing
R nwell 0.5 [expr {$P_BOTTOM - 0.18}] [expr {$WIDTH - 0.5}] 30.1

R metal2 0 [lindex $VSS_RAIL 0] $WIDTH [lindex $VSS_RAIL 1]
R metal2 0 [lindex $VDD_RAIL 0] $WIDTH [lindex $VDD_RAIL 1]
L VSS metal2 [expr {$WIDTH / 2.0}] [expr {([lindex $VSS_RAIL 0] + [lindex $VSS_RAIL 1]) / 2.0}] 1
L VDD metal2 [expr {$WIDTH / 2.0}] [expr {([lindex $VDD_RAIL 0] + [lindex $VDD_RAIL 1]) / 2.0}] 1

# ===========================================================================
# Output
# ===========================================================================

select top cell
cd $out
writeall force
gds write tumrin_drv.gds
puts "wrote $out/tumrin_drv.gds"
quit -noprompt
