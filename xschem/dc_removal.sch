v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=z}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=r}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=trk}
C {devices/ipin.sym} -600 0 0 0 {name=p10 lab=settle_b}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=trk_b}
C {devices/ipin.sym} -600 -40 0 0 {name=p9 lab=cr}
T {replica drain reference, about 5 Mohm and 6 pF, corner near 5 kHz} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R1 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vin}
T {body on vin, so its substrate capacitance follows vin like the capacitor} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 120 0 0 {name=R2 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 90 0 0 {name=l4 lab=rm}
C {devices/lab_pin.sym} 0 150 0 0 {name=l5 lab=r}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=vin}
T {2690 um, about 2.5 Mohm} 40 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 0 250 0 0 {name=l7 lab=r}
C {devices/lab_pin.sym} 0 310 0 0 {name=l8 lab=vin}
T {returns to vin, so r follows vin at 1 MHz and the replica sees no ripple on its vsd} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 lab=r}
C {devices/lab_pin.sym} -20 440 0 0 {name=l10 lab=seat_b}
C {devices/lab_pin.sym} 20 410 0 0 {name=l11 lab=vout}
C {devices/lab_pin.sym} 20 440 0 0 {name=l12 lab=vin}
T {re-seat switch, r on vout, no vds while off since r rests at vout} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l65 lab=cr}
C {devices/lab_pin.sym} 0 630 0 0 {name=l66 lab=vin}
T {on the replica's cascode gate, to vin like the servo's own, for its margin at light load} 40 580 0 0 0.2 0.2 {}
T {Md cut-off detector} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=pd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {about 0.5 uA from nbias} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 820 160 0 0 {name=l20 lab=vin}
T {local diode} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l21 lab=cut}
C {devices/lab_pin.sym} 780 320 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 820 290 0 0 {name=l23 lab=vin}
C {devices/lab_pin.sym} 820 320 0 0 {name=l24 lab=vin}
T {reference, one unit of pd} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=M5 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 0 {name=l25 lab=cut}
C {devices/lab_pin.sym} 780 480 0 0 {name=l26 lab=z}
C {devices/lab_pin.sym} 820 510 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 480 0 0 {name=l28 lab=vss}
T {a copy of Md on z, cut rises once Md carries under about 0.5 uA, which the follower bias alone exceeds} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l29 lab=cut}
C {devices/lab_pin.sym} 780 640 0 0 {name=l30 lab=trk_b}
C {devices/lab_pin.sym} 820 610 0 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 820 640 0 0 {name=l32 lab=vin}
T {holds cut high while trk is high and the bias is off} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l33 lab=cut_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l34 lab=cut}
C {devices/lab_pin.sym} 820 770 0 0 {name=l35 lab=vin}
C {devices/lab_pin.sym} 820 800 0 0 {name=l36 lab=vin}
T {inverter} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l37 lab=cut_b}
C {devices/lab_pin.sym} 780 960 0 0 {name=l38 lab=cut}
C {devices/lab_pin.sym} 820 990 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l40 lab=vss}
T {inverter} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l41 lab=seat}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l42 lab=cut_b}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l44 lab=vin}
T {inverter} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l45 lab=seat}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l46 lab=cut_b}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l48 lab=vss}
T {inverter} 840 1260 0 0 0.2 0.2 {}
T {seat_b = not (trk or cut), r re-seated through wake-up and whenever Md is cut off} 1600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l49 lab=sx1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 lab=trk}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l51 lab=vin}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l52 lab=vin}
T {series pair, twice the width} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 160 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l53 lab=seat_b}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l54 lab=seat}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l55 lab=sx1}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l56 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l57 lab=seat_b}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l58 lab=trk}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 480 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l61 lab=seat_b}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l62 lab=seat}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l64 lab=vss}
T {soft re-seat through the hold after wake-up} 0 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l67 lab=r}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l68 lab=settle_b}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l69 lab=rs}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l70 lab=vin}
T {while settle is high} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1280 0 0 {name=R3 L=106 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l71 lab=vout}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l72 lab=rs}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l73 lab=vin}
T {about 100 kohm, 0.6 us with the capacitor, so r still carries most of the ripple when the hold ends and is left within a few mV of vout, where a hard release leaves it up to the ripple's amplitude off} 40 1260 0 0 0.2 0.2 {}
