.include devices.sp
.subckt phase_buffer in out vdd vss

* input stage
xp1 mid in vdd vdd plvt nfin=5 $ fanout of four into the driver
xn1 mid in vss vss nlvt nfin=4 $ matched to xp1 for equal rise and fall
cw1 mid vss {0.15f*wire_scale}

* driver
xp2 out mid vdd vdd plvt nfin=20 $ about 20 ps edges into both aligners at tt
xn2 out mid vss vss nlvt nfin=16 $ matched to xp2 for equal rise and fall

.ends phase_buffer
