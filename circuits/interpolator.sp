.include devices.sp
.subckt interpolator ap an bp bn outp outn bias vdd vss

* input edge shaping
* each input is divided toward vdd and low-passed twice, so the pair gates sit near 0.5 v
* with about 30 ps edges, and two inputs a step or two apart still add linearly
r1ap ap map {8k*rscale}
r2ap map vdd {12k*rscale}
c1ap map vss {2f*cscale}
r3ap map gap {5k*rscale}
c2ap gap vss {2f*cscale}

r1an an man {8k*rscale}
r2an man vdd {12k*rscale}
c1an man vss {2f*cscale}
r3an man gan {5k*rscale}
c2an gan vss {2f*cscale}

r1bp bp mbp {8k*rscale}
r2bp mbp vdd {12k*rscale}
c1bp mbp vss {2f*cscale}
r3bp mbp gbp {5k*rscale}
c2bp gbp vss {2f*cscale}

r1bn bn mbn {8k*rscale}
r2bn mbn vdd {12k*rscale}
c1bn mbn vss {2f*cscale}
r3bn mbn gbn {5k*rscale}
c2bn gbn vss {2f*cscale}

* shared load
rloadp vdd outp {2.2k*rscale}
rloadn vdd outn {2.2k*rscale}

* pairs
xpa outn gap taila vss nslvt nfin=6 $ low threshold keeps the tail out of triode
xna outp gan taila vss nslvt nfin=6 $ matched to xpa
xpb outn gbp tailb vss nslvt nfin=6 $ same as pair a, equal weights
xnb outp gbn tailb vss nslvt nfin=6 $ matched to xpb

* tails
xtaila taila bias vss vss nlvt nfin=14 $ 140 ua from the 10 ua a fin reference diode
xtailb tailb bias vss vss nlvt nfin=14 $ same as xtaila, equal weights

* wire loads
cw1 map vss {0.15f*wire_scale}
cw2 man vss {0.15f*wire_scale}
cw3 mbp vss {0.15f*wire_scale}
cw4 mbn vss {0.15f*wire_scale}
cw5 gap vss {0.15f*wire_scale}
cw6 gan vss {0.15f*wire_scale}
cw7 gbp vss {0.15f*wire_scale}
cw8 gbn vss {0.15f*wire_scale}
cw9 taila vss {0.15f*wire_scale}
cw10 tailb vss {0.15f*wire_scale}

.ends interpolator
