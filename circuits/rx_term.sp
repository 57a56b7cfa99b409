.include devices.sp

.subckt rx_term padp padn inp inn term4 term3 term2 term1 term0 vdd vss

* pad and esd
cpadp padp vss {200f*cscale}
cpadn padn vss {200f*cscale}
rroutep padp inp {5*rscale}
rrouten padn inn {5*rscale}

* fixed legs to the centre tap
* 133 ohm alone, the top of the range, so a resistor 20% low still reaches 100 ohm
rfixp padp cm {66.67*rscale}
rfixn padn cm {66.67*rscale}

* common-mode divider
rtop vdd cm {3.5k*rscale}
rbottom cm vss {6.5k*rscale}
cdecouple cm vss {15p*cscale} $ about 5 ohm at 2 ghz, so common-mode energy sees the fixed legs

* trim segments, a bit high opens its segment
* the switch sits at the segment midpoint, a differential virtual ground, and is 77 ohm of the msb's 375 at tt
rseg4p padp s4p {148.8*rscale}
xsw4 s4p term4 s4n vdd pslvt nfin=128 $ msb, 2.67 ms
rseg4n s4n padn {148.8*rscale}
rseg3p padp s3p {297.6*rscale}
xsw3 s3p term3 s3n vdd pslvt nfin=64 $ half the msb, resistors and fins alike
rseg3n s3n padn {297.6*rscale}
rseg2p padp s2p {595.2*rscale}
xsw2 s2p term2 s2n vdd pslvt nfin=32 $ quarter of the msb
rseg2n s2n padn {595.2*rscale}
rseg1p padp s1p {1190.4*rscale}
xsw1 s1p term1 s1n vdd pslvt nfin=16 $ eighth of the msb
rseg1n s1n padn {1190.4*rscale}
rseg0p padp s0p {2380.8*rscale}
xsw0 s0p term0 s0n vdd pslvt nfin=8 $ lsb, 0.167 ms, 1.3 to 2.2% of the total
rseg0n s0n padn {2380.8*rscale}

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
