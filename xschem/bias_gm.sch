v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -200 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -280 0 0 {name=p3 lab=VBN}
C {opin.sym} -200 -250 0 0 {name=p4 lab=VBP}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=OFF}
C {ipin.sym} -200 -190 0 0 {name=p6 lab=ON}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=RDEGEN w=0.5e-6 l=204e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 104 kOhm, sized so a 1u/4u NMOS unit copies 1.06 uA at tt} 460 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l17 lab=DEGEN}
C {lab_pin.sym} 420 190 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPULLUP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow and long, 0.1 to 0.2 uA into START, off in power-down} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=OFF}
C {lab_pin.sym} 820 -170 0 1 {name=l21 lab=START}
C {lab_pin.sym} 820 -200 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSENSE l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit, outpulls the pull-up once the core runs} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=START}
C {lab_pin.sym} 780 0 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSTART l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up, short L so it is off at Vgs = -VBN} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=START}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 820 200 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CVBN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, holds VBN against supply coupling so leakage alone starts the core only after ms, VBN on the bottom plate} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 0 230 0 1 {name=l32 lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CVBP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, keeps VBP on VDD during the ramp, VBP on the bottom plate} 40 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 0 -370 0 1 {name=l34 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MMIRROR1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror, 4 in series of 4 PMOS units wide, 16 units in area for flicker, copies VBP into the VBN diode} 40 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=lx1 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=lx2 lab=VBP}
C {lab_pin.sym} 20 530 0 1 {name=lx3 lab=mmirror_1}
C {lab_pin.sym} 20 500 0 1 {name=lx4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=MMIRROR2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror stack, see MMIRROR1} 300 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 470 0 1 {name=lx5 lab=mmirror_1}
C {lab_pin.sym} 240 500 0 0 {name=lx6 lab=VBP}
C {lab_pin.sym} 280 530 0 1 {name=lx7 lab=mmirror_2}
C {lab_pin.sym} 280 500 0 1 {name=lx8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=MMIRROR3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror stack, see MMIRROR1} 560 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 470 0 1 {name=lx9 lab=mmirror_2}
C {lab_pin.sym} 500 500 0 0 {name=lx10 lab=VBP}
C {lab_pin.sym} 540 530 0 1 {name=lx11 lab=mmirror_3}
C {lab_pin.sym} 540 500 0 1 {name=lx12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=MMIRROR4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror stack, see MMIRROR1} 820 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 470 0 1 {name=lx13 lab=mmirror_3}
C {lab_pin.sym} 760 500 0 0 {name=lx14 lab=VBP}
C {lab_pin.sym} 800 530 0 1 {name=lx15 lab=VBN}
C {lab_pin.sym} 800 500 0 1 {name=lx16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPDIODE1 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 4 in series of 4 PMOS units wide, 16 units in area for flicker, defines VBP} 40 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=lx17 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=lx18 lab=VBP}
C {lab_pin.sym} 20 750 0 1 {name=lx19 lab=mpdiode_1}
C {lab_pin.sym} 20 720 0 1 {name=lx20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPDIODE2 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode stack, see MPDIODE1} 300 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 690 0 1 {name=lx21 lab=mpdiode_1}
C {lab_pin.sym} 240 720 0 0 {name=lx22 lab=VBP}
C {lab_pin.sym} 280 750 0 1 {name=lx23 lab=mpdiode_2}
C {lab_pin.sym} 280 720 0 1 {name=lx24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=MPDIODE3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode stack, see MPDIODE1} 560 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 690 0 1 {name=lx25 lab=mpdiode_2}
C {lab_pin.sym} 500 720 0 0 {name=lx26 lab=VBP}
C {lab_pin.sym} 540 750 0 1 {name=lx27 lab=mpdiode_3}
C {lab_pin.sym} 540 720 0 1 {name=lx28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MPDIODE4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode stack, see MPDIODE1} 820 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 690 0 1 {name=lx29 lab=mpdiode_3}
C {lab_pin.sym} 760 720 0 0 {name=lx30 lab=VBP}
C {lab_pin.sym} 800 750 0 1 {name=lx31 lab=VBP}
C {lab_pin.sym} 800 720 0 1 {name=lx32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MNDIODE1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode, 4 in series of 4 NMOS units wide, 16 units in area for flicker, unit length so copies match} 40 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 910 0 1 {name=lx33 lab=VBN}
C {lab_pin.sym} -20 940 0 0 {name=lx34 lab=VBN}
C {lab_pin.sym} 20 970 0 1 {name=lx35 lab=mndiode_1}
C {lab_pin.sym} 20 940 0 1 {name=lx36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 940 0 0 {name=MNDIODE2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode stack, see MNDIODE1} 300 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 910 0 1 {name=lx37 lab=mndiode_1}
C {lab_pin.sym} 240 940 0 0 {name=lx38 lab=VBN}
C {lab_pin.sym} 280 970 0 1 {name=lx39 lab=mndiode_2}
C {lab_pin.sym} 280 940 0 1 {name=lx40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 940 0 0 {name=MNDIODE3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode stack, see MNDIODE1} 560 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 910 0 1 {name=lx41 lab=mndiode_2}
C {lab_pin.sym} 500 940 0 0 {name=lx42 lab=VBN}
C {lab_pin.sym} 540 970 0 1 {name=lx43 lab=mndiode_3}
C {lab_pin.sym} 540 940 0 1 {name=lx44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=MNDIODE4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode stack, see MNDIODE1} 820 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 910 0 1 {name=lx45 lab=mndiode_3}
C {lab_pin.sym} 760 940 0 0 {name=lx46 lab=VBN}
C {lab_pin.sym} 800 970 0 1 {name=lx47 lab=VSS}
C {lab_pin.sym} 800 940 0 1 {name=lx48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=MDEGEN1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 times the diode stack's width, sets 0.1 V across the resistor} 40 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1130 0 1 {name=lx49 lab=VBP}
C {lab_pin.sym} -20 1160 0 0 {name=lx50 lab=VBN}
C {lab_pin.sym} 20 1190 0 1 {name=lx51 lab=mdegen_1}
C {lab_pin.sym} 20 1160 0 1 {name=lx52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1160 0 0 {name=MDEGEN2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated stack, see MDEGEN1} 300 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1130 0 1 {name=lx53 lab=mdegen_1}
C {lab_pin.sym} 240 1160 0 0 {name=lx54 lab=VBN}
C {lab_pin.sym} 280 1190 0 1 {name=lx55 lab=mdegen_2}
C {lab_pin.sym} 280 1160 0 1 {name=lx56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=MDEGEN3 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated stack, see MDEGEN1} 560 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1130 0 1 {name=lx57 lab=mdegen_2}
C {lab_pin.sym} 500 1160 0 0 {name=lx58 lab=VBN}
C {lab_pin.sym} 540 1190 0 1 {name=lx59 lab=mdegen_3}
C {lab_pin.sym} 540 1160 0 1 {name=lx60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1160 0 0 {name=MDEGEN4 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated stack, see MDEGEN1} 820 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1130 0 1 {name=lx61 lab=mdegen_3}
C {lab_pin.sym} 760 1160 0 0 {name=lx62 lab=VBN}
C {lab_pin.sym} 800 1190 0 1 {name=lx63 lab=DEGEN}
C {lab_pin.sym} 800 1160 0 1 {name=lx64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MSTOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds START low in power-down so the start-up stays off, minimum as START carries no current then} 1240 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -230 0 1 {name=lpd1 lab=START}
C {lab_pin.sym} 1180 -200 0 0 {name=lpd2 lab=OFF}
C {lab_pin.sym} 1220 -170 0 1 {name=lpd3 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=lpd4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MVBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls VBP to VDD in power-down, 0.3 um empties CVBP's 2 pF within microseconds} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=lpd5 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=lpd6 lab=ON}
C {lab_pin.sym} 1220 30 0 1 {name=lpd7 lab=VBP}
C {lab_pin.sym} 1220 0 0 1 {name=lpd8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MVBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls VBN to VSS in power-down, 0.3 um empties CVBN's 2 pF within microseconds} 1240 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=lpd9 lab=VBN}
C {lab_pin.sym} 1180 200 0 0 {name=lpd10 lab=OFF}
C {lab_pin.sym} 1220 230 0 1 {name=lpd11 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=lpd12 lab=VSS}
