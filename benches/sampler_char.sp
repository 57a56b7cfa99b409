* sampler characterisation: trip point, trim, sensitivity, clock-to-q, aperture

.param vcm={vdd-0.25}
.param ofs=0 l1=0 l2=0 l3=0 l4=0 tstep=293.5p
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* supply and clock
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 100p 12p 12p 50.5p 125p)
rclk clks clk 100
cwclk clk 0 {1f*wire_scale}

* input, ctle load resistors as source
* the ctle output capacitance is left out, because its pole belongs to the ctle response and
* would otherwise be counted again in the aperture.
* decisions fall at 106, 231, 356 and 481 ps. Level lk is held around decision k, and the step
* into l3 sits at tstep so that the aperture search can move it.
vp ps 0 pwl(0 {vcm+(ofs+l1)/2} 156p {vcm+(ofs+l1)/2} 181p {vcm+(ofs+l2)/2} {tstep-1p} {vcm+(ofs+l2)/2}
+ {tstep+1p} {vcm+(ofs+l3)/2} 406p {vcm+(ofs+l3)/2} 431p {vcm+(ofs+l4)/2} 1n {vcm+(ofs+l4)/2})
vn ns 0 pwl(0 {vcm-(ofs+l1)/2} 156p {vcm-(ofs+l1)/2} 181p {vcm-(ofs+l2)/2} {tstep-1p} {vcm-(ofs+l2)/2}
+ {tstep+1p} {vcm-(ofs+l3)/2} 406p {vcm-(ofs+l3)/2} 431p {vcm-(ofs+l4)/2} 1n {vcm-(ofs+l4)/2})
rp ps inp {625*rscale}
rn ns inn {625*rscale}
cwp inp 0 {0.15f*wire_scale}
cwn inn 0 {0.15f*wire_scale}

* trim code
vb5 s5 0 {vdd*b5}
vb4 s4 0 {vdd*b4}
vb3 s3 0 {vdd*b3}
vb2 s2 0 {vdd*b2}
vb1 s1 0 {vdd*b1}
vb0 s0 0 {vdd*b0}
rb5 s5 trim5 1k
rb4 s4 trim4 1k
rb3 s3 trim3 1k
rb2 s2 trim2 1k
rb1 s1 trim1 1k
rb0 s0 trim0 1k

xdut inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sampler

* demux input replica on q, on its own supply
vrep vrep 0 {vdd}
* three capture flops and the bit-3 retime flop, each an open transmission gate into its master node
xg0n q vrep m0 0 nlvt nfin=1
xg0p q 0 m0 vrep plvt nfin=1
xi0n f0 m0 0 0 nlvt nfin=1
xi0p f0 m0 vrep vrep plvt nfin=1
xg1n q vrep m1 0 nlvt nfin=1
xg1p q 0 m1 vrep plvt nfin=1
xi1n f1 m1 0 0 nlvt nfin=1
xi1p f1 m1 vrep vrep plvt nfin=1
xg2n q vrep m2 0 nlvt nfin=1
xg2p q 0 m2 vrep plvt nfin=1
xi2n f2 m2 0 0 nlvt nfin=1
xi2p f2 m2 vrep vrep plvt nfin=1
xg3n q vrep m3 0 nlvt nfin=1
xg3p q 0 m3 vrep plvt nfin=1
xi3n f3 m3 0 0 nlvt nfin=1
xi3p f3 m3 vrep vrep plvt nfin=1
cwq q 0 {0.15f*wire_scale}
cwqb qb 0 {0.15f*wire_scale}
cwm0 m0 0 {0.15f*wire_scale}
cwm1 m1 0 {0.15f*wire_scale}
cwm2 m2 0 {0.15f*wire_scale}
cwm3 m3 0 {0.15f*wire_scale}

.control
set num_threads=1

* results live in the const plot, so create them before any analysis
let vddv = 0
let lo = 0
let hi = 0
let mid = 0
let qv = 0
let k = 0
let j = 0
let trip = 0
let trip0 = 0
let tripc = vector(64)
let codes = vector(64) - 32
let window_lo = 0
let window_hi = 0
let steps = 0
let pass = 0
let widened = 0
let reversals = 0
let bit = 0
let u = 0
let step = 0
let stepmax = 0
let sens = 0
let okay = 0
let big = 0.05
let amp = 0.01
let cum = vector(2)
let level = vector(2)
let level[0] = -0.8
let level[1] = 0.8
let tq = 0
let tc = 0
let tcq = 0
let pwr = 0
let failed = 0

* supply level
op
let vddv = v(vdd)
destroy all

