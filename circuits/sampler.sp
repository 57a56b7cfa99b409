.include devices.sp

.subckt sampler inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* strongarm core
xtail tail clk vss vss nslvt nfin=20 $ fast integration keeps the aperture under 0.03 UI at ss
xinp da inp tail vss nslvt nfin=8 $ 5 mV pair offset sigma, trim covers 8 sigma
xinn db inn tail vss nslvt nfin=8 $ 5 mV pair offset sigma, trim covers 8 sigma
xna la lb da vss nlvt nfin=2 $ regeneration, tau near 4 ps
xnb lb la db vss nlvt nfin=2 $ regeneration, tau near 4 ps
xpa la lb vdd vdd plvt nfin=2 $ regeneration, tau near 4 ps
xpb lb la vdd vdd plvt nfin=2 $ regeneration, tau near 4 ps
xrla la clk vdd vdd plvt nfin=1 $ resets 1 fF within the low half period
xrlb lb clk vdd vdd plvt nfin=1 $ resets 1 fF within the low half period
xrda da clk vdd vdd plvt nfin=1 $ clears the pair drains so no decision is remembered
xrdb db clk vdd vdd plvt nfin=1 $ clears the pair drains so no decision is remembered

* trim pair
xtrp da vtp tail vss nlvt nfin=2 $ two fins against eight give about 2 mV a step
xtrn db vtn tail vss nlvt nfin=2 $ two fins against eight give about 2 mV a step

* output buffers
* the latch must not load la and lb directly, because its gate load depends on the held state
* and gave tens of mV of hysteresis.
xbap ia la vdd vdd plvt nfin=1 $ minimum load on the regeneration node
xban ia la vss vss nlvt nfin=1 $ minimum load on the regeneration node
xbbp ib lb vdd vdd plvt nfin=1 $ minimum load on the regeneration node
xbbn ib lb vss vss nlvt nfin=1 $ minimum load on the regeneration node
xcap sa ia vdd vdd plvt nfin=2 $ fanout of two into the latch
xcan sa ia vss vss nlvt nfin=2 $ fanout of two into the latch
xcbp sb ib vdd vdd plvt nfin=2 $ fanout of two into the latch
xcbn sb ib vss vss nlvt nfin=2 $ fanout of two into the latch

* nand sr latch
xsq1 q sa vdd vdd plvt nfin=2 $ one pull-up sets q, drives the demux input
xsq2 q qb vdd vdd plvt nfin=1 $ hold
xsq3 q sa nq vss nlvt nfin=2 $ series pull-down
xsq4 nq qb vss vss nlvt nfin=2 $ series pull-down
xsq5 q ib vss vss nlvt nfin=2 $ direct clear, q falls as fast as it rises
xsb1 qb sb vdd vdd plvt nfin=2 $ same as the q side
xsb2 qb q vdd vdd plvt nfin=1 $ hold
xsb3 qb sb nb vss nlvt nfin=2 $ series pull-down
xsb4 nb q vss vss nlvt nfin=2 $ series pull-down
xsb5 qb ia vss vss nlvt nfin=2 $ direct clear, same as the q side

* trim bit drivers
xd5p t5n trim5 vdd vdd plvt nfin=2 $ ron under 3% of 2R, upper bits
xd5n t5n trim5 vss vss nlvt nfin=2 $ ron under 3% of 2R, upper bits
xe5p t5 t5n vdd vdd plvt nfin=2 $ ron under 3% of 2R, upper bits
xe5n t5 t5n vss vss nlvt nfin=2 $ ron under 3% of 2R, upper bits
xd4p t4n trim4 vdd vdd plvt nfin=2 $ ron under 3% of 2R, upper bits
xd4n t4n trim4 vss vss nlvt nfin=2 $ ron under 3% of 2R, upper bits
xe4p t4 t4n vdd vdd plvt nfin=2 $ ron under 3% of 2R, upper bits
xe4n t4 t4n vss vss nlvt nfin=2 $ ron under 3% of 2R, upper bits
xd3p t3n trim3 vdd vdd plvt nfin=1 $ ron under 5% of 2R
xd3n t3n trim3 vss vss nlvt nfin=1 $ ron under 5% of 2R
xe3p t3 t3n vdd vdd plvt nfin=1 $ ron under 5% of 2R
xe3n t3 t3n vss vss nlvt nfin=1 $ ron under 5% of 2R
xd2p t2n trim2 vdd vdd plvt nfin=1 $ ron under 5% of 2R
xd2n t2n trim2 vss vss nlvt nfin=1 $ ron under 5% of 2R
xe2p t2 t2n vdd vdd plvt nfin=1 $ ron under 5% of 2R
xe2n t2 t2n vss vss nlvt nfin=1 $ ron under 5% of 2R
xd1p t1n trim1 vdd vdd plvt nfin=1 $ ron under 5% of 2R
xd1n t1n trim1 vss vss nlvt nfin=1 $ ron under 5% of 2R
xe1p t1 t1n vdd vdd plvt nfin=1 $ ron under 5% of 2R
xe1n t1 t1n vss vss nlvt nfin=1 $ ron under 5% of 2R
xd0p t0n trim0 vdd vdd plvt nfin=1 $ ron under 5% of 2R
xd0n t0n trim0 vss vss nlvt nfin=1 $ ron under 5% of 2R
xe0p t0 t0n vdd vdd plvt nfin=1 $ ron under 5% of 2R
xe0n t0 t0n vss vss nlvt nfin=1 $ ron under 5% of 2R

