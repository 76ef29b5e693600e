# ---------------------------------------------------------------------------
# tumrin.tcl: top cell, the clock path placed beside the core
# ---------------------------------------------------------------------------

# ===========================================================================
# Setup
# ===========================================================================

set out build/layout
snap internal
addpath $out
load tumrin -silent
box values 0 0 0 0

proc I {um} {
    return [expr {int(round($um * 200.0))}]
}

proc U {internal} {
    return [expr {$internal / 200.0}]
}

proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [I $x1] [I $y1] [I $x2] [I $y2]
    paint $layer
}

proc L {name layer x y} {
    box values [I $x] [I $y] [I $x] [I $y]
    label $name c $layer
    port make
}

# Runs: metal3 along x, metal4 along y, 0.4 um wide
set HW 0.2

proc H {y x1 x2} {
    global HW
    R metal3 $x1 [expr {$y - $HW}] $x2 [expr {$y + $HW}]
}

proc V {x y1 y2} {
    global HW
    R metal4 [expr {$x - $HW}] $y1 [expr {$x + $HW}] $y2
}

# Magic draws a via's cuts inside the area painted, so each is 0.4 um
proc via3 {x y} {
    R metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    R via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via2 {x y} {
    R metal2 [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$x + 0.35}] [expr {$y + 0.3}]
    R via2   [expr {$x - 0.2}]  [expr {$y - 0.2}] [expr {$x + 0.2}]  [expr {$y + 0.2}]
    R metal3 [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$x + 0.35}] [expr {$y + 0.3}]
}

# ===========================================================================
# Blocks
# ===========================================================================

# Block outlines in their own frame: x along the width, y 0 to 36 um with
# VSS at the bottom and the pads in the top-edge band. Each is placed turned
# a quarter clockwise, pads facing east, so that its own (u, v) lands at
# (left + v, top - u).
set BLOCK_H 36.0

proc bounds {cell} {
    load $cell -silent
    select top cell
    set result [list]
    foreach value [box values] {
        lappend result [U $value]
    }
    load tumrin -silent
    return $result
}

proc labels {cell names} {
    load $cell -silent
    set result [dict create]
    foreach name $names {
        if {[catch {findlabel $name}]} {
            error "$cell has no label $name"
        }
        lassign [box values] x1 y1 x2 y2
        dict set result $name [list [U [expr {($x1 + $x2) / 2}]] [U [expr {($y1 + $y2) / 2}]]]
    }
    load tumrin -silent
    return $result
}

set PADS [dict create]

proc place {cell names left top} {
    global PADS BLOCK_H
    lassign [bounds $cell] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {abs($x1) > 0.001 || abs($y1) > 0.001 || abs($y2 - $BLOCK_H) > 0.001} {
        error "$cell spans ($x1, $y1) to ($x2, $y2), not 0 to $BLOCK_H um tall from its origin"
    }
    dict for {name at} [labels $cell $names] {
        lassign $at u v
        dict set PADS $cell $name [list [expr {$left + $v}] [expr {$top - $u}]]
    }
    box values [I $left] [I [expr {$top - $width}]] [I $left] [I [expr {$top - $width}]]
    getcell $cell 90
    return $width
}

proc pad {cell name} {
    global PADS
    return [dict get $PADS $cell $name]
}

# Core, centred on the origin
lassign [bounds tumrin_core] cx1 cy1 cx2 cy2
box values [I $cx1] [I $cy1] [I $cx1] [I $cy1]
getcell tumrin_core
set CORE_X $cx2
set CORE_Y $cy2
puts "core [expr {$cx2 - $cx1}] x [expr {$cy2 - $cy1}] um"

# ===========================================================================
# Floorplan
# ===========================================================================
# The divider, phase generator and receiver stand in a strip west of the
# core, pads facing a channel of vertical runs. The drivers stand in the
# core's west pocket between its quadrants, and reach the east quadrants'
# gates under the core's top and bottom edges of the switch band.
set CHANNEL_E [expr {-$CORE_X - 1.0}]
set CHANNEL_W [expr {$CHANNEL_E - 14.0}]
set LEFT      [expr {$CHANNEL_W - $BLOCK_H}]
set RAIL_VSS  [expr {$LEFT + 1.0}]
set RAIL_VDD  [expr {$CHANNEL_W - 1.0}]

# Supply bars leave the strip through the gaps above and below the phase
# generator
set BAR_VSS   64.0
set BAR_VDD  -64.0

set width_div [place tumrin_div {CK CKB EN ENS I IB Q QB} $LEFT \
    [expr {$BAR_VSS + 1.5 + [lindex [bounds tumrin_div] 2]}]]
