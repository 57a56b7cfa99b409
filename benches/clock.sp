sampling clock duty and interpolator phase with held selects

.include ../circuits/aligner.sp
.include ../circuits/aligners.sp

* held select cases, one after another: the first runs to 1.2 ns and each of the others for 1 ns;
* as rising and falling phase numbers and the lowest offset bit they are 3 3 0, 3 4 0, 3 5 0,
* 3 5 1, 3 4 0, 4 3 0, 5 3 0 and 5 3 1, an order in which no rotated select moves more than a
* step, and the two with the lowest bit set put the earlier select a step further with the
* pair two apart

* supplies, one source for each group to read its current; the clock supplies ramp up from zero,
* so the operating point has a quiet clock path and no latch sits at its trip point
vbuffer vdd_buffer 0 pwl(0 0 50p {vdd})
valigner vdd_aligner 0 pwl(0 0 50p {vdd})
vclock vdd_clock 0 pwl(0 0 50p {vdd})
vbias vdd_bias 0 {vdd}
vreceiver vdd_receiver 0 {vdd}

* bench phases, 8 ghz with 12 ps edges through 100 ohm
vph7 source7 0 pulse(0 {vdd} 109.375p 12p 12p 50.5p 125p)
vph6 source6 0 pulse(0 {vdd} 93.75p 12p 12p 50.5p 125p)
vph5 source5 0 pulse(0 {vdd} 78.125p 12p 12p 50.5p 125p)
vph4 source4 0 pulse(0 {vdd} 62.5p 12p 12p 50.5p 125p)
vph3 source3 0 pulse(0 {vdd} 46.875p 12p 12p 50.5p 125p)
vph2 source2 0 pulse(0 {vdd} 31.25p 12p 12p 50.5p 125p)
vph1 source1 0 pulse(0 {vdd} 15.625p 12p 12p 50.5p 125p)
vph0 source0 0 pulse(0 {vdd} 0 12p 12p 50.5p 125p)
rph7 source7 ph7 100
rph6 source6 ph6 100
rph5 source5 ph5 100
rph4 source4 ph4 100
rph3 source3 ph3 100
rph2 source2 ph2 100
rph1 source1 ph1 100
rph0 source0 ph0 100

* phase buffers
xbuffer7 ph7 c7 vdd_buffer 0 phase_buffer
xbuffer6 ph6 c6 vdd_buffer 0 phase_buffer
xbuffer5 ph5 c5 vdd_buffer 0 phase_buffer
xbuffer4 ph4 c4 vdd_buffer 0 phase_buffer
xbuffer3 ph3 c3 vdd_buffer 0 phase_buffer
xbuffer2 ph2 c2 vdd_buffer 0 phase_buffer
xbuffer1 ph1 c1 vdd_buffer 0 phase_buffer
xbuffer0 ph0 c0 vdd_buffer 0 phase_buffer

* quiet line, load asserted, offset 0000
vlow code_low 0 0
vhigh code_high 0 {vdd}
rdin code_low din 1k
rdinb code_high dinb 1k
rload code_high load 1k
roff3 code_low off3 1k
roff2 code_low off2 1k
roff1 code_low off1 1k
voffzero offzero 0 pwl(0 0 3180p 0 3200p {vdd} 4180p {vdd} 4200p 0 7180p 0 7200p {vdd})
roff0 offzero off0 1k

* preset selects
vprer7 presetr7 0 0
vprer6 presetr6 0 0
vprer5 presetr5 0 pwl(0 0 6180p 0 6200p {vdd})
vprer4 presetr4 0 pwl(0 0 5180p 0 5200p {vdd} 6180p {vdd} 6200p 0)
vprer3 presetr3 0 pwl(0 {vdd} 5180p {vdd} 5200p 0)
vprer2 presetr2 0 0
vprer1 presetr1 0 0
vprer0 presetr0 0 0
vpref7 presetf7 0 0
vpref6 presetf6 0 0
vpref5 presetf5 0 pwl(0 0 2180p 0 2200p {vdd} 4180p {vdd} 4200p 0)
vpref4 presetf4 0 pwl(0 0 1180p 0 1200p {vdd} 2180p {vdd} 2200p 0 4180p 0 4200p {vdd} 5180p {vdd} 5200p 0)
vpref3 presetf3 0 pwl(0 {vdd} 1180p {vdd} 1200p 0 5180p 0 5200p {vdd})
vpref2 presetf2 0 0
vpref1 presetf1 0 0
vpref0 presetf0 0 0
rprer7 presetr7 prer7 1k
rprer6 presetr6 prer6 1k
rprer5 presetr5 prer5 1k
rprer4 presetr4 prer4 1k
rprer3 presetr3 prer3 1k
rprer2 presetr2 prer2 1k
rprer1 presetr1 prer1 1k
rprer0 presetr0 prer0 1k
rpref7 presetf7 pref7 1k
rpref6 presetf6 pref6 1k
rpref5 presetf5 pref5 1k
rpref4 presetf4 pref4 1k
rpref3 presetf3 pref3 1k
rpref2 presetf2 pref2 1k
rpref1 presetf1 pref1 1k
rpref0 presetf0 pref0 1k

* both aligners and their pair controller
xaligners din dinb c7 c6 c5 c4 c3 c2 c1 c0 off3 off2 off1 off0 load prer7 prer6 prer5 prer4 prer3 prer2 prer1 prer0
+ pref7 pref6 pref5 pref4 pref3 pref2 pref1 pref0
+ ccr ccrb ccf ccfb selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0
+ self7 self6 self5 self4 self3 self2 self1 self0 vdd_aligner 0 aligners

* interpolator tail bias
vvref vref_source 0 0.2
rvref vref_source vref 1k
xbias vref bias_ctle bias_interp vdd_bias 0 bias

