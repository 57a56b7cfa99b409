sampling clock duty and interpolator phase with held selects

* held select cases, one after another: the first runs to 1.125 ns and each of the others for
* 0.875 ns (seven UI); as rising and falling phase numbers and the lowest offset bit they are
* 3 3 0, 3 4 0, 3 5 0, 3 5 1, 3 4 0, 4 3 0, 5 3 0 and 5 3 1, an order in which no rotated select
* moves more than a step, and the two with the lowest bit set put the earlier select a step
* further with the pair two apart. The selects switch on a whole UI.

.subckt select_path c7 c6 c5 c4 c3 c2 c1 c0 selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ off3 off3b off2 off2b off1 off1b advance advanceb cc ccb vdd vss

* pointer register output stage
xout7n sel7 selb7 vss vss nlvt nfin=2
xout7p sel7 selb7 vdd vdd plvt nfin=2
xout6n sel6 selb6 vss vss nlvt nfin=2
xout6p sel6 selb6 vdd vdd plvt nfin=2
xout5n sel5 selb5 vss vss nlvt nfin=2
xout5p sel5 selb5 vdd vdd plvt nfin=2
xout4n sel4 selb4 vss vss nlvt nfin=2
xout4p sel4 selb4 vdd vdd plvt nfin=2
xout3n sel3 selb3 vss vss nlvt nfin=2
xout3p sel3 selb3 vdd vdd plvt nfin=2
xout2n sel2 selb2 vss vss nlvt nfin=2
xout2p sel2 selb2 vdd vdd plvt nfin=2
xout1n sel1 selb1 vss vss nlvt nfin=2
xout1p sel1 selb1 vdd vdd plvt nfin=2
xout0n sel0 selb0 vss vss nlvt nfin=2
xout0p sel0 selb0 vdd vdd plvt nfin=2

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
cw1 sel0 vss {0.15f*wire_scale}
cw2 sel1 vss {0.15f*wire_scale}
cw3 sel2 vss {0.15f*wire_scale}
cw4 sel3 vss {0.15f*wire_scale}
cw5 sel4 vss {0.15f*wire_scale}
cw6 sel5 vss {0.15f*wire_scale}
cw7 sel6 vss {0.15f*wire_scale}
cw8 sel7 vss {0.15f*wire_scale}
cw9 selb0 vss {0.15f*wire_scale}
cw10 selb1 vss {0.15f*wire_scale}
cw11 selb2 vss {0.15f*wire_scale}
cw12 selb3 vss {0.15f*wire_scale}
cw13 selb4 vss {0.15f*wire_scale}
cw14 selb5 vss {0.15f*wire_scale}
cw15 selb6 vss {0.15f*wire_scale}
cw16 selb7 vss {0.15f*wire_scale}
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

.ends select_path

* supplies, one source for each group to read its current; the clock supplies ramp up from zero,
* so the operating point has a quiet clock path and no latch sits at its trip point
vbuffer vdd_buffer 0 pwl(0 0 50p {vdd})
valigner vdd_aligner 0 pwl(0 0 50p {vdd})
vclock vdd_clock 0 pwl(0 0 50p {vdd})
vbias vdd_bias 0 {vdd}
vreceiver vdd_receiver 0 {vdd}

* bench phases, the lane's smooth 8 ghz shapes through 100 ohm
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

* phase buffers
xbuffer7 ph7 c7 vdd_buffer 0 phase_buffer
xbuffer6 ph6 c6 vdd_buffer 0 phase_buffer
xbuffer5 ph5 c5 vdd_buffer 0 phase_buffer
xbuffer4 ph4 c4 vdd_buffer 0 phase_buffer
xbuffer3 ph3 c3 vdd_buffer 0 phase_buffer
xbuffer2 ph2 c2 vdd_buffer 0 phase_buffer
xbuffer1 ph1 c1 vdd_buffer 0 phase_buffer
xbuffer0 ph0 c0 vdd_buffer 0 phase_buffer

* offset 0000
vlow code_low 0 0
vhigh code_high 0 {vdd}
roff3 code_low off3 1k
roff3b code_high off3b 1k
roff2 code_low off2 1k
roff2b code_high off2b 1k
roff1 code_low off1 1k
roff1b code_high off1b 1k

