.include devices.sp
.subckt aligner_rotator pointer7 pointer6 pointer5 pointer4 pointer3 pointer2 pointer1 pointer0 off3 off2 off1 advance
+ selectb7 selectb6 selectb5 selectb4 selectb3 selectb2 selectb1 selectb0 vdd vss

* stage controls
xoff1bn off1b off1 vss vss nlvt nfin=1 $ eight pass-gate gates, static
xoff1bp off1b off1 vdd vdd plvt nfin=1 $ matched to xoff1bn
xoff2bn off2b off2 vss vss nlvt nfin=1 $ eight pass-gate gates, static
xoff2bp off2b off2 vdd vdd plvt nfin=1 $ matched to xoff2bn
xoff3bn off3b off3 vss vss nlvt nfin=1 $ eight pass-gate gates, static
xoff3bp off3b off3 vdd vdd plvt nfin=1 $ matched to xoff3bn
xadvancebn advanceb advance vss vss nlvt nfin=1 $ eight pass-gate gates, static
xadvancebp advanceb advance vdd vdd plvt nfin=1 $ matched to xadvancebn

* rotate up by 1 while off1 is high
xone0an pointer0 off1b one0 vss nlvt nfin=1 $ minimum, the rotation changes seldom and the latches wait for it
xone0ap pointer0 off1 one0 vdd plvt nfin=1 $ matched to xone0an
xone0bn pointer7 off1 one0 vss nlvt nfin=1 $ as xone0an
xone0bp pointer7 off1b one0 vdd plvt nfin=1 $ as xone0ap
xone1an pointer1 off1b one1 vss nlvt nfin=1 $ as xone0an
xone1ap pointer1 off1 one1 vdd plvt nfin=1 $ as xone0ap
xone1bn pointer0 off1 one1 vss nlvt nfin=1 $ as xone0an
xone1bp pointer0 off1b one1 vdd plvt nfin=1 $ as xone0ap
xone2an pointer2 off1b one2 vss nlvt nfin=1 $ as xone0an
xone2ap pointer2 off1 one2 vdd plvt nfin=1 $ as xone0ap
xone2bn pointer1 off1 one2 vss nlvt nfin=1 $ as xone0an
xone2bp pointer1 off1b one2 vdd plvt nfin=1 $ as xone0ap
xone3an pointer3 off1b one3 vss nlvt nfin=1 $ as xone0an
xone3ap pointer3 off1 one3 vdd plvt nfin=1 $ as xone0ap
xone3bn pointer2 off1 one3 vss nlvt nfin=1 $ as xone0an
xone3bp pointer2 off1b one3 vdd plvt nfin=1 $ as xone0ap
xone4an pointer4 off1b one4 vss nlvt nfin=1 $ as xone0an
xone4ap pointer4 off1 one4 vdd plvt nfin=1 $ as xone0ap
xone4bn pointer3 off1 one4 vss nlvt nfin=1 $ as xone0an
xone4bp pointer3 off1b one4 vdd plvt nfin=1 $ as xone0ap
xone5an pointer5 off1b one5 vss nlvt nfin=1 $ as xone0an
xone5ap pointer5 off1 one5 vdd plvt nfin=1 $ as xone0ap
xone5bn pointer4 off1 one5 vss nlvt nfin=1 $ as xone0an
xone5bp pointer4 off1b one5 vdd plvt nfin=1 $ as xone0ap
xone6an pointer6 off1b one6 vss nlvt nfin=1 $ as xone0an
xone6ap pointer6 off1 one6 vdd plvt nfin=1 $ as xone0ap
xone6bn pointer5 off1 one6 vss nlvt nfin=1 $ as xone0an
xone6bp pointer5 off1b one6 vdd plvt nfin=1 $ as xone0ap
xone7an pointer7 off1b one7 vss nlvt nfin=1 $ as xone0an
xone7ap pointer7 off1 one7 vdd plvt nfin=1 $ as xone0ap
xone7bn pointer6 off1 one7 vss nlvt nfin=1 $ as xone0an
xone7bp pointer6 off1b one7 vdd plvt nfin=1 $ as xone0ap

