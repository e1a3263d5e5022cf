v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle: SETTLE and PD inputs, FAST for the pseudo-resistor and BYPASS for the bias filters, ON and OFF for the power-down switches, and the OTA's STAGE1 pull-up} -400 -500 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=SETTLE}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=PD}
C {opin.sym} -400 -280 0 0 {name=p7 lab=FAST}
C {opin.sym} -400 -260 0 0 {name=p8 lab=BYPASS}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ON}
C {opin.sym} -400 -220 0 0 {name=p10 lab=OFF}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=STAGE1}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {FAST follows SETTLE, minimum length as MBP} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=settle_bar}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=FAST}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MFN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {FAST inverter} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=FAST}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=settle_bar}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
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
