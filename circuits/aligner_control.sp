.include devices.sp
.subckt aligner_control din load follow off0 sample0 sample1 free1 free2 free4 free5 lastup lastdown
+ master masterb slave slaveb loadb stay stayb up upb down downb wantup wantdown advance vdd vss

* register clocks; load holds both latches open
xloadbn loadb load vss vss nlvt nfin=1 $ eight pass-gate gates
xloadbp loadb load vdd vdd plvt nfin=1 $ matched to xloadbn
xmastern1 master din masterf vss nlvt nfin=2 $ ten registers
xmastern2 masterf loadb vss vss nlvt nfin=2 $ as xmastern1
xmasterp1 master din vdd vdd plvt nfin=2 $ ten registers
xmasterp2 master loadb vdd vdd plvt nfin=2 $ as xmasterp1
xmasterbn masterb master vss vss nlvt nfin=2 $ ten registers
xmasterbp masterb master vdd vdd plvt nfin=2 $ matched to xmasterbn
xslavebp1 slavebf din vdd vdd plvt nfin=2 $ ten registers
xslavebp2 slaveb load slavebf vdd plvt nfin=2 $ as xslavebp1
xslavebn1 slaveb din vss vss nlvt nfin=2 $ ten registers
xslavebn2 slaveb load vss vss nlvt nfin=2 $ as xslavebn1
xslaven slave slaveb vss vss nlvt nfin=2 $ ten registers
xslavep slave slaveb vdd vdd plvt nfin=2 $ matched to xslaven

* wanted direction, cleared by load
xsample1bn sample1b sample1 vss vss nlvt nfin=1 $ minimum
xsample1bp sample1b sample1 vdd vdd plvt nfin=1 $ matched to xsample1bn
xwantupp1 wantupf sample1b vdd vdd plvt nfin=1 $ minimum
xwantupp2 wantup load wantupf vdd plvt nfin=1 $ minimum
xwantupn1 wantup sample1b vss vss nlvt nfin=1 $ minimum
xwantupn2 wantup load vss vss nlvt nfin=1 $ minimum
xwantdownp1 wantdownf1 sample0 vdd vdd plvt nfin=1 $ minimum
xwantdownp2 wantdownf2 sample1 wantdownf1 vdd plvt nfin=1 $ minimum
xwantdownp3 wantdown load wantdownf2 vdd plvt nfin=1 $ minimum
xwantdownn1 wantdown sample0 vss vss nlvt nfin=1 $ minimum
xwantdownn2 wantdown sample1 vss vss nlvt nfin=1 $ minimum
xwantdownn3 wantdown load vss vss nlvt nfin=1 $ minimum

* filtered moves, the same want on two updates
xlastupbn lastupb lastup vss vss nlvt nfin=1 $ minimum
xlastupbp lastupb lastup vdd vdd plvt nfin=1 $ matched to xlastupbn
xlastdownbn lastdownb lastdown vss vss nlvt nfin=1 $ minimum
xlastdownbp lastdownb lastdown vdd vdd plvt nfin=1 $ matched to xlastdownbn
xmoveupp1 moveupf sample1b vdd vdd plvt nfin=1 $ minimum
xmoveupp2 moveup lastupb moveupf vdd plvt nfin=1 $ minimum
xmoveupn1 moveup sample1b vss vss nlvt nfin=1 $ minimum
xmoveupn2 moveup lastupb vss vss nlvt nfin=1 $ minimum
xmovedownp1 movedownf1 sample0 vdd vdd plvt nfin=1 $ minimum
xmovedownp2 movedownf2 sample1 movedownf1 vdd plvt nfin=1 $ minimum
xmovedownp3 movedown lastdownb movedownf2 vdd plvt nfin=1 $ minimum
xmovedownn1 movedown sample0 vss vss nlvt nfin=1 $ minimum
xmovedownn2 movedown sample1 vss vss nlvt nfin=1 $ minimum
xmovedownn3 movedown lastdownb vss vss nlvt nfin=1 $ minimum

* separation bound; the peer moves one din pulse before this aligner samples it, so the path is short
xrefuseupn refuseup free4 vss vss nlvt nfin=1 $ minimum
xrefuseupp refuseup free4 vdd vdd plvt nfin=1 $ matched to xrefuseupn
xrefusedownn refusedown free2 vss vss nlvt nfin=1 $ minimum
xrefusedownp refusedown free2 vdd vdd plvt nfin=1 $ matched to xrefusedownn

