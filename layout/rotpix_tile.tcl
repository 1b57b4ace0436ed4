# ---------------------------------------------------------------------------
# rotpix_tile.tcl  2x2 rotpix tile from the kit's Magic generators
# ---------------------------------------------------------------------------

# ---- device sizes, as in cells/*.sp ----------------------------------------
# gate: side of the poly contact; left, right: nets of the two diffusions;
# space: clearance to the device on the left
#   block   name      model  w     l     gate  gate_net  left     right    space
set devices {
    buffer  XMLOAD    nmos   1     8     up    VBN       VSS      N2       0.6
    buffer  XMFOLLOW  nmos   1     2     up    SN        N2       VDD      1.2
    front   XMCAP     nmos   1     0.65  up    SN        VSS      VSS      0.8
    front   XMBAR     nmos   0.15  1     down  VBAR      SN       PD       0.8
    front   XMRST     pmos   0.15  0.6   down  RST_N     SN       VRST     1.2
    cancel  XMCLAMP   pmos   0.3   0.8   down  CLAMP_N   VCLAMP   N3       1.0
    out     XMFOLLOW  nmos   3.5   0.45  up    N3        VDD      SOURCE   1.2
    out     XMSELECT  nmos   4     0.45  down  SEL       SOURCE   COL      1.0
}

# MIM columns from the tile edge inwards, one generator array each. The
# dummy column has both plates on VSS, so LVS drops it as shorted.
#   name   w   l   units  top  bottom
set columns {
    XCD    9   9   4      VSS  VSS
    XCB    9   9   4      N2   VSS
    XC2    9   9   4      N3   N2
}

# ---- floorplan -------------------------------------------------------------
# M3 tracks (y) and M4 bus lines (x) of the pixel. The row lines run along
# the tile edge, with VSS between them and anything that touches SN. SN
# runs just above its devices, on its own, to keep its wiring short. COL
# runs between VDD and VSS, because beside VBN its swing moved the bias of
# every buffer in the column by about 6 mV.
array set track {
    SEL      0.5    CLAMP_N  1.5    RST_N    2.5    VSS      3.5
    VBAR     4.5    VDD      5.5
    SN       9.9    N3       11.6   VBN      12.5   VRST     13.5
    VCLAMP   14.5   COL      15.5
}
array set bus {
    VBN      0.6    VBAR     1.6    VRST     2.6    VCLAMP   3.6
    VDD      4.6    COL      5.6    VSS      6.6
}
set shared {SEL CLAMP_N RST_N VSS VBAR VDD VRST VCLAMP}
set device_y   8.7
set mim_bottom 21.0

# ---- drawing helpers -------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x1] [format %.3f $y1]
    paint $layer
}

