v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vrect}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vout}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=fb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP
l=0.5u
w=320u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lmpd sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=lmpg sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 1 {name=lmps sig_type=std_logic lab=vrect}
C {lab_pin.sym} 20 0 0 1 {name=lmpb sig_type=std_logic lab=vrect}
T {2.5 mV drop at 22 uA, slow_cold, gate at gnd: the 1.0 V range at 3.6 Vpp} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RZ
w=1e-6
l=20e-6
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -30 0 1 {name=lrzp sig_type=std_logic lab=gate}
C {lab_pin.sym} 400 30 0 1 {name=lrzm sig_type=std_logic lab=zc}
T {nulling resistor, 28 kOhm} 470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CC
model=cap_cmim
w=92.8e-6
l=92.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=lccp sig_type=std_logic lab=zc}
C {lab_pin.sym} 800 30 0 1 {name=lccm sig_type=std_logic lab=vout}
T {Miller 12.8 pF, bottom plate on vout: settles within 5 us at slow_cold, margin above 60 deg} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CR
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=lcrp sig_type=std_logic lab=vrect}
C {lab_pin.sym} 2400 30 0 1 {name=lcrm sig_type=std_logic lab=zc}
T {8 pF: the Miller plate follows a vrect ramp, so the wide pass device does not push vout up before the pull-up acts} 2470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MB1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=lmb1d sig_type=std_logic lab=sbd}
C {lab_pin.sym} -20 1200 0 0 {name=lmb1g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1230 0 1 {name=lmb1s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1200 0 1 {name=lmb1b sig_type=std_logic lab=gnd}
T {bleed unit, copy of the nbias diode} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MB2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=lmb2d sig_type=std_logic lab=sbd}
C {lab_pin.sym} 380 1200 0 0 {name=lmb2g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 1230 0 1 {name=lmb2s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 1200 0 1 {name=lmb2b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MB3
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=lmb3d sig_type=std_logic lab=sbd}
C {lab_pin.sym} 780 1200 0 0 {name=lmb3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 1230 0 1 {name=lmb3s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 1200 0 1 {name=lmb3b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MFD
l=1u
w=40u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=lmfdd sig_type=std_logic lab=vout}
C {lab_pin.sym} -20 800 0 0 {name=lmfdg sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 830 0 1 {name=lmfds sig_type=std_logic lab=sbd}
C {lab_pin.sym} 20 800 0 1 {name=lmfdb sig_type=std_logic lab=gnd}
T {bleed path, 10 times MVD: pull-down starts 3% low} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MVD
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=lmvdd sig_type=std_logic lab=dn1}
C {lab_pin.sym} 380 800 0 0 {name=lmvdg sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 830 0 1 {name=lmvds sig_type=std_logic lab=sbd}
C {lab_pin.sym} 420 800 0 1 {name=lmvdb sig_type=std_logic lab=gnd}
T {wide enough to leave the tail 0.1 V at slow_cold} 470 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MD1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=lmd1d sig_type=std_logic lab=dn1}
C {lab_pin.sym} -20 400 0 0 {name=lmd1g sig_type=std_logic lab=dn1}
C {lab_pin.sym} 20 370 0 1 {name=lmd1s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 20 400 0 1 {name=lmd1b sig_type=std_logic lab=vrect}
T {short, low vsg for a vrect of 1.2 V} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MD2
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=lmd2d sig_type=std_logic lab=dn2}
C {lab_pin.sym} 380 400 0 0 {name=lmd2g sig_type=std_logic lab=dn1}
C {lab_pin.sym} 420 370 0 1 {name=lmd2s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 420 400 0 1 {name=lmd2b sig_type=std_logic lab=vrect}
T {1:1 copy} 470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MD3
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=lmd3d sig_type=std_logic lab=dn2}
C {lab_pin.sym} 780 400 0 0 {name=lmd3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 430 0 1 {name=lmd3s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 400 0 1 {name=lmd3b sig_type=std_logic lab=gnd}
T {half-unit threshold current} 870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MD4
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=lmd4d sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1180 400 0 0 {name=lmd4g sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1220 430 0 1 {name=lmd4s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 400 0 1 {name=lmd4b sig_type=std_logic lab=gnd}
T {takes the excess over MD3} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MD5
l=1u
w=32u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=lmd5d sig_type=std_logic lab=gate}
C {lab_pin.sym} 1580 400 0 0 {name=lmd5g sig_type=std_logic lab=dn2}
C {lab_pin.sym} 1620 430 0 1 {name=lmd5s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 400 0 1 {name=lmd5b sig_type=std_logic lab=gnd}
T {gain 32, 20 uA at most} 1670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MB4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=lmb4d sig_type=std_logic lab=sbu}
C {lab_pin.sym} 1980 1200 0 0 {name=lmb4g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 1230 0 1 {name=lmb4s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 1200 0 1 {name=lmb4b sig_type=std_logic lab=gnd}
T {bleed unit} 2070 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MB5
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=lmb5d sig_type=std_logic lab=sbu}
C {lab_pin.sym} 2380 1200 0 0 {name=lmb5g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 1230 0 1 {name=lmb5s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 1200 0 1 {name=lmb5b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MB6
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=lmb6d sig_type=std_logic lab=sbu}
C {lab_pin.sym} 2780 1200 0 0 {name=lmb6g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2820 1230 0 1 {name=lmb6s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 1200 0 1 {name=lmb6b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1200 0 0 {name=MB7
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 1 {name=lmb7d sig_type=std_logic lab=sbu}
C {lab_pin.sym} 3180 1200 0 0 {name=lmb7g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3220 1230 0 1 {name=lmb7s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 1200 0 1 {name=lmb7b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MVU
l=1u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=lmvud sig_type=std_logic lab=vout}
C {lab_pin.sym} 1980 800 0 0 {name=lmvug sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 830 0 1 {name=lmvus sig_type=std_logic lab=sbu}
C {lab_pin.sym} 2020 800 0 1 {name=lmvub sig_type=std_logic lab=gnd}
T {bleed path, 6 times MFU: pull-up starts 3% high} 2070 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=MFU
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=lmfud sig_type=std_logic lab=up1}
C {lab_pin.sym} 2380 800 0 0 {name=lmfug sig_type=std_logic lab=fb}
C {lab_pin.sym} 2420 830 0 1 {name=lmfus sig_type=std_logic lab=sbu}
C {lab_pin.sym} 2420 800 0 1 {name=lmfub sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MU1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=lmu1d sig_type=std_logic lab=up1}
C {lab_pin.sym} 1980 400 0 0 {name=lmu1g sig_type=std_logic lab=up1}
C {lab_pin.sym} 2020 370 0 1 {name=lmu1s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 2020 400 0 1 {name=lmu1b sig_type=std_logic lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MU2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 430 0 1 {name=lmu2d sig_type=std_logic lab=up2}
C {lab_pin.sym} 2380 400 0 0 {name=lmu2g sig_type=std_logic lab=up1}
C {lab_pin.sym} 2420 370 0 1 {name=lmu2s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 2420 400 0 1 {name=lmu2b sig_type=std_logic lab=vrect}
T {1:1 copy against MU3} 2470 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MU3
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=lmu3d sig_type=std_logic lab=up2}
C {lab_pin.sym} 2780 400 0 0 {name=lmu3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2820 430 0 1 {name=lmu3s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 400 0 1 {name=lmu3b sig_type=std_logic lab=gnd}
T {one-unit threshold current} 2870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=MU10
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=lmu10d sig_type=std_logic lab=up2}
C {lab_pin.sym} 2780 800 0 0 {name=lmu10g sig_type=std_logic lab=up2}
C {lab_pin.sym} 2820 830 0 1 {name=lmu10s sig_type=std_logic lab=up6}
C {lab_pin.sym} 2820 800 0 1 {name=lmu10b sig_type=std_logic lab=gnd}
T {diode load, damps the pull-up's loop with the wiring on up2} 2870 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=MU11
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3220 770 0 1 {name=lmu11d sig_type=std_logic lab=up6}
C {lab_pin.sym} 3180 800 0 0 {name=lmu11g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3220 830 0 1 {name=lmu11s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 800 0 1 {name=lmu11b sig_type=std_logic lab=gnd}
T {one unit, so a large excess still drives up2 to the rail} 3270 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 400 0 0 {name=MU4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=lmu4d sig_type=std_logic lab=up3}
C {lab_pin.sym} 3180 400 0 0 {name=lmu4g sig_type=std_logic lab=up2}
C {lab_pin.sym} 3220 430 0 1 {name=lmu4s sig_type=std_logic lab=up4}
C {lab_pin.sym} 3220 400 0 1 {name=lmu4b sig_type=std_logic lab=gnd}
T {switch} 3270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=MU5
l=1u
w=14u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=lmu5d sig_type=std_logic lab=up4}
C {lab_pin.sym} 3580 400 0 0 {name=lmu5g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3620 430 0 1 {name=lmu5s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3620 400 0 1 {name=lmu5b sig_type=std_logic lab=gnd}
T {limit, 9 uA} 3670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 400 0 0 {name=MU8
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4820 370 0 1 {name=lmu8d sig_type=std_logic lab=vout}
C {lab_pin.sym} 4780 400 0 0 {name=lmu8g sig_type=std_logic lab=up2}
C {lab_pin.sym} 4820 430 0 1 {name=lmu8s sig_type=std_logic lab=up5}
C {lab_pin.sym} 4820 400 0 1 {name=lmu8b sig_type=std_logic lab=gnd}
T {switch} 4870 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 400 0 0 {name=MU9
l=1u
w=56u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 5220 370 0 1 {name=lmu9d sig_type=std_logic lab=up5}
C {lab_pin.sym} 5180 400 0 0 {name=lmu9g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 5220 430 0 1 {name=lmu9s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5220 400 0 1 {name=lmu9b sig_type=std_logic lab=gnd}
T {drains from vout what the pull-up pushes through Cc} 5270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MU6
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=lmu6d sig_type=std_logic lab=up3}
C {lab_pin.sym} 3180 0 0 0 {name=lmu6g sig_type=std_logic lab=up3}
C {lab_pin.sym} 3220 -30 0 1 {name=lmu6s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 3220 0 0 1 {name=lmu6b sig_type=std_logic lab=vrect}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MU7
l=0.5u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=lmu7d sig_type=std_logic lab=gate}
C {lab_pin.sym} 3580 0 0 0 {name=lmu7g sig_type=std_logic lab=up3}
C {lab_pin.sym} 3620 -30 0 1 {name=lmu7s sig_type=std_logic lab=vrect}
C {lab_pin.sym} 3620 0 0 1 {name=lmu7b sig_type=std_logic lab=vrect}
T {gain 4, 35 uA, over 1.5 Cc dVrect/dt} 3670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MQ1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=lmq1d sig_type=std_logic lab=uq1}
C {lab_pin.sym} 3980 0 0 0 {name=lmq1g sig_type=std_logic lab=vref}
C {lab_pin.sym} 4020 -30 0 1 {name=lmq1s sig_type=std_logic lab=fb}
C {lab_pin.sym} 4020 0 0 1 {name=lmq1b sig_type=std_logic lab=vrect}
T {clamp while vref is missing, body on vrect against leakage} 4070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 400 0 0 {name=MQ2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=lmq2d sig_type=std_logic lab=uq1}
C {lab_pin.sym} 3980 400 0 0 {name=lmq2g sig_type=std_logic lab=uq1}
C {lab_pin.sym} 4020 430 0 1 {name=lmq2s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4020 400 0 1 {name=lmq2b sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 400 0 0 {name=MQ3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=lmq3d sig_type=std_logic lab=up3}
C {lab_pin.sym} 4380 400 0 0 {name=lmq3g sig_type=std_logic lab=uq1}
C {lab_pin.sym} 4420 430 0 1 {name=lmq3s sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4420 400 0 1 {name=lmq3b sig_type=std_logic lab=gnd}
T {gain 4, no bias needed} 4470 390 0 0 0.2 0.2 {}
