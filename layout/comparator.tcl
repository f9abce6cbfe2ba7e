# ============================================================================
# comparator.tcl           Magic layout of the comparator core
# ============================================================================
# Run by make layout from build/layout. Coordinates are in um. fia lies
# below y = 0 and latch above it, with their input stages symmetric about
# x = 0. OUTP, OUTN, CLK, DONEB, VSS and VDD cross y = 0 as metal2 straps at
# fixed x, so the two cells connect by abutment.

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

# One gate of the clock logic: PMOS above with its gate contact on top,
# NMOS below with its gate contact underneath, and a metal3 trunk joining
# the two gates. The trunk runs on to $low and $high when they are given.
proc fia_column {x length pname pwidth nname nwidth ptop ntop {high {}} {low {}}} {
    set pgate [expr {$ptop + 0.32}]
    fia_device $pname pfet_01v8 $x [expr {$ptop - $pwidth / 2.0 + 0.18}] 0 \
        w $pwidth l $length nf 1 guard 0 topc 1 botc 0
    if {$nname eq ""} {
        return
    }

    # The via sits 0.05 um below the NMOS gate contact to keep its metal1
    # clear of the drain and source strips.
    set ngate [expr {$ntop - $nwidth - 0.325}]
    fia_device $nname nfet_01v8 $x [expr {$ntop - $nwidth / 2.0 - 0.155}] 0 \
        w $nwidth l $length nf 1 guard 0 topc 0 botc 1
    fia_via $x $pgate {1 2}
    fia_via $x $ngate {1 2}
    set top    [expr {$high eq "" ? $pgate : $high}]
    set bottom [expr {$low eq "" ? $ngate : $low}]
    fia_wire metal3 0.4 $x $top $x $bottom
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
    set rb       -10.0
    set sn       -10.7
    set vss      -11.4
    set inn_bot  -20.4
    set inp_bot  -21.0
    set r_bot    -21.6
    set clkb_bot -22.2
    set clk2_bot -22.8
    set kick_bot -23.4
    set capbar   -24.1

    # Clock logic tracks, at the heights of core tracks that end short of it
    set doneb     $inp_top
    set g7_top    $inn_top
    set g7        $outp
    set enb       $outp
    set clkb      $outp
    set xb        $outp
    set clk2      $outn
    set db1       $outn
    set kick      $outn
    set r         $rb

    # --------------------------------------------------------
    # Devices
    # --------------------------------------------------------

    # PMOS pair, dummy A B B A dummy
    foreach {name x} {XD1 -4.625  XM9a -2.775  XM11a -0.925  XM11b 0.925  XM9b 2.775  XD2 4.625} {
        fia_device $name pfet_01v8_lvt $x [expr {$ptop - 0.42}] 0 \
            w 1.2 l 1.0 nf 1 guard 0 topc 1 botc 0
    }

    # NMOS pair, same order, on the substrate
    foreach {name x} {XD3 -3.875  XM10a -2.525  XM12a -1.175  XM12b 1.175  XM10b 2.525  XD4 3.875} {
        fia_device $name nfet_01v8_lvt $x [expr {$ntop - 2.155}] 0 \
            w 4 l 0.5 nf 1 guard 0 topc 0 botc 1
    }

    # Reservoir PMOS in the RT well, gate contact above
    foreach {name x} {XM5 -7.0  XM7a 7.0  XM7b 8.0} {
        fia_device $name pfet_01v8 $x [expr {$ptop - 0.82}] 0 \
            w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
    }

    # Switch NMOS on the substrate, gate contact below
    foreach {name x w} {XM6 -9.8 1  XM8 -8.7 2  XM13 -7.6 1  XM14 7.6 1} {
        fia_device $name nfet_01v8 $x [expr {$ntop - $w / 2.0 - 0.155}] 0 \
            w $w l 0.15 nf 1 guard 0 topc 0 botc 1
    }

    # Clock logic, left to right: the G7 and ENB gates, the CLK2 driver,
    # the CLKB inverter, the slow CLKB delay, the R gate and the KICK driver
    foreach {x length pname pwidth nname nwidth high low} [list \
            10.4  0.15 XMG1  1    XMG3 1    {}       {} \
            11.4  0.15 XMG2  1    XMG4 1    $doneb   {} \
            12.4  0.15 XME2  1    XME4 1    $doneb   {} \
            13.4  0.15 XME1  1    XME3 1    {}       {} \
            14.4  0.15 XM3   2    XM4  1    {}       {} \
            16.2  0.15 XM1   3    XM2  1.5  {}       {} \
            17.65 1.0  XMD1  0.42 XMD2 0.42 {}       $clkb_bot \
            19.5  1.0  XMD3  0.42 XMD4 0.42 {}       {} \
            20.95 0.15 XMR2  2    XMR4 1    {}       {} \
            21.95 0.15 XMR1  2    XMR3 1    {}       {} \
            22.95 0.15 XMK1a 4    XMK2 1    {}       $r_bot \
            23.95 0.15 XMK1b 4    {}   0    {}       {}] {
        fia_column $x $length $pname $pwidth $nname $nwidth $ptop $ntop $high $low
    }

    # Equaliser on OUTP and OUTN, in the gap above the CLK bus. Its gate
    # contact lands on the bus itself.
    fia_device XMEQ pfet_01v8 0 -1.1 0 \
        w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1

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

    # N-well on RT, only as tall as the pair's own wells because its
    # junction loads the reservoir. The wider reservoir PMOS keep their
    # device wells, which reach 0.8 um lower.
    layout_box nwell  -7.545 -5.51  8.545 -3.5
    fia_tap n      -6.275  -5.2  -5.775  -3.8
    fia_tap n       5.775  -5.2   6.275  -3.8

    # N-well on VDD
    layout_box nwell   9.855 -8.31 25.48  -3.5
    fia_tap n      15.05   -5.0  15.55   -3.8
    fia_tap n      24.8    -5.0  25.3    -3.8

    # N-well on VDD for the equaliser, with a tap beyond each output via
    layout_box nwell  -3.08  -1.63  3.08  -0.4
    fia_tap n      -2.9    -1.13 -2.4    -0.71
    fia_tap n       2.4    -1.13  2.9    -0.71

    # Substrate taps on VSS
    fia_tap p     -10.95 -16.3 -10.45 -14.5
    fia_tap p      -5.275 -18.4 -4.775 -14.4
    fia_tap p       4.775 -18.4  5.275 -14.4
    fia_tap p       8.35  -16.3   8.85 -14.5
    fia_tap p      24.8   -15.4  25.3  -14.4

    # --------------------------------------------------------
    # Input pairs
    # --------------------------------------------------------

    # Dummies tied to their taps
    foreach side {-1 1} {
        layout_box metal1 [expr {$side * 3.865}]  -4.3  [expr {$side * 6.025}]  -3.565
        layout_box metal1 [expr {$side * 3.365}] -18.79 [expr {$side * 5.025}] -18.1
    }

    # Drain columns from PMOS to NMOS
    foreach x {-2.13 -1.57 1.57 2.13} {
        fia_wire metal1 0.23 $x [expr {$ptop - 1.2}] $x $ntop
    }
    foreach x {-1.57 1.57} {fia_via $x $outp 1}
    layout_box metal2 -2.185 [expr {$outp - 0.185}] -1.41 [expr {$outp + 0.185}]
    foreach x {-2.13 2.13} {fia_via $x $outn 1}

    # Sources
    foreach x {-3.42 -0.28 0.28 3.42} {
        fia_wire metal1 0.23 $x [expr {$ptop - 1.2}] $x $sp
        fia_via $x $sp 1
    }
    foreach x {-2.92 -0.78 0.78 2.92} {
        fia_wire metal1 0.23 $x $ntop $x $sn
        fia_via $x $sn 1
    }

    # Gates
    foreach {x y track} [list \
            -2.775  -3.6  $inp_top    2.775  -3.6  $inp_top \
            -0.925  -3.6  $inn_top    0.925  -3.6  $inn_top \
            -2.525 -18.6  $inp_bot    2.525 -18.6  $inp_bot \
            -1.175 -18.6  $inn_bot    1.175 -18.6  $inn_bot] {
        fia_wire metal1 0.3 $x $y $x $track
        fia_via $x $track 1
    }
    layout_box metal2 -3.185 [expr {$inp_bot - 0.185}] -2.365 [expr {$inp_bot + 0.185}]

    # --------------------------------------------------------
    # Switches, logic and taps
    # --------------------------------------------------------

    # PMOS strips and n-taps down to their track
    foreach {x track} [list \
            -7.22  $vdd     -6.78  $rt      -6.025 $rt       6.025 $rt \
             6.78  $rt       7.22  $sp       7.78  $sp       8.22  $rt \
            10.62  $vdd     11.18  $vdd     11.62  $g7      12.18  $vdd \
            12.62  $enb     13.62  $vdd     14.18  $vdd     15.3   $vdd \
            15.98  $vdd \
            17.005 $vdd     18.855 $vdd     22.17  $vdd     22.73  $vdd \
            24.17  $vdd     25.05  $vdd] {
        fia_wire metal1 0.23 $x $ptop $x $track
        fia_via $x $track 1
    }

    # Gate outputs joined from PMOS to NMOS
    foreach {x track} [list \
            10.18 $g7  14.62 $clk2  16.42 $clkb  18.295 $db1 \
            20.145 $xb  20.73 $r  23.17 $kick] {
        fia_wire metal1 0.23 $x $ptop $x $ntop
        fia_via $x $track 1
    }

    # NMOS strips and p-taps up to their track
    foreach {x track} [list \
           -10.7   $vss     -10.02  $vss      -9.58  $rb       -8.92  $rb \
            -8.48  $sn       -7.82  $vss      -7.38  $outp     -5.025 $vss \
             5.025 $vss       7.38  $outn      7.82  $vss       8.6   $vss \
            11.62  $vss      12.18  $vss      13.62  $enb      14.18  $vss \
            15.98  $vss      17.005 $vss      18.855 $vss      21.17  $vss \
            21.73  $vss      22.17  $r        22.73  $vss      25.05  $vss] {
        fia_wire metal1 0.23 $x [expr {$ntop - 0.4}] $x $track
        fia_via $x $track 1
    }

    # Series and parallel nodes joined beside the diffusion
    foreach {x1 x2 y} [list \
            12.62 13.18 [expr {$ptop - 1.3}]   21.17 21.73 [expr {$ptop - 2.3}] \
            23.17 23.73 [expr {$ptop - 4.3}]   10.62 11.18 [expr {$ntop + 0.3}] \
            12.62 13.18 [expr {$ntop + 0.3}]] {
        foreach x [list $x1 $x2] {
            set from [expr {$y > $ntop + 1.0 ? $ptop : $ntop - 0.4}]
            fia_wire metal1 0.23 $x $from $x $y
        }
        fia_wire metal1 0.3 [expr {$x1 - 0.115}] $y [expr {$x2 + 0.115}] $y
    }

    # Second KICK finger takes its gate from the first
    fia_wire metal1 0.23 22.95 [expr {$ptop + 0.32}] 23.95 [expr {$ptop + 0.32}]

    # PMOS gates on CLK
    foreach x {-7.0 10.4 13.4 16.2 21.95} {
        fia_wire metal1 0.3 $x -3.6 $x [expr {$clkbus + 0.15}]
    }

    # Series switch gates on G7
    foreach x {7.0 8.0} {
        fia_wire metal1 0.3 $x -3.6 $x $g7_top
        fia_via $x $g7_top 1
    }

    # NMOS switch gates
    foreach {x y track} [list \
            -9.8  -15.6  $clkb_bot   -8.7  -16.6  $clk2_bot \
            -7.6  -15.6  $r_bot       7.6  -15.6  $r_bot] {
        fia_wire metal1 0.3 $x $y $x $track
        fia_via $x $track 1
    }

    # --------------------------------------------------------
    # Tracks
    # --------------------------------------------------------

    # The INN tracks run on past the OUTP trunk so that each input
    # crosses both output trunks. The OUTN track runs on to the left above
    # RB, so that both integration nodes carry the same load and the same
    # coupling to RB: the kick in reset sets their level by a capacitor
    # ratio, and an unequal load is an offset.
    foreach {y x1 x2} [list \
            $doneb     7.25  12.585 \
            $inp_top  -3.2    2.95 \
            $inn_top  -2.4    3.2       $g7_top    6.84   8.385 \
            $rt       -6.94   8.38 \
            $sp       -3.58   7.94 \
            $vdd      -9.16  25.21 \
            $outp     -7.54   1.73      $g7        8.015 11.78 \
            $enb      12.46  14.585 \
            $clkb     16.26  17.835     $xb       19.985 21.135 \
            $outn     -4.0    7.54      $clk2     14.46  15.485 \
            $db1      18.135 19.685     $kick     23.01  24.135 \
            $rb       -9.74   0.185     $r        20.57  23.135 \
            $sn       -8.64   3.08 \
            $vss     -10.86  -4.865     $vss       4.865 25.21 \
            $inn_bot  -2.45   3.2 \
            $inp_bot  -3.2    2.75 \
            $r_bot    -7.75  23.135 \
            $clkb_bot -9.95  17.835 \
            $clk2_bot -8.85  15.485 \
            $kick_bot -9.65  24.135] {
        fia_wire metal2 0.3 $x1 $y $x2 $y
    }

    # CLK on metal1, under the straps
    fia_wire metal1 0.3 -7.15 $clkbus 22.1 $clkbus
    fia_via 0 $clkbus 1

    # --------------------------------------------------------
    # Straps and trunks
    # --------------------------------------------------------

    # Straps at the edge y = 0
    foreach x {-9.0 -6.0 -2.0 0 2.0 6.0 9.0} {
        fia_wire metal2 0.5 $x 0 $x -1.7
    }
    fia_wire metal2 0.5 7.25 0 7.25 [expr {$doneb - 0.15}]

    # Equaliser to the output straps, its taps to the VDD straps
    foreach side {-1 1} {
        fia_wire metal1 0.23 [expr {$side * 0.22}] -0.92 [expr {$side * 2.0}] -0.92
        fia_via [expr {$side * 2.0}] -0.92 1
        fia_wire metal1 0.23 [expr {$side * 2.65}] -0.92 [expr {$side * 9.0}] -0.92
        fia_via [expr {$side * 9.0}] -0.92 1
    }

    # Metal3 trunks. The input trunks sit just outside the pairs to keep
    # the plates' wiring short.
    foreach {x y1 y2} [list \
            -9.0   -1.45     $vdd       9.0  -1.45     $vdd \
             8.2   $g7_top   $g7 \
            15.3   $clk2     $clk2_bot \
            23.95  $kick     $kick_bot \
           -3.0    $inp_top  $inp_bot   3.0  $inn_top  $inn_bot] {
        fia_wire metal3 0.4 $x $y1 $x $y2
        fia_via $x $y1 2
        fia_via $x $y2 2
    }
    foreach {x y} [list 11.4 $doneb  12.4 $doneb  14.4 $enb  17.65 $clkb \
            17.65 $clkb_bot  19.5 $db1  20.95 $xb  22.95 $r  22.95 $r_bot] {
        fia_via $x $y 2
    }

    # VSS trunks, which also take the bottom plates of C4 and C5
    foreach side {-1 1} {
        set x [expr {$side * 6.0}]
        fia_wire metal3 0.4 $x -1.45 $x $kick_bot
        fia_via $x -1.45 2
        fia_via $x $vss 2
        fia_wire metal3 0.5 [expr {$side * 4.3}] $kick_bot $x $kick_bot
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
    fia_via 0 $rb 2
    fia_wire metal3 0.5 0 $rb 0 -35.0

    # Top plates of C2 to C5 from bars on metal4
    foreach side {-1 1} {
        fia_wire metal4 0.6 [expr {$side * 1.8}] $capbar [expr {$side * 9.7}] $capbar
        fia_wire metal4 0.6 [expr {$side * 2.8}] $capbar [expr {$side * 2.8}] -26.3
        fia_wire metal4 0.6 [expr {$side * 9.4}] $capbar [expr {$side * 9.4}] -26.5
    }

    # Bottom plates through metal3 tabs to KICK and VSS
    foreach side {-1 1} {
        fia_wire metal3 0.5 [expr {$side * 9.4}] -25.8 [expr {$side * 9.4}] $kick_bot
        fia_via [expr {$side * 9.4}] $kick_bot 2
        fia_wire metal3 0.5 [expr {$side * 4.3}] -25.8 [expr {$side * 4.3}] $kick_bot
    }

    # --------------------------------------------------------
    # Labels
    # --------------------------------------------------------

    foreach {name x} {CLK 0  OUTP -2.0  OUTN 2.0  VSS -6.0  VSS 6.0  VDD -9.0  VDD 9.0  DONEB 7.25} {
        layout_label fia $name metal2 [expr {$x - 0.25}] -0.5 [expr {$x + 0.25}] 0
    }
    foreach {name x y} [list \
            INP   -2.8  $inp_top    INN   2.8  $inn_top \
            RT    -3.4  $rt         RB   -3.4  $rb \
            SP     3.4  $sp         SN   -3.4  $sn \
            CLKB  17.0  $clkb       CLK2 15.0  $clk2 \
            G7    10.9  $g7         R    21.5  $r \
            KICK  23.5  $kick] {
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
    latch_fet $secondn   nfet_01v8     2.52 0.15 [expr {$s * 11.0}] $latch::r0    -1  1
    latch_fet $precharge pfet_01v8     0.42 0.15 [expr {$s * 2.2}]  $latch::r1low  1 -1
    latch_fet $load      pfet_01v8     1    0.15 [expr {$s * 4.4}]  $latch::r1low  1 -1
    latch_fet $reset     pfet_01v8     0.42 0.15 [expr {$s * 6.6}]  $latch::r1low  1 -1
    latch_fet $firstp    pfet_01v8     2.52 0.15 [expr {$s * 8.8}]  $latch::r1low  1 -1
    latch_fet $secondp   pfet_01v8     2.52 0.15 [expr {$s * 11.0}] $latch::r1low  1 -1

    # tier 2 devices
    latch_fet $nandp     pfet_01v8     2.52 0.15 [expr {$s * 9.6}]  $latch::r1high -1  1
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
    latch_via [expr {$s * 1.55}] $latch::trackT 1 2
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
    # The QP-side NAND PMOS, 2.52 um wide, rises above this well; a bridge
    # joins its well to that of MT3P beside it, 0.9 um away
    layout_box nwell  -8.6 16.5 -7.6 17.88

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
    latch_via 0.65 $latch::trackT 1 2
    latch_gate M0 $latch::trackClkd
    latch_via 0 $latch::trackClkd 1 3
    # The tail runs in metal2, under the metal3 channel: on metal3 it would
    # lie beside the LN track only, and its fall at the firing would couple
    # into LN alone.
    layout_box metal2 -1.8 [expr {$latch::trackT - 0.17}] 1.8 [expr {$latch::trackT + 0.17}]
    layout_label latch T metal2 -1.2 [expr {$latch::trackT - 0.17}] -0.4 \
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

    # done detector, NMOS in the empty N1 slots and PMOS in the P2 row
    latch_fet MDN3 nfet_01v8 0.42 0.15 -6.6 $latch::r0     -1 1
    latch_fet MDN4 nfet_01v8 0.42 0.15  6.6 $latch::r0     -1 1
    latch_fet MDN1 pfet_01v8 1    0.15  4.4 $latch::r1high -1 1
    latch_fet MDN2 pfet_01v8 1    0.15  6.6 $latch::r1high -1 1
    latch_rail MDN3 1
    latch_rail MDN4 -1
    latch_rail MDN1 -1
    latch_lane MDN3 -1 1 3.2
    latch_lane MDN4  1 1 3.2
    latch_lane MDN1  1 1 15.9
    latch_lane MDN2 -1 1 15.9
    latch_lane MDN2  1 1 15.9
    latch_jog "" 5.05 5.95 15.9
    foreach name {MDN3 MDN4} {latch_gate $name 4.0}
    foreach name {MDN1 MDN2} {latch_gate $name 16.0}

    # BN to its gates on metal2. It crosses the axis high in the nwell tier,
    # far from both latch-node tracks: under the LP track it coupled into
    # LP alone and biased the decision.
    foreach {x y} {-9.45 4.0  -6.6 4.0  -9.45 9.3  4.4 16.0} {
        latch_via $x $y 1 2
    }
    layout_box metal2 -9.45 3.85 -6.6 4.15
    layout_box metal2 -9.6  9.15 -9.3 11.75
    layout_box metal2 -9.6  11.45 4.55 11.75
    layout_box metal2  4.25 11.45 4.55 16.0

    # BP on metal3 across the DONEB riser
    foreach {x y} {6.6 4.0  9.45 4.0  9.45 9.3} {
        latch_via $x $y 1 3
    }
    latch_track 4.0 6.6 9.45
    latch_track 9.3 6.6 9.45
    latch_via 6.6 9.3 2 3
    latch_via 6.6 16.0 1 2
    layout_box metal2 6.45 9.3 6.75 16.0

    # DONEB down to its strap
    foreach {x y} {-7.25 3.2  7.25 3.2  7.25 15.9} {
        latch_via $x $y 1 2
    }
    layout_box metal2 -7.25 3.05 7.25 3.35
    layout_box metal2  7.1  0    7.4  15.9
    layout_box metal2  7.0  0    7.5  1.6
    layout_label latch DONEB metal2 7.0 0.1 7.5 0.9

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
    set ports(fia)   {INP INP INN INN CLK CLK OUTP OUTP OUTN OUTN VDD VDD VSS VSS RT RT RB RB DONEB DONEB}
    set ports(latch) {INP OUTP INN OUTN CLK CLK QP QP QN QN VDD VDD VSS VSS DONEB DONEB}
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
