.include devices.sp

.subckt demux d clk q3 q2 q1 q0 clk2g rst vdd vss

* local clock complement
* four fins keep the clkn edge near that of clk with doubled wire loads at ss. With two, clkn
* lagged 20 ps and took 40 ps to swing, so every pass gate stood half open for half a phase.
xkp clkn clk vdd vdd plvt nfin=4 $ sixteen pass gates and the clkn wire
xkn clkn clk vss vss nlvt nfin=4 $ sixteen pass gates and the clkn wire

* divide by four
* a johnson counter of two flops on the falling edge of clk
* rst forces the forward gate of each master and the feedback gate of each slave, so a = b = 1
* holds in either clock phase with no latch at its trip point, and the slave outputs keep their
* inverter speed. The counter leaves that state at the first falling clk edge after rst falls,
* or at the next one when rst falls just before an edge.
xdaan bbcopy clk dam vss nlvt nfin=2 $ master gate, as the slave's
xdaap bbcopy clkn dam vdd plvt nfin=2 $ master gate, as the slave's
xdarp dar rst vdd vdd plvt nfin=4 $ series pull-up, drives the slave gate within a 31 ps clock phase
xdabp damb dam dar vdd plvt nfin=4 $ series pull-up, drives the slave gate within a 31 ps clock phase
xdabn damb dam vss vss nlvt nfin=2 $ drives the two-fin slave gate
xdarn damb rst vss vss nlvt nfin=1 $ holds damb low in reset
xdacp daf damb vdd vdd plvt nfin=1 $ static, minimum
xdacn daf damb vss vss nlvt nfin=1 $ static, minimum
xdadn daf clkn dam vss nlvt nfin=1 $ static, minimum
xdadp daf clk dam vdd plvt nfin=1 $ static, minimum
xdaen damb clkn ab vss nlvt nfin=2 $ slave gate, flips a within a 31 ps clock phase at ss
xdaep damb clk ab vdd plvt nfin=2 $ slave gate, flips a within a 31 ps clock phase at ss
xdagp a ab vdd vdd plvt nfin=2 $ the master of b, p2 and the wire
xdagn a ab vss vss nlvt nfin=2 $ the master of b, p2 and the wire
xdasp das rst vdd vdd plvt nfin=1 $ feedback only, minimum
xdahp dag a das vdd plvt nfin=1 $ feedback only, minimum
xdahn dag a vss vss nlvt nfin=1 $ static, minimum
xdasn dag rst vss vss nlvt nfin=1 $ holds ab low in reset
xdain dag clk ab vss nlvt nfin=1 $ static, minimum
xdaip dag clkn ab vdd plvt nfin=1 $ static, minimum
xdban a clk dbm vss nlvt nfin=2 $ master gate, as the slave's
xdbap a clkn dbm vdd plvt nfin=2 $ master gate, as the slave's
xdbrp dbr rst vdd vdd plvt nfin=4 $ series pull-up, drives the slave gate within a 31 ps clock phase
xdbbp dbmb dbm dbr vdd plvt nfin=4 $ series pull-up, drives the slave gate within a 31 ps clock phase
xdbbn dbmb dbm vss vss nlvt nfin=2 $ drives the two-fin slave gate
xdbrn dbmb rst vss vss nlvt nfin=1 $ holds dbmb low in reset
xdbcp dbf dbmb vdd vdd plvt nfin=1 $ static, minimum
xdbcn dbf dbmb vss vss nlvt nfin=1 $ static, minimum
xdbdn dbf clkn dbm vss nlvt nfin=1 $ static, minimum
xdbdp dbf clk dbm vdd plvt nfin=1 $ static, minimum
xdben dbmb clkn bb vss nlvt nfin=2 $ slave gate, flips b within a 31 ps clock phase at ss
xdbep dbmb clk bb vdd plvt nfin=2 $ slave gate, flips b within a 31 ps clock phase at ss
xdbgp b bb vdd vdd plvt nfin=2 $ p3, clk2g, the feedback and bbcopy
xdbgn b bb vss vss nlvt nfin=2 $ p3, clk2g, the feedback and bbcopy
* the feedback path has two fins from when bb also fed the master of a, whose charge pulled bb to
* mid-rail at minimum size. On a 62.5 ps clock at ss with doubled wire loads that master still
* slowed bb until the counter divided by five to ten, so it now reads a copy of bb from b.
xdbsp dbs rst vdd vdd plvt nfin=2 $ holds bb
xdbhp dbg b dbs vdd plvt nfin=2 $ holds bb
xdbhn dbg b vss vss nlvt nfin=2 $ holds bb
xdbsn dbg rst vss vss nlvt nfin=1 $ holds bb low in reset
xdbin dbg clk bb vss nlvt nfin=2 $ holds bb
xdbip dbg clkn bb vdd plvt nfin=2 $ holds bb
xdbjp bbcopy b vdd vdd plvt nfin=2 $ data of the master of a, off bb
xdbjn bbcopy b vss vss nlvt nfin=2 $ data of the master of a, off bb

