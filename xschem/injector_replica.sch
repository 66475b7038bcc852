v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=rc}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=ro}
T {replica mirror} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M9[16:0] L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=rc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ro}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Mr, 17 units like Md for the half-width replica, drawn among the Mdc units, gates on the top of their cascodes in the cascode bias} 40 -20 0 0 0.2 0.2 {}
