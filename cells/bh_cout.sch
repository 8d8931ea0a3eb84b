v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vout}
C {iopin.sym} -200 100 0 0 {name=p2 lab=gnd}
N -200 -100 0 -100 {lab=vout}
N -200 100 0 100 {lab=gnd}
N 0 -100 0 -30 {lab=vout}
N 0 30 0 100 {lab=gnd}
T {29.4 pF in four 70 um squares, output pole above 200 kHz at no load} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=4
spiceprefix=X}
