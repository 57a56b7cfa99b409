.include devices.sp
.subckt aligner_rotator pointer7 pointer6 pointer5 pointer4 pointer3 pointer2 pointer1 pointer0 off3 off3b off2 off2b off1 off1b advance advanceb
+ select7 select6 select5 select4 select3 select2 select1 select0 vdd vss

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

* advance by 1 while this select is the earlier one and off0 is high
xselect0an three0 advanceb select0 vss nlvt nfin=1 $ as xone0an
xselect0ap three0 advance select0 vdd plvt nfin=1 $ as xone0ap
xselect0bn three7 advance select0 vss nlvt nfin=1 $ as xone0an
xselect0bp three7 advanceb select0 vdd plvt nfin=1 $ as xone0ap
xselect1an three1 advanceb select1 vss nlvt nfin=1 $ as xone0an
xselect1ap three1 advance select1 vdd plvt nfin=1 $ as xone0ap
xselect1bn three0 advance select1 vss nlvt nfin=1 $ as xone0an
xselect1bp three0 advanceb select1 vdd plvt nfin=1 $ as xone0ap
xselect2an three2 advanceb select2 vss nlvt nfin=1 $ as xone0an
xselect2ap three2 advance select2 vdd plvt nfin=1 $ as xone0ap
xselect2bn three1 advance select2 vss nlvt nfin=1 $ as xone0an
xselect2bp three1 advanceb select2 vdd plvt nfin=1 $ as xone0ap
xselect3an three3 advanceb select3 vss nlvt nfin=1 $ as xone0an
xselect3ap three3 advance select3 vdd plvt nfin=1 $ as xone0ap
xselect3bn three2 advance select3 vss nlvt nfin=1 $ as xone0an
xselect3bp three2 advanceb select3 vdd plvt nfin=1 $ as xone0ap
xselect4an three4 advanceb select4 vss nlvt nfin=1 $ as xone0an
xselect4ap three4 advance select4 vdd plvt nfin=1 $ as xone0ap
xselect4bn three3 advance select4 vss nlvt nfin=1 $ as xone0an
xselect4bp three3 advanceb select4 vdd plvt nfin=1 $ as xone0ap
xselect5an three5 advanceb select5 vss nlvt nfin=1 $ as xone0an
xselect5ap three5 advance select5 vdd plvt nfin=1 $ as xone0ap
xselect5bn three4 advance select5 vss nlvt nfin=1 $ as xone0an
xselect5bp three4 advanceb select5 vdd plvt nfin=1 $ as xone0ap
xselect6an three6 advanceb select6 vss nlvt nfin=1 $ as xone0an
xselect6ap three6 advance select6 vdd plvt nfin=1 $ as xone0ap
xselect6bn three5 advance select6 vss nlvt nfin=1 $ as xone0an
xselect6bp three5 advanceb select6 vdd plvt nfin=1 $ as xone0ap
xselect7an three7 advanceb select7 vss nlvt nfin=1 $ as xone0an
xselect7ap three7 advance select7 vdd plvt nfin=1 $ as xone0ap
xselect7bn three6 advance select7 vss nlvt nfin=1 $ as xone0an
xselect7bp three6 advanceb select7 vdd plvt nfin=1 $ as xone0ap

* wire loads
cw1 one0 vss {0.15f*wire_scale}
cw2 one1 vss {0.15f*wire_scale}
cw3 one2 vss {0.15f*wire_scale}
cw4 one3 vss {0.15f*wire_scale}
cw5 one4 vss {0.15f*wire_scale}
cw6 one5 vss {0.15f*wire_scale}
cw7 one6 vss {0.15f*wire_scale}
cw8 one7 vss {0.15f*wire_scale}
cw9 two0 vss {0.15f*wire_scale}
cw10 two1 vss {0.15f*wire_scale}
cw11 two2 vss {0.15f*wire_scale}
cw12 two3 vss {0.15f*wire_scale}
cw13 two4 vss {0.15f*wire_scale}
cw14 two5 vss {0.15f*wire_scale}
cw15 two6 vss {0.15f*wire_scale}
cw16 two7 vss {0.15f*wire_scale}
cw17 three0 vss {0.15f*wire_scale}
cw18 three1 vss {0.15f*wire_scale}
cw19 three2 vss {0.15f*wire_scale}
cw20 three3 vss {0.15f*wire_scale}
cw21 three4 vss {0.15f*wire_scale}
cw22 three5 vss {0.15f*wire_scale}
cw23 three6 vss {0.15f*wire_scale}
cw24 three7 vss {0.15f*wire_scale}

.ends aligner_rotator
