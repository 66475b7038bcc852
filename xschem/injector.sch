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
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=ro}
C {devices/iopin.sym} -400 160 0 0 {name=p10 lab=rc}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=vb}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=vbc}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=pbias}
T {Md, the follower and the lead network} -60 -140 0 0 0.3 0.3 {}
C {injector_input.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l3 lab=vout}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=sn}
C {devices/lab_pin.sym} 80 20 0 1 {name=l5 lab=z}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l6 lab=vb}
C {devices/lab_pin.sym} -80 0 0 0 {name=l7 lab=pbias}
T {dc sink, two halves of 16 units} 540 -140 0 0 0.3 0.3 {}
C {injector_sink.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 680 40 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l9 lab=sn}
C {devices/lab_pin.sym} 680 0 0 1 {name=l10 lab=xc}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l11 lab=ro}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vbc}
C {injector_sink.sym} 600 240 0 0 {name=x3}
C {devices/lab_pin.sym} 680 280 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 680 220 0 1 {name=l14 lab=sn}
C {devices/lab_pin.sym} 680 240 0 1 {name=l15 lab=xc}
C {devices/lab_pin.sym} 520 220 0 0 {name=l16 lab=ro}
C {devices/lab_pin.sym} 520 240 0 0 {name=l17 lab=vbc}
T {output mirror, K = 16} 1140 -140 0 0 0.3 0.3 {}
C {injector_output.sym} 1200 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l19 lab=vout}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l20 lab=z}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l21 lab=vb}
T {replica mirror} 1140 160 0 0 0.3 0.3 {}
C {injector_replica.sym} 1200 240 0 0 {name=x5}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l23 lab=rc}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l24 lab=ro}
