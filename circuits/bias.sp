.include devices.sp

.subckt bias vref bias_ctle bias_interp vdd vss

* error amplifier, pmos pair for a 0.2 v reference
* its tail copies the reference current, so the mirror keeps the second stage's current density
* at every corner and passive spread. The resistor only starts the loop. The pair and mirror
* are four times the size their current needs, because their offset sets the ctle current
xptail tail gate vdd vdd plvt nfin=8 $ half the reference, 5 ua a fin in the mirror
rtail vdd tail {200k*rscale} $ start-up, about 1 ua
xpref mirror vref tail vdd pslvt nfin=8 $ low threshold keeps the tail above 0.4 v
xpfb amp sense tail vdd pslvt nfin=8 $ matches the reference side
xnmirror mirror mirror vss vss nslvt nfin=4 $ low threshold leaves the pair 0.15 v of drain
xnamp amp mirror vss vss nslvt nfin=4 $ mirror output

* second stage into a pmos diode
* the amplifier output then sits at an nmos gate voltage like its mirror diode, and the two move
* together with current, process and temperature, which keeps the offset within 2% of vref
xndrive gate amp vss vss nslvt nfin=4 $ 20 ua, the mirror's current density
xpdiode gate gate vdd vdd plvt nfin=4 $ a quarter of the reference source
camp amp vss {200f*cscale} $ dominant pole of the loop, scaled with the amplifier's current

* reference current vref/r
* the level resistor lifts the reference drain to the ctle copy's drain (0.35 v), because at
* 0.2 v the copy ran 12% short at ss_cold through channel-length modulation. The copies run 80 ua
* in 16 fins, because at 5 ua a fin only the fin count lowers their current mismatch
xpsource reference gate vdd vdd plvt nfin=16 $ 80 ua at about 5 ua a fin
rreference_level reference sense {1.875k*rscale} $ 0.15 v at 80 ua
rsense sense vss {2.5k*rscale}

* ctle tail reference
* the tail replica sits under a replica of the input pair, whose gate is held at the ctle input
* common mode, so its drain follows the tail node over the corners
xpctle bias_ctle gate vdd vdd plvt nfin=16 $ copies the reference current
xnpair bias_ctle common tail_drain vss nslvt nfin=24 $ a fifth of the 120-fin input pair
xnctle tail_drain bias_ctle vss vss nlvt nfin=16 $ 5 ua a fin, tails mirror 5 to 1
cctle_filter bias_ctle vss {200f*cscale}
* the stack's inner nodes carry 50 ff, because with wire load alone the lane's transient stopped
* with 'timestep too small' at tt and ss_cold
cdrain_filter tail_drain vss {50f*cscale}
common_filter common vss {50f*cscale}

* input common mode
* a divider of the termination's centre-tap ratio, so the replica pair's gate sits at the pads'
* common mode over corners and supply with no threshold in it
rcommon_top vdd common {70k*rscale} $ twenty times rtop, 3.5 ua
rcommon_bottom common vss {130k*rscale} $ twenty times rbottom

* interpolator tail reference, level shift to a 0.2 v drain
xpinterp bias_interp gate vdd vdd plvt nfin=4 $ a quarter of the reference current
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
cw9 amp vss {0.15f*wire_scale}

.ends bias