# vias with metal pads from metal $from up to metal $to
proc stack {x y from to} {
    set pad {0 0.2 0.2 0.2 0.2 0.45 0.82}
    for {set k $from} {$k < $to} {incr k} {
        set cut [expr {$k == 5 ? 0.31 : 0.1}]
        foreach m [list $k [expr {$k + 1}]] {
            set p [lindex $pad $m]
            rect m$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        rect v$k [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc tap {diffusion contact x y} {
    rect $diffusion [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect $contact   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    stack $x $y 1 2
}

# ---- pixel: transistors ----------------------------------------------------
cellname create rotpix_tile_pixel
load rotpix_tile_pixel
set edge 0
foreach {block name model w l gate gate_net left right space} $devices {
    # On a device under 0.3 um wide the kit's gate contact leaves 0.16 um of
    # M1 to the drain (M1.b), so it is moved 0.1 um further out.
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$model w $w l $l \
        topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}] \
        gate_to_polycont [expr {$w < 0.3 ? 0.32 : 0.22}]]
    load $cell
    select top cell
    set bbox [box values]
    foreach pin {D S G} {
        findlabel $pin
        set at($pin) [lrange [box values] 0 1]
    }
    load rotpix_tile_pixel
    set x [expr {$edge + $space - [lindex $bbox 0]}]
    getcell $cell child 0 0 parent ${x}um ${device_y}um
    identify ${block}_$name
    set edge [expr {$x + [lindex $bbox 2]}]
    set box($name) [list [expr {$x + [lindex $bbox 0]}] [expr {$x + [lindex $bbox 2]}]]

    lappend pins($left)     [list [expr {$x + [lindex $at(D) 0]}] $device_y]
    lappend pins($right)    [list [expr {$x + [lindex $at(S) 0]}] $device_y]

    # diffusion M1 of narrow devices is under the minimum area (M1.d)
    set away [expr {$gate eq "up" ? -1 : 1}]
    foreach pin {D S} {
        set px [expr {$x + [lindex $at($pin) 0]}]
        set py [expr {$device_y + [lindex $at($pin) 1]}]
        rect m1 [expr {$px - 0.15}] [expr {$py - 0.105 * $away}] [expr {$px + 0.15}] [expr {$py + 0.25 * $away}]
    }
    lappend pins($gate_net) [list $x [expr {$device_y + [lindex $at(G) 1]}]]
}
set axis_x [expr {$edge + 0.6}]

# ---- pixel: wells and taps -------------------------------------------------
lassign $box(XMRST) well_left ntap_left
lassign $box(XMCLAMP) ntap_right well_right
rect nwell $well_left [expr {$device_y - 1.0}] $well_right [expr {$device_y + 1.0}]
set ntap_x [expr {($ntap_left + $ntap_right) / 2}]
tap hvnsd hvnsc $ntap_x $device_y
lappend pins(VDD) [list $ntap_x $device_y]

foreach x [concat [lmap pin $pins(VSS) {lindex $pin 0}] $axis_x] {
    tap hvpsd hvpsc $x $track(VSS)
}
stack $axis_x $track(VSS) 2 4

# ---- pixel: MIM columns ----------------------------------------------------
# Columns on a pitch of the plate plus 1.8 um stop 2.3 um short of the
# mirror axis, which leaves room for a VSS shield between the C2 columns of
# neighbouring pixels. The plates reach down into a via band of three levels.
set level_a [expr {$mim_bottom - 1.5}]
set level_b [expr {$mim_bottom - 3.0}]
set level_c [expr {$mim_bottom - 4.5}]
set count [expr {[llength $columns] / 6}]
set k 0
foreach {name w l units top bottom} $columns {
    set pitch [expr {$w + 1.8}]
    set height [expr {$units * ($l + 1.8)}]
    set x [expr {$axis_x - $w / 2.0 - 2.3 - ($count - $k - 1) * $pitch}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l ny $units]
    load rotpix_tile_pixel
    getcell $cell child 0 0 parent ${x}um [expr {$mim_bottom + $height / 2}]um
    identify $name
    set column($name) $x
    incr k
}
set axis_y [expr {$mim_bottom + $height + 2.46}]

lassign [list $column(XCD) $column(XCB) $column(XC2)] xd xb xc
set n2_x [expr {([lindex $pins(N2) 0 0] + [lindex $pins(N2) 1 0]) / 2}]

# plates into the via band: bottom tabs on M5, top straps on TopMetal1
foreach {x m5_end m6_end} [list $xd $level_a $level_a $xb $level_a $level_b $xc $level_b $level_c] {
    rect m5 [expr {$x - 0.5}] $m5_end [expr {$x + 0.5}] $mim_bottom
    rect m6 [expr {$x - 0.82}] [expr {$m6_end - 0.82}] [expr {$x + 0.82}] $mim_bottom
    stack $x $m6_end 5 6
}

# VSS bar to the bus, N2 bar to the follower, N3 down to its track
rect m5 [expr {min($bus(VSS), $xd) - 0.5}] [expr {$level_a - 0.5}] [expr {$xb + 0.5}] [expr {$level_a + 0.5}]
stack $bus(VSS) $level_a 4 5
rect m5 [expr {$n2_x - 0.3}] [expr {$level_b - 0.5}] [expr {$xc + 0.5}] [expr {$level_b + 0.5}]
stack $n2_x $level_b 4 5
stack $n2_x $device_y 2 4
rect m4 [expr {$n2_x - 0.2}] $device_y [expr {$n2_x + 0.2}] $level_b
stack $xc $level_c 4 5
stack $xc $track(N3) 3 4
rect m4 [expr {$xc - 0.2}] $track(N3) [expr {$xc + 0.2}] $level_c
lappend reach(N3) $xc

# TopMetal1 shield on both mirror axes, tied to VSS at the axis tap
rect m6 [expr {$axis_x - 0.82}] $level_a $axis_x $axis_y
rect m6 [expr {$xd - 4.6}] [expr {$axis_y - 0.82}] $axis_x $axis_y
stack $axis_x $level_a 4 6
rect m4 [expr {$axis_x - 0.2}] $track(VSS) $axis_x $level_a

# bus lines, joined to the mirrored pixel above
foreach net [array names bus] {
    rect m4 [expr {$bus($net) - 0.25}] 0 [expr {$bus($net) + 0.25}] $axis_y
}

# ---- pixel: stubs, tracks and links ----------------------------------------
# Every pin goes straight up or down on M2 to the M3 track of its net.
foreach net [array names pins] {
    if {![info exists track($net)]} continue
    set ty $track($net)
    set xs {}
    foreach pin $pins($net) {
        lassign $pin x y
        rect m2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
        stack $x $ty 2 3
        lappend xs $x
    }
    if {[info exists reach($net)]} {
        lappend xs {*}$reach($net)
    }
    if {[info exists bus($net)]} {
        lappend xs $bus($net)
        stack $bus($net) $ty 3 4
    }
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    if {$net in $shared} {
        lassign [list 0 $axis_x] x0 x1
    }
    rect m3 $x0 [expr {$ty - 0.25}] $x1 [expr {$ty + 0.25}]
}

# PD pad, and neighbouring diffusions of one net
lassign [lindex $pins(PD) 0] x y
rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.8}]
foreach net {N2 SOURCE} {
    set xs [lmap pin $pins($net) {lindex $pin 0}]
    rect m2 [tcl::mathfunc::min {*}$xs] [expr {$device_y - 0.15}] \
            [tcl::mathfunc::max {*}$xs] [expr {$device_y + 0.15}]
}

