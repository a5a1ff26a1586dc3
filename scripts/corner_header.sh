#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# corner_header.sh -- SKY130 model includes for one corner
# ------------------------------------------------------------------------------
# usage: corner_header.sh tt|ss|ff|ssc|ffh|ssl|ffp [vdd] [temp] > corner.spice
# ssc (slow, cold), ffh (fast, hot at low supply), ssl (slow transistors, low
# passives) and ffp (fast transistors, high passives) are the crossing checks
# run outside CI.
set -euo pipefail
corner=${1:?corner}
combined=${PDK_ROOT:?PDK_ROOT must name the kit folder}/${PDK:-sky130A}/libs.tech/combined

case $corner in
  tt)  process=tt; rescap=res_typical__cap_typical; vdd=1.80; temp=25  ;;
  ss)  process=ss; rescap=res_high__cap_high;       vdd=1.71; temp=125 ;;
  ff)  process=ff; rescap=res_low__cap_low;         vdd=1.89; temp=-40 ;;
  ssc) process=ss; rescap=res_high__cap_high;       vdd=1.71; temp=-40 ;;
  ffh) process=ff; rescap=res_low__cap_low;         vdd=1.71; temp=125 ;;
  ssl) process=ss; rescap=res_low__cap_low;         vdd=1.71; temp=125 ;;
  ffp) process=ff; rescap=res_high__cap_high;       vdd=1.89; temp=-40 ;;
  *) echo "corner_header.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
vdd=${2:-$vdd}
temp=${3:-$temp}

case $rescap in
  res_typical*) res=nom; cap=nom ;;
  res_high*)    res=high; cap=high ;;
  res_low*)     res=low; cap=low ;;
esac

cat <<HEADER
* $corner: process $process, vdd $vdd V, $temp C, res $res, cap $cap
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $combined/continuous/parameters_fet_$process.spice
.include $combined/continuous/parameters_res_$res.spice
.include $combined/continuous/parameters_cap_$cap.spice
.include $combined/continuous/models_global.spice
.include $combined/continuous/models_fet.spice
.include $combined/continuous/models_bjt.spice
.include $combined/continuous/models_diodes.spice
.include $combined/continuous/models_resistors.spice
.include $combined/continuous/models_capacitors.spice
.include $combined/corners/$process.spice
.include $combined/corners/$process/specialized_cells.spice
.include $combined/rescap/$rescap.spice
.include $combined/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HEADER
