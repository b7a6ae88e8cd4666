# ============================================================================
# isocan_lna.tcl : LNA core drawn from the kit's generators
# ============================================================================

set out build/layout
file mkdir $out
units microns
snap internal
cellname rename (UNNAMED) isocan_lna
load isocan_lna

# ============================================================================
# Device table
# ============================================================================
# A device that is split for matching keeps its whole finger count here.

#      name       type   w      l      fingers
set mos_table {
       M1         nmos   2      0.13   19
       M3         nmos   2      0.13   34
       M3R        nmos   2      0.13   2
       M5         nmos   2      0.13   22
       M6         nmos   2      0.5    16
       M6R        nmos   2      0.5    2
       MSLA       nmos   2      2      2
       MSLB       nmos   2      2      2
       MSF        nmos   2      0.13   2
       MRF        nmos   2      0.13   4
       MRS        nmos   1      0.13   1
       INVEN_N    nmos   1      0.13   1
       INVFC_N    nmos   1      0.13   1
       SPD_Y      nmos   1      0.13   1
       SPD_XR     nmos   1      0.13   1
       SPD_N6     nmos   1      0.13   1
       SFC_2N     nmos   1      0.13   1
       SFC_4N     nmos   2      0.13   1
       SFC_SN     nmos   2      0.13   4
       SFC_5N     nmos   1      0.13   1
       M2         pmos   2      0.13   34
       MD2        pmos   2      0.13   1
       M4         pmos   2      0.13   68
       M4R        pmos   2      0.13   4
       M4CR       pmos   2      0.13   8
       MP5        pmos   2      0.13   1
       M4C        pmos   2      0.13   100
       MSA        pmos   2      1      8
       MSB        pmos   2      1      8
       MST        pmos   2      8      1
       MSPB       pmos   2      2      8
       INVEN_P    pmos   2      0.13   1
       INVFC_P    pmos   2      0.13   1
       SFC_2P     pmos   2      0.13   1
       SFC_4P     pmos   2      0.13   2
       SFC_SP     pmos   2      0.13   8
       SFC_5P     pmos   2      0.13   1
       SPD_D2     pmos   1      0.13   1
       SPD_G2     pmos   1      0.13   1
       SPD_B4     pmos   1      0.13   1
       SPD_G4     pmos   1      0.13   1
       SPD_G4S    pmos   1      0.13   1
       SPD_PB     pmos   1      0.13   1
       SPD_PBF    pmos   1      0.13   1
}

# Rf is drawn as two equal bars in series, so both of its ends face M1
#      name       kind   w      l      units
set res_table {
       RF         rsil   1      78     2
       RB2        rppd   0.5    38     1
       RB4        rppd   0.5    38     1
       RR         rppd   0.5    38     1
       RS         rppd   0.5    38     1
       RPB        rppd   0.5    38     1
       RB5        rppd   0.5    38     1
       RL         rsil   4      12     1
       RA         rppd   5      108    2
       RB         rppd   5      41.4   1
       RC         rppd   5      5.2    1
       RSA        rppd   0.5    108    2
       RSB        rppd   0.5    41.4   1
       RSC        rppd   0.5    5.2    1
}

# A capacitor of several plates is drawn as that many equal plates, numbered
# from 1 as in the schematic.
#      name       w      l      plates
set cap_table {
       CC2        18     18     1
       CC4        22     22     1
       CR         10     10     1
       CS         7      7      1
       CSV        29     29     3
       CC5        22     22     1
       CC6A       29     29     1
       CC6B       29     29     1
       CG4C       22     22     1
       CRS        10     10     1
       CRA        29     29     1
       CRB        29     29     1
}

foreach {name type width length fingers} $mos_table {
    set spec($name) [list $type $width $length $fingers]
}
foreach {name kind width length units} $res_table {
    set rspec($name) [list $kind $width $length $units]
}
foreach {name width length plates} $cap_table {
    set cspec($name) [list $width $length]
    set cells($name) $name
    if {$plates > 1} {
        set cells($name) {}
        for {set k 1} {$k <= $plates} {incr k} {
            set cspec($name$k) $cspec($name)
            lappend cells($name) $name$k
        }
    }
}

# ============================================================================
# Painting
# ============================================================================

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts "isocan_lna: $message"
        quit -noprompt
    }
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$layer eq "m4"} {
        lappend ::risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    }
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal4 risers drawn so far, so that later ones keep 0.6 um from them
set risers {}
proc busy {x y1 y2} {
    foreach riser $::risers {
        lassign $riser xr low high
        if {abs($xr - $x) < 0.6 && $low < max($y1, $y2) + 0.5 && $high > min($y1, $y2) - 0.5} {
            return 1
        }
    }
    return 0
}
proc free_x {x y1 y2 step} {
    while {[busy $x $y1 $y2]} {
        set x [expr {$x + $step}]
    }
    return $x
}

proc cut {x y low} {
    rect via$low [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# one cut from metal `low` to `low`+1, with pads big enough for the area rule
proc via {x y low {pad 0.3}} {
    set half [expr {$pad / 2.0}]
    rect m$low [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m[expr {$low + 1}] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$low [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $x $y $level 0.4
    }
}

proc port_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}
proc net_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# ============================================================================
# Generators
# ============================================================================

# place the selected instance with its bounding box centred on (x, y)
proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# RF devices keep one gate bus only, on the side of their gate pads
array set gate_side {M1 1 M3 1 M2 1 M4 1 M5 -1 M4C -1}

# Contact strips cover only part of the RF fingers and of the follower's
# sink, which cuts the coupling between their source and drain columns. M6R
# keeps M6's cover for the mirror.
array set diff_cover {M1 30 M3 20 M2 30 M4 30 M5 30 M4C 20 M6 30 M6R 30}

# A transistor is placed by the left edge of its active area and its centre
# line. Even contact columns are its source, odd ones its drain.
proc mos {name kind x yc {fingers 0} {full 0}} {
    global spec dev gate_side
    lassign $spec($kind) type w l nf
    if {$fingers} { set nf $fingers }
    set pitch  [expr {$l + 0.38}]
    set active [expr {$nf * $pitch + 0.3}]
    box 0 0 0 0
    # Long gates bring the generator's gate bus within 0.15 um of the contact
    # columns, so those columns are cut back, as are a dummy's full columns
    # from 0.5 um. On multi-finger devices the source Metal2 keeps to the
    # upper half and the drain Metal2 to the lower, which halves their
    # coupling.
    if {$l > 0.5 || ($l >= 0.5 && $full)} {
        lassign {70 70} source drain
    } elseif {$nf > 1 && !$full} {
        lassign {+40 -40} source drain
    } else {
        lassign {100 100} source drain
    }
    # Without one bus the box loses 0.19 um (NMOS) or 0.06 um (PMOS, whose
    # well reaches further) on that side, so its centre moves.
    lassign {1 1 0} topc botc shift
    if {[info exists gate_side($kind)]} {
        set side $gate_side($kind)
        if {$side > 0} { set botc 0 } else { set topc 0 }
        set shift [expr {($type eq "nmos" ? 0.095 : 0.03) * $side}]
    }
    set cover [expr {[info exists ::diff_cover($kind)] ? $::diff_cover($kind) : 100}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 topc $topc botc $botc \
        conn_gates 1 viagate 100 viasrc $source viadrn $drain diffcov $cover doports 0
    if {$nf == 1} {
        # the generator's gate pads alone are under the Metal2 area rule
        foreach side {1 -1} {
            set yg [expr {$yc + $side * ($w / 2.0 + 0.22)}]
            set xg [expr {$x + $active / 2.0}]
            rect m2 [expr {$xg - 0.255}] [expr {$yg - 0.145}] [expr {$xg + 0.255}] [expr {$yg + 0.145}]
        }
    }
    centre $name [expr {$x + $active / 2.0}] [expr {$yc + $shift}]
    if {$cover < 100} {
        # the shortened contact strip no longer covers the via ends
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x + 0.15 + $k * $pitch}]
            set side [expr {$k % 2 == 0 ? 1 : -1}]
            rect m1 [expr {$xk - 0.13}] [expr {$yc + $side * 0.1}] [expr {$xk + 0.13}] [expr {$yc + $side * 0.78}]
        }
    }
    set dev($name) [dict create type $type w $w l $l nf $nf x0 $x x1 [expr {$x + $active}] yc $yc pitch $pitch]
    return [expr {$x + $active}]
}

