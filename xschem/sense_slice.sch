v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -400 -120 0 0 {name=p2 lab=g}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=gf}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=sx}
C {devices/ipin.sym} -400 40 0 0 {name=p6 lab=cg}
C {devices/opin.sym} -400 80 0 0 {name=p7 lab=so}
C {devices/iopin.sym} -400 120 0 0 {name=p8 lab=rx}
C {devices/ipin.sym} -400 160 0 0 {name=p9 lab=cr}
C {devices/opin.sym} -400 200 0 0 {name=p10 lab=ro}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {pass slice, one of sixteen} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=sx}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=gf}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=vin}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vin}
T {sense device, same as the slice, K = 16} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=144 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l9 lab=so}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=cg}
C {devices/lab_pin.sym} 20 370 0 0 {name=l11 lab=sx}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=sx}
T {drain cascode in its own well, wide for 1.3 mA with cg above 0.35 V} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=rx}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=gf}
C {devices/lab_pin.sym} 20 570 0 0 {name=l15 lab=vin}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=vin}
T {replica, half the sense device, carries its dc with its drain on r} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=72 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=ro}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=cr}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=rx}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=rx}
T {replica cascode, half of M3, in a well of its own} 40 780 0 0 0.2 0.2 {}
