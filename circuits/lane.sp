.subckt lane padp padn vref cal_en term4 term3 term2 term1 term0 trim5 trim4 trim3 trim2 trim1 trim0
+ off3 off2 off1 off0 ctrim1 ctrim0 prer7 prer6 prer5 prer4 prer3 prer2 prer1 prer0 pref7 pref6 pref5 pref4 pref3 pref2 pref1 pref0
+ load demux_reset ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 q3 q2 q1 q0 clk2g detect
+ selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0 self7 self6 self5 self4 self3 self2 self1 self0
+ vdd_fe vdd_ck vdd_rx vss

* termination and equaliser
xterm padp padn inp inn term4 term3 term2 term1 term0 vdd_fe vss rx_term
xbias vref bias_ctle bias_interp vdd_fe vss bias
xctle1 inp inn cal_en midp midn bias_ctle ctrim1 ctrim0 vdd_fe vss ctle
xctle2 midp midn vss outp outn bias_ctle ctrim1 ctrim0 vdd_fe vss ctle

* data edges
xlimiter outp outn din dinb vdd_fe vss limiter

* line activity, to the aligners' hold and to the logic
xdetect outp outn detect vdd_fe vss signal_detect

* phase buffers
xbuffer7 ph7 c7 vdd_ck vss phase_buffer
xbuffer6 ph6 c6 vdd_ck vss phase_buffer
xbuffer5 ph5 c5 vdd_ck vss phase_buffer
xbuffer4 ph4 c4 vdd_ck vss phase_buffer
xbuffer3 ph3 c3 vdd_ck vss phase_buffer
xbuffer2 ph2 c2 vdd_ck vss phase_buffer
xbuffer1 ph1 c1 vdd_ck vss phase_buffer
xbuffer0 ph0 c0 vdd_ck vss phase_buffer

* rising and falling aligners and their pair controller
xaligners din dinb c7 c6 c5 c4 c3 c2 c1 c0 off3 off2 off1 off0 load detect prer7 prer6 prer5 prer4 prer3 prer2 prer1 prer0
+ pref7 pref6 pref5 pref4 pref3 pref2 pref1 pref0
+ ccr ccrb ccf ccfb selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0
+ self7 self6 self5 self4 self3 self2 self1 self0 vdd_ck vss aligners

* sampling clock
xinterpolator ccrb ccr ccfb ccf clkp clkn bias_interp vdd_ck vss interpolator
xconverter clkp clkn clk clkb vdd_ck vss cml_to_cmos

* decision and demultiplexer; load holds the pointers only, and the logic's own reset holds the
* divider, so clk2g runs through offset calibration
xsampler outp outn clk d db trim5 trim4 trim3 trim2 trim1 trim0 vdd_rx vss sampler
xdemux d clk q3 q2 q1 q0 clk2g demux_reset vdd_rx vss demux

* wire loads
cw0 inp vss {0.15f*wire_scale}
cw1 inn vss {0.15f*wire_scale}
cw2 midp vss {0.15f*wire_scale}
cw3 midn vss {0.15f*wire_scale}
cw4 outp vss {0.15f*wire_scale}
cw5 outn vss {0.15f*wire_scale}
cw6 din vss {0.15f*wire_scale}
cw7 dinb vss {0.15f*wire_scale}
cw8 bias_ctle vss {0.15f*wire_scale}
cw9 bias_interp vss {0.15f*wire_scale}
cw10 d vss {0.15f*wire_scale}
cw11 db vss {0.15f*wire_scale}
cw12 q3 vss {0.15f*wire_scale}
cw13 q2 vss {0.15f*wire_scale}
cw14 q1 vss {0.15f*wire_scale}
cw15 q0 vss {0.15f*wire_scale}
cw16 clk2g vss {0.15f*wire_scale}
cw17 c7 vss {1f*wire_scale}
cw18 c6 vss {1f*wire_scale}
cw19 c5 vss {1f*wire_scale}
cw20 c4 vss {1f*wire_scale}
cw21 c3 vss {1f*wire_scale}
cw22 c2 vss {1f*wire_scale}
cw23 c1 vss {1f*wire_scale}
cw24 c0 vss {1f*wire_scale}
cw25 ccr vss {1f*wire_scale}
cw26 ccrb vss {1f*wire_scale}
cw27 ccf vss {1f*wire_scale}
cw28 ccfb vss {1f*wire_scale}
cw29 clkp vss {1f*wire_scale}
cw30 clkn vss {1f*wire_scale}
cw31 clk vss {1f*wire_scale}
cw32 clkb vss {1f*wire_scale}
cw33 detect vss {1f*wire_scale}
.ends lane
