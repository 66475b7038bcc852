v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=off}

T {load mirror} -40 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=4 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vin}
T {64 um2, so its mismatch stays under the pair's} 40 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4 L=4 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vin}
T {copy of M3} 340 -470 0 0 0.2 0.2 {}

T {second stage} 560 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M5 L=2 W=6.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l10 lab=first}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l11 lab=second}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l12 lab=vin}
T {W sets the falling trip at zero offset} 640 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l13 lab=second}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 620 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
T {one bias unit, about 2 uA} 640 250 0 0 0.2 0.2 {}

T {input pair} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
T {lvt in weak inversion, 80 um2 for offset, tail 0.23 V at ss -40 C} 40 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M1 L=2 W=40 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=first}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
T {copy of M2} 340 -170 0 0 0.2 0.2 {}

T {tail} 260 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M7 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 280 200 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 320 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l28 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=M8 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 170 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 430 200 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 470 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 470 200 0 0 {name=l32 lab=vss}
T {two bias units, 3.6 uA, as narrow as M10 so their ratio holds} 300 270 0 0 0.2 0.2 {}

T {hysteresis} -40 100 0 0 0.3 0.3 {}
T {One-sided: out falls at inp = inn and rises about 7.9 mV above it,
so a window edge drops pg exactly at its limit and pg returns 1% inside.} -440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=mirror}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=outb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=hyst}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {on while out is low} 40 150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M10 L=12 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 lab=hyst}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 20 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
T {L sets the hysteresis, 0.35 uA for 7.9 mV at 27 C} 40 450 0 0 0.2 0.2 {}

T {keeper} 560 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l57 lab=second}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=outb}
C {devices/lab_pin.sym} 620 530 0 0 {name=l59 lab=keep}
C {devices/lab_pin.sym} 620 500 0 0 {name=l60 lab=vss}
T {holds second low while nbias is off} 640 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l61 lab=keep}
C {devices/lab_pin.sym} 580 700 0 0 {name=l62 lab=first}
C {devices/lab_pin.sym} 620 730 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l64 lab=vss}
T {long, so M5 wins when leakage turns it on at 125 C} 640 750 0 0 0.2 0.2 {}

T {reset} 860 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l65 lab=second}
C {devices/lab_pin.sym} 880 500 0 0 {name=l66 lab=off}
C {devices/lab_pin.sym} 920 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 500 0 0 {name=l68 lab=vss}
T {holds out low while en is low, so after en rises out can only rise once the stage has judged vout; twice the keeper width to outpull M5} 940 450 0 0 0.2 0.2 {}

T {output buffer} 860 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l41 lab=vin}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l42 lab=second}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l43 lab=outb}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l44 lab=vin}
T {minimum inverter, light load on second} 940 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l45 lab=outb}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l46 lab=second}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l48 lab=vss}
T {half the pfet width, threshold near mid-rail} 940 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l49 lab=vin}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l50 lab=outb}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l51 lab=out}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l52 lab=vin}
T {drives one gate input} 1240 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l54 lab=outb}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l56 lab=vss}
T {half the pfet width} 1240 -50 0 0 0.2 0.2 {}