* rotate up by 2 while off2 is high
xtwo0an one0 off2b two0 vss nlvt nfin=1 $ as xone0an
xtwo0ap one0 off2 two0 vdd plvt nfin=1 $ as xone0ap
xtwo0bn one6 off2 two0 vss nlvt nfin=1 $ as xone0an
xtwo0bp one6 off2b two0 vdd plvt nfin=1 $ as xone0ap
xtwo1an one1 off2b two1 vss nlvt nfin=1 $ as xone0an
xtwo1ap one1 off2 two1 vdd plvt nfin=1 $ as xone0ap
xtwo1bn one7 off2 two1 vss nlvt nfin=1 $ as xone0an
xtwo1bp one7 off2b two1 vdd plvt nfin=1 $ as xone0ap
xtwo2an one2 off2b two2 vss nlvt nfin=1 $ as xone0an
xtwo2ap one2 off2 two2 vdd plvt nfin=1 $ as xone0ap
xtwo2bn one0 off2 two2 vss nlvt nfin=1 $ as xone0an
xtwo2bp one0 off2b two2 vdd plvt nfin=1 $ as xone0ap
xtwo3an one3 off2b two3 vss nlvt nfin=1 $ as xone0an
xtwo3ap one3 off2 two3 vdd plvt nfin=1 $ as xone0ap
xtwo3bn one1 off2 two3 vss nlvt nfin=1 $ as xone0an
xtwo3bp one1 off2b two3 vdd plvt nfin=1 $ as xone0ap
xtwo4an one4 off2b two4 vss nlvt nfin=1 $ as xone0an
xtwo4ap one4 off2 two4 vdd plvt nfin=1 $ as xone0ap
xtwo4bn one2 off2 two4 vss nlvt nfin=1 $ as xone0an
xtwo4bp one2 off2b two4 vdd plvt nfin=1 $ as xone0ap
xtwo5an one5 off2b two5 vss nlvt nfin=1 $ as xone0an
xtwo5ap one5 off2 two5 vdd plvt nfin=1 $ as xone0ap
xtwo5bn one3 off2 two5 vss nlvt nfin=1 $ as xone0an
xtwo5bp one3 off2b two5 vdd plvt nfin=1 $ as xone0ap
xtwo6an one6 off2b two6 vss nlvt nfin=1 $ as xone0an
xtwo6ap one6 off2 two6 vdd plvt nfin=1 $ as xone0ap
xtwo6bn one4 off2 two6 vss nlvt nfin=1 $ as xone0an
xtwo6bp one4 off2b two6 vdd plvt nfin=1 $ as xone0ap
xtwo7an one7 off2b two7 vss nlvt nfin=1 $ as xone0an
xtwo7ap one7 off2 two7 vdd plvt nfin=1 $ as xone0ap
xtwo7bn one5 off2 two7 vss nlvt nfin=1 $ as xone0an
xtwo7bp one5 off2b two7 vdd plvt nfin=1 $ as xone0ap