proc col {name k} {
    global dev
    return [expr {[dict get $dev($name) x0] + 0.15 + $k * [dict get $dev($name) pitch]}]
}
proc fingers {name} {
    global spec
    return [lindex $spec($name) 3]
}

# active width of a table device, or of part of its fingers
proc active {name {nf 0}} {
    global spec
    lassign $spec($name) type w l fingers
    if {!$nf} { set nf $fingers }
    return [expr {$nf * ($l + 0.38) + 0.3}]
}
proc last {name} {
    global dev
    return [dict get $dev($name) nf]
}
proc yc {name} {
    global dev
    return [dict get $dev($name) yc]
}

# Source and drain bands on Metal3 over a multi-finger device. The drain
# bands of the RF devices stop at their outer drain columns, because a band
# end past them adds only capacitance.
set short_drains {M2A M2B M3A M3B M4C M5 M6A M6B}
proc bands {name} {
    set yc [yc $name]
    set nf [last $name]
    lassign [list 0 $nf] first final
    if {$name in $::short_drains} {
        lassign [list 1 [expr {$nf - 1 + $nf % 2}]] first final
    }
    hwire m3 [expr {$yc + 0.5}] [col $name 0] [col $name $nf]
    hwire m3 [expr {$yc - 0.5}] [col $name $first] [col $name $final]
    for {set k 0} {$k <= $nf} {incr k} {
        cut [col $name $k] [expr {$k % 2 == 0 ? $yc + 0.5 : $yc - 0.5}] 2
    }
}
proc source_y {name} { return [expr {[yc $name] + 0.5}] }
proc drain_y  {name} { return [expr {[yc $name] - 0.5}] }

# gate bus or gate pad y, top or bottom
proc gate_y {name {side 1}} {
    global dev
    set w [dict get $dev($name) w]
    return [expr {[yc $name] + $side * ($w / 2.0 + 0.22)}]
}

# Metal3 pad on the gate bus at x
proc gate_pad {name x {side 1}} {
    set y [gate_y $name $side]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.11}] [expr {$x + 0.35}] [expr {$y + 0.11}]
    return $y
}

# gate line on Metal3 over the top buses of several devices
proc gate_line {names} {
    set first [lindex $names 0]
    set final [lindex $names end]
    set y [gate_y $first 1]
    hwire m3 $y [col $first 0] [col $final [last $final]]
    foreach name $names {
        for {set k 2} {$k < [last $name]} {incr k 4} {
            gate_pad $name [col $name $k] 1
        }
    }
    return $y
}

# Single-finger switches: source pad high on column 0, drain pad low on column 1
proc pads {name} {
    set yc [yc $name]
    set xs [col $name 0]
    set xd [col $name 1]
    rect via2 [expr {$xs - 0.1}] [expr {$yc + 0.03}] [expr {$xs + 0.1}] [expr {$yc + 0.23}]
    rect m3   [expr {$xs - 0.25}] [expr {$yc - 0.12}] [expr {$xs + 0.1}] [expr {$yc + 0.32}]
    rect via2 [expr {$xd - 0.1}] [expr {$yc - 0.23}] [expr {$xd + 0.1}] [expr {$yc - 0.03}]
    rect m3   [expr {$xd - 0.1}] [expr {$yc - 0.32}] [expr {$xd + 0.25}] [expr {$yc + 0.12}]
}

# a device in two halves with its replicas or diode between them
proc split_around {name middle x yc} {
    global gap
    set half [expr {[fingers $name] / 2}]
    set x [mos ${name}A $name $x $yc $half]
    foreach replica $middle {
        set x [mos $replica $replica [expr {$x + $gap}] $yc]
    }
    return [mos ${name}B $name [expr {$x + $gap}] $yc [expr {[fingers $name] - $half}]]
}

# A dummy has every column on its top band, and its gate rises to the band
# on Metal4, so lines at the other levels may cross it.
proc dummy {name type x yc {l 0.13}} {
    global spec
    set spec($name) [list $type 2 $l 2]
    set x1 [mos $name $name $x $yc 0 1]
    set y [expr {$yc + 0.5}]
    hwire m3 $y [col $name 0] [col $name 2]
    foreach k {0 1 2} {
        cut [col $name $k] $y 2
    }
    set xg [col $name 1]
    set yg [gate_pad $name $xg -1]
    vwire m4 $xg $yg $y
    cut $xg $yg 3
    cut $xg $y 3
    return $x1
}

# Small replica with its gate taken beside its first drain: the bottom
# gate pad is carried past that drain column, so the gate and drain risers
# keep a full Metal4 space.
proc side_gate {name} {
    set yg [gate_y $name -1]
    set xg [expr {[col $name 1] + 0.2}]
    rect m2 [col $name 0] [expr {$yg - 0.145}] [expr {$xg + 0.25}] [expr {$yg + 0.145}]
    gate_pad $name $xg -1
    return $xg
}

proc resistor {name kind w l x yc} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l bar 0 guard 0 doports 0
    centre $name $x $yc
}
proc res_end {kind l yc side} {
    set head [expr {$kind eq "rsil" ? 0.2 : 0.24}]
    return [expr {$yc + $side * ($l / 2.0 + $head)}]
}

