v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=g}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=gf}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=trk}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=trk_b}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=settle}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=settle_b}
T {gate filter, about 13 Mohm and 10 pF, f_rc near 1.1 kHz} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=3500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rf1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vin}
T {body on vin so that its substrate capacitance follows vin} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 120 0 0 {name=R2 L=3500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l4 lab=rf1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l5 lab=rf2}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=vin}
T {3500 um, about 3.3 Mohm} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=R3 L=3500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 0 {name=l7 lab=rf2}
C {devices/lab_pin.sym} 0 270 0 0 {name=l8 lab=rf3}
C {devices/lab_pin.sym} -20 240 0 0 {name=l9 lab=vin}
T {3500 um, about 3.3 Mohm} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 360 0 0 {name=R4 L=3500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l10 lab=rf3}
C {devices/lab_pin.sym} 0 390 0 0 {name=l11 lab=gf}
C {devices/lab_pin.sym} -20 360 0 0 {name=l12 lab=vin}
T {3500 um, about 3.3 Mohm} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l13 lab=gf}
C {devices/lab_pin.sym} 0 550 0 0 {name=l14 lab=vin}
T {filter capacitor returns to vin, never to vss} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} -20 700 0 0 {name=l16 lab=trk}
C {devices/lab_pin.sym} 20 730 0 0 {name=l17 lab=gf}
C {devices/lab_pin.sym} 20 700 0 0 {name=l18 lab=vss}
T {filter bypass while trk is high} 40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l19 lab=g}
C {devices/lab_pin.sym} -20 860 0 0 {name=l20 lab=trk_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l21 lab=gf}
C {devices/lab_pin.sym} 20 860 0 0 {name=l22 lab=vin}
T {p side of the bypass, gf near vin at light load} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=M85 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l392 lab=g}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l393 lab=settle}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l394 lab=gf}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l395 lab=vss}
T {bypass held with settle, gf on g} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1280 0 0 {name=M86 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l396 lab=g}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l397 lab=settle_b}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l398 lab=gf}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l399 lab=vin}
T {p side, like M2} 840 1260 0 0 0.2 0.2 {}