* 2 GHz phases, one UI apart in the order p0 p1 p2 p3
xp0p p0 ab vdd vdd plvt nfin=1 $ one capture flop
xp0n p0 ab vss vss nlvt nfin=1 $ one capture flop
xp1p p1 bb vdd vdd plvt nfin=2 $ four retime flops and a capture flop, as p3
xp1n p1 bb vss vss nlvt nfin=2 $ four retime flops and a capture flop, as p3
xp2p p2 a vdd vdd plvt nfin=1 $ complement for three flops
xp2n p2 a vss vss nlvt nfin=1 $ complement for three flops
xp3p p3 b vdd vdd plvt nfin=2 $ four retime flops and a capture complement
xp3n p3 b vss vss nlvt nfin=2 $ four retime flops and a capture complement
xcgp clk2g b vdd vdd plvt nfin=2 $ output clock, in phase with p3
xcgn clk2g b vss vss nlvt nfin=2 $ output clock, in phase with p3

* capture on p0, p1 and p2
xc0an d p2 c0m vss nlvt nfin=1 $ static, minimum
xc0ap d p0 c0m vdd plvt nfin=1 $ static, minimum
xc0bp c0mb c0m vdd vdd plvt nfin=1 $ static, minimum
xc0bn c0mb c0m vss vss nlvt nfin=1 $ static, minimum
xc0cp c0f c0mb vdd vdd plvt nfin=1 $ static, minimum
xc0cn c0f c0mb vss vss nlvt nfin=1 $ static, minimum
xc0dn c0f p0 c0m vss nlvt nfin=1 $ static, minimum
xc0dp c0f p2 c0m vdd plvt nfin=1 $ static, minimum
xc0en c0mb p0 cn0 vss nlvt nfin=1 $ static, minimum
xc0ep c0mb p2 cn0 vdd plvt nfin=1 $ static, minimum
xc0gp s0 cn0 vdd vdd plvt nfin=1 $ static, minimum
xc0gn s0 cn0 vss vss nlvt nfin=1 $ static, minimum
xc0hp c0g s0 vdd vdd plvt nfin=1 $ static, minimum
xc0hn c0g s0 vss vss nlvt nfin=1 $ static, minimum
xc0in c0g p2 cn0 vss nlvt nfin=1 $ static, minimum
xc0ip c0g p0 cn0 vdd plvt nfin=1 $ static, minimum
xc1an d p3 c1m vss nlvt nfin=1 $ static, minimum
xc1ap d p1 c1m vdd plvt nfin=1 $ static, minimum
xc1bp c1mb c1m vdd vdd plvt nfin=1 $ static, minimum
xc1bn c1mb c1m vss vss nlvt nfin=1 $ static, minimum
xc1cp c1f c1mb vdd vdd plvt nfin=1 $ static, minimum
xc1cn c1f c1mb vss vss nlvt nfin=1 $ static, minimum
xc1dn c1f p1 c1m vss nlvt nfin=1 $ static, minimum
xc1dp c1f p3 c1m vdd plvt nfin=1 $ static, minimum
xc1en c1mb p1 cn1 vss nlvt nfin=1 $ static, minimum
xc1ep c1mb p3 cn1 vdd plvt nfin=1 $ static, minimum
xc1gp s1 cn1 vdd vdd plvt nfin=1 $ static, minimum
xc1gn s1 cn1 vss vss nlvt nfin=1 $ static, minimum
xc1hp c1g s1 vdd vdd plvt nfin=1 $ static, minimum
xc1hn c1g s1 vss vss nlvt nfin=1 $ static, minimum
xc1in c1g p3 cn1 vss nlvt nfin=1 $ static, minimum
xc1ip c1g p1 cn1 vdd plvt nfin=1 $ static, minimum
xc2an d p0 c2m vss nlvt nfin=1 $ static, minimum
xc2ap d p2 c2m vdd plvt nfin=1 $ static, minimum
xc2bp c2mb c2m vdd vdd plvt nfin=1 $ static, minimum
xc2bn c2mb c2m vss vss nlvt nfin=1 $ static, minimum
xc2cp c2f c2mb vdd vdd plvt nfin=1 $ static, minimum
xc2cn c2f c2mb vss vss nlvt nfin=1 $ static, minimum
xc2dn c2f p2 c2m vss nlvt nfin=1 $ static, minimum
xc2dp c2f p0 c2m vdd plvt nfin=1 $ static, minimum
xc2en c2mb p2 cn2 vss nlvt nfin=1 $ static, minimum
xc2ep c2mb p0 cn2 vdd plvt nfin=1 $ static, minimum
xc2gp s2 cn2 vdd vdd plvt nfin=1 $ static, minimum
xc2gn s2 cn2 vss vss nlvt nfin=1 $ static, minimum
xc2hp c2g s2 vdd vdd plvt nfin=1 $ static, minimum
xc2hn c2g s2 vss vss nlvt nfin=1 $ static, minimum
xc2in c2g p0 cn2 vss nlvt nfin=1 $ static, minimum
xc2ip c2g p2 cn2 vdd plvt nfin=1 $ static, minimum

