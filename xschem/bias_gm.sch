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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MMIRROR l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit, copies VBP branch into VBN diode} 40 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPDIODE l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS unit diode, defines VBP at 1 uA} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNDIODE l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit diode, defines VBN at 1 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MDEGEN l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units wide, sets 0.1 V across the resistor} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=DEGEN}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=RDEGEN w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 100 kOhm, sized for 1.00 uA at tt} 460 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 130 0 1 {name=l17 lab=DEGEN}
C {lab_pin.sym} 420 190 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPULLUP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {narrow and long, 0.1 to 0.2 uA into START} 840 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=VSS}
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
