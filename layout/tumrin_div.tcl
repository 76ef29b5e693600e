# ---------------------------------------------------------------------------
# tumrin_div.tcl: layout of the synchroniser and divider
# ---------------------------------------------------------------------------

# ===========================================================================
# Setup
# ===========================================================================

set CELL tumrin_div
set out build/layout
file mkdir $out
snap internal
load $CELL -silent
box values 0 0 0 0

# Microns to internal units (5 nm)
proc I {um} {
    return [expr {int(round($um * 200.0))}]
}

proc U {internal} {
    return [expr {$internal / 200.0}]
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

# Rectangle centred on (x, y)
proc C {layer x y w h} {
    R $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc L {name layer x y {port 0}} {
    box values [I $x] [I $y] [I $x] [I $y]
    label $name c $layer
    if {$port} {
        port make
    }
}

# ===========================================================================
# Kit devices
# ===========================================================================

# One cell a size. Returns the bounding boxes (um, cell frame) of the
# layers that the wiring needs.
proc generate {kind params} {
    global CELL
    set name [string map {. p} "${kind}_[join $params _]"]
    set info [dict create name $name]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set p [sky130::sky130_fd_pr__${kind}_defaults]
        foreach {key value} $params {
            dict set p $key $value
        }
        sky130::sky130_fd_pr__${kind}_draw $p
    } else {
        load $name -silent
    }
    select top cell
    dict set info bbox [lmap v [box values] {U $v}]
    foreach layer {ndiff pdiff ndiffc pdiffc polycont xpolycontact} {
        select top cell
        select clear
        select area $layer
        set bb [select bbox]
        if {[llength $bb] == 4 && [lindex $bb 0] < [lindex $bb 2]} {
            dict set info $layer [lmap v $bb {U $v}]
        }
    }
    select clear
    load $CELL -silent
    return $info
}

proc place {info x y} {
    box values [I $x] [I $y] [I $x] [I $y]
    getcell [dict get $info name] child 0 0 parent [I $x] [I $y]
}

# ===========================================================================
# Floorplan (um)
# ===========================================================================

set WIDTH     115.0
set NDIFF_Y   2.6
set PDIFF_Y   23.4
set NWELL_Y   22.0
set RISER_Y   23.0
set PAD_Y     32.5
set TRACK_Y0  2.9
set TRACK_DY  0.64

# stub offsets beyond the contact strip, and spacing between facing pins
set N_JOG     0.23
set P_JOG     0.58
set N_SEP     0.42
set P_SEP     0.80
set DIFF_SEP  0.30

# ===========================================================================
# Leaf cells, one device a line: row, name, w, l, left, gate, right
# ===========================================================================
# Device order and orientation put shared diffusion nets side by side.

set LEAF(guard) {
    n m4  1    1    na   ta   VSS
    n m1  0.42 0.15 VSS  ga   ta
    n m2  0.42 0.15 tb   gb   VSS
    n m6  1    1    VSS  tb   nb
    n m14 1    0.15 RB   rbn  VSS
    n m12 0.84 0.15 VSS  nb   s2
    n m11 0.84 0.15 s2   na   s1
    n m10 0.84 0.15 s1   EN   rbn
    p m15 0.42 1    ta   na   VDD
    p m3  3    1    VDD  ta   na
    p m5  3    1    nb   tb   VDD
    p m16 0.42 1    VDD  nb   tb
    p m8  0.84 0.15 rbn  na   VDD
    p m7  0.84 0.15 VDD  EN   rbn
    p m9  0.84 0.15 rbn  nb   VDD
    p m13 2    0.15 VDD  rbn  RB
}

set LEAF(dffr) {
    n m2  0.42 0.15 clr  RB   VSS
    n m8  0.84 0.15 VSS  RB   m1
    n m7  0.84 0.15 m1   a    b
    n m13 0.6  0.15 b    CK   c
    n m21 0.42 0.15 c    CKB  k4
    n m22 0.42 0.15 k4   Q    VSS
    n m17 1.5  0.15 VSS  c    Q
    n m18 1.5  0.15 Q    clr  VSS
    n m12 0.42 0.15 VSS  b    k2
    n m11 0.42 0.15 k2   CK   a
    n m3  0.6  0.15 a    CKB  D
    p m1  0.84 0.15 clr  RB   VDD
    p m6  0.84 0.15 VDD  RB   b
    p m14 0.6  0.15 b    CKB  c
    p m20 0.42 0.15 c    CK   k3
    p m19 0.42 0.15 k3   Q    VDD
    p m15 6    0.15 VDD  clr  m2
    p m16 6    0.15 m2   c    Q
    p m5  0.84 0.15 b    a    VDD
    p m9  0.42 0.15 VDD  b    k1
    p m10 0.42 0.15 k1   CKB  a
    p m4  0.6  0.15 a    CK   D
}

set LEAF(invs) {
    n m2  1    0.15 Y    A    VSS
    p m1  2    0.15 Y    A    VDD
}

set LEAF(latch) {
    n m8  0.42 0.15 Q    QB   vn
    n m4  1.2  0.15 vn   DB   na
    n m3  1.62 0.15 na   G    Q
    n m19 0.5  0.15 Q    CLR  VSS
    n m18 4    0.15 VSS  CLRB vn
    n m12 1.2  0.15 vn   D    nc
    n m11 1.62 0.15 nc   G    QB
    n m16 0.42 0.15 QB   Q    vn
    p m5  0.84 0.15 Q    QB   vp
    p m1  4    0.15 vp   DB   pa
    p m2  4.84 0.15 pa   GB   Q
    p m17 10   0.15 vp   CLR  VDD
    p m20 1    0.15 VDD  CLRB QB
    p m10 4.84 0.15 QB   GB   pc
    p m9  4    0.15 pc   D    vp
    p m13 0.84 0.15 vp   Q    QB
}

set LEAF(inv) {
    n m2  3.5  0.15 Y    A    VSS
    p m1  8    0.15 Y    A    VDD
}

# Instances: leaf, name, ports in the leaf's order of nets
set INSTANCES {
    guard xguard {CK CK CKB CKB EN EN RB rb}
    dffr  xsync1 {D EN CK CK CKB CKB RB rb Q s1}
    dffr  xsync2 {D s1 CK CK CKB CKB RB rb Q ENS}
    invs  xclr   {A ENS Y clr}
    invs  xclrb  {A clr Y clrb}
    latch xlati  {D xqb DB xq G CKB GB CK CLR clr CLRB clrb Q xi QB xib}
    latch xlatq  {D xi DB xib G CK GB CKB CLR clr CLRB clrb Q xq QB xqb}
    inv   xbufi  {A xib Y I}
    inv   xbufib {A xi Y IB}
    inv   xbufq  {A xqb Y Q}
    inv   xbufqb {A xq Y QB}
}

# Rows, left to right: instance devices (devs INSTANCE NAME ...), pad
# risers and the resistors' supply riser (riser NET), resistors (res NAME
# L FINGERS LEFT RIGHT) and spaces (space UM)
set NROW {
    {devs xguard m4 m1 m2 m6 m14 m12 m11 m10}
    {anchor sync1}
    {devs xsync1}
    {anchor sync2}
    {devs xsync2}
    {anchor clr}
    {devs xclr}
    {devs xclrb}
    {anchor lati}
    {devs xlati}
    {anchor latq}
    {devs xlatq}
    {anchor bufi}
    {devs xbufi}
    {anchor bufib}
    {devs xbufib}
    {anchor bufq}
    {devs xbufq}
    {anchor bufqb}
    {devs xbufqb}
}

set PROW {
    {space 1.0}
    {riser CK}
    {devs xguard m15 m3}
    {riser CKB}
    {devs xguard m5 m16}
    {riser EN}
    {devs xguard m8 m7 m9 m13}
    {riser VDD}
    {anchor sync1}
    {devs xsync1}
    {anchor sync2}
    {devs xsync2}
    {riser ENS}
    {anchor clr}
    {devs xclr}
    {devs xclrb}
    {anchor lati}
    {devs xlati}
    {anchor latq}
    {devs xlatq}
    {riser I}
    {anchor bufi}
    {devs xbufi}
    {riser IB}
    {anchor bufib}
    {devs xbufib}
    {riser Q}
    {anchor bufq}
    {devs xbufq}
    {riser QB}
    {anchor bufqb}
    {devs xbufqb}
}

# Resistors between the rows, over the nfets' wiring: name, length,
# fingers, head nets, left edge
set RESISTORS {
    xguard.r3 20  2  ga  CK  0.6
    xguard.r4 20  2  gb  CKB 3.0
    xguard.r2 300 24 tb  VDD 5.6
    xguard.r1 300 24 ta  VDD 1.0
}
set RES_Y 8.3

# MIMs over the nfets: name, top plate net, centre x
set MIMS {
    xguard.c1 ta 8.0
    xguard.c2 tb 21.5
}
set MIM_SIZE 8

# Inner nets that the testbenches probe, labelled so that they keep their
# names in an extraction that does not match the schematic (a planted fault)
set PROBED {xguard.ta xguard.tb}

# Track of each net, counted up from TRACK_Y0 in steps of TRACK_DY. Nets
# that pass over the MIMs take track 15 or higher, 1.34 um clear of the
# capacitors (capm.11). The guard's timer nodes (ta, tb) and their inverter
# outputs (na, nb) keep a free track beside them, because their wiring
# capacitance sets the trip time. The latch outputs (xi, xib, xq, xqb) have
# free tracks between them over the latches and buffers, and the four
# outputs share one track, so that the I and Q latches are loaded alike.
set TRACKS {
    xguard.ta      15
    xguard.na      19
    xguard.ga      29
    xguard.gb      30
    xguard.tb      17
    xguard.nb      21
    xguard.rbn     26
    rb             25
    EN             27
    xsync1.clr     19
    xsync1.a       21
    xsync1.b       20
    CK             23
    xsync1.c       22
    CKB            24
    s1             26
    xsync2.clr     0
    xsync2.a       3
    xsync2.b       1
    xsync2.c       2
    ENS            5
    clr            9
    clrb           10
    xi             1
    xib            3
    xlati.vn       11
    xq             5
    xqb            7
    xlatq.vn       11
    I              9
    IB             9
    Q              9
    QB             9
    VDD            17
    xlati.vp       12
    xlatq.vp       12
}


# ===========================================================================
# Rows
# ===========================================================================

proc net_of {inst net} {
    global INSTMAP
    if {$net in {VDD VSS}} {
        return $net
    }
    if {[dict exists $INSTMAP($inst) $net]} {
        return [dict get $INSTMAP($inst) $net]
    }
    return $inst.$net
}

foreach {leaf inst ports} $INSTANCES {
    set INSTLEAF($inst) $leaf
    set INSTMAP($inst) $ports
}

# Elements of one row, as dicts
proc expand {row side} {
    global LEAF INSTLEAF
    set elements {}
    foreach token $row {
        set kind [lindex $token 0]
        switch $kind {
            devs {
                set inst [lindex $token 1]
                set names [lrange $token 2 end]
                foreach {s name w l left gate right} $LEAF($INSTLEAF($inst)) {
                    if {$s ne $side} continue
                    if {[llength $names] && $name ni $names} continue
                    lappend elements [dict create kind $side name $inst.$name \
                        w $w l $l left [net_of $inst $left] \
                        gate [net_of $inst $gate] right [net_of $inst $right]]
                }
            }
            res {
                lassign $token kind name length fingers left right
                set inst [lindex [split $name .] 0]
                lappend elements [dict create kind res name $name \
                    length $length fingers $fingers \
                    left [net_of $inst $left] right [net_of $inst $right]]
            }
            riser {
                lappend elements [dict create kind riser name riser.[lindex $token 1] \
                    net [lindex $token 1]]
            }
            space {
                lappend elements [dict create kind space dx [lindex $token 1]]
            }
            anchor {
                lappend elements [dict create kind anchor name [lindex $token 1]]
            }
        }
    }
    return $elements
}

set ROWS(n) [expand $NROW n]
set ROWS(p) [expand $PROW p]

# Shared diffusion between neighbours of one row
proc shared {a b} {
    expr {[dict get $a kind] in {n p} && [dict get $b kind] eq [dict get $a kind]
          && [dict get $a right] eq [dict get $b left]}
}

# Connection points a net, a shared pair counting once
set POINTS [dict create]
proc point {net} {
    global POINTS
    dict incr POINTS $net
}
foreach side {n p} {
    set row $ROWS($side)
    for {set i 0} {$i < [llength $row]} {incr i} {
        set e [lindex $row $i]
        switch [dict get $e kind] {
            n - p {
                point [dict get $e gate]
                if {$i == 0 || ![shared [lindex $row [expr {$i - 1}]] $e]} {
                    point [dict get $e left]
                }
                point [dict get $e right]
            }
            res {
                point [dict get $e left]
                point [dict get $e right]
            }
            riser {
                point [dict get $e net]
            }
        }
    }
}
foreach {name net x} $MIMS {
    point [net_of [lindex [split $name .] 0] $net]
}
foreach {name length fingers left right x} $RESISTORS {
    set inst [lindex [split $name .] 0]
    point [net_of $inst $left]
    point [net_of $inst $right]
}

# ===========================================================================
# Devices and placement
# ===========================================================================

proc cellinfo {e} {
    set kind [dict get $e kind]
    switch $kind {
        n {
            return [generate nfet_01v8 [list w [dict get $e w] l [dict get $e l] nf 1 \
                guard 0 topc 1 botc 0]]
        }
        p {
            return [generate pfet_01v8 [list w [dict get $e w] l [dict get $e l] nf 1 \
                guard 0 topc 0 botc 1]]
        }
        res {
            # The extraction takes 4.16 um off the ends and adds 0.13 um a
            # bend (fitted to snakes of 2, 10 and 24 fingers), so each finger
            # is lengthened to keep the schematic's length
            set fingers [dict get $e fingers]
            set finger [expr {([dict get $e length] + 4.16 - ($fingers - 1) * 0.13) / $fingers}]
            set finger [format %.2f $finger]
            return [generate res_high_po_0p35 [list l $finger nx $fingers snake 1 guard 0]]
        }
    }
    return {}
}

# Pin offsets from the element's centre, and the half width of its body
proc outline {e info} {
    global N_JOG P_JOG
    switch [dict get $e kind] {
        n - p {
            set diff [expr {[dict get $e kind] eq "n" ? "ndiff" : "pdiff"}]
            set cont [expr {[dict get $e kind] eq "n" ? "ndiffc" : "pdiffc"}]
            set jog [expr {[dict get $e kind] eq "n" ? $N_JOG : $P_JOG}]
            lassign [dict get $info $cont] x1 y1 x2 y2
            set left [expr {$x1 + 0.085}]
            set right [expr {$x2 - 0.085}]
            lassign [dict get $info $diff] dx1 dy1 dx2 dy2
            return [list strip [list $left $right] pin [list [expr {$left - $jog}] [expr {$right + $jog}]] \
                half [expr {($dx2 - $dx1) / 2.0}]]
        }
        res {
            lassign [dict get $info bbox] x1 y1 x2 y2
            return [list pin [list [expr {$x1 + 0.175}] [expr {$x2 - 0.175}]] half [expr {($x2 - $x1) / 2.0}]]
        }
        riser {
            return [list pin {0 0} half 0]
        }
    }
}

# Centre-to-centre distance of two neighbours
proc pitch {a b} {
    global N_SEP P_SEP DIFF_SEP POINTS
    set oa [dict get $a outline]
    set ob [dict get $b outline]
    set side [dict get $a kind]
    set body [expr {[dict get $oa half] + [dict get $ob half] + $DIFF_SEP}]
    if {"res" in [list [dict get $a kind] [dict get $b kind]]} {
        return [expr {[dict get $oa half] + [dict get $ob half] + 0.8}]
    }
    if {[shared $a $b]} {
        set net [dict get $a right]
        if {$net in {VDD VSS}} {
            return [expr {max($body, 1.0)}]
        }
        if {[dict get $POINTS $net] > 1} {
            return [expr {max($body, $side eq "p" ? 1.6 : 1.0)}]
        }
        return $body
    }
    set reach [expr {[lindex [dict get $oa pin] 1] - [lindex [dict get $ob pin] 0]}]
    set sep $N_SEP
    if {$side eq "p" || [dict get $b kind] eq "p"} {
        set na [expr {[dict get $a kind] eq "riser" ? "riser" : [dict get $a right]}]
        set nb [expr {[dict get $b kind] eq "riser" ? "riser" : [dict get $b left]}]
        if {$na ne "VDD" && $nb ne "VDD"} {
            set sep $P_SEP
        }
    }
    return [expr {max($body, $reach + $sep)}]
}

# Anchors start a leaf at the same x in both rows, so that the two rows'
# halves of a leaf line up and the I and Q latches are drawn alike
foreach side {n p} {
    set elements {}
    foreach e $ROWS($side) {
        if {[dict get $e kind] in {n p res}} {
            set info [cellinfo $e]
            dict set e info $info
            dict set e outline [outline $e $info]
        } elseif {[dict get $e kind] eq "riser"} {
            dict set e outline [outline $e {}]
        }
        lappend elements $e
    }
    set ROWS($side) $elements
}

array set ANCHOR {}
for {set pass 0} {$pass < 4} {incr pass} {
    foreach side {n p} {
        set placed {}
        set x 0.0
        set previous {}
        set anchor {}
        catch {unset last_riser}
        foreach e $ROWS($side) {
            switch [dict get $e kind] {
                space {
                    set x [expr {$x + [dict get $e dx]}]
                    continue
                }
                anchor {
                    set anchor [dict get $e name]
                    continue
                }
            }
            set half [dict get $e outline half]
            if {$previous eq ""} {
                set x [expr {$x + 1.0 + $half}]
            } else {
                set x [expr {$x + [pitch $previous $e]}]
            }
            if {$anchor ne ""} {
                if {[info exists ANCHOR($anchor)]} {
                    set x [expr {max($x, $ANCHOR($anchor) + $half)}]
                }
                set LEFT($side,$anchor) [expr {$x - $half}]
                set anchor {}
            }
            # pads at least 3 um apart
            if {[dict get $e kind] eq "riser"} {
                if {[info exists last_riser] && $x < $last_riser + 3.0} {
                    set x [expr {$last_riser + 3.0}]
                }
                set last_riser $x
            }
            dict set e x $x
            lappend placed $e
            set previous $e
        }
        set PLACED($side) $placed
    }
    foreach key [array names LEFT n,*] {
        set name [string range $key 2 end]
        set ANCHOR($name) [expr {max($LEFT(n,$name), $LEFT(p,$name))}]
    }
}
foreach side {n p} {
    set ROWS($side) $PLACED($side)
    set last [lindex $ROWS($side) end]
    puts [format "row %s ends at %.2f um" $side [expr {[dict get $last x] + [dict get $last outline half]}]]
}

set end 0.0
foreach side {n p} {
    set last [lindex $ROWS($side) end]
    set end [expr {max($end, [dict get $last x] + [dict get $last outline half])}]
}
set WIDTH [expr {ceil($end + 0.5)}]
puts [format "block width %.1f um" $WIDTH]

# ===========================================================================
# Wiring helpers
# ===========================================================================

set PINS [dict create]
proc pin {net x y type} {
    global PINS
    dict lappend PINS $net [list $x $y $type]
}

# via1 with its met2 landing
proc via1 {x y} {
    C via1   $x $y 0.26 0.26
    C metal2 $x $y 0.28 0.38
}

# From met2 up to a met4 landing, for the stubs that run down on met4
proc stack {x y} {
    C metal2 $x $y 0.28 0.38
    C via2   $x $y 0.28 0.28
    C metal3 $x $y 0.5 0.5
    C via3   $x $y 0.32 0.32
    C metal4 $x $y 0.34 0.4
}

# Source or drain strip out to its pin column
proc jog {strip x y} {
    R metal1 [expr {min($x - 0.13, $strip - 0.115)}] [expr {$y - 0.16}] \
        [expr {max($x + 0.13, $strip + 0.115)}] [expr {$y + 0.16}]
}

# One source or drain: to a rail, or to a pin for its track
proc terminal {kind net strip x bottom top} {
    global VDD_RAIL
    if {$kind eq "n"} {
        if {$net eq "VSS"} {
            set y [expr {$bottom + 0.16}]
            jog $strip $x $y
            via1 $x $y
            R metal2 [expr {$x - 0.14}] 1.0 [expr {$x + 0.14}] $y
        } else {
            set y [expr {max($top - 0.3, $bottom + 0.16)}]
            jog $strip $x $y
            via1 $x $y
            pin $net $x $y n
        }
    } else {
        if {$net eq "VDD"} {
            set y [expr {$top - 0.16}]
            jog $strip $x $y
            via1 $x $y
            R metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] 35.0
        } else {
            set y [expr {$bottom + 0.3}]
            jog $strip $x $y
            C via1 $x $y 0.26 0.26
            stack $x $y
            pin $net $x $y p
        }
    }
}

