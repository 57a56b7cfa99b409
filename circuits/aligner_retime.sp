.include devices.sp
.subckt aligner_retime d clk clkb q vdd vss

* second column: a dynamic flop on the pair controller's clock; d is already resolved, and both
* nodes are rewritten on every rising din edge

* master, open while clk is low
xmastern d clkb master vss nlvt nfin=1 $ minimum
xmasterp d clk master vdd plvt nfin=1 $ matched to xmastern
xmasterin masterb master vss vss nlvt nfin=1 $ minimum
xmasterip masterb master vdd vdd plvt nfin=1 $ matched to xmasterin

* slave, open while clk is high
xslaven masterb clk slave vss nlvt nfin=1 $ minimum
xslavep masterb clkb slave vdd plvt nfin=1 $ matched to xslaven
xoutn q slave vss vss nlvt nfin=1 $ two tap pass gates and wire
xoutp q slave vdd vdd plvt nfin=1 $ matched to xoutn

* wire loads
cw1 master vss {0.15f*wire_scale}
cw2 masterb vss {0.15f*wire_scale}
cw3 slave vss {0.15f*wire_scale}

.ends aligner_retime
