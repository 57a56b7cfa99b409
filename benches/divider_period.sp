* divider of the demux on a 100 ps clock

* supplies, the demux on its own
vsup vdd 0 {vdd}
vdmx vddd 0 {vdd}

* clock at 100 ps, a tenth under the shortest period of the doubled-wire lane at ss_hot
vclk clks 0 pulse(0 {vdd} 100p 12p 12p 38p 100p)
rclk clks clk 100
cwclk clk 0 {1f*wire_scale}

* sampler as the other load on clk, its input held
vdp dps 0 {vdd-0.24}
vdn dns 0 {vdd-0.26}
rdp dps inp {625*rscale}
rdn dns inn {625*rscale}
cwp inp 0 {0.15f*wire_scale}
cwn inn 0 {0.15f*wire_scale}
rb5 trim5 0 1k
rb4 trim4 0 1k
rb3 trim3 0 1k
rb2 trim2 0 1k
rb1 trim1 0 1k
rb0 trim0 0 1k
xsampler inp inn clk d db trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sampler

* divider reset
vrst rst_source 0 pwl(0 {vdd} 690p {vdd} 710p 0)
rrst rst_source rst 1k
xdemux d clk q3 q2 q1 q0 clk2g rst vddd 0 demux

* loads, as in the demux check
cwd d 0 {0.15f*wire_scale}
cwdb db 0 {0.15f*wire_scale}
cl3 q3 0 {0.85f*cscale}
cl2 q2 0 {0.85f*cscale}
cl1 q1 0 {0.85f*cscale}
cl0 q0 0 {0.85f*cscale}
clg clk2g 0 {0.85f*cscale}
cw3 q3 0 {0.15f*wire_scale}
cw2 q2 0 {0.15f*wire_scale}
cw1 q1 0 {0.15f*wire_scale}
cw0 q0 0 {0.15f*wire_scale}
cwg clk2g 0 {0.15f*wire_scale}

.options klu chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 5.3n 0 3p
wrdata divider_period.dat v(vddd) v(clk) v(clk2g)

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
