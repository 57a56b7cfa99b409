aligner separation bound and the deadlock start, both aligners from their second columns

.include composed_clock.sp

* second column, pointer and clock path of one aligner, wired and loaded as in aligner
.subckt pointer_side captured7 captured6 captured5 captured4 captured3 captured2 captured1 captured0 uclk updateb
+ masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0 off3 off3b off2 off2b off1 off1b advance advanceb
+ load stay up down pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0 early late cc ccb
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0 vdd vss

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

* clock path
xclock c7 c6 c5 c4 c3 c2 c1 c0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 off3 off3b off2 off2b off1 off1b advance advanceb
+ cc ccb vdd vss composed_clock

* wire loads
cw1 retimed0 vss {0.15f*wire_scale}
cw2 retimed1 vss {0.15f*wire_scale}
cw3 retimed2 vss {0.15f*wire_scale}
cw4 retimed3 vss {0.15f*wire_scale}
cw5 retimed4 vss {0.15f*wire_scale}
cw6 retimed5 vss {0.15f*wire_scale}
cw7 retimed6 vss {0.15f*wire_scale}
cw8 retimed7 vss {0.15f*wire_scale}
.ends pointer_side

vsupply vdd 0 {vdd}

* bench phases, 8 ghz, each crossing mid-rail upwards at k*15.625 + 6 ps with 9.6 ps edges
* (10 to 90%) through 100 ohm, and the phase buffers
bph7 source7 0 v=time < 8.4125e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-1.15375e-10)))/0.9997979416)
bph6 source6 0 v=time < 6.85e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-9.975e-11)))/0.9997979416)
bph5 source5 0 v=time < 5.2875e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-8.4125e-11)))/0.9997979416)
bph4 source4 0 v=time < 3.725e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-6.85e-11)))/0.9997979416)
bph3 source3 0 v=time < 2.1625e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-5.2875e-11)))/0.9997979416)
bph2 source2 0 v=time < 6e-12 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-3.725e-11)))/0.9997979416)
bph1 source1 0 v=time < 1.15375e-10 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-2.1625e-11)))/0.9997979416)
bph0 source0 0 v=time < 9.975e-11 ? 0 : {vdd}/2*(1+tanh(4.6*sin(5.026548246e+10*(time-6e-12)))/0.9997979416)
rph7 source7 ph7 100
rph6 source6 ph6 100
rph5 source5 ph5 100
rph4 source4 ph4 100
rph3 source3 ph3 100
rph2 source2 ph2 100
rph1 source1 ph1 100
rph0 source0 ph0 100
xbuffer7 ph7 c7 vdd 0 phase_buffer
xbuffer6 ph6 c6 vdd 0 phase_buffer
xbuffer5 ph5 c5 vdd 0 phase_buffer
xbuffer4 ph4 c4 vdd 0 phase_buffer
xbuffer3 ph3 c3 vdd 0 phase_buffer
xbuffer2 ph2 c2 vdd 0 phase_buffer
xbuffer1 ph1 c1 vdd 0 phase_buffer
xbuffer0 ph0 c0 vdd 0 phase_buffer

