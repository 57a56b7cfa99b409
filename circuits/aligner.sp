.subckt aligner clk clkb uclk updateb masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0
+ off3 off3b off2 off2b off1 off1b advance advanceb load stay up down
+ pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0 early late cc ccb sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vdd vss

* first column on this aligner's data edge
xflop7 c7 clk clkb captured7 vdd vss aligner_flop
xflop6 c6 clk clkb captured6 vdd vss aligner_flop
xflop5 c5 clk clkb captured5 vdd vss aligner_flop
xflop4 c4 clk clkb captured4 vdd vss aligner_flop
xflop3 c3 clk clkb captured3 vdd vss aligner_flop
xflop2 c2 clk clkb captured2 vdd vss aligner_flop
xflop1 c1 clk clkb captured1 vdd vss aligner_flop
xflop0 c0 clk clkb captured0 vdd vss aligner_flop

* second column on the update clock
xretime7 captured7 uclk updateb retimed7 vdd vss aligner_retime
xretime6 captured6 uclk updateb retimed6 vdd vss aligner_retime
xretime5 captured5 uclk updateb retimed5 vdd vss aligner_retime
xretime4 captured4 uclk updateb retimed4 vdd vss aligner_retime
xretime3 captured3 uclk updateb retimed3 vdd vss aligner_retime
xretime2 captured2 uclk updateb retimed2 vdd vss aligner_retime
xretime1 captured1 uclk updateb retimed1 vdd vss aligner_retime
xretime0 captured0 uclk updateb retimed0 vdd vss aligner_retime

* pointer, its next value and the taps
xpointer7 pre7 sel6 sel0 load stay up down
+ masteron masteronb slaveon slaveonb retimed7 retimed0 early late sel7 selb7 vdd vss aligner_register
xpointer6 pre6 sel5 sel7 load stay up down
+ masteron masteronb slaveon slaveonb retimed6 retimed7 early late sel6 selb6 vdd vss aligner_register
xpointer5 pre5 sel4 sel6 load stay up down
+ masteron masteronb slaveon slaveonb retimed5 retimed6 early late sel5 selb5 vdd vss aligner_register
xpointer4 pre4 sel3 sel5 load stay up down
+ masteron masteronb slaveon slaveonb retimed4 retimed5 early late sel4 selb4 vdd vss aligner_register
xpointer3 pre3 sel2 sel4 load stay up down
+ masteron masteronb slaveon slaveonb retimed3 retimed4 early late sel3 selb3 vdd vss aligner_register
xpointer2 pre2 sel1 sel3 load stay up down
+ masteron masteronb slaveon slaveonb retimed2 retimed3 early late sel2 selb2 vdd vss aligner_register
xpointer1 pre1 sel0 sel2 load stay up down
+ masteron masteronb slaveon slaveonb retimed1 retimed2 early late sel1 selb1 vdd vss aligner_register
xpointer0 pre0 sel7 sel1 load stay up down
+ masteron masteronb slaveon slaveonb retimed0 retimed1 early late sel0 selb0 vdd vss aligner_register

* rotation by the offset
xrotator sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off3 off3b off2 off2b off1 off1b advance advanceb
+ select7 select6 select5 select4 select3 select2 select1 select0 vdd vss aligner_rotator

* two select latches per phase
xlatch7 select7 heldb6 none45 nonelow c7 c6 phaseb6 phaseb7 heldb7 held7 vdd vss aligner_latch
xlatch6 select6 heldb7 none45 nonelow c6 c5 phaseb5 phaseb6 heldb6 held6 vdd vss aligner_latch
xlatch5 select5 heldb4 none67 nonelow c5 c4 phaseb4 phaseb5 heldb5 held5 vdd vss aligner_latch
xlatch4 select4 heldb5 none67 nonelow c4 c3 phaseb3 phaseb4 heldb4 held4 vdd vss aligner_latch
xlatch3 select3 heldb2 none01 nonehigh c3 c2 phaseb2 phaseb3 heldb3 held3 vdd vss aligner_latch
xlatch2 select2 heldb3 none01 nonehigh c2 c1 phaseb1 phaseb2 heldb2 held2 vdd vss aligner_latch
xlatch1 select1 heldb0 none23 nonehigh c1 c0 phaseb0 phaseb1 heldb1 held1 vdd vss aligner_latch
xlatch0 select0 heldb1 none23 nonehigh c0 c7 phaseb7 phaseb0 heldb0 held0 vdd vss aligner_latch
xhandover held7 held6 held5 held4 held3 held2 held1 held0
+ none01 none23 none45 none67 nonelow nonehigh vdd vss aligner_handover

