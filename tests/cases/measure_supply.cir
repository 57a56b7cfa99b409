supply current sign and wrdata layout
vdd_fe vdd_fe 0 0.7
rfe vdd_fe 0 700
vdd_ck vdd_ck 0 0.7
rck vdd_ck 0 350
vdata data 0 pulse(0 0.7 100p 20p 20p 200p 500p)
rdata data 0 1k
.tran 10p 1n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata measure_supply.txt v(data) i(vdd_fe) i(vdd_ck)
.endc
.end