* up: a wanted up move the bound allows, or a refused down move when following
xgoupn1 goupb moveup goupf1 vss nlvt nfin=2 $ two in series, peer path
xgoupn2 goupf1 free4 vss vss nlvt nfin=2 $ as xgoupn1
xgoupn3 goupb follow goupf2 vss nlvt nfin=2 $ three in series, peer path
xgoupn4 goupf2 movedown goupf3 vss nlvt nfin=2 $ as xgoupn3
xgoupn5 goupf3 refusedown vss vss nlvt nfin=2 $ as xgoupn3
xgoupp1 goupf4 moveup vdd vdd plvt nfin=2 $ two in series, peer path
xgoupp2 goupf4 free4 vdd vdd plvt nfin=2 $ as xgoupp1
xgoupp3 goupb follow goupf4 vdd plvt nfin=2 $ as xgoupp1
xgoupp4 goupb movedown goupf4 vdd plvt nfin=2 $ as xgoupp1
xgoupp5 goupb refusedown goupf4 vdd plvt nfin=2 $ as xgoupp1

* the half-period case (sample0 low, sample1 high) wants up; when the bound refuses that,
* both aligners step down towards the peer, or the pair could stay half a period off
xambiguousp1 ambiguousf sample0 vdd vdd plvt nfin=1 $ minimum
xambiguousp2 ambiguous sample1b ambiguousf vdd plvt nfin=1 $ minimum
xambiguousn1 ambiguous sample0 vss vss nlvt nfin=1 $ minimum
xambiguousn2 ambiguous sample1b vss vss nlvt nfin=1 $ minimum

* down: a wanted down move the bound allows, or a refused up move when following or half a period off
xgodownn1 godownb movedown godownf1 vss nlvt nfin=2 $ as xgoupn1
xgodownn2 godownf1 free2 vss vss nlvt nfin=2 $ as xgoupn1
xgodownn3 godownb follow godownf2 vss nlvt nfin=2 $ as xgoupn3
xgodownn6 godownb ambiguous godownf2 vss nlvt nfin=2 $ as xgoupn3
xgodownn4 godownf2 moveup godownf3 vss nlvt nfin=2 $ as xgoupn3
xgodownn5 godownf3 refuseup vss vss nlvt nfin=2 $ as xgoupn3
xgodownp1 godownf4 movedown vdd vdd plvt nfin=2 $ as xgoupp1
xgodownp2 godownf4 free2 vdd vdd plvt nfin=2 $ as xgoupp1
xgodownp3 godownf5 follow godownf4 vdd plvt nfin=2 $ three in series, peer path
xgodownp6 godownb ambiguous godownf5 vdd plvt nfin=2 $ as xgodownp3
xgodownp4 godownb moveup godownf4 vdd plvt nfin=2 $ as xgoupp1
xgodownp5 godownb refuseup godownf4 vdd plvt nfin=2 $ as xgoupp1

* one-hot selector controls, eight pass gates each
xupp1 upf goupb vdd vdd plvt nfin=2 $ eight pass-gate gates
xupp2 up load upf vdd plvt nfin=2 $ as xupp1
xupn1 up goupb vss vss nlvt nfin=1 $ weaker side of a nor
xupn2 up load vss vss nlvt nfin=1 $ as xupn1
xupbn upb up vss vss nlvt nfin=2 $ eight pass-gate gates
xupbp upb up vdd vdd plvt nfin=2 $ matched to xupbn
xdownp1 downf godownb vdd vdd plvt nfin=2 $ as xupp1
xdownp2 down load downf vdd plvt nfin=2 $ as xupp1
xdownn1 down godownb vss vss nlvt nfin=1 $ as xupn1
xdownn2 down load vss vss nlvt nfin=1 $ as xupn1
xdownbn downb down vss vss nlvt nfin=2 $ as xupbn
xdownbp downb down vdd vdd plvt nfin=2 $ as xupbp
xstaybn1 stayb goupb stayf1 vss nlvt nfin=2 $ eight pass-gate gates
xstaybn2 stayf1 godownb stayf2 vss nlvt nfin=2 $ as xstaybn1
xstaybn3 stayf2 loadb vss vss nlvt nfin=2 $ as xstaybn1
xstaybp1 stayb goupb vdd vdd plvt nfin=1 $ weaker side of a nand
xstaybp2 stayb godownb vdd vdd plvt nfin=1 $ as xstaybp1
xstaybp3 stayb loadb vdd vdd plvt nfin=1 $ as xstaybp1
xstayn stay stayb vss vss nlvt nfin=2 $ eight pass-gate gates
xstayp stay stayb vdd vdd plvt nfin=2 $ matched to xstayn

