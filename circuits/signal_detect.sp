.include devices.sp
.subckt signal_detect inp inn detect vdd vss

* two differential gain stages with resistor loads
* each pair stays near linear over the data swing, so the common mode of its outputs holds with
* data. The second stage is ac coupled, because the first stage's offset times its gain would
* leave the second at one rail
xfirstp firstn inp firstcommon vss nlvt nfin=4 $ four fins for a lower offset than xsecondp
xfirstn firstp inn firstcommon vss nlvt nfin=4 $ matched to xfirstp
rfirstp vdd firstp {100k*rscale}
rfirstn vdd firstn {100k*rscale}
rfirstcommon firstcommon vss {40k*rscale}
rmiddlep firstp middle {1meg*rscale}
rmiddlen firstn middle {1meg*rscale}
ccouplep firstp gatep {20f*cscale}
ccouplen firstn gaten {20f*cscale}
rgatep middle gatep {2meg*rscale}
rgaten middle gaten {2meg*rscale}
xsecondp ampn gatep secondcommon vss nlvt nfin=2 $ its offset is removed by the coupling below
xsecondn ampp gaten secondcommon vss nlvt nfin=2 $ matched to xsecondp
rsecondp vdd ampp {150k*rscale}
rsecondn vdd ampn {150k*rscale}
rsecondcommon secondcommon vss {40k*rscale}

* second stage outputs, ac coupled onto one bias at their common mode
* the followers below then see the signal only, without the second stage's offset, which would
* otherwise leave the peak on one side and lose the small swings
rcommonp ampp outcommon {1meg*rscale}
rcommonn ampn outcommon {1meg*rscale}
cpeakp ampp peakgatep {20f*cscale}
cpeakn ampn peakgaten {20f*cscale}
rpeakp outcommon peakgatep {2meg*rscale}
rpeakn outcommon peakgaten {2meg*rscale}

* peak of the signal against a follower on the common mode
* slvt at a low current keeps the followers under threshold, where their shared source follows
* the higher gate; the comparator reads the peak through a divider, whose drop is the threshold
xrectp vdd peakgatep peak vss nslvt nfin=4 $ matched to xref
xrectn vdd peakgaten peak vss nslvt nfin=4 $ matched to xref
rpeak peak rect {26k*rscale}
rrect rect vss {74k*rscale}
cpeak peak vss {30f*cscale}
xref vdd outcommon ref vss nslvt nfin=8 $ the two rect followers in one
rref ref vss {100k*rscale}
cref ref vss {2f*cscale}

* hysteresis: once asserted, more current in the reference lowers the release level
xhold ref detect hold vss nlvt nfin=1 $ switch only
rhold hold vss {60k*rscale}

* comparator, high when the peak stands above the reference
rtail vdd tail {30k*rscale}
xcomparerect mirror rect tail vdd pslvt nfin=8 $ offset under a fifth of the divider drop
xcompareref compared ref tail vdd pslvt nfin=8 $ matched to xcomparerect
xmirrorin mirror mirror vss vss nslvt nfin=4 $ mirror
xmirrorout compared mirror vss vss nslvt nfin=4 $ matched to xmirrorin

* output
xbuffern detectb compared vss vss nslvt nfin=2 $ with xbufferp, a trip point near 0.25 V, under the comparator's output high
xbufferp detectb compared vdd vdd prvt nfin=1 $ minimum
xoutn detect detectb vss vss nlvt nfin=1 $ aligner wire and a synchroniser
xoutp detect detectb vdd vdd plvt nfin=1 $ matched to xoutn

* wire loads
cw1 firstp vss {0.15f*wire_scale}
cw2 firstn vss {0.15f*wire_scale}
cw3 firstcommon vss {0.15f*wire_scale}
cw4 middle vss {0.15f*wire_scale}
cw5 gatep vss {0.15f*wire_scale}
cw6 gaten vss {0.15f*wire_scale}
cw7 secondcommon vss {0.15f*wire_scale}
cw8 ampp vss {0.15f*wire_scale}
cw9 ampn vss {0.15f*wire_scale}
cw10 outcommon vss {0.15f*wire_scale}
cw11 peakgatep vss {0.15f*wire_scale}
cw12 peakgaten vss {0.15f*wire_scale}
cw13 peak vss {0.15f*wire_scale}
cw14 rect vss {0.15f*wire_scale}
cw15 tail vss {0.15f*wire_scale}
cw16 mirror vss {0.15f*wire_scale}
cw17 compared vss {0.15f*wire_scale}
cw18 detectb vss {0.15f*wire_scale}
cw19 hold vss {0.15f*wire_scale}
cw20 ref vss {0.15f*wire_scale}

.ends signal_detect
