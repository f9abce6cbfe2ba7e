#!/usr/bin/env bash
# ============================================================================
# synth.sh                 SAR logic onto sky130_fd_sc_hd cells
# ============================================================================
set -euo pipefail

LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
DONT_USE="-dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow*"
mkdir -p build

yosys -q -l build/sar_logic_hd.log -p "
    read_liberty -lib $LIB
    read_slang rtl/sar_logic.sv --top sar_logic
    synth -top sar_logic -flatten
    dfflibmap -liberty $LIB $DONT_USE
    abc -liberty $LIB $DONT_USE
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    setundef -undriven -zero
    check -assert
    tee -o build/sar_logic_hd.stat stat -liberty $LIB
    write_json build/sar_logic_hd.json
"

python3 synth/spice_netlist.py build/sar_logic_hd.json "$CELLS" \
    --generator synth/synth.sh > build/sar_logic_hd.spice.tmp
mv build/sar_logic_hd.spice.tmp build/sar_logic_hd.spice