# ---- tile ------------------------------------------------------------------
# The pixel is mirrored into the other three quadrants, so every pixel's
# capacitor units have the same neighbours.
cellname create rotpix_tile
load rotpix_tile
set mirror_x [expr {2 * $axis_x}]
set mirror_y [expr {2 * $axis_y}]
foreach {name orientation x y} [list XP00 0 0 0  XP01 h $mirror_x 0  XP10 v 0 $mirror_y  XP11 180 $mirror_x $mirror_y] {
    getcell rotpix_tile_pixel $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# pixel point to tile point
proc place {row col x y} {
    global mirror_x mirror_y
    list [expr {$col ? $mirror_x - $x : $x}] [expr {$row ? $mirror_y - $y : $y}]
}

proc pin {name layer row col x y} {
    lassign [place $row $col $x $y] x y
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
}

# ---- labels ----------------------------------------------------------------
foreach net {VDD VSS VRST VCLAMP VBAR} {
    pin $net m4 0 0 $bus($net) 1.0
}
foreach row {0 1} {
    foreach net {RST_N CLAMP_N SEL} {
        pin $net$row m3 $row 0 $bus(COL) $track($net)
    }
}
foreach col {0 1} {
    foreach net {VBN COL} {
        pin $net$col m4 0 $col $bus($net) 1.0
    }
}
foreach row {0 1} {
    foreach col {0 1} {
        pin PD$row$col     m2 $row $col {*}[lindex $pins(PD) 0]
        pin SN$row$col     m3 $row $col [lindex $pins(SN) 0 0] $track(SN)
        pin XP$row${col}_N2 m5 $row $col $n2_x $level_b
        pin XP$row${col}_N3 m3 $row $col $xc $track(N3)
    }
}

select clear
gds write build/layout/rotpix_tile.gds
quit -noprompt
