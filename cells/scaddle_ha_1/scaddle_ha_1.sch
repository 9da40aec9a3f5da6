v {xschem version=3.4.7 file_version=1.2
*======================================================================
* scaddle_ha_1.sch    Half adder with drive-1 outputs
*======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {NAND2} 100 -320 0 0 0.4 0.4 {}
T {OAI21 (XNOR)} 420 -320 0 0 0.4 0.4 {}
T {S inverter} 740 -320 0 0 0.4 0.4 {}
T {CO inverter} 900 -320 0 0 0.4 0.4 {}
T {S = A xor B, CO = A and B} -40 -390 0 0 0.5 0.5 {}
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
N 120 -70 120 0 {lab=nand}
N 280 -70 280 0 {lab=nand}
N 120 0 120 70 {lab=nand}
N 120 0 280 0 {lab=nand}
N 280 0 320 0 {lab=nand}
N 120 130 120 150 {lab=pulldown_nand}
N 120 150 120 170 {lab=pulldown_nand}
N 120 230 120 280 {lab=VSS}
N 380 -200 400 -200 {lab=B}
N 440 -200 460 -200 {lab=VDD}
N 460 -280 460 -200 {lab=VDD}
N 380 -100 400 -100 {lab=A}
N 440 -100 460 -100 {lab=VDD}
N 460 -200 460 -100 {lab=VDD}
N 540 -100 560 -100 {lab=nand}
N 600 -100 620 -100 {lab=VDD}
N 620 -280 620 -100 {lab=VDD}
N 380 100 400 100 {lab=A}
N 440 100 460 100 {lab=VSS}
N 540 100 560 100 {lab=B}
N 600 100 620 100 {lab=VSS}
N 620 100 620 200 {lab=VSS}
N 620 200 620 280 {lab=VSS}
N 540 200 560 200 {lab=nand}
N 600 200 620 200 {lab=VSS}
N 440 -280 440 -230 {lab=VDD}
N 440 -170 440 -150 {lab=pullup_oai}
N 440 -150 440 -130 {lab=pullup_oai}
N 440 -70 440 0 {lab=xnor}
N 600 -280 600 -130 {lab=VDD}
N 600 -70 600 0 {lab=xnor}
N 440 0 440 70 {lab=xnor}
N 600 0 600 70 {lab=xnor}
N 440 0 600 0 {lab=xnor}
N 600 0 700 0 {lab=xnor}
N 440 130 440 150 {lab=pulldown_oai}
N 440 150 600 150 {lab=pulldown_oai}
N 600 130 600 150 {lab=pulldown_oai}
N 600 150 600 170 {lab=pulldown_oai}
N 600 230 600 280 {lab=VSS}
N 780 -100 800 -100 {lab=VDD}
N 800 -280 800 -100 {lab=VDD}
N 780 100 800 100 {lab=VSS}
N 800 100 800 280 {lab=VSS}
N 880 -100 900 -100 {lab=nand}
N 940 -100 960 -100 {lab=VDD}
N 960 -280 960 -100 {lab=VDD}
N 880 100 900 100 {lab=nand}
N 940 100 960 100 {lab=VSS}
N 960 100 960 280 {lab=VSS}
N 700 -100 700 0 {lab=xnor}
N 700 0 700 100 {lab=xnor}
N 700 -100 740 -100 {lab=xnor}
N 700 100 740 100 {lab=xnor}
N 780 -280 780 -130 {lab=VDD}
N 780 -70 780 0 {lab=S}
N 780 0 780 70 {lab=S}
N 780 130 780 280 {lab=VSS}
N 940 -280 940 -130 {lab=VDD}
N 940 -70 940 0 {lab=CO}
N 940 0 940 70 {lab=CO}
N 940 130 940 280 {lab=VSS}
N 780 0 820 0 {lab=S}
N 940 0 1020 0 {lab=CO}
N -40 -280 120 -280 {lab=VDD}
N 120 -280 140 -280 {lab=VDD}
N 140 -280 280 -280 {lab=VDD}
N 280 -280 300 -280 {lab=VDD}
N 300 -280 440 -280 {lab=VDD}
N 440 -280 460 -280 {lab=VDD}
N 460 -280 600 -280 {lab=VDD}
N 600 -280 620 -280 {lab=VDD}
N 620 -280 780 -280 {lab=VDD}
N 780 -280 800 -280 {lab=VDD}
N 800 -280 940 -280 {lab=VDD}
N 940 -280 960 -280 {lab=VDD}
N -40 280 120 280 {lab=VSS}
N 120 280 140 280 {lab=VSS}
N 140 280 600 280 {lab=VSS}
N 600 280 620 280 {lab=VSS}
N 620 280 780 280 {lab=VSS}
N 780 280 800 280 {lab=VSS}
N 800 280 940 280 {lab=VSS}
N 940 280 960 280 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -100 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=MP7
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=MN7
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -100 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -100 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 60 100 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 200 0 0 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=nand}
C {lab_pin.sym} 120 150 0 0 {name=l6 sig_type=std_logic lab=pulldown_nand}
C {lab_pin.sym} 380 -200 0 0 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=l8 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -100 0 0 {name=l9 sig_type=std_logic lab=nand}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 460 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 200 0 0 {name=l13 sig_type=std_logic lab=nand}
C {lab_pin.sym} 440 -150 0 0 {name=l14 sig_type=std_logic lab=pullup_oai}
C {lab_pin.sym} 700 0 0 0 {name=l15 sig_type=std_logic lab=xnor}
C {lab_pin.sym} 440 150 0 0 {name=l16 sig_type=std_logic lab=pulldown_oai}
C {lab_pin.sym} 880 -100 0 0 {name=l17 sig_type=std_logic lab=nand}
C {lab_pin.sym} 880 100 0 0 {name=l18 sig_type=std_logic lab=nand}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=S}
C {opin.sym} 1020 0 0 0 {name=p1 lab=CO}
C {opin.sym} 1020 -40 0 0 {name=p6 lab=S}
C {ipin.sym} -40 -20 0 0 {name=p2 lab=A}
C {ipin.sym} -40 20 0 0 {name=p3 lab=B}
C {iopin.sym} -40 -280 0 1 {name=p4 lab=VDD}
C {iopin.sym} -40 280 0 1 {name=p5 lab=VSS}
