.include devices.sp
.subckt aligner_pair din dinb load detect off3 off2 off1 off0 earlyr later earlyf latef
+ pr7 pr6 pr5 pr4 pr3 pr2 pr1 pr0 prb7 prb6 prb5 prb4 prb3 prb2 prb1 prb0
+ pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0 pfb7 pfb6 pfb5 pfb4 pfb3 pfb2 pfb1 pfb0
+ rclk rclkb fclk fclkb uclk updateb masteron masteronb slaveon slaveonb loadb loading off3b off2b off1b
+ advr advrb advf advfb upr uprb downr downrb stayr stayrb upf upfb downf downfb stayf stayfb vdd vss

* first-column clocks, one pair for each data edge and equally loaded; they run under load too,
* so both columns hold fresh edges when load is released
xrclkbn rclkb din vss vss nlvt nfin=4 $ eight first-column flops
xrclkbp rclkb din vdd vdd plvt nfin=4 $ matched to xrclkbn
xrclkn rclk rclkb vss vss nlvt nfin=4 $ eight first-column flops
xrclkp rclk rclkb vdd vdd plvt nfin=4 $ matched to xrclkn
xfclkbn fclkb dinb vss vss nlvt nfin=4 $ as xrclkbn
xfclkbp fclkb dinb vdd vdd plvt nfin=4 $ as xrclkbp
xfclkn fclk fclkb vss vss nlvt nfin=4 $ as xrclkn
xfclkp fclk fclkb vdd vdd plvt nfin=4 $ as xrclkp

* update clock on rising din: second columns, filter and pointers of both aligners
xupdatebn updateb din vss vss nlvt nfin=6 $ twenty second-column and filter flops
xupdatebp updateb din vdd vdd plvt nfin=6 $ matched to xupdatebn
xuclkn uclk updateb vss vss nlvt nfin=6 $ as xupdatebn, and the pointer clocks
xuclkp uclk updateb vdd vdd plvt nfin=6 $ matched to xuclkn

* pointer clocks from the one update edge. The master shuts on updateb and opens two light gates
* after it, on lateclk, so it is shut before the slave opens on rising din and opens after the slave
* has shut on falling din; the slave opens only once masteron is low. Load or a repair holds both
* open. The master's window is its din-low phase less about two gates; with doubled wires at the
* slow corners a 62 ps din low needs the wide lateclk chain and master clock gates
xearlyclkn earlyclk updateb vss vss nlvt nfin=2 $ drives lateclk; uclk is slower under its twenty flops
xearlyclkp earlyclk updateb vdd vdd plvt nfin=2 $ matched to xearlyclkn
xlateclkn lateclk earlyclk vss vss nlvt nfin=3 $ the master clock gates
xlateclkp lateclk earlyclk vdd vdd plvt nfin=3 $ matched to xlateclkn
xmasterbn1 masteronb loading vss vss nlvt nfin=2 $ sixteen master and keeper gates
xmasterbn2 masteronb updateb masterbf1 vss nlvt nfin=5 $ two in series; the master's opening sets its window
xmasterbn3 masterbf1 lateclk vss vss nlvt nfin=5 $ as xmasterbn2
xmasterbp1 masterbf2 loading vdd vdd plvt nfin=4 $ two in series
xmasterbp2 masteronb updateb masterbf2 vdd plvt nfin=4 $ as xmasterbp1
xmasterbp3 masteronb lateclk masterbf2 vdd plvt nfin=4 $ as xmasterbp1
xmastern masteron masteronb vss vss nlvt nfin=3 $ sixteen master and keeper gates, the slave clock and the check foot
xmasterp masteron masteronb vdd vdd plvt nfin=3 $ matched to xmastern
xslaveonn1 slaveon loadb slavef1 vss nlvt nfin=4 $ sixteen slave and keeper gates, two in series
xslaveonn2 slavef1 updateb vss vss nlvt nfin=4 $ as xslaveonn1
xslaveonn3 slavef1 masteron vss vss nlvt nfin=4 $ as xslaveonn1
xslaveonp1 slaveon loadb vdd vdd plvt nfin=2 $ sixteen slave and keeper gates
xslaveonp2 slavef2 updateb vdd vdd plvt nfin=4 $ two in series
xslaveonp3 slaveon masteron slavef2 vdd plvt nfin=4 $ as xslaveonp2
xslavebn slaveonb slaveon vss vss nlvt nfin=3 $ sixteen slave and keeper gates
xslavebp slaveonb slaveon vdd vdd plvt nfin=3 $ matched to xslavebn

