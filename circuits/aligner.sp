.subckt aligner din c7 c6 c5 c4 c3 c2 c1 c0 off3 off2 off1 off0 load pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ peer7 peer6 peer5 peer4 peer3 peer2 peer1 peer0 follow cc ccb sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss

* phase samples; each flop's slave closes on the falling edge of din and holds the thermometer
xflop7 c7 din bit7 vdd vss aligner_flop
xflop6 c6 din bit6 vdd vss aligner_flop
xflop5 c5 din bit5 vdd vss aligner_flop
xflop4 c4 din bit4 vdd vss aligner_flop
xflop3 c3 din bit3 vdd vss aligner_flop
xflop2 c2 din bit2 vdd vss aligner_flop
xflop1 c1 din bit1 vdd vss aligner_flop
xflop0 c0 din bit0 vdd vss aligner_flop

* pointer and filter registers
xpointer7 next7 sel7 master masterb slave slaveb vdd vss aligner_register
xpointer6 next6 sel6 master masterb slave slaveb vdd vss aligner_register
xpointer5 next5 sel5 master masterb slave slaveb vdd vss aligner_register
xpointer4 next4 sel4 master masterb slave slaveb vdd vss aligner_register
xpointer3 next3 sel3 master masterb slave slaveb vdd vss aligner_register
xpointer2 next2 sel2 master masterb slave slaveb vdd vss aligner_register
xpointer1 next1 sel1 master masterb slave slaveb vdd vss aligner_register
xpointer0 next0 sel0 master masterb slave slaveb vdd vss aligner_register
xlastup wantup lastup master masterb slave slaveb vdd vss aligner_register
xlastdown wantdown lastdown master masterb slave slaveb vdd vss aligner_register

* next pointer, peer windows and shared selectors
xslice7 sel7 pointerb7 sel6 sel0 pre7 next7 load loadb stay stayb up upb down downb
+ bit7 bit0 sample0 sample1 peer7 peer0 peer1 window7 window0 window1 window3 window4
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice6 sel6 pointerb6 sel5 sel7 pre6 next6 load loadb stay stayb up upb down downb
+ bit6 bit7 sample0 sample1 peer6 peer7 peer0 window6 window7 window0 window2 window3
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice5 sel5 pointerb5 sel4 sel6 pre5 next5 load loadb stay stayb up upb down downb
+ bit5 bit6 sample0 sample1 peer5 peer6 peer7 window5 window6 window7 window1 window2
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice4 sel4 pointerb4 sel3 sel5 pre4 next4 load loadb stay stayb up upb down downb
+ bit4 bit5 sample0 sample1 peer4 peer5 peer6 window4 window5 window6 window0 window1
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice3 sel3 pointerb3 sel2 sel4 pre3 next3 load loadb stay stayb up upb down downb
+ bit3 bit4 sample0 sample1 peer3 peer4 peer5 window3 window4 window5 window7 window0
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice2 sel2 pointerb2 sel1 sel3 pre2 next2 load loadb stay stayb up upb down downb
+ bit2 bit3 sample0 sample1 peer2 peer3 peer4 window2 window3 window4 window6 window7
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice1 sel1 pointerb1 sel0 sel2 pre1 next1 load loadb stay stayb up upb down downb
+ bit1 bit2 sample0 sample1 peer1 peer2 peer3 window1 window2 window3 window5 window6
+ free1 free2 free4 free5 vdd vss aligner_slice
xslice0 sel0 pointerb0 sel7 sel1 pre0 next0 load loadb stay stayb up upb down downb
+ bit0 bit1 sample0 sample1 peer0 peer1 peer2 window0 window1 window2 window4 window5
+ free1 free2 free4 free5 vdd vss aligner_slice

* clocks, moves, bound and advance
xcontrol din load follow off0 sample0 sample1 free1 free2 free4 free5 lastup lastdown
+ master masterb slave slaveb loadb stay stayb up upb down downb wantup wantdown advance vdd vss aligner_control

* rotation by the offset
xrotator sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off3 off2 off1 advance
+ selectb7 selectb6 selectb5 selectb4 selectb3 selectb2 selectb1 selectb0 vdd vss aligner_rotator

* per-phase select latches
xlatch7 selectb7 taken c7 c5 heldb7 settling7 vdd vss aligner_latch
xlatch6 selectb6 taken c6 c4 heldb6 settling6 vdd vss aligner_latch
xlatch5 selectb5 taken c5 c3 heldb5 settling5 vdd vss aligner_latch
xlatch4 selectb4 taken c4 c2 heldb4 settling4 vdd vss aligner_latch
xlatch3 selectb3 taken c3 c1 heldb3 settling3 vdd vss aligner_latch
xlatch2 selectb2 taken c2 c0 heldb2 settling2 vdd vss aligner_latch
xlatch1 selectb1 taken c1 c7 heldb1 settling1 vdd vss aligner_latch
xlatch0 selectb0 taken c0 c6 heldb0 settling0 vdd vss aligner_latch
xtaken selectb7 selectb6 selectb5 selectb4 selectb3 selectb2 selectb1 selectb0
+ heldb7 heldb6 heldb5 heldb4 heldb3 heldb2 heldb1 heldb0 settling7 settling6 settling5 settling4 settling3 settling2 settling1 settling0
+ taken vdd vss aligner_taken

* gating and merge
xmerge c7 c6 c5 c4 c3 c2 c1 c0 heldb7 heldb6 heldb5 heldb4 heldb3 heldb2 heldb1 heldb0 cc ccb vdd vss aligner_merge

