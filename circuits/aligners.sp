.subckt aligners din dinb c7 c6 c5 c4 c3 c2 c1 c0 off3 off2 off1 off0 load detect prer7 prer6 prer5 prer4 prer3 prer2 prer1 prer0 pref7 pref6 pref5 pref4 pref3 pref2 pref1 pref0
+ ccr ccrb ccf ccfb selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0 self7 self6 self5 self4 self3 self2 self1 self0 vdd vss

* rising and falling aligners
xrising rclk rclkb uclk updateb masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0
+ off3 off3b off2 off2b off1 off1b advr advrb loading stayr upr downr
+ prer7 prer6 prer5 prer4 prer3 prer2 prer1 prer0 earlyr later ccr ccrb selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0 selbr7 selbr6 selbr5 selbr4 selbr3 selbr2 selbr1 selbr0 vdd vss aligner
xfalling fclk fclkb uclk updateb masteron masteronb slaveon slaveonb c7 c6 c5 c4 c3 c2 c1 c0
+ off3 off3b off2 off2b off1 off1b advf advfb loading stayf upf downf
+ pref7 pref6 pref5 pref4 pref3 pref2 pref1 pref0 earlyf latef ccf ccfb self7 self6 self5 self4 self3 self2 self1 self0 selbf7 selbf6 selbf5 selbf4 selbf3 selbf2 selbf1 selbf0 vdd vss aligner

* pair controller on rising din
xpair din dinb load detect off3 off2 off1 off0 earlyr later earlyf latef selr7 selr6 selr5 selr4 selr3 selr2 selr1 selr0 selbr7 selbr6 selbr5 selbr4 selbr3 selbr2 selbr1 selbr0
+ self7 self6 self5 self4 self3 self2 self1 self0 selbf7 selbf6 selbf5 selbf4 selbf3 selbf2 selbf1 selbf0
+ rclk rclkb fclk fclkb uclk updateb masteron masteronb slaveon slaveonb loadb loading off3b off2b off1b
+ advr advrb advf advfb upr uprb downr downrb stayr stayrb upf upfb downf downfb stayf stayfb vdd vss aligner_pair

* wire loads
cw1 rclk vss {0.15f*wire_scale}
cw2 rclkb vss {0.15f*wire_scale}
cw3 fclk vss {0.15f*wire_scale}
cw4 fclkb vss {0.15f*wire_scale}
cw5 uclk vss {0.15f*wire_scale}
cw6 updateb vss {0.15f*wire_scale}
cw7 masteron vss {0.15f*wire_scale}
cw8 masteronb vss {0.15f*wire_scale}
cw9 slaveon vss {0.15f*wire_scale}
cw10 slaveonb vss {0.15f*wire_scale}
cw11 loadb vss {0.15f*wire_scale}
cw12 off3b vss {0.15f*wire_scale}
cw13 off2b vss {0.15f*wire_scale}
cw14 off1b vss {0.15f*wire_scale}
cw15 advr vss {0.15f*wire_scale}
cw16 advrb vss {0.15f*wire_scale}
cw17 advf vss {0.15f*wire_scale}
cw18 advfb vss {0.15f*wire_scale}
cw19 upr vss {0.15f*wire_scale}
cw20 uprb vss {0.15f*wire_scale}
cw21 downr vss {0.15f*wire_scale}
cw22 downrb vss {0.15f*wire_scale}
cw23 stayr vss {0.15f*wire_scale}
cw24 stayrb vss {0.15f*wire_scale}
cw25 upf vss {0.15f*wire_scale}
cw26 upfb vss {0.15f*wire_scale}
cw27 downf vss {0.15f*wire_scale}
cw28 downfb vss {0.15f*wire_scale}
cw29 stayf vss {0.15f*wire_scale}
cw30 stayfb vss {0.15f*wire_scale}
cw31 earlyr vss {0.15f*wire_scale}
cw32 later vss {0.15f*wire_scale}
cw33 earlyf vss {0.15f*wire_scale}
cw34 latef vss {0.15f*wire_scale}
cw35 selr0 vss {0.15f*wire_scale}
cw36 selr1 vss {0.15f*wire_scale}
cw37 selr2 vss {0.15f*wire_scale}
cw38 selr3 vss {0.15f*wire_scale}
cw39 selr4 vss {0.15f*wire_scale}
cw40 selr5 vss {0.15f*wire_scale}
cw41 selr6 vss {0.15f*wire_scale}
cw42 selr7 vss {0.15f*wire_scale}
cw43 selbr0 vss {0.15f*wire_scale}
cw44 selbr1 vss {0.15f*wire_scale}
cw45 selbr2 vss {0.15f*wire_scale}
cw46 selbr3 vss {0.15f*wire_scale}
cw47 selbr4 vss {0.15f*wire_scale}
cw48 selbr5 vss {0.15f*wire_scale}
cw49 selbr6 vss {0.15f*wire_scale}
cw50 selbr7 vss {0.15f*wire_scale}
cw51 self0 vss {0.15f*wire_scale}
cw52 self1 vss {0.15f*wire_scale}
cw53 self2 vss {0.15f*wire_scale}
cw54 self3 vss {0.15f*wire_scale}
cw55 self4 vss {0.15f*wire_scale}
cw56 self5 vss {0.15f*wire_scale}
cw57 self6 vss {0.15f*wire_scale}
cw58 self7 vss {0.15f*wire_scale}
cw59 selbf0 vss {0.15f*wire_scale}
cw60 selbf1 vss {0.15f*wire_scale}
cw61 selbf2 vss {0.15f*wire_scale}
cw62 selbf3 vss {0.15f*wire_scale}
cw63 selbf4 vss {0.15f*wire_scale}
cw64 selbf5 vss {0.15f*wire_scale}
cw65 selbf6 vss {0.15f*wire_scale}
cw66 selbf7 vss {0.15f*wire_scale}
cw67 loading vss {0.15f*wire_scale}

.ends aligners
