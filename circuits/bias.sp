.include devices.sp

.subckt bias vref bias_ctle bias_interp vdd vss

* error amplifier, pmos pair for a 0.2 v reference
* its tail copies the reference current, so the mirror keeps the second stage's current density
* at every corner and passive spread. The resistor only starts the loop.
xptail tail gate vdd vdd plvt nfin=2 $ half the reference, 5 ua a fin in the mirror
rtail vdd tail {200k*rscale} $ start-up, about 1 ua
xpref mirror vref tail vdd pslvt nfin=2 $ low threshold keeps the tail above 0.4 v
xpfb amp sense tail vdd pslvt nfin=2 $ matches the reference side
xnmirror mirror mirror vss vss nslvt nfin=1 $ low threshold leaves the pair 0.15 v of drain
xnamp amp mirror vss vss nslvt nfin=1 $ mirror output

* second stage into a pmos diode
* the amplifier output then sits at an nmos gate voltage like its mirror diode, and the two move
* together with current, process and temperature, which keeps the offset within 2% of vref
xndrive gate amp vss vss nslvt nfin=1 $ 5 ua, the mirror's current density
xpdiode gate gate vdd vdd plvt nfin=1 $ a quarter of the reference source
camp amp vss {50f*cscale} $ dominant pole of the loop

* reference current vref/r
* the level resistor lifts the reference drain to the ctle copy's drain (0.35 v), because at
* 0.2 v the copy ran 12% short at ss_cold through channel-length modulation
xpsource reference gate vdd vdd plvt nfin=4 $ 20 ua at about 5 ua a fin
rreference_level reference sense {7.5k*rscale} $ 0.15 v at 20 ua
rsense sense vss {10k*rscale}

* ctle tail reference
* the tail replica sits under a replica of the input pair, whose gate is held at the ctle input
* common mode, so its drain follows the tail node over the corners
xpctle bias_ctle gate vdd vdd plvt nfin=4 $ copies the reference current
xnpair bias_ctle common tail_drain vss nslvt nfin=6 $ a twentieth of the 120-fin input pair
xnctle tail_drain bias_ctle vss vss nlvt nfin=4 $ 5 ua a fin, tails mirror 20 to 1
cctle_filter bias_ctle vss {200f*cscale}
* the stack's inner nodes carry 50 ff, because with wire load alone the lane's transient stopped
* with 'timestep too small' at tt and ss_cold
cdrain_filter tail_drain vss {50f*cscale}
common_filter common vss {50f*cscale}

* input common mode, one load drop under vdd
* its sink has a diode of its own, because one gated from bias_ctle closes a positive loop
* through the pair replica and latches bias_ctle at vdd
xpcommon common_diode gate vdd vdd plvt nfin=1 $ a quarter of the reference, 5 ua
xncommon_diode common_diode common_diode vss vss nlvt nfin=1 $ 5 ua a fin as in the tail replica
xncommon common common_diode vss vss nlvt nfin=1 $ mirrors the diode
rcommon vdd common {47k*rscale} $ 0.25 v at the sink's 5.3 ua

* interpolator tail reference, level shift to a 0.2 v drain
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
cw7 reference vss {0.15f*wire_scale}
cw8 common vss {0.15f*wire_scale}
cw9 common_diode vss {0.15f*wire_scale}
cw10 amp vss {0.15f*wire_scale}

.ends bias
