# ============================================================================
# isocan_bias.tcl : layout of the beta-multiplier bias
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/isocan_bias.tcl

set out build/layout
file mkdir $out
cellname rename (UNNAMED) isocan_bias
load isocan_bias
snap internal

# ============================================================================
# Device table
# ============================================================================
# The width w is that of one finger. PMOS_ROW holds Xcore_p1 (12 fingers),
# Xcore_p2 (12), Xm5 (20) and Xm2_feed (11) interdigitated between two
# dummies. Each core pair is two units of Xcore_n1 (A) or Xcore_n2 (B), in
# the order B B A B B.

#      name          type   w      l      nf
set mos_table {
       PMOS_DUM_L    pmos   5      1      1
       PMOS_ROW      pmos   5      1      55
       PMOS_DUM_R    pmos   5      1      1
       INV_P         pmos   1      0.13   1
       START_UP      pmos   0.5    3.3    1
       OFF_PBIAS     pmos   2      0.13   1
       CORE_DUM_L    nmos   2      4      1
       CORE_B1       nmos   2      4      2
       CORE_B2       nmos   2      4      2
       CORE_A        nmos   2      4      2
       CORE_B3       nmos   2      4      2
       CORE_B4       nmos   2      4      2
       CORE_DUM_R    nmos   2      4      1
       START_DET     nmos   2      4      2
       SINK_DUM_TL   nmos   4      1      1
       SINK_DUM_TR   nmos   4      1      1
       REF_TOP       nmos   4      1      12
       M2_TOP        nmos   4      1      20
       PCAS_TOP      nmos   4      1      8
       REF_BOT       nmos   4      2      3
       M2_BOT        nmos   4      2      5
       PCAS_BOT      nmos   4      2      2
       SINK_DUM_BL   nmos   4      2      1
       SINK_DUM_BR   nmos   4      2      1
       INV_N         nmos   0.5    0.13   1
       OFF_NCORE     nmos   1      0.13   1
       OFF_SENSE     nmos   1      0.13   1
       OFF_KICK      nmos   1      0.13   1
       OFF_NBIAS     nmos   2      0.13   1
       START_PULL    nmos   1      1      1
}

# Rs is six rsil bars laid flat beside the switches, with one rppd bar in
# the middle of the chain. Silicided poly rises with temperature at about
# the rate that the mobility falls, and the rppd share lets the current
# rise a little towards 85 C, where the gain is lowest.
#      name          kind   w      l
set res_table {
       RS1           rsil   0.5    36.9
       RS2           rsil   0.5    36.9
       RS3           rsil   0.5    36.9
       RS4           rsil   0.5    36.9
       RS5           rsil   0.5    36.9
       RS6           rsil   0.5    36.9
}
set rs_rppd {RS7 rppd 1 4.6}