* retime on p3, which also captures the latest bit
xr0an s0 p1 r0m vss nlvt nfin=1 $ static, minimum
xr0ap s0 p3 r0m vdd plvt nfin=1 $ static, minimum
xr0bp r0mb r0m vdd vdd plvt nfin=1 $ static, minimum
xr0bn r0mb r0m vss vss nlvt nfin=1 $ static, minimum
xr0cp r0f r0mb vdd vdd plvt nfin=1 $ static, minimum
xr0cn r0f r0mb vss vss nlvt nfin=1 $ static, minimum
xr0dn r0f p3 r0m vss nlvt nfin=1 $ static, minimum
xr0dp r0f p1 r0m vdd plvt nfin=1 $ static, minimum
xr0en r0mb p3 rn0 vss nlvt nfin=1 $ static, minimum
xr0ep r0mb p1 rn0 vdd plvt nfin=1 $ static, minimum
xr0gp q0 rn0 vdd vdd plvt nfin=2 $ drives the port and its own feedback
xr0gn q0 rn0 vss vss nlvt nfin=2 $ drives the port and its own feedback
xr0hp r0g q0 vdd vdd plvt nfin=1 $ static, minimum
xr0hn r0g q0 vss vss nlvt nfin=1 $ static, minimum
xr0in r0g p1 rn0 vss nlvt nfin=1 $ static, minimum
xr0ip r0g p3 rn0 vdd plvt nfin=1 $ static, minimum
xr1an s1 p1 r1m vss nlvt nfin=1 $ static, minimum
xr1ap s1 p3 r1m vdd plvt nfin=1 $ static, minimum
xr1bp r1mb r1m vdd vdd plvt nfin=1 $ static, minimum
xr1bn r1mb r1m vss vss nlvt nfin=1 $ static, minimum
xr1cp r1f r1mb vdd vdd plvt nfin=1 $ static, minimum
xr1cn r1f r1mb vss vss nlvt nfin=1 $ static, minimum
xr1dn r1f p3 r1m vss nlvt nfin=1 $ static, minimum
xr1dp r1f p1 r1m vdd plvt nfin=1 $ static, minimum
xr1en r1mb p3 rn1 vss nlvt nfin=1 $ static, minimum
xr1ep r1mb p1 rn1 vdd plvt nfin=1 $ static, minimum
xr1gp q1 rn1 vdd vdd plvt nfin=2 $ drives the port and its own feedback
xr1gn q1 rn1 vss vss nlvt nfin=2 $ drives the port and its own feedback
xr1hp r1g q1 vdd vdd plvt nfin=1 $ static, minimum
xr1hn r1g q1 vss vss nlvt nfin=1 $ static, minimum
xr1in r1g p1 rn1 vss nlvt nfin=1 $ static, minimum
xr1ip r1g p3 rn1 vdd plvt nfin=1 $ static, minimum
xr2an s2 p1 r2m vss nlvt nfin=1 $ static, minimum
xr2ap s2 p3 r2m vdd plvt nfin=1 $ static, minimum
xr2bp r2mb r2m vdd vdd plvt nfin=1 $ static, minimum
xr2bn r2mb r2m vss vss nlvt nfin=1 $ static, minimum
xr2cp r2f r2mb vdd vdd plvt nfin=1 $ static, minimum
xr2cn r2f r2mb vss vss nlvt nfin=1 $ static, minimum
xr2dn r2f p3 r2m vss nlvt nfin=1 $ static, minimum
xr2dp r2f p1 r2m vdd plvt nfin=1 $ static, minimum
xr2en r2mb p3 rn2 vss nlvt nfin=1 $ static, minimum
xr2ep r2mb p1 rn2 vdd plvt nfin=1 $ static, minimum
xr2gp q2 rn2 vdd vdd plvt nfin=2 $ drives the port and its own feedback
xr2gn q2 rn2 vss vss nlvt nfin=2 $ drives the port and its own feedback
xr2hp r2g q2 vdd vdd plvt nfin=1 $ static, minimum
xr2hn r2g q2 vss vss nlvt nfin=1 $ static, minimum
xr2in r2g p1 rn2 vss nlvt nfin=1 $ static, minimum
xr2ip r2g p3 rn2 vdd plvt nfin=1 $ static, minimum
xr3an d p1 r3m vss nlvt nfin=1 $ static, minimum
xr3ap d p3 r3m vdd plvt nfin=1 $ static, minimum
xr3bp r3mb r3m vdd vdd plvt nfin=1 $ static, minimum
xr3bn r3mb r3m vss vss nlvt nfin=1 $ static, minimum
xr3cp r3f r3mb vdd vdd plvt nfin=1 $ static, minimum
xr3cn r3f r3mb vss vss nlvt nfin=1 $ static, minimum
xr3dn r3f p3 r3m vss nlvt nfin=1 $ static, minimum
xr3dp r3f p1 r3m vdd plvt nfin=1 $ static, minimum
xr3en r3mb p3 rn3 vss nlvt nfin=1 $ static, minimum
xr3ep r3mb p1 rn3 vdd plvt nfin=1 $ static, minimum
xr3gp q3 rn3 vdd vdd plvt nfin=2 $ drives the port and its own feedback
xr3gn q3 rn3 vss vss nlvt nfin=2 $ drives the port and its own feedback
xr3hp r3g q3 vdd vdd plvt nfin=1 $ static, minimum
xr3hn r3g q3 vss vss nlvt nfin=1 $ static, minimum
xr3in r3g p1 rn3 vss nlvt nfin=1 $ static, minimum
xr3ip r3g p3 rn3 vdd plvt nfin=1 $ static, minimum