set width_ph  [place tumrin_phgen {EN ENS I IB Q QB PH1 PH2 PH3 PH4} $LEFT \
    [expr {$BAR_VSS - 1.5}]]
set width_rx  [place tumrin_rx {CK CKB CKP CKN} $LEFT [expr {$BAR_VDD - 1.5}]]
set top_div   [expr {$BAR_VSS + 1.5 + $width_div}]
set low_rx    [expr {$BAR_VDD - 1.5 - $width_rx}]
set low_ph    [expr {$BAR_VSS - 1.5 - $width_ph}]
if {$top_div > $CORE_Y + 5.0 || $low_rx < -$CORE_Y || $low_ph < $BAR_VDD + 1.5} {
    error "strip of [format %.1f $width_div], [format %.1f $width_ph] and [format %.1f $width_rx] um does not fit beside the core"
}

set DRV_LEFT [expr {-$CORE_X + 0.8}]
set width_drv [lindex [bounds tumrin_drv] 2]
if {$width_drv / 2.0 > $BAR_VSS - 1.0} {
    error "tumrin_drv is [format %.1f $width_drv] um wide, over the pocket"
}
place tumrin_drv {GA1 PH1 GB2 GA2 PH2 GB3 GA3 PH3 GB4 GA4 PH4 GB1} \
    $DRV_LEFT [expr {$width_drv / 2.0}]

# ===========================================================================
# Supplies
# ===========================================================================

# strip rails joined across the gaps
foreach x [list $RAIL_VSS $RAIL_VDD] {
    R metal2 [expr {$x - 1.0}] $low_ph [expr {$x + 1.0}] [expr {$BAR_VDD - 1.5}]
    R metal2 [expr {$x - 1.0}] [expr {$BAR_VSS - 1.5}] [expr {$x + 1.0}] [expr {$BAR_VSS + 1.5}]
}

# VSS under the VDD rail on metal1, then over the core's VDD strap on metal3
# to its VSS rail
R via1   [expr {$RAIL_VSS - 0.13}] [expr {$BAR_VSS - 0.13}] [expr {$RAIL_VSS + 0.13}] [expr {$BAR_VSS + 0.13}]
R metal1 [expr {$RAIL_VSS - 0.3}] [expr {$BAR_VSS - 0.3}] [expr {$CHANNEL_W + 2.0}] [expr {$BAR_VSS + 0.3}]
R via1   [expr {$CHANNEL_W + 1.57}] [expr {$BAR_VSS - 0.13}] [expr {$CHANNEL_W + 1.83}] [expr {$BAR_VSS + 0.13}]
R metal2 [expr {$CHANNEL_W + 1.4}] [expr {$BAR_VSS - 0.3}] -132.3 [expr {$BAR_VSS + 0.3}]
R via2   -132.9 [expr {$BAR_VSS - 0.2}] -132.5 [expr {$BAR_VSS + 0.2}]
R metal3 -133.1 [expr {$BAR_VSS - 0.4}] -126.5 [expr {$BAR_VSS + 0.4}]
R metal3 -127.5 46.6 -126.5 [expr {$BAR_VSS + 0.4}]
R via2   -127.2 46.8 -126.8 47.2

# VDD along the lower gap to the core's VDD strap
R metal2 [expr {$RAIL_VDD - 1.0}] [expr {$BAR_VDD - 0.3}] -129.5 [expr {$BAR_VDD + 0.3}]

# drivers' rails to the bars
R metal2 $DRV_LEFT [expr {$width_drv / 2.0}] [expr {$DRV_LEFT + 2.0}] [expr {$BAR_VSS + 0.3}]
R metal2 [expr {$DRV_LEFT + $BLOCK_H - 2.0}] [expr {$BAR_VDD - 0.3}] [expr {$DRV_LEFT + $BLOCK_H}] [expr {-$width_drv / 2.0}]

L VSS metal2 $RAIL_VSS [expr {$BAR_VSS + 1.0}]
L VDD metal2 $RAIL_VDD $BAR_VDD

# ===========================================================================
# Clock path in the channel
# ===========================================================================

proc track {i} {
    global CHANNEL_W
    return [expr {$CHANNEL_W + 0.6 + 0.9 * $i}]
}

# pad to its track on metal3
proc stub {cell name x} {
    lassign [pad $cell $name] px py
    H $py $px $x
    via3 $x $py
    return $py
}

proc net {cells name i} {
    set x [track $i]
    set ys {}
    foreach cell $cells {
        lappend ys [stub $cell $name $x]
    }
    V $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    puts [format "  %-4s track %2d, pads at y %s" $name $i [lmap y $ys {format %.2f $y}]]
    return $x
}

