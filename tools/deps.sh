#!/usr/bin/env bash
set -euo pipefail
need=()
command -v tclsh >/dev/null || need+=(tcl)
command -v rsync >/dev/null || need+=(rsync)
echo 'package require math::complexnumbers' | tclsh >/dev/null 2>&1 || need+=(tcllib)
command -v make >/dev/null || need+=(make)
command -v jq >/dev/null || need+=(jq)
echo 'package require tcltest 2' | tclsh >/dev/null 2>&1 || need+=(tcl)
if [ ${#need[@]} -gt 0 ]; then
  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need[@]}"
fi
for t in ngspice xschem klayout signoff; do
  command -v $t >/dev/null || { echo "deps: $t is missing; it comes with the machine image" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "deps: the ihp-sg13g2 kit is missing under PDK_ROOT" >&2; exit 1; }
