v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=lm1d sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 400 0 0 {name=lm1g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=lm1s sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=lm1b sig_type=std_logic lab=gnd}
T {input pair, wide for weak inversion at slow_cold} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M2
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=lm2d sig_type=std_logic lab=out}
C {lab_pin.sym} 380 400 0 0 {name=lm2g sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 430 0 1 {name=lm2s sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=lm2b sig_type=std_logic lab=gnd}
T {matched to M1, even fingers for common centroid} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lm3d sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 0 0 0 {name=lm3g sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 -30 0 1 {name=lm3s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 20 0 0 1 {name=lm3b sig_type=std_logic lab=vrect}
T {mirror, long for low offset, vsg 0.9 V at slow_cold} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M4
l=2u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lm4d sig_type=std_logic lab=out}
C {lab_pin.sym} 380 0 0 0 {name=lm4g sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 -30 0 1 {name=lm4s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 420 0 0 1 {name=lm4b sig_type=std_logic lab=vrect}
T {matched to M3} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lm5d sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=lm5g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 830 0 1 {name=lm5s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 800 0 1 {name=lm5b sig_type=std_logic lab=gnd}
T {tail unit, copy of the nbias diode} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M6
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lm6d sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 800 0 0 {name=lm6g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 830 0 1 {name=lm6s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 800 0 1 {name=lm6b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M7
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=lm7d sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 800 0 0 {name=lm7g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 830 0 1 {name=lm7s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 800 0 1 {name=lm7b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M8
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=lm8d sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 800 0 0 {name=lm8g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 830 0 1 {name=lm8s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 800 0 1 {name=lm8b sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=lc1p sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 30 0 1 {name=lc1m sig_type=std_logic lab=gnd}
T {wire to the pass gate} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=lc2p sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 430 0 1 {name=lc2m sig_type=std_logic lab=gnd}
