.include devices.sp
.subckt aligner_merge c7 c6 c5 c4 c3 c2 c1 c0 heldb7 heldb6 heldb5 heldb4 heldb3 heldb2 heldb1 heldb0 cc ccb vdd vss

* gate each phase with its held select, pairs four apart
* every stack is split in two halves of opposite order, so each phase sees the same delay to cc
xgate0n1 gate0 c0 gate0f1 vss nlvt nfin=1 $ phase path, one half of two
xgate0n2 gate0 heldb0 gate0f1 vss nlvt nfin=1 $ static select
xgate0n3 gate0f1 c4 vss vss nlvt nfin=1 $ as xgate0n1
xgate0n4 gate0f1 heldb4 vss vss nlvt nfin=1 $ as xgate0n2
xgate0n5 gate0 c4 gate0f4 vss nlvt nfin=1 $ as xgate0n1
xgate0n6 gate0 heldb4 gate0f4 vss nlvt nfin=1 $ as xgate0n2
xgate0n7 gate0f4 c0 vss vss nlvt nfin=1 $ as xgate0n1
xgate0n8 gate0f4 heldb0 vss vss nlvt nfin=1 $ as xgate0n2
xgate0p1 gate0f2 heldb0 vdd vdd plvt nfin=3 $ series with the phase
xgate0p2 gate0 c0 gate0f2 vdd plvt nfin=3 $ phase path, two in series
xgate0p3 gate0f3 heldb4 vdd vdd plvt nfin=3 $ as xgate0p1
xgate0p4 gate0 c4 gate0f3 vdd plvt nfin=3 $ as xgate0p2
xgate1n1 gate1 c1 gate1f1 vss nlvt nfin=1 $ as xgate0n1
xgate1n2 gate1 heldb1 gate1f1 vss nlvt nfin=1 $ as xgate0n2
xgate1n3 gate1f1 c5 vss vss nlvt nfin=1 $ as xgate0n1
xgate1n4 gate1f1 heldb5 vss vss nlvt nfin=1 $ as xgate0n2
xgate1n5 gate1 c5 gate1f4 vss nlvt nfin=1 $ as xgate0n1
xgate1n6 gate1 heldb5 gate1f4 vss nlvt nfin=1 $ as xgate0n2
xgate1n7 gate1f4 c1 vss vss nlvt nfin=1 $ as xgate0n1
xgate1n8 gate1f4 heldb1 vss vss nlvt nfin=1 $ as xgate0n2
xgate1p1 gate1f2 heldb1 vdd vdd plvt nfin=3 $ as xgate0p1
xgate1p2 gate1 c1 gate1f2 vdd plvt nfin=3 $ as xgate0p2
xgate1p3 gate1f3 heldb5 vdd vdd plvt nfin=3 $ as xgate0p1
xgate1p4 gate1 c5 gate1f3 vdd plvt nfin=3 $ as xgate0p2
xgate2n1 gate2 c2 gate2f1 vss nlvt nfin=1 $ as xgate0n1
xgate2n2 gate2 heldb2 gate2f1 vss nlvt nfin=1 $ as xgate0n2
xgate2n3 gate2f1 c6 vss vss nlvt nfin=1 $ as xgate0n1
xgate2n4 gate2f1 heldb6 vss vss nlvt nfin=1 $ as xgate0n2
xgate2n5 gate2 c6 gate2f4 vss nlvt nfin=1 $ as xgate0n1
xgate2n6 gate2 heldb6 gate2f4 vss nlvt nfin=1 $ as xgate0n2
xgate2n7 gate2f4 c2 vss vss nlvt nfin=1 $ as xgate0n1
xgate2n8 gate2f4 heldb2 vss vss nlvt nfin=1 $ as xgate0n2
xgate2p1 gate2f2 heldb2 vdd vdd plvt nfin=3 $ as xgate0p1
xgate2p2 gate2 c2 gate2f2 vdd plvt nfin=3 $ as xgate0p2
xgate2p3 gate2f3 heldb6 vdd vdd plvt nfin=3 $ as xgate0p1
xgate2p4 gate2 c6 gate2f3 vdd plvt nfin=3 $ as xgate0p2
xgate3n1 gate3 c3 gate3f1 vss nlvt nfin=1 $ as xgate0n1
xgate3n2 gate3 heldb3 gate3f1 vss nlvt nfin=1 $ as xgate0n2
xgate3n3 gate3f1 c7 vss vss nlvt nfin=1 $ as xgate0n1
xgate3n4 gate3f1 heldb7 vss vss nlvt nfin=1 $ as xgate0n2
xgate3n5 gate3 c7 gate3f4 vss nlvt nfin=1 $ as xgate0n1
xgate3n6 gate3 heldb7 gate3f4 vss nlvt nfin=1 $ as xgate0n2
xgate3n7 gate3f4 c3 vss vss nlvt nfin=1 $ as xgate0n1
xgate3n8 gate3f4 heldb3 vss vss nlvt nfin=1 $ as xgate0n2
xgate3p1 gate3f2 heldb3 vdd vdd plvt nfin=3 $ as xgate0p1
xgate3p2 gate3 c3 gate3f2 vdd plvt nfin=3 $ as xgate0p2
xgate3p3 gate3f3 heldb7 vdd vdd plvt nfin=3 $ as xgate0p1
xgate3p4 gate3 c7 gate3f3 vdd plvt nfin=3 $ as xgate0p2

