#!/usr/bin/env bash
# Control block through the stock OpenROAD flow: scripts/flow.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export TMPDIR=/tmp

# Work folders under OUTDIR, so that the flow's own tree is never written
make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  > "$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; exit 1; }
