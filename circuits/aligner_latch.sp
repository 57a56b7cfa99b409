.include devices.sp
.subckt aligner_latch select siblingb pairnone halfnone phase earlier earlierb phaseb heldb held vdd vss

* phase complement, also the next latch's earlier phase
xphasebn phaseb phase vss vss nlvt nfin=1 $ four gates
xphasebp phaseb phase vdd vdd plvt nfin=1 $ matched to xphasebn

* data: the rotated select, or the held one until another latch holds
xdatan1 datab select vss vss nlvt nfin=1 $ minimum
xdatan2 datab held dataf1 vss nlvt nfin=1 $ minimum
xdatan3 dataf1 siblingb dataf3 vss nlvt nfin=1 $ minimum
xdatan4 dataf3 pairnone dataf4 vss nlvt nfin=1 $ minimum
xdatan5 dataf4 halfnone vss vss nlvt nfin=1 $ minimum
xdatap1 datab select dataf2 vdd plvt nfin=1 $ minimum
xdatap2 dataf2 held vdd vdd plvt nfin=1 $ minimum
xdatap3 dataf2 siblingb vdd vdd plvt nfin=1 $ minimum
xdatap4 dataf2 pairnone vdd vdd plvt nfin=1 $ minimum
xdatap5 dataf2 halfnone vdd vdd plvt nfin=1 $ minimum

* first latch, open while its phase is low; it resolves while the phase is high
xfirstn datab phaseb first vss nlvt nfin=1 $ minimum
xfirstp datab phase first vdd plvt nfin=1 $ matched to xfirstn
xfirstbn firstb first vss vss nlvt nfin=1 $ minimum
xfirstbp firstb first vdd vdd plvt nfin=1 $ matched to xfirstbn
xkeepn1 first phase keepf1 vss nlvt nfin=1 $ regenerative loop, minimum
xkeepn2 keepf1 firstb vss vss nlvt nfin=1 $ as xkeepn1
xkeepp1 first phaseb keepf2 vdd plvt nfin=1 $ as xkeepn1
xkeepp2 keepf2 firstb vdd vdd plvt nfin=1 $ as xkeepn1

* second latch, open while this phase and the one before are both high, so the gated phase
* never changes while it is low; dynamic, it is rewritten every period
xsecondp1 secondf1 phaseb vdd vdd plvt nfin=2 $ three in series, merge gates and the held inverter
xsecondp2 secondf2 earlierb secondf1 vdd plvt nfin=2 $ as xsecondp1
xsecondp3 heldb firstb secondf2 vdd plvt nfin=2 $ as xsecondp1
xsecondn1 heldb firstb secondf3 vss nlvt nfin=2 $ as xsecondp1
xsecondn2 secondf3 phase secondf4 vss nlvt nfin=2 $ as xsecondp1
xsecondn3 secondf4 earlier vss vss nlvt nfin=2 $ as xsecondp1

* held
xheldn held heldb vss vss nlvt nfin=1 $ data gate and two handover gates
xheldp held heldb vdd vdd plvt nfin=1 $ matched to xheldn

* wire loads
cw1 datab vss {0.15f*wire_scale}
cw2 dataf1 vss {0.15f*wire_scale}
cw3 dataf2 vss {0.15f*wire_scale}
cw12 dataf3 vss {0.15f*wire_scale}
cw13 dataf4 vss {0.15f*wire_scale}
cw4 first vss {0.15f*wire_scale}
cw5 firstb vss {0.15f*wire_scale}
cw6 keepf1 vss {0.15f*wire_scale}
cw7 keepf2 vss {0.15f*wire_scale}
cw8 secondf1 vss {0.15f*wire_scale}
cw9 secondf2 vss {0.15f*wire_scale}
cw10 secondf3 vss {0.15f*wire_scale}
cw11 secondf4 vss {0.15f*wire_scale}

.ends aligner_latch