* merge
xlowp1 lowf1 gate0 vdd vdd plvt nfin=2 $ two in series, one half of two
xlowp2 low gate1 lowf1 vdd plvt nfin=2 $ as xlowp1
xlowp3 lowf2 gate1 vdd vdd plvt nfin=2 $ as xlowp1
xlowp4 low gate0 lowf2 vdd plvt nfin=2 $ as xlowp1
xlown1 low gate0 vss vss nlvt nfin=2 $ phase path
xlown2 low gate1 vss vss nlvt nfin=2 $ as xlown1
xhighp1 highf1 gate2 vdd vdd plvt nfin=2 $ as xlowp1
xhighp2 high gate3 highf1 vdd plvt nfin=2 $ as xlowp1
xhighp3 highf2 gate3 vdd vdd plvt nfin=2 $ as xlowp1
xhighp4 high gate2 highf2 vdd plvt nfin=2 $ as xlowp1
xhighn1 high gate2 vss vss nlvt nfin=2 $ as xlown1
xhighn2 high gate3 vss vss nlvt nfin=2 $ as xlown1
xmergen1 merge low mergef1 vss nlvt nfin=2 $ two in series, one half of two
xmergen2 mergef1 high vss vss nlvt nfin=2 $ as xmergen1
xmergen3 merge high mergef2 vss nlvt nfin=2 $ as xmergen1
xmergen4 mergef2 low vss vss nlvt nfin=2 $ as xmergen1
xmergep1 merge low vdd vdd plvt nfin=3 $ phase path
xmergep2 merge high vdd vdd plvt nfin=3 $ as xmergep1

* outputs; ccb takes two inverters against one for cc, sized to land together
xccn cc merge vss vss nlvt nfin=3 $ interpolator input and 1 ff of wire, held back to meet ccb
xccp cc merge vdd vdd plvt nfin=3 $ matched to xccn
xsplitn split merge vss vss nlvt nfin=3 $ fast first stage of ccb
xsplitp split merge vdd vdd plvt nfin=3 $ matched to xsplitn
xccbn ccb split vss vss nlvt nfin=5 $ interpolator input and 1 ff of wire
xccbp ccb split vdd vdd plvt nfin=5 $ matched to xccbn

* wire loads
cw1 gate0 vss {0.15f*wire_scale}
cw2 gate0f1 vss {0.15f*wire_scale}
cw3 gate0f2 vss {0.15f*wire_scale}
cw4 gate0f3 vss {0.15f*wire_scale}
cw5 gate0f4 vss {0.15f*wire_scale}
cw6 gate1 vss {0.15f*wire_scale}
cw7 gate1f1 vss {0.15f*wire_scale}
cw8 gate1f2 vss {0.15f*wire_scale}
cw9 gate1f3 vss {0.15f*wire_scale}
cw10 gate1f4 vss {0.15f*wire_scale}
cw11 gate2 vss {0.15f*wire_scale}
cw12 gate2f1 vss {0.15f*wire_scale}
cw13 gate2f2 vss {0.15f*wire_scale}
cw14 gate2f3 vss {0.15f*wire_scale}
cw15 gate2f4 vss {0.15f*wire_scale}
cw16 gate3 vss {0.15f*wire_scale}
cw17 gate3f1 vss {0.15f*wire_scale}
cw18 gate3f2 vss {0.15f*wire_scale}
cw19 gate3f3 vss {0.15f*wire_scale}
cw20 gate3f4 vss {0.15f*wire_scale}
cw21 lowf1 vss {0.15f*wire_scale}
cw22 lowf2 vss {0.15f*wire_scale}
cw23 low vss {0.15f*wire_scale}
cw24 highf1 vss {0.15f*wire_scale}
cw25 highf2 vss {0.15f*wire_scale}
cw26 high vss {0.15f*wire_scale}
cw27 mergef1 vss {0.15f*wire_scale}
cw28 mergef2 vss {0.15f*wire_scale}
cw29 merge vss {0.15f*wire_scale}
cw30 split vss {0.15f*wire_scale}

.ends aligner_merge
