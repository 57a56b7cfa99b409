.include devices.sp

.subckt ctle inp inn cal_en outp outn bias trim1 trim0 vdd vss

* input short for offset calibration
xshort inp cal_en inn vss nslvt nfin=16 $ about 1.2 kohm, holds an idle line together

* loads, 250 mv drop at 400 ua
rloadp vdd outn {625*rscale}
rloadn vdd outp {625*rscale}

* gain and load pole
* the shunt carries no common-mode current, so it lowers the differential gain without moving the
* output common mode, and keeps the second stage further from compression
rshunt outp outn {2.5k*rscale} $ 417 ohm a side with the loads, 3.5 db under the loads alone
cloadp outn vss {30f*cscale} $ second-stage output pole near 10 ghz at tt, 7 ghz at ss
cloadn outp vss {30f*cscale} $ second-stage output pole near 10 ghz at tt, 7 ghz at ss

* degenerated pair
xinp outn inp sourcep vss nslvt nfin=120 $ 3.3 ua a fin, a low gate-source voltage keeps the tails above 0.16 v at ss_hot
xinn outp inn sourcen vss nslvt nfin=120 $ 3.3 ua a fin, a low gate-source voltage keeps the tails above 0.16 v at ss_hot
rdegen sourcep sourcen {900*rscale} $ about 7 db of boost a stage at 4 ghz
cdegen sourcep sourcen {130f*cscale} $ zero near 0.9 ghz with trim code 1

* degeneration trim, a capacitor to ground on each side
* each code step adds 65 ff across the pair, so codes 0 and 3 undo the 1.44 and 0.64 rc spread of ss and ff
ctrimp1 sourcep trimp1 {260f*cscale}
ctrimn1 sourcen trimn1 {260f*cscale}
xswitchp1 trimp1 trim1 vss vss nslvt nfin=40 $ twice bit 0
xswitchn1 trimn1 trim1 vss vss nslvt nfin=40 $ twice bit 0
ctrimp0 sourcep trimp0 {130f*cscale}
ctrimn0 sourcen trimn0 {130f*cscale}
xswitchp0 trimp0 trim0 vss vss nslvt nfin=20 $ 330 ohm at ss_hot, a quarter of the capacitor's reactance at the zero
xswitchn0 trimn0 trim0 vss vss nslvt nfin=20 $ 330 ohm at ss_hot, a quarter of the capacitor's reactance at the zero

* split tails
xtailp sourcep bias vss vss nlvt nfin=80 $ 20 times the bias replica, 400 ua
xtailn sourcen bias vss vss nlvt nfin=80 $ 20 times the bias replica, 400 ua

* wire loads
cw1 sourcep vss {0.15f*wire_scale}
cw2 sourcen vss {0.15f*wire_scale}
cw3 trimp1 vss {0.15f*wire_scale}
cw4 trimn1 vss {0.15f*wire_scale}
cw5 trimp0 vss {0.15f*wire_scale}
cw6 trimn0 vss {0.15f*wire_scale}

.ends ctle
