v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -280 0 0 {name=p3 lab=vout}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=g}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=gf}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=sx}
C {devices/opin.sym} -600 -120 0 0 {name=p7 lab=cg}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=so}
C {devices/ipin.sym} -600 -40 0 0 {name=p9 lab=nbias}
C {devices/ipin.sym} -600 0 0 0 {name=p10 lab=pbias}
C {devices/ipin.sym} -600 40 0 0 {name=p11 lab=trk}
C {devices/ipin.sym} -600 80 0 0 {name=p12 lab=trk_b}
C {devices/iopin.sym} -600 120 0 0 {name=p13 lab=sn}
C {devices/ipin.sym} -600 160 0 0 {name=p14 lab=z}
C {devices/opin.sym} -600 200 0 0 {name=p15 lab=f}
C {devices/opin.sym} -600 240 0 0 {name=p16 lab=vb}
C {devices/opin.sym} -600 280 0 0 {name=p17 lab=vbc}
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
T {sense drain servo, folded cascode, about 12 uA} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l23 lab=ts}
C {devices/lab_pin.sym} 780 0 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l26 lab=vss}
T {tail, 6 uA from nbias} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l27 lab=fa}
C {devices/lab_pin.sym} 780 160 0 0 {name=l28 lab=vout}
C {devices/lab_pin.sym} 820 190 0 0 {name=l29 lab=ts}
C {devices/lab_pin.sym} 820 160 0 0 {name=l30 lab=vss}
T {input pair, weak inversion} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M5 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 lab=fb}
C {devices/lab_pin.sym} 780 320 0 0 {name=l32 lab=sx}
C {devices/lab_pin.sym} 820 350 0 0 {name=l33 lab=ts}
C {devices/lab_pin.sym} 820 320 0 0 {name=l34 lab=vss}
T {matched to M4} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M6 L=2 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l35 lab=fa}
C {devices/lab_pin.sym} 780 480 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 820 450 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 820 480 0 0 {name=l38 lab=vin}
T {folding sources, 6 uA from pbias} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=M7 L=2 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l39 lab=fb}
C {devices/lab_pin.sym} 780 640 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 820 610 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 820 640 0 0 {name=l42 lab=vin}
T {matched to M6} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l43 lab=na}
C {devices/lab_pin.sym} 780 800 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 820 770 0 0 {name=l45 lab=fa}
C {devices/lab_pin.sym} 820 800 0 0 {name=l46 lab=vin}
T {cascodes on pbias, short so their threshold sits below the sources'} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 0 {name=l47 lab=cg}
C {devices/lab_pin.sym} 780 960 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 820 930 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 820 960 0 0 {name=l50 lab=vin}
T {matched to M8} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=M10 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l51 lab=na}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l52 lab=na}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l54 lab=vss}
T {output mirror, long for dc gain} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=M11 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l55 lab=cg}
C {devices/lab_pin.sym} 780 1280 0 0 {name=l56 lab=na}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l58 lab=vss}
T {matched to M10} 840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1440 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l59 lab=cg}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l60 lab=vss}
T {sets the servo crossover, 50 deg margin at 0.1 mA} 840 1420 0 0 0.2 0.2 {}
T {cascode bias and second sense cascode} 1600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M12 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l61 lab=vb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l63 lab=vin}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l64 lab=vin}
T {about 2 uA from pbias} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M13 L=4 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l65 lab=vb}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l68 lab=vss}
T {vb near 0.88 V} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M14 L=15 W=80 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l70 lab=vb}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l72 lab=vss}
T {10 pF on vb, the cascode sources swing with the signal} 1640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 480 0 0 {name=R5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l73 lab=vb}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l74 lab=vbc}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l75 lab=vss}
T {vbc is vb filtered, so the dc sink cascode sees no signal on its gate} 1640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=M15 L=15 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l77 lab=vbc}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l79 lab=vss}
T {5 pF on vbc, pole near 30 kHz} 1640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M16 L=0.15 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l80 lab=sn}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l82 lab=so}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l83 lab=so}
T {second cascode, gate on vss, own well} 1640 780 0 0 0.2 0.2 {}
T {coupling filter, about 20 Mohm, f_ac near 7 kHz} 3200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=R7 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l121 lab=z}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l122 lab=ra1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l123 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 120 0 0 {name=R8 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 90 0 0 {name=l124 lab=ra1}
C {devices/lab_pin.sym} 3200 150 0 0 {name=l125 lab=ra2}
C {devices/lab_pin.sym} 3180 120 0 0 {name=l126 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 240 0 0 {name=R9 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 210 0 0 {name=l127 lab=ra2}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l128 lab=ra3}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l129 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 360 0 0 {name=R10 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l130 lab=ra3}
C {devices/lab_pin.sym} 3200 390 0 0 {name=l131 lab=ra4}
C {devices/lab_pin.sym} 3180 360 0 0 {name=l132 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 480 0 0 {name=R11 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 450 0 0 {name=l133 lab=ra4}
C {devices/lab_pin.sym} 3200 510 0 0 {name=l134 lab=ra5}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l135 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 600 0 0 {name=R12 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 570 0 0 {name=l136 lab=ra5}
C {devices/lab_pin.sym} 3200 630 0 0 {name=l137 lab=ra6}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l138 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 720 0 0 {name=R13 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 690 0 0 {name=l139 lab=ra6}
C {devices/lab_pin.sym} 3200 750 0 0 {name=l140 lab=ra7}
C {devices/lab_pin.sym} 3180 720 0 0 {name=l141 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 840 0 0 {name=R14 L=2687.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 810 0 0 {name=l142 lab=ra7}
C {devices/lab_pin.sym} 3200 870 0 0 {name=l143 lab=f}
C {devices/lab_pin.sym} 3180 840 0 0 {name=l144 lab=vss}
T {2690 um, about 2.5 Mohm} 3240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1000 0 0 {name=M25 L=19 W=200 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l146 lab=f}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l148 lab=vss}
T {33 pF gate capacitor, f_ac is 33/(2 pi R C)} 3240 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1160 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1130 0 0 {name=l149 lab=z}
C {devices/lab_pin.sym} 3180 1160 0 0 {name=l150 lab=trk}
C {devices/lab_pin.sym} 3220 1190 0 0 {name=l151 lab=f}
C {devices/lab_pin.sym} 3220 1160 0 0 {name=l152 lab=vss}
T {filter bypass while trk is high} 3240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1320 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1350 0 0 {name=l153 lab=z}
C {devices/lab_pin.sym} 3180 1320 0 0 {name=l154 lab=trk_b}
C {devices/lab_pin.sym} 3220 1290 0 0 {name=l155 lab=f}
C {devices/lab_pin.sym} 3220 1320 0 0 {name=l156 lab=vin}
T {p side of the bypass} 3240 1300 0 0 0.2 0.2 {}
T {gate filter tracking, gf follows g while they differ by far more than ripple explains} 4000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=M28[2:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l157 lab=ta}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l158 lab=pd}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l159 lab=vin}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l160 lab=vin}
T {window tail, three units of the local diode pd, about 1.5 uA} 4040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 160 0 0 {name=M29 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l161 lab=da}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l162 lab=g}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l163 lab=ta}
C {devices/lab_pin.sym} 4020 160 0 0 {name=l164 lab=ta}
T {window pair in weak inversion, 70 fF on g, own well} 4040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 320 0 0 {name=M30 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 350 0 0 {name=l165 lab=dx}
C {devices/lab_pin.sym} 3980 320 0 0 {name=l166 lab=gf}
C {devices/lab_pin.sym} 4020 290 0 0 {name=l167 lab=ta}
C {devices/lab_pin.sym} 4020 320 0 0 {name=l168 lab=ta}
T {matched to M29} 4040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 480 0 0 {name=M31 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l169 lab=da}
C {devices/lab_pin.sym} 3980 480 0 0 {name=l170 lab=da}
C {devices/lab_pin.sym} 4020 510 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 4020 480 0 0 {name=l172 lab=vss}
T {lvt diode, its low vgs keeps the pair in saturation with g near 0.3 V} 4040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 640 0 0 {name=M32 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 610 0 0 {name=l173 lab=dx}
C {devices/lab_pin.sym} 3980 640 0 0 {name=l174 lab=dx}
C {devices/lab_pin.sym} 4020 670 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4020 640 0 0 {name=l176 lab=vss}
T {matched to M31, so both halves of the pair see the same drain} 4040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 800 0 0 {name=M33 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 770 0 0 {name=l177 lab=ya}
C {devices/lab_pin.sym} 3980 800 0 0 {name=l178 lab=da}
C {devices/lab_pin.sym} 4020 830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 4020 800 0 0 {name=l180 lab=vss}
T {copy of the g half} 4040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 960 0 0 {name=M34[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 990 0 0 {name=l181 lab=ya}
C {devices/lab_pin.sym} 3980 960 0 0 {name=l182 lab=pd}
C {devices/lab_pin.sym} 4020 930 0 0 {name=l183 lab=vin}
C {devices/lab_pin.sym} 4020 960 0 0 {name=l184 lab=vin}
T {two units against the tail's three, ya falls once gf is 30 to 50 mV above g} 4040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1120 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1150 0 0 {name=l185 lab=ya}
C {devices/lab_pin.sym} 3980 1120 0 0 {name=l186 lab=trk_b}
C {devices/lab_pin.sym} 4020 1090 0 0 {name=l187 lab=vin}
C {devices/lab_pin.sym} 4020 1120 0 0 {name=l188 lab=vin}
T {ya held high during wake-up, when the bypass tracks instead} 4040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1280 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1310 0 0 {name=l189 lab=pull}
C {devices/lab_pin.sym} 3980 1280 0 0 {name=l190 lab=ya}
C {devices/lab_pin.sym} 4020 1250 0 0 {name=l191 lab=vin}
C {devices/lab_pin.sym} 4020 1280 0 0 {name=l192 lab=vin}
T {inverter} 4040 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1440 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1410 0 0 {name=l193 lab=pull}
C {devices/lab_pin.sym} 3980 1440 0 0 {name=l194 lab=ya}
C {devices/lab_pin.sym} 4020 1470 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 4020 1440 0 0 {name=l196 lab=vss}
T {inverter} 4040 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1600 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1630 0 0 {name=l197 lab=pull_b}
C {devices/lab_pin.sym} 3980 1600 0 0 {name=l198 lab=pull}
C {devices/lab_pin.sym} 4020 1570 0 0 {name=l199 lab=vin}
C {devices/lab_pin.sym} 4020 1600 0 0 {name=l200 lab=vin}
T {inverter} 4040 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1760 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1730 0 0 {name=l201 lab=pull_b}
C {devices/lab_pin.sym} 3980 1760 0 0 {name=l202 lab=pull}
C {devices/lab_pin.sym} 4020 1790 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 4020 1760 0 0 {name=l204 lab=vss}
T {inverter} 4040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1920 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1890 0 0 {name=l205 lab=gf}
C {devices/lab_pin.sym} 3980 1920 0 0 {name=l206 lab=pull}
C {devices/lab_pin.sym} 4020 1950 0 0 {name=l207 lab=g}
C {devices/lab_pin.sym} 4020 1920 0 0 {name=l208 lab=vss}
T {pulls gf down onto g, about 10 uA into the low impedance of g, no vds and so no leakage when off} 4040 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 2080 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 2110 0 0 {name=l209 lab=gf}
C {devices/lab_pin.sym} 3980 2080 0 0 {name=l210 lab=pull_b}
C {devices/lab_pin.sym} 4020 2050 0 0 {name=l211 lab=g}
C {devices/lab_pin.sym} 4020 2080 0 0 {name=l212 lab=vin}
T {p side, for g and gf near vin} 4040 2060 0 0 0.2 0.2 {}
T {gf below g} 4800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 0 0 0 {name=M42 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l213 lab=yu}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l214 lab=dx}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l216 lab=vss}
T {copy of the gf half} 4840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 160 0 0 {name=M43[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 190 0 0 {name=l217 lab=yu}
C {devices/lab_pin.sym} 4780 160 0 0 {name=l218 lab=pd}
C {devices/lab_pin.sym} 4820 130 0 0 {name=l219 lab=vin}
C {devices/lab_pin.sym} 4820 160 0 0 {name=l220 lab=vin}
T {two units, yu falls once gf is 30 to 50 mV below g} 4840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 320 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 350 0 0 {name=l221 lab=yu}
C {devices/lab_pin.sym} 4780 320 0 0 {name=l222 lab=trk_b}
C {devices/lab_pin.sym} 4820 290 0 0 {name=l223 lab=vin}
C {devices/lab_pin.sym} 4820 320 0 0 {name=l224 lab=vin}
T {yu held high during wake-up} 4840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 480 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 510 0 0 {name=l225 lab=up}
C {devices/lab_pin.sym} 4780 480 0 0 {name=l226 lab=yu}
C {devices/lab_pin.sym} 4820 450 0 0 {name=l227 lab=vin}
C {devices/lab_pin.sym} 4820 480 0 0 {name=l228 lab=vin}
T {inverter} 4840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 640 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 610 0 0 {name=l229 lab=up}
C {devices/lab_pin.sym} 4780 640 0 0 {name=l230 lab=yu}
C {devices/lab_pin.sym} 4820 670 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 4820 640 0 0 {name=l232 lab=vss}
T {inverter} 4840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 800 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 830 0 0 {name=l233 lab=up_b}
C {devices/lab_pin.sym} 4780 800 0 0 {name=l234 lab=up}
C {devices/lab_pin.sym} 4820 770 0 0 {name=l235 lab=vin}
C {devices/lab_pin.sym} 4820 800 0 0 {name=l236 lab=vin}
T {inverter, up_b reaches vin so M49 is fully off} 4840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 960 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 930 0 0 {name=l237 lab=up_b}
C {devices/lab_pin.sym} 4780 960 0 0 {name=l238 lab=up}
C {devices/lab_pin.sym} 4820 990 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 4820 960 0 0 {name=l240 lab=vss}
T {inverter} 4840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1120 0 0 {name=M49 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1150 0 0 {name=l241 lab=gf}
C {devices/lab_pin.sym} 4780 1120 0 0 {name=l242 lab=up_b}
C {devices/lab_pin.sym} 4820 1090 0 0 {name=l243 lab=vin}
C {devices/lab_pin.sym} 4820 1120 0 0 {name=l244 lab=vin}
T {raises gf from vin, not from g, since a pull on g at light load comes out 48 times larger at vout} 4840 1100 0 0 0.2 0.2 {}
T {coupling filter tracking, f follows z while the injector takes more than its share} 5600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=M50[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l245 lab=tb1}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l246 lab=pd}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l247 lab=vin}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l248 lab=vin}
T {split tail, two units of pd a side} 5640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 160 0 0 {name=M51[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 190 0 0 {name=l249 lab=tb2}
C {devices/lab_pin.sym} 5580 160 0 0 {name=l250 lab=pd}
C {devices/lab_pin.sym} 5620 130 0 0 {name=l251 lab=vin}
C {devices/lab_pin.sym} 5620 160 0 0 {name=l252 lab=vin}
T {matched to M50} 5640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 320 0 0 {name=R15 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5600 290 0 0 {name=l253 lab=tb1}
C {devices/lab_pin.sym} 5600 350 0 0 {name=l254 lab=tb2}
C {devices/lab_pin.sym} 5580 320 0 0 {name=l255 lab=vin}
T {80 um, about 76 kohm of degeneration, widens the window to about 0.1 V, past the 1 MHz ripple on z (up to about 96 mV at 20 mA)} 5640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 480 0 0 {name=M52 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 510 0 0 {name=l256 lab=db1}
C {devices/lab_pin.sym} 5580 480 0 0 {name=l257 lab=z}
C {devices/lab_pin.sym} 5620 450 0 0 {name=l258 lab=tb1}
C {devices/lab_pin.sym} 5620 480 0 0 {name=l259 lab=tb1}
T {window pair, lvt for headroom with z near 0.3 V, own well, small so that its gate adds little to the injector gate z} 5640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 640 0 0 {name=M53 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 670 0 0 {name=l260 lab=db2}
C {devices/lab_pin.sym} 5580 640 0 0 {name=l261 lab=f}
C {devices/lab_pin.sym} 5620 610 0 0 {name=l262 lab=tb2}
C {devices/lab_pin.sym} 5620 640 0 0 {name=l263 lab=tb2}
T {matched to M52} 5640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 800 0 0 {name=M54 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 770 0 0 {name=l264 lab=db1}
C {devices/lab_pin.sym} 5580 800 0 0 {name=l265 lab=db1}
C {devices/lab_pin.sym} 5620 830 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 5620 800 0 0 {name=l267 lab=vss}
T {load of the z half, so both halves see the same drain} 5640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 960 0 0 {name=M55 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 930 0 0 {name=l268 lab=db2}
C {devices/lab_pin.sym} 5580 960 0 0 {name=l269 lab=db2}
C {devices/lab_pin.sym} 5620 990 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 5620 960 0 0 {name=l271 lab=vss}
T {diode of the f half} 5640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 1120 0 0 {name=M56 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 1090 0 0 {name=l272 lab=yb}
C {devices/lab_pin.sym} 5580 1120 0 0 {name=l273 lab=db2}
C {devices/lab_pin.sym} 5620 1150 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 5620 1120 0 0 {name=l275 lab=vss}
T {copy of the f half} 5640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1280 0 0 {name=M57[2:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 1310 0 0 {name=l276 lab=yb}
C {devices/lab_pin.sym} 5580 1280 0 0 {name=l277 lab=pd}
C {devices/lab_pin.sym} 5620 1250 0 0 {name=l278 lab=vin}
C {devices/lab_pin.sym} 5620 1280 0 0 {name=l279 lab=vin}
T {three units against the tail's four, yb falls once z is about 0.1 V above f} 5640 1260 0 0 0.2 0.2 {}
T {one-sided, a z below f only turns the injector off} 6400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l280 lab=yb}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l281 lab=trk_b}
C {devices/lab_pin.sym} 6420 -30 0 0 {name=l282 lab=vin}
C {devices/lab_pin.sym} 6420 0 0 0 {name=l283 lab=vin}
T {yb held high during wake-up} 6440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 160 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 190 0 0 {name=l284 lab=join}
C {devices/lab_pin.sym} 6380 160 0 0 {name=l285 lab=yb}
C {devices/lab_pin.sym} 6420 130 0 0 {name=l286 lab=vin}
C {devices/lab_pin.sym} 6420 160 0 0 {name=l287 lab=vin}
T {inverter} 6440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 320 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 290 0 0 {name=l288 lab=join}
C {devices/lab_pin.sym} 6380 320 0 0 {name=l289 lab=yb}
C {devices/lab_pin.sym} 6420 350 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 6420 320 0 0 {name=l291 lab=vss}
T {inverter} 6440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 480 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 510 0 0 {name=l292 lab=join_b}
C {devices/lab_pin.sym} 6380 480 0 0 {name=l293 lab=join}
C {devices/lab_pin.sym} 6420 450 0 0 {name=l294 lab=vin}
C {devices/lab_pin.sym} 6420 480 0 0 {name=l295 lab=vin}
T {inverter} 6440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 640 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 610 0 0 {name=l296 lab=join_b}
C {devices/lab_pin.sym} 6380 640 0 0 {name=l297 lab=join}
C {devices/lab_pin.sym} 6420 670 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} 6420 640 0 0 {name=l299 lab=vss}
T {inverter} 6440 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 800 0 0 {name=M63 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 770 0 0 {name=l300 lab=z}
C {devices/lab_pin.sym} 6380 800 0 0 {name=l301 lab=join}
C {devices/lab_pin.sym} 6420 830 0 0 {name=l302 lab=f}
C {devices/lab_pin.sym} 6420 800 0 0 {name=l303 lab=vss}
T {joins f to z, long so that z is not yanked onto 33 pF} 6440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 960 0 0 {name=M64 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 990 0 0 {name=l304 lab=z}
C {devices/lab_pin.sym} 6380 960 0 0 {name=l305 lab=join_b}
C {devices/lab_pin.sym} 6420 930 0 0 {name=l306 lab=f}
C {devices/lab_pin.sym} 6420 960 0 0 {name=l307 lab=vin}
T {p side of the switch} 6440 940 0 0 0.2 0.2 {}
T {window bias} 6400 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1280 0 0 {name=M65 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 1250 0 0 {name=l308 lab=pd}
C {devices/lab_pin.sym} 6380 1280 0 0 {name=l309 lab=nbias}
C {devices/lab_pin.sym} 6420 1310 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 6420 1280 0 0 {name=l311 lab=vss}
T {about 0.5 uA from nbias, one small gate on the bias line} 6440 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 1440 0 0 {name=M66 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 1470 0 0 {name=l312 lab=pd}
C {devices/lab_pin.sym} 6380 1440 0 0 {name=l313 lab=pd}
C {devices/lab_pin.sym} 6420 1410 0 0 {name=l314 lab=vin}
C {devices/lab_pin.sym} 6420 1440 0 0 {name=l315 lab=vin}
T {local diode, one unit, so that the 14 window units do not load pbias and move the 1 MHz rejection} 6440 1420 0 0 0.2 0.2 {}
T {coupling filter release, f joined to z while the gate window raises gf or trk is high, and about 1 us after} 7200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 0 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 -30 0 0 {name=l316 lab=hold}
C {devices/lab_pin.sym} 7180 0 0 0 {name=l317 lab=up}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l319 lab=vss}
T {empties hold while up is high} 7240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 160 0 0 {name=M68 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 190 0 0 {name=l320 lab=hold}
C {devices/lab_pin.sym} 7180 160 0 0 {name=l321 lab=pd}
C {devices/lab_pin.sym} 7220 130 0 0 {name=l322 lab=vin}
C {devices/lab_pin.sym} 7220 160 0 0 {name=l323 lab=vin}
T {one unit of pd, about 0.5 uA, refills hold} 7240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7200 320 0 0 {name=C3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 7200 290 0 0 {name=l324 lab=hold}
C {devices/lab_pin.sym} 7200 350 0 0 {name=l325 lab=vss}
T {about 0.4 pF, so the join outlasts up or trk by about 1 us} 7240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 480 0 0 {name=M69 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 510 0 0 {name=l326 lab=rejoin}
C {devices/lab_pin.sym} 7180 480 0 0 {name=l327 lab=hold}
C {devices/lab_pin.sym} 7220 450 0 0 {name=l328 lab=vin}
C {devices/lab_pin.sym} 7220 480 0 0 {name=l329 lab=vin}
T {inverter} 7240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 640 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 610 0 0 {name=l330 lab=rejoin}
C {devices/lab_pin.sym} 7180 640 0 0 {name=l331 lab=hold}
C {devices/lab_pin.sym} 7220 670 0 0 {name=l332 lab=vss}
C {devices/lab_pin.sym} 7220 640 0 0 {name=l333 lab=vss}
T {inverter} 7240 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 800 0 0 {name=M71 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7220 770 0 0 {name=l334 lab=f}
C {devices/lab_pin.sym} 7180 800 0 0 {name=l335 lab=rejoin}
C {devices/lab_pin.sym} 7220 830 0 0 {name=l336 lab=z}
C {devices/lab_pin.sym} 7220 800 0 0 {name=l337 lab=vss}
T {joins f down to z, so the dc sink follows a falling sense current and Md stays on} 7240 780 0 0 0.2 0.2 {}
T {wake-up precharge, the cascode bias and the injector gate come up while trk is high} 8000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 0 0 0 {name=M72[15:0] L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 30 0 0 {name=l338 lab=vbp}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l339 lab=pbias}
C {devices/lab_pin.sym} 8020 -30 0 0 {name=l340 lab=vin}
C {devices/lab_pin.sym} 8020 0 0 0 {name=l341 lab=vin}
T {sixteen units like M12, about 32 uA, off with pbias while en is low} 8040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 160 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 190 0 0 {name=l342 lab=vb}
C {devices/lab_pin.sym} 7980 160 0 0 {name=l343 lab=trk_b}
C {devices/lab_pin.sym} 8020 130 0 0 {name=l344 lab=vbp}
C {devices/lab_pin.sym} 8020 160 0 0 {name=l345 lab=vin}
T {switch} 8040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 320 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 290 0 0 {name=l346 lab=vb}
C {devices/lab_pin.sym} 7980 320 0 0 {name=l347 lab=trk}
C {devices/lab_pin.sym} 8020 350 0 0 {name=l348 lab=vbd}
C {devices/lab_pin.sym} 8020 320 0 0 {name=l349 lab=vss}
T {switch} 8040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 480 0 0 {name=M75[15:0] L=4 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 450 0 0 {name=l350 lab=vbd}
C {devices/lab_pin.sym} 7980 480 0 0 {name=l351 lab=vb}
C {devices/lab_pin.sym} 8020 510 0 0 {name=l352 lab=vss}
C {devices/lab_pin.sym} 8020 480 0 0 {name=l353 lab=vss}
T {sixteen units like M13, so vb settles during wake-up where it stays after} 8040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 640 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 610 0 0 {name=l354 lab=vb}
C {devices/lab_pin.sym} 7980 640 0 0 {name=l355 lab=trk}
C {devices/lab_pin.sym} 8020 670 0 0 {name=l356 lab=vbc}
C {devices/lab_pin.sym} 8020 640 0 0 {name=l357 lab=vss}
T {bypasses R5 during wake-up} 8040 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 800 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 770 0 0 {name=l358 lab=z}
C {devices/lab_pin.sym} 7980 800 0 0 {name=l359 lab=settle}
C {devices/lab_pin.sym} 8020 830 0 0 {name=l360 lab=sn}
C {devices/lab_pin.sym} 8020 800 0 0 {name=l361 lab=vss}
T {z on sn makes Md and the dc sink one cascoded diode through wake-up, so z follows the sense current both ways and settles where the follower holds it after, never after a release, when the diode would let the overdriven sense device drive vout} 8040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 960 0 0 {name=M78 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 930 0 0 {name=l362 lab=hold}
C {devices/lab_pin.sym} 7980 960 0 0 {name=l363 lab=trk}
C {devices/lab_pin.sym} 8020 990 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 8020 960 0 0 {name=l365 lab=vss}
T {empties hold while trk is high, so the join carries f through the settling after wake-up} 8040 940 0 0 0.2 0.2 {}
T {gate filter bypass held about 1 us past trk, while the amplifier leaves its boost} 8800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 0 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 -30 0 0 {name=l366 lab=wake}
C {devices/lab_pin.sym} 8780 0 0 0 {name=l367 lab=trk}
C {devices/lab_pin.sym} 8820 30 0 0 {name=l368 lab=vss}
C {devices/lab_pin.sym} 8820 0 0 0 {name=l369 lab=vss}
T {empties wake while trk is high} 8840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 160 0 0 {name=M80 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 190 0 0 {name=l370 lab=wake}
C {devices/lab_pin.sym} 8780 160 0 0 {name=l371 lab=pd}
C {devices/lab_pin.sym} 8820 130 0 0 {name=l372 lab=vin}
C {devices/lab_pin.sym} 8820 160 0 0 {name=l373 lab=vin}
T {one unit of pd refills wake} 8840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 8800 320 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 8800 290 0 0 {name=l374 lab=wake}
C {devices/lab_pin.sym} 8800 350 0 0 {name=l375 lab=vss}
T {about 0.4 pF, matched to C3} 8840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 480 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 510 0 0 {name=l376 lab=settle}
C {devices/lab_pin.sym} 8780 480 0 0 {name=l377 lab=wake}
C {devices/lab_pin.sym} 8820 450 0 0 {name=l378 lab=vin}
C {devices/lab_pin.sym} 8820 480 0 0 {name=l379 lab=vin}
T {inverter} 8840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 640 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 610 0 0 {name=l380 lab=settle}
C {devices/lab_pin.sym} 8780 640 0 0 {name=l381 lab=wake}
C {devices/lab_pin.sym} 8820 670 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 8820 640 0 0 {name=l383 lab=vss}
T {inverter} 8840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 800 0 0 {name=M83 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 830 0 0 {name=l384 lab=settle_b}
C {devices/lab_pin.sym} 8780 800 0 0 {name=l385 lab=settle}
C {devices/lab_pin.sym} 8820 770 0 0 {name=l386 lab=vin}
C {devices/lab_pin.sym} 8820 800 0 0 {name=l387 lab=vin}
T {inverter} 8840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 960 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 930 0 0 {name=l388 lab=settle_b}
C {devices/lab_pin.sym} 8780 960 0 0 {name=l389 lab=settle}
C {devices/lab_pin.sym} 8820 990 0 0 {name=l390 lab=vss}
C {devices/lab_pin.sym} 8820 960 0 0 {name=l391 lab=vss}
T {inverter} 8840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 1120 0 0 {name=M85 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1090 0 0 {name=l392 lab=g}
C {devices/lab_pin.sym} 8780 1120 0 0 {name=l393 lab=settle}
C {devices/lab_pin.sym} 8820 1150 0 0 {name=l394 lab=gf}
C {devices/lab_pin.sym} 8820 1120 0 0 {name=l395 lab=vss}
T {gf on g, like M1} 8840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 1280 0 0 {name=M86 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8820 1310 0 0 {name=l396 lab=g}
C {devices/lab_pin.sym} 8780 1280 0 0 {name=l397 lab=settle_b}
C {devices/lab_pin.sym} 8820 1250 0 0 {name=l398 lab=gf}
C {devices/lab_pin.sym} 8820 1280 0 0 {name=l399 lab=vin}
T {p side, like M2} 8840 1260 0 0 0.2 0.2 {}
