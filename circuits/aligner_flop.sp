.include devices.sp
.subckt aligner_flop d clk clkb q vdd vss

* master, open while clk is low; it closes on the data edge and resolves during the pulse
xmastern d clkb master vss nlvt nfin=2 $ fast capture of a phase edge
xmasterp d clk master vdd plvt nfin=2 $ matched to xmastern
xmasterin masterb master vss vss nlvt nfin=1 $ drives the slave pass gate only
xmasterip masterb master vdd vdd plvt nfin=1 $ matched to xmasterin
xkeepn master masterb vss vss nlvt nfin=1 $ regenerative keeper, lvt because rvt near threshold at mid-rail settled in 59 ps at ss_hot
xkeepp master masterb vdd vdd plvt nfin=1 $ matched to xkeepn, still overdriven by the phase buffer

* slave, open while clk is high; dynamic, the node is rewritten on every data edge
xslaven masterb clk slave vss nlvt nfin=1 $ minimum, the slave has the whole pulse
xslavep masterb clkb slave vdd plvt nfin=1 $ matched to xslaven
xoutn q slave vss vss nlvt nfin=1 $ one pass gate and wire
xoutp q slave vdd vdd plvt nfin=1 $ matched to xoutn

* wire loads
cw1 master vss {0.15f*wire_scale}
cw2 masterb vss {0.15f*wire_scale}
cw3 slave vss {0.15f*wire_scale}

.ends aligner_flop
