#!/bin/bash
# The codes deck at one corner with ngspice alone, so that corners run side by side while
# designing. It takes the cell netlist and model lines that signoff wrote for tt_27, so run
# `signoff sim signoff/rosc.toml codes --corner tt_27` once first.
#   doc/study/run_codes_corner.sh NAME PROCESS TEMP [nom|low|high] [DECK]
# VDD sets the supply (default 1.8). The run goes to build/study/codes/NAME.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
name=$1; process=$2; temp=$3; rc=${4:-nom}; deck=${5:-$root/benches/codes.sp}
source=$root/build/signoff/rosc.sim.codes/spec/codes/tt_27
[ -f "$source/run.sp" ] || { echo "run signoff sim signoff/rosc.toml codes --corner tt_27 first" >&2; exit 1; }
dir=$root/build/study/codes/$name
mkdir -p "$dir"
cp "$source/cells.spice" "$dir/"
case $rc in
    nom) res=nom; cap=nom; rescap=res_typical__cap_typical ;;
    low) res=low; cap=low; rescap=res_low__cap_low ;;
    high) res=high; cap=high; rescap=res_high__cap_high ;;
    *) echo "rc must be nom, low or high" >&2; exit 1 ;;
esac
kit=$PDK_ROOT/sky130A/libs.tech/combined
{
    echo "* codes at $name"
    grep '^\.param MC_\|^\.param corner_factor\|^\.param process_mc_factor\|^\.param mismatch_factor' "$source/run.sp"
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    echo ".include $kit/continuous/parameters_res_$res.spice"
    echo ".include $kit/continuous/parameters_cap_$cap.spice"
    grep '^\.include .*/continuous/models_' "$source/run.sp"
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/$rescap.spice"
    echo ".include $kit/rescap/${rescap}__lin.spice"
    grep '^\.option seed=' "$source/run.sp"
    echo ".temp $temp"
    echo ".param vdd=${VDD:-1.8}"
    echo ".include cells.spice"
    tail -n +2 "$deck" | sed "s#\$ROOT#$root#"
} > "$dir/run.sp"
cp "$root/build/signoff/rosc.sim.codes/spice/.spiceinit" "$dir/"
cd "$dir"
# sign-off's start-up lines, whose compatibility mode changes the figures
SPICE_USERINIT_DIR="$dir" ngspice -b run.sp > run.log 2>&1 || { echo "$name: ngspice failed, see $dir/run.log" >&2; exit 1; }
figure() { grep "^$1 = " run.log | awk '{printf "%.2f ", $3}'; }
echo "$name: error_pct $(figure error_pct)| step_pct $(figure step_pct)| ramp_left_mv $(figure ramp_left_mv)| reset_us $(figure reset_us)| timer_us $(figure timer_us)| delay_us $(figure delay_us)| tail_headroom_v $(figure tail_headroom_v)"