* pointer check: a pointer with no bit set, or with two neighbouring bits set, discharges check.
* It is precharged while din is high and judged while the master is open, which starts only once
* the slave has shut, so a move in progress is never judged. A legal pair leaves check high, so a
* judgement cut short by a narrow din pulse can only delay a repair. Patterns whose set bits are
* all apart (bits 0 and 4) are not seen; they can only come from power-up, where load is held
xcheckp check updateb vdd vdd plvt nfin=2 $ precharge of twenty drains
xcheckfoot checkfoot masteron vss vss nlvt nfin=2 $ foot of every check path, small on masteron
xneighbourr1 check pr1 neighbourr1 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourr10 neighbourr1 pr0 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr12 neighbourr1 pr2 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr3 check pr3 neighbourr3 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourr32 neighbourr3 pr2 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr34 neighbourr3 pr4 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr5 check pr5 neighbourr5 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourr54 neighbourr5 pr4 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr56 neighbourr5 pr6 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr7 check pr7 neighbourr7 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourr76 neighbourr7 pr6 checkfoot vss nlvt nfin=1 $ minimum
xneighbourr70 neighbourr7 pr0 checkfoot vss nlvt nfin=1 $ minimum
xemptyr0 check prb0 emptyr1 vss nslvt nfin=2 $ eight in series, slvt to discharge within a 94 ps din low
xemptyr1 emptyr1 prb1 emptyr2 vss nslvt nfin=2 $ as xemptyr0
xemptyr2 emptyr2 prb2 emptyr3 vss nslvt nfin=2 $ as xemptyr0
xemptyr3 emptyr3 prb3 emptyr4 vss nslvt nfin=2 $ as xemptyr0
xemptyr4 emptyr4 prb4 emptyr5 vss nslvt nfin=2 $ as xemptyr0
xemptyr5 emptyr5 prb5 emptyr6 vss nslvt nfin=2 $ as xemptyr0
xemptyr6 emptyr6 prb6 emptyr7 vss nslvt nfin=2 $ as xemptyr0
xemptyr7 emptyr7 prb7 checkfoot vss nslvt nfin=2 $ as xemptyr0
xneighbourf1 check pf1 neighbourf1 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourf10 neighbourf1 pf0 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf12 neighbourf1 pf2 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf3 check pf3 neighbourf3 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourf32 neighbourf3 pf2 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf34 neighbourf3 pf4 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf5 check pf5 neighbourf5 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourf54 neighbourf5 pf4 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf56 neighbourf5 pf6 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf7 check pf7 neighbourf7 vss nlvt nfin=1 $ minimum, shared by two pairs
xneighbourf76 neighbourf7 pf6 checkfoot vss nlvt nfin=1 $ minimum
xneighbourf70 neighbourf7 pf0 checkfoot vss nlvt nfin=1 $ minimum
xemptyf0 check pfb0 emptyf1 vss nslvt nfin=2 $ as xemptyr0
xemptyf1 emptyf1 pfb1 emptyf2 vss nslvt nfin=2 $ as xemptyr0
xemptyf2 emptyf2 pfb2 emptyf3 vss nslvt nfin=2 $ as xemptyr0
xemptyf3 emptyf3 pfb3 emptyf4 vss nslvt nfin=2 $ as xemptyr0
xemptyf4 emptyf4 pfb4 emptyf5 vss nslvt nfin=2 $ as xemptyr0
xemptyf5 emptyf5 pfb5 emptyf6 vss nslvt nfin=2 $ as xemptyr0
xemptyf6 emptyf6 pfb6 emptyf7 vss nslvt nfin=2 $ as xemptyr0
xemptyf7 emptyf7 pfb7 checkfoot vss nslvt nfin=2 $ as xemptyr0

* idle hold of the check and the repair flop. On a quiet idle line check and mend float and leak
* towards a repair, so check is held precharged and mend cleared while detect is low; the first
* repair after detect then comes from a check taken on data
xcheckidle check detect vdd vdd plvt nfin=1 $ minimum, outweighs the leak of every empty chain
xdetectbn detectb detect vss vss nlvt nfin=1 $ minimum
xdetectbp detectb detect vdd vdd plvt nfin=1 $ minimum
xmendclear mend detectb vss vss nlvt nfin=1 $ minimum, mend agrees with it while check is held

