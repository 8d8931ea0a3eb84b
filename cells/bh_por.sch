v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vout}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=gnd}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=fpor}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=rst_n}
T {COMPARATOR, VRECT DOMAIN} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M4
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=left}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=left}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vrect}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vrect}
T {diode load} 40 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M6
l=2u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=left}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=right}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=vrect}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vrect}
T {1.25 x diode, about 2% hysteresis} 340 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M7
l=2u
w=1.25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -570 0 0 {name=l9 lab=right}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=left}
C {lab_pin.sym} 620 -630 0 0 {name=l11 lab=vrect}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vrect}
T {same as M6} 640 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=M5
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -570 0 0 {name=l13 lab=right}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=right}
C {lab_pin.sym} 920 -630 0 0 {name=l15 lab=vrect}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vrect}
T {same as M4} 940 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -350 0 0 {name=M2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -380 0 0 {name=l17 lab=left}
C {lab_pin.sym} 130 -350 0 0 {name=l18 lab=fpor}
C {lab_pin.sym} 170 -320 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 170 -350 0 0 {name=l20 lab=gnd}
T {wide for offset, CM at 0.9 V} 190 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -350 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -380 0 0 {name=l21 lab=right}
C {lab_pin.sym} 730 -350 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 770 -320 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 770 -350 0 0 {name=l24 lab=gnd}
T {same as M2} 790 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -150 0 0 {name=M1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -180 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 430 -150 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 470 -120 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 470 -150 0 0 {name=l28 lab=gnd}
T {one nbias unit, 0.25 uA} 490 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M8
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -570 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=left}
C {lab_pin.sym} 1220 -630 0 0 {name=l31 lab=vrect}
C {lab_pin.sym} 1220 -600 0 0 {name=l32 lab=vrect}
T {quarter copy keeps the second stage cheap} 1240 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=M9
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -570 0 0 {name=l33 lab=under}
C {lab_pin.sym} 1480 -600 0 0 {name=l34 lab=right}
C {lab_pin.sym} 1520 -630 0 0 {name=l35 lab=vrect}
C {lab_pin.sym} 1520 -600 0 0 {name=l36 lab=vrect}
T {same as M8} 1540 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -350 0 0 {name=M10
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -380 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 1180 -350 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1220 -320 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 1220 -350 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -350 0 0 {name=M11
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -380 0 0 {name=l41 lab=under}
C {lab_pin.sym} 1480 -350 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1520 -320 0 0 {name=l43 lab=gnd}
C {lab_pin.sym} 1520 -350 0 0 {name=l44 lab=gnd}
T {under is high while fpor < vref} 1540 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1650 -350 0 0 {name=C3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1650 -380 0 0 {name=l45 lab=under}
C {lab_pin.sym} 1650 -320 0 0 {name=l46 lab=gnd}
T {HEADROOM DETECTOR, VRECT DOMAIN} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M12
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l47 lab=rail}
C {lab_pin.sym} -20 100 0 0 {name=l48 lab=rail}
C {lab_pin.sym} 20 70 0 0 {name=l49 lab=vrect}
C {lab_pin.sym} 20 100 0 0 {name=l50 lab=vrect}
T {Vsg like the core mirror of bh_vref} 40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 300 0 0 {name=R1
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=rail}
C {lab_pin.sym} 20 330 0 0 {name=l52 lab=drop1}
T {PTAT drop, trips near 1.0 V} 50 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 400 0 0 {name=R2
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 370 0 0 {name=l53 lab=drop1}
C {lab_pin.sym} 20 430 0 0 {name=l54 lab=drop2}
C {sg13g2_pr/rhigh.sym} 20 500 0 0 {name=R3
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 470 0 0 {name=l55 lab=drop2}
C {lab_pin.sym} 20 530 0 0 {name=l56 lab=drop3}
C {sg13g2_pr/rhigh.sym} 20 600 0 0 {name=R4
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=drop3}
C {lab_pin.sym} 20 630 0 0 {name=l58 lab=drop4}
C {sg13g2_pr/rhigh.sym} 20 700 0 0 {name=R5
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 670 0 0 {name=l59 lab=drop4}
C {lab_pin.sym} 20 730 0 0 {name=l60 lab=drop}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=M13
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 820 0 0 {name=l61 lab=drop}
C {lab_pin.sym} -20 850 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 20 880 0 0 {name=l63 lab=sink}
C {lab_pin.sym} 20 850 0 0 {name=l64 lab=gnd}
T {two stacked units, half Iu} 40 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 950 0 0 {name=M14
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 920 0 0 {name=l65 lab=sink}
C {lab_pin.sym} -20 950 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 20 980 0 0 {name=l67 lab=gnd}
C {lab_pin.sym} 20 950 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M15
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l69 lab=ready}
C {lab_pin.sym} 380 100 0 0 {name=l70 lab=rail}
C {lab_pin.sym} 420 70 0 0 {name=l71 lab=vrect}
C {lab_pin.sym} 420 100 0 0 {name=l72 lab=vrect}
T {copies the stack current} 440 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=M16
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 320 0 0 {name=l73 lab=ready}
C {lab_pin.sym} 380 350 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 420 380 0 0 {name=l75 lab=stack1}
C {lab_pin.sym} 420 350 0 0 {name=l76 lab=gnd}
T {four stacked units, a quarter of Iu} 440 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 450 0 0 {name=M17
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 0 {name=l77 lab=stack1}
C {lab_pin.sym} 380 450 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 420 480 0 0 {name=l79 lab=stack2}
C {lab_pin.sym} 420 450 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=M18
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 520 0 0 {name=l81 lab=stack2}
C {lab_pin.sym} 380 550 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 420 580 0 0 {name=l83 lab=stack3}
C {lab_pin.sym} 420 550 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 650 0 0 {name=M19
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 620 0 0 {name=l85 lab=stack3}
C {lab_pin.sym} 380 650 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 420 680 0 0 {name=l87 lab=gnd}
C {lab_pin.sym} 420 650 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 700 350 0 0 {name=C1
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l89 lab=ready}
C {lab_pin.sym} 700 380 0 0 {name=l90 lab=gnd}
T {starts ready low} 730 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=M20
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 280 0 0 {name=l91 lab=clear}
C {lab_pin.sym} 980 250 0 0 {name=l92 lab=ready}
C {lab_pin.sym} 1020 220 0 0 {name=l93 lab=vrect}
C {lab_pin.sym} 1020 250 0 0 {name=l94 lab=vrect}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=M21
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 420 0 0 {name=l95 lab=clear}
C {lab_pin.sym} 980 450 0 0 {name=l96 lab=ready}
C {lab_pin.sym} 1020 480 0 0 {name=l97 lab=gnd}
C {lab_pin.sym} 1020 450 0 0 {name=l98 lab=gnd}
T {clear restarts the delay} 1040 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1150 450 0 0 {name=C4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1150 420 0 0 {name=l99 lab=clear}
C {lab_pin.sym} 1150 480 0 0 {name=l100 lab=gnd}
T {DELAY AND OUTPUT, VOUT DOMAIN} 1400 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1420 150 0 0 {name=R6
w=0.5e-6
l=255u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 120 0 0 {name=l101 lab=vout}
C {lab_pin.sym} 1420 180 0 0 {name=l102 lab=middle}
T {RC of 1.8 us at tt} 1450 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1420 250 0 0 {name=R7
w=0.5e-6
l=255u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 220 0 0 {name=l103 lab=middle}
C {lab_pin.sym} 1420 280 0 0 {name=l104 lab=delay}
C {sg13g2_pr/cap_cmim.sym} 1420 450 0 0 {name=C2
model=cap_cmim
w=29u
l=29u
m=1
spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l105 lab=delay}
C {lab_pin.sym} 1420 480 0 0 {name=l106 lab=gnd}
T {about 1.3 pF, keeps 1.2 us at fast_hot} 1450 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 450 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 420 0 0 {name=l107 lab=delay}
C {lab_pin.sym} 1680 450 0 0 {name=l108 lab=clear}
C {lab_pin.sym} 1720 480 0 0 {name=l109 lab=gnd}
C {lab_pin.sym} 1720 450 0 0 {name=l110 lab=gnd}
T {empties C2 in tens of ns} 1740 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=M23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 130 0 0 {name=l111 lab=pullup}
C {lab_pin.sym} 1980 100 0 0 {name=l112 lab=delay}
C {lab_pin.sym} 2020 70 0 0 {name=l113 lab=vout}
C {lab_pin.sym} 2020 100 0 0 {name=l114 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=M24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 280 0 0 {name=l115 lab=hold}
C {lab_pin.sym} 1980 250 0 0 {name=l116 lab=delay}
C {lab_pin.sym} 2020 220 0 0 {name=l117 lab=pullup}
C {lab_pin.sym} 2020 250 0 0 {name=l118 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 150 0 0 {name=M25
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 180 0 0 {name=l119 lab=pullup}
C {lab_pin.sym} 2280 150 0 0 {name=l120 lab=hold}
C {lab_pin.sym} 2320 120 0 0 {name=l121 lab=gnd}
C {lab_pin.sym} 2320 150 0 0 {name=l122 lab=vout}
T {hysteresis feedback} 2340 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l123 lab=hold}
C {lab_pin.sym} 1980 400 0 0 {name=l124 lab=delay}
C {lab_pin.sym} 2020 430 0 0 {name=l125 lab=pulldown}
C {lab_pin.sym} 2020 400 0 0 {name=l126 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 550 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 520 0 0 {name=l127 lab=pulldown}
C {lab_pin.sym} 1980 550 0 0 {name=l128 lab=delay}
C {lab_pin.sym} 2020 580 0 0 {name=l129 lab=gnd}
C {lab_pin.sym} 2020 550 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=M28
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 470 0 0 {name=l131 lab=pulldown}
C {lab_pin.sym} 2280 500 0 0 {name=l132 lab=hold}
C {lab_pin.sym} 2320 530 0 0 {name=l133 lab=vout}
C {lab_pin.sym} 2320 500 0 0 {name=l134 lab=gnd}
T {long, weak feedback at the trip} 2340 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=M29
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 130 0 0 {name=l135 lab=series}
C {lab_pin.sym} 2680 100 0 0 {name=l136 lab=under}
C {lab_pin.sym} 2720 70 0 0 {name=l137 lab=vout}
C {lab_pin.sym} 2720 100 0 0 {name=l138 lab=vout}
T {under reaches vrect, so M29 is fully off} 2740 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=M30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 280 0 0 {name=l139 lab=rst_n}
C {lab_pin.sym} 2680 250 0 0 {name=l140 lab=hold}
C {lab_pin.sym} 2720 220 0 0 {name=l141 lab=series}
C {lab_pin.sym} 2720 250 0 0 {name=l142 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 450 0 0 {name=M31
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 420 0 0 {name=l143 lab=rst_n}
C {lab_pin.sym} 2680 450 0 0 {name=l144 lab=under}
C {lab_pin.sym} 2720 480 0 0 {name=l145 lab=gnd}
C {lab_pin.sym} 2720 450 0 0 {name=l146 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 450 0 0 {name=M32
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 420 0 0 {name=l147 lab=rst_n}
C {lab_pin.sym} 2980 450 0 0 {name=l148 lab=hold}
C {lab_pin.sym} 3020 480 0 0 {name=l149 lab=gnd}
C {lab_pin.sym} 3020 450 0 0 {name=l150 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 3150 450 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 3150 420 0 0 {name=l151 lab=rst_n}
C {lab_pin.sym} 3150 480 0 0 {name=l152 lab=gnd}
