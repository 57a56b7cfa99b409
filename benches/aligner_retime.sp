aligner second-column flop: regeneration after its master closes, and clock to output

* level at which each searching flop's master is held, moved by the balance search
.param level0=0.15 level1=0.28 level2=0.42 level3=0.55

.options klu

vsupply vdd 0 {vdd}

* din has a first pulse, then the edge that closes the masters, held high for 150 ps.
* 500 ohm is about the on-resistance of the limiter's output driver.
vdin dinsource 0 pwl(0 0 42.5p 0 57.5p {vdd} 98.5p {vdd} 113.5p 0 192.5p 0 207.5p {vdd} 357.5p {vdd} 372.5p 0)
rdin dinsource din 500

* update clock's first two stages, sized as in aligner_pair
xupdatebn updateb din 0 0 nlvt nfin=6
xupdatebp updateb din vdd vdd plvt nfin=6
xuclkn uclk updateb 0 0 nlvt nfin=6
xuclkp uclk updateb vdd vdd plvt nfin=6
cupdateb updateb 0 {0.15f*wire_scale}
cuclk uclk 0 {0.15f*wire_scale}

* four flops for the balance search. A switch of 1 ohm holds each master at its level until 30 ps
* after the din edge, when the master's input pass gate is off, and then lets it go. Driven from its
* input instead, the master is bistable while din is low, because its keeper outweighs the pass
* gate near mid-rail, and it decides long before the edge. Their inputs are held high. Two flops
* whose input changes while din is low give clock to output. Every input is driven through an
* inverter sized as the first column's output
vlevel0 levelsource0 0 {level0}
vlevel1 levelsource1 0 {level1}
vlevel2 levelsource2 0 {level2}
vlevel3 levelsource3 0 {level3}
vhold holding 0 pwl(0 {vdd} 230p {vdd} 231p 0)
shold0 levelsource0 xretime0.master holding 0 holder
shold1 levelsource1 xretime1.master holding 0 holder
shold2 levelsource2 xretime2.master holding 0 holder
shold3 levelsource3 xretime3.master holding 0 holder
.model holder sw(vt=0.3 ron=1 roff=1e12)
xdriven0 input0 0 0 0 nlvt nfin=2
xdriverp0 input0 0 vdd vdd plvt nfin=2
xdriven1 input1 0 0 0 nlvt nfin=2
xdriverp1 input1 0 vdd vdd plvt nfin=2
xdriven2 input2 0 0 0 nlvt nfin=2
xdriverp2 input2 0 vdd vdd plvt nfin=2
xdriven3 input3 0 0 0 nlvt nfin=2
xdriverp3 input3 0 vdd vdd plvt nfin=2
vrise risesource 0 pwl(0 {vdd} 140p {vdd} 150p 0)
vfall fallsource 0 pwl(0 0 140p 0 150p {vdd})
xdrivenrise rise risesource 0 0 nlvt nfin=2
xdriverprise rise risesource vdd vdd plvt nfin=2
xdrivenfall fall fallsource 0 0 nlvt nfin=2
xdriverpfall fall fallsource vdd vdd plvt nfin=2
xretime0 input0 uclk updateb q0 vdd 0 aligner_retime
xretime1 input1 uclk updateb q1 vdd 0 aligner_retime
xretime2 input2 uclk updateb q2 vdd 0 aligner_retime
xretime3 input3 uclk updateb q3 vdd 0 aligner_retime
xretimerise rise uclk updateb qrise vdd 0 aligner_retime
xretimefall fall uclk updateb qfall vdd 0 aligner_retime

* two tap pass gates and wire at each output
cq0 q0 0 {0.6f*wire_scale}
cq1 q1 0 {0.6f*wire_scale}
cq2 q2 0 {0.6f*wire_scale}
cq3 q3 0 {0.6f*wire_scale}
cqrise qrise 0 {0.6f*wire_scale}
cqfall qfall 0 {0.6f*wire_scale}

.control
set num_threads=1