* data edges, buffered like the phases so that their timing holds at every corner, each 4 ps after
* its phase at mid-rail
* to 3400 ps: rising edges after phase 3, falling edges after phase 5
* from 3400 ps: rising edges after phase 1, falling edges after phase 5, four steps apart
* The data edges stay ramps, because their corners cut the step where the pair controller's clocks
* switch. With smooth data edges and the default charge tolerance the run stopped at ff_cold
* with 'timestep too small' at 70 ps, just after the first data edge.
vdin dinsource 0 pwl(0 0 50.875p 0 62.875p {vdd} 207.125p {vdd} 219.125p 0 300.875p 0 312.875p {vdd} 457.125p {vdd} 469.125p 0 550.875p 0 562.875p {vdd} 707.125p {vdd} 719.125p 0 800.875p 0 812.875p {vdd} 957.125p {vdd} 969.125p 0 1050.88p 0 1062.88p {vdd} 1207.12p {vdd} 1219.12p 0 1300.88p 0 1312.88p {vdd} 1457.12p {vdd} 1469.12p 0 1550.88p 0 1562.88p {vdd} 1707.12p {vdd} 1719.12p 0 1800.88p 0 1812.88p {vdd} 1957.12p {vdd} 1969.12p 0 2050.88p 0 2062.88p {vdd} 2207.12p {vdd} 2219.12p 0 2300.88p 0 2312.88p {vdd} 2457.12p {vdd} 2469.12p 0 2550.88p 0 2562.88p {vdd} 2707.12p {vdd} 2719.12p 0 2800.88p 0 2812.88p {vdd} 2957.12p {vdd} 2969.12p 0 3050.88p 0 3062.88p {vdd} 3207.12p {vdd} 3219.12p 0 3300.88p 0 3312.88p {vdd} 3457.12p {vdd} 3469.12p 0 3519.62p 0 3531.62p {vdd} 3707.12p {vdd} 3719.12p 0 3769.62p 0 3781.62p {vdd} 3957.12p {vdd} 3969.12p 0 4019.62p 0 4031.62p {vdd} 4207.12p {vdd} 4219.12p 0 4269.62p 0 4281.62p {vdd} 4457.12p {vdd} 4469.12p 0 4519.62p 0 4531.62p {vdd} 4707.12p {vdd} 4719.12p 0 4769.62p 0 4781.62p {vdd} 4957.12p {vdd} 4969.12p 0 5019.62p 0 5031.62p {vdd} 5207.12p {vdd} 5219.12p 0 5269.62p 0 5281.62p {vdd} 5457.12p {vdd} 5469.12p 0 5519.62p 0 5531.62p {vdd} 5707.12p {vdd} 5719.12p 0 5769.62p 0 5781.62p {vdd} 5957.12p {vdd} 5969.12p 0 6019.62p 0 6031.62p {vdd} 6207.12p {vdd} 6219.12p 0 6269.62p 0 6281.62p {vdd} 6457.12p {vdd} 6469.12p 0 6519.62p 0 6531.62p {vdd} 6707.12p {vdd} 6719.12p 0 6769.62p 0 6781.62p {vdd} 6957.12p {vdd} 6969.12p 0 7019.62p 0 7031.62p {vdd})
vdinb dinbsource 0 pwl(0 0 15p 0 27p {vdd} 50.875p {vdd} 62.875p 0 207.125p 0 219.125p {vdd} 300.875p {vdd} 312.875p 0 457.125p 0 469.125p {vdd} 550.875p {vdd} 562.875p 0 707.125p 0 719.125p {vdd} 800.875p {vdd} 812.875p 0 957.125p 0 969.125p {vdd} 1050.88p {vdd} 1062.88p 0 1207.12p 0 1219.12p {vdd} 1300.88p {vdd} 1312.88p 0 1457.12p 0 1469.12p {vdd} 1550.88p {vdd} 1562.88p 0 1707.12p 0 1719.12p {vdd} 1800.88p {vdd} 1812.88p 0 1957.12p 0 1969.12p {vdd} 2050.88p {vdd} 2062.88p 0 2207.12p 0 2219.12p {vdd} 2300.88p {vdd} 2312.88p 0 2457.12p 0 2469.12p {vdd} 2550.88p {vdd} 2562.88p 0 2707.12p 0 2719.12p {vdd} 2800.88p {vdd} 2812.88p 0 2957.12p 0 2969.12p {vdd} 3050.88p {vdd} 3062.88p 0 3207.12p 0 3219.12p {vdd} 3300.88p {vdd} 3312.88p 0 3457.12p 0 3469.12p {vdd} 3519.62p {vdd} 3531.62p 0 3707.12p 0 3719.12p {vdd} 3769.62p {vdd} 3781.62p 0 3957.12p 0 3969.12p {vdd} 4019.62p {vdd} 4031.62p 0 4207.12p 0 4219.12p {vdd} 4269.62p {vdd} 4281.62p 0 4457.12p 0 4469.12p {vdd} 4519.62p {vdd} 4531.62p 0 4707.12p 0 4719.12p {vdd} 4769.62p {vdd} 4781.62p 0 4957.12p 0 4969.12p {vdd} 5019.62p {vdd} 5031.62p 0 5207.12p 0 5219.12p {vdd} 5269.62p {vdd} 5281.62p 0 5457.12p 0 5469.12p {vdd} 5519.62p {vdd} 5531.62p 0 5707.12p 0 5719.12p {vdd} 5769.62p {vdd} 5781.62p 0 5957.12p 0 5969.12p {vdd} 6019.62p {vdd} 6031.62p 0 6207.12p 0 6219.12p {vdd} 6269.62p {vdd} 6281.62p 0 6457.12p 0 6469.12p {vdd} 6519.62p {vdd} 6531.62p 0 6707.12p 0 6719.12p {vdd} 6769.62p {vdd} 6781.62p 0 6957.12p 0 6969.12p {vdd} 7019.62p {vdd} 7031.62p 0)
rdin dinsource dinbuffer 100
rdinb dinbsource dinbbuffer 100
xdinbuffer dinbuffer din vdd 0 phase_buffer
xdinbbuffer dinbbuffer dinb vdd 0 phase_buffer

