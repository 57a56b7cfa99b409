.include devices.sp

.subckt limiter inp inn din dinb vdd vss

* ac coupling, corner near 20 mhz
* the corner sits well under the prbs7 run rate to keep droop under a 7-bit run small
ccouplep inp gatep {50f*cscale}
ccouplen inn gaten {50f*cscale}

* self-biased first stage
rfeedp gatep firstp {1meg*rscale}
xfirstpn firstp gatep vss vss nslvt nfin=3 $ about 2 ff seen by the ctle
xfirstpp firstp gatep vdd vdd pslvt nfin=4 $ near equal drive at the trip point
rfeedn gaten firstn {1meg*rscale}
xfirstnn firstn gaten vss vss nslvt nfin=3 $ about 2 ff seen by the ctle
xfirstnp firstn gaten vdd vdd pslvt nfin=4 $ near equal drive at the trip point

* idle state, din low and dinb high
* the pulls shift each first-stage output by about vdd/2 times rfeed over rpull, which beats the
* stage-to-stage trip mismatch that otherwise leaves din and dinb at mid-rail or at random rails
rpullp gatep vss {15meg*rscale}
rpulln gaten vdd {15meg*rscale}

* second stage, also self-biased
rsecondp firstp secondp {100k*rscale}
xsecondpn secondp firstp vss vss nslvt nfin=6 $ fanout of two
xsecondpp secondp firstp vdd vdd pslvt nfin=8 $ fanout of two
rsecondn firstn secondn {100k*rscale}
xsecondnn secondn firstn vss vss nslvt nfin=6 $ fanout of two
xsecondnp secondn firstn vdd vdd pslvt nfin=8 $ fanout of two

* third stage
xthirdpn thirdp secondp vss vss nslvt nfin=6 $ sharpens the edge into the driver
xthirdpp thirdp secondp vdd vdd pslvt nfin=8 $ sharpens the edge into the driver
xthirdnn thirdn secondn vss vss nslvt nfin=6 $ sharpens the edge into the driver
xthirdnp thirdn secondn vdd vdd pslvt nfin=8 $ sharpens the edge into the driver

* output drivers, din follows inp
xdinn din thirdp vss vss nslvt nfin=16 $ 7 ff aligner load under 20 ps at ss
xdinp din thirdp vdd vdd pslvt nfin=22 $ 7 ff aligner load under 20 ps at ss
xdinbn dinb thirdn vss vss nslvt nfin=16 $ 7 ff aligner load under 20 ps at ss
xdinbp dinb thirdn vdd vdd pslvt nfin=22 $ 7 ff aligner load under 20 ps at ss

* wire loads
cw1 gatep vss {0.15f*wire_scale}
cw2 gaten vss {0.15f*wire_scale}
cw3 firstp vss {0.15f*wire_scale}
cw4 firstn vss {0.15f*wire_scale}
cw5 secondp vss {0.15f*wire_scale}
cw6 secondn vss {0.15f*wire_scale}
cw7 thirdp vss {0.15f*wire_scale}
cw8 thirdn vss {0.15f*wire_scale}

.ends limiter
