source [file join [file dirname [info script]] common.tcl]
new_cell gate_driver

# sizes as in the schematic: finger width, fingers and length of M1 (diode), M2 (cascode), M3 (stage)
set w1 4
set nf1 8
set w2 5
set nf2 16
set w3 5
set nf3 16
set l3 0.5

device diode sky130::sky130_fd_pr__pfet_01v8 w $w1 l 0.15 nf $nf1 guard 1 viagl 100 viagr 100
device cascode sky130::sky130_fd_pr__nfet_01v8 w $w2 l 0.15 nf $nf2 guard 1 viagl 100 viagr 100
device stage sky130::sky130_fd_pr__nfet_01v8 w $w3 l $l3 nf $nf3 guard 1 viagl 100 viagr 100

# rings 1.5 um apart across the well edge, 0.8 um between the two substrate rings
set x1 0
set x2 [expr {$x1 + [half_width diode] + 1.5 + [half_width cascode]}]
set x3 [expr {$x2 + [half_width cascode] + 0.8 + [half_width stage]}]
place diode $x1 0
place cascode $x2 0
place stage $x3 0
foreach name {diode cascode stage} {
    set left($name) [expr {$::dev($name,x) - [half_width $name]}]
    set right($name) [expr {$::dev($name,x) + [half_width $name]}]
}

# rails across the fingers: vin and vss on top, g in the middle, s below
set y [expr {min($w1, $w2, $w3) / 2.0 - 0.65}]
rect metal2 [expr {$left(diode) - 0.2}] [expr {$y - 0.35}] [expr {$right(diode) + 0.2}] [expr {$y + 0.35}]
rect metal2 [expr {$left(cascode) - 0.2}] [expr {$y - 0.35}] [expr {$right(stage) + 0.2}] [expr {$y + 0.35}]
set odd2 [expr {$nf2 % 2 ? $nf2 : $nf2 - 1}]
set odd3 [expr {$nf3 % 2 ? $nf3 : $nf3 - 1}]
rect metal2 [expr {[strip diode 1] - 0.2}] -0.35 [expr {[strip cascode $odd2] + 0.2}] 0.35
rect metal2 [expr {[strip cascode 0] - 0.2}] [expr {-$y - 0.35}] [expr {[strip stage $odd3] + 0.2}] [expr {-$y + 0.35}]

foreach name {diode cascode stage} {
    via1 $left($name) $y
    via1 $right($name) $y
}
for {set i 0} {$i <= $nf1} {incr i} {
    via1 [strip diode $i] [expr {$i % 2 ? 0 : $y}]
}
for {set i 0} {$i <= $nf2} {incr i} {
    via1 [strip cascode $i] [expr {$i % 2 ? 0 : -$y}]
}
for {set i 0} {$i <= $nf3} {incr i} {
    via1 [strip stage $i] [expr {$i % 2 ? -$y : $y}]
}

# diode gate bars tied to its drain strips
set pad [expr {$w1 / 2.0 + 0.32}]
foreach side {1 -1} {
    rect metal1 [expr {[finger diode 0] - 0.145}] [expr {$side * $pad - 0.13}] [expr {[finger diode [expr {$nf1 - 1}]] + 0.145}] [expr {$side * $pad + 0.13}]
    for {set i 1} {$i < $nf1} {incr i 2} {
        set x [strip diode $i]
        rect metal1 [expr {$x - 0.115}] [expr {min($side * ($w1 / 2.0 - 0.1), $side * $pad)}] [expr {$x + 0.115}] [expr {max($side * ($w1 / 2.0 - 0.1), $side * $pad)}]
    }
}

# cascode gate bars joined over the device on metal3
set pad [expr {$w2 / 2.0 + 0.275}]
foreach side {1 -1} {
    set yb [expr {$side * $pad}]
    rect metal1 [expr {[finger cascode 0] - 0.145}] [expr {$yb - 0.13}] [expr {[finger cascode [expr {$nf2 - 1}]] + 0.145}] [expr {$yb + 0.13}]
    rect metal2 [expr {[finger cascode 0] - 0.145}] [expr {$yb - 0.18}] [expr {[finger cascode [expr {$nf2 - 1}]] + 0.145}] [expr {$yb + 0.18}]
    via1 [finger cascode 1] $yb x
    via1 [finger cascode [expr {$nf2 - 2}]] $yb x
    via2 $x2 $yb
}
rect metal3 [expr {$x2 - 0.2}] [expr {-$pad - 0.165}] [expr {$x2 + 0.2}] [expr {$pad + 0.165}]

# stage gate from its top contacts only, the bottom ones join through the poly
set pad [expr {$w3 / 2.0 + 0.275}]
rect metal1 [expr {[finger stage 0] - 0.23}] [expr {$pad - 0.13}] [expr {[finger stage [expr {$nf3 - 1}]] + 0.23}] [expr {$pad + 0.13}]
rect metal2 [expr {[finger stage 0] - 0.23}] [expr {$pad - 0.18}] [expr {[finger stage [expr {$nf3 - 1}]] + 0.23}] [expr {$pad + 0.18}]
for {set j 1} {$j < $nf3 - 1} {incr j 2} {
    via1 [finger stage $j] $pad x
}

pin vin metal2 [expr {$x1 + 0.24}] [expr {$y + 0.25}]
pin vss metal2 [expr {$x3 + 0.24}] [expr {$y + 0.25}]
pin g metal2 [expr {$x1 + 0.24}] -0.25
pin ncas metal3 $x2 0
pin a metal2 $x3 $pad

finish gate_driver
