v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=sn}
C {devices/iopin.sym} -400 -80 0 0 {name=p3 lab=xc}
C {devices/ipin.sym} -400 -40 0 0 {name=p4 lab=ro}
C {devices/ipin.sym} -400 0 0 0 {name=p5 lab=vbc}
T {dc sink, one half} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M5[15:0] L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=xc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ro}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Mdc, 32 units like Md in two halves of 16, mirror the replica current from the 17 units of Mr, so Md keeps 1/17 of the sense current at dc} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M6[15:0] L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=sn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=vbc}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=xc}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {Mdc cascodes, half width, gates on vbc so that no signal reaches xc} 40 140 0 0 0.2 0.2 {}
