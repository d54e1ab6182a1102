#!/usr/bin/env bash
# sar8 set-up on a fresh machine
set -euo pipefail

# Install system packages
if ! command -v make >/dev/null 2>&1 || ! command -v rsync >/dev/null 2>&1; then
  echo "setup: installing make and rsync"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync
fi

# Install Python packages
echo "setup: installing Python packages"
python3 -m pip install -q -r "$(dirname "$0")/../requirements.txt"

# Check the tools the build calls
for tool in xschem ngspice iverilog yosys signoff; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is missing"; exit 1; }
done
mkdir -p "$HOME/.xschem"
echo "setup: done"
