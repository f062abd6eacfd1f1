#!/bin/sh
# run from the project root
mkdir -p build/logic || exit 1
iverilog -g2012 -Wall -o build/logic/sar_sequencer_tb.vvp \
    rtl/sar_sequencer.sv model/jointroot_model.sv model/jointroot_system.sv tests/logic/sar_sequencer_tb.sv || exit 1
cd build/logic || exit 1
vvp -n sar_sequencer_tb.vvp > sar_sequencer_tb.log 2>&1
status=$?
cat sar_sequencer_tb.log
exit $status