* gating and merge
xmerge c7 c6 c5 c4 c3 c2 c1 c0 heldb7 heldb6 heldb5 heldb4 heldb3 heldb2 heldb1 heldb0 cc ccb vdd vss aligner_merge

* wire loads
cw1 captured0 vss {0.15f*wire_scale}
cw2 captured1 vss {0.15f*wire_scale}
cw3 captured2 vss {0.15f*wire_scale}
cw4 captured3 vss {0.15f*wire_scale}
cw5 captured4 vss {0.15f*wire_scale}
cw6 captured5 vss {0.15f*wire_scale}
cw7 captured6 vss {0.15f*wire_scale}
cw8 captured7 vss {0.15f*wire_scale}
cw9 retimed0 vss {0.15f*wire_scale}
cw10 retimed1 vss {0.15f*wire_scale}
cw11 retimed2 vss {0.15f*wire_scale}
cw12 retimed3 vss {0.15f*wire_scale}
cw13 retimed4 vss {0.15f*wire_scale}
cw14 retimed5 vss {0.15f*wire_scale}
cw15 retimed6 vss {0.15f*wire_scale}
cw16 retimed7 vss {0.15f*wire_scale}
cw17 select0 vss {0.15f*wire_scale}
cw18 select1 vss {0.15f*wire_scale}
cw19 select2 vss {0.15f*wire_scale}
cw20 select3 vss {0.15f*wire_scale}
cw21 select4 vss {0.15f*wire_scale}
cw22 select5 vss {0.15f*wire_scale}
cw23 select6 vss {0.15f*wire_scale}
cw24 select7 vss {0.15f*wire_scale}
cw25 phaseb0 vss {0.15f*wire_scale}
cw26 phaseb1 vss {0.15f*wire_scale}
cw27 phaseb2 vss {0.15f*wire_scale}
cw28 phaseb3 vss {0.15f*wire_scale}
cw29 phaseb4 vss {0.15f*wire_scale}
cw30 phaseb5 vss {0.15f*wire_scale}
cw31 phaseb6 vss {0.15f*wire_scale}
cw32 phaseb7 vss {0.15f*wire_scale}
cw33 heldb0 vss {0.15f*wire_scale}
cw34 heldb1 vss {0.15f*wire_scale}
cw35 heldb2 vss {0.15f*wire_scale}
cw36 heldb3 vss {0.15f*wire_scale}
cw37 heldb4 vss {0.15f*wire_scale}
cw38 heldb5 vss {0.15f*wire_scale}
cw39 heldb6 vss {0.15f*wire_scale}
cw40 heldb7 vss {0.15f*wire_scale}
cw41 held0 vss {0.15f*wire_scale}
cw42 held1 vss {0.15f*wire_scale}
cw43 held2 vss {0.15f*wire_scale}
cw44 held3 vss {0.15f*wire_scale}
cw45 held4 vss {0.15f*wire_scale}
cw46 held5 vss {0.15f*wire_scale}
cw47 held6 vss {0.15f*wire_scale}
cw48 held7 vss {0.15f*wire_scale}
cw49 none01 vss {0.15f*wire_scale}
cw50 none23 vss {0.15f*wire_scale}
cw51 none45 vss {0.15f*wire_scale}
cw52 none67 vss {0.15f*wire_scale}
cw53 nonelow vss {0.15f*wire_scale}
cw54 nonehigh vss {0.15f*wire_scale}

.ends aligner