* first-column captures: the phases that are high at each data edge, switched between the two
* cases half a data period after the first rising edge of the second case. The first columns
* are left out, as their captures repeat in every data period of a case
* rising: phases 3, 2, 1 and 0, then 1, 0, 7 and 6; falling: phases 5, 4, 3 and 2
vcasefirst casefirst 0 pwl(0 {vdd} 3640p {vdd} 3660p 0)
vcasesecond casesecond 0 pwl(0 0 3640p 0 3660p {vdd})
vlow low 0 0
vhigh high 0 {vdd}
rcapturedrising7 casesecond capturedrising7 1k
rcapturedrising6 casesecond capturedrising6 1k
rcapturedrising5 low capturedrising5 1k
rcapturedrising4 low capturedrising4 1k
rcapturedrising3 casefirst capturedrising3 1k
rcapturedrising2 casefirst capturedrising2 1k
rcapturedrising1 high capturedrising1 1k
rcapturedrising0 high capturedrising0 1k
rcapturedfalling7 low capturedfalling7 1k
rcapturedfalling6 low capturedfalling6 1k
rcapturedfalling5 high capturedfalling5 1k
rcapturedfalling4 high capturedfalling4 1k
rcapturedfalling3 high capturedfalling3 1k
rcapturedfalling2 high capturedfalling2 1k
rcapturedfalling1 low capturedfalling1 1k
rcapturedfalling0 low capturedfalling0 1k

* load: the deadlock start (rising 1, falling 7), then both at 3 for the bound case
vload loadsource 0 pwl(0 {vdd} 390p {vdd} 410p 0 3390p 0 3410p {vdd} 3590p {vdd} 3610p 0)
rload loadsource load 1k
vfirst first 0 pwl(0 {vdd} 3440p {vdd} 3460p 0)
vsecond second 0 pwl(0 0 3440p 0 3460p {vdd})
rprerising7 low prerising7 1k
rprerising6 low prerising6 1k
rprerising5 low prerising5 1k
rprerising4 low prerising4 1k
rprerising3 second prerising3 1k
rprerising2 low prerising2 1k
rprerising1 first prerising1 1k
rprerising0 low prerising0 1k
rprefalling7 first prefalling7 1k
rprefalling6 low prefalling6 1k
rprefalling5 low prefalling5 1k
rprefalling4 low prefalling4 1k
rprefalling3 second prefalling3 1k
rprefalling2 low prefalling2 1k
rprefalling1 low prefalling1 1k
rprefalling0 low prefalling0 1k

* offset 0101: both selects rotate by two, and the earlier one a step further
roff3 low off3 1k
roff2 high off2 1k
roff1 low off1 1k
roff0 high off0 1k

