.include devices.sp
.subckt aligner_register d q master masterb slave slaveb vdd vss

* master, open while master is high
xinn d master hold vss nlvt nfin=1 $ minimum, d settles well ahead of the edge
xinp d masterb hold vdd plvt nfin=1 $ matched to xinn
xholdin holdb hold vss vss nlvt nfin=1 $ drives the slave gate only
xholdip holdb hold vdd vdd plvt nfin=1 $ matched to xholdin
xholdfp1 holdf1 holdb vdd vdd plvt nfin=1 $ keeper, minimum
xholdfp2 hold master holdf1 vdd plvt nfin=1 $ keeper, minimum
xholdfn2 hold masterb holdf2 vss nlvt nfin=1 $ keeper, minimum
xholdfn1 holdf2 holdb vss vss nlvt nfin=1 $ keeper, minimum

* slave, open while slave is high
xslaven holdb slave store vss nlvt nfin=1 $ minimum
xslavep holdb slaveb store vdd plvt nfin=1 $ matched to xslaven
xoutn q store vss vss nlvt nfin=2 $ about ten gates, wire and the peer
xoutp q store vdd vdd plvt nfin=2 $ matched to xoutn
xstorefp1 storef1 q vdd vdd plvt nfin=1 $ keeper, minimum
xstorefp2 store slave storef1 vdd plvt nfin=1 $ keeper, minimum
xstorefn2 store slaveb storef2 vss nlvt nfin=1 $ keeper, minimum
xstorefn1 storef2 q vss vss nlvt nfin=1 $ keeper, minimum

* wire loads
cw1 hold vss {0.15f*wire_scale}
cw2 holdb vss {0.15f*wire_scale}
cw3 holdf1 vss {0.15f*wire_scale}
cw4 holdf2 vss {0.15f*wire_scale}
cw5 store vss {0.15f*wire_scale}
cw6 storef1 vss {0.15f*wire_scale}
cw7 storef2 vss {0.15f*wire_scale}

.ends aligner_register