* repair flop: the check at the end of the din-low phase, held for one update period
xmendmn check updateb mendm vss nlvt nfin=1 $ minimum
xmendmp check uclk mendm vdd plvt nfin=1 $ minimum
xmendbn mendb mendm vss vss nlvt nfin=1 $ minimum
xmendbp mendb mendm vdd vdd plvt nfin=1 $ minimum
xmendn mendb uclk mend vss nlvt nfin=1 $ minimum, mend is refreshed at every update
xmendp mendb updateb mend vdd plvt nfin=1 $ minimum

* load or a repair; the repair waits for detect, as the check is only refreshed by data edges
xloadbn1 loadb load vss vss nlvt nfin=2 $ xloadingn and wire
xloadbn2 loadb mend loadf1 vss nlvt nfin=2 $ two in series
xloadbn3 loadf1 detect vss vss nlvt nfin=2 $ as xloadbn2
xloadbp1 loadf2 load vdd vdd plvt nfin=3 $ two in series
xloadbp2 loadb mend loadf2 vdd plvt nfin=3 $ as xloadbp1
xloadbp3 loadb detect loadf2 vdd plvt nfin=3 $ as xloadbp1
xloadingn loading loadb vss vss nlvt nfin=3 $ sixteen preset gates, the pointer clocks and stays
xloadingp loading loadb vdd vdd plvt nfin=3 $ matched to xloadingn

* wants cleared under load or a repair and while detect is low (idle line). Every update clock
* then stores a cleared want, so the first move after load or after idle needs two agreeing wants
* on live data; a held want would be stale, as the dynamic last-want flops leak over an idle time
xclearn1 clear loadb clearf vss nlvt nfin=1 $ minimum
xclearn2 clearf detect vss vss nlvt nfin=1 $ minimum
xclearp1 clear loadb vdd vdd plvt nfin=1 $ minimum
xclearp2 clear detect vdd vdd plvt nfin=1 $ minimum

* wanted moves from the taps: late high wants up, early and late both low want down
xlatebrn latebr later vss vss nlvt nfin=1 $ minimum
xlatebrp latebr later vdd vdd plvt nfin=1 $ minimum
xwantuprn1 wantupr latebr vss vss nlvt nfin=1 $ minimum
xwantuprn2 wantupr clear vss vss nlvt nfin=1 $ minimum
xwantuprp1 wantuprf latebr vdd vdd plvt nfin=1 $ minimum
xwantuprp2 wantupr clear wantuprf vdd plvt nfin=1 $ minimum
xwantdownrn1 wantdownr earlyr vss vss nlvt nfin=1 $ minimum
xwantdownrn2 wantdownr later vss vss nlvt nfin=1 $ minimum
xwantdownrn3 wantdownr clear vss vss nlvt nfin=1 $ minimum
xwantdownrp1 wantdownrf1 earlyr vdd vdd plvt nfin=1 $ minimum
xwantdownrp2 wantdownrf2 later wantdownrf1 vdd plvt nfin=1 $ minimum
xwantdownrp3 wantdownr clear wantdownrf2 vdd plvt nfin=1 $ minimum
xlatebfn latebf latef vss vss nlvt nfin=1 $ minimum
xlatebfp latebf latef vdd vdd plvt nfin=1 $ minimum
xwantupfn1 wantupf latebf vss vss nlvt nfin=1 $ minimum
xwantupfn2 wantupf clear vss vss nlvt nfin=1 $ minimum
xwantupfp1 wantupff latebf vdd vdd plvt nfin=1 $ minimum
xwantupfp2 wantupf clear wantupff vdd plvt nfin=1 $ minimum
xwantdownfn1 wantdownf earlyf vss vss nlvt nfin=1 $ minimum
xwantdownfn2 wantdownf latef vss vss nlvt nfin=1 $ minimum
xwantdownfn3 wantdownf clear vss vss nlvt nfin=1 $ minimum
xwantdownfp1 wantdownff1 earlyf vdd vdd plvt nfin=1 $ minimum
xwantdownfp2 wantdownff2 latef wantdownff1 vdd plvt nfin=1 $ minimum
xwantdownfp3 wantdownf clear wantdownff2 vdd plvt nfin=1 $ minimum

