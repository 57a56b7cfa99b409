.include devices.sp
.subckt aligner_taken selectb7 selectb6 selectb5 selectb4 selectb3 selectb2 selectb1 selectb0
+ heldb7 heldb6 heldb5 heldb4 heldb3 heldb2 heldb1 heldb0 settling7 settling6 settling5 settling4 settling3 settling2 settling1 settling0
+ taken vdd vss

* taken: some latch holds its own rotated select and is not settling
* pairs four apart are never both selected
* the held pull-ups are high threshold, so a half-resolved select does not count, and the
* select pull-downs are strong, so a falling select stops counting before its own latch lets go
xpair0n1 pair0 selectb0 pair0f1 vss nlvt nfin=2 $ strong, see below
xpair0n2 pair0 heldb0 pair0f1 vss nlvt nfin=1 $ minimum
xpair0n3 pair0 settling0 pair0f1 vss nlvt nfin=1 $ minimum
xpair0n4 pair0f1 selectb4 vss vss nlvt nfin=2 $ as xpair0n1
xpair0n5 pair0f1 heldb4 vss vss nlvt nfin=1 $ minimum
xpair0n6 pair0f1 settling4 vss vss nlvt nfin=1 $ minimum
xpair0p1 pair0f2 selectb0 vdd vdd plvt nfin=1 $ minimum
xpair0p2 pair0f3 settling0 pair0f2 vdd plvt nfin=1 $ minimum
xpair0p3 pair0 heldb0 pair0f3 vdd prvt nfin=1 $ high threshold, see above
xpair0p4 pair0f4 selectb4 vdd vdd plvt nfin=1 $ minimum
xpair0p5 pair0f5 settling4 pair0f4 vdd plvt nfin=1 $ minimum
xpair0p6 pair0 heldb4 pair0f5 vdd prvt nfin=1 $ as xpair0p3
xpair1n1 pair1 selectb1 pair1f1 vss nlvt nfin=2 $ as xpair0n1
xpair1n2 pair1 heldb1 pair1f1 vss nlvt nfin=1 $ as xpair0n2
xpair1n3 pair1 settling1 pair1f1 vss nlvt nfin=1 $ as xpair0n2
xpair1n4 pair1f1 selectb5 vss vss nlvt nfin=2 $ as xpair0n1
xpair1n5 pair1f1 heldb5 vss vss nlvt nfin=1 $ as xpair0n2
xpair1n6 pair1f1 settling5 vss vss nlvt nfin=1 $ as xpair0n2
xpair1p1 pair1f2 selectb1 vdd vdd plvt nfin=1 $ as xpair0p1
xpair1p2 pair1f3 settling1 pair1f2 vdd plvt nfin=1 $ as xpair0p1
xpair1p3 pair1 heldb1 pair1f3 vdd prvt nfin=1 $ as xpair0p3
xpair1p4 pair1f4 selectb5 vdd vdd plvt nfin=1 $ as xpair0p1
xpair1p5 pair1f5 settling5 pair1f4 vdd plvt nfin=1 $ as xpair0p1
xpair1p6 pair1 heldb5 pair1f5 vdd prvt nfin=1 $ as xpair0p3
xpair2n1 pair2 selectb2 pair2f1 vss nlvt nfin=2 $ as xpair0n1
xpair2n2 pair2 heldb2 pair2f1 vss nlvt nfin=1 $ as xpair0n2
xpair2n3 pair2 settling2 pair2f1 vss nlvt nfin=1 $ as xpair0n2
xpair2n4 pair2f1 selectb6 vss vss nlvt nfin=2 $ as xpair0n1
xpair2n5 pair2f1 heldb6 vss vss nlvt nfin=1 $ as xpair0n2
xpair2n6 pair2f1 settling6 vss vss nlvt nfin=1 $ as xpair0n2
xpair2p1 pair2f2 selectb2 vdd vdd plvt nfin=1 $ as xpair0p1
xpair2p2 pair2f3 settling2 pair2f2 vdd plvt nfin=1 $ as xpair0p1
xpair2p3 pair2 heldb2 pair2f3 vdd prvt nfin=1 $ as xpair0p3
xpair2p4 pair2f4 selectb6 vdd vdd plvt nfin=1 $ as xpair0p1
xpair2p5 pair2f5 settling6 pair2f4 vdd plvt nfin=1 $ as xpair0p1
xpair2p6 pair2 heldb6 pair2f5 vdd prvt nfin=1 $ as xpair0p3
xpair3n1 pair3 selectb3 pair3f1 vss nlvt nfin=2 $ as xpair0n1
xpair3n2 pair3 heldb3 pair3f1 vss nlvt nfin=1 $ as xpair0n2
xpair3n3 pair3 settling3 pair3f1 vss nlvt nfin=1 $ as xpair0n2
xpair3n4 pair3f1 selectb7 vss vss nlvt nfin=2 $ as xpair0n1
xpair3n5 pair3f1 heldb7 vss vss nlvt nfin=1 $ as xpair0n2
xpair3n6 pair3f1 settling7 vss vss nlvt nfin=1 $ as xpair0n2
xpair3p1 pair3f2 selectb3 vdd vdd plvt nfin=1 $ as xpair0p1
xpair3p2 pair3f3 settling3 pair3f2 vdd plvt nfin=1 $ as xpair0p1
xpair3p3 pair3 heldb3 pair3f3 vdd prvt nfin=1 $ as xpair0p3
xpair3p4 pair3f4 selectb7 vdd vdd plvt nfin=1 $ as xpair0p1
xpair3p5 pair3f5 settling7 pair3f4 vdd plvt nfin=1 $ as xpair0p1
xpair3p6 pair3 heldb7 pair3f5 vdd prvt nfin=1 $ as xpair0p3