* pair controller and both aligners from their second columns, wired as in the lane
xpair din dinb load high off3 off2 off1 off0 earlyr later earlyf latef selrising7 selrising6 selrising5 selrising4 selrising3 selrising2 selrising1 selrising0
+ selbrising7 selbrising6 selbrising5 selbrising4 selbrising3 selbrising2 selbrising1 selbrising0
+ selfalling7 selfalling6 selfalling5 selfalling4 selfalling3 selfalling2 selfalling1 selfalling0
+ selbfalling7 selbfalling6 selbfalling5 selbfalling4 selbfalling3 selbfalling2 selbfalling1 selbfalling0
+ rclk rclkb fclk fclkb uclk updateb masteron masteronb slaveon slaveonb loadb loading off3b off2b off1b
+ advr advrb advf advfb upr uprb downr downrb stayr stayrb upf upfb downf downfb stayf stayfb vdd 0 aligner_pair
xrising capturedrising7 capturedrising6 capturedrising5 capturedrising4 capturedrising3 capturedrising2 capturedrising1 capturedrising0 uclk updateb
+ masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0 off3 off3b off2 off2b off1 off1b advr advrb
+ loading stayr upr downr prerising7 prerising6 prerising5 prerising4 prerising3 prerising2 prerising1 prerising0 earlyr later ccrising ccrisingb
+ selrising7 selrising6 selrising5 selrising4 selrising3 selrising2 selrising1 selrising0 selbrising7 selbrising6 selbrising5 selbrising4 selbrising3 selbrising2 selbrising1 selbrising0 vdd 0 pointer_side
xfalling capturedfalling7 capturedfalling6 capturedfalling5 capturedfalling4 capturedfalling3 capturedfalling2 capturedfalling1 capturedfalling0 uclk updateb
+ masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0 off3 off3b off2 off2b off1 off1b advf advfb
+ loading stayf upf downf prefalling7 prefalling6 prefalling5 prefalling4 prefalling3 prefalling2 prefalling1 prefalling0 earlyf latef ccfalling ccfallingb
+ selfalling7 selfalling6 selfalling5 selfalling4 selfalling3 selfalling2 selfalling1 selfalling0 selbfalling7 selbfalling6 selbfalling5 selbfalling4 selbfalling3 selbfalling2 selbfalling1 selbfalling0 vdd 0 pointer_side

* wire on the first-column clocks, the controls and the pointers
cw1 rclk 0 {0.15f*wire_scale}
cw2 rclkb 0 {0.15f*wire_scale}
cw3 fclk 0 {0.15f*wire_scale}
cw4 fclkb 0 {0.15f*wire_scale}
cw5 uclk 0 {0.15f*wire_scale}
cw6 updateb 0 {0.15f*wire_scale}
cw7 masteron 0 {0.15f*wire_scale}
cw8 masteronb 0 {0.15f*wire_scale}
cw9 slaveon 0 {0.15f*wire_scale}
cw10 slaveonb 0 {0.15f*wire_scale}
cw11 loadb 0 {0.15f*wire_scale}
cw12 off3b 0 {0.15f*wire_scale}
cw13 off2b 0 {0.15f*wire_scale}
cw14 off1b 0 {0.15f*wire_scale}
cw15 advr 0 {0.15f*wire_scale}
cw16 advrb 0 {0.15f*wire_scale}
cw17 advf 0 {0.15f*wire_scale}
cw18 advfb 0 {0.15f*wire_scale}
cw19 upr 0 {0.15f*wire_scale}
cw20 uprb 0 {0.15f*wire_scale}
cw21 downr 0 {0.15f*wire_scale}
cw22 downrb 0 {0.15f*wire_scale}
cw23 stayr 0 {0.15f*wire_scale}
cw24 stayrb 0 {0.15f*wire_scale}
cw25 upf 0 {0.15f*wire_scale}
cw26 upfb 0 {0.15f*wire_scale}
cw27 downf 0 {0.15f*wire_scale}
cw28 downfb 0 {0.15f*wire_scale}
cw29 stayf 0 {0.15f*wire_scale}
cw30 stayfb 0 {0.15f*wire_scale}
cw31 earlyr 0 {0.15f*wire_scale}
cw32 later 0 {0.15f*wire_scale}
cw33 earlyf 0 {0.15f*wire_scale}
cw34 latef 0 {0.15f*wire_scale}
cw35 selrising0 0 {0.15f*wire_scale}
cw36 selrising1 0 {0.15f*wire_scale}
cw37 selrising2 0 {0.15f*wire_scale}
cw38 selrising3 0 {0.15f*wire_scale}
cw39 selrising4 0 {0.15f*wire_scale}
cw40 selrising5 0 {0.15f*wire_scale}
cw41 selrising6 0 {0.15f*wire_scale}
cw42 selrising7 0 {0.15f*wire_scale}
cw43 selbrising0 0 {0.15f*wire_scale}
cw44 selbrising1 0 {0.15f*wire_scale}
cw45 selbrising2 0 {0.15f*wire_scale}
cw46 selbrising3 0 {0.15f*wire_scale}
cw47 selbrising4 0 {0.15f*wire_scale}
cw48 selbrising5 0 {0.15f*wire_scale}
cw49 selbrising6 0 {0.15f*wire_scale}
cw50 selbrising7 0 {0.15f*wire_scale}
cw51 selfalling0 0 {0.15f*wire_scale}
cw52 selfalling1 0 {0.15f*wire_scale}
cw53 selfalling2 0 {0.15f*wire_scale}
cw54 selfalling3 0 {0.15f*wire_scale}
cw55 selfalling4 0 {0.15f*wire_scale}
cw56 selfalling5 0 {0.15f*wire_scale}
cw57 selfalling6 0 {0.15f*wire_scale}
cw58 selfalling7 0 {0.15f*wire_scale}
cw59 selbfalling0 0 {0.15f*wire_scale}
cw60 selbfalling1 0 {0.15f*wire_scale}
cw61 selbfalling2 0 {0.15f*wire_scale}
cw62 selbfalling3 0 {0.15f*wire_scale}
cw63 selbfalling4 0 {0.15f*wire_scale}
cw64 selbfalling5 0 {0.15f*wire_scale}
cw65 selbfalling6 0 {0.15f*wire_scale}
cw66 selbfalling7 0 {0.15f*wire_scale}
cw67 loading 0 {0.15f*wire_scale}

