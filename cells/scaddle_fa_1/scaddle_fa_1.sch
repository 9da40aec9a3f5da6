v {xschem version=3.4.7 file_version=1.2
*======================================================================
* scaddle_fa_1.sch    Mirror full adder with drive-1 outputs
*======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {carry-bar mirror (cob)} 100 -320 0 0 0.4 0.4 {}
T {CO inverter} 560 -320 0 0 0.4 0.4 {}
T {sum-bar mirror (sum_bar)} 780 -320 0 0 0.4 0.4 {}
T {S inverter} 1220 -320 0 0 0.4 0.4 {}
T {CO = maj(A, B, C), S = A ^ B ^ C} -40 -390 0 0 0.5 0.5 {}
N -40 -280 1360 -280 {lab=VDD}
N -40 280 1360 280 {lab=VSS}
N 60 -200 80 -200 {lab=A}
N 120 -280 120 -230 {lab=VDD}
N 120 -200 140 -200 {lab=VDD}
N 220 -200 240 -200 {lab=B}
N 280 -280 280 -230 {lab=VDD}
N 280 -200 300 -200 {lab=VDD}
N 120 -170 120 -150 {lab=pullup_or}
N 280 -170 280 -150 {lab=pullup_or}
N 120 -150 280 -150 {lab=pullup_or}
N 200 -150 200 -130 {lab=pullup_or}
N 140 -100 160 -100 {lab=C}
N 200 -100 220 -100 {lab=VDD}
N 200 -70 200 0 {lab=cob}
N 380 -200 400 -200 {lab=A}
N 440 -280 440 -230 {lab=VDD}
N 440 -200 460 -200 {lab=VDD}
N 440 -170 440 -130 {lab=pullup_and}
N 380 -100 400 -100 {lab=B}
N 440 -100 460 -100 {lab=VDD}
N 440 -70 440 0 {lab=cob}
N 200 0 440 0 {lab=cob}
N 440 0 540 0 {lab=cob}
N 140 100 160 100 {lab=C}
N 200 100 220 100 {lab=VSS}
N 200 0 200 70 {lab=cob}
N 200 130 200 150 {lab=pulldown_or}
N 120 150 280 150 {lab=pulldown_or}
N 120 150 120 170 {lab=pulldown_or}
N 280 150 280 170 {lab=pulldown_or}
N 60 200 80 200 {lab=A}
N 120 200 140 200 {lab=VSS}
N 120 230 120 280 {lab=VSS}
N 220 200 240 200 {lab=B}
N 280 200 300 200 {lab=VSS}
N 280 230 280 280 {lab=VSS}
N 380 100 400 100 {lab=B}
N 440 100 460 100 {lab=VSS}
N 440 0 440 70 {lab=cob}
N 440 130 440 170 {lab=pulldown_and}
N 380 200 400 200 {lab=A}
N 440 200 460 200 {lab=VSS}
N 440 230 440 280 {lab=VSS}
N 540 -100 540 100 {lab=cob}
N 540 -100 560 -100 {lab=cob}
N 540 100 560 100 {lab=cob}
N 600 -280 600 -130 {lab=VDD}
N 600 -100 620 -100 {lab=VDD}
N 600 -70 600 70 {lab=CO}
N 600 0 680 0 {lab=CO}
N 600 100 620 100 {lab=VSS}
N 600 130 600 280 {lab=VSS}
N 820 -280 820 -230 {lab=VDD}
N 820 -200 840 -200 {lab=VDD}
N 820 -170 820 -150 {lab=pullup_any}
N 920 -280 920 -230 {lab=VDD}
N 920 -200 940 -200 {lab=VDD}
N 920 -170 920 -150 {lab=pullup_any}
N 1020 -280 1020 -230 {lab=VDD}
N 1020 -200 1040 -200 {lab=VDD}
N 1020 -170 1020 -150 {lab=pullup_any}
N 820 -150 920 -150 {lab=pullup_any}
N 920 -150 1020 -150 {lab=pullup_any}
N 920 -150 920 -130 {lab=pullup_any}
N 920 -100 940 -100 {lab=VDD}
N 920 -70 920 0 {lab=sum_bar}
N 1120 -280 1120 -250 {lab=VDD}
N 1120 -190 1120 -170 {lab=pullup_all_1}
N 1120 -110 1120 -90 {lab=pullup_all_2}
N 1120 -30 1120 0 {lab=sum_bar}
N 1120 -220 1140 -220 {lab=VDD}
N 1120 -140 1140 -140 {lab=VDD}
N 1120 -60 1140 -60 {lab=VDD}
N 820 280 820 230 {lab=VSS}
N 820 200 840 200 {lab=VSS}
N 820 170 820 150 {lab=pulldown_any}
N 920 280 920 230 {lab=VSS}
N 920 200 940 200 {lab=VSS}
N 920 170 920 150 {lab=pulldown_any}
N 1020 280 1020 230 {lab=VSS}
N 1020 200 1040 200 {lab=VSS}
N 1020 170 1020 150 {lab=pulldown_any}
N 820 150 920 150 {lab=pulldown_any}
N 920 150 1020 150 {lab=pulldown_any}
N 920 150 920 130 {lab=pulldown_any}
N 920 100 940 100 {lab=VSS}
N 920 70 920 0 {lab=sum_bar}
N 1120 280 1120 250 {lab=VSS}
N 1120 190 1120 170 {lab=pulldown_all_1}
N 1120 110 1120 90 {lab=pulldown_all_2}
N 1120 30 1120 0 {lab=sum_bar}
N 1120 60 1140 60 {lab=VSS}
N 1120 140 1140 140 {lab=VSS}
N 1120 220 1140 220 {lab=VSS}
N 920 0 1120 0 {lab=sum_bar}
N 1120 0 1220 0 {lab=sum_bar}
N 1220 -100 1220 0 {lab=sum_bar}
N 1220 0 1220 100 {lab=sum_bar}
N 1220 -100 1240 -100 {lab=sum_bar}
N 1220 100 1240 100 {lab=sum_bar}
N 1280 -280 1280 -130 {lab=VDD}
N 1280 -100 1300 -100 {lab=VDD}
N 1280 -70 1280 0 {lab=S}
N 1280 0 1280 70 {lab=S}
N 1280 0 1360 0 {lab=S}
N 1280 100 1300 100 {lab=VSS}
N 1280 130 1280 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MP3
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
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MP5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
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
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MP6
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 -200 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 -200 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 -100 0 0 {name=l3 sig_type=std_logic lab=C}
C {lab_pin.sym} 380 -200 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 380 -100 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 -150 0 1 {name=l6 sig_type=std_logic lab=pullup_or}
C {lab_pin.sym} 440 -150 0 1 {name=l7 sig_type=std_logic lab=pullup_and}
C {lab_pin.sym} 140 100 0 0 {name=l8 sig_type=std_logic lab=C}
C {lab_pin.sym} 60 200 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 200 0 0 {name=l10 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 100 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 150 0 1 {name=l13 sig_type=std_logic lab=pulldown_or}
C {lab_pin.sym} 440 150 0 1 {name=l14 sig_type=std_logic lab=pulldown_and}
C {lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=cob}
C {lab_pin.sym} 140 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {opin.sym} 680 0 0 0 {name=p1 lab=CO}
C {ipin.sym} -40 -40 0 0 {name=p2 lab=A}
C {ipin.sym} -40 0 0 0 {name=p3 lab=B}
C {ipin.sym} -40 40 0 0 {name=p4 lab=C}
C {iopin.sym} -40 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 280 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP7
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP8
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP9
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP10
l=0.13u
w=0.66u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -220 0 0 {name=MP11
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -140 0 0 {name=MP12
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=MP13
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN7
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN8
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN9
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN10
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 220 0 0 {name=MN11
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=MN12
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MN13
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=MP14
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 100 0 0 {name=MN14
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l28 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 -200 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -200 0 0 {name=l32 sig_type=std_logic lab=B}
C {lab_pin.sym} 940 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 940 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -200 0 0 {name=l36 sig_type=std_logic lab=C}
C {lab_pin.sym} 1040 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=C}
C {lab_pin.sym} 1040 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -100 0 0 {name=l40 sig_type=std_logic lab=cob}
C {lab_pin.sym} 940 -100 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l42 sig_type=std_logic lab=cob}
C {lab_pin.sym} 940 100 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -220 0 0 {name=l44 sig_type=std_logic lab=C}
C {lab_pin.sym} 1140 -220 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -140 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 1140 -140 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -60 0 0 {name=l48 sig_type=std_logic lab=A}
C {lab_pin.sym} 1140 -60 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 220 0 0 {name=l50 sig_type=std_logic lab=C}
C {lab_pin.sym} 1140 220 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 140 0 0 {name=l52 sig_type=std_logic lab=B}
C {lab_pin.sym} 1140 140 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 60 0 0 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 1140 60 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 100 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l58 sig_type=std_logic lab=pullup_any}
C {lab_pin.sym} 1020 150 0 1 {name=l59 sig_type=std_logic lab=pulldown_any}
C {lab_pin.sym} 1120 -190 0 1 {name=l60 sig_type=std_logic lab=pullup_all_1}
C {lab_pin.sym} 1120 -110 0 1 {name=l61 sig_type=std_logic lab=pullup_all_2}
C {lab_pin.sym} 1120 190 0 1 {name=l62 sig_type=std_logic lab=pulldown_all_1}
C {lab_pin.sym} 1120 110 0 1 {name=l63 sig_type=std_logic lab=pulldown_all_2}
C {lab_pin.sym} 1220 0 0 1 {name=l64 sig_type=std_logic lab=sum_bar}
C {opin.sym} 1360 0 0 0 {name=p7 lab=S}
