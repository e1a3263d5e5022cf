v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudores: back-to-back diode-connected PMOS, each well on its outer node} -400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode from A, 1u/2u gives about 43 GOhm at tt, a 15 Hz high-pass with C1} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=MID}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror image of MA from B, keeps I(V) odd} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=MID}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=MID}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=B}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=B}