* wire loads
cw1 dam vss {0.15f*wire_scale}
cw2 damb vss {0.15f*wire_scale}
cw3 daf vss {0.15f*wire_scale}
cw4 dag vss {0.15f*wire_scale}
cw5 dbm vss {0.15f*wire_scale}
cw6 dbmb vss {0.15f*wire_scale}
cw7 dbf vss {0.15f*wire_scale}
cw8 dbg vss {0.15f*wire_scale}
cw9 ab vss {0.15f*wire_scale}
cw10 a vss {0.15f*wire_scale}
cw11 bb vss {0.15f*wire_scale}
cw12 b vss {0.15f*wire_scale}
cw13 c0m vss {0.15f*wire_scale}
cw14 c0mb vss {0.15f*wire_scale}
cw15 c0f vss {0.15f*wire_scale}
cw16 c0g vss {0.15f*wire_scale}
cw17 cn0 vss {0.15f*wire_scale}
cw18 s0 vss {0.15f*wire_scale}
cw19 c1m vss {0.15f*wire_scale}
cw20 c1mb vss {0.15f*wire_scale}
cw21 c1f vss {0.15f*wire_scale}
cw22 c1g vss {0.15f*wire_scale}
cw23 cn1 vss {0.15f*wire_scale}
cw24 s1 vss {0.15f*wire_scale}
cw25 c2m vss {0.15f*wire_scale}
cw26 c2mb vss {0.15f*wire_scale}
cw27 c2f vss {0.15f*wire_scale}
cw28 c2g vss {0.15f*wire_scale}
cw29 cn2 vss {0.15f*wire_scale}
cw30 s2 vss {0.15f*wire_scale}
cw31 r0m vss {0.15f*wire_scale}
cw32 r0mb vss {0.15f*wire_scale}
cw33 r0f vss {0.15f*wire_scale}
cw34 r0g vss {0.15f*wire_scale}
cw35 rn0 vss {0.15f*wire_scale}
cw36 r1m vss {0.15f*wire_scale}
cw37 r1mb vss {0.15f*wire_scale}
cw38 r1f vss {0.15f*wire_scale}
cw39 r1g vss {0.15f*wire_scale}
cw40 rn1 vss {0.15f*wire_scale}
cw41 r2m vss {0.15f*wire_scale}
cw42 r2mb vss {0.15f*wire_scale}
cw43 r2f vss {0.15f*wire_scale}
cw44 r2g vss {0.15f*wire_scale}
cw45 rn2 vss {0.15f*wire_scale}
cw46 r3m vss {0.15f*wire_scale}
cw47 r3mb vss {0.15f*wire_scale}
cw48 r3f vss {0.15f*wire_scale}
cw49 r3g vss {0.15f*wire_scale}
cw50 rn3 vss {0.15f*wire_scale}
cw51 clkn vss {1f*wire_scale}
cw52 p0 vss {1f*wire_scale}
cw53 p1 vss {1f*wire_scale}
cw54 p2 vss {1f*wire_scale}
cw55 p3 vss {1f*wire_scale}
cw56 dar vss {0.15f*wire_scale}
cw57 das vss {0.15f*wire_scale}
cw58 dbr vss {0.15f*wire_scale}
cw59 dbs vss {0.15f*wire_scale}
cw60 bbcopy vss {0.15f*wire_scale}

.ends demux