# ===========================================================================
# Rails, taps and well
# ===========================================================================

R metal2 0 0 $WIDTH 2.0
R metal2 0 34.0 $WIDTH 36.0
L VDD metal2 [expr {$WIDTH / 2.0}] 35.0 1
L VSS metal2 [expr {$WIDTH / 2.0}] 1.0 1

R nwell 0 $NWELL_Y $WIDTH 36.0
foreach {diff cont y} [list psubdiff psubdiffcont 1.0 nsubdiff nsubdiffcont 35.0] {
    R $diff     0.5 [expr {$y - 0.4}]  [expr {$WIDTH - 0.5}] [expr {$y + 0.4}]
    R $cont     0.7 [expr {$y - 0.2}]  [expr {$WIDTH - 0.7}] [expr {$y + 0.2}]
    R locali    0.6 [expr {$y - 0.3}]  [expr {$WIDTH - 0.6}] [expr {$y + 0.3}]
    R mcon      0.8 [expr {$y - 0.15}] [expr {$WIDTH - 0.8}] [expr {$y + 0.15}]
    R metal1    0.6 [expr {$y - 0.3}]  [expr {$WIDTH - 0.6}] [expr {$y + 0.3}]
    R via1      0.8 [expr {$y - 0.15}] [expr {$WIDTH - 0.8}] [expr {$y + 0.15}]
}