* last wants, dynamic flops on the update clock
xlastuprn1 wantupr updateb lastuprm vss nlvt nfin=1 $ minimum
xlastuprp1 wantupr uclk lastuprm vdd plvt nfin=1 $ minimum
xlastuprn2 lastuprmb lastuprm vss vss nlvt nfin=1 $ minimum
xlastuprp2 lastuprmb lastuprm vdd vdd plvt nfin=1 $ minimum
xlastuprn3 lastuprmb uclk lastuprs vss nlvt nfin=1 $ minimum
xlastuprp3 lastuprmb updateb lastuprs vdd plvt nfin=1 $ minimum
xlastuprn4 lastupr lastuprs vss vss nlvt nfin=1 $ minimum
xlastuprp4 lastupr lastuprs vdd vdd plvt nfin=1 $ minimum
xlastdownrn1 wantdownr updateb lastdownrm vss nlvt nfin=1 $ minimum
xlastdownrp1 wantdownr uclk lastdownrm vdd plvt nfin=1 $ minimum
xlastdownrn2 lastdownrmb lastdownrm vss vss nlvt nfin=1 $ minimum
xlastdownrp2 lastdownrmb lastdownrm vdd vdd plvt nfin=1 $ minimum
xlastdownrn3 lastdownrmb uclk lastdownrs vss nlvt nfin=1 $ minimum
xlastdownrp3 lastdownrmb updateb lastdownrs vdd plvt nfin=1 $ minimum
xlastdownrn4 lastdownr lastdownrs vss vss nlvt nfin=1 $ minimum
xlastdownrp4 lastdownr lastdownrs vdd vdd plvt nfin=1 $ minimum
xlastupfn1 wantupf updateb lastupfm vss nlvt nfin=1 $ minimum
xlastupfp1 wantupf uclk lastupfm vdd plvt nfin=1 $ minimum
xlastupfn2 lastupfmb lastupfm vss vss nlvt nfin=1 $ minimum
xlastupfp2 lastupfmb lastupfm vdd vdd plvt nfin=1 $ minimum
xlastupfn3 lastupfmb uclk lastupfs vss nlvt nfin=1 $ minimum
xlastupfp3 lastupfmb updateb lastupfs vdd plvt nfin=1 $ minimum
xlastupfn4 lastupf lastupfs vss vss nlvt nfin=1 $ minimum
xlastupfp4 lastupf lastupfs vdd vdd plvt nfin=1 $ minimum
xlastdownfn1 wantdownf updateb lastdownfm vss nlvt nfin=1 $ minimum
xlastdownfp1 wantdownf uclk lastdownfm vdd plvt nfin=1 $ minimum
xlastdownfn2 lastdownfmb lastdownfm vss vss nlvt nfin=1 $ minimum
xlastdownfp2 lastdownfmb lastdownfm vdd vdd plvt nfin=1 $ minimum
xlastdownfn3 lastdownfmb uclk lastdownfs vss nlvt nfin=1 $ minimum
xlastdownfp3 lastdownfmb updateb lastdownfs vdd plvt nfin=1 $ minimum
xlastdownfn4 lastdownf lastdownfs vss vss nlvt nfin=1 $ minimum
xlastdownfp4 lastdownf lastdownfs vdd vdd plvt nfin=1 $ minimum

* filtered moves: the same want on two updates
xwishuprbn1 wishuprb wantupr wishuprf1 vss nlvt nfin=1 $ minimum
xwishuprbn2 wishuprf1 lastupr vss vss nlvt nfin=1 $ minimum
xwishuprbp1 wishuprb wantupr vdd vdd plvt nfin=1 $ minimum
xwishuprbp2 wishuprb lastupr vdd vdd plvt nfin=1 $ minimum
xwishuprn wishupr wishuprb vss vss nlvt nfin=1 $ minimum
xwishuprp wishupr wishuprb vdd vdd plvt nfin=1 $ minimum
xwishdownrbn1 wishdownrb wantdownr wishdownrf1 vss nlvt nfin=1 $ minimum
xwishdownrbn2 wishdownrf1 lastdownr vss vss nlvt nfin=1 $ minimum
xwishdownrbp1 wishdownrb wantdownr vdd vdd plvt nfin=1 $ minimum
xwishdownrbp2 wishdownrb lastdownr vdd vdd plvt nfin=1 $ minimum
xwishdownrn wishdownr wishdownrb vss vss nlvt nfin=1 $ minimum
xwishdownrp wishdownr wishdownrb vdd vdd plvt nfin=1 $ minimum
xwishupfbn1 wishupfb wantupf wishupff1 vss nlvt nfin=1 $ minimum
xwishupfbn2 wishupff1 lastupf vss vss nlvt nfin=1 $ minimum
xwishupfbp1 wishupfb wantupf vdd vdd plvt nfin=1 $ minimum
xwishupfbp2 wishupfb lastupf vdd vdd plvt nfin=1 $ minimum
xwishupfn wishupf wishupfb vss vss nlvt nfin=1 $ minimum
xwishupfp wishupf wishupfb vdd vdd plvt nfin=1 $ minimum
xwishdownfbn1 wishdownfb wantdownf wishdownff1 vss nlvt nfin=1 $ minimum
xwishdownfbn2 wishdownff1 lastdownf vss vss nlvt nfin=1 $ minimum
xwishdownfbp1 wishdownfb wantdownf vdd vdd plvt nfin=1 $ minimum
xwishdownfbp2 wishdownfb lastdownf vdd vdd plvt nfin=1 $ minimum
xwishdownfn wishdownf wishdownfb vss vss nlvt nfin=1 $ minimum
xwishdownfp wishdownf wishdownfb vdd vdd plvt nfin=1 $ minimum

