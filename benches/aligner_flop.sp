aligner first-column flop: a 56 ps din pulse against phase edges across a step

* earliest phase offset of this run, moved by the sweep below, and each phase's own lead, moved
* by the balance search
.param first=-18p
.param hold=0
.param leadr0=0 leadr1=0 leadr2=0 leadr3=0 leadf0=0 leadf1=0 leadf2=0 leadf3=0

.options klu

vsupply vdd 0 {vdd}

* din pulses, one to set the flops and then the narrowest one, both 56 ps with 15 ps edges.
* 500 ohm is about the on-resistance of the limiter's output driver.
vdin dinsource 0 pwl(0 0 42.5p 0 57.5p {vdd} 98.5p {vdd} 113.5p 0 192.5p 0 207.5p {vdd} {248.5p+hold} {vdd} {263.5p+hold} 0)
rdin dinsource din 500

* first-column clock of the rising aligner, and the update clock's first two stages as the rest of
* din's load, sized as in aligner_pair. The rest of the pair is left out, as it would cost more than
* the flops, so a change to these stages in aligner_pair must be made here too
xrclkbn rclkb din 0 0 nlvt nfin=4
xrclkbp rclkb din vdd vdd plvt nfin=4
xrclkn rclk rclkb 0 0 nlvt nfin=4
xrclkp rclk rclkb vdd vdd plvt nfin=4
xupdatebn updateb din 0 0 nlvt nfin=6
xupdatebp updateb din vdd vdd plvt nfin=6
xuclkn uclk updateb 0 0 nlvt nfin=6
xuclkp uclk updateb vdd vdd plvt nfin=6
crclk rclk 0 {0.15f*wire_scale}
crclkb rclkb 0 {0.15f*wire_scale}
cupdateb updateb 0 {0.15f*wire_scale}
cuclk uclk 0 {0.15f*wire_scale}

* phase edges of 20 ps through 100 ohm, like a phase buffer's. Four rise and four fall 9 ps
* apart, so nine runs 1 ps apart cover offsets -18 to +17 ps from the din edge.
vrise0 risesource0 0 pwl(0 0 {190p+first+leadr0} 0 {210p+first+leadr0} {vdd})
vrise1 risesource1 0 pwl(0 0 {199p+first+leadr1} 0 {219p+first+leadr1} {vdd})
vrise2 risesource2 0 pwl(0 0 {208p+first+leadr2} 0 {228p+first+leadr2} {vdd})
vrise3 risesource3 0 pwl(0 0 {217p+first+leadr3} 0 {237p+first+leadr3} {vdd})
vfall0 fallsource0 0 pwl(0 {vdd} {190p+first+leadf0} {vdd} {210p+first+leadf0} 0)
vfall1 fallsource1 0 pwl(0 {vdd} {199p+first+leadf1} {vdd} {219p+first+leadf1} 0)
vfall2 fallsource2 0 pwl(0 {vdd} {208p+first+leadf2} {vdd} {228p+first+leadf2} 0)
vfall3 fallsource3 0 pwl(0 {vdd} {217p+first+leadf3} {vdd} {237p+first+leadf3} 0)
rrise0 risesource0 rise0 100
rrise1 risesource1 rise1 100
rrise2 risesource2 rise2 100
rrise3 risesource3 rise3 100
rfall0 fallsource0 fall0 100
rfall1 fallsource1 fall1 100
rfall2 fallsource2 fall2 100
rfall3 fallsource3 fall3 100

* eight flops on the first-column clock, as in one aligner, with the second column's
* pass gate and wire at each output
xrise0 rise0 rclk rclkb riseq0 vdd 0 aligner_flop
xrise1 rise1 rclk rclkb riseq1 vdd 0 aligner_flop
xrise2 rise2 rclk rclkb riseq2 vdd 0 aligner_flop
xrise3 rise3 rclk rclkb riseq3 vdd 0 aligner_flop
xfall0 fall0 rclk rclkb fallq0 vdd 0 aligner_flop
xfall1 fall1 rclk rclkb fallq1 vdd 0 aligner_flop
xfall2 fall2 rclk rclkb fallq2 vdd 0 aligner_flop
xfall3 fall3 rclk rclkb fallq3 vdd 0 aligner_flop
criseq0 riseq0 0 {0.6f*wire_scale}
criseq1 riseq1 0 {0.6f*wire_scale}
criseq2 riseq2 0 {0.6f*wire_scale}
criseq3 riseq3 0 {0.6f*wire_scale}
cfallq0 fallq0 0 {0.6f*wire_scale}
cfallq1 fallq1 0 {0.6f*wire_scale}
cfallq2 fallq2 0 {0.6f*wire_scale}
cfallq3 fallq3 0 {0.6f*wire_scale}

.control
set num_threads=1

* results of every run, kept in the constants plot because each run makes a new plot
setplot const
let takenrise = 0*vector(36)
let takenfall = 0*vector(36)
let unresolvedrun = 0*vector(9)
let settlerun = 0*vector(9)
let clockdelay = 0*vector(9)

