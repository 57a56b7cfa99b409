.include devices.sp

.subckt rx_term padp padn inp inn term4 term3 term2 term1 term0 vdd vss

* pad and esd
cpadp padp vss {200f*cscale}
cpadn padn vss {200f*cscale}
rroutep padp inp {5*rscale}
rrouten padn inn {5*rscale}

* fixed legs to the centre tap
rfixp padp cm {65.5*rscale}
rfixn padn cm {65.5*rscale}

* common-mode divider
rtop vdd cm {3.5k*rscale}
rbottom cm vss {6.5k*rscale}
cdecouple cm vss {1p*cscale}

* trim segments, a bit high opens its segment
* each switch sits at the segment midpoint, a differential virtual ground, and carries about a quarter of the segment
rseg4p padp s4p {135.7*rscale}
xsw4 s4p term4 s4n vdd pslvt nfin=128 $ 80 ohm, binary with its segment
rseg4n s4n padn {135.7*rscale}
rseg3p padp s3p {271.4*rscale}
xsw3 s3p term3 s3n vdd pslvt nfin=64 $ binary with its segment
rseg3n s3n padn {271.4*rscale}
rseg2p padp s2p {542.9*rscale}
xsw2 s2p term2 s2n vdd pslvt nfin=32 $ binary with its segment
rseg2n s2n padn {542.9*rscale}
rseg1p padp s1p {1085.8*rscale}
xsw1 s1p term1 s1n vdd pslvt nfin=16 $ binary with its segment
rseg1n s1n padn {1085.8*rscale}
rseg0p padp s0p {2171.5*rscale}
xsw0 s0p term0 s0n vdd pslvt nfin=8 $ lsb, 0.36 ms a leg
rseg0n s0n padn {2171.5*rscale}

* wire loads
cw1 cm vss {0.15f*wire_scale}
cw2 s4p vss {0.15f*wire_scale}
cw3 s4n vss {0.15f*wire_scale}
cw4 s3p vss {0.15f*wire_scale}
cw5 s3n vss {0.15f*wire_scale}
cw6 s2p vss {0.15f*wire_scale}
cw7 s2n vss {0.15f*wire_scale}
cw8 s1p vss {0.15f*wire_scale}
cw9 s1n vss {0.15f*wire_scale}
cw10 s0p vss {0.15f*wire_scale}
cw11 s0n vss {0.15f*wire_scale}

.ends rx_term
