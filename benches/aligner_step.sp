aligner select steps swept across a phase period, both aligners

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

* quiet line, load held, offset 0000
vlow low 0 0
vhigh high 0 {vdd}
rdin low din 1k
rdinb low dinb 1k
rload high load 1k
roff3 low off3 1k
roff2 low off2 1k
roff1 low off1 1k
roff0 low off0 1k

* presets: the rising select steps 2 to 3 and back, the falling one 3 to 2 and back,
* one step every 257.8125 ps, so the steps walk across the phase period in sixteenths
vprerising2 prerising2source 0 pwl(0p {vdd} 390p {vdd} 410p 0 647.812p 0 667.812p {vdd} 905.625p {vdd} 925.625p 0 1163.44p 0 1183.44p {vdd} 1421.25p {vdd} 1441.25p 0 1679.06p 0 1699.06p {vdd} 1936.88p {vdd} 1956.88p 0 2194.69p 0 2214.69p {vdd} 2452.5p {vdd} 2472.5p 0 2710.31p 0 2730.31p {vdd} 2968.12p {vdd} 2988.12p 0 3225.94p 0 3245.94p {vdd} 3483.75p {vdd} 3503.75p 0 3741.56p 0 3761.56p {vdd} 3999.38p {vdd} 4019.38p 0 4257.19p 0 4277.19p {vdd})
vprerising3 prerising3source 0 pwl(0p 0 390p 0 410p {vdd} 647.812p {vdd} 667.812p 0 905.625p 0 925.625p {vdd} 1163.44p {vdd} 1183.44p 0 1421.25p 0 1441.25p {vdd} 1679.06p {vdd} 1699.06p 0 1936.88p 0 1956.88p {vdd} 2194.69p {vdd} 2214.69p 0 2452.5p 0 2472.5p {vdd} 2710.31p {vdd} 2730.31p 0 2968.12p 0 2988.12p {vdd} 3225.94p {vdd} 3245.94p 0 3483.75p 0 3503.75p {vdd} 3741.56p {vdd} 3761.56p 0 3999.38p 0 4019.38p {vdd} 4257.19p {vdd} 4277.19p 0)
vprefalling2 prefalling2source 0 pwl(0p 0 390p 0 410p {vdd} 647.812p {vdd} 667.812p 0 905.625p 0 925.625p {vdd} 1163.44p {vdd} 1183.44p 0 1421.25p 0 1441.25p {vdd} 1679.06p {vdd} 1699.06p 0 1936.88p 0 1956.88p {vdd} 2194.69p {vdd} 2214.69p 0 2452.5p 0 2472.5p {vdd} 2710.31p {vdd} 2730.31p 0 2968.12p 0 2988.12p {vdd} 3225.94p {vdd} 3245.94p 0 3483.75p 0 3503.75p {vdd} 3741.56p {vdd} 3761.56p 0 3999.38p 0 4019.38p {vdd} 4257.19p {vdd} 4277.19p 0)
vprefalling3 prefalling3source 0 pwl(0p {vdd} 390p {vdd} 410p 0 647.812p 0 667.812p {vdd} 905.625p {vdd} 925.625p 0 1163.44p 0 1183.44p {vdd} 1421.25p {vdd} 1441.25p 0 1679.06p 0 1699.06p {vdd} 1936.88p {vdd} 1956.88p 0 2194.69p 0 2214.69p {vdd} 2452.5p {vdd} 2472.5p 0 2710.31p 0 2730.31p {vdd} 2968.12p {vdd} 2988.12p 0 3225.94p 0 3245.94p {vdd} 3483.75p {vdd} 3503.75p 0 3741.56p 0 3761.56p {vdd} 3999.38p {vdd} 4019.38p 0 4257.19p 0 4277.19p {vdd})
rprerising7 low prerising7 1k
rprefalling7 low prefalling7 1k
rprerising6 low prerising6 1k
rprefalling6 low prefalling6 1k
rprerising5 low prerising5 1k
rprefalling5 low prefalling5 1k
rprerising4 low prerising4 1k
rprefalling4 low prefalling4 1k
rprerising3 prerising3source prerising3 1k
rprefalling3 prefalling3source prefalling3 1k
rprerising2 prerising2source prerising2 1k
rprefalling2 prefalling2source prefalling2 1k
rprerising1 low prerising1 1k
rprefalling1 low prefalling1 1k
rprerising0 low prerising0 1k
rprefalling0 low prefalling0 1k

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
* the operating point of two aligners with every latch undecided converges poorly here, so the
* run starts from zero (uic) and load sets the selects
tran 5p 4675p 0 3p uic

