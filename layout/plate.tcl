# ============================================================================
# plate.tcl                Magic layout of one side's DAC plate
# ============================================================================
# Run by make layout from build/plate. Coordinates are in um, with the
# plate centre of the ring's lower left dummy at the origin. The drivers sit
# in a row below the array and the top switch above it.

# ----------------------------------------------------------------------------
# Unit sizes, as in cells/gen_dac_array.py
# ----------------------------------------------------------------------------
set unit_w   2.71
set unit_l   2.71
set bridge_w 2.73
set bridge_l 2.73

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------
# LSB block, middle column and MSB block, top row first. Digits are bits,
# B is the bridge unit and D a dummy. Every bit is point-symmetric about
# its block's centre. The bridge unit has dummies on all four sides: its
# metal3 plate is TOP, and beside an LSB unit that coupling would add to
# the LSB bit's weight 32 times over. Each block's spare pair is the
# dummy beside the bridge unit and its image in the opposite corner.
#
# A unit at either end of a row lacks a neighbouring column's TOP line and
# couples 5 to 26 aF less to TOP than a unit inside. Those pairs go to
# bits 9 and 8 (4 and 3), which have the most units to share the loss.
set plan {
    {4 4 3 4 4 3 4 4 3 4 D   B   D 9 8 9 9 8 9 9 8 9 9}
    {3 2 1 2 4 0 4 2 1 2 3   D   8 7 6 7 9 5 9 7 6 7 8}
    {D 4 3 4 4 3 4 4 3 4 4   D   9 9 8 9 9 8 9 9 8 9 D}
}

# Bottom-plate buses: each bit's driver column, and its bus offsets from
# the centres of the ring's lower and upper rows
set driver_column {9 20   8 19   7 16   6 17   5 18   4 2    3 3    2 4    1 5    0 6}
set lower_level   {9 0.9  8 0.5  7 -0.5 6 -0.9 5 -1.3 4 0.9  3 0.5  2 -0.5 1 -0.9 0 -1.3}
set upper_level   {9 0.9  8 0.5  4 0.9  3 0.5}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Row 0, row 4 and the first and last columns are the dummy ring. The
# pitch keeps every capm 1.34 um from the next unit's metal3, which
# includes the generator's contact tab 1.66 um right of the plate (capm.11).
set last_row   [expr {[llength $plan] + 1}]
set last_col   [expr {[llength [lindex $plan 0]] + 1}]
set bridge     [expr {[lsearch [lindex $plan 0] B] + 1}]
set bridge_row [expr {$last_row - 1}]
set pitch_x    [expr {ceil((max($unit_w, $bridge_w) + 3.0) * 100 - 1e-6) / 100.0}]
set pitch_y    [expr {ceil((max($unit_l, $bridge_l) + 1.54) * 100 - 1e-6) / 100.0}]

# Offsets from a plate centre: generator origin, via2 on the tab, via3 on
# the tab, right edge of a dummy's strap, middle of the next gap, and the
# row-2 spine
set origin_x 0.73
set tab_x    [expr {$unit_w / 2 + 0.6}]
set via_x    [expr {$unit_w / 2 + 1.4}]
set pad_x    [expr {$unit_w / 2 + 1.64}]
set gap_x    [expr {$pitch_x / 2 + 0.73}]
set gap_y    [expr {$pitch_y / 2}]
set spine_x  [expr {$unit_w / 2 + 1.245}]

# Routing widths, the loop's left side and the driver drops as offsets
# from a column's centre, and each bus's reach past its end column
set line_w     0.34
set bus_w      0.34
set wire_w     0.14
set loop_left  -1.35
set drop_x     3.6
set msb_reach  3.2
set lsb_reach  2.55

# The TOP and BRIDGE buses run in the gap under the bridge row, offset
# towards it so that they couple to that row twice as much as to the
# middle row. A unit in row 1 and its image in row 3 then see on average
# what a middle-row unit sees, and each bit's coupling stays binary
# whatever its rows. Set from extractions at 0.27 to 0.30 um.
set bus_shift  0.285

proc cx {col} {return [expr {$col * $::pitch_x}]}
proc cy {row} {return [expr {$row * $::pitch_y}]}

proc slot {row col} {
    return [lindex $::plan [expr {$::last_row - 1 - $row}] [expr {$col - 1}]]
}