* balance search on the held level. Each run places flops on both ends of the bracket and shrinks
* it three-fold. The side is 1 where the master ends low, as
* it does below balance, taken 120 ps after the din edge
setplot const
set master = .master
set inverted = .masterb
let low = 0.15
let high = 0.55
let placed = 0*vector(4)
let sides = 0*vector(4)
let growth = 1 + 0*vector(2)
let clocktoq = 0*vector(2)
let clockdelay = 0
let search = 0
while search lt 8
  foreach flop 0 1 2 3
    let share = $flop/3
    let const.placed[$flop] = low + (high - low)*share
    let level = placed[$flop]
    alterparam level$flop = $&level
  end

  * a tight tolerance, because the default one is about 0.3 mV, a third of the smallest level
  * measured. Reset restores the deck's options, so it is set for each run
  reset
  option reltol=1e-5
  tran 0.25p 320p 0 0.25p uic
  let ending = time[length(time) - 1]
  if ending lt 319.9e-12
    echo aligner_retime: balance search run $&const.search stopped at $&ending s, no figures
    quit 1
  end

  let last = length(time) - 1
  foreach flop 0 1 2 3
    let const.sides[$flop] = v(xretime$flop$master)[last] lt v(xretime$flop$inverted)[last]
  end

  * first instants after the switches open at which two neighbouring flops' masters are 1 and 10 mV
  * apart, kept from the latest pair that ends on opposite sides and was still less than 1 mV apart
  * as they opened.
  let half = 0.5*v(vdd)[0]
  let dinedge = -1
  meas tran dinedge when v(din)=$&half rise=2
  if dinedge lt 150e-12
    echo aligner_retime: no second din edge, no figures
    quit 1
  end
  let apart = abs(v(xretime0.master) - v(xretime1.master))*(time gt 231e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[0] - const.sides[1])*(grown gt 231e-12)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end
  let apart = abs(v(xretime1.master) - v(xretime2.master))*(time gt 231e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[1] - const.sides[2])*(grown gt 231e-12)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end
  let apart = abs(v(xretime2.master) - v(xretime3.master))*(time gt 231e-12)
  let grown = 1
  let grownmore = 1
  if vecmax(apart) gt 0.01
    meas tran grown when apart=0.001 rise=1
    meas tran grownmore when apart=0.01 rise=1
  end
  let straddled = abs(const.sides[2] - const.sides[3])*(grown gt 231e-12)*(grownmore lt 1)
  if straddled gt 0
    let const.growth[0] = grown
    let const.growth[1] = grownmore
  end

  * clock to output of the flops whose input changed, a failed measure keeping its sentinel
  let risen = -1
  let fallen = -1
  meas tran risen when v(qrise)=$&half rise=last
  meas tran fallen when v(qfall)=$&half fall=last
  let const.clocktoq[0] = (risen - dinedge)*1e12
  let const.clocktoq[1] = (fallen - dinedge)*1e12

  * delay of the update clock after din on the first pulse, the shorter of its two edges, from which
  * the slave's closing is reckoned
  let clockrise = -1
  let clockfall = -1
  let dinrise = 1
  let dinfall = 1
  meas tran clockrise when v(uclk)=$&half rise=1
  meas tran clockfall when v(uclk)=$&half fall=1
  meas tran dinrise when v(din)=$&half rise=1
  meas tran dinfall when v(din)=$&half fall=1
  let delays = vector(2)
  let delays[0] = clockrise - dinrise
  let delays[1] = clockfall - dinfall
  let const.clockdelay = vecmin(delays)*1e12
  destroy all
  setplot const

  if vecmin(clocktoq) le 0
    echo aligner_retime: a flop did not take its changed input after the din edge, no figures
    quit 1
  end
  if search eq 0
    if sides[0] + 1 - sides[3] lt 2
      echo aligner_retime: the balance lies outside levels of 0.15 to 0.55 V, no figures
      quit 1
    end
  end

  * the first flop that ends high closes the bracket from above, the last one before it from below.
  * Kickback into the shared clock moves each flop's balance with the others' places, so a run that
  * finds both ends on one side moves the bracket by its width
  let width = high - low
  let taken = sides[0] + sides[1] + sides[2] + sides[3]
  foreach flop 3 2 1 0
    if sides[$flop] eq 0
      let high = placed[$flop]
    end
  end
  foreach flop 0 1 2 3
    if sides[$flop] eq 1
      if placed[$flop] lt high
        let low = placed[$flop]
      end
    end
  end
  if taken eq 0
    let low = placed[0] - width
  end
  if taken eq 4
    let high = placed[3] + width
  end
  let search = search + 1
end

* tau from the growth of the difference between two flops near balance from 1 to 10 mV, which
* takes ln(10) time constants; a level never reached keeps its 1 s
if vecmax(growth) gt 1e-9
  echo aligner_retime: no two flops on either side of balance drew from 1 to 10 mV apart, no regeneration
  quit 1
end
let tau_ps = (growth[1] - growth[0])/ln(10)*1e12
if tau_ps le 0
  echo aligner_retime: no growth between 1 and 10 mV, no tau
  quit 1
end
let clock_to_q_ps = vecmax(clocktoq)
let balance = (low + high)/2
echo balance at $&balance V
echo tau_ps = $&tau_ps
echo clock_to_q_ps = $&clock_to_q_ps
let clock_delay_ps = clockdelay
if clock_delay_ps le 0
  echo aligner_retime: no update clock edge after din, no figures
  quit 1
end
echo clock_delay_ps = $&clock_delay_ps

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