* rotate up by 4 while off3 is high
xthree0an two0 off3b three0 vss nlvt nfin=1 $ as xone0an
xthree0ap two0 off3 three0 vdd plvt nfin=1 $ as xone0ap
xthree0bn two4 off3 three0 vss nlvt nfin=1 $ as xone0an
xthree0bp two4 off3b three0 vdd plvt nfin=1 $ as xone0ap
xthree1an two1 off3b three1 vss nlvt nfin=1 $ as xone0an
xthree1ap two1 off3 three1 vdd plvt nfin=1 $ as xone0ap
xthree1bn two5 off3 three1 vss nlvt nfin=1 $ as xone0an
xthree1bp two5 off3b three1 vdd plvt nfin=1 $ as xone0ap
xthree2an two2 off3b three2 vss nlvt nfin=1 $ as xone0an
xthree2ap two2 off3 three2 vdd plvt nfin=1 $ as xone0ap
xthree2bn two6 off3 three2 vss nlvt nfin=1 $ as xone0an
xthree2bp two6 off3b three2 vdd plvt nfin=1 $ as xone0ap
xthree3an two3 off3b three3 vss nlvt nfin=1 $ as xone0an
xthree3ap two3 off3 three3 vdd plvt nfin=1 $ as xone0ap
xthree3bn two7 off3 three3 vss nlvt nfin=1 $ as xone0an
xthree3bp two7 off3b three3 vdd plvt nfin=1 $ as xone0ap
xthree4an two4 off3b three4 vss nlvt nfin=1 $ as xone0an
xthree4ap two4 off3 three4 vdd plvt nfin=1 $ as xone0ap
xthree4bn two0 off3 three4 vss nlvt nfin=1 $ as xone0an
xthree4bp two0 off3b three4 vdd plvt nfin=1 $ as xone0ap
xthree5an two5 off3b three5 vss nlvt nfin=1 $ as xone0an
xthree5ap two5 off3 three5 vdd plvt nfin=1 $ as xone0ap
xthree5bn two1 off3 three5 vss nlvt nfin=1 $ as xone0an
xthree5bp two1 off3b three5 vdd plvt nfin=1 $ as xone0ap
xthree6an two6 off3b three6 vss nlvt nfin=1 $ as xone0an
xthree6ap two6 off3 three6 vdd plvt nfin=1 $ as xone0ap
xthree6bn two2 off3 three6 vss nlvt nfin=1 $ as xone0an
xthree6bp two2 off3b three6 vdd plvt nfin=1 $ as xone0ap
xthree7an two7 off3b three7 vss nlvt nfin=1 $ as xone0an
xthree7ap two7 off3 three7 vdd plvt nfin=1 $ as xone0ap
xthree7bn two3 off3 three7 vss nlvt nfin=1 $ as xone0an
xthree7bp two3 off3b three7 vdd plvt nfin=1 $ as xone0ap

* rotate up by 1 while advance is high
xfour0an three0 advanceb four0 vss nlvt nfin=1 $ as xone0an
xfour0ap three0 advance four0 vdd plvt nfin=1 $ as xone0ap
xfour0bn three7 advance four0 vss nlvt nfin=1 $ as xone0an
xfour0bp three7 advanceb four0 vdd plvt nfin=1 $ as xone0ap
xfour1an three1 advanceb four1 vss nlvt nfin=1 $ as xone0an
xfour1ap three1 advance four1 vdd plvt nfin=1 $ as xone0ap
xfour1bn three0 advance four1 vss nlvt nfin=1 $ as xone0an
xfour1bp three0 advanceb four1 vdd plvt nfin=1 $ as xone0ap
xfour2an three2 advanceb four2 vss nlvt nfin=1 $ as xone0an
xfour2ap three2 advance four2 vdd plvt nfin=1 $ as xone0ap
xfour2bn three1 advance four2 vss nlvt nfin=1 $ as xone0an
xfour2bp three1 advanceb four2 vdd plvt nfin=1 $ as xone0ap
xfour3an three3 advanceb four3 vss nlvt nfin=1 $ as xone0an
xfour3ap three3 advance four3 vdd plvt nfin=1 $ as xone0ap
xfour3bn three2 advance four3 vss nlvt nfin=1 $ as xone0an
xfour3bp three2 advanceb four3 vdd plvt nfin=1 $ as xone0ap
xfour4an three4 advanceb four4 vss nlvt nfin=1 $ as xone0an
xfour4ap three4 advance four4 vdd plvt nfin=1 $ as xone0ap
xfour4bn three3 advance four4 vss nlvt nfin=1 $ as xone0an
xfour4bp three3 advanceb four4 vdd plvt nfin=1 $ as xone0ap
xfour5an three5 advanceb four5 vss nlvt nfin=1 $ as xone0an
xfour5ap three5 advance four5 vdd plvt nfin=1 $ as xone0ap
xfour5bn three4 advance four5 vss nlvt nfin=1 $ as xone0an
xfour5bp three4 advanceb four5 vdd plvt nfin=1 $ as xone0ap
xfour6an three6 advanceb four6 vss nlvt nfin=1 $ as xone0an
xfour6ap three6 advance four6 vdd plvt nfin=1 $ as xone0ap
xfour6bn three5 advance four6 vss nlvt nfin=1 $ as xone0an
xfour6bp three5 advanceb four6 vdd plvt nfin=1 $ as xone0ap
xfour7an three7 advanceb four7 vss nlvt nfin=1 $ as xone0an
xfour7ap three7 advance four7 vdd plvt nfin=1 $ as xone0ap
xfour7bn three6 advance four7 vss nlvt nfin=1 $ as xone0an
xfour7bp three6 advanceb four7 vdd plvt nfin=1 $ as xone0ap


