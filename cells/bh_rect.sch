v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -600 0 1 {name=p1 lab=rfp}
C {iopin.sym} -1800 -560 0 1 {name=p2 lab=rfn}
C {iopin.sym} -1800 -520 0 1 {name=p3 lab=vrect}
C {iopin.sym} -1800 -480 0 1 {name=p4 lab=gnd}
T {RFP HALF} -1600 -660 0 0 0.35 0.35 {}
T {RFN HALF} 0 -660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -500 0 0 {name=M3
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1620 -500 0 0 {name=l1 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -1580 -530 2 0 {name=l2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -1580 -470 2 0 {name=l3 sig_type=std_logic lab=xa}
C {lab_pin.sym} -1580 -500 2 0 {name=l4 sig_type=std_logic lab=rfn}
T {6u short: pulls xa up at the crest of rfn} -1510 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -300 0 0 {name=M2
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1620 -300 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} -1580 -330 2 0 {name=l6 sig_type=std_logic lab=xa}
C {lab_pin.sym} -1580 -270 2 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1580 -300 2 0 {name=l8 sig_type=std_logic lab=gnd}
T {1.5u short: only discharge path of xa, mirror 1:4 into M1} -1510 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -100 0 0 {name=M1
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1620 -100 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} -1580 -130 2 0 {name=l10 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -1580 -70 2 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1580 -100 2 0 {name=l12 sig_type=std_logic lab=gnd}
T {6u: return pulse of 0.3 to 0.5 mA, wider adds more reverse conduction than it saves} -1510 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 100 0 0 {name=M4
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1620 100 0 0 {name=l13 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -1580 70 2 0 {name=l14 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -1580 130 2 0 {name=l15 sig_type=std_logic lab=vrect}
C {lab_pin.sym} -1580 100 2 0 {name=l16 sig_type=std_logic lab=rfp}
T {240u in 24 fingers: drop at the crest pulse, 20 mV more vrect at slow_cold and 3.6 Vpp than 120u, for about 1.3 points of efficiency} -1510 80 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} -850 -450 0 0 {name=D1
model=isolbox
l=6.8u
w=8.82u
spiceprefix=X
}
C {lab_pin.sym} -850 -510 2 0 {name=l17 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -850 -450 2 0 {name=l18 sig_type=std_logic lab=vrect}
C {lab_pin.sym} -850 -390 2 0 {name=l19 sig_type=std_logic lab=gnd}
T {p-well of M3} -790 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} -850 100 0 0 {name=D2
model=isolbox
l=25.2u
w=16.4u
spiceprefix=X
}
C {lab_pin.sym} -850 40 2 0 {name=l20 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -850 100 2 0 {name=l21 sig_type=std_logic lab=vrect}
C {lab_pin.sym} -850 160 2 0 {name=l22 sig_type=std_logic lab=gnd}
T {p-well of M4, as drawn around the device and its guard ring} -790 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M7
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -500 0 0 {name=l23 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 -530 2 0 {name=l24 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 20 -470 2 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -500 2 0 {name=l26 sig_type=std_logic lab=rfp}
T {6u short: pulls xb up at the crest of rfp} 90 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M6
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -330 2 0 {name=l28 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -270 2 0 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -300 2 0 {name=l30 sig_type=std_logic lab=gnd}
T {1.5u short: only discharge path of xb, mirror 1:4 into M5} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M5
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l31 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 -130 2 0 {name=l32 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 -70 2 0 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -100 2 0 {name=l34 sig_type=std_logic lab=gnd}
T {6u: return pulse of 0.3 to 0.5 mA, wider adds more reverse conduction than it saves} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M8
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l35 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 70 2 0 {name=l36 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 20 130 2 0 {name=l37 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 20 100 2 0 {name=l38 sig_type=std_logic lab=rfn}
T {240u in 24 fingers: drop at the crest pulse, 20 mV more vrect at slow_cold and 3.6 Vpp than 120u, for about 1.3 points of efficiency} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 750 -450 0 0 {name=D3
model=isolbox
l=6.8u
w=8.82u
spiceprefix=X
}
C {lab_pin.sym} 750 -510 2 0 {name=l39 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 750 -450 2 0 {name=l40 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 750 -390 2 0 {name=l41 sig_type=std_logic lab=gnd}
T {p-well of M7} 810 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 750 100 0 0 {name=D4
model=isolbox
l=25.2u
w=16.4u
spiceprefix=X
}
C {lab_pin.sym} 750 40 2 0 {name=l42 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 750 100 2 0 {name=l43 sig_type=std_logic lab=vrect}
C {lab_pin.sym} 750 160 2 0 {name=l44 sig_type=std_logic lab=gnd}
T {p-well of M8, as drawn around the device and its guard ring} 810 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1600 350 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -1600 320 2 0 {name=l45 sig_type=std_logic lab=rfp}
C {lab_pin.sym} -1600 380 2 0 {name=l46 sig_type=std_logic lab=gnd}
T {rfp route} -1570 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1300 350 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -1300 320 2 0 {name=l47 sig_type=std_logic lab=rfn}
C {lab_pin.sym} -1300 380 2 0 {name=l48 sig_type=std_logic lab=gnd}
T {rfn route} -1270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1000 350 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -1000 320 2 0 {name=l49 sig_type=std_logic lab=vrect}
C {lab_pin.sym} -1000 380 2 0 {name=l50 sig_type=std_logic lab=gnd}
T {vrect route} -970 340 0 0 0.2 0.2 {}
