#!/usr/bin/env bash
# scratch runner: like tools/runblock but includes only given cells
deck=$1; corner=$2; vdd=${3:-}; temp=${4:-}
case $corner in
  tt)      mos=mos_tt; rc=typ; hbt=hbt_typ; v=3.3; t=27 ;;
  ss_cold) mos=mos_ss; rc=wcs; hbt=hbt_wcs; v=3.0; t=-40 ;;
  ff_hot)  mos=mos_ff; rc=bcs; hbt=hbt_bcs; v=3.6; t=85 ;;
  ttmm)    mos=mos_tt_mismatch; rc=typ_mismatch; hbt=hbt_typ; v=3.3; t=27 ;;
esac
vdd=${vdd:-$v}; temp=${temp:-$t}
lib=/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models
d=$(pwd)/r_$(basename $deck .sp)_$corner; mkdir -p $d
{ echo "* scratch"
  echo ".lib $lib/cornerMOShv.lib $mos"
  echo ".lib $lib/cornerRES.lib res_$rc"
  echo ".lib $lib/cornerCAP.lib cap_${rc%_mismatch}"
  echo ".temp $temp"; echo ".param vdd=$vdd"
  [ -f /work/main/build/alc.spice ] && echo ".include /work/main/build/alc.spice"
  sed 1d $deck; echo ".end"; } > $d/run.sp
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit $d/
cd $d && PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk ngspice -b run.sp > run.log 2>&1
grep -E '^[A-Za-z_][A-Za-z0-9_.]* = ' run.log; echo "log $d/run.log"
