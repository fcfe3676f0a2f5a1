# ============================================================================
# cmult_core.tcl  --  Magic layout of the multiplier core
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cmult_core.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device drawn as several units is split into equal parallel instances, so
# that the arrays can interleave them. Fingers are per unit, and w is the
# whole device as in the schematic. A resistor is snaked in nf segments of
# length l, with its ends in the drain and source columns; Magic extracts
# 150 um for ten segments of 15.3 um.
#        name    model  w      l     nf  units  drain  gate   source
set devices {
    MIE1    pfet    1      0.15  1   1      enb    en     vdd
    MIE2    nfet    0.5    0.15  1   1      enb    en     vss
    MIP1    pfet    1      0.15  1   1      preb   pre    vdd
    MIP2    nfet    0.5    0.15  1   1      preb   pre    vss
    MB0     nfet    20     1     2   1      ib     ib     vss
    MB3     nfet    2      1     1   1      pc     ib     vss
    MB4     pfet    0.5    4     1   1      pc     pc     vdd
    MVP     pfet    0.5    4     1   1      vcn    pc     vdd
    MVD     nlvt    0.5    4     1   1      vcn    vcn    tv
    MVR     nlvt    4      1     1   1      vdd    vcm    tv
    MVT     nfet    4      1     1   1      tv     ib     vss
    MRT3    nfet    12     8     1   1      tr3    ib     vss
    MRA3    nlvt    10     2     1   1      xr3    vcm    tr3
    MRB3    nlvt    10     2     1   1      xr3    vcm    tr3
    MRN3A   nlvt    4      1     1   1      pb     vcn    xr3
    MRN3B   nlvt    4      1     1   1      pb     vcn    xr3
    MRC3A   plvt    6      1     1   1      pb     pc     cr3
    MRC3B   plvt    6      1     1   1      pb     pc     cr3
    MRP3A   plvt    8      20    1   1      cr3    pb     vdd
    MRP3B   plvt    8      20    1   1      cr3    pb     vdd
    MK4     nfet    80     4     5   1      ik4    ik4    vss
    MRT4    nfet    70.5   4     4   1      tr4    ik4    vss
    MRA4    nlvt    16     1.6   2   1      pk4    vcm    tr4
    MRB4    nlvt    16     1.6   2   1      pk4    vcm    tr4
    MRP4    plvt    16     9     2   1      pk4    pk4    vdd
    MK1     nfet    40     4     4   1      ik1    ik1    vss
    MRT1    nfet    20     4     2   1      tr1    ik1    vss
    MRA1    nlvt    4      0.75  1   1      xa1    vcm    tr1
    MRM1    nlvt    2      0.5   1   1      vdd    vcn    xa1
    MRB1    nlvt    4      0.75  1   1      xr1    vcm    tr1
    MRN1    nlvt    2      0.5   1   1      pk1    vcn    xr1
    MRP1    plvt    3      3     1   1      pk1    pk1    vdd
    MRT2    nfet    10     1     1   1      tr2    ib     vss
    MRA2    nlvt    5      0.5   1   1      xr2    vcm    tr2
    MRB2    nlvt    5      0.5   1   1      xb2    vcm    tr2
    MRM2    nlvt    2      0.5   1   1      vdd    vcn    xb2
    MRN2    nlvt    2      0.5   1   1      pb2    vcn    xr2
    MRP2    plvt    3      3     1   1      pb2    pb2    vdd
    MXB     nfet    1      0.15  1   1      ib     enb    vss
    MX1     nfet    1      0.15  1   1      ik1    enb    vss
    MX4     nfet    1      0.15  1   1      ik4    enb    vss
    MXN     nfet    1      0.15  1   1      vcn    enb    vss
    MXP     pfet    1      0.15  1   1      pb     en     vdd
    MXQ     pfet    1      0.15  1   1      pb2    en     vdd
    MXC     pfet    1      0.15  1   1      pc     en     vdd
    MXP1    pfet    1      0.15  1   1      pk1    en     vdd
    MXP4    pfet    1      0.15  1   1      pk4    en     vdd
    MT1     nfet    120    4     6   2      t1     ik1    vss
    M1A     nlvt    16     0.75  1   2      x1a    p1     t1
    MM1     nlvt    8      0.5   1   1      vdd    vcn    x1a
    M1B     nlvt    16     0.75  1   2      x1     p2     t1
    MN1     nlvt    8      0.5   1   1      na     vcn    x1
    MP1A    plvt    3      3     1   1      na     pk1    vdd
    MP1B    plvt    3      3     1   1      na     pk1    vdd
    MP1C    plvt    3      3     1   1      na     pk1    vdd
    MP1D    plvt    3      3     1   1      na     pk1    vdd
    MP1E    plvt    3      3     1   1      na     pk1    vdd
    MP1F    plvt    3      3     1   1      na     pk1    vdd
    MT2     nfet    100    1     10  1      t2     ib     vss
    M2A     nlvt    50     0.5   5   2      x2     nb     t2
    M2B     nlvt    50     0.5   5   2      x2b    vcm    t2
    MM2     nlvt    20     0.5   2   1      vdd    vcn    x2b
    MN2     nlvt    20     0.5   2   1      na     vcn    x2
    MP2A    plvt    3      3     1   1      na     pb2    vdd
    MP2B    plvt    3      3     1   1      na     pb2    vdd
    MP2C    plvt    3      3     1   1      na     pb2    vdd
    MP2D    plvt    3      3     1   1      na     pb2    vdd
    MP2E    plvt    3      3     1   1      na     pb2    vdd
    MP2F    plvt    3      3     1   1      na     pb2    vdd
    MP2G    plvt    3      3     1   1      na     pb2    vdd
    MP2H    plvt    3      3     1   1      na     pb2    vdd
    MP2I    plvt    3      3     1   1      na     pb2    vdd
    MP2J    plvt    3      3     1   1      na     pb2    vdd
    MT3     nfet    12     8     1   1      t3     ib     vss
    M3A     nlvt    10     2     1   2      x3a    na     t3
    MM3     nlvt    4      1     1   1      vdd    vcn    x3a
    M3B     nlvt    10     2     1   2      x3     vcm    t3
    MN3     nlvt    4      1     1   1      nb     vcn    x3
    MC3     plvt    6      1     1   1      nb     pc     c3
    MP3     plvt    8      20    1   1      c3     pb     vdd
    MTA     nfet    0.98   2     1   1      ta     ib     vss
    MAA     nlvt    2      2     1   1      na     na     ta
    MAB     nlvt    2      2     1   1      vdd    vcm    ta
    MPA     plvt    0.6    4     1   1      na     pb2    vdd
    MT4     nfet    141    4     4   2      t4     ik4    vss
    M4A     nlvt    16     1.6   1   2      x4a    na     t4
    M4B     nlvt    16     1.6   1   2      x4b    vcm    t4
    MN4A    nlvt    10     0.5   1   1      p1     vcn    x4a
    MN4B    nlvt    10     0.5   1   1      p2     vcn    x4b
    MP4A    plvt    16     9     2   1      p1     pk4    vdd
    MP4B    plvt    16     9     2   1      p2     pk4    vdd
    MSB1    nfet    2      0.15  1   1      nb     pre    vcm
    MSB2    pfet    2      0.15  1   1      nb     preb   vcm
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# A unit is NAME.k, a dummy is dummy/NAME (one unit of NAME, every terminal
# on the body net).
set rows {
    nmos {MB0 MB3 MVD MVR MVT MRT3 MRA3 MRB3 MRN3A MRN3B MRT2 MRA2 MRB2 MRM2 MRN2 MTA
          MIE2 MIP2 MXB MX1 MX4 MXN MSB1}
    nmos {MK1 MRT1 MRA1 MRM1 MRB1 MRN1 MK4 MRT4 MRA4 MRB4 MM1 MN1 MN4A MN4B MM2 MN2 MM3 MN3 MAA MAB}
    nmos {MT1.1 MT4.1 MT4.2 MT1.2 MT2 MT3}
    nmos {dummy/M1A M1A.1 M4A.1 M1B.1 M4B.1 M4B.2 M1B.2 M4A.2 M1A.2 dummy/M1A
          dummy/M2A M2A.1 M3A.1 M2B.1 M3B.1 M3B.2 M2B.2 M3A.2 M2A.2 dummy/M2A}
    pmos {MP1A MP1B MP1C MP2A MP2B MP2C MP2D MP2E MP2F MP2G MP2H MP2I MP2J MP1D MP1E MP1F MPA}
    pmos {MP4A MP4B MC3 MP3 MRP4}
    pmos {MRC3A MRC3B MRP3A MRP3B MRP1 MRP2 MIE1 MIP1 MB4 MVP MXP MXQ MXC MXP1 MXP4 MSB2}
}

# ----------------------------------------------------------------------------
# Passives and ports
# ----------------------------------------------------------------------------
# A MIM capacitor's nets are top then bottom plate.
#        name  generator                        nets       w      l      nx  ny
set passives {
    C1    sky130_fd_pr__cap_mim_m3_1        {nb vss}    35.2   35.2   2   2
}
set ports  {p1 p2 vcm pre ik1 ik4 ib en vdd vss}
set probes {na nb}

set models {
    nfet sky130_fd_pr__nfet_01v8
    nlvt sky130_fd_pr__nfet_01v8_lvt
    pfet sky130_fd_pr__pfet_01v8
    plvt sky130_fd_pr__pfet_01v8_lvt
    rhpo sky130_fd_pr__res_high_po_0p35
}

# ----------------------------------------------------------------------------
# Geometry, um
# ----------------------------------------------------------------------------
set column_pitch  0.8
set slot_gap      0.6
set track_pitch   0.65
set spine_pitch   0.8
set sensitive     {na nb p1 p2}
set sensitive_gap 1.0
set build         build/layout

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {x1 y1 x2 y2 {layer ""}} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    if {$layer ne ""} {paint $layer}
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a vertical first-metal strip, second metal running sideways
proc via1_vertical {x y} {
    square $x $y 0.26
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    square $x $y 0.26
    box grow e 0.05um
    box grow w 0.05um
    paint m2
}

proc via1_horizontal {x y} {
    square $x $y 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    square $x $y 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    square $x $y 0.32
    sky130::via3_draw
}

# Tracks and spines side by side couple, so the high-impedance nodes and the
# ports are given extra space from their neighbours.
proc spread {nets start pitch} {
    global sensitive sensitive_gap
    set positions [dict create]
    set at $start
    set previous 0
    foreach net $nets {
        set quiet [expr {$net in $sensitive}]
        if {($quiet || $previous) && [dict size $positions] > 0} {
            set at [expr {$at + $sensitive_gap}]
        }
        dict set positions $net $at
        set at [expr {$at + $pitch}]
        set previous $quiet
    }
    return [list $positions $at]
}

# Body tap strip with a via stack at x_via for its drop
proc tap_strip {x1 x2 y diff contact x_via} {
    rect $x1 [expr {$y + 0.05}] $x2 [expr {$y + 0.55}] $diff
    rect [expr {$x1 + 0.2}] [expr {$y + 0.215}] [expr {$x2 - 0.2}] [expr {$y + 0.385}] $contact
    rect [expr {$x1 + 0.12}] [expr {$y + 0.135}] [expr {$x2 - 0.12}] [expr {$y + 0.465}] li
    rect [expr {$x1 + 0.3}] [expr {$y + 0.215}] [expr {$x2 - 0.3}] [expr {$y + 0.385}] mcon
    rect [expr {$x1 + 0.24}] [expr {$y + 0.14}] [expr {$x2 - 0.24}] [expr {$y + 0.46}] m1
    via1_horizontal $x_via [expr {$y + 0.3}]
    via2 $x_via [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each size is drawn once by the kit's generator and read back from its
# saved view, to find the contacts that the wiring lands on.
proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    set unit 0.01
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} {set unit 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                                            [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $rects
}

proc device_cell {model w l nf} {
    global device_views
    set name [string map {. p} "${model}_w${w}_l${l}_nf${nf}"]
    if {[dict exists $device_views $name]} {return $name}

    cellname create $name
    load $name -silent
    box values 0 0 0 0
    if {[string match *res* $model]} {
        set options [dict create w $w l $l nx $nf snake 1 guard 0]
    } else {
        set options [dict create w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    }
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $options]
    save $name

    set rects [mag_rects $name.mag]
    set xs {}
    set ys {}
    foreach layer [dict keys $rects] {
        if {$layer eq "checkpaint"} continue
        foreach r [dict get $rects $layer] {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    set gates {}
    set strips {}
    if {[dict exists $rects xpolycontact]} {
        set strips [lsort -real -index 0 [dict get $rects xpolycontact]]
    } else {
        set contacts [lsort -real -index 0 [dict get $rects viali]]
        set top [tcl::mathfunc::max {*}[lmap r $contacts {lindex $r 1}]]
        foreach r $contacts {
            if {[lindex $r 1] == $top} {lappend gates $r} else {lappend strips $r}
        }
    }
    dict set device_views $name [dict create \
        bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                   [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] \
        gates $gates strips $strips]
    return $name
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
set device_views [dict create]
set units [dict create]
foreach {name model w l nf count drain gate source} $devices {
    set body [expr {[string index $model 0] eq "p" ? "vdd" : "vss"}]
    set unit_w [grid [expr {double($w) / $count / $nf}]]
    if {$model eq "rhpo"} {set unit_w $w}
    set entry [dict create model [dict get $models $model] w $unit_w l $l nf $nf \
        nets [list $drain $gate $source]]
    if {$count == 1} {
        dict set units $name $entry
    } else {
        for {set k 1} {$k <= $count} {incr k} {dict set units $name.$k $entry}
    }
    dict set units dummy/$name [dict replace $entry nets [list $body $body $body]]
}

# Magic names a cell after the path it is saved to, so work from the build folder.
file mkdir $build
cd $build
set placed [dict create]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Every row has a body tap strip at its foot, source and drain straps on
# metal 2 above it, the devices, a gate strap on metal 1 at their top, a
# second tap strip and a channel of metal-4 tracks, one for each net of the
# row. Each terminal drops
# to its track on metal 3 from its own column left of the device.
set x_start 0.0
set x_end   0.0
foreach {kind tokens} $rows {
    set width 0.0
    foreach token $tokens {
        set unit [dict get $units $token]
        set cell [device_cell [dict get $unit model] [dict get $unit w] [dict get $unit l] [dict get $unit nf]]
        set view [dict get $device_views $cell]
        lassign [dict get $view bbox] x1 y1 x2 y2
        set width [expr {$width + 3 * $column_pitch + ($x2 - $x1) + $slot_gap}]
    }
    set x_end [expr {max($x_end, $width)}]
}
set x_end [expr {$x_start + $x_end}]
cellname create cmult_core
load cmult_core -silent

set ring_x1 [expr {$x_start - 2.6}]
set ring_x2 [expr {$x_end + 2.6}]

set channels {}
set y 0.0
set row_index 0
foreach {kind tokens} $rows {
    set y0 $y
    set drops {}
    set y_source [expr {$y0 + 1.2}]
    set y_drain  [expr {$y0 + 2.0}]
    set y_device [expr {$y0 + 2.6}]

    # body tap strip
    if {$kind eq "nmos"} {
        set tap_x1 $ring_x1
        set tap_x2 $ring_x2
        set tap_diff psd
        set tap_contact psc
        set tap_net vss
    } else {
        set tap_x1 [expr {$ring_x1 + 1.2}]
        set tap_x2 [expr {$ring_x2 - 1.2}]
        set tap_diff nsd
        set tap_contact nsc
        set tap_net vdd
    }
    set x_tap [expr {$x_start - 1.0}]
    tap_strip $tap_x1 $tap_x2 $y0 $tap_diff $tap_contact $x_tap
    lappend drops [list $tap_net $x_tap [expr {$y0 + 0.3}]]

    # devices
    set x $x_start
    set row_top $y_device
    foreach token $tokens {
        if {[dict exists $placed $token] && ![string match dummy/* $token]} {error "$token placed twice"}
        dict set placed $token 1
        set unit [dict get $units $token]
        set cell [device_cell [dict get $unit model] [dict get $unit w] [dict get $unit l] [dict get $unit nf]]
        set view [dict get $device_views $cell]
        lassign [dict get $view bbox] bx1 by1 bx2 by2
        lassign [dict get $unit nets] drain gate source

        set x_gate   [expr {$x + 0.5}]
        set x_drain  [expr {$x_gate + $column_pitch}]
        set x_source [expr {$x_drain + $column_pitch}]
        set ox [grid [expr {$x + 3 * $column_pitch - $bx1}]]
        set oy [grid [expr {$y_device - $by1}]]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${ox}um ${oy}um
        set row_top [expr {max($row_top, $oy + $by2)}]

        # source and drain straps
        set index 0
        set last(drain) $x_drain
        set last(source) $x_source
        foreach r [dict get $view strips] {
            lassign $r cx1 cy1 cx2 cy2
            set xc [expr {$ox + ($cx1 + $cx2) / 2.0}]
            set side [expr {$index % 2 ? "source" : "drain"}]
            set ys [expr {$side eq "drain" ? $y_drain : $y_source}]
            set strip_foot [expr {$oy + $cy1}]
            if {[dict get $view gates] eq ""} {
                set strip_foot [expr {$oy + ($cy1 + $cy2) / 2.0}]
                square $xc $strip_foot 0.17
                sky130::mcon_draw vert
            }
            rect [expr {$ox + $cx1 - 0.03}] [expr {$ys - 0.13}] [expr {$ox + $cx2 + 0.03}] $strip_foot m1
            via1_vertical $xc $ys
            set last($side) $xc
            incr index
        }
        rect [expr {$x_drain - 0.19}] [expr {$y_drain - 0.13}] [expr {$last(drain) + 0.18}] [expr {$y_drain + 0.13}] m2
        rect [expr {$x_source - 0.19}] [expr {$y_source - 0.13}] [expr {$last(source) + 0.18}] [expr {$y_source + 0.13}] m2
        via2 $x_drain $y_drain
        via2 $x_source $y_source
        lappend drops [list $drain $x_drain $y_drain] [list $source $x_source $y_source]

        # gate strap
        set gates [dict get $view gates]
        if {$gates eq ""} {
            set x [expr {$x + 3 * $column_pitch + ($bx2 - $bx1) + $slot_gap}]
            continue
        }
        set gy1 [expr {$oy + [lindex $gates 0 1] - 0.03}]
        set gy2 [expr {$oy + [lindex $gates 0 3] + 0.03}]
        set gx2 [expr {$ox + [lindex $gates end 2] + 0.06}]
        rect [expr {$x_gate - 0.18}] $gy1 $gx2 $gy2 m1
        set y_gate [expr {($gy1 + $gy2) / 2.0}]
        via1_horizontal $x_gate $y_gate
        via2 $x_gate $y_gate
        lappend drops [list $gate $x_gate $y_gate]
        set row_top [expr {max($row_top, $gy2)}]

        set x [expr {$x + 3 * $column_pitch + ($bx2 - $bx1) + $slot_gap}]
    }

    puts "row $row_index: [format %.1f [expr {$x - $x_start}]] um wide, [format %.1f [expr {$row_top - $y0}]] um high"
    # second tap strip over the devices, for the latch-up distance
    set y_tap [expr {$row_top + 0.6}]
    tap_strip $tap_x1 $tap_x2 $y_tap $tap_diff $tap_contact $x_tap
    set row_top [expr {$y_tap + 0.6}]
    if {$kind eq "pmos"} {
        rect [expr {$tap_x1 - 0.2}] [expr {$y0 - 0.15}] [expr {$tap_x2 + 0.2}] [expr {$row_top + 0.15}] nwell
    }

    # channel
    set nets [lsort -unique [lmap d $drops {lindex $d 0}]]
    lassign [spread $nets [expr {$row_top + 1.0}] $track_pitch] tracks base
    lappend channels [dict create tracks $tracks drops $drops]
    set y [expr {$base + 0.6}]
    incr row_index
}
set rows_top $y

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
set ring_y1 -1.0
set ring_y2 $rows_top
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2] {
    rect [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}] psd
    rect [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}] psc
    rect [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}] li
    rect [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}] mcon
    rect [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}] m1
}

# ----------------------------------------------------------------------------
# Passives, below the ring
# ----------------------------------------------------------------------------
# The MIM generator brings the bottom plate out on metal 4 at the right-hand
# side of each column. The top plate is taken up from the middle of the
# highest unit of each column, where the generator's own stub lies in an array. The resistor generator leaves both ends on local
# interconnect at the foot of the snake.
set passive_nets {}
foreach {name generator nets w l nx ny} $passives {lappend passive_nets {*}$nets}
set passive_nets [lsort -unique $passive_nets]
lassign [spread $passive_nets 0.0 $track_pitch] unused channel_height
set passive_top [expr {$ring_y1 - 1.0 - $channel_height - 3.5}]

set passive_drops {}
set x $x_start
foreach {name generator nets w l nx ny} $passives {
    set cell [string map {. p} "${generator}_w${w}_l${l}_${nx}x${ny}"]
    if {![file exists $cell.mag]} {
        cellname create $cell
        load $cell -silent
        box values 0 0 0 0
        set parameters [dict create w $w l $l nx $nx ny $ny]
        if {[string match *res* $generator]} {
            dict set parameters snake 1
            dict set parameters guard 0
        }
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
        save $cell
    }
    set rects [mag_rects $cell.mag]

    set xs {}
    set ys {}
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
        }
    }
    set ox [grid [expr {$x - [tcl::mathfunc::min {*}$xs]}]]
    set oy [grid [expr {$passive_top - [tcl::mathfunc::max {*}$ys]}]]
    load cmult_core -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    set x [expr {$x + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 2.5}]
    set passive_right $x

    lassign $nets first second
    if {[dict exists $rects xpolycontact]} {
        set ends [lsort -real -index 0 [dict get $rects xpolycontact]]
        foreach r $ends net [list $first $second] {
            set ex [expr {$ox + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
            set ey [expr {$oy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
            square $ex $ey 0.17
            sky130::mcon_draw vert
            via1_horizontal $ex $ey
            via2 $ex $ey
            lappend passive_drops [list $net $ex $ey]
        }
        continue
    }

    set top_edge [tcl::mathfunc::max {*}[lmap r [dict get $rects metal4] {lindex $r 3}]]
    set contacts [dict get $rects mimcapcontact]
    set stubs {}
    foreach r $contacts {
        set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set higher 0
        foreach c $contacts {
            if {[lindex $c 0] == [lindex $r 0] && [lindex $c 3] > [lindex $r 3]} {set higher 1}
        }
        if {!$higher} {lappend stubs [list $first $xc [lindex $r 3]]}
    }
    foreach r [dict get $rects metal4] {
        lassign $r x1 y1 x2 y2
        if {$y2 != $top_edge || $x2 - $x1 > 1.0} continue
        set xc [expr {($x1 + $x2) / 2.0}]
        set inside 0
        foreach c $contacts {
            if {$xc > [lindex $c 0] && $xc < [lindex $c 2]} {set inside 1}
        }
        if {!$inside} {lappend stubs [list $second $xc [expr {$y2 - 0.5}]]}
    }
    foreach stub $stubs {
        lassign $stub net xc y_from
        set sx [expr {$ox + $xc}]
        set sy [expr {$oy + $top_edge + 2.0}]
        rect [expr {$sx - 0.26}] [expr {$oy + $y_from - 0.3}] [expr {$sx + 0.26}] [expr {$sy + 0.2}] m4
        via3 $sx $sy
        lappend passive_drops [list $net $sx $sy]
    }
}
lassign [spread $passive_nets [expr {$passive_top + 3.5}] $track_pitch] passive_tracks
set channels [linsert $channels 0 [dict create tracks $passive_tracks drops $passive_drops]]

# ----------------------------------------------------------------------------
# Drops, tracks and spines
# ----------------------------------------------------------------------------
# Nets that appear in more than one channel are joined by metal-3 spines
# right of the ring.
set spine_nets {}
set net_count [dict create]
foreach channel $channels {
    foreach net [dict keys [dict get $channel tracks]] {dict incr net_count $net}
}
foreach net [concat vss [lsort [dict keys $net_count]]] {
    if {[dict get $net_count $net] > 1 && $net ni $spine_nets} {lappend spine_nets $net}
}
lassign [spread $spine_nets [expr {max($ring_x2, $passive_right) + 2.0}] $spine_pitch] spine_x

set spine_y [dict create]
set labelled [dict create]
foreach channel $channels {
    set tracks [dict get $channel tracks]
    dict for {net ty} $tracks {
        set xs {}
        foreach drop [dict get $channel drops] {
            lassign $drop dnet dx dy
            if {$dnet ne $net} continue
            rect [expr {$dx - 0.15}] [expr {min($dy, $ty)}] [expr {$dx + 0.15}] [expr {max($dy, $ty)}] m3
            via3 $dx $ty
            lappend xs $dx
        }
        set tx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set tx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set tx2 [expr {$sx + 0.2}]
            via3 $sx $ty
            dict lappend spine_y $net $ty
        }
        rect $tx1 [expr {$ty - 0.17}] $tx2 [expr {$ty + 0.17}] m4
        if {($net in $ports || $net in $probes) && ![dict exists $labelled $net]} {
            rect $tx1 [expr {$ty - 0.17}] [expr {$tx1 + 0.6}] [expr {$ty + 0.17}]
            label $net c m4
            set index [lsearch $ports $net]
            if {$index >= 0} {port make [expr {$index + 1}]}
            dict set labelled $net 1
        }
    }
}
dict for {net ys} $spine_y {
    set sx [dict get $spine_x $net]
    rect [expr {$sx - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$sx + 0.2}] [tcl::mathfunc::max {*}$ys] m3
}

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------
foreach token [dict keys $units] {
    if {![string match dummy/* $token] && ![dict exists $placed $token]} {error "$token not placed"}
}
foreach net $ports {
    if {![dict exists $labelled $net]} {error "port $net has no track"}
}

select top cell
puts "cmult_core bbox [box values]"
save cmult_core
gds write cmult_core.gds
quit -noprompt
