v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle: SETTLE input, saturation detector on the OTA's first stage and the hold timer that drive FAST} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SETTLE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=STAGE1}
C {opin.sym} -400 -280 0 0 {name=p7 lab=FAST}
C {opin.sym} -400 -260 0 0 {name=p8 lab=BYPASS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MRL l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6 replica, W/L 1/16 of M6, 0.09 um2 keeps the load on STAGE1 near 1 fF} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=STAGE1}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=low_node}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MKL l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink at a quarter of the replica's normal 480 nA at tt, trips when M6 turns off} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=low_node}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MILP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low side inverter, long to limit its crowbar current} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=low_node}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=low_trip}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MILN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low side inverter} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=low_trip}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=low_node}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MRH l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6 replica, same as MRL} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=STAGE1}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=high_node}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MKH l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink at four times the replica's normal 480 nA at tt, trips when STAGE1 falls far} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=high_node}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MIHP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high side inverter, long to limit its crowbar current} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=high_node}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=high_bar}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MIHN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high side inverter} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=high_bar}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=high_node}
C {lab_pin.sym} 280 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MIH2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores the high side's polarity} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=high_bar}
C {lab_pin.sym} 540 250 0 1 {name=l43 lab=high_trip}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MIH2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores the high side's polarity} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=high_trip}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=high_bar}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MDL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges the timer while the low side trips, long for low leakage} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=timer}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=low_trip}
C {lab_pin.sym} 1060 250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MDH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges the timer while the high side trips} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 1 {name=l53 lab=timer}
C {lab_pin.sym} 1280 220 0 0 {name=l54 lab=high_trip}
C {lab_pin.sym} 1320 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MTC1 l=108u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timer charge current, four long units from VBP, about 0.8 nA for a hold near 1.3 ms} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1540 220 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1580 250 0 1 {name=l59 lab=timer_1}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 220 0 0 {name=MTC2 l=108u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 4, see MTC1} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=timer_1}
C {lab_pin.sym} 1800 220 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1840 250 0 1 {name=l63 lab=timer_2}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MTC3 l=108u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 4, see MTC1} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=timer_2}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=timer_3}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MTC4 l=108u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 4, see MTC1} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 410 0 1 {name=l69 lab=timer_3}
C {lab_pin.sym} 240 440 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 280 470 0 1 {name=l71 lab=timer}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MITP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {timer inverter, 0.5u to limit the crowbar current of its slow input} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 500 440 0 0 {name=l74 lab=timer}
C {lab_pin.sym} 540 470 0 1 {name=l75 lab=hold}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MITN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {timer inverter} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 1 {name=l77 lab=hold}
C {lab_pin.sym} 760 440 0 0 {name=l78 lab=timer}
C {lab_pin.sym} 800 470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MIT2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the hold edge} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 410 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 440 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 1060 470 0 1 {name=l83 lab=hold_bar}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MIT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sharpens the hold edge} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 1 {name=l85 lab=hold_bar}
C {lab_pin.sym} 1280 440 0 0 {name=l86 lab=hold}
C {lab_pin.sym} 1320 470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 440 0 0 {name=MFA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output NAND, FAST = SETTLE or hold, long so its edges take microseconds} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 410 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1540 440 0 0 {name=l90 lab=settle_bar}
C {lab_pin.sym} 1580 470 0 1 {name=l91 lab=FAST}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 440 0 0 {name=MFB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output NAND} 1860 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1800 440 0 0 {name=l94 lab=hold_bar}
C {lab_pin.sym} 1840 470 0 1 {name=l95 lab=FAST}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MFC l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output NAND} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=FAST}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=settle_bar}
C {lab_pin.sym} 20 690 0 1 {name=l99 lab=nand_1}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MFD l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output NAND} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=nand_1}
C {lab_pin.sym} 240 660 0 0 {name=l102 lab=hold_bar}
C {lab_pin.sym} 280 690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {timing capacitor, 2 pF, a MOS gate would leak nA, sets the hold with MTC1 to MTC4} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 850 0 1 {name=l105 lab=timer}
C {lab_pin.sym} 520 910 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MBP l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BYPASS follows SETTLE alone, long so its edges take microseconds} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 850 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 760 880 0 0 {name=l108 lab=settle_bar}
C {lab_pin.sym} 800 910 0 1 {name=l109 lab=BYPASS}
C {lab_pin.sym} 800 880 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MBN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BYPASS inverter} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 850 0 1 {name=l111 lab=BYPASS}
C {lab_pin.sym} 1020 880 0 0 {name=l112 lab=settle_bar}
C {lab_pin.sym} 1060 910 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1060 880 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 880 0 0 {name=CTH model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF slows the hold edge. Without it and CTB the transient stops with timestep too small as the hold ends.} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 850 0 1 {name=l115 lab=hold}
C {lab_pin.sym} 1300 910 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1560 880 0 0 {name=CTB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF, see CTH} 1600 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 850 0 1 {name=l117 lab=hold_bar}
C {lab_pin.sym} 1560 910 0 1 {name=l118 lab=VSS}
