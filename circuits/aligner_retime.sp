.include devices.sp
.subckt aligner_retime d clk clkb q vdd vss

* second column on the pair controller's clock. Its master regenerates while din is high, after the
* first column's slave has closed, so a boundary flop that the first column left near balance has a
* second din pulse to resolve in before the controller reads it

* master, open while clk is low; the keeper is weaker than the first column's output through the
* input pass gate, so the master still follows its input
xmastern d clkb master vss nlvt nfin=2 $ overdrives the keeper with the first column's output
xmasterp d clk master vdd plvt nfin=2 $ matched to xmastern
xmasterin masterb master vss vss nslvt nfin=4 $ regeneration, masterb is lightly loaded
xmasterip masterb master vdd vdd pslvt nfin=4 $ matched to xmasterin
xkeepn master masterb vss vss nslvt nfin=1 $ regenerative keeper, minimum
xkeepp master masterb vdd vdd pslvt nfin=1 $ matched to xkeepn

* slave, open while clk is high; one slvt pass device, so the keeper fits the aligner's budget.
* A passed high stays above the output inverter's trip point at ss_cold
xslaven masterb clk slave vss nslvt nfin=2 $ a passed high rises as a source follower
xoutn q slave vss vss nlvt nfin=2 $ two tap pass gates and wire
xoutp q slave vdd vdd plvt nfin=2 $ matched to xoutn

* wire loads
cw1 master vss {0.15f*wire_scale}
cw2 masterb vss {0.15f*wire_scale}
cw3 slave vss {0.15f*wire_scale}

.ends aligner_retime