* wire loads
cw1 bit0 vss {0.15f*wire_scale}
cw2 bit1 vss {0.15f*wire_scale}
cw3 bit2 vss {0.15f*wire_scale}
cw4 bit3 vss {0.15f*wire_scale}
cw5 bit4 vss {0.15f*wire_scale}
cw6 bit5 vss {0.15f*wire_scale}
cw7 bit6 vss {0.15f*wire_scale}
cw8 bit7 vss {0.15f*wire_scale}
cw9 next0 vss {0.15f*wire_scale}
cw10 next1 vss {0.15f*wire_scale}
cw11 next2 vss {0.15f*wire_scale}
cw12 next3 vss {0.15f*wire_scale}
cw13 next4 vss {0.15f*wire_scale}
cw14 next5 vss {0.15f*wire_scale}
cw15 next6 vss {0.15f*wire_scale}
cw16 next7 vss {0.15f*wire_scale}
cw17 window0 vss {0.15f*wire_scale}
cw18 window1 vss {0.15f*wire_scale}
cw19 window2 vss {0.15f*wire_scale}
cw20 window3 vss {0.15f*wire_scale}
cw21 window4 vss {0.15f*wire_scale}
cw22 window5 vss {0.15f*wire_scale}
cw23 window6 vss {0.15f*wire_scale}
cw24 window7 vss {0.15f*wire_scale}
cw25 selectb0 vss {0.15f*wire_scale}
cw26 selectb1 vss {0.15f*wire_scale}
cw27 selectb2 vss {0.15f*wire_scale}
cw28 selectb3 vss {0.15f*wire_scale}
cw29 selectb4 vss {0.15f*wire_scale}
cw30 selectb5 vss {0.15f*wire_scale}
cw31 selectb6 vss {0.15f*wire_scale}
cw32 selectb7 vss {0.15f*wire_scale}
cw33 heldb0 vss {0.15f*wire_scale}
cw34 heldb1 vss {0.15f*wire_scale}
cw35 heldb2 vss {0.15f*wire_scale}
cw36 heldb3 vss {0.15f*wire_scale}
cw37 heldb4 vss {0.15f*wire_scale}
cw38 heldb5 vss {0.15f*wire_scale}
cw39 heldb6 vss {0.15f*wire_scale}
cw40 heldb7 vss {0.15f*wire_scale}
cw41 sel0 vss {0.15f*wire_scale}
cw42 sel1 vss {0.15f*wire_scale}
cw43 sel2 vss {0.15f*wire_scale}
cw44 sel3 vss {0.15f*wire_scale}
cw45 sel4 vss {0.15f*wire_scale}
cw46 sel5 vss {0.15f*wire_scale}
cw47 sel6 vss {0.15f*wire_scale}
cw48 sel7 vss {0.15f*wire_scale}
cw49 sample0 vss {0.15f*wire_scale}
cw50 sample1 vss {0.15f*wire_scale}
cw51 free1 vss {0.15f*wire_scale}
cw52 free2 vss {0.15f*wire_scale}
cw53 free4 vss {0.15f*wire_scale}
cw54 free5 vss {0.15f*wire_scale}
cw55 master vss {0.15f*wire_scale}
cw56 masterb vss {0.15f*wire_scale}
cw57 slave vss {0.15f*wire_scale}
cw58 slaveb vss {0.15f*wire_scale}
cw59 loadb vss {0.15f*wire_scale}
cw60 stay vss {0.15f*wire_scale}
cw61 stayb vss {0.15f*wire_scale}
cw62 up vss {0.15f*wire_scale}
cw63 upb vss {0.15f*wire_scale}
cw64 down vss {0.15f*wire_scale}
cw65 downb vss {0.15f*wire_scale}
cw66 wantup vss {0.15f*wire_scale}
cw67 wantdown vss {0.15f*wire_scale}
cw68 lastup vss {0.15f*wire_scale}
cw69 lastdown vss {0.15f*wire_scale}
cw70 advance vss {0.15f*wire_scale}
cw71 taken vss {0.15f*wire_scale}
cw72 c7 vss {1f*wire_scale}
cw73 c6 vss {1f*wire_scale}
cw74 c5 vss {1f*wire_scale}
cw75 c4 vss {1f*wire_scale}
cw76 c3 vss {1f*wire_scale}
cw77 c2 vss {1f*wire_scale}
cw78 c1 vss {1f*wire_scale}
cw79 c0 vss {1f*wire_scale}
cw80 cc vss {1f*wire_scale}
cw81 ccb vss {1f*wire_scale}

cw82 settling0 vss {0.15f*wire_scale}
cw83 settling1 vss {0.15f*wire_scale}
cw84 settling2 vss {0.15f*wire_scale}
cw85 settling3 vss {0.15f*wire_scale}
cw86 settling4 vss {0.15f*wire_scale}
cw87 settling5 vss {0.15f*wire_scale}
cw88 settling6 vss {0.15f*wire_scale}
cw89 settling7 vss {0.15f*wire_scale}
cw90 pointerb0 vss {0.15f*wire_scale}
cw91 pointerb1 vss {0.15f*wire_scale}
cw92 pointerb2 vss {0.15f*wire_scale}
cw93 pointerb3 vss {0.15f*wire_scale}
cw94 pointerb4 vss {0.15f*wire_scale}
cw95 pointerb5 vss {0.15f*wire_scale}
cw96 pointerb6 vss {0.15f*wire_scale}
cw97 pointerb7 vss {0.15f*wire_scale}

.ends aligner
