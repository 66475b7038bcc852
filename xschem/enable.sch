v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=uv_ok}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=ov_ok}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=g}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=a}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=nbias}
C {devices/iopin.sym} -400 -40 0 0 {name=p10 lab=pbias}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=pg}
C {devices/opin.sym} -400 40 0 0 {name=p12 lab=trk}
C {devices/opin.sym} -400 80 0 0 {name=p13 lab=trk_b}
C {devices/opin.sym} -400 120 0 0 {name=p14 lab=en_b}
T {en buffer on vin} 0 -240 0 0 0.3 0.3 {}
T {a 1.6 V en high leaves the pmos 0.15 V of vsg, well under its threshold} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l9 lab=en_v}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l15 lab=en_v}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l16 lab=vss}
T {off state} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l17 lab=g}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=en_v}
C {devices/lab_pin.sym} 20 70 0 0 {name=l19 lab=vin}
C {devices/lab_pin.sym} 20 100 0 0 {name=l20 lab=vin}
T {holds the pass gate at vin, the diode alone stops a threshold short} 50 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=R1 L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l149 lab=vin}
C {devices/lab_pin.sym} 300 130 0 0 {name=l150 lab=g}
C {devices/lab_pin.sym} 280 100 0 0 {name=l151 lab=vss}
T {about 25 kohm beside the diode; at light load the diode runs in weak inversion and alone returned g so slowly that vout rang through the pg window after a wake-up} 330 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l25 lab=pbias}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 lab=en_v}
C {devices/lab_pin.sym} 620 70 0 0 {name=l27 lab=vin}
C {devices/lab_pin.sym} 620 100 0 0 {name=l28 lab=vin}
T {pmos mirrors off} 650 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=en_b}
C {devices/lab_pin.sym} 20 270 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
T {driver off} 50 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 320 270 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 320 300 0 0 {name=l36 lab=vss}
T {nmos mirrors off, ibias sinks here} 350 320 0 0 0.2 0.2 {}
T {window = en and uv_ok and ov_ok} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l37 lab=win_b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=en_v}
C {devices/lab_pin.sym} 20 470 0 0 {name=l39 lab=vin}
C {devices/lab_pin.sym} 20 500 0 0 {name=l40 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l41 lab=win_b}
C {devices/lab_pin.sym} 280 500 0 0 {name=l42 lab=uv_ok}
C {devices/lab_pin.sym} 320 470 0 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} 320 500 0 0 {name=l44 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l45 lab=win_b}
C {devices/lab_pin.sym} 580 500 0 0 {name=l46 lab=ov_ok}
C {devices/lab_pin.sym} 620 470 0 0 {name=l47 lab=vin}
C {devices/lab_pin.sym} 620 500 0 0 {name=l48 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=en_v}
C {devices/lab_pin.sym} 20 610 0 0 {name=l51 lab=win_b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l52 lab=vss}
T {three in series, 1.5x width} 50 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l53 lab=n2}
C {devices/lab_pin.sym} -20 740 0 0 {name=l54 lab=uv_ok}
C {devices/lab_pin.sym} 20 710 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 20 740 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l58 lab=ov_ok}
C {devices/lab_pin.sym} 20 810 0 0 {name=l59 lab=n2}
C {devices/lab_pin.sym} 20 840 0 0 {name=l60 lab=vss}
T {pg = window and ready, driven on vin} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l61 lab=n6}
C {devices/lab_pin.sym} 280 640 0 0 {name=l62 lab=ready_b}
C {devices/lab_pin.sym} 320 610 0 0 {name=l63 lab=vin}
C {devices/lab_pin.sym} 320 640 0 0 {name=l64 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 450 740 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 0 {name=l115 lab=pg}
C {devices/lab_pin.sym} 430 740 0 0 {name=l116 lab=win_b}
C {devices/lab_pin.sym} 470 710 0 0 {name=l117 lab=n6}
C {devices/lab_pin.sym} 470 740 0 0 {name=l118 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 300 860 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 280 860 0 0 {name=l66 lab=win_b}
C {devices/lab_pin.sym} 320 830 0 0 {name=l67 lab=pg}
C {devices/lab_pin.sym} 320 860 0 0 {name=l68 lab=vss}
T {falls straight from the window, with no delay} 350 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 860 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 890 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 580 860 0 0 {name=l120 lab=ready_b}
C {devices/lab_pin.sym} 620 830 0 0 {name=l121 lab=pg}
C {devices/lab_pin.sym} 620 860 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l123 lab=pg_b}
C {devices/lab_pin.sym} 880 640 0 0 {name=l124 lab=pg}
C {devices/lab_pin.sym} 920 610 0 0 {name=l125 lab=vin}
C {devices/lab_pin.sym} 920 640 0 0 {name=l126 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 900 760 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 790 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 880 760 0 0 {name=l128 lab=pg}
C {devices/lab_pin.sym} 920 730 0 0 {name=l129 lab=pg_b}
C {devices/lab_pin.sym} 920 760 0 0 {name=l130 lab=vss}
T {pg_b for the release delay} 950 660 0 0 0.2 0.2 {}
T {window qualifier} 1200 460 0 0 0.3 0.3 {}
T {the light-load wake-up rings through the window for a few hundred ns, faster than the comparators follow, so ready rises only once the window has held that long} 1200 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M33 L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l131 lab=qual}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l132 lab=pbias}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l133 lab=vin}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l134 lab=vin}
T {about 0.3 uA} 1250 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 640 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l136 lab=win_b}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l137 lab=qual}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l138 lab=vss}
T {clears qual whenever the window is lost} 1550 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 640 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {about 0.3 pF; at 10 x 10 um ready rose only 53 ns after the last ring outside the window at ff and 125 C, 0.1 mA} 1830 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 610 0 0 {name=l139 lab=qual}
C {devices/lab_pin.sym} 1800 670 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l141 lab=ready_b}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l142 lab=qual}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l143 lab=vin}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l144 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l146 lab=qual}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l147 lab=ready_b}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l148 lab=vss}
T {wake state on trk: set while en is low, ended by the first pg that lasts about 0.3 us, held through later pg drops} 0 960 0 0 0.3 0.3 {}
T {trk drives the filter bypass and the amplifier boost, and holds gf on g, and so on vin, while the macro is off} 0 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l69 lab=trk}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l70 lab=en_v}
C {devices/lab_pin.sym} 20 970 0 0 {name=l71 lab=vin}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l72 lab=vin}
T {sets trk while en is low} 50 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l73 lab=n4}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l74 lab=trk_b}
C {devices/lab_pin.sym} 320 970 0 0 {name=l75 lab=vin}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l76 lab=vin}
T {holds trk high, and pulls it up first as vin ramps with en high} 350 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l93 lab=trk}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l94 lab=done}
C {devices/lab_pin.sym} 620 970 0 0 {name=l95 lab=n4}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l96 lab=vin}
T {opens the hold once done is high, so the reset below wins} 650 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l77 lab=n3}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l78 lab=done}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l79 lab=trk}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l80 lab=vss}
T {reset, done and en in series} 50 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l82 lab=en_v}
C {devices/lab_pin.sym} 320 1090 0 0 {name=l83 lab=n3}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1120 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l97 lab=n5}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l98 lab=trk_b}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l99 lab=trk}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l100 lab=vss}
T {holds trk low after the first pg} 650 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l102 lab=en_v}
C {devices/lab_pin.sym} 920 1090 0 0 {name=l103 lab=n5}
C {devices/lab_pin.sym} 920 1120 0 0 {name=l104 lab=vss}
T {opens the hold while en is low, so the set never fights it} 950 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l85 lab=trk_b}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l86 lab=trk}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l87 lab=vin}
C {devices/lab_pin.sym} 20 1240 0 0 {name=l88 lab=vin}
T {long, so trk_b rises after trk as vin ramps} 50 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1240 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l90 lab=trk}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l91 lab=trk_b}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l92 lab=vss}
T {release delay} 0 1400 0 0 0.3 0.3 {}
T {a wake overshoot can raise pg for a few hundred ns while the injector is still far from its operating point, and a release then leaves it sinking about 140 uA at no load, so the release waits for a settled pg} 0 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M27 L=4 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l105 lab=done}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l107 lab=vin}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l108 lab=vin}
T {about 0.3 uA, 1/32 of a unit copy} 50 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l110 lab=pg_b}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l111 lab=done}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l112 lab=vss}
T {clears done whenever pg is low} 350 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1440 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1410 0 0 {name=l113 lab=done}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l114 lab=vss}
T {about 0.2 pF, reaches the reset threshold 0.3 to 0.45 us into pg} 630 1440 0 0 0.2 0.2 {}