* trim ladders
* the sign bit enters each ladder inverted, so the two's complement code maps monotonically onto vtp - vtn.
rlp0 t0 lp0 {100k*rscale}
rlp1 t1 lp1 {100k*rscale}
rlp2 t2 lp2 {100k*rscale}
rlp3 t3 lp3 {100k*rscale}
rlp4 t4 lp4 {100k*rscale}
rlp5 t5n vtp {100k*rscale}
rsp0 lp0 lp1 {50k*rscale}
rsp1 lp1 lp2 {50k*rscale}
rsp2 lp2 lp3 {50k*rscale}
rsp3 lp3 lp4 {50k*rscale}
rsp4 lp4 vtp {50k*rscale}
rtp lp0 vss {100k*rscale}

rln0 t0n ln0 {100k*rscale}
rln1 t1n ln1 {100k*rscale}
rln2 t2n ln2 {100k*rscale}
rln3 t3n ln3 {100k*rscale}
rln4 t4n ln4 {100k*rscale}
rln5 t5 vtn {100k*rscale}
rsn0 ln0 ln1 {50k*rscale}
rsn1 ln1 ln2 {50k*rscale}
rsn2 ln2 ln3 {50k*rscale}
rsn3 ln3 ln4 {50k*rscale}
rsn4 ln4 vtn {50k*rscale}
rtn ln0 vss {100k*rscale}

* ladder output divider and kickback filter
* the divider lifts the trim-pair gates to about 0.46 V, where the pair works in strong inversion
* and the code steps stay within 10% of each other over the range.
rup vtp vdd {60k*rscale}
run vtn vdd {60k*rscale}
rdp vtp vss {300k*rscale}
rdn vtn vss {300k*rscale}
cfp vtp vss {5f*cscale}
cfn vtn vss {5f*cscale}

* wire loads
cw1 tail vss {0.15f*wire_scale}
cw2 da vss {0.15f*wire_scale}
cw3 db vss {0.15f*wire_scale}
cw4 la vss {0.15f*wire_scale}
cw5 lb vss {0.15f*wire_scale}
cw6 ia vss {0.15f*wire_scale}
cw7 ib vss {0.15f*wire_scale}
cw8 nq vss {0.15f*wire_scale}
cw9 nb vss {0.15f*wire_scale}
cw10 vtp vss {0.15f*wire_scale}
cw11 vtn vss {0.15f*wire_scale}
cw12 t0 vss {0.15f*wire_scale}
cw13 t1 vss {0.15f*wire_scale}
cw14 t2 vss {0.15f*wire_scale}
cw15 t3 vss {0.15f*wire_scale}
cw16 t4 vss {0.15f*wire_scale}
cw17 t5 vss {0.15f*wire_scale}
cw18 t0n vss {0.15f*wire_scale}
cw19 t1n vss {0.15f*wire_scale}
cw20 t2n vss {0.15f*wire_scale}
cw21 t3n vss {0.15f*wire_scale}
cw22 t4n vss {0.15f*wire_scale}
cw23 t5n vss {0.15f*wire_scale}
cw24 lp0 vss {0.15f*wire_scale}
cw25 lp1 vss {0.15f*wire_scale}
cw26 lp2 vss {0.15f*wire_scale}
cw27 lp3 vss {0.15f*wire_scale}
cw28 lp4 vss {0.15f*wire_scale}
cw29 ln0 vss {0.15f*wire_scale}
cw30 ln1 vss {0.15f*wire_scale}
cw31 ln2 vss {0.15f*wire_scale}
cw32 ln3 vss {0.15f*wire_scale}
cw33 ln4 vss {0.15f*wire_scale}
cw34 sa vss {0.15f*wire_scale}
cw35 sb vss {0.15f*wire_scale}

.ends sampler