* advance by the low offset bit when this select is the earlier one
* (the aligner that follows takes it on a tie)
xfollowbn followb follow vss vss nlvt nfin=1 $ static
xfollowbp followb follow vdd vdd plvt nfin=1 $ static
xbusy1n busy1 free1 vss vss nlvt nfin=1 $ minimum
xbusy1p busy1 free1 vdd vdd plvt nfin=1 $ matched to xbusy1n
xoff0bn off0b off0 vss vss nlvt nfin=1 $ static
xoff0bp off0b off0 vdd vdd plvt nfin=1 $ static
xearliern1 earlierb follow earlierf1 vss nlvt nfin=1 $ minimum
xearliern2 earlierf1 free5 vss vss nlvt nfin=1 $ minimum
xearliern3 earlierb followb earlierf2 vss nlvt nfin=1 $ minimum
xearliern4 earlierf2 busy1 vss vss nlvt nfin=1 $ minimum
xearlierp1 earlierf3 follow vdd vdd plvt nfin=1 $ minimum
xearlierp2 earlierf3 free5 vdd vdd plvt nfin=1 $ minimum
xearlierp3 earlierb followb earlierf3 vdd plvt nfin=1 $ minimum
xearlierp4 earlierb busy1 earlierf3 vdd plvt nfin=1 $ minimum
xadvancep1 advancef earlierb vdd vdd plvt nfin=1 $ rotator control, static most of the time
xadvancep2 advance off0b advancef vdd plvt nfin=1 $ as xadvancep1
xadvancen1 advance earlierb vss vss nlvt nfin=1 $ as xadvancep1
xadvancen2 advance off0b vss vss nlvt nfin=1 $ as xadvancep1

* wire loads
cw1 masterf vss {0.15f*wire_scale}
cw2 slavebf vss {0.15f*wire_scale}
cw3 sample1b vss {0.15f*wire_scale}
cw4 wantupf vss {0.15f*wire_scale}
cw5 wantdownf1 vss {0.15f*wire_scale}
cw6 wantdownf2 vss {0.15f*wire_scale}
cw7 lastupb vss {0.15f*wire_scale}
cw8 lastdownb vss {0.15f*wire_scale}
cw9 moveupf vss {0.15f*wire_scale}
cw10 moveup vss {0.15f*wire_scale}
cw11 movedownf1 vss {0.15f*wire_scale}
cw12 movedownf2 vss {0.15f*wire_scale}
cw13 movedown vss {0.15f*wire_scale}
cw14 refuseup vss {0.15f*wire_scale}
cw15 refusedown vss {0.15f*wire_scale}
cw16 goupb vss {0.15f*wire_scale}
cw17 goupf1 vss {0.15f*wire_scale}
cw18 goupf2 vss {0.15f*wire_scale}
cw19 goupf3 vss {0.15f*wire_scale}
cw20 goupf4 vss {0.15f*wire_scale}
cw21 godownb vss {0.15f*wire_scale}
cw22 godownf1 vss {0.15f*wire_scale}
cw23 godownf2 vss {0.15f*wire_scale}
cw24 godownf3 vss {0.15f*wire_scale}
cw25 godownf4 vss {0.15f*wire_scale}
cw26 upf vss {0.15f*wire_scale}
cw27 downf vss {0.15f*wire_scale}
cw28 stayf1 vss {0.15f*wire_scale}
cw29 stayf2 vss {0.15f*wire_scale}
cw30 followb vss {0.15f*wire_scale}
cw31 busy1 vss {0.15f*wire_scale}
cw32 off0b vss {0.15f*wire_scale}
cw33 earlierb vss {0.15f*wire_scale}
cw34 earlierf1 vss {0.15f*wire_scale}
cw35 earlierf2 vss {0.15f*wire_scale}
cw36 earlierf3 vss {0.15f*wire_scale}
cw37 advancef vss {0.15f*wire_scale}
cw38 ambiguous vss {0.15f*wire_scale}
cw39 ambiguousf vss {0.15f*wire_scale}
cw40 godownf5 vss {0.15f*wire_scale}

.ends aligner_control
