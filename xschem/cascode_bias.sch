v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=so}
C {devices/opin.sym} -600 -200 0 0 {name=p5 lab=sn}
C {devices/opin.sym} -600 -160 0 0 {name=p6 lab=vb}
C {devices/opin.sym} -600 -120 0 0 {name=p7 lab=vbc}
C {devices/ipin.sym} -600 -80 0 0 {name=p8 lab=trk}
C {devices/ipin.sym} -600 -40 0 0 {name=p9 lab=trk_b}
C {devices/iopin.sym} -600 0 0 0 {name=p10 lab=vbp}
C {devices/iopin.sym} -600 40 0 0 {name=p11 lab=vbd}
C {devices/iopin.sym} -600 80 0 0 {name=p12 lab=ro}
C {devices/iopin.sym} -600 120 0 0 {name=p13 lab=rc}
T {cascode bias and second sense cascode} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M12 L=2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l61 lab=vb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l63 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l64 lab=vin}
T {about 2 uA from pbias} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M13 L=4 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l65 lab=vb}
C {devices/lab_pin.sym} -20 160 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 20 190 0 0 {name=l67 lab=vbs}
C {devices/lab_pin.sym} 20 160 0 0 {name=l68 lab=vss}
T {vb one vgs over vbs, near 0.94 V at ss_hot} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M14 L=15 W=80 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l70 lab=vb}
C {devices/lab_pin.sym} 20 350 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l72 lab=vss}
T {10 pF on vb, the cascode sources swing with the signal} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=R5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l73 lab=vb}
C {devices/lab_pin.sym} 0 510 0 0 {name=l74 lab=vbc}
C {devices/lab_pin.sym} -20 480 0 0 {name=l75 lab=vss}
T {vbc is vb filtered, so the dc sink cascode sees no signal on its gate} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M15 L=15 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} -20 640 0 0 {name=l77 lab=vbc}
C {devices/lab_pin.sym} 20 670 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l79 lab=vss}
T {5 pF on vbc, pole near 30 kHz} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M16 L=0.15 W=192 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l80 lab=sn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l81 lab=vbs}
C {devices/lab_pin.sym} 20 770 0 0 {name=l82 lab=so}
C {devices/lab_pin.sym} 20 800 0 0 {name=l83 lab=so}
T {second cascode, own well, gate on vbs so that sn keeps its headroom under the raised vb} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l342 lab=vb}
C {devices/lab_pin.sym} 780 160 0 0 {name=l343 lab=trk_b}
C {devices/lab_pin.sym} 820 130 0 0 {name=l344 lab=vbp}
C {devices/lab_pin.sym} 820 160 0 0 {name=l345 lab=vin}
T {switch} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l346 lab=vb}
C {devices/lab_pin.sym} 780 320 0 0 {name=l347 lab=trk}
C {devices/lab_pin.sym} 820 350 0 0 {name=l348 lab=vbd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l349 lab=vss}
T {switch} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M76 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l354 lab=vb}
C {devices/lab_pin.sym} 780 640 0 0 {name=l355 lab=trk}
C {devices/lab_pin.sym} 820 670 0 0 {name=l356 lab=vbc}
C {devices/lab_pin.sym} 820 640 0 0 {name=l357 lab=vss}
T {bypasses R5 during wake-up} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 640 0 0 {name=M10[16:0] L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l92 lab=ro}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l93 lab=vbc}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l94 lab=rc}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l95 lab=vss}
T {Mr cascodes, 17 units like the Mdc cascodes, so rc sits on xc and the replica mirror holds its ratio at every current} 1640 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 160 0 0 {name=R6 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l96 lab=vbs}
C {devices/lab_pin.sym} 400 190 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 380 160 0 0 {name=l98 lab=vss}
T {30 um, about 50 mV at ss_hot, lifts vb and the second cascode's gate together so that Md and Mi leave triode. 100 um (0.17 V) put the sense drain bench at ss_cold on a false operating point} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l101 lab=vb}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l102 lab=trk_b}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l103 lab=vbd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l104 lab=vin}
T {pfet beside M74, since the nfet alone conducts little with vb near 1 V at the slow corners} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l105 lab=vb}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l106 lab=trk_b}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l107 lab=vbc}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l108 lab=vin}
T {pfet beside M76, for the same reason} 1240 620 0 0 0.2 0.2 {}
