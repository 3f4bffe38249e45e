#!/usr/bin/env bash
# Pixel voltage sweep on the extracted core, after make all: bash scripts/pixel_sweep.sh POINTS [DOC]
# Each line of POINTS is: corner cfd_add_f vrsl_v ctg_add_f vrst_v vtgh_v icol_delta_a.
# One ngspice run a point, JOBS at a time. The table goes to build/pixel_sweep/table.md and, with DOC,
# between the sweep table markers of DOC.
set -euo pipefail
cd "$(dirname "$0")/.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
JOBS=${JOBS:-6}
points=$1
doc=${2:-}
kit=$PDK_ROOT/sky130A/libs.tech/combined
out=build/pixel_sweep
mkdir -p $out

# corner headers: process, supply, temperature, resistors and capacitors
header() {
  local process=$1 vdd=$2 temp=$3 rescap=$4 res=$5 cap=$6
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_$process continuous/parameters_res_$res continuous/parameters_cap_$cap \
           continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
           continuous/models_resistors continuous/models_capacitors corners/$process \
           corners/$process/specialized_cells rescap/$rescap rescap/${rescap}__lin; do
    echo ".include $kit/$f.spice"
  done
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}
header tt 1.8 27 res_typical__cap_typical nom nom > $out/tt.spice
header ss 1.62 0 res_high__cap_high high high > $out/ss_cold.spice
header ss 1.62 70 res_high__cap_high high high > $out/ss_hot.spice
header ff 1.98 0 res_low__cap_low low low > $out/ff_cold.spice
header ff 1.98 70 res_low__cap_low low low > $out/ff_hot.spice

# the extracted core and the schematic cells around it, as subcircuits
{
  sed -n '/^.subckt sky130_fd_sc_hd__inv_1 /,/^.ends/p' $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  for cell in rowdrv tgdrv colsrc; do
    sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' build/xschem/$cell.spice
  done
  cat build/extracted/core_pinned.spice
} > $out/cells.spice

# ngspice reads .spiceinit from the run's folder: the same settings as signoff's runs
printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $out/spiceinit

run_point() {
  local corner=$1 cfd=$2 vrsl=$3 ctg=$4 vrst=$5 vtgh=$6 icol=$7
  local name="${corner}_${cfd}_${vrsl}_${ctg}_${vrst}_${vtgh}_${icol}"
  local dir=$out/points/$name
  mkdir -p $dir
  cp $out/$corner.spice $dir/corner.spice
  cp $out/spiceinit $dir/.spiceinit
  ln -sf ../../cells.spice $dir/cells.spice
  echo ".param cfd_add=$cfd vrsl=$vrsl ctg_add=$ctg vrst=$vrst vtgh=$vtgh icol_delta=$icol" > $dir/point.spice
  cp benches/pixel_sweep.sp $dir/run.sp
  (cd $dir && ngspice -b run.sp > run.log 2>&1) || true
  local figures
  figures=$(grep "^point " $dir/run.log | tail -1 | cut -d' ' -f2-)
  if [ -z "$figures" ]; then
    echo "| $corner | $cfd | $vrsl | $ctg | $vrst | $vtgh | $icol | run failed, see $dir/run.log |"
  else
    echo "| $corner | $cfd | $vrsl | $ctg | $vrst | $vtgh | $icol | $(echo $figures | sed 's/ / | /g') |"
  fi
}
export -f run_point
export out

{
  echo "| corner | C_FD added (F) | VRSL (V) | TG load added (F) | VRST (V) | VTGH (V) | I_COL taken (A) | error (%) | lag (%) | source margin (mV) | FD rest (V) | FD lowest (V) | TG lift (V) | k (uV/e-) | k change 1 us later (%) | settling, 400 e- (mV) | COL max (V) | RST low (V) |"
  echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
  grep -v '^\s*\(#\|$\)' "$points" | xargs -P "$JOBS" -L 1 bash -c 'run_point "$@"' _ | sort -t'|' -k2,2 -k3,3g -k4,4g -k5,5g -k6,6g -k7,7g -k8,8g
} > $out/table.md
bash scripts/doc_table.sh $out/table.md "pixel sweep" scripts/pixel_sweep.sh "$doc"
