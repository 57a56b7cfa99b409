.include devices.sp
.subckt aligner_flop d clk q vdd vss

* local clock
xclockn clockb clk vss vss nlvt nfin=2 $ sharp master close sets the aperture
xclockp clockb clk vdd vdd plvt nfin=2 $ matched to xclockn

* master, open while clk is low
xmastern d clockb master vss nlvt nfin=2 $ fast capture of a phase edge
xmasterp d clk master vdd plvt nfin=2 $ matched to xmastern
xmasterin masterb master vss vss nlvt nfin=1 $ drives the slave gate only
xmasterip masterb master vdd vdd plvt nfin=1 $ matched to xmasterin
xmasterfp1 masterf1 masterb vdd vdd plvt nfin=1 $ keeper, minimum
xmasterfp2 master clockb masterf1 vdd plvt nfin=1 $ keeper, minimum
xmasterfn2 master clk masterf2 vss nlvt nfin=1 $ keeper, minimum
xmasterfn1 masterf2 masterb vss vss nlvt nfin=1 $ keeper, minimum

* slave, open while clk is high; it closes on the falling edge and holds the thermometer bit
xslaven masterb clk slave vss nlvt nfin=1 $ minimum, the slave has the whole pulse
xslavep masterb clockb slave vdd plvt nfin=1 $ matched to xslaven
xoutn q slave vss vss nlvt nfin=1 $ two pass gates and wire
xoutp q slave vdd vdd plvt nfin=1 $ matched to xoutn
xslavefp1 slavef1 q vdd vdd plvt nfin=1 $ keeper, minimum
xslavefp2 slave clk slavef1 vdd plvt nfin=1 $ keeper, minimum
xslavefn2 slave clockb slavef2 vss nlvt nfin=1 $ keeper, minimum
xslavefn1 slavef2 q vss vss nlvt nfin=1 $ keeper, minimum

* wire loads
cw1 clockb vss {0.15f*wire_scale}
cw2 master vss {0.15f*wire_scale}
cw3 masterb vss {0.15f*wire_scale}
cw4 masterf1 vss {0.15f*wire_scale}
cw5 masterf2 vss {0.15f*wire_scale}
cw6 slave vss {0.15f*wire_scale}
cw7 slavef1 vss {0.15f*wire_scale}
cw8 slavef2 vss {0.15f*wire_scale}

.ends aligner_flop