* separation of the falling pointer from the rising one: plus two, minus two and plus one
xaheadtwo0n pf2 pr0 aheadtwo vss nlvt nfin=1 $ minimum, one of eight on a shared node
xaheadtwo0p pf2 prb0 aheadtwo vdd plvt nfin=1 $ matched to xaheadtwo0n
xaheadtwo1n pf3 pr1 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo1p pf3 prb1 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo2n pf4 pr2 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo2p pf4 prb2 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo3n pf5 pr3 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo3p pf5 prb3 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo4n pf6 pr4 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo4p pf6 prb4 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo5n pf7 pr5 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo5p pf7 prb5 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo6n pf0 pr6 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo6p pf0 prb6 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwo7n pf1 pr7 aheadtwo vss nlvt nfin=1 $ as xaheadtwo0n
xaheadtwo7p pf1 prb7 aheadtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo0n pf6 pr0 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo0p pf6 prb0 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo1n pf7 pr1 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo1p pf7 prb1 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo2n pf0 pr2 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo2p pf0 prb2 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo3n pf1 pr3 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo3p pf1 prb3 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo4n pf2 pr4 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo4p pf2 prb4 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo5n pf3 pr5 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo5p pf3 prb5 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo6n pf4 pr6 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo6p pf4 prb6 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xbehindtwo7n pf5 pr7 behindtwo vss nlvt nfin=1 $ as xaheadtwo0n
xbehindtwo7p pf5 prb7 behindtwo vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone0n pf1 pr0 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone0p pf1 prb0 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone1n pf2 pr1 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone1p pf2 prb1 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone2n pf3 pr2 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone2p pf3 prb2 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone3n pf4 pr3 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone3p pf4 prb3 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone4n pf5 pr4 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone4p pf5 prb4 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone5n pf6 pr5 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone5p pf6 prb5 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone6n pf7 pr6 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone6p pf7 prb6 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadone7n pf0 pr7 aheadone vss nlvt nfin=1 $ as xaheadtwo0n
xaheadone7p pf0 prb7 aheadone vdd plvt nfin=1 $ as xaheadtwo0p
xaheadtwobn aheadtwob aheadtwo vss vss nlvt nfin=1 $ minimum
xaheadtwobp aheadtwob aheadtwo vdd vdd plvt nfin=1 $ minimum
xbehindtwobn behindtwob behindtwo vss vss nlvt nfin=1 $ minimum
xbehindtwobp behindtwob behindtwo vdd vdd plvt nfin=1 $ minimum

* rising aligner: its move is taken unless it would leave the falling one three steps behind
xuprn1 upr wishuprb vss vss nlvt nfin=2 $ eight mux gates, the stay gate and xuprbn
xuprn2 upr behindtwo vss vss nlvt nfin=2 $ as xuprn1
xuprp1 uprf wishuprb vdd vdd plvt nfin=3 $ two in series
xuprp2 upr behindtwo uprf vdd plvt nfin=3 $ as xuprp1
xdownrn1 downr wishdownrb vss vss nlvt nfin=2 $ as xuprn1
xdownrn2 downr aheadtwo vss vss nlvt nfin=2 $ as xuprn1
xdownrp1 downrf wishdownrb vdd vdd plvt nfin=3 $ as xuprp1
xdownrp2 downr aheadtwo downrf vdd plvt nfin=3 $ as xuprp1

