* divider of the demux on a 100 ps and on a 62.5 ps clock

* supplies, two copies of the demux on their own
vsup vdd 0 {vdd}
vdmx vddd 0 {vdd}

* clock at 100 ps, a tenth under the shortest period of the doubled-wire lane at ss_hot
vclk clks 0 pulse(0 {vdd} 100p 12p 12p 38p 100p)
rclk clks clk 100
cwclk clk 0 {1f*wire_scale}

* clock at 62.5 ps, the shortest composed-clock period that a pointer repair in lock can give
* (Design review, R37); its first rise is 25 ps later, so rst does not fall on one of its edges
vfast fasts 0 pulse(0 {vdd} 125p 12p 12p 19.25p 62.5p)
rfast fasts fast 100
cwfast fast 0 {1f*wire_scale}

* samplers as the other load on each clock, their inputs held
vdp dps 0 {vdd-0.24}
vdn dns 0 {vdd-0.26}
rdp dps inp {625*rscale}
rdn dns inn {625*rscale}
rfastdp dps fastinp {625*rscale}
rfastdn dns fastinn {625*rscale}
cwp inp 0 {0.15f*wire_scale}
cwn inn 0 {0.15f*wire_scale}
cwfastp fastinp 0 {0.15f*wire_scale}
cwfastn fastinn 0 {0.15f*wire_scale}
rb5 trim5 0 1k
rb4 trim4 0 1k
rb3 trim3 0 1k
rb2 trim2 0 1k
rb1 trim1 0 1k
rb0 trim0 0 1k
xsampler inp inn clk d db trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sampler
xfastsampler fastinp fastinn fast fastd fastdb trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 sampler

* divider reset
vrst rst_source 0 pwl(0 {vdd} 690p {vdd} 710p 0)
rrst rst_source rst 1k
xdemux d clk q3 q2 q1 q0 clk2g rst vddd 0 demux
xfastdemux fastd fast fastq3 fastq2 fastq1 fastq0 fastclk2g rst vddd 0 demux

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
cwfastd fastd 0 {0.15f*wire_scale}
cwfastdb fastdb 0 {0.15f*wire_scale}
clfast3 fastq3 0 {0.85f*cscale}
clfast2 fastq2 0 {0.85f*cscale}
clfast1 fastq1 0 {0.85f*cscale}
clfast0 fastq0 0 {0.85f*cscale}
clfastg fastclk2g 0 {0.85f*cscale}
cwfast3 fastq3 0 {0.15f*wire_scale}
cwfast2 fastq2 0 {0.15f*wire_scale}
cwfast1 fastq1 0 {0.15f*wire_scale}
cwfast0 fastq0 0 {0.15f*wire_scale}
cwfastg fastclk2g 0 {0.15f*wire_scale}

.options klu chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 5.3n 0 3p
wrdata divider_period.dat v(vddd) v(clk) v(clk2g) v(fast) v(fastclk2g)

* cost of this run, for the bench cost table
shell sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
