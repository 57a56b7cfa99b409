.include devices.sp
.subckt aligner_taken targetb7 targetb6 targetb5 targetb4 targetb3 targetb2 targetb1 targetb0 takenb vdd vss

* taken: a latch holds the rotated select, so every other held select may let go;
* takenb is low while taken

* any of four
xlown1 low targetb0 lowf1 vss nlvt nfin=2 $ four in series
xlown2 lowf1 targetb1 lowf2 vss nlvt nfin=2 $ as xlown1
xlown3 lowf2 targetb2 lowf3 vss nlvt nfin=2 $ as xlown1
xlown4 lowf3 targetb3 vss vss nlvt nfin=2 $ as xlown1
xlowp1 low targetb0 vdd vdd plvt nfin=1 $ minimum
xlowp2 low targetb1 vdd vdd plvt nfin=1 $ minimum
xlowp3 low targetb2 vdd vdd plvt nfin=1 $ minimum
xlowp4 low targetb3 vdd vdd plvt nfin=1 $ minimum
xhighn1 high targetb4 highf1 vss nlvt nfin=2 $ as xlown1
xhighn2 highf1 targetb5 highf2 vss nlvt nfin=2 $ as xlown1
xhighn3 highf2 targetb6 highf3 vss nlvt nfin=2 $ as xlown1
xhighn4 highf3 targetb7 vss vss nlvt nfin=2 $ as xlown1
xhighp1 high targetb4 vdd vdd plvt nfin=1 $ minimum
xhighp2 high targetb5 vdd vdd plvt nfin=1 $ minimum
xhighp3 high targetb6 vdd vdd plvt nfin=1 $ minimum
xhighp4 high targetb7 vdd vdd plvt nfin=1 $ minimum

* any of eight
xtakenbn1 takenb low vss vss nlvt nfin=1 $ minimum
xtakenbn2 takenb high vss vss nlvt nfin=1 $ minimum
xtakenbp1 takenbf low vdd vdd plvt nfin=2 $ two in series
xtakenbp2 takenb high takenbf vdd plvt nfin=2 $ as xtakenbp1

* wire loads
cw1 lowf1 vss {0.15f*wire_scale}
cw2 lowf2 vss {0.15f*wire_scale}
cw3 lowf3 vss {0.15f*wire_scale}
cw4 low vss {0.15f*wire_scale}
cw5 highf1 vss {0.15f*wire_scale}
cw6 highf2 vss {0.15f*wire_scale}
cw7 highf3 vss {0.15f*wire_scale}
cw8 high vss {0.15f*wire_scale}
cw9 takenbf vss {0.15f*wire_scale}

.ends aligner_taken
