v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -360 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -280 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -600 -240 0 0 {name=p4 lab=g}
C {devices/iopin.sym} -600 -200 0 0 {name=p5 lab=gf}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=trk_b}
T {gate filter tracking, gf follows g while they differ by far more than ripple explains} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M28[2:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l157 lab=ta}
C {devices/lab_pin.sym} -20 0 0 0 {name=l158 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l159 lab=vin}
C {devices/lab_pin.sym} 20 0 0 0 {name=l160 lab=vin}
T {window tail, three units of the local diode pd, about 1.5 uA} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M29 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l161 lab=da}
C {devices/lab_pin.sym} -20 160 0 0 {name=l162 lab=g}
C {devices/lab_pin.sym} 20 130 0 0 {name=l163 lab=ta}
C {devices/lab_pin.sym} 20 160 0 0 {name=l164 lab=ta}
T {window pair in weak inversion, 70 fF on g, own well} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M30 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l165 lab=dx}
C {devices/lab_pin.sym} -20 320 0 0 {name=l166 lab=gf}
C {devices/lab_pin.sym} 20 290 0 0 {name=l167 lab=ta}
C {devices/lab_pin.sym} 20 320 0 0 {name=l168 lab=ta}
T {matched to M29} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M31 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l169 lab=da}
C {devices/lab_pin.sym} -20 480 0 0 {name=l170 lab=da}
C {devices/lab_pin.sym} 20 510 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l172 lab=vss}
T {lvt diode, its low vgs keeps the pair in saturation with g near 0.3 V} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M32 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l173 lab=dx}
C {devices/lab_pin.sym} -20 640 0 0 {name=l174 lab=dx}
C {devices/lab_pin.sym} 20 670 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l176 lab=vss}
T {matched to M31, so both halves of the pair see the same drain} 40 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M33 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l177 lab=ya}
C {devices/lab_pin.sym} -20 800 0 0 {name=l178 lab=da}
C {devices/lab_pin.sym} 20 830 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l180 lab=vss}
T {copy of the g half} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M34[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l181 lab=ya}
C {devices/lab_pin.sym} -20 960 0 0 {name=l182 lab=pd}
C {devices/lab_pin.sym} 20 930 0 0 {name=l183 lab=vin}
C {devices/lab_pin.sym} 20 960 0 0 {name=l184 lab=vin}
T {two units against the tail's three, ya falls once gf is 30 to 50 mV above g} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l185 lab=ya}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l186 lab=trk_b}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l187 lab=vin}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l188 lab=vin}
T {ya held high during wake-up, when the bypass tracks instead} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l189 lab=pull}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l190 lab=ya}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l191 lab=vin}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l192 lab=vin}
T {inverter} 40 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l193 lab=pull}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l194 lab=ya}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l196 lab=vss}
T {inverter} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l197 lab=pull_b}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l198 lab=pull}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l199 lab=vin}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l200 lab=vin}
T {inverter} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l201 lab=pull_b}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l202 lab=pull}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l204 lab=vss}
T {inverter} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M40 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l205 lab=gf}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l206 lab=pull}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l207 lab=g}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l208 lab=vss}
T {pulls gf down onto g, about 10 uA into the low impedance of g, no vds and so no leakage when off} 40 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M41 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l209 lab=gf}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l210 lab=pull_b}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l211 lab=g}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l212 lab=vin}
T {p side, for g and gf near vin} 40 2060 0 0 0.2 0.2 {}
T {gf below g} 800 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M42 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l213 lab=yu}
C {devices/lab_pin.sym} 780 0 0 0 {name=l214 lab=dx}
C {devices/lab_pin.sym} 820 30 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l216 lab=vss}
T {copy of the gf half} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=M43[1:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l217 lab=yu}
C {devices/lab_pin.sym} 780 160 0 0 {name=l218 lab=pd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l219 lab=vin}
C {devices/lab_pin.sym} 820 160 0 0 {name=l220 lab=vin}
T {two units, yu falls once gf is 30 to 50 mV below g} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l221 lab=yu}
C {devices/lab_pin.sym} 780 320 0 0 {name=l222 lab=trk_b}
C {devices/lab_pin.sym} 820 290 0 0 {name=l223 lab=vin}
C {devices/lab_pin.sym} 820 320 0 0 {name=l224 lab=vin}
T {yu held high during wake-up} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l225 lab=up}
C {devices/lab_pin.sym} 780 480 0 0 {name=l226 lab=yu}
C {devices/lab_pin.sym} 820 450 0 0 {name=l227 lab=vin}
C {devices/lab_pin.sym} 820 480 0 0 {name=l228 lab=vin}
T {inverter} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l229 lab=up}
C {devices/lab_pin.sym} 780 640 0 0 {name=l230 lab=yu}
C {devices/lab_pin.sym} 820 670 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l232 lab=vss}
T {inverter} 840 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 0 {name=l233 lab=up_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l234 lab=up}
C {devices/lab_pin.sym} 820 770 0 0 {name=l235 lab=vin}
C {devices/lab_pin.sym} 820 800 0 0 {name=l236 lab=vin}
T {inverter, up_b reaches vin so M49 is fully off} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l237 lab=up_b}
C {devices/lab_pin.sym} 780 960 0 0 {name=l238 lab=up}
C {devices/lab_pin.sym} 820 990 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l240 lab=vss}
T {inverter} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1120 0 0 {name=M49 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l241 lab=gf}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l242 lab=up_b}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l243 lab=vin}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l244 lab=vin}
T {raises gf from vin, not from g, since a pull on g at light load comes out 48 times larger at vout} 840 1100 0 0 0.2 0.2 {}
T {window bias} 1600 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1280 0 0 {name=M65 L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l308 lab=pd}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l309 lab=nbias}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l311 lab=vss}
T {about 0.5 uA from nbias, one small gate on the bias line} 1640 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1440 0 0 {name=M66 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l312 lab=pd}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l313 lab=pd}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l314 lab=vin}
C {devices/lab_pin.sym} 1620 1440 0 0 {name=l315 lab=vin}
T {local diode, one unit, so that the window units do not load pbias and move the 1 MHz rejection} 1640 1420 0 0 0.2 0.2 {}
