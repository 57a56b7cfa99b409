.include devices.sp
.subckt aligner_slice pointer pointerb below above preset next load loadb stay stayb up upb down downb
+ bit bitnext sample0 sample1 peer peernext peerafter window window1 window2 window4 window5
+ free1 free2 free4 free5 vdd vss

* next pointer bit; exactly one of load, stay, up and down is high
xloadn preset load next vss nlvt nfin=1 $ minimum, static code
xloadp preset loadb next vdd plvt nfin=1 $ matched to xloadn
xstayn pointer stay next vss nlvt nfin=1 $ minimum
xstayp pointer stayb next vdd plvt nfin=1 $ matched to xstayn
xupn below up next vss nlvt nfin=1 $ minimum
xupp below upb next vdd plvt nfin=1 $ matched to xupn
xdownn above down next vss nlvt nfin=1 $ minimum
xdownp above downb next vdd plvt nfin=1 $ matched to xdownn

* pointer complement for the shared selectors
xpointern pointerb pointer vss vss nlvt nfin=1 $ six pass-gate gates
xpointerp pointerb pointer vdd vdd plvt nfin=1 $ matched to xpointern

* peer window, low while the peer is at this phase or one or two above
xwindowp1 windowf1 peer vdd vdd plvt nfin=2 $ three in series, sized up for the peer path
xwindowp2 windowf2 peernext windowf1 vdd plvt nfin=2 $ as xwindowp1
xwindowp3 window peerafter windowf2 vdd plvt nfin=2 $ as xwindowp1
xwindown1 window peer vss vss nlvt nfin=1 $ minimum
xwindown2 window peernext vss vss nlvt nfin=1 $ minimum
xwindown3 window peerafter vss vss nlvt nfin=1 $ minimum

* selector taps, on while the pointer is at this phase
xsample0n bit pointer sample0 vss nlvt nfin=1 $ minimum, one of eight on a shared node
xsample0p bit pointerb sample0 vdd plvt nfin=1 $ matched to xsample0n
xsample1n bitnext pointer sample1 vss nlvt nfin=1 $ as xsample0n
xsample1p bitnext pointerb sample1 vdd plvt nfin=1 $ as xsample0p
xfree2n window2 pointer free2 vss nlvt nfin=1 $ as xsample0n
xfree2p window2 pointerb free2 vdd plvt nfin=1 $ as xsample0p
xfree4n window4 pointer free4 vss nlvt nfin=1 $ as xsample0n
xfree4p window4 pointerb free4 vdd plvt nfin=1 $ as xsample0p
xfree1n window1 pointer free1 vss nlvt nfin=1 $ as xsample0n
xfree1p window1 pointerb free1 vdd plvt nfin=1 $ as xsample0p
xfree5n window5 pointer free5 vss nlvt nfin=1 $ as xsample0n
xfree5p window5 pointerb free5 vdd plvt nfin=1 $ as xsample0p

* wire loads
cw1 windowf1 vss {0.15f*wire_scale}
cw2 windowf2 vss {0.15f*wire_scale}

.ends aligner_slice