* interpolator input replicas and lane wire on each composed clock
rccrising1 ccrising ccrisingdivider {8k*rscale}
rccrising2 ccrisingdivider vdd {12k*rscale}
cccrising1 ccrisingdivider 0 {2f*cscale}
rccrising3 ccrisingdivider ccrisinggate {5k*rscale}
cccrising2 ccrisinggate 0 {2f*cscale}
cwccrising ccrising 0 {1f*wire_scale}
rccrisingb1 ccrisingb ccrisingbdivider {8k*rscale}
rccrisingb2 ccrisingbdivider vdd {12k*rscale}
cccrisingb1 ccrisingbdivider 0 {2f*cscale}
rccrisingb3 ccrisingbdivider ccrisingbgate {5k*rscale}
cccrisingb2 ccrisingbgate 0 {2f*cscale}
cwccrisingb ccrisingb 0 {1f*wire_scale}
rccfalling1 ccfalling ccfallingdivider {8k*rscale}
rccfalling2 ccfallingdivider vdd {12k*rscale}
cccfalling1 ccfallingdivider 0 {2f*cscale}
rccfalling3 ccfallingdivider ccfallinggate {5k*rscale}
cccfalling2 ccfallinggate 0 {2f*cscale}
cwccfalling ccfalling 0 {1f*wire_scale}
rccfallingb1 ccfallingb ccfallingbdivider {8k*rscale}
rccfallingb2 ccfallingbdivider vdd {12k*rscale}
cccfallingb1 ccfallingbdivider 0 {2f*cscale}
rccfallingb3 ccfallingbdivider ccfallingbgate {5k*rscale}
cccfallingb2 ccfallingbgate 0 {2f*cscale}
cwccfallingb ccfallingb 0 {1f*wire_scale}

* KLU with the default charge tolerance, so that the 3 ps maximum step sets the time step away
* from the data edges. A tolerance near the charge of a wire load, as in the step bench, would cut
* the step at every latch edge and double the cost of this run
.options klu

.control
set num_threads=1
* the operating point of two aligners with every latch undecided does not converge here, so the
* run starts from zero (uic) and load sets the selects
tran 5p 7100p 0 3p uic

