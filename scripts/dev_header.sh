#!/usr/bin/env bash
# Model header for hand runs of block decks, as signoff lays it out: dev_header.sh tt|ss|ff > FILE
set -eu
corner=${1:?corner}
kit=${PDK_ROOT:?}/sky130A/libs.tech/combined
case $corner in
  tt) fet=tt; rc=typical; p=nom; vdd=1.8; temp=27 ;;
  ss) fet=ss; rc=high; p=high; vdd=1.71; temp=125 ;;
  ff) fet=ff; rc=low; p=low; vdd=1.89; temp=-40 ;;
  *) echo "unknown corner $corner" >&2; exit 1 ;;
esac
cat <<HDR
* $corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$fet.spice
.include $kit/continuous/parameters_res_$p.spice
.include $kit/continuous/parameters_cap_$p.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$fet.spice
.include $kit/corners/$fet/specialized_cells.spice
.include $kit/rescap/res_${rc}__cap_${rc}.spice
.include $kit/rescap/res_${rc}__cap_${rc}__lin.spice
.option seed=1
.temp $temp
.param vdd=$vdd
HDR
