.include devices.sp
.subckt aligner_register preset below above load stay up down
+ masteron masteronb slaveon slaveonb bit bitnext early late pointer pointerb vdd vss

* next pointer bit; exactly one of load, stay, up and down is high
* nmos pass gates only, so a high reaches next a threshold below vdd; the master keeper restores
* it to the rail as the master closes, which needs the master inverter's low trip point
xloadn preset load next vss nslvt nfin=2 $ slvt, two fins, so the 0.44 V passed high reaches the master in a 62 ps din low
xstayn pointer stay next vss nslvt nfin=2 $ as xloadn
xupn below up next vss nslvt nfin=2 $ as xloadn
xdownn above down next vss nslvt nfin=2 $ as xloadn

* master, open while din is low or load is high; static, because din can stop high on an idle line
xmastern next masteron master vss nlvt nfin=1 $ minimum
xmasterp next masteronb master vdd plvt nfin=1 $ matched to xmastern
xmasterin masterb master vss vss nslvt nfin=2 $ trips near 0.25 V; at 0.39 V a passed high fell at ss_cold
xmasterip masterb master vdd vdd plvt nfin=1 $ minimum, its input idles a threshold low
xholdn1 master masteronb holdf1 vss nlvt nfin=1 $ keeper, minimum
xholdn2 holdf1 masterb vss vss nlvt nfin=1 $ keeper, minimum
xholdp1 master masteron holdf2 vdd plvt nfin=1 $ keeper, restores the passed high
xholdp2 holdf2 masterb vdd vdd plvt nfin=1 $ keeper, minimum

* slave, open while din is high or load is high; static, as the master
xslaven masterb slaveon pointerb vss nlvt nfin=1 $ minimum
xslavep masterb slaveonb pointerb vdd plvt nfin=1 $ matched to xslaven
xoutn pointer pointerb vss vss nlvt nfin=2 $ rotator, three mux inputs, controller taps and wire
xoutp pointer pointerb vdd vdd plvt nfin=2 $ matched to xoutn
xkeepn1 pointerb slaveonb keepf1 vss nlvt nfin=1 $ keeper, minimum
xkeepn2 keepf1 pointer vss vss nlvt nfin=1 $ keeper, minimum
xkeepp1 pointerb slaveon keepf2 vdd plvt nfin=1 $ keeper, minimum
xkeepp2 keepf2 pointer vdd vdd plvt nfin=1 $ keeper, minimum

* selector taps, on while the pointer is at this phase
xearlyn bit pointer early vss nlvt nfin=1 $ minimum, one of eight on a shared node
xearlyp bit pointerb early vdd plvt nfin=1 $ matched to xearlyn
xlaten bitnext pointer late vss nlvt nfin=1 $ as xearlyn
xlatep bitnext pointerb late vdd plvt nfin=1 $ as xearlyp

* wire loads
cw1 next vss {0.15f*wire_scale}
cw2 master vss {0.15f*wire_scale}
cw3 masterb vss {0.15f*wire_scale}
cw4 keepf1 vss {0.15f*wire_scale}
cw5 keepf2 vss {0.15f*wire_scale}
cw6 holdf1 vss {0.15f*wire_scale}
cw7 holdf2 vss {0.15f*wire_scale}

.ends aligner_register