# ===========================================================================
# Devices
# ===========================================================================

proc draw_device {e previous next} {
    global NDIFF_Y PDIFF_Y POINTS
    set kind [dict get $e kind]
    set info [dict get $e info]
    set x [dict get $e x]
    set w [dict get $e w]
    set base [expr {$kind eq "n" ? $NDIFF_Y : $PDIFF_Y}]
    set diff [dict get $info [expr {$kind eq "n" ? "ndiff" : "pdiff"}]]
    set y0 [expr {$base - [lindex $diff 1]}]
    place $info $x $y0
    set bottom $base
    set top [expr {$base + $w}]
    lassign [dict get $e outline strip] sl sr
    lassign [dict get $e outline pin] pl pr

    # gate, contacted on the side facing the tracks
    lassign [dict get $info polycont] gx1 gy1 gx2 gy2
    set gy [expr {$y0 + ($gy1 + $gy2) / 2.0}]
    set half [expr {max(0.16, ($gx2 - $gx1) / 2.0 + 0.06)}]
    if {$kind eq "n"} {
        R metal1 [expr {$x - $half}] [expr {$gy - 0.115}] [expr {$x + $half}] [expr {$gy + 0.225}]
        set vy [expr {$gy + 0.055}]
        via1 $x $vy
        pin [dict get $e gate] $x $vy n
    } else {
        R metal1 [expr {$x - $half}] [expr {$gy - 0.225}] [expr {$x + $half}] [expr {$gy + 0.115}]
        set vy [expr {$gy - 0.055}]
        C via1 $x $vy 0.26 0.26
        stack $x $vy
        pin [dict get $e gate] $x $vy p
    }

    if {$previous eq "" || ![shared $previous $e]} {
        terminal $kind [dict get $e left] [expr {$x + $sl}] [expr {$x + $pl}] $bottom $top
    }
    if {$next ne "" && [shared $e $next]} {
        strap $e $next
    } else {
        terminal $kind [dict get $e right] [expr {$x + $sr}] [expr {$x + $pr}] $bottom $top
    }
}

