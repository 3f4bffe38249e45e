#!/bin/bash
# Pixel voltage sweep at ss_cold: make all, then bash doc/pixel_sweep/run.sh from the project root.
# Each column source variant runs as its own ngspice job and prints one row per point.
set -euo pipefail
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/sky130A/libs.tech/combined
out=build/pixel_sweep
mkdir -p $out

# ss, 1.62 V, 0 C, resistors and capacitors high
{
  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_ss continuous/parameters_res_high continuous/parameters_cap_high \
           continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
           continuous/models_resistors continuous/models_capacitors corners/ss corners/ss/specialized_cells \
           rescap/res_high__cap_high rescap/res_high__cap_high__lin; do
    echo ".include $kit/$f.spice"
  done
  echo ".option chgtol=1e-18 trtol=1"
  echo ".temp 0"
  echo ".param vdd=1.62"
} > $out/corner.spice

# xschem writes the leaf cells as top levels
{
  sed -n '/^.subckt sky130_fd_sc_hd__inv_1 /,/^.ends/p' $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
  for cell in pixel rowdrv tgdrv ota; do
    sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' build/xschem/$cell.spice
  done
} > $out/cells.spice

for source in colsrc_four colsrc_three colsrc_three_wide; do
  sed "s/VARIANT/$source/g" doc/pixel_sweep/sweep.sp > $out/$source.sp
  (cd $out && ngspice -b $source.sp > $source.log 2>&1 && grep "^$source " $source.log) &
done
wait
