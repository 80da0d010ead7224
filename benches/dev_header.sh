#!/bin/sh
# Corner header for block benches run by hand, in the form signoff writes to $SIGNOFF_HEADER.
# Usage: benches/dev_header.sh CORNER > header.spice   (CORNER: tt ss_hot ss_cold ff_cold)
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case "$1" in
  tt)      p=tt; r=typ; t=27;  v=1.2;  cc=100e-15 ;;
  ss_hot)  p=ss; r=wcs; t=125; v=1.14; cc=90e-15 ;;
  ss_cold) p=ss; r=wcs; t=-40; v=1.14; cc=90e-15 ;;
  ff_cold) p=ff; r=bcs; t=-40; v=1.26; cc=110e-15 ;;
  *) echo "unknown corner: $1" >&2; exit 2 ;;
esac
cat <<EOT
* $1
.lib $m/cornerMOSlv.lib mos_$p
.lib $m/cornerMOShv.lib mos_$p
.lib $m/cornerRES.lib res_$r
.lib $m/cornerCAP.lib cap_$r
.lib $m/cornerHBT.lib hbt_$r
.lib $m/cornerDIO.lib dio_$p
.temp $t
.param vdd=$v
.param bond_cc=$cc
EOT