* interpolator and converter
xinterpolator ccrb ccr ccfb ccf clkp clkn bias_interp vdd_clock 0 interpolator
xconverter clkp clkn clk clkb vdd_clock 0 cml_to_cmos

* sampler and demultiplexer on clk
vdatap data_sourcep 0 0.455
vdatan data_sourcen 0 0.445
rdatap data_sourcep datap 1k
rdatan data_sourcen datan 1k
rtrim5 code_high trim5 1k
rtrim4 code_low trim4 1k
rtrim3 code_low trim3 1k
rtrim2 code_low trim2 1k
rtrim1 code_low trim1 1k
rtrim0 code_low trim0 1k
xsampler datap datan clk d db trim5 trim4 trim3 trim2 trim1 trim0 vdd_receiver 0 sampler

* the divider is released at 0.75 ns, as load releases it in the lane
vreset reset_source 0 pwl(0 {vdd} 750p {vdd} 770p 0)
rreset reset_source reset 1k
xdemux d clk q3 q2 q1 q0 clk2g reset vdd_receiver 0 demux

* wire loads
cw1 c7 0 {1f*wire_scale}
cw2 c6 0 {1f*wire_scale}
cw3 c5 0 {1f*wire_scale}
cw4 c4 0 {1f*wire_scale}
cw5 c3 0 {1f*wire_scale}
cw6 c2 0 {1f*wire_scale}
cw7 c1 0 {1f*wire_scale}
cw8 c0 0 {1f*wire_scale}
cw9 ccr 0 {1f*wire_scale}
cw10 ccrb 0 {1f*wire_scale}
cw11 ccf 0 {1f*wire_scale}
cw12 ccfb 0 {1f*wire_scale}
cw13 clkp 0 {1f*wire_scale}
cw14 clkn 0 {1f*wire_scale}
cw15 clk 0 {1f*wire_scale}
cw16 clkb 0 {1f*wire_scale}
cw17 bias_interp 0 {0.15f*wire_scale}
cw18 d 0 {0.15f*wire_scale}
cw19 db 0 {0.15f*wire_scale}
cw20 q3 0 {2f*wire_scale}
cw21 q2 0 {2f*wire_scale}
cw22 q1 0 {2f*wire_scale}
cw23 q0 0 {2f*wire_scale}
cw24 clk2g 0 {1f*wire_scale}

* the aligners find no operating point unless every node has a path to ground, whether their
* supply ramps up or stands at vdd from the start, so every node gets 10 Mohm. The converter and
* the divider converge without it.
.options rshunt=1e7

* KLU, and a charge tolerance near the charge of a wire load so the truncation error sets the
* step at every clock edge
.options klu chgtol=1e-16

.control
set num_threads=1
tran 2p 8.2n 0 2p

* each case is measured from 0.7 ns after its start, once the converter's bias has settled
set starts = ( 0.9n 1.9n 2.9n 3.9n 4.9n 5.9n 6.9n 7.9n )
set risings = ( 3 3 3 3 3 4 5 5 )
set fallings = ( 3 4 5 5 4 3 3 3 )
set odds = ( 0 0 0 1 0 0 0 1 )
let step = 125p
let last = length(time) - 1
let supply = v(vdd_clock)[last]
let half = 0.5*supply
set worst_duty = 50
set worst_error = 0
set failed = 0
set case = 0

foreach start $starts
  let case = $case + 1
  set case = "$&case"
  set rising = $risings[$case]
  set falling = $fallings[$case]
  set odd = $odds[$case]
  let clk_rise = -1
  let clk_fall = -1
  let clk_next = -1
  let rising_fall = -1
  let falling_fall = -1
  meas tran clk_rise when v(clk)=half td=$start rise=1
  meas tran clk_fall when v(clk)=half td=clk_rise fall=1
  meas tran clk_next when v(clk)=half td=clk_fall rise=1
  meas tran rising_fall when v(ccr)=half td=$start fall=1
  meas tran falling_fall when v(ccf)=half td=$start fall=1
  if clk_rise < 0 or clk_fall < 0 or clk_next < 0 or rising_fall < 0 or falling_fall < 0
    set failed = 1
  end

  * duty at the sampler, worst distance from 50 percent over the cases
  let duty = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
  if abs(duty - 50) > abs($worst_duty - 50)
    set worst_duty = "$&duty"
  end

  * clk delay from the mean of the two composed-clock falling edges, modulo one ui
  let apart = falling_fall - rising_fall
  let apart = apart - step*floor(apart/step + 0.5)
  let delay = clk_rise - rising_fall - apart/2
  let delay = delay - step*floor(delay/step)
  if $case = 1
    set reference = "$&delay"
    meas tran clock_current avg i(vclock) from=$start to=clk_next
    meas tran buffer_current avg i(vbuffer) from=$start to=clk_next
    let clock_power = -1e6*clock_current*supply
    let buffer_power = -1e6*buffer_current*supply
    set clock_power = "$&clock_power"
    set buffer_power = "$&buffer_power"
  end

  * a fixed path delay is not error: the error is the change of that delay from the first
  * case, where both selects are equal
  let error = delay - $reference
  let error = abs(error - step*floor(error/step + 0.5))/step
  if error > $worst_error
    set worst_error = "$&error"
  end
  let inputs = abs(apart)/15.625p
  echo case rising $rising falling $falling odd $odd inputs $&inputs steps duty $&duty delay $&delay error $&error
end

if $failed = 0
  echo duty_pct = $worst_duty
  echo phase_error_ui = $worst_error
  echo clock_power_uw = $clock_power
  echo buffer_power_uw = $buffer_power
else
  echo a clock edge was not found, no figures
end
.endc


.end
