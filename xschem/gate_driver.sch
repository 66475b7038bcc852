v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -200 -80 0 0 {name=p4 lab=g}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=ncas}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {diode of the pass mirror, eight pass fingers, N = 24: twice the light-load current moves the gate pole out} 50 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {cascode keeps g ripple off the driver gds, wide for 4 mA in dropout} 50 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=80 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=s}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {5 uA near 0.4 V to 4 mA under 1.1 V of a, L=0.5 for gds} 50 220 0 0 0.2 0.2 {}
