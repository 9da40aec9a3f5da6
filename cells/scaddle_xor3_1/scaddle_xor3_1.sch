v {xschem version=3.4.7 file_version=1.2
*======================================================================
* scaddle_xor3_1.sch    Three-input XOR from two XNOR cores
*======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {NAND2 (A, B)} 80 -320 0 0 0.4 0.4 {}
T {OAI21 (xnor_ab)} 400 -320 0 0 0.4 0.4 {}
T {NAND2 (xnor_ab, C)} 780 -320 0 0 0.4 0.4 {}
T {OAI21 (X)} 1140 -320 0 0 0.4 0.4 {}
T {X = A xor B xor C} -40 -390 0 0 0.5 0.5 {}
N 60 -100 80 -100 {lab=A}
N 120 -100 140 -100 {lab=VDD}
N 140 -280 140 -100 {lab=VDD}
N 220 -100 240 -100 {lab=B}
N 280 -100 300 -100 {lab=VDD}
N 300 -280 300 -100 {lab=VDD}
N 60 100 80 100 {lab=A}
N 120 100 140 100 {lab=VSS}
N 140 100 140 200 {lab=VSS}
N 140 200 140 280 {lab=VSS}
N 60 200 80 200 {lab=B}
N 120 200 140 200 {lab=VSS}
N 120 -280 120 -130 {lab=VDD}
N 280 -280 280 -130 {lab=VDD}
N 120 -70 120 0 {lab=nand_ab}
N 280 -70 280 0 {lab=nand_ab}
N 120 0 120 70 {lab=nand_ab}
N 120 0 280 0 {lab=nand_ab}
N 280 0 320 0 {lab=nand_ab}
N 120 130 120 150 {lab=pulldown_nand_ab}
N 120 150 120 170 {lab=pulldown_nand_ab}
N 120 230 120 280 {lab=VSS}
N 380 -200 400 -200 {lab=B}
N 440 -200 460 -200 {lab=VDD}
N 460 -280 460 -200 {lab=VDD}
N 380 -100 400 -100 {lab=A}
N 440 -100 460 -100 {lab=VDD}
N 460 -200 460 -100 {lab=VDD}
N 540 -100 560 -100 {lab=nand_ab}
N 600 -100 620 -100 {lab=VDD}
N 620 -280 620 -100 {lab=VDD}
N 380 100 400 100 {lab=A}
N 440 100 460 100 {lab=VSS}
N 540 100 560 100 {lab=B}
N 600 100 620 100 {lab=VSS}
N 620 100 620 200 {lab=VSS}
N 620 200 620 280 {lab=VSS}
N 540 200 560 200 {lab=nand_ab}
N 600 200 620 200 {lab=VSS}
N 440 -280 440 -230 {lab=VDD}
N 440 -170 440 -150 {lab=pullup_oai_ab}
N 440 -150 440 -130 {lab=pullup_oai_ab}
N 440 -70 440 0 {lab=xnor_ab}
N 600 -280 600 -130 {lab=VDD}
N 600 -70 600 0 {lab=xnor_ab}
N 440 0 440 70 {lab=xnor_ab}
N 600 0 600 70 {lab=xnor_ab}
N 440 0 600 0 {lab=xnor_ab}
N 600 0 700 0 {lab=xnor_ab}
N 440 130 440 150 {lab=pulldown_oai_ab}
N 440 150 600 150 {lab=pulldown_oai_ab}
N 600 130 600 150 {lab=pulldown_oai_ab}
N 600 150 600 170 {lab=pulldown_oai_ab}
N 600 230 600 280 {lab=VSS}
N 780 -100 800 -100 {lab=C}
N 840 -100 860 -100 {lab=VDD}
N 860 -280 860 -100 {lab=VDD}
N 940 -100 960 -100 {lab=xnor_ab}
N 1000 -100 1020 -100 {lab=VDD}
N 1020 -280 1020 -100 {lab=VDD}
N 780 100 800 100 {lab=C}
N 840 100 860 100 {lab=VSS}
N 860 100 860 200 {lab=VSS}
N 860 200 860 280 {lab=VSS}
N 780 200 800 200 {lab=xnor_ab}
N 840 200 860 200 {lab=VSS}
N 840 -280 840 -130 {lab=VDD}
N 1000 -280 1000 -130 {lab=VDD}
N 840 -70 840 0 {lab=nand_c}
N 1000 -70 1000 0 {lab=nand_c}
N 840 0 840 70 {lab=nand_c}
N 840 0 1000 0 {lab=nand_c}
N 1000 0 1040 0 {lab=nand_c}
N 840 130 840 150 {lab=pulldown_nand_c}
N 840 150 840 170 {lab=pulldown_nand_c}
N 840 230 840 280 {lab=VSS}
N 1100 -200 1120 -200 {lab=xnor_ab}
N 1160 -200 1180 -200 {lab=VDD}
N 1180 -280 1180 -200 {lab=VDD}
N 1100 -100 1120 -100 {lab=C}
N 1160 -100 1180 -100 {lab=VDD}
N 1180 -200 1180 -100 {lab=VDD}
N 1260 -100 1280 -100 {lab=nand_c}
N 1320 -100 1340 -100 {lab=VDD}
N 1340 -280 1340 -100 {lab=VDD}
N 1100 100 1120 100 {lab=C}
N 1160 100 1180 100 {lab=VSS}
N 1260 100 1280 100 {lab=xnor_ab}
N 1320 100 1340 100 {lab=VSS}
N 1340 100 1340 200 {lab=VSS}
N 1340 200 1340 280 {lab=VSS}
N 1260 200 1280 200 {lab=nand_c}
N 1320 200 1340 200 {lab=VSS}
N 1160 -280 1160 -230 {lab=VDD}
N 1160 -170 1160 -150 {lab=pullup_oai_c}
N 1160 -150 1160 -130 {lab=pullup_oai_c}
N 1160 -70 1160 0 {lab=X}
N 1320 -280 1320 -130 {lab=VDD}
N 1320 -70 1320 0 {lab=X}
N 1160 0 1160 70 {lab=X}
N 1320 0 1320 70 {lab=X}
N 1160 0 1320 0 {lab=X}
N 1320 0 1420 0 {lab=X}
N 1160 130 1160 150 {lab=pulldown_oai_c}
N 1160 150 1320 150 {lab=pulldown_oai_c}
N 1320 130 1320 150 {lab=pulldown_oai_c}
N 1320 150 1320 170 {lab=pulldown_oai_c}
N 1320 230 1320 280 {lab=VSS}
N -40 -280 120 -280 {lab=VDD}
N 120 -280 140 -280 {lab=VDD}
N 140 -280 280 -280 {lab=VDD}
N 280 -280 300 -280 {lab=VDD}
N 300 -280 440 -280 {lab=VDD}
N 440 -280 460 -280 {lab=VDD}
N 460 -280 600 -280 {lab=VDD}
N 600 -280 620 -280 {lab=VDD}
N 620 -280 840 -280 {lab=VDD}
N 840 -280 860 -280 {lab=VDD}
N 860 -280 1000 -280 {lab=VDD}
N 1000 -280 1020 -280 {lab=VDD}
N 1020 -280 1160 -280 {lab=VDD}
N 1160 -280 1180 -280 {lab=VDD}
N 1180 -280 1320 -280 {lab=VDD}
N 1320 -280 1340 -280 {lab=VDD}
N -40 280 120 280 {lab=VSS}
N 120 280 140 280 {lab=VSS}
N 140 280 600 280 {lab=VSS}
N 600 280 620 280 {lab=VSS}
N 620 280 840 280 {lab=VSS}
N 840 280 860 280 {lab=VSS}
N 860 280 1320 280 {lab=VSS}
N 1320 280 1340 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MP3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MP5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -100 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -100 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 100 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 200 0 0 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=nand_ab}
C {lab_pin.sym} 120 150 0 0 {name=l6 sig_type=std_logic lab=pulldown_nand_ab}
C {lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -100 0 0 {name=l9 sig_type=std_logic lab=nand_ab}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 200 0 0 {name=l13 sig_type=std_logic lab=nand_ab}
C {lab_pin.sym} 440 -150 0 0 {name=l14 sig_type=std_logic lab=pullup_oai_ab}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=xnor_ab}
C {lab_pin.sym} 440 150 0 0 {name=l16 sig_type=std_logic lab=pulldown_oai_ab}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -100 0 0 {name=MP6
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -100 0 0 {name=MP7
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 0 0 {name=MN6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=MN7
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -200 0 0 {name=MP8
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -100 0 0 {name=MP9
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP10
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MN9
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN10
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MN8
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -100 0 0 {name=l17 sig_type=std_logic lab=C}
C {lab_pin.sym} 940 -100 0 0 {name=l18 sig_type=std_logic lab=xnor_ab}
C {lab_pin.sym} 780 100 0 0 {name=l19 sig_type=std_logic lab=C}
C {lab_pin.sym} 780 200 0 0 {name=l20 sig_type=std_logic lab=xnor_ab}
C {lab_pin.sym} 1040 0 0 1 {name=l21 sig_type=std_logic lab=nand_c}
C {lab_pin.sym} 840 150 0 0 {name=l22 sig_type=std_logic lab=pulldown_nand_c}
C {lab_pin.sym} 1100 -200 0 0 {name=l23 sig_type=std_logic lab=xnor_ab}
C {lab_pin.sym} 1100 -100 0 0 {name=l24 sig_type=std_logic lab=C}
C {lab_pin.sym} 1260 -100 0 0 {name=l25 sig_type=std_logic lab=nand_c}
C {lab_pin.sym} 1100 100 0 0 {name=l26 sig_type=std_logic lab=C}
C {lab_pin.sym} 1180 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 100 0 0 {name=l28 sig_type=std_logic lab=xnor_ab}
C {lab_pin.sym} 1260 200 0 0 {name=l29 sig_type=std_logic lab=nand_c}
C {lab_pin.sym} 1160 -150 0 0 {name=l30 sig_type=std_logic lab=pullup_oai_c}
C {lab_pin.sym} 1160 150 0 0 {name=l31 sig_type=std_logic lab=pulldown_oai_c}
C {opin.sym} 1420 0 0 0 {name=p1 lab=X}
C {ipin.sym} -40 -40 0 0 {name=p2 lab=A}
C {ipin.sym} -40 0 0 0 {name=p3 lab=B}
C {ipin.sym} -40 40 0 0 {name=p4 lab=C}
C {iopin.sym} -40 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 280 0 1 {name=p6 lab=VSS}
