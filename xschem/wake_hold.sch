v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=trk}
C {devices/opin.sym} -600 -200 0 0 {name=p5 lab=settle}
C {devices/opin.sym} -600 -160 0 0 {name=p6 lab=settle_b}
T {local bias} 0 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M65 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l308 lab=pd}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l309 lab=nbias}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l311 lab=vss}
T {about 0.5 uA from nbias, one small gate on the bias line} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M66 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l312 lab=pd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l313 lab=pd}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l314 lab=vin}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l315 lab=vin}
T {local diode, one unit, so that the hold does not load pbias} 40 1420 0 0 0.2 0.2 {}
T {settle, held about 1 us past trk while the amplifier leaves its boost} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l366 lab=wake}
C {devices/lab_pin.sym} 780 0 0 0 {name=l367 lab=trk}
C {devices/lab_pin.sym} 820 30 0 0 {name=l368 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l369 lab=vss}
T {empties wake while trk is high} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M80 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l370 lab=wake}
C {devices/lab_pin.sym} 780 160 0 0 {name=l371 lab=pd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l372 lab=vin}
C {devices/lab_pin.sym} 820 160 0 0 {name=l373 lab=vin}
T {one unit of pd refills wake} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l374 lab=wake}
C {devices/lab_pin.sym} 800 350 0 0 {name=l375 lab=vss}
T {about 0.4 pF, about 1 us past trk} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l376 lab=settle}
C {devices/lab_pin.sym} 780 480 0 0 {name=l377 lab=wake}
C {devices/lab_pin.sym} 820 450 0 0 {name=l378 lab=vin}
C {devices/lab_pin.sym} 820 480 0 0 {name=l379 lab=vin}
T {inverter} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l380 lab=settle}
C {devices/lab_pin.sym} 780 640 0 0 {name=l381 lab=wake}
C {devices/lab_pin.sym} 820 670 0 0 {name=l382 lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l383 lab=vss}
T {inverter} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M83 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l384 lab=settle_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l385 lab=settle}
C {devices/lab_pin.sym} 820 770 0 0 {name=l386 lab=vin}
C {devices/lab_pin.sym} 820 800 0 0 {name=l387 lab=vin}
T {inverter} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l388 lab=settle_b}
C {devices/lab_pin.sym} 780 960 0 0 {name=l389 lab=settle}
C {devices/lab_pin.sym} 820 990 0 0 {name=l390 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l391 lab=vss}
T {inverter} 840 940 0 0 0.2 0.2 {}
