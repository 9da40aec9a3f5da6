v {xschem version=3.4.7 file_version=1.2
*======================================================================
* scaddle_maji3_1.sch    Inverting mirror majority for the carry chain
*======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {mirror majority, two fingers a device} 100 -320 0 0 0.4 0.4 {}
T {Y = !maj(A, B, C)} -40 -390 0 0 0.5 0.5 {}
N -40 -280 520 -280 {lab=VDD}
N -40 280 520 280 {lab=VSS}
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
N 200 -70 200 0 {lab=Y}
N 380 -200 400 -200 {lab=A}
N 440 -280 440 -230 {lab=VDD}
N 440 -200 460 -200 {lab=VDD}
N 440 -170 440 -130 {lab=pullup_and}
N 380 -100 400 -100 {lab=B}
N 440 -100 460 -100 {lab=VDD}
N 440 -70 440 0 {lab=Y}
N 200 0 440 0 {lab=Y}
N 440 0 520 0 {lab=Y}
N 140 100 160 100 {lab=C}
N 200 100 220 100 {lab=VSS}
N 200 0 200 70 {lab=Y}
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
N 440 0 440 70 {lab=Y}
N 440 130 440 170 {lab=pulldown_and}
N 380 200 400 200 {lab=A}
N 440 200 460 200 {lab=VSS}
N 440 230 440 280 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=MP2
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MP3
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=MP4
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MP5
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN1
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MN3
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=MN4
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN5
l=0.13u
w=1.28u
ng=2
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
C {lab_pin.sym} 140 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -200 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {opin.sym} 520 0 0 0 {name=p1 lab=Y}
C {ipin.sym} -40 -40 0 0 {name=p2 lab=A}
C {ipin.sym} -40 0 0 0 {name=p3 lab=B}
C {ipin.sym} -40 40 0 0 {name=p4 lab=C}
C {iopin.sym} -40 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -40 280 0 1 {name=p6 lab=VSS}