* any pair
xlowp1 lowf pair0 vdd vdd plvt nfin=1 $ minimum, release is not timed
xlowp2 low pair1 lowf vdd plvt nfin=1 $ minimum
xlown1 low pair0 vss vss nlvt nfin=1 $ minimum
xlown2 low pair1 vss vss nlvt nfin=1 $ minimum
xhighp1 highf pair2 vdd vdd plvt nfin=1 $ minimum
xhighp2 high pair3 highf vdd plvt nfin=1 $ minimum
xhighn1 high pair2 vss vss nlvt nfin=1 $ minimum
xhighn2 high pair3 vss vss nlvt nfin=1 $ minimum
xtakenn1 taken low takenf vss nlvt nfin=2 $ eight latch gates
xtakenn2 takenf high vss vss nlvt nfin=2 $ as xtakenn1
xtakenp1 taken low vdd vdd plvt nfin=2 $ as xtakenn1
xtakenp2 taken high vdd vdd plvt nfin=2 $ as xtakenn1

* wire loads
cw1 pair0 vss {0.15f*wire_scale}
cw2 pair0f1 vss {0.15f*wire_scale}
cw3 pair0f2 vss {0.15f*wire_scale}
cw4 pair0f3 vss {0.15f*wire_scale}
cw5 pair0f4 vss {0.15f*wire_scale}
cw6 pair0f5 vss {0.15f*wire_scale}
cw7 pair1 vss {0.15f*wire_scale}
cw8 pair1f1 vss {0.15f*wire_scale}
cw9 pair1f2 vss {0.15f*wire_scale}
cw10 pair1f3 vss {0.15f*wire_scale}
cw11 pair1f4 vss {0.15f*wire_scale}
cw12 pair1f5 vss {0.15f*wire_scale}
cw13 pair2 vss {0.15f*wire_scale}
cw14 pair2f1 vss {0.15f*wire_scale}
cw15 pair2f2 vss {0.15f*wire_scale}
cw16 pair2f3 vss {0.15f*wire_scale}
cw17 pair2f4 vss {0.15f*wire_scale}
cw18 pair2f5 vss {0.15f*wire_scale}
cw19 pair3 vss {0.15f*wire_scale}
cw20 pair3f1 vss {0.15f*wire_scale}
cw21 pair3f2 vss {0.15f*wire_scale}
cw22 pair3f3 vss {0.15f*wire_scale}
cw23 pair3f4 vss {0.15f*wire_scale}
cw24 pair3f5 vss {0.15f*wire_scale}
cw25 lowf vss {0.15f*wire_scale}
cw26 low vss {0.15f*wire_scale}
cw27 highf vss {0.15f*wire_scale}
cw28 high vss {0.15f*wire_scale}
cw29 takenf vss {0.15f*wire_scale}

.ends aligner_taken