* outputs, restored: a select edge slowed by the chain would sit near the latch and release
* thresholds together and could release both the old and the new select
xselectb0n selectb0 four0 vss vss nlvt nfin=1 $ three gates and wire
xselectb0p selectb0 four0 vdd vdd plvt nfin=1 $ matched to xselectb0n
xselectb1n selectb1 four1 vss vss nlvt nfin=1 $ three gates and wire
xselectb1p selectb1 four1 vdd vdd plvt nfin=1 $ matched to xselectb1n
xselectb2n selectb2 four2 vss vss nlvt nfin=1 $ three gates and wire
xselectb2p selectb2 four2 vdd vdd plvt nfin=1 $ matched to xselectb2n
xselectb3n selectb3 four3 vss vss nlvt nfin=1 $ three gates and wire
xselectb3p selectb3 four3 vdd vdd plvt nfin=1 $ matched to xselectb3n
xselectb4n selectb4 four4 vss vss nlvt nfin=1 $ three gates and wire
xselectb4p selectb4 four4 vdd vdd plvt nfin=1 $ matched to xselectb4n
xselectb5n selectb5 four5 vss vss nlvt nfin=1 $ three gates and wire
xselectb5p selectb5 four5 vdd vdd plvt nfin=1 $ matched to xselectb5n
xselectb6n selectb6 four6 vss vss nlvt nfin=1 $ three gates and wire
xselectb6p selectb6 four6 vdd vdd plvt nfin=1 $ matched to xselectb6n
xselectb7n selectb7 four7 vss vss nlvt nfin=1 $ three gates and wire
xselectb7p selectb7 four7 vdd vdd plvt nfin=1 $ matched to xselectb7n

* wire loads
cw1 off1b vss {0.15f*wire_scale}
cw2 off2b vss {0.15f*wire_scale}
cw3 off3b vss {0.15f*wire_scale}
cw4 advanceb vss {0.15f*wire_scale}
cw5 one0 vss {0.15f*wire_scale}
cw6 one1 vss {0.15f*wire_scale}
cw7 one2 vss {0.15f*wire_scale}
cw8 one3 vss {0.15f*wire_scale}
cw9 one4 vss {0.15f*wire_scale}
cw10 one5 vss {0.15f*wire_scale}
cw11 one6 vss {0.15f*wire_scale}
cw12 one7 vss {0.15f*wire_scale}
cw13 two0 vss {0.15f*wire_scale}
cw14 two1 vss {0.15f*wire_scale}
cw15 two2 vss {0.15f*wire_scale}
cw16 two3 vss {0.15f*wire_scale}
cw17 two4 vss {0.15f*wire_scale}
cw18 two5 vss {0.15f*wire_scale}
cw19 two6 vss {0.15f*wire_scale}
cw20 two7 vss {0.15f*wire_scale}
cw21 three0 vss {0.15f*wire_scale}
cw22 three1 vss {0.15f*wire_scale}
cw23 three2 vss {0.15f*wire_scale}
cw24 three3 vss {0.15f*wire_scale}
cw25 three4 vss {0.15f*wire_scale}
cw26 three5 vss {0.15f*wire_scale}
cw27 three6 vss {0.15f*wire_scale}
cw28 three7 vss {0.15f*wire_scale}
cw29 four0 vss {0.15f*wire_scale}
cw30 four1 vss {0.15f*wire_scale}
cw31 four2 vss {0.15f*wire_scale}
cw32 four3 vss {0.15f*wire_scale}
cw33 four4 vss {0.15f*wire_scale}
cw34 four5 vss {0.15f*wire_scale}
cw35 four6 vss {0.15f*wire_scale}
cw36 four7 vss {0.15f*wire_scale}

.ends aligner_rotator