* falling aligner: pushed towards a refused rising move, else it moves with the rising one, or
* alone when that keeps the bound and the rising one does not move the other way
xupfbn1 upfb wishupr upff1 vss nlvt nfin=2 $ eight mux gates through xupfn
xupfbn2 upff1 behindtwo vss vss nlvt nfin=2 $ as xupfbn1
xupfbn3 upff1 wishupf vss vss nlvt nfin=2 $ as xupfbn1
xupfbn4 upfb wishupf upff2 vss nlvt nfin=2 $ as xupfbn1
xupfbn5 upff2 aheadtwob upff3 vss nlvt nfin=2 $ as xupfbn1
xupfbn6 upff3 wishdownrb vss vss nlvt nfin=2 $ as xupfbn1
xupfbp1 upff4 wishupr vdd vdd plvt nfin=2 $ as xupfbn1
xupfbp2 upff5 behindtwo vdd vdd plvt nfin=2 $ as xupfbn1
xupfbp3 upff4 wishupf upff5 vdd plvt nfin=2 $ as xupfbn1
xupfbp4 upfb wishupf upff4 vdd plvt nfin=2 $ as xupfbn1
xupfbp5 upfb aheadtwob upff4 vdd plvt nfin=2 $ as xupfbn1
xupfbp6 upfb wishdownrb upff4 vdd plvt nfin=2 $ as xupfbn1
xupfn upf upfb vss vss nlvt nfin=2 $ as xuprn1
xupfp upf upfb vdd vdd plvt nfin=2 $ matched to xupfn
xdownfbn1 downfb wishdownr downff1 vss nlvt nfin=2 $ as xupfbn1
xdownfbn2 downff1 aheadtwo vss vss nlvt nfin=2 $ as xupfbn1
xdownfbn3 downff1 wishdownf vss vss nlvt nfin=2 $ as xupfbn1
xdownfbn4 downfb wishdownf downff2 vss nlvt nfin=2 $ as xupfbn1
xdownfbn5 downff2 behindtwob downff3 vss nlvt nfin=2 $ as xupfbn1
xdownfbn6 downff3 wishuprb vss vss nlvt nfin=2 $ as xupfbn1
xdownfbp1 downff4 wishdownr vdd vdd plvt nfin=2 $ as xupfbn1
xdownfbp2 downff5 aheadtwo vdd vdd plvt nfin=2 $ as xupfbn1
xdownfbp3 downff4 wishdownf downff5 vdd plvt nfin=2 $ as xupfbn1
xdownfbp4 downfb wishdownf downff4 vdd plvt nfin=2 $ as xupfbn1
xdownfbp5 downfb behindtwob downff4 vdd plvt nfin=2 $ as xupfbn1
xdownfbp6 downfb wishuprb downff4 vdd plvt nfin=2 $ as xupfbn1
xdownfn downf downfb vss vss nlvt nfin=2 $ as xuprn1
xdownfp downf downfb vdd vdd plvt nfin=2 $ matched to xdownfn

* mux controls of both pointers. The pointer muxes take nmos gates only, so uprb, downrb, stayrb
* and stayfb drive wire alone; they stay while the model bench's flop deck names them
xuprbn uprb upr vss vss nlvt nfin=2 $ unloaded, see above
xuprbp uprb upr vdd vdd plvt nfin=2 $ matched to xuprbn
xdownrbn downrb downr vss vss nlvt nfin=2 $ as xuprbn
xdownrbp downrb downr vdd vdd plvt nfin=2 $ as xuprbp
xstayrbp1 stayrf1 upr vdd vdd plvt nfin=3 $ three in series
xstayrbp2 stayrf2 downr stayrf1 vdd plvt nfin=3 $ as xstayrbp1
xstayrbp3 stayr loading stayrf2 vdd plvt nfin=3 $ as xstayrbp1
xstayrbn1 stayr upr vss vss nlvt nfin=1 $ minimum
xstayrbn2 stayr downr vss vss nlvt nfin=1 $ minimum
xstayrbn3 stayr loading vss vss nlvt nfin=1 $ minimum
xstayrn stayrb stayr vss vss nlvt nfin=2 $ unloaded, see above
xstayrp stayrb stayr vdd vdd plvt nfin=2 $ matched to xstayrn
xstayfbp1 stayff1 upf vdd vdd plvt nfin=3 $ three in series
xstayfbp2 stayff2 downf stayff1 vdd plvt nfin=3 $ as xstayfbp1
xstayfbp3 stayf loading stayff2 vdd plvt nfin=3 $ as xstayfbp1
xstayfbn1 stayf upf vss vss nlvt nfin=1 $ minimum
xstayfbn2 stayf downf vss vss nlvt nfin=1 $ minimum
xstayfbn3 stayf loading vss vss nlvt nfin=1 $ minimum
xstayfn stayfb stayf vss vss nlvt nfin=2 $ unloaded, see above
xstayfp stayfb stayf vdd vdd plvt nfin=2 $ matched to xstayfn

