.include devices.sp

* rref takes the bench reference resistor (800 ohm, 16 times a 50 ohm leg) from vdd
* swap low: cmp high when the replica leg is above the reference, so the code is too high
* swap high: the comparator inputs are exchanged and cmp high means the replica is below the reference
* enable low turns off the replica current and the comparator bias and parks cmp high
.subckt term_cal rref term4 term3 term2 term1 term0 swap enable cmp vdd vss

* replica leg, one rx_term leg at 16 times the resistance
* each switch is the half of a termination switch that lies on the leg's side of the virtual ground
rfix rref tap {1066.7*rscale} $ 16 times the fixed leg
rseg4 rref s4 {2380.8*rscale} $ 16 times each segment resistor
xsw4 s4 term4 tap vdd pslvt nfin=16 $ twice 128 fins, over 16
rseg3 rref s3 {4761.6*rscale}
xsw3 s3 term3 tap vdd pslvt nfin=8 $ twice 64 fins, over 16
rseg2 rref s2 {9523.2*rscale}
xsw2 s2 term2 tap vdd pslvt nfin=4 $ twice 32 fins, over 16
rseg1 rref s1 {19046.4*rscale}
xsw1 s1 term1 tap vdd pslvt nfin=2 $ twice 16 fins, over 16
rseg0 rref s0 {38092.8*rscale}
xsw0 s0 term0 tap vdd pslvt nfin=1 $ one fin, which limits the replica to 1:16

* tap near the termination's centre tap
* the switches then see about the gate drive that they have in rx_term
rtail tap foot {2260*rscale} $ with the foot switch (about 140 ohm) the tap sits at about 0.6 vdd
xfoot foot enable vss vss nlvt nfin=32 $ 32 fins drop about 25 mv at 180 ua

* comparison level halfway between vdd and the tap
* at balance the reference and the replica drop the same voltage, whatever the current
rhalf_top vdd half {20k*rscale} $ 7 ua, small beside the leg's 170 ua
rhalf_bottom half tap {20k*rscale} $ equal to the top, only the ratio counts

* input swap
xswap_n swapb swap vss vss nlvt nfin=1 $ drives four gates only
xswap_p swapb swap vdd vdd plvt nfin=1
xpass1n rref swapb plus vss nlvt nfin=1 $ gates carry no dc current, so minimum size
xpass1p rref swap plus vdd plvt nfin=1 $ pmos half passes the 0.55 v inputs
xpass2n half swapb minus vss nlvt nfin=1
xpass2p half swap minus vdd plvt nfin=1
xpass3n half swap plus vss nlvt nfin=1
xpass3p half swapb plus vdd plvt nfin=1
xpass4n rref swap minus vss nlvt nfin=1
xpass4p rref swapb minus vdd plvt nfin=1

* power-down
xenable_n enableb enable vss vss nlvt nfin=1 $ drives three gates only
xenable_p enableb enable vdd vdd plvt nfin=1
xbias_on biastop enableb vdd vdd plvt nfin=2 $ about 1 kohm, small beside the 20 kohm bias resistor
xbias_clamp nbias enableb vss vss nlvt nfin=1 $ holds the mirrors off
xpark second enable vdd vdd plvt nfin=1 $ parks the output high, so no gate floats

* bias
rbias biastop nbias {20k*rscale} $ about 20 ua
xnbias nbias nbias vss vss nlvt nfin=2 $ reference for the tail and the second stage

* first stage, nmos pair into a pmos mirror
* a code moves the inputs by about 1.1 mv, so the pair is wide to keep its offset near 3 codes
xtail common nbias vss vss nlvt nfin=2 $ copies the bias, 20 ua
xinp first plus common vss nlvt nfin=32 $ 32 fins for about 2 mv of threshold mismatch each
xinn mirror minus common vss nlvt nfin=32
xloadn mirror mirror vdd vdd plvt nfin=16 $ half the pair's fins, mismatch referred to the input stays below the pair's
xloadp first mirror vdd vdd plvt nfin=16

* second stage, pmos common source
xgain second first vdd vdd plvt nfin=16 $ the mirror's own density, so it sits mid-rail at balance
xsink second nbias vss vss nlvt nfin=1 $ half the tail, 10 ua

* output
xinv1n inverted second vss vss nlvt nfin=1 $ squares the second stage
xinv1p inverted second vdd vdd plvt nfin=1
xinv2n cmp inverted vss vss nlvt nfin=2 $ drives the logic input and its wire
xinv2p cmp inverted vdd vdd plvt nfin=2

* wire loads
cw1 tap vss {0.15f*wire_scale}
cw2 s4 vss {0.15f*wire_scale}
cw3 s3 vss {0.15f*wire_scale}
cw4 s2 vss {0.15f*wire_scale}
cw5 s1 vss {0.15f*wire_scale}
cw6 s0 vss {0.15f*wire_scale}
cw7 half vss {0.15f*wire_scale}
cw8 swapb vss {0.15f*wire_scale}
cw9 plus vss {0.15f*wire_scale}
cw10 minus vss {0.15f*wire_scale}
cw11 nbias vss {0.15f*wire_scale}
cw12 common vss {0.15f*wire_scale}
cw13 first vss {0.15f*wire_scale}
cw14 mirror vss {0.15f*wire_scale}
cw15 second vss {0.15f*wire_scale}
cw16 inverted vss {0.15f*wire_scale}
cw17 foot vss {0.15f*wire_scale}
cw18 enableb vss {0.15f*wire_scale}
cw19 biastop vss {0.15f*wire_scale}

.ends term_cal