# Shared diffusion net of two neighbours, joined on met1
proc strap {a b} {
    global NDIFF_Y PDIFF_Y POINTS
    set kind [dict get $a kind]
    set net [dict get $a right]
    set xa [expr {[dict get $a x] + [lindex [dict get $a outline strip] 1]}]
    set xb [expr {[dict get $b x] + [lindex [dict get $b outline strip] 0]}]
    set base [expr {$kind eq "n" ? $NDIFF_Y : $PDIFF_Y}]
    set w [expr {min([dict get $a w], [dict get $b w])}]
    set high [expr {$kind eq "p" ? max($w, 0.46) : $w}]
    R metal1 [expr {$xa - 0.115}] $base [expr {$xb + 0.115}] [expr {$base + $high}]
    set x [expr {($xa + $xb) / 2.0}]
    if {$net eq "VSS"} {
        set y [expr {$base + 0.16}]
        via1 $x $y
        R metal2 [expr {$x - 0.14}] 1.0 [expr {$x + 0.14}] $y
    } elseif {$net eq "VDD"} {
        set y [expr {$base + $w - 0.16}]
        via1 $x $y
        R metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] 35.0
    } elseif {[dict get $POINTS $net] > 1} {
        if {$kind eq "n"} {
            set y [expr {max($base + $w - 0.3, $base + 0.16)}]
            via1 $x $y
            pin $net $x $y n
        } else {
            set y [expr {$base + 0.3}]
            C via1 $x $y 0.26 0.26
            stack $x $y
            pin $net $x $y p
        }
    }
}

