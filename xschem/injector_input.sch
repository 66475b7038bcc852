v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vout}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=sn}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=z}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=vb}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=pbias}
T {current follower} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=6 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=z}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {follower bias, about 1 uA from pbias, since Md carries it and Mi sixteen times it into vout at every load} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M2 L=0.5 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=z}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=sn}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {flipped follower holds sn still, wide so that sn sits above xd} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M3 L=1 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=xd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=z}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {Md, one unit of the output mirror} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M4 L=0.5 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=sn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=vb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=xd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {Md cascode, one unit} 40 460 0 0 0.2 0.2 {}
T {lead network} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=xl}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=vout}
T {lead for the lag at z, since both scale with 1/gm of Md} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 160 0 0 {name=R1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 130 0 0 {name=l19 lab=xl}
C {devices/lab_pin.sym} 800 190 0 0 {name=l20 lab=xd}
C {devices/lab_pin.sym} 780 160 0 0 {name=l21 lab=vss}
T {8 um, about 7.6 kohm, damps the lead above 10 MHz} 840 140 0 0 0.2 0.2 {}
