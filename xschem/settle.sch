v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle: SETTLE and PD inputs, FAST for the pseudo-resistor, BYPASS for the bias filters, ON and OFF for the power-down switches, and the OTA's STAGE1 pull-up. FAST is high while SETTLE is high and for about 5 ms after SETTLE and PD are both low, the time a current from VBP takes to charge 10 pF to a Schmitt trigger's threshold, and low in power-down} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SETTLE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=PD}
C {opin.sym} -400 -280 0 0 {name=p7 lab=FAST}
C {opin.sym} -400 -260 0 0 {name=p8 lab=BYPASS}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ON}
C {opin.sym} -400 -220 0 0 {name=p10 lab=OFF}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=STAGE1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {SETTLE input inverter, no pull, logic size} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SETTLE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=settle_bar}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MSIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SETTLE input inverter} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=settle_bar}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=SETTLE}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BYPASS follows SETTLE, minimum length, a long driver here stops the operating point at ss_cold} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=settle_bar}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=BYPASS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BYPASS inverter} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=BYPASS}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=settle_bar}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD input inverter, no pull, logic size} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=lpd1 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=lpd2 lab=PD}
C {lab_pin.sym} 20 250 0 1 {name=lpd3 lab=ON}
C {lab_pin.sym} 20 220 0 1 {name=lpd4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MPIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD input inverter, ON is high in operation} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 1 {name=lpd5 lab=ON}
C {lab_pin.sym} 240 220 0 0 {name=lpd6 lab=PD}
C {lab_pin.sym} 280 250 0 1 {name=lpd7 lab=VSS}
C {lab_pin.sym} 280 220 0 1 {name=lpd8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MOFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {OFF driver, about 20 switch gates} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 1 {name=lpd9 lab=VDD}
C {lab_pin.sym} 500 220 0 0 {name=lpd10 lab=ON}
C {lab_pin.sym} 540 250 0 1 {name=lpd11 lab=OFF}
C {lab_pin.sym} 540 220 0 1 {name=lpd12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MOFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {OFF driver, half of MOFP for even edges} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 1 {name=lpd13 lab=OFF}
C {lab_pin.sym} 760 220 0 0 {name=lpd14 lab=ON}
C {lab_pin.sym} 800 250 0 1 {name=lpd15 lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=lpd16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MS1OFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the OTA's first stage at VDD in power-down, so M6 stays off while AO is pulled low, 0.3 um outpulls the input pair's leakage and adds under 1 fF to STAGE1} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 1 {name=lpd17 lab=VDD}
C {lab_pin.sym} 1020 220 0 0 {name=lpd18 lab=ON}
C {lab_pin.sym} 1060 250 0 1 {name=lpd19 lab=STAGE1}
C {lab_pin.sym} 1060 220 0 1 {name=lpd20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MNORP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {run is NOR of PD and SETTLE, the PD device on top so that its middle node sits at VDD while PD is low, logic size} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=ld1 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=ld2 lab=PD}
C {lab_pin.sym} 20 470 0 1 {name=ld3 lab=nor_middle}
C {lab_pin.sym} 20 440 0 1 {name=ld4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MNORP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR, see MNORP1} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 410 0 1 {name=ld5 lab=nor_middle}
C {lab_pin.sym} 240 440 0 0 {name=ld6 lab=SETTLE}
C {lab_pin.sym} 280 470 0 1 {name=ld7 lab=run}
C {lab_pin.sym} 280 440 0 1 {name=ld8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MNORN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR, logic size} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 1 {name=ld9 lab=run}
C {lab_pin.sym} 500 440 0 0 {name=ld10 lab=PD}
C {lab_pin.sym} 540 470 0 1 {name=ld11 lab=VSS}
C {lab_pin.sym} 540 440 0 1 {name=ld12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MNORN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR, logic size} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 1 {name=ld13 lab=run}
C {lab_pin.sym} 760 440 0 0 {name=ld14 lab=SETTLE}
C {lab_pin.sym} 800 470 0 1 {name=ld15 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=ld16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MNORKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the NOR's middle node at VSS in power-down} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 1 {name=ld17 lab=nor_middle}
C {lab_pin.sym} 1020 440 0 0 {name=ld18 lab=PD}
C {lab_pin.sym} 1060 470 0 1 {name=ld19 lab=VSS}
C {lab_pin.sym} 1060 440 0 1 {name=ld20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=MRESETP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset is SETTLE or PD, logic size} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 1 {name=ld21 lab=VDD}
C {lab_pin.sym} 1280 440 0 0 {name=ld22 lab=run}
C {lab_pin.sym} 1320 470 0 1 {name=ld23 lab=reset}
C {lab_pin.sym} 1320 440 0 1 {name=ld24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 440 0 0 {name=MRESETN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset inverter} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 410 0 1 {name=ld25 lab=reset}
C {lab_pin.sym} 1540 440 0 0 {name=ld26 lab=run}
C {lab_pin.sym} 1580 470 0 1 {name=ld27 lab=VSS}
C {lab_pin.sym} 1580 440 0 1 {name=ld28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MTIMING l=570u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timing current, 0.3u/570u for 1.4 nA at tt, which charges 10 pF to the trip in 5.7 ms. It runs at about the core's current density, so it tracks the core. One long device on VBP itself, because a stack of 8 in series behind 100 kOhm stopped the power-down bench at ss_cold with timestep too small 19 us after the wake-up} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=lt1 lab=VDD}
C {lab_pin.sym} -20 660 0 0 {name=lt2 lab=VBP}
C {lab_pin.sym} 20 690 0 1 {name=lt3 lab=timing}
C {lab_pin.sym} 20 660 0 1 {name=lt4 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=CTIMING model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
T {timing capacitor, 10 pF, the most the budget allows, so that the timing current stays large against leakage, timing on the bottom plate} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 850 0 1 {name=ld63 lab=VSS}
C {lab_pin.sym} 260 910 0 1 {name=ld64 lab=timing}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MSWITCH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch, two in series to cut the leakage, 0.3 um leaks less than 0.15 um and empties 10 pF in under a microsecond} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 850 0 1 {name=ld65 lab=timing}
C {lab_pin.sym} 500 880 0 0 {name=ld66 lab=reset}
C {lab_pin.sym} 540 910 0 1 {name=ld67 lab=switch_middle}
C {lab_pin.sym} 540 880 0 1 {name=ld68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MSWITCH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset switch, see MSWITCH1} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 850 0 1 {name=ld69 lab=switch_middle}
C {lab_pin.sym} 760 880 0 0 {name=ld70 lab=reset}
C {lab_pin.sym} 800 910 0 1 {name=ld71 lab=VSS}
C {lab_pin.sym} 800 880 0 1 {name=ld72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MSWITCHKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the switch's middle node at VDD once the delay has tripped. While the timer runs its leakage lifts that node and cuts the switch's leakage about 27 times at ff_hot} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 850 0 1 {name=ld73 lab=VDD}
C {lab_pin.sym} 1020 880 0 0 {name=ld74 lab=fast_int}
C {lab_pin.sym} 1060 910 0 1 {name=ld75 lab=switch_middle}
C {lab_pin.sym} 1060 880 0 1 {name=ld76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MHOLD l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds timing at VDD once tripped, weak and long so that timing rises over tens of microseconds, leaks a few pA while off. A stacked hold with a keeper on its middle node failed the operating point} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 850 0 1 {name=ld77 lab=VDD}
C {lab_pin.sym} 1280 880 0 0 {name=ld78 lab=fast_int}
C {lab_pin.sym} 1320 910 0 1 {name=ld79 lab=timing}
C {lab_pin.sym} 1320 880 0 1 {name=ld80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MSCHMITTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Schmitt trigger on timing, logic size} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=ld81 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=ld82 lab=timing}
C {lab_pin.sym} 20 1130 0 1 {name=ld83 lab=schmitt}
C {lab_pin.sym} 20 1100 0 1 {name=ld84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MSCHMITTN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Schmitt trigger, see MSCHMITTN1} 300 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1070 0 1 {name=ld85 lab=schmitt}
C {lab_pin.sym} 240 1100 0 0 {name=ld86 lab=timing}
C {lab_pin.sym} 280 1130 0 1 {name=ld87 lab=schmitt_middle}
C {lab_pin.sym} 280 1100 0 1 {name=ld88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MSCHMITTN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Schmitt trigger, four times MSCHMITTF sets the rising threshold near two thirds of VDD. The trigger puts 0.35 um2 of gate on timing, about 20 pA at ff_hot} 560 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1070 0 1 {name=ld89 lab=schmitt_middle}
C {lab_pin.sym} 500 1100 0 0 {name=ld90 lab=timing}
C {lab_pin.sym} 540 1130 0 1 {name=ld91 lab=VSS}
C {lab_pin.sym} 540 1100 0 1 {name=ld92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1100 0 0 {name=MSCHMITTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Schmitt feedback, holds schmitt_middle at VDD until the trip} 820 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1070 0 1 {name=ld93 lab=VDD}
C {lab_pin.sym} 760 1100 0 0 {name=ld94 lab=done}
C {lab_pin.sym} 800 1130 0 1 {name=ld95 lab=schmitt_middle}
C {lab_pin.sym} 800 1100 0 1 {name=ld96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MDONEP l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {done inverter, long so that done rises over half a microsecond and the trip spans several time steps. With logic sizes, a fifth of the transients stopped at the trip with timestep too small} 1080 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1070 0 1 {name=ld97 lab=VDD}
C {lab_pin.sym} 1020 1100 0 0 {name=ld98 lab=schmitt}
C {lab_pin.sym} 1060 1130 0 1 {name=ld99 lab=done}
C {lab_pin.sym} 1060 1100 0 1 {name=ld100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MDONEN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {done inverter, 0.15u/4u, which puts its threshold near 0.35 V at every corner. With a lower threshold (minimum length, or 0.3u/1u) the trigger's output crossed it slowly and the power-down bench stopped at the trip with timestep too small at ff_hot, or the ac bench's operating point fell back at ss_cold. Its 0.6 um2 of gate adds about 4 nA in power-down at ff_hot. 10 um drew 15 nA} 1340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1070 0 1 {name=ld101 lab=done}
C {lab_pin.sym} 1280 1100 0 0 {name=ld102 lab=schmitt}
C {lab_pin.sym} 1320 1130 0 1 {name=ld103 lab=VSS}
C {lab_pin.sym} 1320 1100 0 1 {name=ld104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MFASTP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast_int is NAND of run and done, minimum length, it drives the hold and the keeper and, through a NOR with PD, FAST} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=ld105 lab=VDD}
C {lab_pin.sym} -20 1320 0 0 {name=ld106 lab=run}
C {lab_pin.sym} 20 1350 0 1 {name=ld107 lab=fast_int}
C {lab_pin.sym} 20 1320 0 1 {name=ld108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=MFASTP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {FAST NAND, see MFASTP1} 300 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1290 0 1 {name=ld109 lab=VDD}
C {lab_pin.sym} 240 1320 0 0 {name=ld110 lab=done}
C {lab_pin.sym} 280 1350 0 1 {name=ld111 lab=fast_int}
C {lab_pin.sym} 280 1320 0 1 {name=ld112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MFASTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {FAST NAND, two in series as strong as the former 0.5 um driver} 560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1290 0 1 {name=ld113 lab=fast_int}
C {lab_pin.sym} 500 1320 0 0 {name=ld114 lab=done}
C {lab_pin.sym} 540 1350 0 1 {name=ld115 lab=fast_middle}
C {lab_pin.sym} 540 1320 0 1 {name=ld116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=MFASTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {FAST NAND, run at the bottom so that fast_middle sits at VSS while the timer runs} 820 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1290 0 1 {name=ld117 lab=fast_middle}
C {lab_pin.sym} 760 1320 0 0 {name=ld118 lab=run}
C {lab_pin.sym} 800 1350 0 1 {name=ld119 lab=VSS}
C {lab_pin.sym} 800 1320 0 1 {name=ld120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=MFASTKEEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the NAND's middle node at VDD while run is low, where both NAND NMOS are off} 1080 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1290 0 1 {name=ld121 lab=VDD}
C {lab_pin.sym} 1020 1320 0 0 {name=ld122 lab=run}
C {lab_pin.sym} 1060 1350 0 1 {name=ld123 lab=fast_middle}
C {lab_pin.sym} 1060 1320 0 1 {name=ld124 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=CSCHMITT model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
T {50 fF, slows the Schmitt trigger's output edge, see MDONEP} 40 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1510 0 1 {name=ld125 lab=VSS}
C {lab_pin.sym} 0 1570 0 1 {name=ld126 lab=schmitt}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=CDONE model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {200 fF, with MDONEP sets the rise time of done} 300 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1510 0 1 {name=ld127 lab=VSS}
C {lab_pin.sym} 260 1570 0 1 {name=ld128 lab=done}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MFASTPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {FAST is NOR of fast_bar and PD. This PMOS cuts its pull-up in power-down, 2 um so the two in series pull up as the former 1 um driver. FAST high in power-down let the stack's last boost sink leak 74 nA at ff_hot} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=ld129 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=ld130 lab=PD}
C {lab_pin.sym} 20 1790 0 1 {name=ld131 lab=fast_top}
C {lab_pin.sym} 20 1760 0 1 {name=ld132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=MFASTPDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {FAST NOR, pulls FAST low in power-down, as the former 0.5 um driver} 300 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1730 0 1 {name=ld133 lab=FAST}
C {lab_pin.sym} 240 1760 0 0 {name=ld134 lab=PD}
C {lab_pin.sym} 280 1790 0 1 {name=ld135 lab=VSS}
C {lab_pin.sym} 280 1760 0 1 {name=ld136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1760 0 0 {name=MFASTNORP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {FAST NOR, see MFASTPD. fast_top sits at VDD in operation and falls through this device towards VSS in power-down, to within about a threshold} 560 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1730 0 1 {name=ld137 lab=fast_top}
C {lab_pin.sym} 500 1760 0 0 {name=ld138 lab=fast_bar}
C {lab_pin.sym} 540 1790 0 1 {name=ld139 lab=FAST}
C {lab_pin.sym} 540 1760 0 1 {name=ld140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=MFASTNORN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {FAST NOR, as the former 0.5 um driver} 820 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1730 0 1 {name=ld141 lab=FAST}
C {lab_pin.sym} 760 1760 0 0 {name=ld142 lab=fast_bar}
C {lab_pin.sym} 800 1790 0 1 {name=ld143 lab=VSS}
C {lab_pin.sym} 800 1760 0 1 {name=ld144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1760 0 0 {name=MFASTINVP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fast_bar inverter, logic size} 1080 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1730 0 1 {name=ld145 lab=VDD}
C {lab_pin.sym} 1020 1760 0 0 {name=ld146 lab=fast_int}
C {lab_pin.sym} 1060 1790 0 1 {name=ld147 lab=fast_bar}
C {lab_pin.sym} 1060 1760 0 1 {name=ld148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=MFASTINVN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast_bar inverter} 1340 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1730 0 1 {name=ld149 lab=fast_bar}
C {lab_pin.sym} 1280 1760 0 0 {name=ld150 lab=fast_int}
C {lab_pin.sym} 1320 1790 0 1 {name=ld151 lab=VSS}
C {lab_pin.sym} 1320 1760 0 1 {name=ld152 lab=VSS}
