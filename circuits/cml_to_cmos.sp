.include devices.sp
.subckt cml_to_cmos inp inn clk clkb vdd vss

* input coupling
* each inverter is held at its own trip point by a feedback resistor, so it switches at the
* mean of its input and a duty error of the incoming clock is largely removed
ccp inp gp {5f*cscale}
ccn inn gn {5f*cscale}
rfp hp gp {40k*rscale}
rfn hn gn {40k*rscale}

* dc path from the inputs
* with the clock stopped, the first-stage outputs stand about 50 mV apart, which sets the
* keepers and leaves clk and clkb at the rails instead of at the trip point. With 1 Mohm the
* keepers could still hold the opposite state at ss_cold. At 8 GHz the path carries about 1%
* of the signal current.
rdp inp gp {300k*rscale}
rdn inn gn {300k*rscale}

* self-biased first stage
xp1p hp gp vdd vdd plvt nfin=2 $ small, it idles at its trip point
xn1p hp gp vss vss nlvt nfin=2 $ matched to xp1p
xp1n hn gn vdd vdd plvt nfin=2 $ same as the inp side
xn1n hn gn vss vss nlvt nfin=2 $ matched to xp1n

* second stage
xp2p kp hp vdd vdd plvt nfin=3 $ sharpens the edge into the driver
xn2p kp hp vss vss nlvt nfin=3 $ matched to xp2p
xp2n kn hn vdd vdd plvt nfin=3 $ same as the inp side
xn2n kn hn vss vss nlvt nfin=3 $ matched to xp2n

* cross-coupled keepers hold the two sides in antiphase
xpxp kn kp vdd vdd plvt nfin=1 $ weak against the second stage
xnxp kn kp vss vss nlvt nfin=1 $ weak against the second stage
xpxn kp kn vdd vdd plvt nfin=1 $ weak against the second stage
xnxn kp kn vss vss nlvt nfin=1 $ weak against the second stage

* drivers
xp3p clkb kp vdd vdd plvt nfin=8 $ same as the clk driver, equal delay
xn3p clkb kp vss vss nlvt nfin=7 $ matched to xp3p
xp3n clk kn vdd vdd plvt nfin=8 $ sampler and divider clock, about 15 ps edges
xn3n clk kn vss vss nlvt nfin=7 $ matched to xp3n

* wire loads
cw1 gp vss {0.15f*wire_scale}
cw2 gn vss {0.15f*wire_scale}
cw3 hp vss {0.15f*wire_scale}
cw4 hn vss {0.15f*wire_scale}
cw5 kp vss {0.15f*wire_scale}
cw6 kn vss {0.15f*wire_scale}

.ends cml_to_cmos
