.subckt clock_demux d clk q3 q2 q1 q0 clk2g vdd vss

* clock pins of the two divider flops and four capture flops
xclock1 clockb1 clk vdd vss clock_demux_pin
xclock2 clockb2 clk vdd vss clock_demux_pin
xclock3 clockb3 clk vdd vss clock_demux_pin
xclock4 clockb4 clk vdd vss clock_demux_pin
xclock5 clockb5 clk vdd vss clock_demux_pin
xclock6 clockb6 clk vdd vss clock_demux_pin

* data pins of the four capture flops
xdatan datab d vss vss nlvt nfin=4 $ four flop inputs of nfin 1
xdatap datab d vdd vdd plvt nfin=4 $ matched to xdatan
cw0 datab vss {0.15f*wire_scale}

* quiet outputs
rq3 q3 vss 10k
rq2 q2 vss 10k
rq1 q1 vss 10k
rq0 q0 vss 10k
rclk2g clk2g vss 10k

.ends clock_demux

.subckt clock_demux_pin clockb clk vdd vss
xinvn clockb clk vss vss nlvt nfin=2 $ local clock inverter of a flop
xinvp clockb clk vdd vdd plvt nfin=2 $ matched to xinvn
xpassn node clk hold vss nlvt nfin=2 $ master pass gate
xpassp node clockb hold vdd plvt nfin=2 $ its complement side
xkeepn hold clk keep vss nlvt nfin=1 $ keeper clock gate
rnode node vss 10k
rkeep keep vss 10k
cw1 clockb vss {0.15f*wire_scale}
cw2 hold vss {0.15f*wire_scale}
.ends clock_demux_pin
