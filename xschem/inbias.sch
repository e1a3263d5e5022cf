v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VCG}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VRD}
C {opin.sym} -400 -260 0 0 {name=p8 lab=REPLICA}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=SENSE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB1 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I_B source, 10 in series of 1.25u/7u for 45 nA at tt from the stacked core} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mpb_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB2 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=mpb_1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=mpb_2}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPB3 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=mpb_2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=mpb_3}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPB4 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=mpb_3}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=mpb_4}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPB5 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=mpb_4}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=mpb_5}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPB6 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=mpb_5}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=mpb_6}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPB7 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=mpb_6}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=mpb_7}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPB8 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=mpb_7}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=mpb_8}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPB9 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=mpb_8}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=mpb_9}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPB10 l=7u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MPB1} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=mpb_9}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 280 250 0 1 {name=l39 lab=VCGR}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MCR l=2u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1 replica, 16 times M1 so IN sits 90 mV below SINKR} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 1 {name=l41 lab=VCGR}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=VCGRG}
C {lab_pin.sym} 540 250 0 1 {name=l43 lab=SINKR}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MFCR l=10u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 times MFC for 4 times the gate leakage, cancels the offset} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=VCGR}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=VCGR}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=VCGRG}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MFC l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VCG filter pseudo-resistor} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 1 {name=l49 lab=VCGR}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=VCGR}
C {lab_pin.sym} 1060 250 0 1 {name=l51 lab=VCG}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=CVCG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {VCG filter capacitor, VCG on the bottom plate} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 190 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1300 250 0 1 {name=l54 lab=VCG}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 220 0 0 {name=MSR l=180u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink replica, same size as MSK} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 190 0 1 {name=l55 lab=SINKR}
C {lab_pin.sym} 1540 220 0 0 {name=l56 lab=SINKRG}
C {lab_pin.sym} 1580 250 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1580 220 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=CSINK model=cap_cmim w=141.4e-6 l=141.4e-6 m=1 spiceprefix=X}
T {30 pF sink gate filter, its corner follows MSK's gate current through MFS, SINKG on the bottom plate} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 410 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 260 470 0 1 {name=l68 lab=SINKG}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MSK l=180u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {I_B sink, W/L halved with I_B to keep its overdrive, 54 um2 against flicker at 1 kHz} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 410 0 1 {name=l69 lab=IN}
C {lab_pin.sym} 500 440 0 0 {name=l70 lab=SINKG}
C {lab_pin.sym} 540 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 540 440 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=RREF1 w=0.5e-6 l=85e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
T {reference resistor, 177 kOhm in total, 0.2 V at the core current} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 410 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1560 470 0 1 {name=l86 lab=ref_1}
C {sg13g2_pr/rppd.sym} 1820 440 0 0 {name=RREF2 w=0.5e-6 l=85e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
T {reference segment} 1860 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 410 0 1 {name=l87 lab=ref_1}
C {lab_pin.sym} 1820 470 0 1 {name=l88 lab=ref_2}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RREF3 w=0.5e-6 l=85e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
T {reference segment} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 630 0 1 {name=l89 lab=ref_2}
C {lab_pin.sym} 0 690 0 1 {name=l90 lab=ref_3}
C {sg13g2_pr/rppd.sym} 260 660 0 0 {name=RREF4 w=0.5e-6 l=85e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
T {reference segment} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 630 0 1 {name=l91 lab=ref_3}
C {lab_pin.sym} 260 690 0 1 {name=l92 lab=REF}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MFLS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sense level shift, short L for large Vgs} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 630 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 760 660 0 0 {name=l98 lab=SENSE}
C {lab_pin.sym} 800 690 0 1 {name=l99 lab=SSH}
C {lab_pin.sym} 800 660 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MFLSK1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shift sink, bias units in series} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l101 lab=SSH}
C {lab_pin.sym} 1020 660 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 1060 690 0 1 {name=l103 lab=mflsk_1}
C {lab_pin.sym} 1060 660 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MFLSK2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l105 lab=mflsk_1}
C {lab_pin.sym} 1280 660 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1320 690 0 1 {name=l107 lab=mflsk_2}
C {lab_pin.sym} 1320 660 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 660 0 0 {name=MFLSK3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 1600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 630 0 1 {name=l109 lab=mflsk_2}
C {lab_pin.sym} 1540 660 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 1580 690 0 1 {name=l111 lab=mflsk_3}
C {lab_pin.sym} 1580 660 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 660 0 0 {name=MFLSK4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 1860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 630 0 1 {name=l113 lab=mflsk_3}
C {lab_pin.sym} 1800 660 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 1840 690 0 1 {name=l115 lab=mflsk_4}
C {lab_pin.sym} 1840 660 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MFLSK5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l117 lab=mflsk_4}
C {lab_pin.sym} -20 880 0 0 {name=l118 lab=VBN}
C {lab_pin.sym} 20 910 0 1 {name=l119 lab=mflsk_5}
C {lab_pin.sym} 20 880 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MFLSK6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 850 0 1 {name=l121 lab=mflsk_5}
C {lab_pin.sym} 240 880 0 0 {name=l122 lab=VBN}
C {lab_pin.sym} 280 910 0 1 {name=l123 lab=mflsk_6}
C {lab_pin.sym} 280 880 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MFLSK7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 850 0 1 {name=l125 lab=mflsk_6}
C {lab_pin.sym} 500 880 0 0 {name=l126 lab=VBN}
C {lab_pin.sym} 540 910 0 1 {name=l127 lab=mflsk_7}
C {lab_pin.sym} 540 880 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MFLSK8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 820 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 850 0 1 {name=l129 lab=mflsk_7}
C {lab_pin.sym} 760 880 0 0 {name=l130 lab=VBN}
C {lab_pin.sym} 800 910 0 1 {name=l131 lab=mflsk_8}
C {lab_pin.sym} 800 880 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MFLSK9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 1080 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 850 0 1 {name=l133 lab=mflsk_8}
C {lab_pin.sym} 1020 880 0 0 {name=l134 lab=VBN}
C {lab_pin.sym} 1060 910 0 1 {name=l135 lab=mflsk_9}
C {lab_pin.sym} 1060 880 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MFLSK10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLSK1} 1340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 850 0 1 {name=l137 lab=mflsk_9}
C {lab_pin.sym} 1280 880 0 0 {name=l138 lab=VBN}
C {lab_pin.sym} 1320 910 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1320 880 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 880 0 0 {name=MFLR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference level shift, matches MFLS} 1600 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 850 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1540 880 0 0 {name=l142 lab=REF}
C {lab_pin.sym} 1580 910 0 1 {name=l143 lab=RSH}
C {lab_pin.sym} 1580 880 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 880 0 0 {name=MFLRK1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shift sink, bias units in series} 1860 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 850 0 1 {name=l145 lab=RSH}
C {lab_pin.sym} 1800 880 0 0 {name=l146 lab=VBN}
C {lab_pin.sym} 1840 910 0 1 {name=l147 lab=mflrk_1}
C {lab_pin.sym} 1840 880 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MFLRK2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 40 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l149 lab=mflrk_1}
C {lab_pin.sym} -20 1100 0 0 {name=l150 lab=VBN}
C {lab_pin.sym} 20 1130 0 1 {name=l151 lab=mflrk_2}
C {lab_pin.sym} 20 1100 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MFLRK3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 300 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1070 0 1 {name=l153 lab=mflrk_2}
C {lab_pin.sym} 240 1100 0 0 {name=l154 lab=VBN}
C {lab_pin.sym} 280 1130 0 1 {name=l155 lab=mflrk_3}
C {lab_pin.sym} 280 1100 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MFLRK4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 560 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1070 0 1 {name=l157 lab=mflrk_3}
C {lab_pin.sym} 500 1100 0 0 {name=l158 lab=VBN}
C {lab_pin.sym} 540 1130 0 1 {name=l159 lab=mflrk_4}
C {lab_pin.sym} 540 1100 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MFLRK5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 820 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1070 0 1 {name=l161 lab=mflrk_4}
C {lab_pin.sym} 760 1100 0 0 {name=l162 lab=VBN}
C {lab_pin.sym} 800 1130 0 1 {name=l163 lab=mflrk_5}
C {lab_pin.sym} 800 1100 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MFLRK6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 1080 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1070 0 1 {name=l165 lab=mflrk_5}
C {lab_pin.sym} 1020 1100 0 0 {name=l166 lab=VBN}
C {lab_pin.sym} 1060 1130 0 1 {name=l167 lab=mflrk_6}
C {lab_pin.sym} 1060 1100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MFLRK7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 1340 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1070 0 1 {name=l169 lab=mflrk_6}
C {lab_pin.sym} 1280 1100 0 0 {name=l170 lab=VBN}
C {lab_pin.sym} 1320 1130 0 1 {name=l171 lab=mflrk_7}
C {lab_pin.sym} 1320 1100 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=MFLRK8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 1600 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1070 0 1 {name=l173 lab=mflrk_7}
C {lab_pin.sym} 1540 1100 0 0 {name=l174 lab=VBN}
C {lab_pin.sym} 1580 1130 0 1 {name=l175 lab=mflrk_8}
C {lab_pin.sym} 1580 1100 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1100 0 0 {name=MFLRK9 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 1860 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1070 0 1 {name=l177 lab=mflrk_8}
C {lab_pin.sym} 1800 1100 0 0 {name=l178 lab=VBN}
C {lab_pin.sym} 1840 1130 0 1 {name=l179 lab=mflrk_9}
C {lab_pin.sym} 1840 1100 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MFLRK10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 10, see MFLRK1} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l181 lab=mflrk_9}
C {lab_pin.sym} -20 1320 0 0 {name=l182 lab=VBN}
C {lab_pin.sym} 20 1350 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=MTL1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo tail, 10 narrow units} 300 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1290 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 240 1320 0 0 {name=l186 lab=VBP}
C {lab_pin.sym} 280 1350 0 1 {name=l187 lab=mtl_1}
C {lab_pin.sym} 280 1320 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=MTL2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1290 0 1 {name=l189 lab=mtl_1}
C {lab_pin.sym} 500 1320 0 0 {name=l190 lab=VBP}
C {lab_pin.sym} 540 1350 0 1 {name=l191 lab=mtl_2}
C {lab_pin.sym} 540 1320 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=MTL3 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 820 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1290 0 1 {name=l193 lab=mtl_2}
C {lab_pin.sym} 760 1320 0 0 {name=l194 lab=VBP}
C {lab_pin.sym} 800 1350 0 1 {name=l195 lab=mtl_3}
C {lab_pin.sym} 800 1320 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=MTL4 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 1080 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1290 0 1 {name=l197 lab=mtl_3}
C {lab_pin.sym} 1020 1320 0 0 {name=l198 lab=VBP}
C {lab_pin.sym} 1060 1350 0 1 {name=l199 lab=mtl_4}
C {lab_pin.sym} 1060 1320 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=MTL5 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 1340 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1290 0 1 {name=l201 lab=mtl_4}
C {lab_pin.sym} 1280 1320 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 1320 1350 0 1 {name=l203 lab=mtl_5}
C {lab_pin.sym} 1320 1320 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1320 0 0 {name=MTL6 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 1600 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1290 0 1 {name=l205 lab=mtl_5}
C {lab_pin.sym} 1540 1320 0 0 {name=l206 lab=VBP}
C {lab_pin.sym} 1580 1350 0 1 {name=l207 lab=mtl_6}
C {lab_pin.sym} 1580 1320 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1320 0 0 {name=MTL7 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 1860 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1290 0 1 {name=l209 lab=mtl_6}
C {lab_pin.sym} 1800 1320 0 0 {name=l210 lab=VBP}
C {lab_pin.sym} 1840 1350 0 1 {name=l211 lab=mtl_7}
C {lab_pin.sym} 1840 1320 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MTL8 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 40 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1510 0 1 {name=l213 lab=mtl_7}
C {lab_pin.sym} -20 1540 0 0 {name=l214 lab=VBP}
C {lab_pin.sym} 20 1570 0 1 {name=l215 lab=mtl_8}
C {lab_pin.sym} 20 1540 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1540 0 0 {name=MTL9 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 300 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1510 0 1 {name=l217 lab=mtl_8}
C {lab_pin.sym} 240 1540 0 0 {name=l218 lab=VBP}
C {lab_pin.sym} 280 1570 0 1 {name=l219 lab=mtl_9}
C {lab_pin.sym} 280 1540 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1540 0 0 {name=MTL10 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of 10, see MTL1} 560 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1510 0 1 {name=l221 lab=mtl_9}
C {lab_pin.sym} 500 1540 0 0 {name=l222 lab=VBP}
C {lab_pin.sym} 540 1570 0 1 {name=l223 lab=TAIL}
C {lab_pin.sym} 540 1540 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1820 1540 0 0 {name=CVRD model=cap_cmim w=141.4e-6 l=141.4e-6 m=1 spiceprefix=X}
T {30 pF on VRD, returned to VDD, the servo's dominant pole, loop crossing near 400 Hz at tt (loop bench)} 1860 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1510 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 1820 1570 0 1 {name=l242 lab=VRD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MFSR l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pseudo-resistor for MSR's gate alone, half of MFS, so both carry one gate per 0.3 um and their drops match} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 190 0 1 {name=lx1 lab=SINKR}
C {lab_pin.sym} 1800 220 0 0 {name=lx2 lab=SINKR}
C {lab_pin.sym} 1840 250 0 1 {name=lx3 lab=SINKRG}
C {lab_pin.sym} 1840 220 0 1 {name=lx4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MFS l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink gate filter pseudo-resistor, carries the gate currents of MSK and MRS} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=lx5 lab=SINKR}
C {lab_pin.sym} -20 440 0 0 {name=lx6 lab=SINKR}
C {lab_pin.sym} 20 470 0 1 {name=lx7 lab=SINKG}
C {lab_pin.sym} 20 440 0 1 {name=lx8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MRS l=180u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of I_B for the Rd replica, on the sink's own gate, so the servo follows SINKG as it settles after the bypass ends} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 1 {name=lx9 lab=REPLICA}
C {lab_pin.sym} 760 440 0 0 {name=lx10 lab=SINKG}
C {lab_pin.sym} 800 470 0 1 {name=lx11 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=lx12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 440 0 0 {name=MRR l=76u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Rd replica, same W, L, orientation and well as MRD} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 410 0 1 {name=lx13 lab=VDD}
C {lab_pin.sym} 1280 440 0 0 {name=lx14 lab=VRD}
C {lab_pin.sym} 1320 470 0 1 {name=lx15 lab=REPLICA}
C {lab_pin.sym} 1320 440 0 1 {name=lx16 lab=REPLICA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MREF1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference current, a copy of the core diode stack, 16 units in area for flicker} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=lx17 lab=REF}
C {lab_pin.sym} -20 1760 0 0 {name=lx18 lab=VBN}
C {lab_pin.sym} 20 1790 0 1 {name=lx19 lab=mref_1}
C {lab_pin.sym} 20 1760 0 1 {name=lx20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1760 0 0 {name=MREF2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference stack, see MREF1} 300 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1730 0 1 {name=lx21 lab=mref_1}
C {lab_pin.sym} 240 1760 0 0 {name=lx22 lab=VBN}
C {lab_pin.sym} 280 1790 0 1 {name=lx23 lab=mref_2}
C {lab_pin.sym} 280 1760 0 1 {name=lx24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=MREF3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference stack, see MREF1} 560 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1730 0 1 {name=lx25 lab=mref_2}
C {lab_pin.sym} 500 1760 0 0 {name=lx26 lab=VBN}
C {lab_pin.sym} 540 1790 0 1 {name=lx27 lab=mref_3}
C {lab_pin.sym} 540 1760 0 1 {name=lx28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1760 0 0 {name=MREF4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference stack, see MREF1} 820 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1730 0 1 {name=lx29 lab=mref_3}
C {lab_pin.sym} 760 1760 0 0 {name=lx30 lab=VBN}
C {lab_pin.sym} 800 1790 0 1 {name=lx31 lab=VSS}
C {lab_pin.sym} 800 1760 0 1 {name=lx32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1540 0 0 {name=MNA l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo mirror diode} 1340 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1510 0 1 {name=l233 lab=MIR}
C {lab_pin.sym} 1280 1540 0 0 {name=l234 lab=MIR}
C {lab_pin.sym} 1320 1570 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1320 1540 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1540 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {servo mirror output} 1600 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1510 0 1 {name=l237 lab=VRD}
C {lab_pin.sym} 1540 1540 0 0 {name=l238 lab=MIR}
C {lab_pin.sym} 1580 1570 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1580 1540 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1540 0 0 {name=MPA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo pair, sense side, well on tail for headroom} 820 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1510 0 1 {name=l225 lab=TAIL}
C {lab_pin.sym} 760 1540 0 0 {name=l226 lab=SSH}
C {lab_pin.sym} 800 1570 0 1 {name=l227 lab=MIR}
C {lab_pin.sym} 800 1540 0 1 {name=l228 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1540 0 0 {name=MPBR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo pair, reference side} 1080 1470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1510 0 1 {name=l229 lab=TAIL}
C {lab_pin.sym} 1020 1540 0 0 {name=l230 lab=RSH}
C {lab_pin.sym} 1060 1570 0 1 {name=l231 lab=VRD}
C {lab_pin.sym} 1060 1540 0 1 {name=l232 lab=TAIL}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=BYPASS}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=OFF}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MFSS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties SINKG to SINKRG, the level it holds in operation, while SETTLE is high, minimum size so its charge on release is small} 40 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1950 0 1 {name=lf1 lab=SINKRG}
C {lab_pin.sym} -20 1980 0 0 {name=lf2 lab=BYPASS}
C {lab_pin.sym} 20 2010 0 1 {name=lf3 lab=SINKG}
C {lab_pin.sym} 20 1980 0 1 {name=lf4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MFCS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {ties VCG to VCGRG, the level it holds in operation, while SETTLE is high, see MFSS} 560 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1950 0 1 {name=lf9 lab=VCGRG}
C {lab_pin.sym} 500 1980 0 0 {name=lf10 lab=BYPASS}
C {lab_pin.sym} 540 2010 0 1 {name=lf11 lab=VCG}
C {lab_pin.sym} 540 1980 0 1 {name=lf12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1980 0 0 {name=MBIP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {BYPASS inverter for the tail switch} 1340 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1950 0 1 {name=lb1 lab=VDD}
C {lab_pin.sym} 1280 1980 0 0 {name=lb2 lab=BYPASS}
C {lab_pin.sym} 1320 2010 0 1 {name=lb3 lab=bypass_bar}
C {lab_pin.sym} 1320 1980 0 1 {name=lb4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1980 0 0 {name=MBIN l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {BYPASS inverter} 1600 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1950 0 1 {name=lb5 lab=bypass_bar}
C {lab_pin.sym} 1540 1980 0 0 {name=lb6 lab=BYPASS}
C {lab_pin.sym} 1580 2010 0 1 {name=lb7 lab=VSS}
C {lab_pin.sym} 1580 1980 0 1 {name=lb8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1980 0 0 {name=MTB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {servo tail boost, the core current of about 1 uA, slews CVRD in a few hundred microseconds while SETTLE is high} 1860 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1950 0 1 {name=lb9 lab=VDD}
C {lab_pin.sym} 1800 1980 0 0 {name=lb10 lab=VBP}
C {lab_pin.sym} 1840 2010 0 1 {name=lb11 lab=tail_boost}
C {lab_pin.sym} 1840 1980 0 1 {name=lb12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail boost switch, on while BYPASS is high} 40 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2170 0 1 {name=lb13 lab=tail_boost}
C {lab_pin.sym} -20 2200 0 0 {name=lb14 lab=bypass_bar}
C {lab_pin.sym} 20 2230 0 1 {name=lb15 lab=TAIL}
C {lab_pin.sym} 20 2200 0 1 {name=lb16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MVRDOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls VRD to VDD in power-down, 0.3 um empties CVRD's 30 pF within tens of microseconds, its leakage the servo absorbs} 40 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=lpd1 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=lpd2 lab=ON}
C {lab_pin.sym} 20 2630 0 1 {name=lpd3 lab=VRD}
C {lab_pin.sym} 20 2600 0 1 {name=lpd4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MSGOFF l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {discharges SINKG in power-down, two minimum switches as MFS carries two gates, so the leakage adds alike to both filter diodes} 300 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 2570 0 1 {name=lpd5 lab=SINKG}
C {lab_pin.sym} 240 2600 0 0 {name=lpd6 lab=OFF}
C {lab_pin.sym} 280 2630 0 1 {name=lpd7 lab=VSS}
C {lab_pin.sym} 280 2600 0 1 {name=lpd8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MSRGOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges SINKRG in power-down, one minimum switch for MFSR's one gate} 560 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 2570 0 1 {name=lpd9 lab=SINKRG}
C {lab_pin.sym} 500 2600 0 0 {name=lpd10 lab=OFF}
C {lab_pin.sym} 540 2630 0 1 {name=lpd11 lab=VSS}
C {lab_pin.sym} 540 2600 0 1 {name=lpd12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MCGOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges VCG in power-down, minimum so its leakage stays small against M1's gate current} 820 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2570 0 1 {name=lpd13 lab=VCG}
C {lab_pin.sym} 760 2600 0 0 {name=lpd14 lab=OFF}
C {lab_pin.sym} 800 2630 0 1 {name=lpd15 lab=VSS}
C {lab_pin.sym} 800 2600 0 1 {name=lpd16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MCGROFF l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {as MCGOFF, four of them in the ratio of MFCR to MFC} 1080 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 2570 0 1 {name=lpd17 lab=VCGRG}
C {lab_pin.sym} 1020 2600 0 0 {name=lpd18 lab=OFF}
C {lab_pin.sym} 1060 2630 0 1 {name=lpd19 lab=VSS}
C {lab_pin.sym} 1060 2600 0 1 {name=lpd20 lab=VSS}