# Pad riser, or the supply riser of the resistors
proc draw_riser {e} {
    global RISER_Y PAD_Y
    set x [dict get $e x]
    set net [dict get $e net]
    stack $x $RISER_Y
    pin $net $x $RISER_Y p
    if {$net eq "VDD"} {
        R metal2 [expr {$x - 0.14}] $RISER_Y [expr {$x + 0.14}] 35.0
    } else {
        R metal2 [expr {$x - 0.14}] $RISER_Y [expr {$x + 0.14}] $PAD_Y
        C metal2 $x $PAD_Y 0.28 0.38
        C via2   $x $PAD_Y 0.28 0.28
        C metal3 $x $PAD_Y 1.0 1.0
        L $net metal3 $x $PAD_Y 1
    }
}

foreach side {n p} {
    set row $ROWS($side)
    for {set i 0} {$i < [llength $row]} {incr i} {
        set e [lindex $row $i]
        set previous [expr {$i > 0 ? [lindex $row [expr {$i - 1}]] : ""}]
        set next [expr {$i + 1 < [llength $row] ? [lindex $row [expr {$i + 1}]] : ""}]
        switch [dict get $e kind] {
            n - p   {draw_device $e $previous $next}
            res     {draw_res $e}
            riser   {draw_riser $e}
        }
        set X([dict get $e name]) [dict get $e x]
    }
}

