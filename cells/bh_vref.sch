v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -480 0 0 {name=p3 lab=trim3}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=trim2}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=trim1}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 -240 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=nbias}
T {BETA MULTIPLIER CORE} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M1
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vrect}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vrect}
T {mirror diode, 32 um2 against core mismatch} 40 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M2
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -570 0 0 {name=l5 lab=ngate}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=vrect}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vrect}
T {same as M1} 340 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=M3
l=4u
w=10.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -570 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 580 -600 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 620 -630 0 0 {name=l11 lab=vrect}
C {lab_pin.sym} 620 -600 0 0 {name=l12 lab=vrect}
T {1.33 x core current, 0.25 uA at tt} 640 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=M4
l=4u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -570 0 0 {name=l13 lab=sense}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 920 -630 0 0 {name=l15 lab=vrect}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vrect}
T {PTAT feed of the stack} 940 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -350 0 0 {name=M5
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -380 0 0 {name=l17 lab=ngate}
C {lab_pin.sym} 280 -350 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} 320 -320 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 320 -350 0 0 {name=l20 lab=gnd}
T {unit of the 1:8 pair, long against line} 340 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -350 0 0 {name=M6
l=4u
w=4u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -380 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} -20 -350 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 20 -320 0 0 {name=l23 lab=degen}
C {lab_pin.sym} 20 -350 0 0 {name=l24 lab=gnd}
T {K = 8, narrow to keep pgate light} 40 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 20 -200 0 0 {name=R1
w=0.5e-6
l=115u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 20 -230 0 0 {name=l25 lab=degen}
C {lab_pin.sym} 20 -170 0 0 {name=l26 lab=gnd}
T {70 mV PTAT drop} 50 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=C4
model=cap_cmim
w=6.22u
l=6.22u
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l145 lab=vrect}
C {lab_pin.sym} 200 -170 0 0 {name=l146 lab=inject}
T {ramp current into R1, offsets the charging of pgate and copy} 230 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 220 -100 0 0 {name=R16
w=0.5e-6
l=100u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 220 -130 0 0 {name=l147 lab=inject}
C {lab_pin.sym} 220 -70 0 0 {name=l148 lab=degen}
T {limits a supply step into degen, so the transient operating point converges} 250 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -350 0 0 {name=M7
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -380 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 580 -350 0 0 {name=l28 lab=nbias}
C {lab_pin.sym} 620 -320 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} 620 -350 0 0 {name=l30 lab=gnd}
T {nbias unit device} 640 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 -350 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 700 -380 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 700 -320 0 0 {name=l32 lab=gnd}
T {START-UP} -400 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=M8
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 70 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} -320 100 0 0 {name=l34 lab=kick}
C {lab_pin.sym} -280 130 0 0 {name=l35 lab=gnd}
C {lab_pin.sym} -280 100 0 0 {name=l36 lab=gnd}
T {weak pull on pgate while kick is high} -260 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M9
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l37 lab=kick}
C {lab_pin.sym} -20 100 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 20 100 0 0 {name=l40 lab=gnd}
T {clears kick once ngate rises} 40 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=C1
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l41 lab=vrect}
C {lab_pin.sym} -300 330 0 0 {name=l42 lab=kick}
T {lifts kick with vrect, no DC path} -270 240 0 0 0.25 0.25 {}
T {ZERO-DRIFT STACK AND CONVERTER} 400 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M10
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 880 100 0 0 {name=l44 lab=zero}
C {lab_pin.sym} 920 130 0 0 {name=l45 lab=stack}
C {lab_pin.sym} 920 100 0 0 {name=l46 lab=gnd}
T {deep weak inversion, CTAT Vgs} 940 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 920 250 0 0 {name=R2
w=0.5e-6
l=138.92u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 220 0 0 {name=l47 lab=stack}
C {lab_pin.sym} 920 280 0 0 {name=l48 lab=stack2}
T {PTAT drop cancelling the drift of M10} 950 190 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 920 350 0 0 {name=R3
w=0.5e-6
l=138.92u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 320 0 0 {name=l49 lab=stack2}
C {lab_pin.sym} 920 380 0 0 {name=l50 lab=gnd}
T {same as R2} 950 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M11
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 1180 100 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 1220 130 0 0 {name=l53 lab=gnd}
C {lab_pin.sym} 1220 100 0 0 {name=l54 lab=gnd}
T {takes the PTAT excess over M10} 1240 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=M12
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 70 0 0 {name=l55 lab=copy}
C {lab_pin.sym} 1480 100 0 0 {name=l56 lab=sense}
C {lab_pin.sym} 1520 130 0 0 {name=l57 lab=gnd}
C {lab_pin.sym} 1520 100 0 0 {name=l58 lab=gnd}
T {same as M11} 1540 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=M13
l=4.5u
w=4.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -120 0 0 {name=l59 lab=copy}
C {lab_pin.sym} 1480 -150 0 0 {name=l60 lab=copy}
C {lab_pin.sym} 1520 -180 0 0 {name=l61 lab=vrect}
C {lab_pin.sym} 1520 -150 0 0 {name=l62 lab=vrect}
T {copy diode, 20 um2 units for matching} 1540 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=M14
l=4.5u
w=4.5u
ng=1
m=3
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -120 0 0 {name=l63 lab=zero}
C {lab_pin.sym} 1780 -150 0 0 {name=l64 lab=copy}
C {lab_pin.sym} 1820 -180 0 0 {name=l65 lab=vrect}
C {lab_pin.sym} 1820 -150 0 0 {name=l66 lab=vrect}
T {3 x M13, 0.28 uA into the zero string} 1840 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1820 100 0 0 {name=R4
w=0.5e-6
l=176.14u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 70 0 0 {name=l67 lab=zero}
C {lab_pin.sym} 1820 130 0 0 {name=l68 lab=zero1}
T {sets the copy current from zero} 1850 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1820 200 0 0 {name=R5
w=0.5e-6
l=176.14u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 170 0 0 {name=l69 lab=zero1}
C {lab_pin.sym} 1820 230 0 0 {name=l70 lab=zero2}
C {sg13g2_pr/rhigh.sym} 1820 300 0 0 {name=R6
w=0.5e-6
l=176.14u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 270 0 0 {name=l71 lab=zero2}
C {lab_pin.sym} 1820 330 0 0 {name=l72 lab=zero3}
C {sg13g2_pr/rhigh.sym} 1820 400 0 0 {name=R7
w=0.5e-6
l=176.14u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 370 0 0 {name=l73 lab=zero3}
C {lab_pin.sym} 1820 430 0 0 {name=l74 lab=gnd}
T {OUTPUT STRING AND TRIM} 2100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -150 0 0 {name=M15
l=4.5u
w=4.5u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -120 0 0 {name=l75 lab=vref}
C {lab_pin.sym} 2080 -150 0 0 {name=l76 lab=copy}
C {lab_pin.sym} 2120 -180 0 0 {name=l77 lab=vrect}
C {lab_pin.sym} 2120 -150 0 0 {name=l78 lab=vrect}
T {4 x M13, the M15 to M14 ratio sets vref} 2140 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2250 -150 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 2250 -180 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 2250 -120 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/rhigh.sym} 2120 100 0 0 {name=R8
w=0.5e-6
l=168.75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 70 0 0 {name=l81 lab=vref}
C {lab_pin.sym} 2120 130 0 0 {name=l82 lab=base1}
T {72 units, 90% of the code 8 value} 2150 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2120 200 0 0 {name=R9
w=0.5e-6
l=168.75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 170 0 0 {name=l83 lab=base1}
C {lab_pin.sym} 2120 230 0 0 {name=l84 lab=base2}
C {sg13g2_pr/rhigh.sym} 2120 300 0 0 {name=R10
w=0.5e-6
l=168.75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 270 0 0 {name=l85 lab=base2}
C {lab_pin.sym} 2120 330 0 0 {name=l86 lab=base3}
C {sg13g2_pr/rhigh.sym} 2120 400 0 0 {name=R11
w=0.5e-6
l=168.75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 370 0 0 {name=l87 lab=base3}
C {lab_pin.sym} 2120 430 0 0 {name=l88 lab=tap1}
C {sg13g2_pr/rhigh.sym} 2120 500 0 0 {name=R12
w=0.5e-6
l=9.375u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 470 0 0 {name=l89 lab=tap1}
C {lab_pin.sym} 2120 530 0 0 {name=l90 lab=tap2}
T {1 unit, 1.25%} 2150 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=M16
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 470 0 0 {name=l91 lab=tap1}
C {lab_pin.sym} 2380 500 0 0 {name=l92 lab=short0}
C {lab_pin.sym} 2420 530 0 0 {name=l93 lab=tap2}
C {lab_pin.sym} 2420 500 0 0 {name=l94 lab=gnd}
T {wide for Ron under 2% of one unit} 2440 440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 440 0 0 {name=M20
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 470 0 0 {name=l95 lab=short0}
C {lab_pin.sym} 2780 440 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 2820 410 0 0 {name=l97 lab=vrect}
C {lab_pin.sym} 2820 440 0 0 {name=l98 lab=vrect}
T {trim inverter, static pin} 2840 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 560 0 0 {name=M21
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 530 0 0 {name=l99 lab=short0}
C {lab_pin.sym} 2780 560 0 0 {name=l100 lab=trim0}
C {lab_pin.sym} 2820 590 0 0 {name=l101 lab=gnd}
C {lab_pin.sym} 2820 560 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/rhigh.sym} 2120 750 0 0 {name=R13
w=0.5e-6
l=18.75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 720 0 0 {name=l103 lab=tap2}
C {lab_pin.sym} 2120 780 0 0 {name=l104 lab=tap4}
T {2 units, 2.5%} 2150 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=M17
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 720 0 0 {name=l105 lab=tap2}
C {lab_pin.sym} 2380 750 0 0 {name=l106 lab=short1}
C {lab_pin.sym} 2420 780 0 0 {name=l107 lab=tap4}
C {lab_pin.sym} 2420 750 0 0 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 690 0 0 {name=M22
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 720 0 0 {name=l109 lab=short1}
C {lab_pin.sym} 2780 690 0 0 {name=l110 lab=trim1}
C {lab_pin.sym} 2820 660 0 0 {name=l111 lab=vrect}
C {lab_pin.sym} 2820 690 0 0 {name=l112 lab=vrect}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 810 0 0 {name=M23
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 780 0 0 {name=l113 lab=short1}
C {lab_pin.sym} 2780 810 0 0 {name=l114 lab=trim1}
C {lab_pin.sym} 2820 840 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} 2820 810 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/rhigh.sym} 2120 1000 0 0 {name=R14
w=0.5e-6
l=37.5u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 970 0 0 {name=l117 lab=tap4}
C {lab_pin.sym} 2120 1030 0 0 {name=l118 lab=tap8}
T {4 units, 5%} 2150 940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1000 0 0 {name=M18
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 970 0 0 {name=l119 lab=tap4}
C {lab_pin.sym} 2380 1000 0 0 {name=l120 lab=short2}
C {lab_pin.sym} 2420 1030 0 0 {name=l121 lab=tap8}
C {lab_pin.sym} 2420 1000 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 940 0 0 {name=M24
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 970 0 0 {name=l123 lab=short2}
C {lab_pin.sym} 2780 940 0 0 {name=l124 lab=trim2}
C {lab_pin.sym} 2820 910 0 0 {name=l125 lab=vrect}
C {lab_pin.sym} 2820 940 0 0 {name=l126 lab=vrect}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1060 0 0 {name=M25
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1030 0 0 {name=l127 lab=short2}
C {lab_pin.sym} 2780 1060 0 0 {name=l128 lab=trim2}
C {lab_pin.sym} 2820 1090 0 0 {name=l129 lab=gnd}
C {lab_pin.sym} 2820 1060 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/rhigh.sym} 2120 1250 0 0 {name=R15
w=0.5e-6
l=75u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 1220 0 0 {name=l131 lab=tap8}
C {lab_pin.sym} 2120 1280 0 0 {name=l132 lab=gnd}
T {8 units, 10%} 2150 1190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=M19
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1220 0 0 {name=l133 lab=tap8}
C {lab_pin.sym} 2380 1250 0 0 {name=l134 lab=short3}
C {lab_pin.sym} 2420 1280 0 0 {name=l135 lab=gnd}
C {lab_pin.sym} 2420 1250 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1190 0 0 {name=M26
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1220 0 0 {name=l137 lab=short3}
C {lab_pin.sym} 2780 1190 0 0 {name=l138 lab=trim3}
C {lab_pin.sym} 2820 1160 0 0 {name=l139 lab=vrect}
C {lab_pin.sym} 2820 1190 0 0 {name=l140 lab=vrect}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1310 0 0 {name=M27
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1280 0 0 {name=l141 lab=short3}
C {lab_pin.sym} 2780 1310 0 0 {name=l142 lab=trim3}
C {lab_pin.sym} 2820 1340 0 0 {name=l143 lab=gnd}
C {lab_pin.sym} 2820 1310 0 0 {name=l144 lab=gnd}