# CK and CKB side by side between the EN run and a VSS shield of the same
# span, so that both see the same load. With EN on one side alone, CKB
# carried 13 fF more than CK and the I and Q latches switched 20 ps apart.
net {tumrin_rx tumrin_div} CK 3
net {tumrin_rx tumrin_div} CKB 4
foreach name {ENS I IB Q QB} i {6 7 8 9 10} {
    net {tumrin_div tumrin_phgen} $name $i
}

# shield, tied to the VSS bar where it crosses the channel
set shield [track 2]
set low [tcl::mathfunc::min [lindex [pad tumrin_rx CK] 1] [lindex [pad tumrin_rx CKB] 1]]
V $shield $low [lindex [pad tumrin_div EN] 1]
via2 $shield $BAR_VSS
via3 $shield $BAR_VSS

# EN from the bottom edge
set x [net {tumrin_div tumrin_phgen} EN 5]
V $x -$CORE_Y [lindex [pad tumrin_phgen EN] 1]
L EN metal4 $x [expr {-$CORE_Y + 0.5}]

# clock inputs to the west edge
foreach name {CKP CKN} {
    lassign [pad tumrin_rx $name] px py
    H $py $LEFT $px
    L $name metal3 [expr {$LEFT + 0.3}] $py
}

# ===========================================================================
# Phases around the drivers' ends
# ===========================================================================
# Each phase leaves the channel above or below the drivers and returns down
# the pocket's east column to its pad. PH1 and PH2 leave upwards and PH3 and
# PH4 downwards, so PH1 shares a channel track with PH3 and PH2 with PH4. The
# two phases that run side by side switch at the same time (one falls as the
# next rises), so their tracks and columns are kept 2 um apart.
foreach name {PH1 PH2 PH3 PH4} i {12 14 12 14} wrap {69.0 71.0 -69.0 -71.0} column {-158.0 -156.0 -157.0 -155.0} {
    set x [track $i]
    set py [stub tumrin_phgen $name $x]
    V $x $py $wrap
    via3 $x $wrap
    H $wrap $x $column
    via3 $column $wrap
    lassign [pad tumrin_drv $name] dx dy
    puts [format "  %-4s track %2d, column %.1f, drawn %.1f um" $name $i $column \
        [expr {abs($x - [lindex [pad tumrin_phgen $name] 0]) + abs($wrap - $py) + abs($column - $x) + abs($wrap - $dy) + abs($column - $dx)}]]
    V $column $wrap $dy
    via3 $column $dy
    H $dy $dx $column
}

# ===========================================================================
# Gates
# ===========================================================================

# Drop from metal3 to the core's gate input on metal1, clear of its drain
# spines on metal2
proc gate_stack {gx s} {
    R via1   [expr {$gx - 0.13}] [expr {$s * 65.15}] [expr {$gx + 0.13}] [expr {$s * 65.41}]
    R metal2 [expr {$gx - 0.3}]  [expr {$s * 64.95}] [expr {$gx + 0.3}]  [expr {$s * 66.05}]
    R via2   [expr {$gx - 0.2}]  [expr {$s * 65.55}] [expr {$gx + 0.2}]  [expr {$s * 65.95}]
    R metal3 [expr {$gx - 0.3}]  [expr {$s * 65.4}]  [expr {$gx + 0.3}]  [expr {$s * 66.1}]
}

# Every gate run leaves its pad on metal3, turns along metal4 in the pocket
# east of the drivers, and enters the core on metal3 (west quadrants) or
# crosses it on metal2 (east quadrants) between its VDD rail and path
# capacitors. Every run but the longest takes a meander in the pocket, so
# that all eight are drawn equally long.
set DRAWN [dict create]
set GATES {
    GB1  100.7  1 74.15
    GA1  118.7  1 76.65
    GA2 -118.7  1 65.75
    GB2 -100.7  1 67.65
    GA3 -118.7 -1 65.75
    GB3 -100.7 -1 67.65
    GA4  118.7 -1 76.65
    GB4  100.7 -1 74.15
}
set PITCH   0.8
set LOW     2.0
set ZONE    {-154.0 -125.0}

# pad to the core's gate input, less the vertical run in the pocket
proc fixed {name gx s level} {
    lassign [pad tumrin_drv $name] dx dy
    return [expr {($gx - $dx) + abs($level - 65.75)}]
}