* lowest offset bit: advance the earlier select, the falling one when the two are equal
xlatern1 laterb aheadtwo vss vss nlvt nfin=1 $ minimum
xlatern2 laterb aheadone vss vss nlvt nfin=1 $ minimum
xlaterp1 laterf aheadtwo vdd vdd plvt nfin=1 $ minimum
xlaterp2 laterb aheadone laterf vdd plvt nfin=1 $ minimum
xlateron laterpos laterb vss vss nlvt nfin=1 $ minimum
xlaterop laterpos laterb vdd vdd plvt nfin=1 $ minimum
xoff0bn off0b off0 vss vss nlvt nfin=1 $ static
xoff0bp off0b off0 vdd vdd plvt nfin=1 $ static
xadvrn1 advr off0b vss vss nlvt nfin=1 $ eight rotator gates, static most of the time
xadvrn2 advr laterb vss vss nlvt nfin=1 $ as xadvrn1
xadvrp1 advrf off0b vdd vdd plvt nfin=2 $ two in series
xadvrp2 advr laterb advrf vdd plvt nfin=2 $ as xadvrp1
xadvfn1 advf off0b vss vss nlvt nfin=1 $ as xadvrn1
xadvfn2 advf laterpos vss vss nlvt nfin=1 $ as xadvrn1
xadvfp1 advff off0b vdd vdd plvt nfin=2 $ as xadvrp1
xadvfp2 advf laterpos advff vdd plvt nfin=2 $ as xadvrp1
xadvrbn advrb advr vss vss nlvt nfin=1 $ eight rotator gates
xadvrbp advrb advr vdd vdd plvt nfin=1 $ matched to xadvrbn
xadvfbn advfb advf vss vss nlvt nfin=1 $ as xadvrbn
xadvfbp advfb advf vdd vdd plvt nfin=1 $ as xadvrbp

* offset complements for both rotators
xoff1bn off1b off1 vss vss nlvt nfin=1 $ sixteen rotator gates, static
xoff1bp off1b off1 vdd vdd plvt nfin=1 $ matched to xoff1bn
xoff2bn off2b off2 vss vss nlvt nfin=1 $ as xoff1bn
xoff2bp off2b off2 vdd vdd plvt nfin=1 $ as xoff1bp
xoff3bn off3b off3 vss vss nlvt nfin=1 $ as xoff1bn
xoff3bp off3b off3 vdd vdd plvt nfin=1 $ as xoff1bp

