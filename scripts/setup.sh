#!/usr/bin/env bash
# setup.sh -- make setup: the project's set-up on a machine of this image
# (the first step of .ci/run).
#   1. installs what scripts/packages.txt lists and is not there yet
#      (apt-get / pip; idempotent: an installed package is left alone)
#   2. checks each tool of scripts/tools.txt: on PATH, and its version at
#      least the one the project is tested with
#   3. checks the process kit (PDK_ROOT) and OpenROAD-flow-scripts (FLOW_HOME)
# Stops at the end with exit 1 and one line per missing or old tool naming it.
# Writes nothing to HOME (pip runs with --no-cache-dir).
# ANVIL_TOOLS / ANVIL_PACKAGES name other lists (the tests plant faults so).
set -uo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
tools="${ANVIL_TOOLS:-$root/scripts/tools.txt}"
packages="${ANVIL_PACKAGES:-$root/scripts/packages.txt}"
bad=0
say() { echo "setup: $*"; }

# --- 1. packages ------------------------------------------------------------
n=0
while read -r kind name rest; do
  case "$kind" in ''|'#'*) continue ;; esac
  n=$((n + 1))
  case "$kind" in
    apt)
      if dpkg-query -W -f='${Status}' "$name" 2>/dev/null | grep -q "install ok installed"; then
        say "apt $name: installed"
      elif apt-get install -y "$name" >/dev/null 2>&1; then
        say "apt $name: installed now"
      else
        say "apt $name: MISSING (apt-get install -y $name failed)"; bad=1
      fi ;;
    pip)
      base="${name%%[=<>]*}"
      if python3 -m pip show "$base" >/dev/null 2>&1; then
        say "pip $base: installed"
      elif python3 -m pip install --no-cache-dir "$name" >/dev/null 2>&1; then
        say "pip $name: installed now"
      else
        say "pip $name: MISSING (python3 -m pip install $name failed)"; bad=1
      fi ;;
    *) say "$packages: unknown package kind '$kind' (apt or pip)"; bad=1 ;;
  esac
done < "$packages"
[ "$n" -eq 0 ] && say "packages: none beyond the image ($packages)"

# --- 2. tools ---------------------------------------------------------------
vercmp_ge() { [ "$(printf '%s\n%s\n' "$2" "$1" | sort -V | head -n 1)" = "$2" ]; }
trim() { sed -e 's/^[[:space:]]*//' -e 's/[[:space:]]*$//'; }
while IFS='|' read -r name cmd re min; do
  name="$(printf '%s' "$name" | trim)"
  case "$name" in ''|'#'*) continue ;; esac
  cmd="$(printf '%s' "$cmd" | trim)"
  re="$(printf '%s' "$re" | trim)"
  min="$(printf '%s' "$min" | trim)"
  exe="${cmd%% *}"
  if ! command -v "$exe" >/dev/null 2>&1; then
    say "$name: MISSING ($exe not on PATH; need $name >= $min)"; bad=1; continue
  fi
  out="$(bash -c "$cmd" </dev/null 2>&1 | head -n 5)"
  # the version: the numbers of the text the pattern matches, joined by dots
  m="$(printf '%s\n' "$out" | grep -oE -m 1 "$re" | head -n 1)"
  ver="$(printf '%s' "$m" | grep -oE '[0-9]+' | paste -sd. -)"
  if [ -z "$ver" ]; then
    say "$name: no version in the output of '$cmd' (want /$re/): $(printf '%s' "$out" | head -n 1)"; bad=1
  elif vercmp_ge "$ver" "$min"; then
    say "$name $ver (>= $min)"
  else
    say "$name: TOO OLD ($ver; need >= $min)"; bad=1
  fi
done < "$tools"

# --- 3. the kit and the flow ----------------------------------------------------
pdk="${PDK_ROOT:-/opt/pdk}"
for f in sky130A/libs.tech/magic/sky130A.magicrc sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
         sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds sky130A/libs.tech/ngspice/sky130.lib.spice; do
  if [ ! -f "$pdk/$f" ]; then say "PDK_ROOT=$pdk: MISSING $f (the sky130A kit)"; bad=1; fi
done
flow="${FLOW_HOME:-}"
if [ -z "$flow" ] || [ ! -f "$flow/platforms/sky130hd/config.mk" ]; then
  say "FLOW_HOME=${flow:-(unset)}: MISSING platforms/sky130hd/config.mk (OpenROAD-flow-scripts)"; bad=1
fi
if [ "$bad" -ne 0 ]; then
  say "FAILED: install or fix what is named above"
  exit 1
fi
say "ok: PDK_ROOT=$pdk, FLOW_HOME=$flow"
