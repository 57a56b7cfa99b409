aligner separation bound and the deadlock start, both aligners

.include ../circuits/aligner.sp
.include ../circuits/aligners.sp

vsupply vdd 0 {vdd}

* bench phases, 8 ghz with 12 ps edges through 100 ohm, and the phase buffers
vph7 source7 0 pulse(0 {vdd} 109.375p 12p 12p 50.5p 125p)
vph6 source6 0 pulse(0 {vdd} 93.75p 12p 12p 50.5p 125p)
vph5 source5 0 pulse(0 {vdd} 78.125p 12p 12p 50.5p 125p)
vph4 source4 0 pulse(0 {vdd} 62.5p 12p 12p 50.5p 125p)
vph3 source3 0 pulse(0 {vdd} 46.875p 12p 12p 50.5p 125p)
vph2 source2 0 pulse(0 {vdd} 31.25p 12p 12p 50.5p 125p)
vph1 source1 0 pulse(0 {vdd} 15.625p 12p 12p 50.5p 125p)
vph0 source0 0 pulse(0 {vdd} 0.0p 12p 12p 50.5p 125p)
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

* data edges, buffered like the phases so that their timing holds at every corner; each edge comes
* 10 ps after its phase, because the first column samples 2 to 4 ps ahead of the din edge, and
* that puts the capture half a step past the phase
* to 3400 ps: rising edges after phase 3, falling edges after phase 5
* from 3400 ps: rising edges after phase 1, falling edges after phase 5, four steps apart
vdin dinsource 0 pwl(0 0 50.875p 0 62.875p {vdd} 207.125p {vdd} 219.125p 0 300.875p 0 312.875p {vdd} 457.125p {vdd} 469.125p 0 550.875p 0 562.875p {vdd} 707.125p {vdd} 719.125p 0 800.875p 0 812.875p {vdd} 957.125p {vdd} 969.125p 0 1050.88p 0 1062.88p {vdd} 1207.12p {vdd} 1219.12p 0 1300.88p 0 1312.88p {vdd} 1457.12p {vdd} 1469.12p 0 1550.88p 0 1562.88p {vdd} 1707.12p {vdd} 1719.12p 0 1800.88p 0 1812.88p {vdd} 1957.12p {vdd} 1969.12p 0 2050.88p 0 2062.88p {vdd} 2207.12p {vdd} 2219.12p 0 2300.88p 0 2312.88p {vdd} 2457.12p {vdd} 2469.12p 0 2550.88p 0 2562.88p {vdd} 2707.12p {vdd} 2719.12p 0 2800.88p 0 2812.88p {vdd} 2957.12p {vdd} 2969.12p 0 3050.88p 0 3062.88p {vdd} 3207.12p {vdd} 3219.12p 0 3300.88p 0 3312.88p {vdd} 3457.12p {vdd} 3469.12p 0 3519.62p 0 3531.62p {vdd} 3707.12p {vdd} 3719.12p 0 3769.62p 0 3781.62p {vdd} 3957.12p {vdd} 3969.12p 0 4019.62p 0 4031.62p {vdd} 4207.12p {vdd} 4219.12p 0 4269.62p 0 4281.62p {vdd} 4457.12p {vdd} 4469.12p 0 4519.62p 0 4531.62p {vdd} 4707.12p {vdd} 4719.12p 0 4769.62p 0 4781.62p {vdd} 4957.12p {vdd} 4969.12p 0 5019.62p 0 5031.62p {vdd} 5207.12p {vdd} 5219.12p 0 5269.62p 0 5281.62p {vdd} 5457.12p {vdd} 5469.12p 0 5519.62p 0 5531.62p {vdd} 5707.12p {vdd} 5719.12p 0 5769.62p 0 5781.62p {vdd} 5957.12p {vdd} 5969.12p 0 6019.62p 0 6031.62p {vdd} 6207.12p {vdd} 6219.12p 0 6269.62p 0 6281.62p {vdd} 6457.12p {vdd} 6469.12p 0 6519.62p 0 6531.62p {vdd} 6707.12p {vdd} 6719.12p 0 6769.62p 0 6781.62p {vdd} 6957.12p {vdd} 6969.12p 0 7019.62p 0 7031.62p {vdd})
vdinb dinbsource 0 pwl(0 0 15p 0 27p {vdd} 50.875p {vdd} 62.875p 0 207.125p 0 219.125p {vdd} 300.875p {vdd} 312.875p 0 457.125p 0 469.125p {vdd} 550.875p {vdd} 562.875p 0 707.125p 0 719.125p {vdd} 800.875p {vdd} 812.875p 0 957.125p 0 969.125p {vdd} 1050.88p {vdd} 1062.88p 0 1207.12p 0 1219.12p {vdd} 1300.88p {vdd} 1312.88p 0 1457.12p 0 1469.12p {vdd} 1550.88p {vdd} 1562.88p 0 1707.12p 0 1719.12p {vdd} 1800.88p {vdd} 1812.88p 0 1957.12p 0 1969.12p {vdd} 2050.88p {vdd} 2062.88p 0 2207.12p 0 2219.12p {vdd} 2300.88p {vdd} 2312.88p 0 2457.12p 0 2469.12p {vdd} 2550.88p {vdd} 2562.88p 0 2707.12p 0 2719.12p {vdd} 2800.88p {vdd} 2812.88p 0 2957.12p 0 2969.12p {vdd} 3050.88p {vdd} 3062.88p 0 3207.12p 0 3219.12p {vdd} 3300.88p {vdd} 3312.88p 0 3457.12p 0 3469.12p {vdd} 3519.62p {vdd} 3531.62p 0 3707.12p 0 3719.12p {vdd} 3769.62p {vdd} 3781.62p 0 3957.12p 0 3969.12p {vdd} 4019.62p {vdd} 4031.62p 0 4207.12p 0 4219.12p {vdd} 4269.62p {vdd} 4281.62p 0 4457.12p 0 4469.12p {vdd} 4519.62p {vdd} 4531.62p 0 4707.12p 0 4719.12p {vdd} 4769.62p {vdd} 4781.62p 0 4957.12p 0 4969.12p {vdd} 5019.62p {vdd} 5031.62p 0 5207.12p 0 5219.12p {vdd} 5269.62p {vdd} 5281.62p 0 5457.12p 0 5469.12p {vdd} 5519.62p {vdd} 5531.62p 0 5707.12p 0 5719.12p {vdd} 5769.62p {vdd} 5781.62p 0 5957.12p 0 5969.12p {vdd} 6019.62p {vdd} 6031.62p 0 6207.12p 0 6219.12p {vdd} 6269.62p {vdd} 6281.62p 0 6457.12p 0 6469.12p {vdd} 6519.62p {vdd} 6531.62p 0 6707.12p 0 6719.12p {vdd} 6769.62p {vdd} 6781.62p 0 6957.12p 0 6969.12p {vdd} 7019.62p {vdd} 7031.62p 0)
rdin dinsource dinbuffer 100
rdinb dinbsource dinbbuffer 100
xdinbuffer dinbuffer din vdd 0 phase_buffer
xdinbbuffer dinbbuffer dinb vdd 0 phase_buffer

* load: the deadlock start (rising 1, falling 7), then both at 3 for the bound case
vload loadsource 0 pwl(0 {vdd} 390p {vdd} 410p 0 3390p 0 3410p {vdd} 3590p {vdd} 3610p 0)
rload loadsource load 1k
vlow low 0 0
vhigh high 0 {vdd}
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

* both aligners and their pair controller, wired as in the lane
xaligners din dinb c7 c6 c5 c4 c3 c2 c1 c0 off3 off2 off1 off0 load prerising7 prerising6 prerising5 prerising4 prerising3 prerising2 prerising1 prerising0
+ prefalling7 prefalling6 prefalling5 prefalling4 prefalling3 prefalling2 prefalling1 prefalling0
+ ccrising ccrisingb ccfalling ccfallingb selrising7 selrising6 selrising5 selrising4 selrising3 selrising2 selrising1 selrising0
+ selfalling7 selfalling6 selfalling5 selfalling4 selfalling3 selfalling2 selfalling1 selfalling0 vdd 0 aligners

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

* KLU, and a charge tolerance near the charge of a wire load so the truncation error sets the
* step at every latch edge
.options klu chgtol=1e-16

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
.endc

.end
