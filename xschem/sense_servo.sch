v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=pbias}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=ref}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=drain}
C {devices/opin.sym} -600 -120 0 0 {name=p7 lab=cg}
C {devices/iopin.sym} -600 -80 0 0 {name=p8 lab=ret}
T {drain servo, folded cascode, about 12 uA} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=ts}
C {devices/lab_pin.sym} -20 0 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l26 lab=vss}
T {tail, 6 uA from nbias} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=fa}
C {devices/lab_pin.sym} -20 160 0 0 {name=l28 lab=ref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l29 lab=ts}
C {devices/lab_pin.sym} 20 160 0 0 {name=l30 lab=vss}
T {input pair, weak inversion} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M5 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l31 lab=fb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l32 lab=drain}
C {devices/lab_pin.sym} 20 350 0 0 {name=l33 lab=ts}
C {devices/lab_pin.sym} 20 320 0 0 {name=l34 lab=vss}
T {matched to M4} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M6 L=2 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l35 lab=fa}
C {devices/lab_pin.sym} -20 480 0 0 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 20 450 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 20 480 0 0 {name=l38 lab=vin}
T {folding sources, 6 uA from pbias} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M7 L=2 W=4.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l39 lab=fb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 20 610 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 20 640 0 0 {name=l42 lab=vin}
T {matched to M6} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l43 lab=na}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=pbias}
C {devices/lab_pin.sym} 20 770 0 0 {name=l45 lab=fa}
C {devices/lab_pin.sym} 20 800 0 0 {name=l46 lab=vin}
T {cascodes on pbias, short so their threshold sits below the sources'} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l47 lab=cg}
C {devices/lab_pin.sym} -20 960 0 0 {name=l48 lab=pbias}
C {devices/lab_pin.sym} 20 930 0 0 {name=l49 lab=fb}
C {devices/lab_pin.sym} 20 960 0 0 {name=l50 lab=vin}
T {matched to M8} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M10 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l51 lab=na}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l52 lab=na}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l54 lab=vss}
T {output mirror, long for dc gain} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M11 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l55 lab=cg}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l56 lab=na}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l58 lab=vss}
T {matched to M10} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l59 lab=cg}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l60 lab=ret}
T {sets the servo crossover for the sense drain ripple at ss_hot, returned to vss for the sense drain and to vin for the replica} 40 1420 0 0 0.2 0.2 {}
