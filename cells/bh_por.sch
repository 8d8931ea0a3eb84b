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
T {plain diode load, no latch} 40 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M5
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=right}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=right}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=vrect}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vrect}
T {same as M4} 340 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -350 0 0 {name=M2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -380 0 0 {name=l9 lab=left}
C {lab_pin.sym} 130 -350 0 0 {name=l10 lab=fpor}
C {lab_pin.sym} 170 -320 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 170 -350 0 0 {name=l12 lab=gnd}
T {wide for offset, CM at 0.9 V} 190 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -350 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -380 0 0 {name=l13 lab=right}
C {lab_pin.sym} 430 -350 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 470 -320 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 470 -350 0 0 {name=l16 lab=gnd}
T {same as M2} 490 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M1
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 320 -120 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=gnd}
T {a quarter nbias unit} 340 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -600 0 0 {name=M8
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -570 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 730 -600 0 0 {name=l22 lab=right}
C {lab_pin.sym} 770 -630 0 0 {name=l23 lab=vrect}
C {lab_pin.sym} 770 -600 0 0 {name=l24 lab=vrect}
T {half copies drive the output} 790 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -600 0 0 {name=M9
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1070 -570 0 0 {name=l25 lab=over}
C {lab_pin.sym} 1030 -600 0 0 {name=l26 lab=left}
C {lab_pin.sym} 1070 -630 0 0 {name=l27 lab=vrect}
C {lab_pin.sym} 1070 -600 0 0 {name=l28 lab=vrect}
T {same as M8} 1090 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -350 0 0 {name=M10
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -380 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 730 -350 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 770 -320 0 0 {name=l31 lab=gnd}
C {lab_pin.sym} 770 -350 0 0 {name=l32 lab=gnd}
T {diode of the output mirror} 790 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -350 0 0 {name=M11
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 -380 0 0 {name=l33 lab=over}
C {lab_pin.sym} 1030 -350 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1070 -320 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} 1070 -350 0 0 {name=l36 lab=gnd}
T {over is high while fpor > vref} 1090 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -350 0 0 {name=C3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 0 {name=l37 lab=over}
C {lab_pin.sym} 1200 -320 0 0 {name=l38 lab=gnd}
T {HEADROOM DETECTOR, VRECT DOMAIN} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M12
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=rail}
C {lab_pin.sym} -20 100 0 0 {name=l40 lab=rail}
C {lab_pin.sym} 20 70 0 0 {name=l41 lab=vrect}
C {lab_pin.sym} 20 100 0 0 {name=l42 lab=vrect}
T {Vsg like the core mirror of bh_vref} 40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 300 0 0 {name=R1
w=0.5e-6
l=270u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=rail}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=drop1}
T {PTAT drop, trips near 0.93 to 0.96 V} 50 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 400 0 0 {name=R2
w=0.5e-6
l=270u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=drop1}
C {lab_pin.sym} 20 430 0 0 {name=l46 lab=drop2}
T {same as R1} 50 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 500 0 0 {name=R3
w=0.5e-6
l=270u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 470 0 0 {name=l47 lab=drop2}
C {lab_pin.sym} 20 530 0 0 {name=l48 lab=drop3}
T {same as R1} 50 440 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 600 0 0 {name=R4
w=0.5e-6
l=270u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=drop3}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=drop4}
T {same as R1} 50 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 700 0 0 {name=R5
w=0.5e-6
l=270u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 670 0 0 {name=l51 lab=drop4}
C {lab_pin.sym} 20 730 0 0 {name=l52 lab=drop}
T {same as R1} 50 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 850 0 0 {name=M13
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 820 0 0 {name=l53 lab=drop}
C {lab_pin.sym} -20 850 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 20 880 0 0 {name=l55 lab=sink}
C {lab_pin.sym} 20 850 0 0 {name=l56 lab=gnd}
T {two stacked units, half Iu} 40 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 950 0 0 {name=M14
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 920 0 0 {name=l57 lab=sink}
C {lab_pin.sym} -20 950 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 20 980 0 0 {name=l59 lab=gnd}
C {lab_pin.sym} 20 950 0 0 {name=l60 lab=gnd}
T {same as M13} 40 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M15
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l61 lab=ready}
C {lab_pin.sym} 380 100 0 0 {name=l62 lab=rail}
C {lab_pin.sym} 420 70 0 0 {name=l63 lab=vrect}
C {lab_pin.sym} 420 100 0 0 {name=l64 lab=vrect}
T {copies the stack current} 440 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=M16
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 320 0 0 {name=l65 lab=ready}
C {lab_pin.sym} 380 350 0 0 {name=l66 lab=nbias}
C {lab_pin.sym} 420 380 0 0 {name=l67 lab=stack1}
C {lab_pin.sym} 420 350 0 0 {name=l68 lab=gnd}
T {four stacked units, a quarter of Iu} 440 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 450 0 0 {name=M17
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 0 {name=l69 lab=stack1}
C {lab_pin.sym} 380 450 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 420 480 0 0 {name=l71 lab=stack2}
C {lab_pin.sym} 420 450 0 0 {name=l72 lab=gnd}
T {same as M16} 440 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=M18
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 520 0 0 {name=l73 lab=stack2}
C {lab_pin.sym} 380 550 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 420 580 0 0 {name=l75 lab=stack3}
C {lab_pin.sym} 420 550 0 0 {name=l76 lab=gnd}
T {same as M16} 440 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 650 0 0 {name=M19
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 620 0 0 {name=l77 lab=stack3}
C {lab_pin.sym} 380 650 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 420 680 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 420 650 0 0 {name=l80 lab=gnd}
T {same as M16} 440 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 350 0 0 {name=C1
model=cap_cmim
w=1u
l=1u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l81 lab=ready}
C {lab_pin.sym} 700 380 0 0 {name=l82 lab=gnd}
T {small, so that ready follows a fade} 730 290 0 0 0.25 0.25 {}
T {SLOPE DETECTOR, VRECT DOMAIN} 0 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M33
l=0.5u
w=0.5u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1330 0 0 {name=l83 lab=sense}
C {lab_pin.sym} -20 1300 0 0 {name=l84 lab=sense}
C {lab_pin.sym} 20 1270 0 0 {name=l85 lab=vrect}
C {lab_pin.sym} 20 1300 0 0 {name=l86 lab=vrect}
T {two units carry Ib, sense lags fast steps} 40 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=M34
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1520 0 0 {name=l87 lab=sense}
C {lab_pin.sym} -20 1550 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 20 1580 0 0 {name=l89 lab=gnd}
C {lab_pin.sym} 20 1550 0 0 {name=l90 lab=gnd}
T {a quarter unit, Ib} 40 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 250 1550 0 0 {name=C6
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 250 1520 0 0 {name=l91 lab=sense}
C {lab_pin.sym} 250 1580 0 0 {name=l92 lab=gnd}
T {1 pF, with Ib sets the slopes} 280 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=M35
l=0.5u
w=0.5u
ng=1
m=16
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1330 0 0 {name=l93 lab=still}
C {lab_pin.sym} 580 1300 0 0 {name=l94 lab=sense}
C {lab_pin.sym} 620 1270 0 0 {name=l95 lab=vrect}
C {lab_pin.sym} 620 1300 0 0 {name=l96 lab=vrect}
T {16 units, 8 Ib against 4 Ib} 640 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1550 0 0 {name=M36
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1520 0 0 {name=l97 lab=still}
C {lab_pin.sym} 580 1550 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 620 1580 0 0 {name=l99 lab=gnd}
C {lab_pin.sym} 620 1550 0 0 {name=l100 lab=gnd}
T {one unit, fast pull-down of still} 640 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 750 1550 0 0 {name=C7
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 750 1520 0 0 {name=l101 lab=still}
C {lab_pin.sym} 750 1580 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 1300 0 0 {name=M37
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1070 1330 0 0 {name=l103 lab=rise}
C {lab_pin.sym} 1030 1300 0 0 {name=l104 lab=sense}
C {lab_pin.sym} 1070 1270 0 0 {name=l105 lab=vrect}
C {lab_pin.sym} 1070 1300 0 0 {name=l106 lab=vrect}
T {one unit, Ib/2 against 2 Ib} 1090 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 1550 0 0 {name=M38
l=16u
w=1u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 1520 0 0 {name=l107 lab=rise}
C {lab_pin.sym} 1030 1550 0 0 {name=l108 lab=nbias}
C {lab_pin.sym} 1070 1580 0 0 {name=l109 lab=gnd}
C {lab_pin.sym} 1070 1550 0 0 {name=l110 lab=gnd}
T {two quarter units} 1090 1490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1550 0 0 {name=C8
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 1520 0 0 {name=l111 lab=rise}
C {lab_pin.sym} 1200 1580 0 0 {name=l112 lab=gnd}
T {CLEAR, VRECT DOMAIN} 0 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=M20
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1930 0 0 {name=l121 lab=clear}
C {lab_pin.sym} -20 1900 0 0 {name=l122 lab=ready}
C {lab_pin.sym} 20 1870 0 0 {name=l123 lab=vrect}
C {lab_pin.sym} 20 1900 0 0 {name=l124 lab=vrect}
T {clear is high unless all four agree} 40 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1900 0 0 {name=M41
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1930 0 0 {name=l125 lab=clear}
C {lab_pin.sym} 280 1900 0 0 {name=l126 lab=over}
C {lab_pin.sym} 320 1870 0 0 {name=l127 lab=vrect}
C {lab_pin.sym} 320 1900 0 0 {name=l128 lab=vrect}
T {same as M20} 340 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1900 0 0 {name=M42
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1930 0 0 {name=l129 lab=clear}
C {lab_pin.sym} 580 1900 0 0 {name=l130 lab=still}
C {lab_pin.sym} 620 1870 0 0 {name=l131 lab=vrect}
C {lab_pin.sym} 620 1900 0 0 {name=l132 lab=vrect}
T {shortest, trips early on still} 640 1840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2150 0 0 {name=M21
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2120 0 0 {name=l137 lab=clear}
C {lab_pin.sym} -20 2150 0 0 {name=l138 lab=ready}
C {lab_pin.sym} 20 2180 0 0 {name=l139 lab=stage1}
C {lab_pin.sym} 20 2150 0 0 {name=l140 lab=gnd}
T {minimum size, four in series} 40 2090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2250 0 0 {name=M44
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2220 0 0 {name=l141 lab=stage1}
C {lab_pin.sym} -20 2250 0 0 {name=l142 lab=over}
C {lab_pin.sym} 20 2280 0 0 {name=l143 lab=stage2}
C {lab_pin.sym} 20 2250 0 0 {name=l144 lab=gnd}
T {same as M21} 40 2190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2350 0 0 {name=M45
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2320 0 0 {name=l145 lab=stage2}
C {lab_pin.sym} -20 2350 0 0 {name=l146 lab=still}
C {lab_pin.sym} 20 2380 0 0 {name=l147 lab=gnd}
C {lab_pin.sym} 20 2350 0 0 {name=l148 lab=gnd}
T {same as M21} 40 2290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 2150 0 0 {name=C4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 300 2120 0 0 {name=l153 lab=clear}
C {lab_pin.sym} 300 2180 0 0 {name=l154 lab=gnd}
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
C {lab_pin.sym} 1420 120 0 0 {name=l155 lab=vout}
C {lab_pin.sym} 1420 180 0 0 {name=l156 lab=middle}
T {RC of 0.9 us at tt} 1450 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1420 250 0 0 {name=R7
w=0.5e-6
l=255u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1420 220 0 0 {name=l157 lab=middle}
C {lab_pin.sym} 1420 280 0 0 {name=l158 lab=delay}
T {same as R6} 1450 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1420 450 0 0 {name=C2
model=cap_cmim
w=20.5u
l=20.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l159 lab=delay}
C {lab_pin.sym} 1420 480 0 0 {name=l160 lab=gnd}
T {about 0.65 pF, 0.6 us at fast_hot} 1450 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 450 0 0 {name=M22
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 420 0 0 {name=l161 lab=delay}
C {lab_pin.sym} 1680 450 0 0 {name=l162 lab=clear}
C {lab_pin.sym} 1720 480 0 0 {name=l163 lab=gnd}
C {lab_pin.sym} 1720 450 0 0 {name=l164 lab=gnd}
T {empties C2 in tens of ns} 1740 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 100 0 0 {name=M23
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 130 0 0 {name=l165 lab=pullup}
C {lab_pin.sym} 1980 100 0 0 {name=l166 lab=delay}
C {lab_pin.sym} 2020 70 0 0 {name=l167 lab=vout}
C {lab_pin.sym} 2020 100 0 0 {name=l168 lab=vout}
T {stacked to limit the crowbar current} 2040 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=M24
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 280 0 0 {name=l169 lab=hold}
C {lab_pin.sym} 1980 250 0 0 {name=l170 lab=delay}
C {lab_pin.sym} 2020 220 0 0 {name=l171 lab=pullup}
C {lab_pin.sym} 2020 250 0 0 {name=l172 lab=vout}
T {same as M23} 2040 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=M27
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 370 0 0 {name=l173 lab=hold}
C {lab_pin.sym} 1980 400 0 0 {name=l174 lab=delay}
C {lab_pin.sym} 2020 430 0 0 {name=l175 lab=pulldown}
C {lab_pin.sym} 2020 400 0 0 {name=l176 lab=gnd}
T {stacked like M23 and M24} 2040 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 550 0 0 {name=M26
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 520 0 0 {name=l177 lab=pulldown}
C {lab_pin.sym} 1980 550 0 0 {name=l178 lab=delay}
C {lab_pin.sym} 2020 580 0 0 {name=l179 lab=gnd}
C {lab_pin.sym} 2020 550 0 0 {name=l180 lab=gnd}
T {same as M27} 2040 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 300 0 0 {name=M28
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 270 0 0 {name=l181 lab=delay}
C {lab_pin.sym} 2280 300 0 0 {name=l182 lab=hold}
C {lab_pin.sym} 2320 330 0 0 {name=l183 lab=feedback}
C {lab_pin.sym} 2320 300 0 0 {name=l184 lab=gnd}
T {hysteresis, only while hold is high} 2340 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2450 300 0 0 {name=C9
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 2450 270 0 0 {name=l185 lab=hold}
C {lab_pin.sym} 2450 330 0 0 {name=l186 lab=gnd}
T {slows hold so that the solver follows the release} 2480 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 550 0 0 {name=M25
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 520 0 0 {name=l187 lab=feedback}
C {lab_pin.sym} 2280 550 0 0 {name=l188 lab=nbias}
C {lab_pin.sym} 2320 580 0 0 {name=l189 lab=gnd}
C {lab_pin.sym} 2320 550 0 0 {name=l190 lab=gnd}
T {quarter unit limits the feedback} 2340 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=M29
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 130 0 0 {name=l191 lab=series}
C {lab_pin.sym} 2680 100 0 0 {name=l192 lab=clear}
C {lab_pin.sym} 2720 70 0 0 {name=l193 lab=vout}
C {lab_pin.sym} 2720 100 0 0 {name=l194 lab=vout}
T {clear reaches vrect, so M29 is fully off} 2740 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 250 0 0 {name=M30
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 280 0 0 {name=l195 lab=rst_n}
C {lab_pin.sym} 2680 250 0 0 {name=l196 lab=hold}
C {lab_pin.sym} 2720 220 0 0 {name=l197 lab=series}
C {lab_pin.sym} 2720 250 0 0 {name=l198 lab=vout}
T {same as M29} 2740 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 450 0 0 {name=M31
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 420 0 0 {name=l199 lab=rst_n}
C {lab_pin.sym} 2680 450 0 0 {name=l200 lab=clear}
C {lab_pin.sym} 2720 480 0 0 {name=l201 lab=gnd}
C {lab_pin.sym} 2720 450 0 0 {name=l202 lab=gnd}
T {pulls rst_n low on clear} 2740 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 450 0 0 {name=M32
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 420 0 0 {name=l203 lab=rst_n}
C {lab_pin.sym} 2980 450 0 0 {name=l204 lab=hold}
C {lab_pin.sym} 3020 480 0 0 {name=l205 lab=gnd}
C {lab_pin.sym} 3020 450 0 0 {name=l206 lab=gnd}
T {pulls rst_n low on hold} 3040 390 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3150 450 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 3150 420 0 0 {name=l207 lab=rst_n}
C {lab_pin.sym} 3150 480 0 0 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 450 0 0 {name=M46
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 420 0 0 {name=l201 lab=delay}
C {lab_pin.sym} 3380 450 0 0 {name=l202 lab=rise}
C {lab_pin.sym} 3420 480 0 0 {name=l203 lab=restart}
C {lab_pin.sym} 3420 450 0 0 {name=l204 lab=gnd}
T {a rising vrect restarts the delay, but never asserts reset once released} 3440 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 700 0 0 {name=M47
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 670 0 0 {name=l205 lab=restart}
C {lab_pin.sym} 3380 700 0 0 {name=l206 lab=hold}
C {lab_pin.sym} 3420 730 0 0 {name=l207 lab=gnd}
C {lab_pin.sym} 3420 700 0 0 {name=l208 lab=gnd}
T {only while the delay still counts} 3440 640 0 0 0.25 0.25 {}
T {REFERENCE CHECK, VRECT DOMAIN} 1000 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1020 100 0 0 {name=RU1
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 70 0 0 {name=l209 lab=vrect}
C {lab_pin.sym} 1020 130 0 0 {name=l210 lab=nref1}
T {pull-up, 8 MOhm at tt} 1050 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1020 200 0 0 {name=RU2
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 170 0 0 {name=l211 lab=nref1}
C {lab_pin.sym} 1020 230 0 0 {name=l212 lab=nref2}
T {same as RU1} 1050 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1020 300 0 0 {name=RU3
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 270 0 0 {name=l213 lab=nref2}
C {lab_pin.sym} 1020 330 0 0 {name=l214 lab=nref3}
T {same as RU1} 1050 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1020 400 0 0 {name=RU4
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 370 0 0 {name=l215 lab=nref3}
C {lab_pin.sym} 1020 430 0 0 {name=l216 lab=nref4}
T {same as RU1} 1050 340 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1320 100 0 0 {name=RU5
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 70 0 0 {name=l217 lab=nref4}
C {lab_pin.sym} 1320 130 0 0 {name=l218 lab=nref5}
T {same as RU1} 1350 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1320 200 0 0 {name=RU6
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 170 0 0 {name=l219 lab=nref5}
C {lab_pin.sym} 1320 230 0 0 {name=l220 lab=nref6}
T {same as RU1} 1350 140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1320 300 0 0 {name=RU7
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 270 0 0 {name=l221 lab=nref6}
C {lab_pin.sym} 1320 330 0 0 {name=l222 lab=nref7}
T {same as RU1} 1350 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1320 400 0 0 {name=RU8
w=0.5e-6
l=310u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1320 370 0 0 {name=l223 lab=nref7}
C {lab_pin.sym} 1320 430 0 0 {name=l224 lab=nref}
T {same as RU1} 1350 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=M53
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l225 lab=nref}
C {lab_pin.sym} 980 600 0 0 {name=l226 lab=vref}
C {lab_pin.sym} 1020 630 0 0 {name=l227 lab=gnd}
C {lab_pin.sym} 1020 600 0 0 {name=l228 lab=gnd}
T {one unit; nref falls once vref passes 0.5 to 0.7 V} 1040 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=M54
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 0 {name=l229 lab=ready}
C {lab_pin.sym} 1280 600 0 0 {name=l230 lab=nref}
C {lab_pin.sym} 1320 630 0 0 {name=l231 lab=gnd}
C {lab_pin.sym} 1320 600 0 0 {name=l232 lab=gnd}
T {holds ready low until vref is up} 1340 540 0 0 0.25 0.25 {}
