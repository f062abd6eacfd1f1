#!/bin/sh
# run from the project root. With --figures the status says only that the bench ran to its end, and the printed
# figures carry the verdict, as the sign-off bench reads them; otherwise any failure or unknown output fails the run.
mkdir -p build/logic || exit 1
iverilog -g2012 -Wall -o build/logic/sar_sequencer_tb.vvp \
    rtl/sar_sequencer.sv model/jointroot_model.sv model/jointroot_system.sv tests/logic/sar_sequencer_tb.sv || exit 1
cd build/logic || exit 1
vvp -n sar_sequencer_tb.vvp > sar_sequencer_tb.log 2>&1
status=$?
cat sar_sequencer_tb.log
[ "$status" -eq 0 ] || exit "$status"

for name in failures unknown_outputs override_failures; do
    grep -Eq "^$name = [0-9]+$" sar_sequencer_tb.log || { echo "error: the bench printed no $name" >&2; exit 1; }
done
[ "${1:-}" = "--figures" ] && exit 0
for name in failures unknown_outputs override_failures; do
    grep -q "^$name = 0$" sar_sequencer_tb.log || exit 1
done
