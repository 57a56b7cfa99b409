.include devices.sp

.subckt ctle inp inn cal_en outp outn bias vdd vss

* input short for offset calibration
xshort inp cal_en inn vss nslvt nfin=16 $ about 1.2 kohm, holds an idle line together

* loads, 250 mv drop at 400 ua
rloadp vdd outn {625*rscale}
rloadn vdd outp {625*rscale}

* degenerated pair
xinp outn inp sourcep vss nslvt nfin=64 $ about 6 ua a fin, gm/id near 11
xinn outp inn sourcen vss nslvt nfin=64 $ about 6 ua a fin, gm/id near 11
rdegen sourcep sourcen {1.4k*rscale}
cdegen sourcep sourcen {120f*cscale}

* split tails
xtailp sourcep bias vss vss nlvt nfin=80 $ 20 times the bias diode, 400 ua
xtailn sourcen bias vss vss nlvt nfin=80 $ 20 times the bias diode, 400 ua

* wire loads
cw1 sourcep vss {0.15f*wire_scale}
cw2 sourcen vss {0.15f*wire_scale}

.ends ctle
