.include devices.sp
.subckt aligner_flop d clk clkb q vdd vss

* master, open while clk is low; it closes on the data edge and resolves during the pulse
xmastern d clkb master vss nlvt nfin=2 $ fast capture of a phase edge
xmasterp d clk master vdd plvt nfin=2 $ matched to xmastern
xmasterin masterb master vss vss nslvt nfin=3 $ slvt and 3 fins for regeneration, tau 4.2 ps against 8.4 at ss_hot with doubled wires
xmasterip masterb master vdd vdd pslvt nfin=3 $ matched to xmasterin
xkeepn master masterb vss vss nslvt nfin=1 $ regenerative keeper, one fin; with two the phase no longer overdrives it
xkeepp master masterb vdd vdd pslvt nfin=1 $ matched to xkeepn, still overdriven by the phase buffer

* slave, open while clk is high; dynamic, the node is rewritten on every data edge
xslaven masterb clk slave vss nlvt nfin=1 $ minimum, the slave has the whole pulse
xslavep masterb clkb slave vdd plvt nfin=1 $ matched to xslaven
xoutn q slave vss vss nlvt nfin=2 $ overdrives the second column's keeper through its pass gate
xoutp q slave vdd vdd plvt nfin=2 $ matched to xoutn

* wire loads
cw1 master vss {0.15f*wire_scale}
cw2 masterb vss {0.15f*wire_scale}
cw3 slave vss {0.15f*wire_scale}

.ends aligner_flop
