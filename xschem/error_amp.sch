v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=fb}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vout}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=a}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=nbias}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=pbias}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=ncas}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=pcas}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=boost}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=boost_b}
T {tail} 0 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=2 W=1.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 570 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
T {about 5 uA, the fixed part of the tail; at W=1 the light-load tail left vout 1 % high at ff and 125 C} 50 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 700 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 320 670 0 0 {name=l7 lab=tail_boost}
C {devices/lab_pin.sym} 320 700 0 0 {name=l8 lab=vss}
T {20 uA more during wake-up, triples the slew of vout} 350 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 590 0 0 {name=l9 lab=tail_boost}
C {devices/lab_pin.sym} 280 560 0 0 {name=l10 lab=boost}
C {devices/lab_pin.sym} 320 530 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 320 560 0 0 {name=l12 lab=vss}
T {boost switch} 350 580 0 0 0.2 0.2 {}
T {input pair} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M4 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 20 370 0 0 {name=l15 lab=f1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {lvt, weak inversion at 2.4 to 3.9 uA for gm and tail headroom} 50 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M5 L=1 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 lab=fb}
C {devices/lab_pin.sym} 320 370 0 0 {name=l19 lab=f2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=vss}
T {fb folds to the output side, so a falls as vout rises} 350 420 0 0 0.2 0.2 {}
T {folding sources} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=2 W=9.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=f1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vin}
T {12 uA, 1.2 unit copies, a branch never starves at full tail} 50 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M7 L=2 W=9.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l25 lab=f2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 lab=vin}
T {twin of M6} 350 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M8 L=2 W=9.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l29 lab=f1_boost}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l31 lab=vin}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 lab=vin}
T {24 uA more while boosted, keeps the fold ratio of the tail} 650 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 40 0 0 {name=M9 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l33 lab=f1}
C {devices/lab_pin.sym} 580 40 0 0 {name=l34 lab=boost_b}
C {devices/lab_pin.sym} 620 10 0 0 {name=l35 lab=f1_boost}
C {devices/lab_pin.sym} 620 40 0 0 {name=l36 lab=vin}
T {boost switch, 8 um2 so that a half-on trk_b leaves the two folding boosts matched} 650 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10 L=2 W=9.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l37 lab=f2_boost}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l39 lab=vin}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l40 lab=vin}
T {twin of M8} 950 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=M11 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l41 lab=f2}
C {devices/lab_pin.sym} 880 40 0 0 {name=l42 lab=boost_b}
C {devices/lab_pin.sym} 920 10 0 0 {name=l43 lab=f2_boost}
C {devices/lab_pin.sym} 920 40 0 0 {name=l44 lab=vin}
T {twin of M9} 950 60 0 0 0.2 0.2 {}
T {pmos cascodes} 0 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M12 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l45 lab=y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=pcas}
C {devices/lab_pin.sym} 20 170 0 0 {name=l47 lab=f1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l48 lab=vin}
T {wide for a small vsg, output reaches vin - 0.6 V} 50 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M13 L=0.5 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l49 lab=a}
C {devices/lab_pin.sym} 280 200 0 0 {name=l50 lab=pcas}
C {devices/lab_pin.sym} 320 170 0 0 {name=l51 lab=f2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l52 lab=vin}
T {twin of M12} 350 220 0 0 0.2 0.2 {}
T {nmos cascoded mirror} 0 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 lab=ncas}
C {devices/lab_pin.sym} 20 770 0 0 {name=l55 lab=y}
C {devices/lab_pin.sym} 20 800 0 0 {name=l56 lab=vss}
T {diode-side cascode, its source x takes cc} 50 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l57 lab=z}
C {devices/lab_pin.sym} 280 800 0 0 {name=l58 lab=ncas}
C {devices/lab_pin.sym} 320 770 0 0 {name=l59 lab=a}
C {devices/lab_pin.sym} 320 800 0 0 {name=l60 lab=vss}
T {twin of M14} 350 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l61 lab=s16}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=y}
C {devices/lab_pin.sym} 20 970 0 0 {name=l63 lab=x}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l64 lab=vss}
T {short L, its pole sits inside the loop through Cc} 50 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l65 lab=s17}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 320 970 0 0 {name=l67 lab=z}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l68 lab=vss}
T {twin of M16} 350 1020 0 0 0.2 0.2 {}
T {compensation} 600 760 0 0 0.3 0.3 {}
T {Cc into the ground-referenced source x keeps the loop negative and off vin} 600 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 850 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 820 0 0 {name=l69 lab=vout}
C {devices/lab_pin.sym} 600 880 0 0 {name=l70 lab=cm}
T {3.3 pF, with gm1 sets the crossover, 0.9 to 2.2 MHz over corners and loads} 630 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1000 0 0 {name=R1 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l71 lab=cm}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l72 lab=x}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l73 lab=vss}
T {2 kohm, the plateau gm1 Rz / 2 stays near -16 dB} 630 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 850 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 820 0 0 {name=l74 lab=a}
C {devices/lab_pin.sym} 900 880 0 0 {name=l75 lab=vss}
T {1.5 pF, more slows node a in the first 50 ns of a load step and deepens the undershoot} 930 850 0 0 0.2 0.2 {}
T {mirror degeneration} 0 1160 0 0 0.3 0.3 {}
T {the mirror's flicker noise dominated the output noise, so its sources are degenerated below 1 MHz and left plain above, where the loop through Cc needs the mirror fast} 0 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=R2 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l76 lab=s16}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l78 lab=vss}
T {about 20 kohm, gm Rs near 1.4 cuts the flicker current by 2.4, 0.17 V drop} 30 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1200 0 0 {name=R3 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l79 lab=s17}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l81 lab=vss}
T {twin of R2} 330 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1200 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l82 lab=s16}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l83 lab=vss}
T {2 pF, shorts R2 from about 4 MHz up} 630 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=C4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l84 lab=s17}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l85 lab=vss}
T {twin of C3} 930 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M18 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l87 lab=boost}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l88 lab=s16}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l89 lab=vss}
T {shorts R2 while boosted, since 20 kohm would cap the mirror below the boosted folding current and hold vout high; 8 um2, because a half-on pair of small switches unbalanced the mirror and moved vout out of the pg window} 50 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=M19 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l91 lab=boost}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l92 lab=s17}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l93 lab=vss}
T {twin of M18} 350 1340 0 0 0.2 0.2 {}
T {load-tracking tail} 1200 560 0 0 0.3 0.3 {}
T {the loop's crossover follows gm1, so the tail is cut to 4.8 uA at light load, where the loop through Cc is slow, and rises to about 7 uA from 1 mA on} 1200 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M20 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l95 lab=a}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l96 lab=rep}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l97 lab=vss}
T {replica of the driver at 1/10, about 0.8 uA at 0.1 mA and 3 uA at 1 mA} 1250 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M21 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l98 lab=rep}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l99 lab=nbias}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l100 lab=tail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l101 lab=vss}
T {caps the tracking part near 3.9 uA, so the folding branches never starve} 1250 620 0 0 0.2 0.2 {}
