#!/usr/bin/env bash
# Builds and runs the sequencer logic bench; prints the failure and unknown-output figures.
set -euo pipefail

cd "$(dirname "$0")/../.."
out=build/logic
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/tb_sequencer.vvp" benches/logic/tb_sequencer.sv rtl/sequencer.sv \
    >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "logic bench: compile failed" >&2
  exit 1
fi

if ! vvp -n "$out/tb_sequencer.vvp" >"$out/logic.log" 2>&1; then
  tail -n 20 "$out/logic.log" >&2
  echo "logic bench: simulation failed" >&2
  exit 1
fi

# A bench that stopped early (watchdog or crash) gives no figures.
if ! grep -q '^logic bench complete$' "$out/logic.log"; then
  tail -n 20 "$out/logic.log" >&2
  echo "logic bench: did not reach its end" >&2
  exit 1
fi

grep -E '^(failures|unknown_outputs) = [0-9]+$' "$out/logic.log"
