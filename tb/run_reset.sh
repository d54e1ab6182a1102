#!/usr/bin/env bash
# sar8 back end reset test in Icarus
set -euo pipefail
out="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/sar8_backend.sv tb/sar8_backend_reset_tb.sv
vvp -n "$out/reset.vvp"