* select indices and their circular separation wherever both are one-hot and load is low
let half = 0.5*v(vdd)[0]
let rising = 0*time
let falling = 0*time
let risingbits = 0*time
let fallingbits = 0*time
let rising = rising + 0*(v(selrising0) gt half)
let risingbits = risingbits + (v(selrising0) gt half)
let falling = falling + 0*(v(selfalling0) gt half)
let fallingbits = fallingbits + (v(selfalling0) gt half)
let rising = rising + 1*(v(selrising1) gt half)
let risingbits = risingbits + (v(selrising1) gt half)
let falling = falling + 1*(v(selfalling1) gt half)
let fallingbits = fallingbits + (v(selfalling1) gt half)
let rising = rising + 2*(v(selrising2) gt half)
let risingbits = risingbits + (v(selrising2) gt half)
let falling = falling + 2*(v(selfalling2) gt half)
let fallingbits = fallingbits + (v(selfalling2) gt half)
let rising = rising + 3*(v(selrising3) gt half)
let risingbits = risingbits + (v(selrising3) gt half)
let falling = falling + 3*(v(selfalling3) gt half)
let fallingbits = fallingbits + (v(selfalling3) gt half)
let rising = rising + 4*(v(selrising4) gt half)
let risingbits = risingbits + (v(selrising4) gt half)
let falling = falling + 4*(v(selfalling4) gt half)
let fallingbits = fallingbits + (v(selfalling4) gt half)
let rising = rising + 5*(v(selrising5) gt half)
let risingbits = risingbits + (v(selrising5) gt half)
let falling = falling + 5*(v(selfalling5) gt half)
let fallingbits = fallingbits + (v(selfalling5) gt half)
let rising = rising + 6*(v(selrising6) gt half)
let risingbits = risingbits + (v(selrising6) gt half)
let falling = falling + 6*(v(selfalling6) gt half)
let fallingbits = fallingbits + (v(selfalling6) gt half)
let rising = rising + 7*(v(selrising7) gt half)
let risingbits = risingbits + (v(selrising7) gt half)
let falling = falling + 7*(v(selfalling7) gt half)
let fallingbits = fallingbits + (v(selfalling7) gt half)
let valid = (risingbits eq 1)*(fallingbits eq 1)*(v(load) lt half)
let apart = abs(rising - falling)
let apart = apart - (apart gt 4)*(2*apart - 8)
let max_separation = vecmax(apart*valid)

* repairs that load the presets while load is low, from the end of start-up; each one is a
* pointer found not one-hot at the end of a din-low phase
let repairs = 0
let count = 1
let going = 1
while going gt 0
  let rise = -1
  meas tran rise when v(loading)=$&half rise=$&count from=100p
  if rise lt 0
    let going = 0
  else
    let external = 0
    meas tran external find v(load) at=$&rise
    let repairs = repairs + (external lt 0.5*half)
    let count = count + 1
  end
end

* selects at the end of each case
let endfirst = (time gt 3370e-12)*(time lt 3380e-12)
let endsecond = time gt 7090e-12
let deadlock_rising = vecmax(rising*endfirst)
let deadlock_falling = vecmax(falling*endfirst)
let bound_rising = vecmax(rising*endsecond)
let bound_falling = vecmax(falling*endsecond)
let released = (deadlock_rising eq 3)*(deadlock_falling eq 5)
let bound_apart = abs(bound_rising - bound_falling)

* composed clocks once each case has started, load edges left out
let half = 0.5*v(vdd)[0]
let first_missing_edges = 0
let first_extra_edges = 0
let first_rising_edges = 0
let first_min_pulse_ps = 1000
let first_min_period_ps = 1000
let first_max_period_ps = 0
foreach net ccrising ccfalling
  let count = 1
  let previous = 0
  let going = 1
  while going gt 0
    let rise = -1
    meas tran rise when v($net)=$&half rise=$&count from=700.0p to=3400.0p
    if rise lt 0
      let going = 0
    else
      let first_rising_edges = first_rising_edges + 1
      let fall = -1
      meas tran fall when v($net)=$&half fall=1 from=$&rise
      if fall gt 0
        let high = (fall - rise)*1e12
        let first_min_pulse_ps = first_min_pulse_ps + (high - first_min_pulse_ps)*(high lt first_min_pulse_ps)
      end
      if previous gt 0
        let period = (rise - previous)*1e12
        let low = (rise - previous_fall)*1e12
        let first_min_pulse_ps = first_min_pulse_ps + (low - first_min_pulse_ps)*(low lt first_min_pulse_ps)
        let first_min_period_ps = first_min_period_ps + (period - first_min_period_ps)*(period lt first_min_period_ps)
        let first_max_period_ps = first_max_period_ps + (period - first_max_period_ps)*(period gt first_max_period_ps)
        let first_missing_edges = first_missing_edges + (period gt 187.5)*(floor(period/125 + 0.5) - 1)
        let first_extra_edges = first_extra_edges + (period lt 62.5)
      end
      let previous = rise
      let previous_fall = fall
      let count = count + 1
    end
  end
