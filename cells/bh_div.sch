v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vout}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=range}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=fpor}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=lr1p sig_type=std_logic lab=vout}
C {lab_pin.sym} 0 30 0 1 {name=lr1m sig_type=std_logic lab=n1}
T {50 kOhm unit, 1 um wide for matching} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R2
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 170 0 1 {name=lr2p sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 230 0 1 {name=lr2m sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MS
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lmsd sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 0 0 0 {name=lmsg sig_type=std_logic lab=range}
C {lab_pin.sym} 420 -30 0 1 {name=lmss sig_type=std_logic lab=vout}
C {lab_pin.sym} 420 0 0 1 {name=lmsb sig_type=std_logic lab=vout}
T {range switch, 0.1% ratio error at slow_cold} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R3
w=1e-6
l=14.99e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 370 0 1 {name=lr3p sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 430 0 1 {name=lr3m sig_type=std_logic lab=fpor}
T {21.3 kOhm, centres the reset tap at 94%} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R4
w=1e-6
l=20.19e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 570 0 1 {name=lr4p sig_type=std_logic lab=fpor}
C {lab_pin.sym} 0 630 0 1 {name=lr4m sig_type=std_logic lab=fb}
T {28.7 kOhm} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R5
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -30 0 1 {name=lr5p sig_type=std_logic lab=fb}
C {lab_pin.sym} 800 30 0 1 {name=lr5m sig_type=std_logic lab=n5}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R6
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 170 0 1 {name=lr6p sig_type=std_logic lab=n5}
C {lab_pin.sym} 800 230 0 1 {name=lr6m sig_type=std_logic lab=n6}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R7
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 370 0 1 {name=lr7p sig_type=std_logic lab=n6}
C {lab_pin.sym} 800 430 0 1 {name=lr7m sig_type=std_logic lab=n7}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R8
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 570 0 1 {name=lr8p sig_type=std_logic lab=n7}
C {lab_pin.sym} 800 630 0 1 {name=lr8m sig_type=std_logic lab=n8}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=R9
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 770 0 1 {name=lr9p sig_type=std_logic lab=n8}
C {lab_pin.sym} 800 830 0 1 {name=lr9m sig_type=std_logic lab=n9}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R10
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=lr10p sig_type=std_logic lab=n9}
C {lab_pin.sym} 1200 30 0 1 {name=lr10m sig_type=std_logic lab=n10}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=R11
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 170 0 1 {name=lr11p sig_type=std_logic lab=n10}
C {lab_pin.sym} 1200 230 0 1 {name=lr11m sig_type=std_logic lab=n11}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R12
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 370 0 1 {name=lr12p sig_type=std_logic lab=n11}
C {lab_pin.sym} 1200 430 0 1 {name=lr12m sig_type=std_logic lab=n12}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R13
w=1e-6
l=35.18e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 570 0 1 {name=lr13p sig_type=std_logic lab=n12}
C {lab_pin.sym} 1200 630 0 1 {name=lr13m sig_type=std_logic lab=gnd}