* lowest offset bit, which the pair controller passes to the rotator of the earlier select:
* the rising one in case 3 5 1, the falling one in case 5 3 1
vadvr advance_rising 0 pwl(0 0 2855p 0 2875p {vdd} 3730p {vdd} 3750p 0)
vadvrb advance_risingb 0 pwl(0 {vdd} 2855p {vdd} 2875p 0 3730p 0 3750p {vdd})
vadvf advance_falling 0 pwl(0 0 6355p 0 6375p {vdd})
vadvfb advance_fallingb 0 pwl(0 {vdd} 6355p {vdd} 6375p 0)
radvr advance_rising advr 1k
radvrb advance_risingb advrb 1k
radvf advance_falling advf 1k
radvfb advance_fallingb advfb 1k

* held pointers, each as the complement into its output stage
vpointerr7 pointerr7 0 {vdd}
vpointerr6 pointerr6 0 {vdd}
vpointerr5 pointerr5 0 pwl(0 {vdd} 5480p {vdd} 5500p 0)
vpointerr4 pointerr4 0 pwl(0 {vdd} 4605p {vdd} 4625p 0 5480p 0 5500p {vdd})
vpointerr3 pointerr3 0 pwl(0 0 4605p 0 4625p {vdd})
vpointerr2 pointerr2 0 {vdd}
vpointerr1 pointerr1 0 {vdd}
vpointerr0 pointerr0 0 {vdd}
vpointerf7 pointerf7 0 {vdd}
vpointerf6 pointerf6 0 {vdd}
vpointerf5 pointerf5 0 pwl(0 {vdd} 1980p {vdd} 2000p 0 3730p 0 3750p {vdd})
vpointerf4 pointerf4 0 pwl(0 {vdd} 1105p {vdd} 1125p 0 1980p 0 2000p {vdd} 3730p {vdd} 3750p 0 4605p 0 4625p {vdd})
vpointerf3 pointerf3 0 pwl(0 0 1105p 0 1125p {vdd} 4605p {vdd} 4625p 0)
vpointerf2 pointerf2 0 {vdd}
vpointerf1 pointerf1 0 {vdd}
vpointerf0 pointerf0 0 {vdd}
rpointerr7 pointerr7 selbr7 1k
rpointerr6 pointerr6 selbr6 1k
rpointerr5 pointerr5 selbr5 1k
rpointerr4 pointerr4 selbr4 1k
rpointerr3 pointerr3 selbr3 1k
rpointerr2 pointerr2 selbr2 1k
rpointerr1 pointerr1 selbr1 1k
rpointerr0 pointerr0 selbr0 1k
rpointerf7 pointerf7 selbf7 1k
rpointerf6 pointerf6 selbf6 1k
rpointerf5 pointerf5 selbf5 1k
rpointerf4 pointerf4 selbf4 1k
rpointerf3 pointerf3 selbf3 1k
rpointerf2 pointerf2 selbf2 1k
rpointerf1 pointerf1 selbf1 1k
rpointerf0 pointerf0 selbf0 1k

* rising and falling select paths
xrising c7 c6 c5 c4 c3 c2 c1 c0 selbr7 selbr6 selbr5 selbr4 selbr3 selbr2 selbr1 selbr0
+ off3 off3b off2 off2b off1 off1b advr advrb ccr ccrb vdd_aligner 0 select_path
xfalling c7 c6 c5 c4 c3 c2 c1 c0 selbf7 selbf6 selbf5 selbf4 selbf3 selbf2 selbf1 selbf0
+ off3 off3b off2 off2b off1 off1b advf advfb ccf ccfb vdd_aligner 0 select_path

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

* the divider is held in reset until 0.75 ns, after the clock supply has come up at 50 ps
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

* KLU, and a charge tolerance near the charge of a wire load so the truncation error sets the
* step at every clock edge. The truncation tolerance is doubled: at the default, a sixth of the
* time points were rejected at the 2 ps maximum step, and at 14 none are, with the first two
* cases' delays within 0.07 ps and their duty within 0.03 points at tt.
.options klu chgtol=1e-16 trtol=14

.control
set num_threads=1
tran 2p 7.375n 0 2p

* each case is measured from 0.7 ns after its selects switch, and the first from 0.9 ns. At ss
* with doubled wire loads a case is still settling then, so its figures depend on where the
* measured period falls: switching the selects 75 ps later read 0.020 against 0.033 UI at ss_cold.
* At ff_cold the measured period ends up to about 70 ps after the next case switches, which is
* safe because a switch takes at least 80 ps to reach clk there; six UI a case would not be. The
* first switch stays after the first case's measured period, where the supply currents are read.
set starts = ( 0.9n 1.825n 2.7n 3.575n 4.45n 5.325n 6.2n 7.075n )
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

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc


.end