# Magic reads a MIM top plate back from GDS as Vmim cuts grown by 0.36 um,
# and calls the rest of TopMetal1 over the MIM unrelated metal (MIM.e). So
# each capacitor is flattened, centred on the 1.26 um Vmim grid, and its
# plate trimmed to the cuts. Top plates are reached on TopMetal2.
set vmim_pitch 1.26
proc cap {name w l x y} {
    global vmim_pitch
    require {max($w, $l) <= 30.0} "$name of $w x $l um is over the kit's 30 um side"
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    centre $name $x $y
    flatten -doinplace $name
    set hx [expr {floor(($w / 2.0 - 0.77) / $vmim_pitch) * $vmim_pitch + 0.57}]
    set hy [expr {floor(($l / 2.0 - 0.77) / $vmim_pitch) * $vmim_pitch + 0.57}]
    box [format %.3fum [expr {$x - $w / 2.0}]] [format %.3fum [expr {$y - $l / 2.0}]] \
        [format %.3fum [expr {$x + $w / 2.0}]] [format %.3fum [expr {$y + $l / 2.0}]]
    erase mimcc
    paint mimcap
    rect mimcc [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    return [list $hx $hy]
}

# TopVia2 between TopMetal1 and TopMetal2 at (x, y)
proc via6 {x y} {
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# TopMetal2 landing to Metal3 at (x, y)
proc landing {x y} {
    stack $x $y 3 5
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via6 $x $y
}

# ============================================================================
# Tap rings
# ============================================================================

proc tap_strip {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect $type      [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect m1         [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
}
proc tap_ring {type x1 y1 x2 y2} {
    tap_strip $type $x1 $y1 $x2 $y1
    tap_strip $type $x1 $y2 $x2 $y2
    tap_strip $type $x1 $y1 $x1 $y2
    tap_strip $type $x2 $y1 $x2 $y2
}

# dummy tied on Metal3 to the ring strip beside it, outer column `k`
proc dummy_tie {name k strip_x} {
    set y [expr {[yc $name] + 0.5}]
    set x [col $name $k]
    cut $x $y 2
    hwire m3 $y $x $strip_x
    stack $strip_x $y 1 3
}

# band of a whole group to the ring strips at both ends
proc band_to_strips {y x1 x2} {
    hwire m3 $y $x1 $x2
    stack $x1 $y 1 3
    stack $x2 $y 1 3
}

proc group_ring {type x1 x2 yc} {
    tap_ring $type [expr {$x1 - 0.75}] [expr {$yc - 2.05}] [expr {$x2 + 0.75}] [expr {$yc + 2.05}]
}

# ============================================================================
# Channels and the bus
# ============================================================================
# Horizontals run on Metal3 tracks in the channels between rows, verticals on
# Metal4. A net that spans channels rises on its own Metal4 spine in the bus
# left of Rf. Each hook is a Metal4 riser from a terminal to its track.

set pitch_track 0.6
proc channel {name base nets} {
    global track pitch_track
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            set track($name,$net) [expr {$base + $k * $pitch_track}]
        }
        incr k
    }
    return [expr {$base + ($k - 1) * $pitch_track}]
}

proc extend {key x} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) x1 x2
        set span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

proc hook {net x y chan} {
    global track cuts
    set key $chan,$net
    if {[info exists cuts($key)]} {
        foreach other $cuts($key) {
            if {abs($other - $x) < 0.6} { return }
        }
    }
    lappend cuts($key) $x
    set yt $track($key)
    vwire m4 $x $y $yt
    cut $x $y 3
    cut $x $yt 3
    extend $key $x
}

# Metal4 from a Metal4 point down or up to a track
proc drop {net x y chan} {
    global track
    set yt $track($chan,$net)
    vwire m4 $x $y $yt
    cut $x $yt 3
    extend $chan,$net $x
}

# straight Metal4 link between two Metal3 points
proc link {x y1 y2} {
    vwire m4 $x $y1 $y2
    cut $x $y1 3
    cut $x $y2 3
}

# Metal4 riser down or up to a tap strip
proc tie {x y strip} {
    vwire m4 $x $y $strip
    cut $x $y 3
    cut $x $strip 3
    stack $x $strip 1 3
}

proc draw_tracks {} {
    global span track spine
    foreach key [array names span] {
        lassign [split $key ,] chan net
        if {$chan eq "spine"} { continue }
        lassign $span($key) x1 x2
        set y $track($key)
        if {[info exists spine($net)]} {
            set x1 [expr {min($x1, $spine($net))}]
            set x2 [expr {max($x2, $spine($net))}]
            via $spine($net) $y 3
            extend spine,$net $y
        }
        hwire m3 $y $x1 $x2
    }
    foreach net [array names spine] {
        if {[info exists span(spine,$net)]} {
            lassign $span(spine,$net) y1 y2
            vwire m4 $spine($net) $y1 $y2
        }
    }
}

# ============================================================================
# Floorplan
# ============================================================================
# Rows bottom up: switches, footers, follower and its sink (N2), input and
# aux NMOS (N1), the cascode (Pa), input and aux PMOS (Pb), servo PMOS (Pc)
# and the PMOS switches (Pd). CC5, RB5, RR and the CC6 plates hang under the
# N2 row. RPB and both dividers stand in a field left of the bus, with CRA
# under it and CRB over it, and Rf stands between the bus and M1. The other
# capacitors form a row on top, CG4C over the bus and RB2 and RB4 under CC2
# and CC4. The CSV plates past the first one hang in a column under it, right
# of RS. Y, X and the four gate nets keep off the bus.

# Bias resistors in a field left of the bus, with the nets of their ends.
# The two dividers stand side by side in one orientation, string B left of
# string A, each long arm drawn as equal units in series, so both strings
# divide alike.
#             name   resistor  bottom  top
set field {
              RPB    RPB       pb      pcas
              RA1    RA        ra      vdda
              RA2    RA        ra      vref
              RB     RB        g4c     vref
              RC     RC        g4c     rfoot
              RSA1   RSA       rsa     vdda
              RSA2   RSA       rsa     vrs
              RSB    RSB       rsm     vrs
              RSC    RSC       rsm     rsf
}
set edge 0.75
foreach {name resistor bottom upper} $field {
    lassign $rspec($resistor) kind w l units
    set unit_count($resistor) [expr {[info exists unit_count($resistor)] ? $unit_count($resistor) + 1 : 1}]
    set field_x($name) [expr {$edge + $w / 2.0}]
    set edge [expr {$field_x($name) + $w / 2.0 + 1.5}]
}
foreach {resistor count} [array get unit_count] {
    require {$count == [lindex $rspec($resistor) 3]} "$resistor is drawn as $count units"
}
set field_right [expr {$edge - 0.35}]

set gap      0.42
set bus_x    [expr {$field_right + 1.0}]

set spine_nets {vss xr d2 pcas pb g4s sen vdda b4 oa vrs en enb fc fcb g4c vref n6 rfoot rsf}
set k 0
foreach net $spine_nets {
    set spine($net) [expr {$bus_x + 0.6 * $k}]
    incr k
}

# X drop, the two Rf bars, then the transistor rows
set x_drop   [expr {$spine([lindex $spine_nets end]) + 0.8}]
set x_rf1    [expr {$x_drop + 1.4}]
set x_rf2    [expr {$x_rf1 + 2.5}]
set stack_x  [expr {$x_rf2 + 2.5}]
set group_x  [expr {$stack_x + 0.75}]

# channels, each a list of tracks from the bottom, and the row centres
set top [channel C0 1.0 {s5 - g5 - vdd5 lout enb fcb xr vdda n6 rfoot rsf}]
set yc_n2 [expr {$top + 2.7}]
set top [channel C1 [expr {$yc_n2 + 2.05}] {vss en fc enb fcb vdda - - rfout - xr b4 oa g4s}]
set yc_n1 [expr {$top + 2.0}]
channel C2 [expr {$yc_n1 + 3.0}] {en g4c}
set yc_pa [expr {$yc_n1 + 6.0}]
set top [channel C3 [expr {$yc_pa + 1.7}] {a4 d2 b4 n6 g4c}]
set yc_pb [expr {max($top + 1.9, $yc_pa + 5.0)}]
set top [channel C4 [expr {$yc_pb + 2.05}] {vdda vdd4 oa g4s tail pcas}]
set yc_pc [expr {$top + 1.7}]
set top [channel C5 [expr {$yc_pc + 1.7}] {sen vrs pb enb fcb - g2 - d2 - g4 - b4 g4s pcas}]
set yc_pd [expr {$top + 2.7}]
set top [channel C6 [expr {$yc_pd + 1.7}] {en fc fcb d2 g4s xr sen vss vrs}]
set cap_y [expr {$top + 2.0}]

# ============================================================================
# Switches
# ============================================================================

#            source  drain  gate
set pins {
    SFC_2N   d2      g2     fc
    SFC_4N   b4      g4     fc
    SFC_SN   b4      g4s    fc
    SFC_5N   vdda    g5     fc
    SPD_Y    vss     y      enb
    SPD_XR   vss     xr     enb
    SPD_N6   vss     n6     enb
    INVEN_N  vss     enb    en
    INVFC_N  vss     fcb    fc
    MRS      vss     rsf    en
    SFC_2P   d2      g2     fcb
    SFC_4P   b4      g4     fcb
    SFC_SP   b4      g4s    fcb
    SFC_5P   vdda    g5     fcb
    SPD_D2   vdda    d2     en
    SPD_G2   vdda    g2     en
    SPD_B4   vdda    b4     en
    SPD_G4   vdda    g4     en
    SPD_G4S  vdda    g4s    en
    SPD_PB   vdda    pcas   en
    SPD_PBF  vdda    pb     en
    INVEN_P  vdda    enb    en
    INVFC_P  vdda    fcb    fc
}
foreach {name source drain gate} $pins {
    set pin($name) [list $source $drain $gate]
}

# Multi-finger switch: the source band joins the even columns and the drain
# band spans the odd ones only, which keeps a gate net's drain short.
proc switch_bands {name} {
    set nf [last $name]
    set odd [expr {$nf - 1 + $nf % 2}]
    hwire m3 [source_y $name] [col $name 0] [col $name [expr {$nf - $nf % 2}]]
    hwire m3 [drain_y $name] [expr {[col $name 1] - 0.2}] [expr {[col $name $odd] + 0.2}]
    for {set k 0} {$k <= $nf} {incr k} {
        cut [col $name $k] [expr {$k % 2 == 0 ? [source_y $name] : [drain_y $name]}] 2
    }
}

# A row of switches, source and drain hooked below, gate above. A dash
# leaves room for a riser, and Y is routed on its own.
proc switches {names x yc below above strip rail} {
    global pin gap
    foreach name $names {
        if {$name eq "-"} {
            set x [expr {$x + 0.6}]
            continue
        }
        set x [expr {[mos $name $name $x $yc] + $gap + 0.3}]
        if {[last $name] > 1} {
            switch_bands $name
            set ys [source_y $name]
            set yd [drain_y $name]
        } else {
            pads $name
            set ys [expr {$yc + 0.13}]
            set yd [expr {$yc - 0.13}]
        }
        lassign $pin($name) source drain gate
        if {$source eq $rail} {
            tie [col $name 0] $ys $strip
        } else {
            hook $source [col $name 0] $ys $below
        }
        if {$drain ne "y"} {
            hook $drain [col $name 1] $yd $below
        }
        set xg [expr {([col $name 0] + [col $name 1]) / 2.0}]
        gate_pad $name $xg 1
        hook $gate $xg [gate_y $name 1] $above
    }
    return $x
}

# ============================================================================
# N2: switches, footers, follower and its sink
# ============================================================================

set small_n {SPD_XR SPD_Y - SPD_N6 INVEN_N INVFC_N SFC_5N MRS}
set strip_n2 [expr {$yc_n2 - 2.05}]
set x [switches $small_n $group_x $yc_n2 C0 C1 $strip_n2 vss]

# string B footer, drains hooked below, sources tied to the strip
set x [mos MRF MRF $x $yc_n2]
bands MRF
foreach k {1 3} {
    hook rfoot [col MRF $k] [drain_y MRF] C0
}
foreach k {0 4} {
    tie [col MRF $k] [source_y MRF] $strip_n2
}
gate_pad MRF [col MRF 2] 1
hook en [col MRF 2] [gate_y MRF 1] C1
set n2_split [expr {$x + $gap + 0.3}]

# g5's PMOS switch in its own well beside the NMOS ones
set x [expr {$n2_split + 2.6}]
set isl_left $x
set x [switches {SFC_5P} $x $yc_n2 C0 C1 $strip_n2 vdda]
set isl_right [expr {$x - $gap - 0.3}]
group_ring nsc $isl_left $isl_right $yc_n2
rect nwell [expr {$isl_left - 1.35}] [expr {$yc_n2 - 2.6}] [expr {$isl_right + 1.35}] [expr {$yc_n2 + 2.6}]
stack [expr {$isl_right + 0.75}] [expr {$yc_n2 + 1.0}] 1 3
hook vdda [expr {$isl_right + 0.75}] [expr {$yc_n2 + 1.0}] C1
set x [expr {$isl_right + 2.6}]

# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------
set m5_left $x
set x [dummy DN5L nmos $x $yc_n2]
set x [mos M5 M5 [expr {$x + $gap}] $yc_n2]
set x [dummy DN5R nmos [expr {$x + $gap}] $yc_n2]
set m5_right $x
group_ring psc $group_x $n2_split $yc_n2
group_ring psc $m5_left $m5_right $yc_n2
dummy_tie DN5L 0 [expr {$m5_left - 0.75}]
dummy_tie DN5R 2 [expr {$m5_right + 0.75}]

# s5 and vdd5 risers stand at least three columns apart, with a g5 riser
# between most pairs
bands M5
for {set k 0} {$k <= [last M5]} {incr k 8} {
    hook s5 [col M5 $k] [source_y M5] C0
}
for {set k 5} {$k <= [last M5]} {incr k 8} {
    hook vdd5 [col M5 $k] [drain_y M5] C0
}
for {set k 3} {$k < [last M5]} {incr k 8} {
    gate_pad M5 [col M5 $k] -1
    hook g5 [col M5 $k] [gate_y M5 -1] C0
}

# ----------------------------------------------------------------------------
# Follower sink with its mirror diode between the halves
# ----------------------------------------------------------------------------
set l6 [lindex $spec(M6) 2]
set m6_left [expr {$m5_right + 1.5}]
set x [dummy DN6L nmos $m6_left $yc_n2 $l6]
set x [split_around M6 {M6R} [expr {$x + $gap}] $yc_n2]
set x [dummy DN6R nmos [expr {$x + $gap}] $yc_n2 $l6]
set m6_right $x
group_ring psc $m6_left $m6_right $yc_n2
foreach name {M6A M6R M6B} { bands $name }
band_to_strips [source_y M6A] [expr {$m6_left - 0.75}] [expr {$m6_right + 0.75}]

# n6 on one gate line, the diode's drain linked up to it
set y_n6 [gate_line {M6A M6R M6B}]
set xd [col M6R 1]
gate_pad M6R $xd 1
link $xd $y_n6 [drain_y M6R]
hook n6 $xd [drain_y M6R] C0
# one s5 riser per half, from the middle drain column
foreach name {M6A M6B} {
    set k [expr {[last $name] / 2}]
    hook s5 [col $name [expr {$k | 1}]] [drain_y $name] C0
}

set right_edge [expr {$m6_right + 2.0}]

# ============================================================================
# N1: input and aux NMOS side by side, aux replica between the M3 halves
# ============================================================================

set x [dummy DN1L nmos $group_x $yc_n1]
set x [mos M1 M1 [expr {$x + $gap}] $yc_n1]
set x [split_around M3 {M3R} [expr {$x + $gap}] $yc_n1]
set x [dummy DN1R nmos [expr {$x + $gap}] $yc_n1]
set n1_right $x
group_ring psc $group_x $n1_right $yc_n1
foreach name {M1 M3A M3R M3B} { bands $name }
band_to_strips [expr {$yc_n1 + 0.5}] [expr {$group_x - 0.75}] [expr {$n1_right + 0.75}]

# X: one gate line over M1 and both M3 halves, up to the last gate pad
foreach name {M1 M3A M3B} {
    for {set k 2} {$k < [last $name]} {incr k 4} {
        gate_pad $name [col $name $k] 1
        set x_end [col $name $k]
    }
}
set y_x [gate_y M1 1]
hwire m3 $y_x [col M1 0] $x_end

# aux replica gate and drain
hook xr [side_gate M3R] [gate_y M3R -1] C1
hook b4 [col M3R 0] [drain_y M3R] C1

# servo load pair and its footer in their own ring
set x [expr {$n1_right + 1.5}]
set sl_left $x
set x [mos MSLA MSLA $x $yc_n1]
set x [mos MSLB MSLB [expr {$x + $gap}] $yc_n1]
set x [mos MSF MSF [expr {$x + $gap}] $yc_n1]
set sl_right $x
group_ring psc $sl_left $sl_right $yc_n1
foreach name {MSLA MSLB MSF} { bands $name }
hwire m3 [source_y MSLA] [col MSLA 0] [col MSLB 2]
hwire m3 [source_y MSF] [col MSF 0] [expr {$sl_right + 0.75}]
stack [expr {$sl_right + 0.75}] [source_y MSF] 1 3

# foot: the load sources round under the row to the footer drain
set y_foot [expr {$yc_n1 - 1.7}]
cut [col MSLB 2] [source_y MSLB] 3
vwire m4 [col MSLB 2] [source_y MSLB] $y_foot
hwire m4 $y_foot [col MSLB 2] [col MSF 1]
vwire m4 [col MSF 1] $y_foot [drain_y MSF]
cut [col MSF 1] [drain_y MSF] 3
gate_pad MSF [col MSF 1] 1
hook en [col MSF 1] [gate_y MSF 1] C2
hook oa [col MSLA 1] [drain_y MSLA] C1
gate_pad MSLA [col MSLA 1] -1
cut [col MSLA 1] [gate_y MSLA -1] 3
hook g4s [col MSLB 1] [drain_y MSLB] C1
set xg [expr {([col MSLB 0] + [col MSLB 1]) / 2.0}]
gate_pad MSLB $xg -1
hook oa $xg [gate_y MSLB -1] C1
set right_edge [expr {max($right_edge, $sl_right + 2.0)}]

# ============================================================================
# Pa: cascode
# ============================================================================

# the cascode starts right of the last Y link, on M2B's second column
set x_m2b [expr {$group_x + 2 * 0.51 + 0.3 + [active M2 [expr {[fingers M2] / 2}]] + [active MD2] + 4 * $gap}]
set x [dummy DPAL pmos [expr {$x_m2b + 0.15 + [lindex $spec(M2) 2] + 0.38 + 1.1}] $yc_pa]
set x [mos M4C M4C [expr {$x + $gap}] $yc_pa]
set x [dummy DPAR pmos [expr {$x + $gap}] $yc_pa]
set pa_left [dict get $dev(DPAL) x0]
set pa_right $x
group_ring nsc $pa_left $pa_right $yc_pa
dummy_tie DPAL 0 [expr {$pa_left - 0.75}]
dummy_tie DPAR 2 [expr {$pa_right + 0.75}]
bands M4C

# OUT up from the M3 drains, on drain columns clear of the M3 hooks
set previous -100
for {set k 1} {$k <= [last M4C]} {incr k 2} {
    set xk [col M4C $k]
    set clear [expr {$xk - $previous > 1.5 && $k % 8 != 5}]
    foreach name {M3A M3B} {
        if {$clear && $xk > [col $name 1] - 0.05 && $xk < [col $name [last $name]] - 0.3} {
            link $xk [drain_y $name] [drain_y M4C]
            set previous $xk
        }
    }
}
for {set k 0} {$k <= [last M4C]} {incr k 8} {
    hook a4 [col M4C $k] [source_y M4C] C3
}

# g4c down to its own track between the rows
for {set k 5} {$k < [last M4C]} {incr k 8} {
    set xk [col M4C $k]
    if {![busy $xk [gate_y M4C -1] $track(C2,g4c)]} {
        gate_pad M4C $xk -1
        hook g4c $xk [gate_y M4C -1] C2
    }
}

# ----------------------------------------------------------------------------
# RL, its head on the OUT track
# ----------------------------------------------------------------------------
# The OUT landing stands under the end of M4C's drain band and RL just right
# of it, so the OUT track from RL to RS stays short and the landing keeps
# off RL's body.
set x_land [expr {[col M4C [expr {[last M4C] - 1}]] - 0.3}]
lassign $rspec(RL) kind w l
set x_rl [expr {max($m6_right + 2.0, $x_land + 1.3) + $w / 2.0}]
set y_rl [expr {$track(C1,rfout) - $l / 2.0 - 0.2}]
resistor RL $kind $w $l $x_rl $y_rl
via $x_rl $track(C1,rfout) 2 0.4
extend C1,rfout $x_rl
set y_lout [res_end $kind $l $y_rl -1]
via $x_rl $y_lout 2 0.4
hook lout $x_rl $y_lout C0
set right_edge [expr {max($right_edge, $x_rl + $w / 2.0 + 1.0)}]

# ============================================================================
# Pb: input PMOS with its mirror diode, aux PMOS with its replicas
# ============================================================================

set x [dummy DPBL pmos $group_x $yc_pb]
set x [split_around M2 {MD2} [expr {$x + $gap}] $yc_pb]
set x [dummy DPBM pmos [expr {$x + $gap}] $yc_pb]
set m2_right $x
group_ring nsc $group_x $m2_right $yc_pb
foreach name {M2A MD2 M2B} { bands $name }
band_to_strips [expr {$yc_pb + 0.5}] [expr {$group_x - 0.75}] [expr {$m2_right + 0.75}]

set m4_left [expr {$m2_right + 1.5}]
set x [dummy DPBN pmos $m4_left $yc_pb]
set x [split_around M4 {M4CR M4R MP5} [expr {$x + $gap}] $yc_pb]
set x [dummy DPBR pmos [expr {$x + $gap}] $yc_pb]
set m4_right $x
group_ring nsc $m4_left $m4_right $yc_pb
dummy_tie DPBN 0 [expr {$m4_left - 0.75}]
dummy_tie DPBR 2 [expr {$m4_right + 0.75}]
foreach name {M4A M4CR M4R MP5 M4B} { bands $name }
set right_edge [expr {max($right_edge, $m4_right + 2.0)}]

# Y: M1 drains up to the M2 drains
foreach {name first} {M2A 3 M2B 1} {
    for {set k $first} {$k <= [last $name]} {incr k 4} {
        set xk [col $name $k]
        if {$xk > [col M1 0] + 0.3 && $xk < [col M1 [last M1]] - 0.3 && $xk < $pa_left - 0.6} {
            link $xk [drain_y M1] [drain_y $name]
            lappend y_links $xk
            set linked($name) 1
        }
    }
}

# M2B beyond the end of M1 takes Y from M2A over the diode on Metal5
if {![info exists linked(M2B)]} {
    set xa [col M2A [expr {[last M2A] - 1 + [last M2A] % 2}]]
    set xb [col M2B 1]
    stack $xa [drain_y M2A] 3 5
    stack $xb [drain_y M2B] 3 5
    hwire m5 [drain_y M2A] $xa $xb
}

# mirror diode to d2
set xd [col MD2 1]
set xg [expr {([col MD2 0] + $xd) / 2.0}]
gate_pad MD2 $xg -1
rect m3 $xg [expr {[gate_y MD2 -1] - 0.11}] [expr {$xd + 0.15}] [expr {[gate_y MD2 -1] + 0.11}]
vwire m3 $xd [gate_y MD2 -1] [drain_y MD2]
hook d2 $xd [drain_y MD2] C3

# g2 and g4 gate lines
set y_g2 [gate_line {M2A M2B}]
set y_g4 [gate_line {M4A M4B}]

# a4, vdd4, and the aux replica
foreach name {M4A M4B} {
    for {set k 1} {$k <= [last $name]} {incr k 4} {
        hook a4 [col $name $k] [drain_y $name] C3
    }
    for {set k 0} {$k <= [last $name]} {incr k 8} {
        hook vdd4 [col $name $k] [source_y $name] C4
    }
}

# Replica cascode left of M4R, its gate on g4c and its drain on b4. M4R's
# drain reaches the cascode's last source column on a Metal4 jog at the row
# centre, so M4R's vdda rises from its right column to stay clear.
set xg [expr {([col M4R 0] + [col M4R 1]) / 2.0}]
gate_pad M4R $xg -1
hook b4 $xg [gate_y M4R -1] C3
hook vdda [col M4R 2] [source_y M4R] C4
set xs [col M4CR [last M4CR]]
set xd [col M4R 1]
vwire m4 $xs [yc M4R] [source_y M4CR]
hwire m4 [yc M4R] $xs $xd
vwire m4 $xd [yc M4R] [drain_y M4R]
cut $xs [source_y M4CR] 3
cut $xd [drain_y M4R] 3
hook b4 [col M4CR 1] [drain_y M4CR] C3
gate_pad M4CR [col M4CR 3] -1
hook g4c [col M4CR 3] [gate_y M4CR -1] C3

# follower bias source, gate on b4 beside the aux replica
hook b4 [side_gate MP5] [gate_y MP5 -1] C3
hook n6 [col MP5 0] [drain_y MP5] C3
hook vdda [col MP5 0] [source_y MP5] C4
extend C4,vdda $stack_x
stack $stack_x $track(C4,vdda) 1 3

# ============================================================================
# Pc: servo pair, tail and bias diode
# ============================================================================

set x [mos MSA MSA $group_x $yc_pc]
set x [mos MSB MSB [expr {$x + $gap}] $yc_pc]
set x [mos MST MST [expr {$x + $gap}] $yc_pc]
set x [mos MSPB MSPB [expr {$x + $gap}] $yc_pc]
set pc_right $x
group_ring nsc $group_x $pc_right $yc_pc
foreach name {MSA MSB MST MSPB} { bands $name }
hwire m3 [source_y MSA] [col MSA 0] [col MSB [last MSB]]
hwire m3 [source_y MST] [col MST 0] [expr {$pc_right + 0.75}]
stack [expr {$pc_right + 0.75}] [source_y MST] 1 3
hook tail [col MSA 0] [source_y MSA] C4
hook tail [col MST 1] [drain_y MST] C4
hook oa [col MSA 1] [drain_y MSA] C4
hook g4s [col MSB 1] [drain_y MSB] C4
foreach {name net} {MSA sen MSB vrs} {
    gate_pad $name [col $name 1] 1
    hook $net [col $name 1] [gate_y $name 1] C5
}
set xg [expr {([col MST 0] + [col MST 1]) / 2.0}]
gate_pad MST $xg 1
hook pb $xg [gate_y MST 1] C5
hook pcas [col MSPB 1] [drain_y MSPB] C4
gate_pad MSPB [col MSPB 4] -1
hook pcas [col MSPB 4] [gate_y MSPB -1] C4
set right_edge [expr {max($right_edge, $pc_right + 2.0)}]

# ============================================================================
# Pd: PMOS switches and inverters
# ============================================================================

# The g2 switches sit under M2's gate line and the g4 ones under M4's, so
# each gate net rises straight to its capacitor. The NMOS halves of the
# fast-charge gates stand beside them, out of the well, g4's first because
# g4 is coupled to X.
set small_p {SPD_D2 SPD_B4 SPD_G4S SPD_PB SPD_PBF INVEN_P INVFC_P SFC_SP SPD_G2 SFC_2P}
set x [switches $small_p $group_x $yc_pd C5 C6 [expr {$yc_pd - 2.05}] vdda]

foreach name {CC2 CC4 CC5} {
    require {[llength $cells($name)] == 1} "$name is drawn as one plate"
}

# CC2 takes the g2 riser 2 um inside its right edge. CC4 stands right of it
# and takes the g4 riser at most 3 um inside its right edge and as far
# inside its left, so the g4 switches move right when the capacitors grow.
lassign $cspec(CC2) w2
lassign $cspec(CC4) w4
set x_g2  [col SFC_2P 1]
set reach [expr {$w4 / 2.0 - 3.0}]
set xc2   [expr {round(($x_g2 - $w2 / 2.0 + 2.0) / $vmim_pitch) * $vmim_pitch}]
set xc4   [expr {ceil(($xc2 + ($w2 + $w4) / 2.0 + 2.7) / $vmim_pitch - 1e-6) * $vmim_pitch}]
set x_g4  [expr {max($xc4 - $reach, [col M4A 3])}]
set x_g4  [free_x $x_g4 $y_g4 $y_g4 [expr {[dict get $dev(M4A) pitch] / 2.0}]]
set xc4   [expr {ceil(max($xc4, $x_g4 - $reach) / $vmim_pitch - 1e-6) * $vmim_pitch}]
require {$x_g4 < [col M4B [last M4B]] - 0.3} "the g4 riser leaves M4's gate line"
set x [expr {max($x, $x_g4 - 0.66 - 1.53)}]
set x [switches {SPD_G4 SFC_4P} $x $yc_pd C5 C6 [expr {$yc_pd - 2.05}] vdda]
set pd_right [expr {$x - $gap - 0.3}]
group_ring nsc $group_x $pd_right $yc_pd

set nd_left [expr {$pd_right + 3.4}]
set x [switches {SFC_4N SFC_2N SFC_SN} $nd_left $yc_pd C5 C6 [expr {$yc_pd - 2.05}] vss]
set nd_right [expr {$x - $gap - 0.3}]
group_ring psc $nd_left $nd_right $yc_pd
stack [expr {$nd_right + 0.75}] $yc_pd 1 3
hook vss [expr {$nd_right + 0.75}] $yc_pd C6

# rings joined on Metal1
tap_strip psc $stack_x [expr {$yc_n2 + 2.05}] $stack_x [expr {$yc_n1 - 2.05}]
tap_strip nsc $stack_x [expr {$yc_pb + 2.05}] $stack_x [expr {$yc_pd - 2.05}]
tap_strip nsc [expr {$pa_left - 0.75}] [expr {$yc_pa + 2.05}] [expr {$pa_left - 0.75}] [expr {$yc_pb - 2.05}]

# one well over every PMOS row, cut back beside the NMOS switches
set well_right [expr {max($pa_right, $m4_right, $pc_right, $pd_right) + 1.5}]
rect nwell [expr {$stack_x - 0.6}] [expr {$yc_pa - 2.55}] $well_right [expr {$yc_pc + 2.55}]
rect nwell [expr {$stack_x - 0.6}] [expr {$yc_pc + 2.0}] [expr {$pd_right + 1.35}] [expr {$yc_pd + 2.55}]

# ============================================================================
# Bias resistors and Rf
# ============================================================================
# Each end on a spine net reaches its spine on a Metal5 stub, staggered so
# no two cross. The units of one resistor join on Metal2, leaving each end
# away from its own bar.

set k 0
set field_top 0
foreach {name resistor bottom upper} $field {
    lassign $rspec($resistor) kind w l units
    set l [expr {$l / $units}]
    set xr $field_x($name)
    set y0 [expr {2.0 + 0.6 * $k}]
    set yc_r [expr {$y0 + $l / 2.0 + 0.24}]
    resistor $name $kind $w $l $xr $yc_r
    set field_head($name) [res_end $kind $l $yc_r 1]
    foreach {net y side} [list $bottom $y0 -1 $upper $field_head($name) 1] {
        if {[info exists spine($net)]} {
            stack $xr $y 2 5
            hwire m5 $y $xr $spine($net)
            via $spine($net) $y 4
            extend spine,$net $y
        } else {
            lappend field_end($net) [list $xr $y $side]
        }
    }
    set field_top [expr {max($field_top, $y0 + $l + 0.48)}]
    incr k
}
foreach net [array names field_end] {
    require {[llength $field_end($net)] == 2} "field net $net has [llength $field_end($net)] ends"
    lassign [lsort -real -index 1 $field_end($net)] low high
    lassign $low x_low y_low side
    lassign $high x_high y_high
    if {$side > 0} {
        vwire m2 $x_low $y_low $y_high
        hwire m2 $y_high $x_low $x_high
    } else {
        vwire m2 $x_high $y_high $y_low
        hwire m2 $y_low $x_high $x_low
    }
}
set y_tie [expr {$field_top + 1.2}]
tap_ring psc -0.4 0.8 $field_right $y_tie
hwire m3 $y_tie $field_right $spine(vss)
stack $field_right $y_tie 1 3
via $spine(vss) $y_tie 3
extend spine,vss $y_tie

# Rf: two bars in series, X end level with the gate line, Y end with M1's drains
lassign $rspec(RF) kind w l units
set bar [expr {$l / $units}]
set y_rf1 $y_x
set y_rf2 [drain_y M1]
resistor RF1 $kind $w $bar $x_rf1 [expr {$y_rf1 + $bar / 2.0 + 0.2}]
resistor RF2 $kind $w $bar $x_rf2 [expr {$y_rf2 + $bar / 2.0 + 0.2}]
set top1 [expr {$y_rf1 + $bar + 0.4}]
set top2 [expr {$y_rf2 + $bar + 0.4}]
hwire m2 $top2 $x_rf1 $x_rf2
vwire m2 $x_rf1 $top2 $top1
via $x_rf1 $y_rf1 2
via $x_rf2 $y_rf2 2

# X and Y lines out to Rf
hwire m3 $y_x $x_drop [col M1 0]
hwire m3 $y_rf2 $x_rf2 [col M1 1]

# ============================================================================
# Capacitors
# ============================================================================
# Bottom plates and the small top plates drop to the top channel on Metal4.
# X and Y reach their top plates on TopMetal2.

# Capacitor right of x on the Vmim grid, moved on until its two drops to the
# top channel are clear of the risers there
proc cap_at {name x bottom upper} {
    global cspec cap_y vmim_pitch plate_c track
    lassign $cspec($name) w l
    set xc [expr {ceil(($x + ($w + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
    while {[busy $xc $cap_y $track(C6,$upper)] || [busy [expr {$xc - 3.0}] $cap_y $track(C6,$bottom)]} {
        set xc [expr {$xc + $vmim_pitch}]
    }
    set yc [expr {ceil(($cap_y + ($l + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
    set plate_c($name) [list $xc $yc {*}[cap $name $w $l $xc $yc]]
    plate $name $bottom -3.0
    top_lead $name $upper
    return [expr {$xc + ($w + 1.2) / 2.0}]
}

# bottom plate tab, its via kept 0.81 um from the MIM (MIM.i)
proc plate {name net dx} {
    global cspec plate_c
    lassign $plate_c($name) xc yc
    set x [expr {$xc + $dx}]
    set edge [expr {$yc - ([lindex $cspec($name) 1] + 1.2) / 2.0}]
    set y [expr {$edge - 0.8}]
    rect m5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$edge + 0.3}]
    via $x $y 4
    drop $net $x $y C6
}

# Top plate lead on TopMetal2 from the plate's low edge to a landing below.
# A net with no track in the top channel ends on its own spine.
proc top_lead {name net {x {}}} {
    global cap_y plate_c track
    lassign $plate_c($name) xc yc hx hy
    if {$x eq {}} { set x $xc }
    set y_plate [expr {$yc - $hy + 1.0}]
    set y [expr {$cap_y - 1.8}]
    via6 $x $y_plate
    vwire m7 $x $y $y_plate 2.0
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via6 $x $y
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    via $x $y 4 0.4
    if {[info exists track(C6,$net)]} {
        drop $net $x $y C6
    } else {
        extend spine,$net $y
    }
}

# Plates in a column, the first in the capacitor row with its drops. The
# plates under it join it on TopMetal2 (top) and on Metal5 (bottom).
proc cap_column {plates x bottom upper} {
    global cspec plate_c cap_y vmim_pitch
    set first [lindex $plates 0]
    lassign $cspec($first) w l
    require {[llength $plates] == 1 || $w >= 16} "$first plates under 16 um leave no room for their Metal5 link"
    set right [cap_at $first $x $bottom $upper]
    lassign $plate_c($first) xc yc hx hy
    set half [expr {($l + 1.2) / 2.0}]
    set y_lead [expr {$cap_y - 1.8}]
    set edge [expr {$yc - $half}]
    set limit [expr {$y_lead - 0.41 - 1.0}]
    foreach cell [lrange $plates 1 end] {
        set yc [expr {floor(($limit - $half) / $vmim_pitch) * $vmim_pitch}]
        set plate_c($cell) [list $xc $yc {*}[cap $cell $w $l $xc $yc]]
        rect m5 [expr {$xc + 5.0}] [expr {$yc + $half}] [expr {$xc + 7.0}] $edge
        set y_via [expr {$yc + $hy - 1.0}]
        via6 $xc $y_via
        set edge [expr {$yc - $half}]
        set limit [expr {$edge - 1.0}]
    }
    if {[llength $plates] > 1} {
        vwire m7 $xc $y_via $y_lead 2.0
    }
    return $right
}

# ----------------------------------------------------------------------------
# CC2 and CC4 over their gate risers
# ----------------------------------------------------------------------------
# Each gate line rises on Metal5 straight into its capacitor's bottom plate,
# collecting its switches' track on the way. Each bias resistor hangs under
# its capacitor as two bars, heads down.
foreach {name xc} [list CC2 $xc2 CC4 $xc4] {
    lassign $cspec($name) w l
    set yc [expr {ceil(($cap_y + ($l + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
    set plate_c($name) [list $xc $yc {*}[cap $name $w $l $xc $yc]]
}

foreach {name net x y_gate side} [list CC2 g2 $x_g2 $y_g2 -1 CC4 g4 $x_g4 $y_g4 1] {
    lassign $plate_c($name) xc yc
    set edge [expr {$yc - ([lindex $cspec($name) 1] + 1.2) / 2.0}]
    stack $x $y_gate 3 5
    stack $x $track(C5,$net) 3 5
    vwire m5 $x $y_gate [expr {$edge + 0.3}]

    lassign $rspec([dict get {g2 RB2 g4 RB4} $net]) kind w l
    set bar [expr {$l / 2.0}]
    set y_head [expr {$cap_y - 0.5}]
    set yc_r [expr {$y_head + $bar / 2.0 + 0.24}]
    set x_a [expr {$x + 1.5 * $side}]
    set x_b [free_x [expr {$x + 3.5 * $side}] $y_head $track(C6,[dict get {g2 d2 g4 g4s} $net]) [expr {0.1 * $side}]]
    resistor ${name}_RA $kind $w $bar $x_a $yc_r
    resistor ${name}_RB $kind $w $bar $x_b $yc_r
    hwire m2 [res_end $kind $bar $yc_r 1] $x_a $x_b
    via $x_a $y_head 2 0.4
    via $x_b $y_head 2 0.4
    hwire m3 $y_head $x_a $x
    stack $x $y_head 3 5
    cut $x_b $y_head 3
    drop [dict get {g2 d2 g4 g4s} $net] $x_b $y_head C6
}
set x_cap [expr {$xc4 + ($w4 + 1.2) / 2.0 + 1.5}]
foreach {name bottom upper} {CR vss xr CS vss sen CRS vss vrs} {
    set x_cap [expr {[cap_at $name $x_cap $bottom $upper] + 1.5}]
}
set right_edge [expr {max($right_edge, $x_cap)}]

# CG4C stands over the bus, left of CC2, with its tab on the vss spine and
# its lead straight down the g4c spine
lassign $cspec(CG4C) w l
set xc [expr {floor(($xc2 - ($w2 + $w) / 2.0 - 1.8) / $vmim_pitch) * $vmim_pitch}]
set yc [expr {ceil(($cap_y + ($l + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
set plate_c(CG4C) [list $xc $yc {*}[cap CG4C $w $l $xc $yc]]
lassign $plate_c(CG4C) xc yc hx
require {abs($spine(g4c) - $xc) <= $hx - 1.0} "the g4c spine misses CG4C's cuts"
require {$xc - $spine(vss) <= ($w + 1.2) / 2.0 - 0.3} "the vss spine misses CG4C's plate"
plate CG4C vss [expr {$spine(vss) - $xc}]
top_lead CG4C g4c $spine(g4c)

# ----------------------------------------------------------------------------
# CC5 and RB5 under the switches
# ----------------------------------------------------------------------------
# The CC6 plates take the space under the follower up to the CSV column,
# which stands right of RS, so RS and that column are placed first. RB5 and
# CC5 stand left of the CC6 plates.
lassign $rspec(RS) kind w l
set y_rs $track(C1,rfout)
set yc_rs [expr {$y_rs + $l / 2.0 + 0.24}]
set x_rs [expr {max($x_rl + [lindex $rspec(RL) 1] / 2.0 + 4.0, $sl_right + 4.0, $nd_right + 4.0, $well_right + 1.0)}]
set x_rs [free_x $x_rs [res_end $kind $l $yc_rs 1] $track(C6,sen) 0.1]
set x_csv [expr {max($x_cap, $x_rs + 2.0)}]
lassign $cspec(CC6B) w l
set x6b [expr {floor(($x_csv - 1.5 - ($w + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
lassign $cspec(CC6A) w l
set x6a [expr {floor(($x6b - $w - 1.2 - 1.5) / $vmim_pitch) * $vmim_pitch}]

# CC5's top plate takes Y on TopMetal2 from an M1 drain link. Its bottom
# plate and RB5 rise from below into the g5 and vdda tracks.
set y_head -1.0
set x_rb2 [free_x [expr {$x6a - ($w + 1.2) / 2.0 - 1.3}] $y_head $track(C0,vdda) -0.1]
set x_rb1 [free_x [expr {$x_rb2 - 2.0}] $y_head $track(C0,g5) -0.1]
lassign $cspec(CC5) w l
set x5 [expr {floor(($x_rb1 - 1.3 - ($w + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
set y5 [expr {floor((-0.5 - ($l + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
set plate_c(CC5) [list $x5 $y5 {*}[cap CC5 $w $l $x5 $y5]]
lassign $plate_c(CC5) x5 y5 hx5 hy5
set edge [expr {$y5 + ($l + 1.2) / 2.0}]
# plate tab clear of the other g5 risers
set xt [free_x [expr {$x5 + $hx5 - 1.0}] $edge $track(C0,g5) -0.1]
rect m5 [expr {$xt - 0.3}] [expr {$edge - 0.3}] [expr {$xt + 0.3}] [expr {$edge + 1.1}]
via $xt [expr {$edge + 0.8}] 4
drop g5 $xt [expr {$edge + 0.8}] C0

# Y drops from the M1 drain link nearest the plate, and moves along onto the
# plate if that link lies beyond its cuts
set x_y5 [lindex $y_links 0]
foreach k $y_links {
    if {abs($k - $x5) < abs($x_y5 - $x5)} { set x_y5 $k }
}
set y_plate [expr {$y5 + $hy5 - 1.0}]
set x_plate [expr {max($x5 - $hx5 + 1.0, min($x5 + $hx5 - 1.0, $x_y5))}]
landing $x_y5 [drain_y M1]
vwire m7 $x_y5 [drain_y M1] $y_plate 2.0
hwire m7 $y_plate $x_y5 $x_plate 2.0
via6 $x_plate $y_plate

# RB5 as two bars in series, heads up
lassign $rspec(RB5) kind w l
set bar [expr {$l / 2.0}]
set yc_rb [expr {$y_head - $bar / 2.0 - 0.24}]
resistor RB5A $kind $w $bar $x_rb1 $yc_rb
resistor RB5B $kind $w $bar $x_rb2 $yc_rb
hwire m2 [res_end $kind $bar $yc_rb -1] $x_rb1 $x_rb2
foreach {net xr} [list g5 $x_rb1 vdda $x_rb2] {
    via $xr $y_head 2 0.4
    drop $net $xr $y_head C0
    cut $xr $y_head 3
}

# ----------------------------------------------------------------------------
# CC6 plates under the follower
# ----------------------------------------------------------------------------
# Each bottom plate rises into the s5 track under M5 or M6, CC6B's from its
# left end so the track stops at M6. The top plates join on TopMetal2 and
# reach OUT at a landing on its track left of RL.
foreach {name xc tab} [list CC6A $x6a -3.0 CC6B $x6b -12.0] {
    lassign $cspec($name) w l
    set yc [expr {floor((-0.5 - ($l + 1.2) / 2.0) / $vmim_pitch) * $vmim_pitch}]
    set plate_c($name) [list $xc $yc {*}[cap $name $w $l $xc $yc]]
    set edge [expr {$yc + ($l + 1.2) / 2.0}]
    set xt [free_x [expr {$xc + $tab}] $edge $track(C0,s5) -0.1]
    rect m5 [expr {$xt - 0.3}] [expr {$edge - 0.3}] [expr {$xt + 0.3}] [expr {$edge + 1.1}]
    via $xt [expr {$edge + 0.8}] 4
    drop s5 $xt [expr {$edge + 0.8}] C0
}
lassign $plate_c(CC6A) xa ya hxa hya
lassign $plate_c(CC6B) xb
set y_plate [expr {$ya + $hya - 1.0}]
via6 $xa $y_plate
via6 $xb $y_plate
landing $x_land $track(C1,rfout)
vwire m7 $x_land $track(C1,rfout) $y_plate 2.0
hwire m7 $y_plate [expr {min($xa, $x_land)}] [expr {max($xb, $x_land)}] 2.0
extend C1,rfout $x_land

# The M3 drains reach OUT only through M4C's drain band, which drops to the
# landing on one riser, so the OUT track is just the stub from the landing
# to RS.
set x_up [free_x $x_land $track(C1,rfout) [drain_y M4C] 0.1]
require {$x_up <= [col M4C [expr {[last M4C] - 1}]] + 0.05} "the OUT riser misses M4C's drain band"
link $x_up $track(C1,rfout) [drain_y M4C]
extend C1,rfout $x_up

# X: CC2 and CC4 top plates joined on TopMetal2 along the higher of their
# bottom cut rows, which lies on both plates because both stand on the cap
# row's line
lassign $plate_c(CC2) x2 y2 hx2 hy2
lassign $plate_c(CC4) x4 y4 hx4 hy4
set y2 [expr {max($y2 - $hy2, $y4 - $hy4) + 1.0}]
via6 $x2 $y2
via6 $x4 $y2
# X rises on TopMetal2 from a point of M1's gate line between two Y links,
# 2 um of TopMetal2 clear of the Y landing
set x_lx {}
foreach xk [concat [col M1 0] [lmap k $y_links {expr {$k + 1.02}}]] {
    if {abs($xk - $x_y5) >= 4.1 && ![busy $xk $y_x $y_x]
        && ($x_lx eq {} || abs($xk - $x2) < abs($x_lx - $x2))} {
        set x_lx $xk
    }
}
require {$x_lx ne {}} "no place for the X landing on M1's gate line"
landing $x_lx $y_x
vwire m7 $x_lx $y_x $y2 2.0
hwire m7 $y2 [expr {min($x_lx, $x2)}] [expr {max($x_lx, $x4)}] 2.0

# ----------------------------------------------------------------------------
# SPD_Y and RR on one Y riser under M1
# ----------------------------------------------------------------------------
set x_yr [expr {[col SPD_Y 1] + 0.6}]
set x_xr [col SPD_XR 1]
hwire m3 [expr {$yc_n2 - 0.13}] [col SPD_Y 1] $x_yr
vwire m4 $x_yr $y_head [drain_y M1]
foreach y [list $y_head [expr {$yc_n2 - 0.13}] [drain_y M1]] {
    cut $x_yr $y 3
}

lassign $rspec(RR) kind w l
set bar [expr {$l / 2.0}]
set yc_rr [expr {$y_head - $bar / 2.0 - 0.24}]
resistor RRA $kind $w $bar $x_yr $yc_rr
resistor RRB $kind $w $bar $x_xr $yc_rr
hwire m2 [res_end $kind $bar $yc_rr -1] $x_xr $x_yr
via $x_yr $y_head 2 0.4
via $x_xr $y_head 2 0.4
drop xr $x_xr $y_head C0
cut $x_xr $y_head 3

# RS stands right of RL, the OUT landing and every row it passes, rfout at
# its foot and sen at its head
lassign $rspec(RS) kind w l
resistor RS $kind $w $l $x_rs $yc_rs
via $x_rs $y_rs 2 0.4
extend C1,rfout $x_rs
set y_sen [res_end $kind $l $yc_rs 1]
stack $x_rs $y_sen 2 3
hook sen $x_rs $y_sen C6

# ----------------------------------------------------------------------------
# CSV as a column of plates right of RS
# ----------------------------------------------------------------------------
cap_column $cells(CSV) $x_csv vss g4s

# ----------------------------------------------------------------------------
# CRA under the field and CRB over it
# ----------------------------------------------------------------------------
# One TopMetal2 line joins both top plates and lands on RB's vref head. Each
# bottom plate drops onto the field's ring.
set x_vref $field_x(RB)
set y_vref $field_head(RB)
foreach {name neighbour side strip} [list CRA CC5 1 0.8 CRB CG4C -1 $y_tie] {
    lassign $cspec($name) w l
    set half [expr {($l + 1.2) / 2.0}]
    set xc [expr {floor(([lindex $plate_c($neighbour) 0] - ([lindex $cspec($neighbour) 0] + $w) / 2.0 - 1.8) / $vmim_pitch) * $vmim_pitch}]
    if {$side > 0} {
        set yc [expr {floor((-0.5 - $half) / $vmim_pitch) * $vmim_pitch}]
    } else {
        set yc [expr {ceil(($cap_y + $half) / $vmim_pitch) * $vmim_pitch}]
    }
    set plate_c($name) [list $xc $yc {*}[cap $name $w $l $xc $yc]]
    lassign $plate_c($name) xc yc hx hy
    require {abs($x_vref - $xc) <= $hx - 1.0} "RB's vref head misses $name's cuts"
    set edge [expr {$yc + $side * $half}]
    set xt [expr {$xc - 3.0}]
    rect m5 [expr {$xt - 0.3}] [expr {min($edge, $strip) - 0.3}] [expr {$xt + 0.3}] [expr {max($edge, $strip) + 0.3}]
    stack $xt $strip 1 5
    lappend y_leads [expr {$yc + $side * ($hy - 1.0)}]
    via6 $x_vref [lindex $y_leads end]
}
rect via5 [expr {$x_vref - 0.31}] [expr {$y_vref - 0.31}] [expr {$x_vref + 0.31}] [expr {$y_vref + 0.31}]
rect m5 [expr {$x_vref - 0.41}] [expr {$y_vref - 0.41}] [expr {$x_vref + 0.41}] [expr {$y_vref + 0.41}]
rect m6 [expr {$x_vref - 1.0}] [expr {$y_vref - 1.0}] [expr {$x_vref + 1.0}] [expr {$y_vref + 1.0}]
via6 $x_vref $y_vref
vwire m7 $x_vref {*}$y_leads 2.0

# ============================================================================
# Tracks, spines and ports
# ============================================================================

extend C0,vdd5 $right_edge
extend C0,lout $right_edge
extend C4,vdd4 $right_edge

# vss spine onto the follower row's top strips, across the PMOS switch well
extend C1,vss [expr {$group_x + 0.3}]
stack [expr {$group_x + 0.3}] $track(C1,vss) 1 3
extend C1,vss [expr {$m5_left - 0.75}]
stack [expr {$m5_left - 0.75}] $track(C1,vss) 1 3

draw_tracks

# inner nets the benches probe by name
net_label y    m3 [expr {$x_rf2 + 0.5}] $y_rf2
net_label g2   m3 [col M2A 0] $y_g2
net_label g4   m3 [col M4A 0] $y_g4
net_label n6   m3 [col M6A 0] $y_n6
foreach {chan net} {C0 g5 C0 s5 C2 g4c C3 a4 C3 b4 C5 vrs} {
    net_label $net m3 [lindex $span($chan,$net) 0] $track($chan,$net)
}

port_label vdda  m1 $stack_x [expr {$yc_pb + 0.5}]
port_label vss   m1 $stack_x [expr {$yc_n1 + 0.5}]
port_label rfin  m3 [expr {$x_drop + 0.8}] $y_x
port_label rfout m3 [expr {[lindex $span(C1,rfout) 1]}] $track(C1,rfout)
port_label lout  m3 $right_edge $track(C0,lout)
port_label en    m3 [lindex $span(C6,en) 1] $track(C6,en)
port_label fc    m3 [lindex $span(C6,fc) 1] $track(C6,fc)
port_label d2    m4 $spine(d2) [lindex $span(spine,d2) 0]
port_label vref  m4 $spine(vref) [lindex $span(spine,vref) 0]
port_label pcas  m4 $spine(pcas) [lindex $span(spine,pcas) 0]
port_label vdd4  m3 $right_edge $track(C4,vdd4)
port_label vdd5  m3 $right_edge $track(C0,vdd5)

# ============================================================================
# Output
# ============================================================================

select top cell
gds write $out/isocan_lna.gds
quit -noprompt