# ----------------------------------------------------------------------------
# Plan checks
# ----------------------------------------------------------------------------

# Each bit has as many units as the schematic gives it, with their
# centroid on its block's centre
set units [dict create]
set schematic [open ../dac_array.spice]
foreach line [split [read $schematic] \n] {
    if {[regexp {^XC(\d)_\d+ } $line -> bit]} {
        dict incr units $bit
    }
}
close $schematic

foreach bit {9 8 7 6 5 4 3 2 1 0} {
    set centre [expr {$bit < 5 ? $bridge / 2 : ($bridge + $last_col) / 2}]
    set count 0
    set dx    0
    set dy    0
    for {set row 1} {$row < $last_row} {incr row} {
        for {set col 1} {$col < $last_col} {incr col} {
            if {[slot $row $col] eq $bit} {
                incr count
                incr dx [expr {$col - $centre}]
                incr dy [expr {$row - $last_row / 2}]
            }
        }
    }
    if {![dict exists $units $bit] || $count != [dict get $units $bit] || $dx || $dy} {
        error "array plan: bit $bit has $count units, centroid off by ($dx, $dy) slots"
    }
}

# The bridge unit sits in the top row with dummies beside and below it
foreach {row col} [list $bridge_row [expr {$bridge - 1}]  $bridge_row [expr {$bridge + 1}] \
        [expr {$bridge_row - 1}] $bridge] {
    if {[slot $row $col] ne "D"} {
        error "array plan: slot ($row, $col) beside the bridge unit is not a dummy"
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Horizontal or vertical wire between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Path through a list of points, each segment carried on by half its
# width so that the corners fill
proc route {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack; levels 1, 2 and 3 are via1, via2 and via3
proc via {x y levels} {
    foreach level $levels {
        switch $level {
            1 {set stack {metal1 0.32  via1 0.26  metal2 0.32}}
            2 {set stack {metal2 0.37  via2 0.28  metal3 0.50}}
            3 {set stack {metal3 0.50  via3 0.32  metal4 0.50}}
        }
        foreach {layer size} $stack {
            set half [expr {$size / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# Tap strip up to metal1; kind is n or p
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect locali    [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1    [expr {$x1 + 0.09}] [expr {$y1 + 0.06}] [expr {$x2 - 0.09}] [expr {$y2 - 0.06}]
}

# Label on a patch of metal; a non-zero index makes it a port
proc pin {name layer x1 y1 x2 y2 {index 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index} {
        port make $index
    }
}

# Kit device with its origin at (x, y). The generator drops its instance
# by bounding box, so the instance is placed again by its origin.
proc device {name type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# PMOS over NMOS at x, the PMOS diffusion ending at ptop with its gate
# contact above, the NMOS starting at nbot with its gate contact below
proc pair {x length pname pwidth nname nwidth ptop nbot} {
    device $pname pfet_01v8 $x [expr {$ptop - $pwidth / 2.0 + 0.18}] \
        w $pwidth l $length nf 1 guard 0 topc 1 botc 0
    device $nname nfet_01v8 $x [expr {$nbot + $nwidth / 2.0 - 0.155}] \
        w $nwidth l $length nf 1 guard 0 topc 0 botc 1
}

# MIM capacitor with its plate centred on (x, y), generated once for each
# size. The top plate is contacted through one via3 strip of the least
# width: in the middle for units (ccov 1), at the right-hand edge for
# dummies (ccov -1). The generator's via3 column on the bottom-plate tab
# is erased and its metal3 filled back. With it in place, each unit
# coupled about 160 aF more to TOP.
proc capacitor {name x y width length ccov} {
    set key $width/$length/$ccov
    if {![info exists ::capacitor_cell($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length ccov $ccov
        set cell [instance list celldef $name]
        select cell $name
        delete

        set parent [cellname list self]
        load $cell
        set x1 [expr {$width / 2 + 0.9 - $::origin_x}]
        box [um $x1] [um -2] [um [expr {$x1 + 1}]] [um 2]
        erase via3
        erase metal4
        box [um [expr {$x1 + 0.1}]] [um [expr {-$length / 2 - 0.1}]] \
            [um [expr {$width / 2 + 1.65 - $::origin_x}]] [um [expr {$length / 2 + 0.1}]]
        paint metal3
        load $parent
        set ::capacitor_cell($key) $cell
    }
    getcell $::capacitor_cell($key) child 0 0 parent [um [expr {$x + $::origin_x}]] [um $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Cell dac_array
# ----------------------------------------------------------------------------
# Rows of units in one column, as {first last} runs
proc column_runs {col} {
    set runs {}
    set first 0
    for {set row 1} {$row <= $::last_row} {incr row} {
        set unit [expr {$row < $::last_row && [string is digit [slot $row $col]]}]
        if {$unit && !$first} {
            set first $row
        } elseif {!$unit && $first} {
            lappend runs [list $first [expr {$row - 1}]]
            set first 0
        }
    }
    return $runs
}

proc driver_x {bit} {
    return [expr {[cx [dict get $::driver_column $bit]] + $::drop_x}]
}

# Link under the ring's end column, joining a bit's upper and lower buses
proc link_x {bit} {
    switch $bit {
        9 {return [expr {[cx $::last_col] + 0.6}]}
        8 {return [expr {[cx $::last_col] + 1.1}]}
        4 {return [expr {[cx 0] - 0.3}]}
        3 {return [expr {[cx 0] - 0.75}]}
    }
}

proc draw_dac_array {} {
    load dac_array
    set count [dict create]

    # --------------------------------------------------------
    # Units
    # --------------------------------------------------------
    for {set row 1} {$row < $::last_row} {incr row} {
        for {set col 1} {$col < $::last_col} {incr col} {
            set slot [slot $row $col]
            if {$slot eq "B"} {
                capacitor CB [cx $col] [cy $row] $::bridge_w $::bridge_l 1
            } elseif {$slot ne "D"} {
                dict incr count $slot
                capacitor C${slot}_[expr {[dict get $count $slot] - 1}] [cx $col] [cy $row] \
                    $::unit_w $::unit_l 1
            }
        }
    }

    # --------------------------------------------------------
    # Top plates
    # --------------------------------------------------------

    # A line over each column's units only, ending at the outer units'
    # metal3 edges, so that it passes over no dummy
    set bus_y [expr {[cy [expr {$::bridge_row - 1}]] + $::gap_y + $::bus_shift}]
    set edge  [expr {$::unit_l / 2 + 0.2}]
    for {set col 1} {$col < $::last_col} {incr col} {
        foreach run [column_runs $col] {
            lassign $run first last
            if {$last < $::bridge_row - 1} {
                error "column $col: units $first to $last miss the bus"
            }
            set y2 [expr {max([cy $last] + $edge, $bus_y + $::bus_w / 2)}]
            wire metal4 $::line_w [cx $col] [expr {[cy $first] - $edge}] [cx $col] $y2
        }
    }

    # Buses, each ending in the gap between its end column and the ring
    set b   [cx $::bridge]
    set tab [expr {$b + $::via_x}]
    wire metal4 $::bus_w [expr {[cx 1] - $::lsb_reach}] $bus_y [expr {$b + $::line_w / 2}] $bus_y
    wire metal4 $::bus_w [expr {$tab - 0.25}] $bus_y [expr {[cx [expr {$::last_col - 1}]] + $::msb_reach}] $bus_y

    # Bridge unit: BRIDGE on its strip's line, TOP through vias on its tab
    set yb [cy $::bridge_row]
    wire metal4 $::line_w $b $bus_y $b [expr {$yb + $::gap_y}]
    via $tab [expr {$yb - 1.2}] 3
    via $tab [expr {$yb + 1.2}] 3
    wire metal4 0.5 $tab $bus_y $tab [expr {$yb - 1.2}]
    pin BRIDGE metal4 [expr {$b - 0.17}] [expr {$yb + $::gap_y - 0.4}] [expr {$b + 0.17}] [expr {$yb + $::gap_y}]
    pin TOP    metal4 [expr {$tab - 0.25}] [expr {$yb + 0.95}] [expr {$tab + 0.25}] [expr {$yb + 1.45}]

    # --------------------------------------------------------
    # Bottom plates
    # --------------------------------------------------------

    # Each unit drops a metal1 spine from its tab to its bit's metal2 bus
    # under the ring: rows 1 and 2 to the lower ring, the bridge row to the
    # upper ring, so that no spine crosses the TOP bus. The spines run under
    # the tabs, and a row-2 spine, which crosses two row gaps, adds about
    # 4 aF to its unit's coupling to TOP.
    set lower [dict create]
    set upper [dict create]
    for {set row 1} {$row < $::last_row} {incr row} {
        for {set col 1} {$col < $::last_col} {incr col} {
            set bit [slot $row $col]
            if {![string is digit $bit]} {
                continue
            }
            set x [expr {[cx $col] + ($row == $::bridge_row - 1 ? $::spine_x : $::tab_x)}]
            if {$row == $::bridge_row} {
                set end [expr {[cy $::last_row] + [dict get $::upper_level $bit]}]
                dict lappend upper $bit $x
            } else {
                set end [expr {[cy 0] + [dict get $::lower_level $bit]}]
                dict lappend lower $bit $x
            }
            via $x [cy $row] {1 2}
            wire metal1 $::wire_w $x [cy $row] $x $end
            via $x $end 1
        }
    }

    # Buses, with a link under the ring's end column for the bits that
    # have units in the bridge row
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        set y  [expr {[cy 0] + [dict get $::lower_level $bit]}]
        set xs [concat [dict get $lower $bit] [driver_x $bit]]
        if {[dict exists $upper $bit]} {
            set link [link_x $bit]
            set yu   [expr {[cy $::last_row] + [dict get $::upper_level $bit]}]
            set ups  [concat [dict get $upper $bit] $link]
            wire metal2 $::wire_w [expr {[tcl::mathfunc::min {*}$ups] - 0.16}] $yu \
                [expr {[tcl::mathfunc::max {*}$ups] + 0.16}] $yu
            via $link $yu 1
            wire metal1 $::wire_w $link $yu $link $y
            via $link $y 1
            lappend xs $link
        }
        wire metal2 $::wire_w [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] $y \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] $y
        set x [driver_x $bit]
        pin B$bit metal2 [expr {$x - 0.15}] [expr {$y - 0.07}] [expr {$x + 0.15}] [expr {$y + 0.07}]
    }
}

# ----------------------------------------------------------------------------
# Cell top_switch
# ----------------------------------------------------------------------------
# Origin at the BRIDGE drain; the TOP drain sits one pitch to the right.
# NMOS below with gates on the RST line, PMOS above with gates on the
# RST_B line, rails between the rows.
proc draw_top_switch {} {
    load top_switch
    set top   $::pitch_x
    set bref  -2.29
    set vss   [expr {$top - 2.29}]
    set lane  [expr {$top + 0.78}]
    set inv   [expr {$top + 1.78}]
    set ptop  5.0
    set nbot  0.575
    set yvss  2.7
    set yvdd  3.4
    set stack 1.95
    set edge  [expr {$ptop + 1.2}]

    # --------------------------------------------------------
    # Devices and wells
    # --------------------------------------------------------
    pair -1.145                2    XM5 0.42 XM6 0.42 $ptop $nbot
    pair [expr {$top - 1.145}] 2    XM3 1    XM4 1    $ptop $nbot
    pair $inv                  0.15 XM1 0.42 XM2 0.42 $ptop $nbot

    rect nwell -2.7 [expr {$ptop - 1.31}] [expr {$inv + 1.405}] [expr {$ptop + 0.5}]
    tap n [expr {$inv + 0.725}] [expr {$ptop - 0.8}] [expr {$inv + 1.225}] $ptop
    tap p [expr {$inv + 0.725}] 0.45 [expr {$inv + 1.225}] 1.15

    # --------------------------------------------------------
    # Sources, drains and taps
    # --------------------------------------------------------
    foreach {x low high} [list \
            $bref                 [expr {$nbot + 0.42}] [expr {$ptop - 0.42}] \
            0                     [expr {$nbot + 0.42}] [expr {$ptop - 0.42}] \
            $vss                  [expr {$nbot + 1}]    [expr {$ptop - 1}] \
            $top                  [expr {$nbot + 1}]    [expr {$ptop - 1}] \
            [expr {$inv - 0.22}]  [expr {$nbot + 0.42}] [expr {$ptop - 0.42}] \
            [expr {$inv + 0.22}]  [expr {$nbot + 0.42}] $yvss \
            [expr {$inv + 0.22}]  $yvdd                 [expr {$ptop - 0.42}] \
            [expr {$inv + 0.975}] 1.09                  $yvss \
            [expr {$inv + 0.975}] $yvdd                 [expr {$ptop - 0.74}]] {
        wire metal1 0.23 $x $low $x $high
    }
    foreach {x y} [list $vss $yvss  [expr {$inv + 0.22}] $yvss  [expr {$inv + 0.975}] $yvss \
            [expr {$inv + 0.22}] $yvdd  [expr {$inv + 0.975}] $yvdd] {
        via $x $y 1
    }
    foreach y [list $yvss $yvdd] {
        wire metal2 0.4 -2.7 $y [expr {$inv + 1.5}] $y
    }

    # TOP and BRIDGE down to metal4, BREF up to the edge
    via 0     $stack {1 2 3}
    via $top  $stack {1 2 3}
    via $bref $stack {1 2}
    wire metal3 0.4 $bref $stack $bref $edge

    # --------------------------------------------------------
    # Gates
    # --------------------------------------------------------
    wire metal1 0.23 -2.125 [expr {$nbot - 0.275}] [expr {$inv + 0.145}] [expr {$nbot - 0.275}]
    wire metal1 0.23 -2.125 [expr {$ptop + 0.32}]  [expr {$lane + 0.15}] [expr {$ptop + 0.32}]

    # RST_B from the inverter's drains to the PMOS gate line
    wire metal1 0.3 $lane 3.95 $lane [expr {$ptop + 0.435}]
    wire metal1 0.3 [expr {$lane - 0.15}] 4.1 [expr {$inv - 0.105}] 4.1

    # RST from the edge to the inverter and the NMOS gate line
    via $inv [expr {$ptop + 0.32}]  {1 2}
    via $inv [expr {$nbot - 0.325}] {1 2}
    wire metal3 0.4 $inv [expr {$nbot - 0.325}] $inv $edge

    # --------------------------------------------------------
    # Labels
    # --------------------------------------------------------
    pin RST    metal3 [expr {$inv - 0.2}]  [expr {$edge - 0.4}] [expr {$inv + 0.2}]  $edge
    pin BREF   metal3 [expr {$bref - 0.2}] [expr {$edge - 0.4}] [expr {$bref + 0.2}] $edge
    pin BRIDGE metal4 -0.25 [expr {$stack - 0.25}] 0.25 [expr {$stack + 0.25}]
    pin TOP    metal4 [expr {$top - 0.25}] [expr {$stack - 0.25}] [expr {$top + 0.25}] [expr {$stack + 0.25}]
    pin VSS    metal2 [expr {$inv + 1.1}] [expr {$yvss - 0.2}] [expr {$inv + 1.5}] [expr {$yvss + 0.2}]
    pin VDD    metal2 [expr {$inv + 1.1}] [expr {$yvdd - 0.2}] [expr {$inv + 1.5}] [expr {$yvdd + 0.2}]
}

# ----------------------------------------------------------------------------
# Cell dac_driver
# ----------------------------------------------------------------------------
# Origin at the top of the OUT lane, which meets the bit's spine. The
# rails run between the rows; the plate draws them across the whole row.
set driver_rails {VEXC -2.2  VSS -2.9}

proc draw_dac_driver {} {
    load dac_driver
    set x     -1.0
    set ptop  -0.8
    set nbot  -3.92
    set yvexc [dict get $::driver_rails VEXC]
    set yvss  [dict get $::driver_rails VSS]
    set edge  -4.9

    # Devices and wells
    pair $x 0.15 XM1 0.84 XM2 0.42 $ptop $nbot
    rect nwell [expr {$x - 1.45}] [expr {$ptop - 1.15}] [expr {$x + 0.6}] [expr {$ptop + 0.5}]
    tap n [expr {$x - 1.225}] [expr {$ptop - 0.84}] [expr {$x - 0.725}] $ptop
    tap p [expr {$x - 1.225}] [expr {$nbot - 0.1}]  [expr {$x - 0.725}] [expr {$nbot + 0.5}]

    # Drains to the lane
    wire metal1 0.23 [expr {$x + 0.22}] [expr {$ptop - 0.84}] [expr {$x + 0.22}] [expr {$nbot + 0.42}]
    wire metal1 0.3  [expr {$x + 0.105}] -2.55 0.15 -2.55
    wire metal1 0.3  0 0 0 -2.7

    # Sources and taps to the rails
    foreach {tx low high} [list \
            [expr {$x - 0.22}]  [expr {$ptop - 0.84}] $yvexc \
            [expr {$x - 0.975}] [expr {$ptop - 0.78}] $yvexc \
            [expr {$x - 0.22}]  [expr {$nbot + 0.42}] $yvss \
            [expr {$x - 0.975}] [expr {$nbot + 0.44}] $yvss] {
        wire metal1 0.23 $tx $low $tx $high
        via $tx $high 1
    }
    foreach y [list $yvexc $yvss] {
        wire metal2 0.4 -2.5 $y 0.5 $y
    }

    # IN from the bottom edge to both gates
    via $x [expr {$ptop + 0.32}]  {1 2}
    via $x [expr {$nbot - 0.325}] {1 2}
    wire metal3 0.4 $x [expr {$ptop + 0.32}] $x $edge

    # Labels
    pin IN   metal3 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] [expr {$edge + 0.4}]
    pin OUT  metal1 -0.15 -0.4 0.15 0
    pin VEXC metal2 -2.5 [expr {$yvexc - 0.2}] -2.1 [expr {$yvexc + 0.2}]
    pin VSS  metal2 -2.5 [expr {$yvss - 0.2}]  -2.1 [expr {$yvss + 0.2}]
}

# ----------------------------------------------------------------------------
# Cell plate
# ----------------------------------------------------------------------------
# Dummy with its top plate strapped to a via3 on its tab
proc dummy {name col row} {
    set x [cx $col]
    set y [cy $row]
    capacitor $name $x $y $::unit_w $::unit_l -1
    rect metal4 [expr {$x + $::unit_w / 2 - 0.55}] [expr {$y - 0.2}] [expr {$x + $::pad_x}] [expr {$y + 0.2}]
    via [expr {$x + $::via_x}] $y 3
    via [expr {$x + $::tab_x}] $y 2
}

proc draw_plate {} {
    load plate
    box 0 0 0 0
    getcell dac_array child 0 0 parent 0 0
    identify xdac
    set bottom [cy 0]
    set top    [cy $::last_row]
    set bridge [cx $::bridge]
    set left   [expr {[cx 0] + $::loop_left}]
    set right  [expr {[cx $::last_col] + $::tab_x}]
    set edge   [expr {$::unit_l / 2 + 0.2}]

    # --------------------------------------------------------
    # Dummies on VSS
    # --------------------------------------------------------

    # The loop's left side runs left of the LSB links, and the ring's left
    # column reaches it in metal2 from its tabs. A spare dummy at a block's
    # end shares its metal3 with the ring dummy beside it, since the
    # bottom-plate buses run under the ring below it. The other spares
    # reach the loop in metal2.
    set index 0
    for {set row 0} {$row <= $::last_row} {incr row} {
        for {set col 0} {$col <= $::last_col} {incr col} {
            if {$row == 0 || $row == $::last_row || $col == 0 || $col == $::last_col} {
                dummy CD[incr index] $col $row
                if {$col == 0} {
                    wire metal2 0.4 $left [cy $row] [expr {[cx 0] + $::tab_x}] [cy $row]
                }
            } elseif {[slot $row $col] eq "D"} {
                dummy CD[incr index] $col $row
                set x [expr {[cx $col] + $::tab_x}]
                if {$col == 1 || $col == $::last_col - 1} {
                    set gap [expr {$col == 1 ? 0 : $col}]
                    rect metal3 [expr {[cx $gap] + $::pad_x}] [expr {[cy $row] - $edge}] \
                        [expr {[cx [expr {$gap + 1}]] - $::unit_w / 2 - 0.1}] [expr {[cy $row] + $edge}]
                } elseif {$row == $::bridge_row} {
                    wire metal2 0.4 $x [cy $row] $x $top
                } else {
                    wire metal2 0.4 $x [cy $row] $x $bottom
                }
            }
        }
    }

    # Metal2 loop under the ring
    foreach y [list $bottom $top] {
        wire metal2 0.4 [expr {$left - 0.2}] $y [expr {$right + 0.2}] $y
    }

    # --------------------------------------------------------
    # Top switch
    # --------------------------------------------------------

    # Above the ring, with its drains over the ring's gaps either side of
    # the bridge unit's column. TOP and BRIDGE cross the ring there once
    # each, between dummies. Its metal3 keeps 1.34 um from the ring's capm.
    set xs    [expr {$bridge - $::pitch_x + $::gap_x}]
    set xt    [expr {$xs + $::pitch_x}]
    set ys    [expr {$top + $::unit_l / 2 + 1.4}]
    set yj    [expr {[cy $::bridge_row] + $::gap_y}]
    set stack [expr {$ys + 1.95}]
    getcell top_switch child 0 0 parent [um $xs] [um $ys]
    identify xrst
    set tab [expr {$bridge + $::via_x}]
    route metal4 $::line_w [list $bridge [expr {$yj - 0.5}] $bridge $yj $xs $yj $xs $stack]
    route metal4 $::line_w [list $tab [expr {[cy $::bridge_row] + 1.2}] $tab $yj $xt $yj $xt $stack]
    set strap [expr {$xt + 3.08}]
    wire metal2 0.4 $strap [expr {$ys + 2.9}] $strap $top

    # --------------------------------------------------------
    # Drivers
    # --------------------------------------------------------

    # Each fed from its bit's bus under the lower ring
    set yd [expr {$bottom - $::unit_l / 2 - 1.15}]
    set xs_d {}
    foreach bit {9 8 7 6 5 4 3 2 1 0} {
        set x [driver_x $bit]
        set y [expr {$bottom + [dict get $::lower_level $bit]}]
        lappend xs_d $x
        getcell dac_driver child 0 0 parent [um $x] [um $yd]
        identify xdrv$bit
        via $x $y 1
        wire metal1 0.3 $x $y $x $yd
        pin B$bit    metal1 [expr {$x - 0.15}] [expr {$yd + 0.2}] [expr {$x + 0.15}] [expr {$yd + 0.6}]
        pin CODE$bit metal3 [expr {$x - 1.2}] [expr {$yd - 4.9}] [expr {$x - 0.8}] [expr {$yd - 4.5}] \
            [expr {13 - $bit}]
    }
    set first [tcl::mathfunc::min {*}$xs_d]
    set last  [tcl::mathfunc::max {*}$xs_d]

    # Rails, with VSS carried up the loop's sides
    set yvexc [expr {$yd + [dict get $::driver_rails VEXC]}]
    set yvss  [expr {$yd + [dict get $::driver_rails VSS]}]
    wire metal2 0.4 [expr {$first - 2.5}] $yvexc [expr {$last + 0.5}] $yvexc
    wire metal2 0.4 [expr {$left - 0.2}] $yvss [expr {$right + 0.2}] $yvss
    foreach x [list $left $right] {
        wire metal2 0.4 $x [expr {$yvss - 0.2}] $x $top
    }

    # --------------------------------------------------------
    # Ports and probed nets
    # --------------------------------------------------------
    pin TOP    metal4 [expr {$xt - 0.17}] [expr {$ys - 0.8}] [expr {$xt + 0.17}] [expr {$ys - 0.4}] 1
    pin RST    metal3 [expr {$xt + 1.58}] [expr {$ys + 5.8}] [expr {$xt + 1.98}] [expr {$ys + 6.2}] 2
    pin BREF   metal3 [expr {$xs - 2.49}] [expr {$ys + 5.8}] [expr {$xs - 2.09}] [expr {$ys + 6.2}] 3
    pin VEXC   metal2 [expr {$first - 2.5}] [expr {$yvexc - 0.2}] [expr {$first - 2.1}] [expr {$yvexc + 0.2}] 14
    pin VDD    metal2 [expr {$xt + 2.88}] [expr {$ys + 3.2}] [expr {$xt + 3.28}] [expr {$ys + 3.6}] 15
    pin VSS    metal2 [expr {$left - 0.2}] [expr {$yvss - 0.2}] [expr {$left + 0.2}] [expr {$yvss + 0.2}] 16
    pin BRIDGE metal4 [expr {$xs - 0.17}] [expr {$ys - 0.8}] [expr {$xs + 0.17}] [expr {$ys - 0.4}]
}

# ----------------------------------------------------------------------------
# Draw, check and save
# ----------------------------------------------------------------------------
drc off
snap internal
draw_dac_array
draw_top_switch
draw_dac_driver
draw_plate

# The make rule fails on this message, as on any script error
drc on
drc style drc(full)
select top cell
drc check
drc catchup
set violations [drc list count total]
if {$violations > 0} {
    puts "DRC error: $violations in plate"
}

cellname delete (UNNAMED)
writeall force
quit -noprompt