foreach {name type w l nf} $mos_table {
    set spec($name) [list $type $w $l $nf]
}
foreach {name kind w l} [concat $res_table $rs_rppd] {
    set rspec($name) [list $kind $w $l]
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via1 and an offset via2 on one Metal2 landing, sized for the area rule
proc stack {x y side} {
    cut via1 $x $y
    set far [expr {$y + $side * 0.45}]
    set near [expr {$y - $side * 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {min($far, $near)}] [expr {$x + 0.15}] [expr {max($far, $near)}]
    set y2 [expr {$y + $side * 0.25}]
    cut via2 $x $y2
    return $y2
}

proc centre {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# ============================================================================
# Devices
# ============================================================================
# A transistor is placed by the left edge of its active area and its centre
# line. Contact column k sits at x0 + 0.15 + k (l + 0.38).

proc mos {name x0 yc} {
    global spec dev
    lassign $spec($name) type w l nf
    set pitch  [expr {$l + 0.38}]
    set active [expr {$nf * $pitch + 0.3}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 topc 1 botc 1 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0
    centre $name [expr {$x0 + $active / 2.0}] $yc
    set dev($name) [list $x0 $yc $pitch $w $nf]
    return [expr {$x0 + $active}]
}

proc col {name k} {
    global dev
    lassign $dev($name) x0 yc pitch
    return [expr {$x0 + 0.15 + $k * $pitch}]
}

proc yc {name} {
    global dev
    return [lindex $dev($name) 1]
}

# via1 from contact column k onto the Metal2 track at offset dy
proc tap_column {name k dy} {
    cut via1 [col $name $k] [expr {[yc $name] + $dy}]
}

# gate bus pad, above (side 1) or below (side -1)
proc gate_pad {name x side} {
    global dev
    lassign $dev($name) x0 yc pitch w
    set edge [expr {$yc + $side * ($w / 2.0 + 0.14)}]
    set far  [expr {$edge + $side * 0.3}]
    rect m1 [expr {$x - 0.15}] [expr {min($edge, $far)}] [expr {$x + 0.15}] [expr {max($edge, $far)}]
    set y [expr {$edge + $side * 0.15}]
    cut via1 $x $y
    return $y
}

# Metal1 on the top gate bus of a single finger, which alone is under the
# Metal1 area rule
proc bus_pad {name x} {
    global dev
    lassign $dev($name) x0 yc pitch w
    set edge [expr {$yc + $w / 2.0 + 0.14}]
    rect m1 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 0.3}]
}

# Metal2 landing under a gate pad, with via2 below it
proc stack_gate {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set y2 [expr {$y - 0.25}]
    cut via2 $x $y2
    return $y2
}

# Metal2 stub from a gate pad to a track of the same net
proc gate_stub {name x side track_y} {
    set y [gate_pad $name $x $side]
    vwire m2 $x $y $track_y
}

# a resistor bar, turned to lie along x unless upright
proc resistor {name x yc {upright 0}} {
    global rspec
    lassign $rspec($name) kind w l
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name w $w l $l nx 1 bar 0 guard 0 doports 0
    if {!$upright} {
        select cell $name
        rotate 90
    }
    centre $name $x $yc
}

# ============================================================================
# Taps
# ============================================================================

proc tap_strip {type x1 y1 x2 y2} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect $type      [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect m1         [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
}

# ============================================================================
# Bus and tracks
# ============================================================================
# Horizontal runs are Metal2 and vertical runs Metal3. Every net that leaves
# its row runs left on a track to its own spine in the bus.

set bus_nets {pbias ncore sense nbias kick disable en ibias_m2 ibias_m5 ibias_pcas fc}
set k 0
foreach net $bus_nets {
    set spine($net) [expr {1.0 + 0.6 * $k}]
    incr k
}

proc reach {net y} {
    global reach
    lappend reach($net) $y
}

# track from the bus spine of net to x_end
proc track {net y x_end} {
    global spine
    hwire m2 $y $spine($net) $x_end
    cut via2 $spine($net) $y
    reach $net $y
}

# Metal3 riser from a device terminal (via1 and via2) to a Metal2 track
proc riser {x y_from y_to} {
    set side [expr {$y_to > $y_from ? 1 : -1}]
    set y2 [stack $x $y_from $side]
    vwire m3 $x $y2 $y_to
    cut via2 $x $y_to
}

# A row of single-finger switches between tap strips. Sources reach the
# strip on their left on Metal1, drains rise to their tracks and gates drop
# to theirs. The track ends are kept in the array named by ends.
proc switch_row {devices tap y_row tap_low tap_high drain_side gate_side ends} {
    global x_dev ytrack
    upvar $ends end
    set x $x_dev
    foreach {name drain gate} $devices {
        tap_strip $tap $x $tap_low $x $tap_high
        set x0 [expr {$x + 0.8}]
        set x [mos $name $x0 $y_row]
        set xs [col $name 0]
        set xd [col $name 1]
        hwire m1 $y_row [expr {$x0 - 0.8}] $xs 0.2
        riser $xd $y_row $ytrack($drain,$drain_side)
        set xg [expr {($xs + $xd) / 2.0}]
        bus_pad $name $xg
        set yg [gate_pad $name $xg -1]
        set yg [stack_gate $xg $yg]
        vwire m3 $xg $yg $ytrack($gate,$gate_side)
        cut via2 $xg $ytrack($gate,$gate_side)
        set end($drain,$drain_side) $xd
        set end($gate,$gate_side) $xg
        set x [expr {$x + 0.8}]
    }
    tap_strip $tap $x $tap_low $x $tap_high
    return $x
}

# ============================================================================
# Floorplan
# ============================================================================

set x_left   9.0
set x_dev    10.5
set x_right  [expr {$x_dev + 57 * 1.38 + 2.2 + 1.5}]

set y_t1     0.5
set y_small  [expr {$y_t1 + 4.2}]
set y_t2     [expr {$y_small + 5.0}]
set y_core   [expr {$y_t2 + 2.0}]
set y_t3     [expr {$y_core + 2.2}]
set y_bot    [expr {$y_t3 + 3.2}]
set y_top    [expr {$y_bot + 5.2}]
set y_t4     [expr {$y_top + 3.0}]
set y_well   [expr {$y_t4 + 1.5}]
set y_ntap   [expr {$y_well + 0.6}]
set y_prow   [expr {$y_ntap + 3.8}]
set y_psmall [expr {$y_prow + 6.5}]
set y_ntop   [expr {$y_psmall + 3.5}]

# ============================================================================
# Small NMOS row
# ============================================================================
# Sources reach the tap strips between devices on Metal1. Drains rise to the
# channel above, gates drop to the channel below.

set chan_d {ncore sense kick nbias pbias disable}
set k 0
foreach net $chan_d {
    set ytrack($net,d) [expr {$y_small + 1.8 + 0.5 * $k}]
    incr k
}
set k 0
foreach net {en disable kick} {
    set ytrack($net,g) [expr {$y_small - 2.4 - 0.5 * $k}]
    incr k
}

#            name        drain     gate
set small_n {
             INV_N       disable   en
             OFF_NCORE   ncore     disable
             OFF_SENSE   sense     disable
             OFF_KICK    kick      disable
             OFF_NBIAS   nbias     disable
             START_PULL  pbias     kick
}

set x [switch_row $small_n psc $y_small $y_t1 [expr {$y_small + 1.1}] d g x_end]

# Rs chain, folded so that both of its ends sit at its left edge: the
# bottom bar drops to the vss strip, the top bar lies on the sense track.
# The rppd bar stands right of the chain, in place of the jumper between
# the third and fourth bars.
set bar_pitch 1.1
set bars      [expr {[llength $res_table] / 4}]
set x_rs      [expr {$x + 1.0}]
set k 0
foreach {name kind w l} $res_table {
    set yr($k) [expr {$ytrack(sense,d) - ($bars - 1 - $k) * $bar_pitch}]
    resistor $name [expr {$x_rs + $l / 2.0 + 0.35}] $yr($k)
    set xr_left  [expr {$x_rs + 0.15}]
    set xr_right [expr {$x_rs + $l + 0.55}]
    if {$k > 0 && $k != 3} {
        set xj [expr {$k % 2 ? $xr_right : $xr_left}]
        vwire m2 $xj $yr([expr {$k - 1}]) $yr($k) 0.3
    }
    incr k
}
lassign $rs_rppd name kind w l
set x_p    [expr {$xr_right + 2.0}]
set y_p    [expr {($yr(0) + $yr(5)) / 2.0}]
set y_plow [expr {$y_p - $l / 2.0 - 0.24}]
set y_phi  [expr {$y_p + $l / 2.0 + 0.24}]
resistor $name $x_p $y_p 1
hwire m2 $yr(2) $xr_right $x_p 0.3
vwire m2 $x_p $yr(2) [expr {$y_plow + 0.15}] 0.3
hwire m2 $yr(3) $xr_right $x_p 0.3
vwire m2 $x_p $yr(3) [expr {$y_phi - 0.15}] 0.3
vwire m2 $xr_left $yr(0) $y_t1
cut via1 $xr_left $y_t1
set x_end(sense,d) $xr_left

foreach key [array names x_end *,*] {
    lassign [split $key ,] net side
    track $net $ytrack($net,$side) $x_end($key)
}

# ============================================================================
# Core row
# ============================================================================
#       track     offset
set core_tracks {
        ncore     0.75
        pbias     0.25
        sense    -0.25
        vss      -0.75
}
foreach {net dy} $core_tracks {
    set ycore($net) [expr {$y_core + $dy}]
}

set x $x_dev
foreach name {CORE_DUM_L CORE_B1 CORE_B2 CORE_A CORE_B3 CORE_B4 CORE_DUM_R START_DET} {
    set x [expr {[mos $name $x $y_core] + 1.0}]
}

# dummies: every terminal on vss
foreach name {CORE_DUM_L CORE_DUM_R} {
    tap_column $name 0 -0.75
    tap_column $name 1 -0.75
    gate_stub $name [expr {([col $name 0] + [col $name 1]) / 2.0}] -1 $ycore(vss)
}

# Xcore_n2 pairs: sources on sense, drains on pbias
foreach name {CORE_B1 CORE_B2 CORE_B3 CORE_B4} {
    tap_column $name 0 -0.25
    tap_column $name 2 -0.25
    tap_column $name 1 0.25
    gate_stub $name [col $name 1] 1 $ycore(ncore)
}

# Xcore_n1: sources on vss, drain and gate on ncore
tap_column CORE_A 0 -0.75
tap_column CORE_A 2 -0.75
tap_column CORE_A 1 0.75
gate_stub CORE_A [col CORE_A 1] 1 $ycore(ncore)

# Xstart_det: sources on vss, gate on ncore, drain down to kick
tap_column START_DET 0 -0.75
tap_column START_DET 2 -0.75
gate_stub START_DET [col START_DET 0] 1 $ycore(ncore)
riser [col START_DET 1] $ycore(pbias) $ytrack(kick,d)
set x_end(kick,d) [col START_DET 1]
track kick $ytrack(kick,d) $x_end(kick,d)

track ncore $ycore(ncore) [col START_DET 2]
track pbias $ycore(pbias) [col CORE_B4 2]
track sense $ycore(sense) [col CORE_B4 2]
hwire m2 $ycore(vss) $x_left [col START_DET 2]
cut via1 $x_left $ycore(vss)

# ============================================================================
# Sink rows
# ============================================================================
# Bottoms: mid on top, vss in the middle, nbias below with the gate pads.
# Tops: nbias above with the gate pads, outputs in the middle, mid below.

set x_ref  [expr {$x_dev + 3.6}]
set x_m2   [expr {$x_ref + 12 * 1.38 + 0.3 + 1.2}]
set x_pcas [expr {$x_m2 + 20 * 1.38 + 0.3 + 1.2}]

mos REF_TOP  $x_ref  $y_top
mos M2_TOP   $x_m2   $y_top
set x_top_end [mos PCAS_TOP $x_pcas $y_top]
mos REF_BOT  $x_ref  $y_bot
mos M2_BOT   $x_m2   $y_bot
set x_bot_end [mos PCAS_BOT $x_pcas $y_bot]

# dummies at both ends, every terminal on nbias above and on vss below
mos SINK_DUM_TL [expr {$x_ref - 0.8 - 1.68}] $y_top
mos SINK_DUM_TR [expr {$x_top_end + 0.8}]    $y_top
mos SINK_DUM_BL [expr {$x_ref - 0.8 - 2.68}] $y_bot
mos SINK_DUM_BR [expr {$x_bot_end + 0.8}]    $y_bot
foreach name {SINK_DUM_TL SINK_DUM_TR} {
    tap_column $name 0 1.5
    tap_column $name 1 1.5
    gate_stub $name [expr {([col $name 0] + [col $name 1]) / 2.0}] 1 [expr {$y_top + 1.5}]
}
foreach name {SINK_DUM_BL SINK_DUM_BR} {
    tap_column $name 0 0
    tap_column $name 1 0
    gate_stub $name [expr {([col $name 0] + [col $name 1]) / 2.0}] 1 $y_bot
}

#            top        bottom     drain        drain offset
set sinks {
             REF_TOP    REF_BOT    nbias        1.5
             M2_TOP     M2_BOT     ibias_m2     0
             PCAS_TOP   PCAS_BOT   ibias_pcas   0.75
}
foreach {top bottom drain dy} $sinks {
    lassign $spec($top) type w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {
            tap_column $top $k $dy
        } else {
            tap_column $top $k -1.5
        }
    }
    hwire m2 [expr {$y_top - 1.5}] [col $top 0] [col $top $nf]
    gate_stub $top [col $top 1] 1 [expr {$y_top + 1.5}]

    lassign $spec($bottom) type w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {
            tap_column $bottom $k 1.5
        } else {
            tap_column $bottom $k 0
        }
    }
    hwire m2 [expr {$y_bot + 1.5}] [col $bottom 0] [col $bottom $nf]
    gate_stub $bottom [col $bottom 1] -1 [expr {$y_bot - 1.5}]

    # mid between the pair
    set xm [expr {[col $bottom 1] + 1.19}]
    cut via2 $xm [expr {$y_bot + 1.5}]
    vwire m3 $xm [expr {$y_bot + 1.5}] [expr {$y_top - 1.5}]
    cut via2 $xm [expr {$y_top - 1.5}]
}

track nbias      [expr {$y_top + 1.5}]  [col SINK_DUM_TR 1]
track ibias_pcas [expr {$y_top + 0.75}] [col PCAS_TOP 8]
track ibias_m2   $y_top                 [col M2_TOP 20]
track nbias      [expr {$y_bot - 1.5}]  [col PCAS_BOT 2]
hwire m2 $y_bot $x_left [col SINK_DUM_BR 1]
cut via1 $x_left $y_bot

# ============================================================================
# Substrate ring
# ============================================================================

foreach y [list $y_t1 $y_t2 $y_t3 $y_t4] {
    tap_strip psc $x_left $y $x_right $y
}
tap_strip psc $x_left  $y_t1 $x_left  $y_t4
tap_strip psc $x_right $y_t1 $x_right $y_t4

# ============================================================================
# PMOS row
# ============================================================================
# Regions alternate source and drain. Even regions are vdda, odd regions are
# drains in the order below, so every device spreads along the row. The end
# region 55 carries the single eleventh finger of Xm2_feed.

#       track     offset
set prow_tracks {
        vdda      1.8
        ncore     0.9
        nbias     0
        ibias_m5 -0.9
        pbias    -1.8
}
foreach {net dy} $prow_tracks {
    set yprow($net) [expr {$y_prow + $dy}]
}

set x [expr {[mos PMOS_DUM_L $x_dev $y_prow] + 0.6}]
set x [expr {[mos PMOS_ROW $x $y_prow] + 0.6}]
mos PMOS_DUM_R $x $y_prow
foreach name {PMOS_DUM_L PMOS_DUM_R} {
    tap_column $name 0 1.8
    tap_column $name 1 1.8
    gate_stub $name [expr {([col $name 0] + [col $name 1]) / 2.0}] 1 $yprow(vdda)
}

set order {m5 p1 m5 p2 feed m5 p1 m5 p2 m5 feed p1 p2 m5 feed p2 p1 feed m5 p2 m5 p1 feed m5 p2 p1 m5}
set net_of [dict create p1 ncore p2 pbias m5 ibias_m5 feed nbias]
for {set region 0} {$region <= 55} {incr region} {
    if {$region % 2 == 0} {
        set net vdda
    } elseif {$region == 55} {
        set net nbias
    } else {
        set net [dict get $net_of [lindex $order [expr {($region - 1) / 2}]]]
    }
    tap_column PMOS_ROW $region [expr {$yprow($net) - $y_prow}]
    if {$net eq "pbias"} {
        gate_stub PMOS_ROW [col PMOS_ROW $region] -1 $yprow(pbias)
    }
}

set x_prow_end [col PMOS_ROW 55]
hwire m2 $yprow(vdda) $x_left $x_right
foreach net {ncore nbias ibias_m5 pbias} {
    track $net $yprow($net) $x_prow_end
}

# ============================================================================
# Small PMOS row
# ============================================================================

set k 0
foreach net {pbias kick disable} {
    set ytrack($net,pd) [expr {$y_psmall + 1.8 + 0.5 * $k}]
    incr k
}
set k 0
foreach net {en disable} {
    set ytrack($net,pg) [expr {$y_psmall - 2.4 - 0.5 * $k}]
    incr k
}

#            name        drain     gate
set small_p {
             INV_P       disable   en
             START_UP    kick      disable
             OFF_PBIAS   pbias     en
}

set x [switch_row $small_p nsc $y_psmall [expr {$y_psmall - 1.2}] $y_ntop pd pg p_end]
foreach key [array names p_end *,*] {
    lassign [split $key ,] net side
    track $net $ytrack($net,$side) $p_end($key)
}

# ============================================================================
# Well and its ring
# ============================================================================

tap_strip nsc $x_left  $y_ntap $x_right $y_ntap
tap_strip nsc $x_left  $y_ntop $x_right $y_ntop
tap_strip nsc $x_left  $y_ntap $x_left  $y_ntop
tap_strip nsc $x_right $y_ntap $x_right $y_ntop
rect nwell [expr {$x_left - 0.6}] $y_well [expr {$x_right + 0.6}] [expr {$y_ntop + 0.6}]
cut via1 $x_left  $yprow(vdda)
cut via1 $x_right $yprow(vdda)

# ============================================================================
# Spines and ports
# ============================================================================

foreach net [array names reach] {
    set ys $reach($net)
    vwire m3 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
vwire m3 $spine(fc) [expr {$y_ntop - 2.0}] $y_ntop

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

foreach net {en fc ibias_m2 ibias_m5 ibias_pcas} {
    port_label $net m3 $spine($net) [expr {$net eq "fc" ? $y_ntop - 1.0 : [tcl::mathfunc::max {*}$reach($net)]}]
}
port_label vdda m1 $x_left [expr {($y_ntap + $y_ntop) / 2.0}]
port_label vss  m1 $x_left [expr {($y_t1 + $y_t2) / 2.0}]

# ============================================================================
# Output
# ============================================================================

select top cell
drc on
drc catchup
puts "magic_drc_count [drc list count total]"
gds write $out/isocan_bias.gds
quit -noprompt