* offset sweep
let run = 0
while run lt 9
  let shift = (run - 18)*1e-12
  alterparam first = $&shift
  reset
  * the flops' dynamic slaves have no defined operating point, so each run starts from zero
  * and the first din pulse sets the flops
  tran 0.25p 276p uic

  * a transient that stops early can still leave a plot behind
  let ending = time[length(time) - 1]
  if ending lt 275.9e-12
    echo aligner_flop: run $&const.run stopped at $&ending s, no figures
    quit 1
  end

  * the din edge that settling counts from; a failed measure keeps the sentinel
  let half = 0.5*v(vdd)[0]
  let dinedge = -1
  meas tran dinedge when v(din)=$&half rise=2
  if dinedge lt 150e-12
    echo aligner_flop: run $&const.run has no second din edge, no figures
    quit 1
  end

  * delay of the first-column clock after din, the shorter of its two edges, from which the
  * slave's closing is reckoned
  let clockrise = -1
  let clockfall = -1
  let dinfall = 1
  meas tran clockrise when v(rclk)=$&half rise=2
  meas tran clockfall when v(rclk)=$&half fall=2
  meas tran dinfall when v(din)=$&half fall=2
  let delays = vector(2)
  let delays[0] = clockrise - dinedge
  let delays[1] = clockfall - dinfall
  let const.clockdelay[const.run] = vecmin(delays)*1e12

  * final value, the last time on the other side of mid-rail, and the distance from a rail
  let rail = v(vdd)[0]
  let unresolved = 0
  let latest = -1000
  foreach flop 0 1 2 3
    let index = const.run + 9*$flop
    let final = v(riseq$flop)[length(time) - 1]
    let settle = (vecmax(time*(abs(v(riseq$flop) - final) gt half)) - dinedge)*1e12
    let const.takenrise[index] = final gt half
    let unresolved = unresolved + (final gt 0.1*rail)*(final lt 0.9*rail)
    let latest = latest + (settle - latest)*(settle gt latest)
    let final = v(fallq$flop)[length(time) - 1]
    let settle = (vecmax(time*(abs(v(fallq$flop) - final) gt half)) - dinedge)*1e12
    let const.takenfall[index] = final lt half
    let unresolved = unresolved + (final gt 0.1*rail)*(final lt 0.9*rail)
    let latest = latest + (settle - latest)*(settle gt latest)
  end
  let const.unresolvedrun[const.run] = unresolved
  let const.settlerun[const.run] = latest

  destroy all
  setplot const
  let run = run + 1
end

* capture flips: the first offset at which each edge is no longer taken
let fliprise = 100
let flipfall = 100
let index = 35
while index ge 0
  let fliprise = fliprise + (index - 18 - fliprise)*(1 - takenrise[index])
  let flipfall = flipfall + (index - 18 - flipfall)*(1 - takenfall[index])
  let index = index - 1
end

* a flip at either end of the sweep lies outside it
let outside = (fliprise gt 17) + (fliprise lt -17) + (flipfall gt 17) + (flipfall lt -17)
if outside gt 0
  echo aligner_flop: a capture flip lies outside offsets -18 to +17 ps, no figures
  quit 1
end

* a flop beyond its flip that still takes the edge is a bubble in the thermometer
let bubble_bits = 0
let index = 0
while index lt 36
  let offset = index - 18
  let bubble_bits = bubble_bits + takenrise[index]*(offset gt fliprise) + takenfall[index]*(offset gt flipfall)
  let index = index + 1
end

let unresolved_bits = mean(unresolvedrun)*length(unresolvedrun)
let settle_ps = vecmax(settlerun)
let window_ps = abs(fliprise - flipfall)
echo capture flips at $&fliprise ps rising and $&flipfall ps falling from the din source edge
echo bubble_bits = $&bubble_bits
echo unresolved_bits = $&unresolved_bits
echo settle_ps = $&settle_ps
echo window_ps = $&window_ps
let clock_delay_ps = vecmin(clockdelay)
if clock_delay_ps le 0
  echo aligner_flop: no first-column clock edge after din, no figures
  quit 1
end
echo clock_delay_ps = $&clock_delay_ps

