aligner second-column flop: regeneration after its master closes, and clock to output

* time of each searching flop's input edge, moved by the balance search
.param edge0=150p edge1=180p edge2=210p edge3=240p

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

* four flops whose input rises near the din edge, for the balance search, and two whose input
* changes while din is low, for clock to output. Each input is driven through an inverter sized as
* the first column's output. The master's keeper decides a level held through the low phase long
* before the edge, so only a race with the edge leaves the master near balance as it closes
vlevel0 levelsource0 0 pwl(0 {vdd} {edge0} {vdd} {edge0+10p} 0)
vlevel1 levelsource1 0 pwl(0 {vdd} {edge1} {vdd} {edge1+10p} 0)
vlevel2 levelsource2 0 pwl(0 {vdd} {edge2} {vdd} {edge2+10p} 0)
vlevel3 levelsource3 0 pwl(0 {vdd} {edge3} {vdd} {edge3+10p} 0)
vrise risesource 0 pwl(0 {vdd} 140p {vdd} 150p 0)
vfall fallsource 0 pwl(0 0 140p 0 150p {vdd})
xdriven0 level0 levelsource0 0 0 nlvt nfin=2
xdriverp0 level0 levelsource0 vdd vdd plvt nfin=2
xdriven1 level1 levelsource1 0 0 nlvt nfin=2
xdriverp1 level1 levelsource1 vdd vdd plvt nfin=2
xdriven2 level2 levelsource2 0 0 nlvt nfin=2
xdriverp2 level2 levelsource2 vdd vdd plvt nfin=2
xdriven3 level3 levelsource3 0 0 nlvt nfin=2
xdriverp3 level3 levelsource3 vdd vdd plvt nfin=2
xdrivenrise rise risesource 0 0 nlvt nfin=2
xdriverprise rise risesource vdd vdd plvt nfin=2
xdrivenfall fall fallsource 0 0 nlvt nfin=2
xdriverpfall fall fallsource vdd vdd plvt nfin=2
xretime0 level0 uclk updateb q0 vdd 0 aligner_retime
xretime1 level1 uclk updateb q1 vdd 0 aligner_retime
xretime2 level2 uclk updateb q2 vdd 0 aligner_retime
xretime3 level3 uclk updateb q3 vdd 0 aligner_retime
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

* balance search on the input edge. The first and last runs place flops on both ends of the
* bracket, and each run between shrinks it five-fold. The side is the sign of master against masterb just before din falls
setplot const
set master = .master
set inverted = .masterb
let low = 150e-12
let high = 240e-12
let placed = 0*vector(4)
let sides = 0*vector(4)
let growth = 0*vector(2)
let clocktoq = 0*vector(2)
let search = 0
while search lt 8
  foreach flop 0 1 2 3
    let share = ($flop + 1)/5 + ((search eq 0) + (search eq 7))*($flop/3 - ($flop + 1)/5)
    let const.placed[$flop] = low + (high - low)*share
    let edge = placed[$flop]
    alterparam edge$flop = $&edge
  end

  * the last run, with its outer flops on the ends of a bracket about 0.002 ps wide, gives tau. Its
  * tolerance is tightened because the default one is about 0.3 mV, a third of the smallest level
  * measured
  if search eq 7
    option reltol=1e-5
  end
  reset
  tran 0.25p 355p 0 0.25p uic
  let ending = time[length(time) - 1]
  if ending lt 354.9e-12
    echo aligner_retime: balance search run $&const.search stopped at $&ending s, no figures
    quit 1
  end

  let last = length(time) - 1
  foreach flop 0 1 2 3
    let const.sides[$flop] = v(xretime$flop$master)[last] gt v(xretime$flop$inverted)[last]
  end

  * first instants at which the outer flops' masters are 1 and 10 mV apart, after the din edge
  * because their inputs differ by far less before it
  let half = 0.5*v(vdd)[0]
  let dinedge = -1
  meas tran dinedge when v(din)=$&half rise=2
  if dinedge lt 150e-12
    echo aligner_retime: no second din edge, no figures
    quit 1
  end
  let apart = abs(v(xretime0.master) - v(xretime3.master))
  let grown = 1
  let grownmore = 1
  meas tran grown when apart=0.001 rise=1
  meas tran grownmore when apart=0.01 rise=1
  let const.growth[0] = grown - 1*(grown lt dinedge)
  let const.growth[1] = grownmore

  * clock to output of the flops whose input changed, a failed measure keeping its sentinel
  let risen = -1
  let fallen = -1
  meas tran risen when v(qrise)=$&half rise=last
  meas tran fallen when v(qfall)=$&half fall=last
  let const.clocktoq[0] = (risen - dinedge)*1e12
  let const.clocktoq[1] = (fallen - dinedge)*1e12
  destroy all
  setplot const

  if vecmin(clocktoq) le 0
    echo aligner_retime: a flop did not take its changed input after the din edge, no figures
    quit 1
  end
  if (search eq 0) + (search eq 7) gt 0
    if sides[0] + 1 - sides[3] lt 2
      echo aligner_retime: the end flops do not straddle the balance, which should lie between input edges at 150 and 240 ps, no figures
      quit 1
    end
  end

  * an input that rises too late leaves the master low. The first flop that ends low closes the
  * bracket from above, the last one before it from below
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
  let search = search + 1
end

* tau from the growth of the difference between two flops near balance from 1 to 10 mV, which
* takes ln(10) time constants. A level never reached keeps its 1 s, and one reached before the
* din edge is marked negative
if vecmax(growth) gt 1e-9
  echo aligner_retime: two flops near balance never drew 10 mV apart, no regeneration
  quit 1
end
if vecmin(growth) lt 0
  echo aligner_retime: two flops near balance were 1 mV apart before the din edge, no tau
  quit 1
end
let tau_ps = (growth[1] - growth[0])/ln(10)*1e12
if tau_ps le 0
  echo aligner_retime: no growth between 1 and 10 mV, no tau
  quit 1
end
let clock_to_q_ps = vecmax(clocktoq)
let balance = (low + high)/2
echo balance with the input edge at $&balance s
echo tau_ps = $&tau_ps
echo clock_to_q_ps = $&clock_to_q_ps

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