# ===========================================================================
# Resistors and MIMs
# ===========================================================================

# Offset that keeps every point of xs dist from every column
proc free_shift {xs columns dist} {
    for {set k 0} {$k < 600} {incr k} {
        foreach d [list [expr {$k * 0.05}]] {
            set ok 1
            foreach x $xs {
                foreach c $columns {
                    if {abs($x + $d - $c) < $dist} {set ok 0; break}
                }
                if {!$ok} break
            }
            if {$ok} {return $d}
        }
    }
    error "no free columns for $xs"
}

# met2 columns of the nfet row
set COLUMNS {}
dict for {net pins} $PINS {
    foreach p $pins {
        if {[lindex $p 2] eq "n"} {lappend COLUMNS [lindex $p 0]}
    }
}

# Resistors, heads down. Each head leaves on met1 for the nearest met2
# column clear of the nfets' columns and of the other heads.
set HEAD_Y {}
set res_end 0.0
set heads {}
set placed {}
foreach {name length fingers left right x} $RESISTORS {
    set x [expr {max($x, $res_end + 0.6)}]
    set e [dict create kind res length $length fingers $fingers]
    set info [cellinfo $e]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [dict get $info xpolycontact] hx1 hy1 hx2 hy2
    set cx [expr {$x - $bx1}]
    set y0 [expr {$RES_Y - $by1}]
    place $info $cx $y0
    puts [format "resistor %s x %.2f to %.2f" $name [expr {$cx + $bx1}] [expr {$cx + $bx2}]]
    set res_end [expr {$cx + $bx2}]
    set hy [expr {$y0 + ($hy1 + $hy2) / 2.0}]
    foreach net [list $left $right] hx [list [expr {$cx + $hx1 + 0.175}] [expr {$cx + $hx2 - 0.175}]] {
        R locali [expr {$hx - 0.175}] [expr {$y0 + $hy1}] [expr {$hx + 0.175}] [expr {$y0 + $hy2}]
        C mcon   $hx $hy 0.17 0.6
        C metal1 $hx $hy 0.32 0.8
        lappend heads $hx
        lappend placed [list [net_of [lindex [split $name .] 0] $net] $hx $hy]
    }
}
foreach head $placed {
    lassign $head net hx hy
    set others [lsearch -all -inline -not -exact $heads $hx]
    for {set k 0} {$k < 100} {incr k} {
        set found {}
        foreach column [list [expr {$hx + $k * 0.05}] [expr {$hx - $k * 0.05}]] {
            set ok 1
            foreach c $COLUMNS {
                if {abs($column - $c) < 0.42} {set ok 0; break}
            }
            foreach o $others {
                if {$o > min($hx, $column) - 0.45 && $o < max($hx, $column) + 0.45} {set ok 0; break}
            }
            if {$ok} {set found $column; break}
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        error "no column for the head at $hx"
    }
    R metal1 [expr {min($hx, $found) - 0.13}] [expr {$hy - 0.16}] [expr {max($hx, $found) + 0.13}] [expr {$hy + 0.16}]
    via1 $found $hy
    pin $net $found $hy n
    lappend COLUMNS $found
}

# Bottom plates to the VSS rail through via2. Each top plate leaves on met4
# past the plate's left edge and drops to met2 for its track, 1.2 um clear
# of the bottom plate (capm.2b).
foreach {name net x} $MIMS {
    set net [net_of [lindex [split $name .] 0] $net]
    set info [generate cap_mim_m3_1 [list w $MIM_SIZE l $MIM_SIZE]]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    set cx [expr {$x + [free_shift [list [expr {$x + $bx1 - 1.6}]] $COLUMNS 0.42]}]
    set cy [expr {2.5 - $by1}]
    place $info $cx $cy
    R metal3 [expr {$cx + $bx1}] 0.3 [expr {$cx + $bx2}] [expr {$cy + $by1 + 0.1}]
    R via2 [expr {$cx + $bx1 + 0.4}] 0.6 [expr {$cx + $bx2 - 0.4}] 1.5
    set px [expr {$cx + $bx1 - 1.6}]
    R metal4 [expr {$px - 0.35}] [expr {$cy - 0.5}] [expr {$cx + $bx1 + 0.7}] [expr {$cy + 0.5}]
    C via3   $px $cy 0.32 0.32
    C metal3 $px $cy 0.5 0.5
    C via2   $px $cy 0.28 0.28
    C metal2 $px $cy 0.28 0.38
    pin $net $px $cy n
    set MIM_SPAN($name) [list [expr {$px - 0.4}] [expr {$cx + $bx2 + 1.4}] [expr {$cy + $by2}]]
}

# ===========================================================================
# Tracks
# ===========================================================================

# met3 tracks; pins join them on met2 from the nfets and on met4 from the
# pfets and pad risers
foreach name [lsort [array names MIM_SPAN]] {
    puts "mim $name $MIM_SPAN($name)"
}
dict for {net pins} $PINS {
    set xs [lmap p $pins {lindex $p 0}]
    puts [format "net %-14s pins %2d  x %7.2f to %7.2f" $net [llength $pins] \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
dict for {net pins} $PINS {
    if {![dict exists $TRACKS $net]} {
        error "net $net has no track"
    }
    if {[llength $pins] < 2} {
        error "net $net has one pin"
    }
    set ty [expr {$TRACK_Y0 + [dict get $TRACKS $net] * $TRACK_DY}]
    set xs [lmap p $pins {lindex $p 0}]
    R metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.17}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.17}]
    if {$net in $PROBED} {
        L [string map {. _} $net] metal3 [tcl::mathfunc::min {*}$xs] $ty
    }
    foreach p $pins {
        lassign $p x y type
        if {$type eq "n"} {
            R metal2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]
            C metal2 $x $ty 0.28 0.38
            C via2   $x $ty 0.28 0.28
        } else {
            R metal4 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
            C metal4 $x $ty 0.34 0.4
            C via3   $x $ty 0.32 0.32
        }
    }
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
cd $out
writeall force
gds write $CELL.gds
puts "wrote $out/$CELL.gds"
quit -noprompt
