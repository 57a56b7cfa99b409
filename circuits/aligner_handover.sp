.include devices.sp
.subckt aligner_handover held7 held6 held5 held4 held3 held2 held1 held0
+ none01 none23 none45 none67 nonelow nonehigh vdd vss

* none held in each pair and each half. Each latch keeps its phase while none of the other seven
* is held; its own state never enters, so the hold term has no loop through the latch itself

xnone01n1 none01 held0 vss vss nlvt nfin=1 $ two latches and a half gate
xnone01n2 none01 held1 vss vss nlvt nfin=1 $ as xnone01n1
xnone01p1 none01f held0 vdd vdd plvt nfin=2 $ two in series
xnone01p2 none01 held1 none01f vdd plvt nfin=2 $ as xnone01p1
xnone23n1 none23 held2 vss vss nlvt nfin=1 $ as xnone01n1
xnone23n2 none23 held3 vss vss nlvt nfin=1 $ as xnone01n1
xnone23p1 none23f held2 vdd vdd plvt nfin=2 $ as xnone01p1
xnone23p2 none23 held3 none23f vdd plvt nfin=2 $ as xnone01p1
xnone45n1 none45 held4 vss vss nlvt nfin=1 $ as xnone01n1
xnone45n2 none45 held5 vss vss nlvt nfin=1 $ as xnone01n1
xnone45p1 none45f held4 vdd vdd plvt nfin=2 $ as xnone01p1
xnone45p2 none45 held5 none45f vdd plvt nfin=2 $ as xnone01p1
xnone67n1 none67 held6 vss vss nlvt nfin=1 $ as xnone01n1
xnone67n2 none67 held7 vss vss nlvt nfin=1 $ as xnone01n1
xnone67p1 none67f held6 vdd vdd plvt nfin=2 $ as xnone01p1
xnone67p2 none67 held7 none67f vdd plvt nfin=2 $ as xnone01p1

xsomelown1 somelow none01 somelowf vss nlvt nfin=1 $ minimum
xsomelown2 somelowf none23 vss vss nlvt nfin=1 $ minimum
xsomelowp1 somelow none01 vdd vdd plvt nfin=1 $ minimum
xsomelowp2 somelow none23 vdd vdd plvt nfin=1 $ minimum
xnonelown nonelow somelow vss vss nlvt nfin=1 $ four latches
xnonelowp nonelow somelow vdd vdd plvt nfin=1 $ matched to xnonelown
xsomehighn1 somehigh none45 somehighf vss nlvt nfin=1 $ minimum
xsomehighn2 somehighf none67 vss vss nlvt nfin=1 $ minimum
xsomehighp1 somehigh none45 vdd vdd plvt nfin=1 $ minimum
xsomehighp2 somehigh none67 vdd vdd plvt nfin=1 $ minimum
xnonehighn nonehigh somehigh vss vss nlvt nfin=1 $ four latches
xnonehighp nonehigh somehigh vdd vdd plvt nfin=1 $ matched to xnonehighn

* wire loads
cw1 none01f vss {0.15f*wire_scale}
cw2 none23f vss {0.15f*wire_scale}
cw3 none45f vss {0.15f*wire_scale}
cw4 none67f vss {0.15f*wire_scale}
cw5 somelowf vss {0.15f*wire_scale}
cw6 somehighf vss {0.15f*wire_scale}
cw7 somelow vss {0.15f*wire_scale}
cw8 somehigh vss {0.15f*wire_scale}

.ends aligner_handover