end
let half = 0.5*v(vdd)[0]
let second_missing_edges = 0
let second_extra_edges = 0
let second_rising_edges = 0
let second_min_pulse_ps = 1000
let second_min_period_ps = 1000
let second_max_period_ps = 0
foreach net ccrising ccfalling
  let count = 1
  let previous = 0
  let going = 1
  while going gt 0
    let rise = -1
    meas tran rise when v($net)=$&half rise=$&count from=3900.0p
    if rise lt 0
      let going = 0
    else
      let second_rising_edges = second_rising_edges + 1
      let fall = -1
      meas tran fall when v($net)=$&half fall=1 from=$&rise
      if fall gt 0
        let high = (fall - rise)*1e12
        let second_min_pulse_ps = second_min_pulse_ps + (high - second_min_pulse_ps)*(high lt second_min_pulse_ps)
      end
      if previous gt 0
        let period = (rise - previous)*1e12
        let low = (rise - previous_fall)*1e12
        let second_min_pulse_ps = second_min_pulse_ps + (low - second_min_pulse_ps)*(low lt second_min_pulse_ps)
        let second_min_period_ps = second_min_period_ps + (period - second_min_period_ps)*(period lt second_min_period_ps)
        let second_max_period_ps = second_max_period_ps + (period - second_max_period_ps)*(period gt second_max_period_ps)
        let second_missing_edges = second_missing_edges + (period gt 187.5)*(floor(period/125 + 0.5) - 1)
        let second_extra_edges = second_extra_edges + (period lt 62.5)
      end
      let previous = rise
      let previous_fall = fall
      let count = count + 1
    end
  end
end
let missing_edges = first_missing_edges + second_missing_edges
let extra_edges = first_extra_edges + second_extra_edges
let min_pulse_ps = first_min_pulse_ps + (second_min_pulse_ps - first_min_pulse_ps)*(second_min_pulse_ps lt first_min_pulse_ps)

* interpolator inputs: distance from each rising composed-clock edge to the nearest falling one, in steps
let input_separation_steps = 0
let count = 1
let going = 1
while going gt 0
  let rise = -1
  meas tran rise when v(ccrising)=$&half rise=$&count from=700p to=3400p
  if rise lt 0
    let going = 0
  else
    let other = -1
    let early = rise - 62.5e-12
    meas tran other when v(ccfalling)=$&half rise=1 from=$&early
    if other gt 0
      let gap = abs(other - rise)*1e12/15.625
      let input_separation_steps = input_separation_steps + (gap - input_separation_steps)*(gap gt input_separation_steps)
    end
    let count = count + 1
  end
end
let count = 1
let going = 1
while going gt 0
  let rise = -1
  meas tran rise when v(ccrising)=$&half rise=$&count from=3900p
  if rise lt 0
    let going = 0
  else
    let other = -1
    let early = rise - 62.5e-12
    meas tran other when v(ccfalling)=$&half rise=1 from=$&early
    if other gt 0
      let gap = abs(other - rise)*1e12/15.625
      let input_separation_steps = input_separation_steps + (gap - input_separation_steps)*(gap gt input_separation_steps)
    end
    let count = count + 1
  end
end

* select changes once the bound case has settled, six updates after its last move at tt
let half = 0.5*v(vdd)[0]
let bound_moves = 0
foreach net selrising7 selrising6 selrising5 selrising4 selrising3 selrising2 selrising1 selrising0 selfalling7 selfalling6 selfalling5 selfalling4 selfalling3 selfalling2 selfalling1 selfalling0
  let count = 1
  let going = 1
  while going gt 0
    let cross = -1
    meas tran cross when v($net)=$&half cross=$&count from=5600p to=7100p
    if cross lt 0
      let going = 0
    else
      let bound_moves = bound_moves + 1
      let count = count + 1
    end
  end
end

print max_separation
print deadlock_rising
print deadlock_falling
print released
print bound_rising
print bound_falling
print input_separation_steps
print missing_edges
print extra_edges
print min_pulse_ps
print bound_moves
print repairs

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
