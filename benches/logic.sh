#!/usr/bin/env bash
# Search logic testbench under Icarus, run from the project root
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/search_tb.vvp" tests/logic/search_tb.sv rtl/search.sv
vvp -n "$out/search_tb.vvp" | tee "$out/logic.log"

if ! grep -q '^failures = ' "$out/logic.log"; then
  echo "error: the testbench printed no failure count" >&2
  exit 1
fi
