# ============================================================================
# comparator.tcl           Magic layout of the comparator core
# ============================================================================
# Run by make layout from build/layout. Coordinates are in um. fia lies
# below y = 0 and latch above it, both symmetric about x = 0; OUTP, OUTN,
# CLK, VSS and VDD cross y = 0 as metal2 straps at fixed x, so the two cells
# connect by abutment.

set child_labels {}

# ----------------------------------------------------------------------------
# Shared helpers (coordinates in um)
# ----------------------------------------------------------------------------
proc layout_um {value} {
    return [format %.3fum $value]
}

proc layout_box {layer x1 y1 x2 y2} {
    box [layout_um [expr {min($x1, $x2)}]] [layout_um [expr {min($y1, $y2)}]] \
        [layout_um [expr {max($x1, $x2)}]] [layout_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Label a child's net and keep it, so that the top cell can repeat it
proc layout_label {cell name layer x1 y1 x2 y2} {
    lappend ::child_labels [list $cell $name $layer $x1 $y1 $x2 $y2]
    box [layout_um [expr {min($x1, $x2)}]] [layout_um [expr {min($y1, $y2)}]] \
        [layout_um [expr {max($x1, $x2)}]] [layout_um [expr {max($y1, $y2)}]]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# FIA helpers
# ----------------------------------------------------------------------------

# Horizontal or vertical wire between two points
proc fia_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        layout_box $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        layout_box $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Via stack; levels 1, 2 and 3 are via1, via2 and via3
proc fia_via {x y levels} {
    foreach level $levels {
        switch $level {
            1 {set stack {metal1 0.32  via1 0.26  metal2 0.32}}
            2 {set stack {metal2 0.37  via2 0.28  metal3 0.50}}
            3 {set stack {metal3 0.50  via3 0.32  metal4 0.50}}
        }
        foreach {layer size} $stack {
            set half [expr {$size / 2.0}]
            layout_box $layer [expr {$x - $half}] [expr {$y - $half}] \
                           [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Tap strip up to metal1; kind is n or p
proc fia_tap {kind x1 y1 x2 y2} {
    layout_box ${kind}sd $x1 $y1 $x2 $y2
    layout_box locali    [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
    layout_box ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    layout_box viali     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    layout_box metal1    [expr {$x1 + 0.09}] [expr {$y1 + 0.06}] [expr {$x2 - 0.09}] [expr {$y2 - 0.06}]
}

# Kit device with its origin at (x, y). The generator drops its instance
# by bounding box, so the instance is placed again by its origin.
proc fia_device {name device x y orient args} {
    box [layout_um $x] [layout_um $y] [layout_um $x] [layout_um $y]
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [layout_um $x] [layout_um $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Cell fia
# ----------------------------------------------------------------------------

proc draw_fia {} {
    load fia
    box 0 0 0 0

    # Diffusion tops of the PMOS and NMOS rows
    set ptop      -4.0
    set ntop     -14.4

    # Metal2 tracks above, between and below the rows
    set clkbus    -1.45
    set inp_top   -2.3
    set inn_top   -3.0
    set rt        -6.5
    set sp        -7.2
    set vdd       -7.9
    set outp      -8.6
    set outn      -9.3
    set rb_clkb  -10.0
    set sn_clk2  -10.7
    set vss      -11.4
    set inn_bot  -20.4
    set inp_bot  -21.0
    set clkb_bot -21.6
    set rb_clk   -22.2
    set clk2_bot -22.8
    set vss_bot  -23.4
    set capbar   -24.1

    # --------------------------------------------------------
    # Devices
    # --------------------------------------------------------

    # PMOS pair, dummy A B B A dummy
    foreach {name x} {XD1 -3.75  XM9a -2.25  XM11a -0.75  XM11b 0.75  XM9b 2.25  XD2 3.75} {
        fia_device $name pfet_01v8_lvt $x [expr {$ptop - 0.82}] 0 \
            w 2 l 0.6 nf 1 guard 0 topc 1 botc 0
    }

    # NMOS pair, same order, in the isolated p-well
    foreach {name x} {XD3 -3.6  XM10a -2.2  XM12a -0.8  XM12b 0.8  XM10b 2.2  XD4 3.6} {
        fia_device $name nfet_01v8_lvt $x [expr {$ntop - 2.155}] 0 \
            w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
    }

    # Clock PMOS, gate contact above
    foreach {name x w} {XM5 -6.6 2  XM7a 6.0 2  XM7b 7.0 2  XM1 9.8 3  XM3a 10.9 4  XM3b 12.0 4} {
        fia_device $name pfet_01v8 $x [expr {$ptop - $w / 2.0 + 0.18}] 0 \
            w $w l 0.15 nf 1 guard 0 topc 1 botc 0
    }

    # Clock NMOS on the substrate, gate contact below
    foreach {name x w} {XM6 -9.8 1  XM8 -8.7 2  XM13 -7.6 1  XM14 7.6 1  XM2 9.8 1.5  XM4 10.9 1} {
        fia_device $name nfet_01v8 $x [expr {$ntop - $w / 2.0 - 0.155}] 0 \
            w $w l 0.15 nf 1 guard 0 topc 0 botc 1
    }

    # MIM capacitors; the kit cell has its plate centre 0.73 um left of
    # its origin, and C2 and C4 are mirrored
    fia_device XC1 cap_mim_m3_1   0.73 -47.0 0 w 24  l 24
    fia_device XC2 cap_mim_m3_1 -10.13 -29.6 h w 5.2 l 7.4
    fia_device XC3 cap_mim_m3_1  10.13 -29.6 0 w 5.2 l 7.4
    fia_device XC4 cap_mim_m3_1  -3.53 -26.9 h w 2   l 2
    fia_device XC5 cap_mim_m3_1   3.53 -26.9 0 w 2   l 2

    # --------------------------------------------------------
    # Wells and taps
    # --------------------------------------------------------

    # N-well on RT
    layout_box nwell  -7.25  -6.45  7.65  -3.4
    fia_tap n      -5.2   -5.8  -4.7   -3.8
    fia_tap n       4.7   -5.8   5.2   -3.8

    # N-well on VDD
    layout_box nwell   9.0   -8.4  13.6   -3.4
    fia_tap n      12.8   -7.8  13.3   -3.8

    # Deep n-well and its VDD ring; the hole is the p-well on RB
    layout_box dnwell -6.15 -19.8   6.15 -13.0
    layout_box nwell  -6.55 -14.05  6.55 -12.6
    layout_box nwell  -6.55 -20.2   6.55 -18.75
    layout_box nwell  -6.55 -20.2  -5.1  -12.6
    layout_box nwell   5.1  -20.2   6.55 -12.6
    fia_tap n      -6.0  -19.5  -5.5  -13.3
    fia_tap n       5.5  -19.5   6.0  -13.3
    fia_tap p      -4.95 -18.3  -4.45 -14.5
    fia_tap p       4.45 -18.3   4.95 -14.5

    # Substrate taps on VSS
    fia_tap p     -10.95 -16.3 -10.45 -14.5
    fia_tap p       8.35 -16.3   8.85 -14.5
    fia_tap p      11.7  -16.3  12.2  -14.5

    # --------------------------------------------------------
    # Input pairs
    # --------------------------------------------------------

    # Dummies tied to their taps
    foreach side {-1 1} {
        layout_box metal1 [expr {$side * 3.19}]  -4.3  [expr {$side * 4.95}]  -3.565
        layout_box metal1 [expr {$side * 3.09}] -18.79 [expr {$side * 4.7}]  -18.1
    }

    # Drain columns from PMOS to NMOS
    foreach x {-1.805 -1.195 1.195 1.805} {
        fia_wire metal1 0.23 $x [expr {$ptop - 2.0}] $x $ntop
    }
    foreach x {-1.195 1.195} {fia_via $x $outp 1}
    foreach x {-1.805 1.805} {fia_via $x $outn 1}

    # Sources
    foreach x {-2.695 -0.305 0.305 2.695} {
        fia_wire metal1 0.23 $x [expr {$ptop - 2.0}] $x $sp
        fia_via $x $sp 1
    }
    foreach x {-2.595 -0.405 0.405 2.595} {
        fia_wire metal1 0.23 $x $ntop $x $sn_clk2
        fia_via $x $sn_clk2 1
    }

    # Gates
    foreach {x y track} [list \
            -2.25  -3.6  $inp_top    2.25  -3.6  $inp_top \
            -0.75  -3.6  $inn_top    0.75  -3.6  $inn_top \
            -2.2  -18.6  $inp_bot    2.2  -18.6  $inp_bot \
            -0.8  -18.6  $inn_bot    0.8  -18.6  $inn_bot] {
        fia_wire metal1 0.3 $x $y $x $track
        fia_via $x $track 1
    }

    # --------------------------------------------------------
    # Clock devices and taps
    # --------------------------------------------------------

    # PMOS strips and n-taps down to their track
    foreach {x track} [list \
            -6.82  $vdd      -6.38  $rt      -4.95  $rt       4.95  $rt \
             5.78  $rt        6.22  $sp       6.78  $sp       7.22  $rt \
             9.58  $vdd     10.68  $vdd \
            11.78  $vdd      12.22  $sn_clk2 13.05  $vdd] {
        fia_wire metal1 0.23 $x $ptop $x $track
        fia_via $x $track 1
    }

    # Inverter drains joined from PMOS to NMOS
    fia_wire metal1 0.23 10.02 $ptop 10.02 $ntop
    fia_via 10.02 $rb_clkb 1
    fia_wire metal1 0.23 11.12 $ptop 11.12 $ntop
    fia_via 11.12 $sn_clk2 1

    # NMOS strips, p-taps and ring taps up to their track
    foreach {x track} [list \
           -10.7   $vss     -10.02  $vss      -9.58  $rb_clkb  -8.92  $rb_clkb \
            -8.48  $sn_clk2  -7.82  $vss      -7.38  $outp     -5.75  $vdd \
            -4.7   $rb_clkb   5.75  $vdd       7.38  $outn      7.82  $vss \
             8.6   $vss       9.58  $vss      10.68  $vss      11.95  $vss] {
        fia_wire metal1 0.23 $x [expr {$ntop - 0.4}] $x $track
        fia_via $x $track 1
    }

    # P-well taps down to RB below the pair
    foreach x {-4.7 4.7} {
        fia_wire metal1 0.32 $x -18.2 $x $rb_clk
        fia_via $x $rb_clk 1
    }

    # PMOS gates
    foreach x {-6.6 9.8} {
        fia_wire metal1 0.3 $x -3.6 $x [expr {$clkbus + 0.15}]
    }
    foreach x {6.0 7.0 10.9 12.0} {
        fia_wire metal1 0.3 $x -3.6 $x $inp_top
        fia_via $x $inp_top 1
    }

    # NMOS gates
    foreach {x y track} [list \
            -9.8  -15.6  $clkb_bot   -8.7  -16.6  $clk2_bot   -7.6  -15.6  $clkb_bot \
             7.6  -15.6  $clkb_bot    9.8  -16.1  $rb_clk     10.9  -15.6  $clkb_bot] {
        fia_wire metal1 0.3 $x $y $x $track
        fia_via $x $track 1
    }

    # --------------------------------------------------------
    # Tracks
    # --------------------------------------------------------

    # The INN tracks run on past the OUTP trunk so that each input
    # crosses both output trunks.
    foreach {y x1 x2} [list \
            $inp_top   -3.2    2.4      $inp_top    5.85  12.15 \
            $inn_top   -2.4    3.2 \
            $rt        -6.54   7.36 \
            $sp        -2.855  7.08 \
            $vdd       -9.16  13.21 \
            $outp      -7.54   1.355 \
            $outn      -1.965  7.54 \
            $rb_clkb   -9.74  -4.54     $rb_clkb    8.04  10.18 \
            $sn_clk2   -8.64   2.755    $sn_clk2   10.215 12.38 \
            $vss      -10.86  -5.84     $vss        5.84  12.11 \
            $inn_bot   -2.45   3.2 \
            $inp_bot   -3.2    2.36 \
            $clkb_bot  -9.95  11.05 \
            $rb_clk    -4.86   4.86     $rb_clk     6.84   9.95 \
            $clk2_bot  -9.58  10.585 \
            $vss_bot   -6.19  -4.11     $vss_bot    4.11   6.19] {
        fia_wire metal2 0.3 $x1 $y $x2 $y
    }

    # CLK on metal1, under the straps
    fia_wire metal1 0.3 -6.75 $clkbus 9.95 $clkbus
    fia_via 0 $clkbus 1
    fia_via 7.0 $clkbus 1

    # --------------------------------------------------------
    # Straps and trunks
    # --------------------------------------------------------

    # Straps at the edge y = 0
    foreach x {-9.0 -6.0 -2.0 0 2.0 6.0 9.0} {
        fia_wire metal2 0.5 $x 0 $x -1.7
    }

    # Metal3 trunks. The input trunks sit just outside the pairs to keep
    # the plates' wiring short; CLK2 keeps clear of the INN trunk, which it
    # would otherwise couple to alone.
    foreach {x y1 y2} [list \
            -9.0   -1.45     $vdd       9.0  -1.45     $vdd \
            -6.0   -1.45     $vss_bot   6.0  -1.45     $vss_bot \
             7.0   $clkbus   $rb_clk \
             8.2   $inp_top  $clkb_bot \
            10.4   $sn_clk2  $clk2_bot \
           -3.0    $inp_top  $inp_bot   3.0  $inn_top  $inn_bot] {
        fia_wire metal3 0.4 $x $y1 $x $y2
        fia_via $x $y1 2
        fia_via $x $y2 2
    }
    foreach {x y} [list -6.0 $vss  6.0 $vss  8.2 $rb_clkb] {
        fia_via $x $y 2
    }

    # Output trunks from the straps down to the capacitor bars
    foreach {x y} [list -2.0 $outp  2.0 $outn] {
        fia_wire metal3 0.4 $x -1.45 $x $capbar
        fia_via $x -1.45 2
        fia_via $x $y 2
        fia_via $x $capbar 3
    }

    # --------------------------------------------------------
    # Capacitor plates
    # --------------------------------------------------------

    # RT on metal4 and RB on metal3 down the axis into C_RES
    fia_via 0 $rt {2 3}
    fia_wire metal4 0.6 0 $rt 0 -35.5
    fia_via 0 $rb_clk 2
    fia_wire metal3 0.5 0 $rb_clk 0 -35.0

    # Top plates of C2 to C5 from bars on metal4
    foreach side {-1 1} {
        fia_wire metal4 0.6 [expr {$side * 1.8}] $capbar [expr {$side * 9.7}] $capbar
        fia_wire metal4 0.6 [expr {$side * 2.8}] $capbar [expr {$side * 2.8}] -26.3
        fia_wire metal4 0.6 [expr {$side * 9.4}] $capbar [expr {$side * 9.4}] -26.5
    }

    # Bottom plates through metal3 tabs to CLK2 and VSS
    foreach side {-1 1} {
        fia_wire metal3 0.5 [expr {$side * 9.4}] -25.8 [expr {$side * 9.4}] $clk2_bot
        fia_via [expr {$side * 9.4}] $clk2_bot 2
        fia_wire metal3 0.5 [expr {$side * 4.3}] -25.8 [expr {$side * 4.3}] $vss_bot
        fia_via [expr {$side * 4.3}] $vss_bot 2
    }

    # --------------------------------------------------------
    # Labels
    # --------------------------------------------------------

    foreach {name x} {CLK 0  OUTP -2.0  OUTN 2.0  VSS -6.0  VSS 6.0  VDD -9.0  VDD 9.0} {
        layout_label fia $name metal2 [expr {$x - 0.25}] -0.5 [expr {$x + 0.25}] 0
    }
    foreach {name x y} [list \
            INP   -2.8  $inp_top    INN   2.8  $inn_top \
            RT    -3.4  $rt         RB   -3.4  $rb_clk \
            SP     3.4  $sp         SN   -3.4  $sn_clk2 \
            CLKB   9.0  $rb_clkb    CLK2 11.6  $sn_clk2] {
        layout_label fia $name metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    }

    select clear
}

# ----------------------------------------------------------------------------
# Latch helpers
# ----------------------------------------------------------------------------

proc latch_square {layer x y half} {
    layout_box $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal $low up to metal $high. The metal1 pad is tall so
# that it fits inside a vertical lane, or wide when flat is set.
proc latch_via {x y low high {flat 0}} {
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            1 {
                set across [expr {$flat ? 0.16 : 0.13}]
                set along  [expr {$flat ? 0.13 : 0.16}]
                layout_box metal1 [expr {$x - $across}] [expr {$y - $along}] \
                    [expr {$x + $across}] [expr {$y + $along}]
                latch_square metal2 $x $y 0.185
                latch_square via1   $x $y 0.13
            }
            2 {
                latch_square metal2 $x $y 0.185
                layout_box metal3 [expr {$x - 0.36}] [expr {$y - 0.17}] \
                    [expr {$x + 0.36}] [expr {$y + 0.17}]
                latch_square via2   $x $y 0.14
            }
            3 {
                layout_box metal3 [expr {$x - 0.36}] [expr {$y - 0.17}] \
                    [expr {$x + 0.36}] [expr {$y + 0.17}]
                latch_square metal4 $x $y 0.17
                latch_square via3   $x $y 0.16
            }
        }
    }
}

proc latch_track {y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    layout_box metal3 [expr {$x1 - 0.25}] [expr {$y - 0.17}] \
        [expr {$x2 + 0.25}] [expr {$y + 0.17}]
}

proc latch_riser {x y1 y2} {
    layout_box metal4 [expr {$x - 0.17}] [expr {$y1 - 0.2}] \
        [expr {$x + 0.17}] [expr {$y2 + 0.2}]
}

proc latch_jog {name x1 x2 y} {
    layout_box metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$name ne ""} {
        layout_label latch $name metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Latch transistors
# ----------------------------------------------------------------------------

# One PCell with nf = 1 and its own guard ring. The ring edge on the
# rail side lies at $edge; $rail and $gate give the side of the rail and
# of the gate contact (1 above, -1 below). The PCell is symmetric in x,
# so the same cell at -x is the mirror image.
proc latch_fet {name type width length x edge rail gate} {
    global latch_fet_data

    set pmos    [string match pfet* $type]
    set half    [expr {$width / 2.0 + ($pmos ? 0.74 : 0.715)}]
    set shift   [expr {$pmos ? 0.18 : 0.155}]
    set reach   [expr {$pmos ? 0.32 : 0.275}]
    set centre  [expr {$edge - $rail * $half}]
    set low     [expr {$centre - $gate * $shift - $width / 2.0}]
    set high    [expr {$low + $width}]
    set pad     [expr {$gate > 0 ? $high + $reach : $low - $reach}]
    set padhalf [expr {max(0.145, $length / 2.0 - 0.02)}]

    magic::gencell sky130::sky130_fd_pr__$type $name \
        w $width l $length nf 1 guard 1 full_metal 1 \
        topc [expr {$gate > 0}] botc [expr {$gate < 0}] \
        viagt [expr {$rail > 0 ? 100 : 0}] viagb [expr {$rail < 0 ? 100 : 0}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [layout_um [expr {$x - ($x2 - $x1) / 2.0}]] \
        [layout_um [expr {$centre - ($y2 - $y1) / 2.0}]]
    select clear

    set latch_fet_data($name) [dict create x $x length $length edge $edge \
        rail $rail gate $gate low $low high $high pad $pad padhalf $padhalf]
}

proc latch_get {name} {
    global latch_fet_data
    return $latch_fet_data($name)
}

# Source or drain strip on $side (-1 left, 1 right) carried to the rail
proc latch_rail {name side} {
    set data [latch_get $name]
    dict with data {}
    set inner [expr {$x + $side * ($length / 2.0 + 0.03)}]
    set outer [expr {$x + $side * ($length / 2.0 + 0.26)}]
    if {$rail > 0} {
        layout_box metal1 $inner [expr {$high - 0.1}] $outer [expr {$edge - 0.05}]
    } else {
        layout_box metal1 $inner [expr {$low + 0.1}] $outer [expr {$edge + 0.05}]
    }
}

# Source or drain strip on $side brought out as a lane 0.65 um off the
# device axis, heading in direction $dir as far as $yend. The widened
# stub clears the gate contact by exactly the metal1 spacing.
proc latch_lane {name side dir yend} {
    set data [latch_get $name]
    dict with data {}
    set stub  [expr {$x + $side * ($padhalf + 0.14)}]
    set outer [expr {$x + $side * 0.8}]
    set inner [expr {$x + $side * 0.5}]
    if {$dir > 0} {
        set start [expr {$high - 0.3}]
        set stop  [expr {$gate > 0 ? $pad + 0.115 : $high}]
    } else {
        set start [expr {$low + 0.3}]
        set stop  [expr {$gate < 0 ? $pad - 0.115 : $low}]
    }
    layout_box metal1 $stub $start $outer $stop
    layout_box metal1 $inner $start $outer [expr {$yend + $dir * 0.2}]
}

proc latch_gate {name yend} {
    set data [latch_get $name]
    dict with data {}
    set dir [expr {$yend > $pad ? 1 : -1}]
    layout_box metal1 [expr {$x - 0.145}] [expr {$pad - $dir * 0.115}] \
        [expr {$x + 0.145}] [expr {$yend + $dir * 0.2}]
}

# ----------------------------------------------------------------------------
# Latch floor plan
# ----------------------------------------------------------------------------

# Rows from the bottom: N1, P1, P2, N2, on the rails R0 (VSS), R1 (VDD)
# and R2 (VSS). Metal1 lanes run vertically and metal3 tracks
# horizontally in the two channels. Metal4 carries nets between tiers.
namespace eval latch {
    variable r0             1.3
    variable r1low          13.3
    variable r1high         13.7
    variable r2             23.2
    variable top            23.38
    variable side           13.5

    variable trackT         6.05
    variable trackLn        7.2
    variable trackClkd      7.9
    variable trackLp        8.6
    variable linkLower      9.5

    variable trackRtr       16.6
    variable trackQp        17.3
    variable trackQn        18.0
    variable trackSet       18.7
    variable jogDetector    19.5
    variable linkUpper      19.9
    variable jogSr          20.8
}

# ----------------------------------------------------------------------------
# Latch half, mirrored by s (-1 INP side, 1 INN side)
# ----------------------------------------------------------------------------

proc latch_half {s devices nets trackNode trackOutput} {
    lassign $devices pair cross load reset precharge \
        firstp firstn secondp secondn nandp feedbackp nandn feedbackn
    lassign $nets input drain node middle drive output stack
    set inward [expr {-$s}]
    set lower  $latch::linkLower
    set upper  $latch::linkUpper

    # tier 1 devices
    latch_fet $pair      nfet_01v8_lvt 4    0.3  [expr {$s * 2.2}]  $latch::r0    -1 -1
    latch_fet $cross     nfet_01v8     3    0.15 [expr {$s * 4.4}]  $latch::r0    -1  1
    latch_fet $firstn    nfet_01v8     0.84 0.15 [expr {$s * 8.8}]  $latch::r0    -1  1
    latch_fet $secondn   nfet_01v8     1.26 0.15 [expr {$s * 11.0}] $latch::r0    -1  1
    latch_fet $precharge pfet_01v8     0.42 0.15 [expr {$s * 2.2}]  $latch::r1low  1 -1
    latch_fet $load      pfet_01v8     1    0.15 [expr {$s * 4.4}]  $latch::r1low  1 -1
    latch_fet $reset     pfet_01v8     0.42 0.15 [expr {$s * 6.6}]  $latch::r1low  1 -1
    latch_fet $firstp    pfet_01v8     1.68 0.15 [expr {$s * 8.8}]  $latch::r1low  1 -1
    latch_fet $secondp   pfet_01v8     2.52 0.15 [expr {$s * 11.0}] $latch::r1low  1 -1

    # tier 2 devices
    latch_fet $nandp     pfet_01v8     1.26 0.15 [expr {$s * 9.6}]  $latch::r1high -1  1
    latch_fet $feedbackp pfet_01v8     1.26 0.15 [expr {$s * 11.8}] $latch::r1high -1  1
    latch_fet $nandn     nfet_01v8     1.26 0.15 [expr {$s * 9.6}]  $latch::r2      1 -1
    latch_fet $feedbackn nfet_01v8     1.26 0.15 [expr {$s * 11.8}] $latch::r2      1 -1

    # input strap
    # Flat via pad: a tall one would come within 0.12 um of the source strip.
    set strap [expr {$s * 2.0}]
    layout_box metal2 [expr {$strap - 0.25}] 0 [expr {$strap + 0.25}] 2.08
    layout_label latch $input metal2 [expr {$strap - 0.25}] 0.1 [expr {$strap + 0.25}] 0.9
    latch_via [expr {$s * 2.2}] [dict get [latch_get $pair] pad] 1 2 1

    # input pair and drain precharge
    latch_lane $pair $inward 1 $latch::trackT
    latch_via [expr {$s * 1.55}] $latch::trackT 1 3
    latch_lane $pair $s 1 $lower
    latch_lane $precharge $s -1 $lower
    latch_rail $precharge $inward
    latch_gate $precharge $latch::trackClkd
    latch_via [expr {$s * 2.2}] $latch::trackClkd 1 3

    # cross-coupled pair and load
    latch_lane $cross $inward 1 6.2
    latch_jog $drain [expr {$s * 2.7}] [expr {$s * 3.9}] 6.2
    latch_lane $cross $s 1 $lower
    latch_lane $load  $s -1 $lower
    latch_gate $cross $lower
    latch_gate $load  $lower
    latch_rail $load $inward

    # latch node reset
    latch_gate $reset $latch::trackClkd
    latch_via [expr {$s * 6.6}] $latch::trackClkd 1 3
    latch_lane $reset $inward -1 11.3
    latch_jog "" [expr {$s * 4.9}] [expr {$s * 6.1}] 11.3
    latch_rail $reset $s

    # latch node across the axis
    latch_track $trackNode [expr {$s * 8.8}] [expr {-$s * 4.4}]
    latch_via [expr {$s * 5.05}] $trackNode 1 3
    latch_via [expr {$s * 8.8}]  $trackNode 1 3
    latch_via [expr {-$s * 4.4}] $trackNode 1 3
    layout_label latch $node metal3 [expr {$s * 6.6}] [expr {$trackNode - 0.17}] \
        [expr {$s * 7.6}] [expr {$trackNode + 0.17}]

    # buffers
    foreach {p n} [list $firstp $firstn $secondp $secondn] {
        latch_gate $n $lower
        latch_gate $p $lower
        latch_lane $n $s 1 $lower
        latch_lane $p $s -1 $lower
        latch_rail $n $inward
        latch_rail $p $inward
    }
    latch_jog $middle [expr {$s * 9.3}] [expr {$s * 11.145}] 7.5

    # buffer output to tier 2
    set riser [expr {$s * 11.65}]
    latch_via $riser 8.0 1 4
    latch_riser $riser 8.0 $latch::trackSet
    latch_via $riser $latch::trackSet 3 4
    latch_track $latch::trackSet $riser [expr {$s * 9.6}]
    latch_via [expr {$s * 9.6}] $latch::trackSet 1 3
    layout_label latch $drive metal3 [expr {$s * 10.2}] [expr {$latch::trackSet - 0.17}] \
        [expr {$s * 11.0}] [expr {$latch::trackSet + 0.17}]

    # NAND gate
    foreach {p n} [list $nandp $nandn $feedbackp $feedbackn] {
        latch_gate $p $upper
        latch_gate $n $upper
        latch_rail $p $s
    }
    latch_lane $nandp $inward 1 $upper
    latch_lane $nandn $inward -1 $upper
    latch_lane $feedbackp $inward 1 $trackOutput
    latch_rail $feedbackn $s

    set middleY [expr {[dict get [latch_get $nandn] low] + 0.63}]
    latch_jog $stack [expr {$s * 9.705}] [expr {$s * 11.695}] $middleY

    # output across the axis and up to the top edge
    latch_track $trackOutput [expr {$s * 11.15}] [expr {-$s * 11.8}]
    latch_via [expr {$s * 11.15}] $trackOutput 1 3
    latch_via [expr {$s * 8.95}]  $trackOutput 1 3
    latch_via [expr {-$s * 11.8}] $trackOutput 1 3
    set exit [expr {$s * 8.3}]
    latch_via $exit $trackOutput 2 3
    layout_box metal2 [expr {$exit - 0.15}] $trackOutput [expr {$exit + 0.15}] $latch::top
    layout_label latch $output metal2 [expr {$exit - 0.15}] [expr {$latch::top - 0.4}] \
        [expr {$exit + 0.15}] $latch::top
}

# ----------------------------------------------------------------------------
# Cell latch
# ----------------------------------------------------------------------------

proc draw_latch {} {
    load latch
    units microns
    snap internal
    box values 0 0 0 0
    set side $latch::side

    latch_half -1 {M1 M3 M5 M7 M9 MBN1 MBN2 MBN3 MBN4 MS1 MS2 MS3 MS4} \
        {INP DI1 LN BN SN QP X1} $latch::trackLn $latch::trackQp
    latch_half  1 {M2 M4 M6 M8 M10 MBP1 MBP2 MBP3 MBP4 MS5 MS6 MS7 MS8} \
        {INN DI2 LP BP SP QN X2} $latch::trackLp $latch::trackQn

    # rails and well
    layout_box metal1 -$side 1.2   $side  1.55
    layout_box metal1 -12.7  13.1  12.7   13.9
    layout_box metal1 -$side 22.95 $side  23.23
    layout_box metal1 -$side 1.2   -13.0  23.23
    layout_box metal1 13.0   1.2   $side  23.23
    layout_box nwell  -12.855 9.12 12.855 16.62

    # supply straps
    foreach s {-1 1} {
        set vss [expr {$s * 6.0}]
        layout_box metal2 [expr {$vss - 0.25}] 0 [expr {$vss + 0.25}] 1.6
        latch_via $vss 1.375 1 2
        layout_label latch VSS metal2 [expr {$vss - 0.25}] 0.1 [expr {$vss + 0.25}] 0.9

        set vdd [expr {$s * 9.0}]
        layout_box metal2 [expr {$vdd - 0.25}] 0 [expr {$vdd + 0.25}] 1.6
        latch_via $vdd 1.3 2 4
        latch_riser $vdd 1.3 13.5
        latch_via $vdd 13.5 1 4
        layout_label latch VDD metal2 [expr {$vdd - 0.25}] 0.1 [expr {$vdd + 0.25}] 0.9
    }

    # tail
    latch_fet M0 nfet_01v8 2 0.15 0 $latch::r0 -1 1
    latch_rail M0 -1
    latch_lane M0 1 1 $latch::trackT
    latch_via 0.65 $latch::trackT 1 3
    latch_gate M0 $latch::trackClkd
    latch_via 0 $latch::trackClkd 1 3
    latch_track $latch::trackT -1.55 1.55
    layout_label latch T metal3 -1.2 [expr {$latch::trackT - 0.17}] -0.4 \
        [expr {$latch::trackT + 0.17}]

    # firing clock
    # CLKD runs midway between the LN and LP tracks and is extended to the
    # right, so that its edge couples equally into both latch nodes.
    latch_track $latch::trackClkd -7.25 7.25
    latch_via -7.25 $latch::trackClkd 3 4
    latch_riser -7.25 $latch::trackClkd $latch::trackSet
    latch_via -7.25 $latch::trackSet 1 4
    layout_label latch CLKD metal3 -5.6 [expr {$latch::trackClkd - 0.17}] -4.8 \
        [expr {$latch::trackClkd + 0.17}]

    # clock strap
    layout_box metal2 -0.25 0 0.25 1.6
    latch_via 0 1.3 2 4
    latch_riser 0 1.3 $latch::trackSet
    latch_via 0 $latch::trackSet 1 4
    layout_label latch CLK metal2 -0.25 0.1 0.25 0.9

    # replica reservoir
    latch_fet MR1 pfet_01v8 1    0.15 0    $latch::r1high -1  1
    latch_fet MR3 nfet_01v8 1    0.15 0    $latch::r2      1 -1
    latch_fet MR2 nfet_01v8 0.42 0.5  2.35 $latch::r2      1 -1
    latch_fet MCR nfet_01v8 4.6  3    6.1  $latch::r2      1 -1
    latch_gate MR1 $latch::linkUpper
    latch_gate MR3 $latch::linkUpper
    latch_rail MR1 -1
    latch_rail MR3 -1
    latch_lane MR1 1 1 $latch::trackRtr
    latch_lane MR3 1 -1 $latch::jogSr
    latch_lane MR2 -1 -1 $latch::jogSr
    latch_jog SR 0.5 1.85 $latch::jogSr
    latch_lane MR2 1 -1 $latch::trackRtr
    latch_rail MCR -1
    latch_rail MCR 1
    latch_gate MCR $latch::trackRtr

    # MR2 gate reaches R1 through the empty P2 slot below it
    latch_gate MR2 13.5

    # droop detector
    latch_fet MT1P pfet_01v8 1   0.15 -2.2 $latch::r1high -1  1
    latch_fet MT1N nfet_01v8 0.5 0.15 -2.2 $latch::r2      1 -1
    latch_fet MT2P pfet_01v8 1   0.15 -4.4 $latch::r1high -1  1
    latch_fet MT2N nfet_01v8 0.5 0.15 -4.4 $latch::r2      1 -1
    latch_fet MT3P pfet_01v8 4   0.15 -6.6 $latch::r1high -1  1
    latch_fet MT3N nfet_01v8 2   0.15 -6.6 $latch::r2      1 -1
    foreach {p n} {MT1P MT1N MT2P MT2N MT3P MT3N} {
        latch_gate $p $latch::linkUpper
        latch_gate $n $latch::linkUpper
        latch_lane $p -1 1 $latch::linkUpper
        latch_lane $n -1 -1 $latch::linkUpper
        latch_rail $p 1
        latch_rail $n 1
    }
    latch_jog D1 -4.545 -2.7 $latch::jogDetector
    latch_jog D2 -6.745 -4.9 $latch::jogDetector

    # reservoir node
    latch_track $latch::trackRtr -2.2 6.1
    foreach x {-2.2 0.65 3.0 6.1} {
        latch_via $x $latch::trackRtr 1 3
    }
    layout_label latch RTR metal3 4.0 [expr {$latch::trackRtr - 0.17}] 5.0 \
        [expr {$latch::trackRtr + 0.17}]

    select clear
    box values 0 0 0 0
}

# ----------------------------------------------------------------------------
# Cell comparator
# ----------------------------------------------------------------------------
# Every label of a child is repeated in the top cell, on a patch of its own
# metal, under the comparator's name for that net: ports keep their names,
# the latch's inputs are OUTP and OUTN, and inner nets take the instance's
# prefix, as in the extracted netlist.
proc comparator_net {cell name} {
    set ports(fia)   {INP INP INN INN CLK CLK OUTP OUTP OUTN OUTN VDD VDD VSS VSS RT RT RB RB}
    set ports(latch) {INP OUTP INN OUTN CLK CLK QP QP QN QN VDD VDD VSS VSS}
    set map [dict create {*}$ports($cell)]
    if {[dict exists $map $name]} {
        return [dict get $map $name]
    }
    return x${cell}_$name
}

proc draw_comparator {} {
    load comparator
    box 0 0 0 0
    getcell fia child 0 0 parent 0 0
    identify xfia
    getcell latch child 0 0 parent 0 0
    identify xlatch

    foreach entry $::child_labels {
        lassign $entry cell name layer x1 y1 x2 y2
        layout_box $layer $x1 $y1 $x2 $y2
        label [comparator_net $cell $name] c $layer
    }
}

# ----------------------------------------------------------------------------
# Draw and save
# ----------------------------------------------------------------------------
draw_fia
draw_latch
draw_comparator
cellname delete (UNNAMED)
writeall force
quit -noprompt
