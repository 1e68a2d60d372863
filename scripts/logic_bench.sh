#!/bin/bash
set -eu -o pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
sources=(tests/rtl/tb_schavo.sv model/schavo_model.sv rtl/sar_ctrl.sv)

iverilog -g2012 -o "$out/tb_schavo.vvp" "${sources[@]}"

# The bench ends with $finish after its two figures, so any other end (an Icarus error, $fatal at its
# time limit, a crash) leaves a non-zero exit or a missing figure, and the run fails.
status=0
(cd "$out" && vvp -n tb_schavo.vvp) > "$out/tb_schavo.log" 2>&1 || status=$?
cat "$out/tb_schavo.log"
if [ "$status" -ne 0 ]; then
  echo "error: vvp exited with status $status" >&2
  exit 1
fi
for name in failures unknown_outputs; do
  if [ "$(grep -c -E "^$name = [0-9]+$" "$out/tb_schavo.log")" != 1 ]; then
    echo "error: the bench printed no single line '$name = N'" >&2
    exit 1
  fi
done
