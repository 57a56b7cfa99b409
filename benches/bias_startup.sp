bias start-up from a fast and a slow supply ramp

* every supply ramps from zero together
.param ramp=100p
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vvref vref_source 0 0.2
rvref vref_source vref 1k

* pads left to the termination, because the board's 100 nf coupling would hold them near ground
* for hundreds of microseconds after the ramp

* termination at mid code 10000, bias and both ctle stages at trim code 0
rterm4 vdd term4 1k
rterm3 0 term3 1k
rterm2 0 term2 1k
rterm1 0 term1 1k
rterm0 0 term0 1k
xterm padp padn inp inn term4 term3 term2 term1 term0 vdd 0 rx_term
xbias vref bias_ctle bias_interp vdd 0 bias
xctle1 inp inn 0 midp midn bias_ctle 0 0 vdd 0 ctle
xctle2 midp midn 0 outp outn bias_ctle 0 0 vdd 0 ctle

* interpolator tails, four fins at a 0.2 v drain
xinterp interp_drain bias_interp 0 0 nlvt nfin=4
vinterp interp_drain 0 0.2

* wire loads
cw1 inp 0 {0.15f*wire_scale}
cw2 inn 0 {0.15f*wire_scale}
cw3 midp 0 {0.15f*wire_scale}
cw4 midn 0 {0.15f*wire_scale}
cw5 outp 0 {0.15f*wire_scale}
cw6 outn 0 {0.15f*wire_scale}
cw7 bias_ctle 0 {0.15f*wire_scale}
cw8 bias_interp 0 {0.15f*wire_scale}

* the loop snaps on within a few ns after the fast ramp, so that run keeps a 20 ps step, and it is
* read after ten time constants of the termination's centre-tap decoupling. The slow ramp moves
* every node slowly and takes steps of up to 5 ns
.control
set num_threads=1
tran 1p 400n 0 20p
meas tran fast_first_v find v(midp) at=400n
meas tran fast_firstb_v find v(midn) at=400n
meas tran fast_second_v find v(outp) at=400n
meas tran fast_secondb_v find v(outn) at=400n
meas tran fast_supply_v find v(vdd) at=400n
let fast_load_drop_v = fast_supply_v - (fast_first_v + fast_firstb_v)/2
let fast_second_drop_v = fast_supply_v - (fast_second_v + fast_secondb_v)/2
print fast_load_drop_v fast_second_drop_v
alterparam ramp=10u
reset
tran 10p 10.1u 0 5n
meas tran slow_first_v find v(midp) at=10.1u
meas tran slow_firstb_v find v(midn) at=10.1u
meas tran slow_second_v find v(outp) at=10.1u
meas tran slow_secondb_v find v(outn) at=10.1u
meas tran slow_supply_v find v(vdd) at=10.1u
let slow_load_drop_v = slow_supply_v - (slow_first_v + slow_firstb_v)/2
let slow_second_drop_v = slow_supply_v - (slow_second_v + slow_secondb_v)/2
print slow_load_drop_v slow_second_drop_v
shell sh $ROOT/benches/ngspice_cpu.sh
quit
.endc
.end