* trip point at every trim code
* each code is searched from 8 mV below to 2 mV above the last trip point, 8 halvings to
* 0.04 mV. A trip point found at an edge of that window is searched again over the whole range.
let j = 0
while j lt 64
  let u = codes[j]
  if u lt 0
    let u = u + 64
  end
  let bit = floor(u/32)
  alterparam b5 = $&bit
  let u = u - 32*bit
  let bit = floor(u/16)
  alterparam b4 = $&bit
  let u = u - 16*bit
  let bit = floor(u/8)
  alterparam b3 = $&bit
  let u = u - 8*bit
  let bit = floor(u/4)
  alterparam b2 = $&bit
  let u = u - 4*bit
  let bit = floor(u/2)
  alterparam b1 = $&bit
  let u = u - 2*bit
  alterparam b0 = $&u
  if j gt 0
    let window_lo = tripc[j-1] - 0.008
    let window_hi = tripc[j-1] + 0.002
    let steps = 8
  else
    let window_lo = -0.1
    let window_hi = 0.1
    let steps = 12
  end
  let pass = 0
  while pass lt 2
    let lo = window_lo
    let hi = window_hi
    let k = 0
    while k lt steps
      let mid = (lo+hi)/2
      alterparam l1 = $&mid
      alterparam l2 = $&mid
      alterparam l3 = $&mid
      alterparam l4 = $&mid
      reset
      tran 1p 340p
      meas tran qv find v(q) at=331p
      if qv gt vddv/2
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let k = k + 1
    end
    let pass = pass + 1
    if steps lt 12
      if lo eq window_lo or hi eq window_hi
        let widened = widened + 1
        let window_lo = -0.1
        let window_hi = 0.1
        let steps = 12
      else
        let pass = 2
      end
    else
      let pass = 2
    end
  end
  let tripc[j] = (lo+hi)/2
  let j = j + 1
end

* back to code 0 for the remaining tests
alterparam b5 = 0
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
let trip0 = tripc[32]
alterparam ofs = $&trip0

* sensitivity, the least input about the trip point that is decided against the previous
* decision and settled at half a UI
let lo = 0
let hi = 0.01
let k = 0
while k lt 12
  let mid = (lo+hi)/2
  let u = -mid
  let step = -big
  alterparam l1 = $&big
  alterparam l2 = $&u
  alterparam l3 = $&step
  alterparam l4 = $&mid
  reset
  tran 1p 560p
  let okay = 1
  meas tran qv find v(q) at=293.5p
  if qv gt vddv/2
    let okay = 0
  end
  meas tran qv find v(q) at=543.5p
  if qv lt vddv/2
    let okay = 0
  end
  if okay gt 0
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let sens = hi

* clock-to-q at 10 mV, both edges, and power with a decision change every UI
let u = -amp
alterparam l1 = $&u
alterparam l2 = $&amp
alterparam l3 = $&u
alterparam l4 = $&amp
reset
tran 1p 620p
meas tran tc when v(clk)=vddv/2 rise=2
meas tran tq when v(q)=vddv/2 rise=1 from=231p
let tcq = tq - tc
meas tran tc when v(clk)=vddv/2 rise=3
meas tran tq when v(q)=vddv/2 fall=1 from=356p
if tq - tc gt tcq
  let tcq = tq - tc
end
meas tran tc when v(clk)=vddv/2 rise=4
meas tran tq when v(q)=vddv/2 rise=1 from=481p
if tq - tc gt tcq
  let tcq = tq - tc
end
meas tran pwr avg i(vsup) from=231p to=606p
let pwr = -pwr*vddv
destroy all

* aperture from a 2 ps step of -amp to +amp with a bias of 0.8*amp either way. The step time at
* which decision 2 flips marks 10% and 90% of the cumulative sampling function.
let j = 0
while j lt 2
  let u = -amp + level[j]*amp
  let step = amp + level[j]*amp
  alterparam l1 = $&u
  alterparam l2 = $&u
  alterparam l3 = $&step
  alterparam l4 = $&step
  let lo = 190e-12
  let hi = 270e-12
  let k = 0
  while k lt 10
    let mid = (lo+hi)/2
    alterparam tstep = $&mid
    reset
    tran 1p 340p
    meas tran qv find v(q) at=331p
    if qv gt vddv/2
      let lo = mid
    else
      let hi = mid
    end
    destroy all
    let k = k + 1
  end
  let cum[j] = (lo+hi)/2
  let j = j + 1
end

* figures
* a step is taken as a magnitude, so a code that moves the trip point the wrong way still
* counts by its size, and trim_reversals counts those codes
let stepmax = 0
let reversals = 0
let j = 1
while j lt 64
  if abs(tripc[j]-tripc[j-1]) gt stepmax
    let stepmax = abs(tripc[j]-tripc[j-1])
  end
  if tripc[j] gt tripc[j-1]
    let reversals = reversals + 1
  end
  let j = j + 1
end
let trip_mv = 1000*trip0
let trim_neg_mv = 1000*tripc[0]
let trim_pos_mv = -1000*tripc[63]
let trim_step_mv = 1000*stepmax
let trim_reversals = reversals
let trim_searches_widened = widened
let sensitivity_mv = 1000*sens
let clk_to_q_ps = 1e12*tcq
let aperture_ps = 1e12*(cum[1]-cum[0])
let power_uw = 1e6*pwr
echo trip points in volts from code -32 to 31: $&tripc
print trip_mv trim_neg_mv trim_pos_mv trim_step_mv trim_reversals trim_searches_widened
print sensitivity_mv clk_to_q_ps aperture_ps power_uw
.endc

.end