# Legs between LOW and the level, mirrored for the lower quadrants: the
# first from the pad's height, then an odd number ending at the level. A
# run with no length to spare is one leg.
proc legs {y level vertical} {
    global LOW
    if {$vertical - abs($level - $y) < 0.01} {
        return [list 0 $y]
    }
    for {set k 0} {$k <= 20} {incr k} {
        set low [expr {($y + (2 * $k + 1) * $level - $vertical) / (2.0 * $k + 2.0)}]
        if {$low <= $y && $low >= $LOW} {
            return [list $k $low]
        }
        if {$k > 0} {
            set low [expr {((2 * $k + 1) * $level - $y - $vertical) / (2.0 * $k)}]
            if {$low > $y && $low >= $LOW && $low < $level} {
                return [list $k $low]
            }
        }
    }
    error "no meander of $vertical um from $y to $level"
}

proc gate {name gx s level x0 vertical} {
    global PITCH DRAWN
    lassign [pad tumrin_drv $name] dx dy
    H $dy $dx $x0
    set length [expr {$x0 - $dx}]
    via3 $x0 $dy
    lassign [legs [expr {$s * $dy}] $level $vertical] k low
    set x $x0
    set from $dy
    set to [expr {$s * $low}]
    set top [expr {$s * $level}]
    for {set leg 0} {$leg <= 2 * $k + 1} {incr leg} {
        V $x $from $to
        set length [expr {$length + abs($to - $from)}]
        if {$leg == 2 * $k + 1} break
        R metal4 [expr {$x - 0.2}] [expr {$to - 0.2}] [expr {$x + $PITCH + 0.2}] [expr {$to + 0.2}]
        set x [expr {$x + $PITCH}]
        set from $to
        set to [expr {$to == $top ? $s * $low : $top}]
    }
    via3 $x $top
    if {$gx > 0} {
        R metal3 [expr {$x - 0.3}] [expr {$top - 0.3}] [expr {$x + 1.15}] [expr {$top + 0.3}]
        via2 [expr {$x + 0.8}] $top
        R metal2 [expr {$x + 0.45}] [expr {$top - 0.75}] [expr {$gx + 0.35}] [expr {$top + 0.75}]
        via2 $gx $top
        R metal3 [expr {$gx - 0.2}] [expr {$s * 65.75}] [expr {$gx + 0.2}] $top
    } else {
        H $top $x [expr {$gx + 0.2}]
        R metal3 [expr {$gx - 0.2}] [expr {$s * 65.75}] [expr {$gx + 0.2}] [expr {$top + $s * 0.2}]
    }
    gate_stack $gx $s
    set length [expr {$length + ($gx - $x0) + abs($level - 65.75)}]
    dict set DRAWN $name $length
    return $x
}

# Longest run without a meander sets the length of all
set longest 0.0
foreach {name gx s level} $GATES {
    lassign [pad tumrin_drv $name] dx dy
    set length [expr {[fixed $name $gx $s $level] + abs($s * $level - $dy)}]
    set longest [expr {max($longest, $length)}]
}

# Meanders side by side, upper and lower quadrants apart, and a run from a
# pad in the other half on a column of its own
set next(1) [lindex $ZONE 0]
set next(-1) [lindex $ZONE 0]
puts "Gate runs, drawn length from pad to gate input"
foreach {name gx s level} $GATES {
    lassign [pad tumrin_drv $name] dx dy
    set vertical [expr {$longest - [fixed $name $gx $s $level]}]
    set own [expr {$s * $dy < -$LOW}]
    set x0 [expr {$own ? max($next(1), $next(-1)) : $next($s)}]
    set x [gate $name $gx $s $level $x0 $vertical]
    if {$own} {
        set next(1) [expr {$x + 0.9}]
        set next(-1) [expr {$x + 0.9}]
    } else {
        set next($s) [expr {$x + 0.9}]
    }
    puts [format "  %-4s %7.1f um, meander %4.1f um wide" $name [dict get $DRAWN $name] [expr {$x - $x0}]]
}
foreach half {1 -1} {
    if {$next($half) - 0.9 > [lindex $ZONE 1]} {
        error "gate meanders reach x = [expr {$next($half) - 0.9}], past [lindex $ZONE 1]"
    }
}

# ===========================================================================
# Pins on the core
# ===========================================================================

proc pin {name layer x y} {
    R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    L $name $layer $x $y
}

pin P1 metal5 0 0
pin P2 metal5 0 30
pin P3 metal3 0 0
pin T2 metal1 -87.025 57
pin T1 metal1 86.065 57
pin T0 metal1 85.585 -57

# ===========================================================================
# Output
# ===========================================================================

select top cell
lassign [box values] x1 y1 x2 y2
set area [expr {[U [expr {$x2 - $x1}]] * [U [expr {$y2 - $y1}]] / 1e6}]
puts [format "tumrin %.2f x %.2f um, %.4f mm2" [U [expr {$x2 - $x1}]] [U [expr {$y2 - $y1}]] $area]
gds write $out/tumrin.gds
puts "wrote $out/tumrin.gds"
quit -noprompt
