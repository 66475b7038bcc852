v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=vb}
T {output mirror, K = 16} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M7[15:0] L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=xi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Mi, 16 units like Md, one each for the 16 of K} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M8[11:0] L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=vout}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=xi}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {Mi cascodes, 12 units, so that xi sits on xd at the injected current} 40 140 0 0 0.2 0.2 {}
