.include devices.sp
.subckt aligner_latch selectb taken phase after heldb settling vdd vss

* data: the rotated select, or the held one until the new select is taken
xdatan1 data selectb dataf1 vss nrvt nfin=1 $ high threshold, lets go after the release term drops
xdatan2 dataf1 heldb vss vss nlvt nfin=1 $ minimum
xdatan3 dataf1 taken vss vss nlvt nfin=1 $ minimum
xdatap1 data selectb vdd vdd plvt nfin=1 $ minimum
xdatap2 dataf2 heldb vdd vdd plvt nfin=1 $ minimum
xdatap3 data taken dataf2 vdd plvt nfin=1 $ minimum

* latch, open while its own phase is high
xphasebn phaseb phase vss vss nlvt nfin=1 $ two gates
xphasebp phaseb phase vdd vdd plvt nfin=1 $ matched to xphasebn
xpassn data phase store vss nlvt nfin=1 $ minimum, the phase is high for half a ui
xpassp data phaseb store vdd plvt nfin=1 $ matched to xpassn
xheldbn heldb store vss vss nlvt nfin=2 $ gating, release and own hold
xheldbp heldb store vdd vdd plvt nfin=2 $ matched to xheldbn
xstorefp1 storef1 heldb vdd vdd plvt nfin=1 $ keeper, minimum
xstorefp2 store phase storef1 vdd plvt nfin=1 $ keeper, minimum
xstorefn2 store phaseb storef2 vss nlvt nfin=1 $ keeper, minimum
xstorefn1 storef2 heldb vss vss nlvt nfin=1 $ keeper, minimum

* settling: two steps after the phase falls, while a select caught as the latch closed may still
* be resolving; it does not count as taken then, so the old select is not released on a half value
* (after is the phase six steps on, which rises two steps after this one falls)
xsettlingp1 settlingf phase vdd vdd plvt nfin=1 $ minimum
xsettlingp2 settling after settlingf vdd plvt nfin=1 $ minimum
xsettlingn1 settling phase vss vss nlvt nfin=1 $ minimum
xsettlingn2 settling after vss vss nlvt nfin=1 $ minimum

* wire loads
cw1 data vss {0.15f*wire_scale}
cw2 dataf1 vss {0.15f*wire_scale}
cw3 dataf2 vss {0.15f*wire_scale}
cw4 phaseb vss {0.15f*wire_scale}
cw5 store vss {0.15f*wire_scale}
cw6 storef1 vss {0.15f*wire_scale}
cw7 storef2 vss {0.15f*wire_scale}
cw8 settlingf vss {0.15f*wire_scale}

.ends aligner_latch