* balance search with four rising and four falling flops spread over a bracket around the flips
* that the sweep found, and the second din pulse held 100 ps longer so the masters stay closed.
* Each run places flops on both ends of the bracket and shrinks it three-fold. The side is the sign
* of master against masterb 100 ps after the din edge. The captured output is no guide here,
* because near balance the master reopening on the falling din edge decides it
set master = .master
set inverted = .masterb
let lowrise = (fliprise - 5)*1e-12
let highrise = (fliprise + 2)*1e-12
let lowfall = (flipfall - 5)*1e-12
let highfall = (flipfall + 2)*1e-12
let placedrise = 0*vector(4)
let placedfall = 0*vector(4)
let sides = 0*vector(8)
let growth = 1 + 0*vector(4)
alterparam first = 0
alterparam hold = 100p
let search = 0
while search lt 7
  foreach flop 0 1 2 3
    let share = $flop/3
    let const.placedrise[$flop] = lowrise + (highrise - lowrise)*share
    let const.placedfall[$flop] = lowfall + (highfall - lowfall)*share
    let leadrise = placedrise[$flop] - $flop*9e-12
    let leadfall = placedfall[$flop] - $flop*9e-12
    alterparam leadr$flop = $&leadrise
    alterparam leadf$flop = $&leadfall
  end

  * a tight tolerance, because the default one is about 0.3 mV, a third of the smallest level
  * measured. Reset restores the deck's options, so it is set for each run
  reset
  option reltol=1e-5
  tran 0.25p 300p 0 0.25p uic
  let ending = time[length(time) - 1]
  if ending lt 299.9e-12
    echo aligner_flop: balance search run $&const.search stopped at $&ending s, no figures
    quit 1
  end

  * sides, 1 where the flop takes its edge (master high for a rising phase, low for a falling one)
  let last = length(time) - 1
  foreach flop 0 1 2 3
    let const.sides[$flop] = v(xrise$flop$master)[last] gt v(xrise$flop$inverted)[last]
    let const.sides[$flop + 4] = v(xfall$flop$master)[last] lt v(xfall$flop$inverted)[last]
  end

  * first instants from 10 ps before the din edge at which two neighbouring flops' masters are 1
  * and 10 mV apart, kept from the latest pair that ends on opposite sides and was still less than
  * 1 mV apart at the din edge. The
  * flops share one time step, so a flop's side can change with the others' places, and the last
  * bracket need not hold
  let half = 0.5*v(vdd)[0]
  let dinedge = 1
  meas tran dinedge when v(din)=$&half rise=2
  let apart = abs(v(xrise0.master) - v(xrise1.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[0] - const.sides[1])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end
  let apart = abs(v(xrise1.master) - v(xrise2.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[1] - const.sides[2])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end
  let apart = abs(v(xrise2.master) - v(xrise3.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[2] - const.sides[3])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end
  let apart = abs(v(xfall0.master) - v(xfall1.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[4] - const.sides[5])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[2] = grown
    let const.growth[3] = grownmore
  end
  let apart = abs(v(xfall1.master) - v(xfall2.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[5] - const.sides[6])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[2] = grown
    let const.growth[3] = grownmore
  end
  let apart = abs(v(xfall2.master) - v(xfall3.master))*(time gt dinedge - 10e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[6] - const.sides[7])*(grown gt dinedge)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[2] = grown
    let const.growth[3] = grownmore
  end
  destroy all
  setplot const

  if search eq 0
    let ends = sides[0]*(1 - sides[3])*sides[4]*(1 - sides[7])
    if ends eq 0
      echo aligner_flop: the balance lies outside 5 ps before to 2 ps after a capture flip, no tau
      quit 1
    end
  end

  * the first flop on the far side closes the bracket from above, the last one before it from
  * below. Kickback into the shared clock moves each flop's balance with the others' places by up
  * to about 0.02 ps, so a run that finds both ends on one side moves the bracket by its width
  let widthrise = highrise - lowrise
  let widthfall = highfall - lowfall
  let countrise = sides[0] + sides[1] + sides[2] + sides[3]
  let countfall = sides[4] + sides[5] + sides[6] + sides[7]
  foreach flop 3 2 1 0
    if sides[$flop] eq 0
      let highrise = placedrise[$flop]
    end
    if sides[$flop + 4] eq 0
      let highfall = placedfall[$flop]
    end
  end
  foreach flop 0 1 2 3
    if sides[$flop] eq 1
      if placedrise[$flop] lt highrise
        let lowrise = placedrise[$flop]
      end
    end
    if sides[$flop + 4] eq 1
      if placedfall[$flop] lt highfall
        let lowfall = placedfall[$flop]
      end
    end
  end
  if countrise eq 0
    let lowrise = placedrise[0] - widthrise
  end
  if countrise eq 4
    let highrise = placedrise[3] + widthrise
  end
  if countfall eq 0
    let lowfall = placedfall[0] - widthfall
  end
  if countfall eq 4
    let highfall = placedfall[3] + widthfall
  end
  let search = search + 1
end

* tau from the growth of the difference between two flops near balance from 1 to 10 mV, which
* takes ln(10) time constants; a level never reached keeps its 1 s
let tau = 0*vector(2)
let tau[0] = (growth[1] - growth[0])/ln(10)*1e12
let tau[1] = (growth[3] - growth[2])/ln(10)*1e12
if vecmax(growth) gt 1e-9
  echo aligner_flop: no two flops on either side of balance drew from 1 to 10 mV apart, no tau
  quit 1
end
if vecmin(tau) le 0
  echo aligner_flop: no growth between 1 and 10 mV, no tau
  quit 1
end
echo tau for rising and falling phase edges, ps: $&tau
let tau_ps = vecmax(tau)
echo tau_ps = $&tau_ps

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