* counter check on a bench phase, whose answer is known: no missing or extra edge, 125 ps
let half = 0.5*v(vdd)[0]
let phase_missing_edges = 0
let phase_extra_edges = 0
let phase_rising_edges = 0
let phase_min_pulse_ps = 1000
let phase_min_period_ps = 1000
let phase_max_period_ps = 0
foreach net c0
  let count = 1
  let previous = 0
  let going = 1
  while going gt 0
    let rise = -1
    meas tran rise when v($net)=$&half rise=$&count from=300.0p
    if rise lt 0
      let going = 0
    else
      let phase_rising_edges = phase_rising_edges + 1
      let fall = -1
      meas tran fall when v($net)=$&half fall=1 from=$&rise
      if fall gt 0
        let high = (fall - rise)*1e12
        let phase_min_pulse_ps = phase_min_pulse_ps + (high - phase_min_pulse_ps)*(high lt phase_min_pulse_ps)
      end
      if previous gt 0
        let period = (rise - previous)*1e12
        let low = (rise - previous_fall)*1e12
        let phase_min_pulse_ps = phase_min_pulse_ps + (low - phase_min_pulse_ps)*(low lt phase_min_pulse_ps)
        let phase_min_period_ps = phase_min_period_ps + (period - phase_min_period_ps)*(period lt phase_min_period_ps)
        let phase_max_period_ps = phase_max_period_ps + (period - phase_max_period_ps)*(period gt phase_max_period_ps)
        let phase_missing_edges = phase_missing_edges + (period gt 187.5)*(floor(period/125 + 0.5) - 1)
        let phase_extra_edges = phase_extra_edges + (period lt 62.5)
      end
      let previous = rise
      let previous_fall = fall
      let count = count + 1
    end
  end
end
print phase_missing_edges
print phase_extra_edges
print phase_min_period_ps
print phase_max_period_ps

* composed clocks; a one-step move stretches or shortens one period by a step
let half = 0.5*v(vdd)[0]
let missing_edges = 0
let extra_edges = 0
let rising_edges = 0
let min_pulse_ps = 1000
let min_period_ps = 1000
let max_period_ps = 0
foreach net ccrising ccfalling
  let count = 1
  let previous = 0
  let going = 1
  while going gt 0
    let rise = -1
    meas tran rise when v($net)=$&half rise=$&count from=300.0p
    if rise lt 0
      let going = 0
    else
      let rising_edges = rising_edges + 1
      let fall = -1
      meas tran fall when v($net)=$&half fall=1 from=$&rise
      if fall gt 0
        let high = (fall - rise)*1e12
        let min_pulse_ps = min_pulse_ps + (high - min_pulse_ps)*(high lt min_pulse_ps)
      end
      if previous gt 0
        let period = (rise - previous)*1e12
        let low = (rise - previous_fall)*1e12
        let min_pulse_ps = min_pulse_ps + (low - min_pulse_ps)*(low lt min_pulse_ps)
        let min_period_ps = min_period_ps + (period - min_period_ps)*(period lt min_period_ps)
        let max_period_ps = max_period_ps + (period - max_period_ps)*(period gt max_period_ps)
        let missing_edges = missing_edges + (period gt 187.5)*(floor(period/125 + 0.5) - 1)
        let extra_edges = extra_edges + (period lt 62.5)
      end
      let previous = rise
      let previous_fall = fall
      let count = count + 1
    end
  end
end
print missing_edges
print extra_edges
print rising_edges
print min_pulse_ps
print min_period_ps
print max_period_ps
.endc

.end
