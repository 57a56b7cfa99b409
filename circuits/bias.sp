.include devices.sp

.subckt bias vref bias_ctle bias_interp vdd vss

* error amplifier, pmos pair for a 0.2 v reference
rtail vdd tail {50k*rscale}
xpref gate vref tail vdd pslvt nfin=2 $ low threshold keeps the tail above 0.4 v
xpfb mirror sense tail vdd pslvt nfin=2 $ matches the reference side
xnmirror mirror mirror vss vss nlvt nfin=1 $ a few microamps
xnamp gate mirror vss vss nlvt nfin=1 $ mirror output

* reference current vref/r
xpsource sense gate vdd vdd plvt nfin=4 $ 20 ua at about 5 ua a fin
rsense sense vss {10k*rscale}
ccomp gate vdd {50f*cscale}

* ctle tail reference
* the series resistor drops vref across itself, so the diode runs at the tail's low drain voltage
xpctle bias_ctle gate vdd vdd plvt nfin=4 $ copies the reference current
rctle_level bias_ctle tail_drain {10k*rscale}
xnctle tail_drain bias_ctle vss vss nlvt nfin=4 $ 5 ua a fin, tails mirror 20 to 1
cctle_filter bias_ctle vss {200f*cscale}

* interpolator tail reference, same level shift
xpinterp bias_interp gate vdd vdd plvt nfin=4 $ copies the reference current
rinterp_level bias_interp interp_drain {10k*rscale}
xninterp interp_drain bias_interp vss vss nlvt nfin=2 $ 10 ua a fin at a 0.2 v drain
cinterp_filter bias_interp vss {200f*cscale}

* wire loads
cw1 tail vss {0.15f*wire_scale}
cw2 mirror vss {0.15f*wire_scale}
cw3 sense vss {0.15f*wire_scale}
cw4 gate vss {0.15f*wire_scale}
cw5 tail_drain vss {0.15f*wire_scale}
cw6 interp_drain vss {0.15f*wire_scale}

.ends bias