* wire loads
cw1 masterbf1 vss {0.15f*wire_scale}
cw103 lateclk vss {0.15f*wire_scale}
cw104 earlyclk vss {0.15f*wire_scale}
cw2 masterbf2 vss {0.15f*wire_scale}
cw3 slavef1 vss {0.15f*wire_scale}
cw73 slavef2 vss {0.15f*wire_scale}
cw74 check vss {0.15f*wire_scale}
cw75 checkfoot vss {0.15f*wire_scale}
cw76 mend vss {0.15f*wire_scale}
cw101 mendm vss {0.15f*wire_scale}
cw102 mendb vss {0.15f*wire_scale}
cw105 detectb vss {0.15f*wire_scale}
cw77 loadf1 vss {0.15f*wire_scale}
cw78 loadf2 vss {0.15f*wire_scale}
cw79 neighbourr1 vss {0.15f*wire_scale}
cw80 neighbourr3 vss {0.15f*wire_scale}
cw81 neighbourr5 vss {0.15f*wire_scale}
cw82 neighbourr7 vss {0.15f*wire_scale}
cw83 neighbourf1 vss {0.15f*wire_scale}
cw84 neighbourf3 vss {0.15f*wire_scale}
cw85 neighbourf5 vss {0.15f*wire_scale}
cw86 neighbourf7 vss {0.15f*wire_scale}
cw87 emptyr1 vss {0.15f*wire_scale}
cw88 emptyr2 vss {0.15f*wire_scale}
cw89 emptyr3 vss {0.15f*wire_scale}
cw90 emptyr4 vss {0.15f*wire_scale}
cw91 emptyr5 vss {0.15f*wire_scale}
cw92 emptyr6 vss {0.15f*wire_scale}
cw93 emptyr7 vss {0.15f*wire_scale}
cw94 emptyf1 vss {0.15f*wire_scale}
cw95 emptyf2 vss {0.15f*wire_scale}
cw96 emptyf3 vss {0.15f*wire_scale}
cw97 emptyf4 vss {0.15f*wire_scale}
cw98 emptyf5 vss {0.15f*wire_scale}
cw99 emptyf6 vss {0.15f*wire_scale}
cw100 emptyf7 vss {0.15f*wire_scale}
cw4 latebr vss {0.15f*wire_scale}
cw5 wantupr vss {0.15f*wire_scale}
cw6 wantuprf vss {0.15f*wire_scale}
cw7 wantdownr vss {0.15f*wire_scale}
cw8 wantdownrf1 vss {0.15f*wire_scale}
cw9 wantdownrf2 vss {0.15f*wire_scale}
cw10 latebf vss {0.15f*wire_scale}
cw11 wantupf vss {0.15f*wire_scale}
cw12 wantupff vss {0.15f*wire_scale}
cw13 wantdownf vss {0.15f*wire_scale}
cw14 wantdownff1 vss {0.15f*wire_scale}
cw15 wantdownff2 vss {0.15f*wire_scale}
cw16 lastuprm vss {0.15f*wire_scale}
cw17 lastuprmb vss {0.15f*wire_scale}
cw18 lastuprs vss {0.15f*wire_scale}
cw19 lastupr vss {0.15f*wire_scale}
cw20 lastdownrm vss {0.15f*wire_scale}
cw21 lastdownrmb vss {0.15f*wire_scale}
cw22 lastdownrs vss {0.15f*wire_scale}
cw23 lastdownr vss {0.15f*wire_scale}
cw24 lastupfm vss {0.15f*wire_scale}
cw25 lastupfmb vss {0.15f*wire_scale}
cw26 lastupfs vss {0.15f*wire_scale}
cw27 lastupf vss {0.15f*wire_scale}
cw28 lastdownfm vss {0.15f*wire_scale}
cw29 lastdownfmb vss {0.15f*wire_scale}
cw30 lastdownfs vss {0.15f*wire_scale}
cw31 lastdownf vss {0.15f*wire_scale}
cw32 wishuprb vss {0.15f*wire_scale}
cw33 wishuprf1 vss {0.15f*wire_scale}
cw34 wishupr vss {0.15f*wire_scale}
cw35 wishdownrb vss {0.15f*wire_scale}
cw36 wishdownrf1 vss {0.15f*wire_scale}
cw37 wishdownr vss {0.15f*wire_scale}
cw38 wishupfb vss {0.15f*wire_scale}
cw39 wishupff1 vss {0.15f*wire_scale}
cw40 wishupf vss {0.15f*wire_scale}
cw41 wishdownfb vss {0.15f*wire_scale}
cw42 wishdownff1 vss {0.15f*wire_scale}
cw43 wishdownf vss {0.15f*wire_scale}
cw44 aheadtwo vss {0.15f*wire_scale}
cw45 behindtwo vss {0.15f*wire_scale}
cw46 aheadone vss {0.15f*wire_scale}
cw47 aheadtwob vss {0.15f*wire_scale}
cw48 behindtwob vss {0.15f*wire_scale}
cw49 uprf vss {0.15f*wire_scale}
cw50 downrf vss {0.15f*wire_scale}
cw51 upff1 vss {0.15f*wire_scale}
cw52 upff2 vss {0.15f*wire_scale}
cw53 upff3 vss {0.15f*wire_scale}
cw54 upff4 vss {0.15f*wire_scale}
cw55 upff5 vss {0.15f*wire_scale}
cw56 downff1 vss {0.15f*wire_scale}
cw57 downff2 vss {0.15f*wire_scale}
cw58 downff3 vss {0.15f*wire_scale}
cw59 downff4 vss {0.15f*wire_scale}
cw60 downff5 vss {0.15f*wire_scale}
cw61 stayrf1 vss {0.15f*wire_scale}
cw62 stayrf2 vss {0.15f*wire_scale}
cw63 stayff1 vss {0.15f*wire_scale}
cw64 stayff2 vss {0.15f*wire_scale}
cw65 laterb vss {0.15f*wire_scale}
cw66 laterf vss {0.15f*wire_scale}
cw67 laterpos vss {0.15f*wire_scale}
cw68 off0b vss {0.15f*wire_scale}
cw69 advrf vss {0.15f*wire_scale}
cw70 advff vss {0.15f*wire_scale}
cw71 clear vss {0.15f*wire_scale}
cw72 clearf vss {0.15f*wire_scale}

.ends aligner_pair
