v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=vb}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -600 -160 0 0 {name=p6 lab=vbd}
T {wake-up precharge, the cascode bias comes up while trk is high} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M72[15:0] L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l338 lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l339 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l340 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l341 lab=vin}
T {sixteen units like M12, about 32 uA, off with pbias while en is low} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M75[15:0] L=4 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l350 lab=vbd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l351 lab=vb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l352 lab=vbq}
C {devices/lab_pin.sym} 20 480 0 0 {name=l353 lab=vss}
T {sixteen units like M13, so vb settles during wake-up where it stays after} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 640 0 0 {name=R7[15:0] L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l358 lab=vbq}
C {devices/lab_pin.sym} 0 670 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l360 lab=vss}
T {sixteen units like R6 in parallel under the units like M13, so that the precharge sees the same lift} 40 620 0 0 0.2 0.2 {}
