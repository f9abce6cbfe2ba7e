# ============================================================================
# mim_unit.tcl             DAC unit capacitor, two top-plate drawings
# ============================================================================
# Run from a folder under build/, which receives the cells, their .ext files
# and their netlists. Coordinates are in um.

set unit 2.71

drc style drc(full)

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc mim_point {x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# The generator puts the lower left corner of the device at the box: metal3
# from x = 0, capm from 0.2 um and the top-plate contact from 0.4 um. The
# device is flattened so that the labels land on the plates themselves.
proc mim_draw {cell args} {
    load $cell
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC w $::unit l $::unit {*}$args
    flatten -doinplace XC
    select clear

    # Magic moves a metal4 label off a contact, so TOP goes on the capm
    # contact itself
    set middle [expr {0.2 + $::unit / 2.0}]
    mim_point 0.56 $middle
    label TOP c mimcc
    port make 1
    mim_point 0.1 $middle
    label BOT c metal3
    port make 2
    save $cell
}

# Magic exits 0 after a script error, so a DRC error ends the run with 1
proc mim_drc {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$cell: $count DRC errors"
    if {$count != 0} {
        puts stderr "$cell: [drc listall why]"
        exit 1
    }
}

proc mim_extract {cell} {
    load $cell
    extract all
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $cell.spice
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# As generated, metal4 over the whole top-plate contact
mim_draw mim_full

# ccov is the contact's share of the capm width in percent, and the sign
# keeps the contact on the west edge, away from the bottom-plate via3 column
# on the east. At 0 % the contact keeps its minimum width of 0.32 um, so
# metal4 covers only a 0.33 um x 2.32 um strip of the capm.
mim_draw mim_strip ccov +0

# ----------------------------------------------------------------------------
# Check and extract
# ----------------------------------------------------------------------------
foreach cell {mim_full mim_strip} {
    mim_drc $cell
    mim_extract $cell
}
quit -noprompt
