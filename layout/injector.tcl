source [file join [file dirname [info script]] common.tcl]
new_cell injector

# Md, Mdc, Mi and the Mr units as two-finger units of W = 8 around a shared drain, each unit
# named by its drain. Md is at the centre and the others are mirrored about it, so that all
# share one centroid, with the Mr units spread among the Mdc units.
set diodes 17
set near [expr {$diodes / 2}]
set half {}
for {set k 0} {$k < 8} {incr k} {
    lappend half xc xi xc
    for {set r [expr {$k * $near / 8}]} {$r < ($k + 1) * $near / 8} {incr r} {
        lappend half rc
    }
}

# an odd count leaves one Mr unit beside Md, off the centroid by 1/diodes of a unit
set units [concat $half xd [lrepeat [expr {$diodes % 2}] rc] [lreverse $half]]
set nf [expr {2 * [llength $units] + 2}]

device array sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 1 nf $nf guard 1 viagl 100 viagr 100
device cascodes sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5 nf 39 guard 1 viagl 100 viagr 100
device outputs sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.5 nf 24 guard 1 viagl 100 viagr 100
device follower sky130::sky130_fd_pr__pfet_01v8 w 2.4 l 6 nf 1 guard 1 viagl 100 viagr 100
device lead sky130::sky130_fd_pr__cap_mim_m3_1 w 38 l 38 wmax 38 lmax 38
device damper sky130::sky130_fd_pr__res_high_po_0p35 l 8

# substrate rings 0.8 um apart, joined on metal1
set yb [expr {-[half_height array] - 0.8 - [half_height cascodes]}]
place array [half_width array] 0
place cascodes [half_width cascodes] $yb
set xo [expr {2 * [half_width cascodes] + 0.8 + [half_width outputs]}]
place outputs $xo $yb
set xf [expr {$xo + [half_width outputs] + 1.5 + [half_width follower]}]
set yf [expr {$yb - 2.4}]
place follower $xf $yf
set xc [expr {$xf + [half_width follower] + 2.5 + [half_width lead]}]
set yc [expr {$yb + 5 - [half_height lead]}]
place lead $xc $yc
set xr [expr {$xc + [half_width lead] + 2.5}]
place damper $xr $yc

# array rails: vss, xc, xi, rc and xd across the fingers, the gate rails z and ro above
set alft 0
set argt [expr {2 * [half_width array]}]
set pad 4.275
rect metal2 [expr {$alft - 0.2}] 2.65 [expr {$argt + 0.2}] 3.35
foreach net {xc xi xd} y {1 -1 -3} {
    set rail($net) $y
    rect metal2 [expr {[strip array 2] - 0.2}] [expr {$y - 0.35}] [expr {max([strip array [expr {$nf - 2}]], $xr + 1.5) + 0.2}] [expr {$y + 0.35}]
}
set rail(rc) -2
rect metal2 [expr {[strip array 2] - 0.2}] -2.35 [expr {[strip array [expr {$nf - 2}]] + 0.2}] -1.65
set gate(xd) z
set gate(xi) z
set gate(xc) ro
set gate(rc) ro
set top(z) [expr {$pad + 1.08}]
set top(ro) [expr {$pad + 1.68}]
foreach net {z ro} {
    rect metal2 [expr {[finger array 1] - 0.2}] [expr {$top($net) - 0.18}] [expr {[finger array [expr {$nf - 2}]] + 0.2}] [expr {$top($net) + 0.18}]
}

via1 $alft 3
via1 $argt 3
for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == $nf} {
        via1 [strip array $i] 3
    }
}
for {set k 0} {$k < [llength $units]} {incr k} {
    set net [lindex $units $k]
    via1 [strip array [expr {2 * $k + 2}]] $rail($net)
    foreach j [list [expr {2 * $k + 1}] [expr {2 * $k + 2}]] {
        set x [finger array $j]
        set y $top($gate($net))
        rect metal1 [expr {$x - 0.13}] [expr {$pad - 0.115}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        via1 $x $y
    }
}

# dummy gates tied to their end strips
rect metal1 [expr {[strip array 0] - 0.115}] 3.9 [expr {[finger array 0] + 0.2}] [expr {$pad + 0.115}]
rect metal1 [expr {[finger array [expr {$nf - 1}]] - 0.2}] 3.9 [expr {[strip array $nf] + 0.115}] [expr {$pad + 0.115}]

# substrate rings of the three rows joined
set yjoin [expr {-[half_height array] - 0.4}]
for {set x 4} {$x < 2 * [half_width cascodes] + 2 * [half_width outputs]} {incr x 8} {
    rect locali [expr {$x - 0.5}] [expr {$yjoin - 0.45}] [expr {$x + 0.5}] [expr {$yjoin + 0.45}]
}
rect locali [expr {2 * [half_width cascodes] - 0.1}] [expr {$yb - 1}] [expr {2 * [half_width cascodes] + 0.9}] [expr {$yb + 1}]

# cascode rows: sn, xc, xd and z rails on the first, vout and xi on the second
set rows(sn) [expr {$yb + 3}]
set rows(xc) [expr {$yb + 1}]
set rows(xd) [expr {$yb - 1}]
set rows(z) [expr {$yb - 3}]
set rows(vout) [expr {$yb + 3}]
set rows(xi) [expr {$yb + 1}]
rect metal2 [expr {[strip cascodes 0] - 0.2}] [expr {$rows(sn) - 0.35}] [expr {[strip cascodes 38] + 0.2}] [expr {$rows(sn) + 0.35}]
rect metal2 [expr {[strip cascodes 1] - 0.2}] [expr {$rows(xc) - 0.35}] [expr {[strip cascodes 31] + 0.2}] [expr {$rows(xc) + 0.35}]
rect metal2 [expr {[strip cascodes 32] - 0.2}] [expr {$rows(xd) - 0.35}] [expr {[strip cascodes 34] + 0.2}] [expr {$rows(xd) + 0.35}]
rect metal2 [expr {[strip cascodes 35] - 0.2}] [expr {$rows(z) - 0.35}] [expr {[strip follower 0] + 0.2}] [expr {$rows(z) + 0.35}]
rect metal2 [expr {[strip outputs 0] - 0.2}] [expr {$rows(vout) - 0.35}] [expr {[strip outputs 24] + 0.9}] [expr {$rows(vout) + 0.35}]
rect metal2 [expr {[strip outputs 1] - 0.2}] [expr {$rows(xi) - 0.35}] [expr {[strip outputs 23] + 0.2}] [expr {$rows(xi) + 0.35}]
for {set i 0} {$i <= 39} {incr i} {
    if {$i % 2 == 0} {
        via1 [strip cascodes $i] $rows(sn)
    } elseif {$i < 32} {
        via1 [strip cascodes $i] $rows(xc)
    } elseif {$i == 33} {
        via1 [strip cascodes $i] $rows(xd)
    } else {
        via1 [strip cascodes $i] $rows(z)
    }
}
for {set i 0} {$i <= 24} {incr i} {
    via1 [strip outputs $i] [expr {$i % 2 ? $rows(xi) : $rows(vout)}]
}

# cascode gates: vbc on the dc sink cascodes, vb on the rest
set ypad [expr {$yb + $pad}]
foreach {name first last} {cascodes 0 31 cascodes 32 38 outputs 0 23} {
    rect metal1 [expr {[finger $name $first] - 0.23}] [expr {$ypad - 0.13}] [expr {[finger $name $last] + 0.23}] [expr {$ypad + 0.13}]
    for {set j [expr {$first + 1}]} {$j < $last} {incr j 4} {
        via1 [finger $name $j] $ypad x
    }
}
rect metal2 [expr {[finger cascodes 0] - 0.23}] [expr {$ypad - 0.18}] [expr {[finger cascodes 31] + 0.23}] [expr {$ypad + 0.18}]
rect metal2 [expr {[finger cascodes 32] - 0.23}] [expr {$ypad - 0.18}] [expr {[finger outputs 23] + 0.23}] [expr {$ypad + 0.18}]

# joins between the rows on metal3
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.24}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.24}]
}
riser [finger cascodes 16] $rail(xc) $rows(xc)
riser [finger cascodes 8] $rail(xc) $rows(xc)
riser [finger cascodes 24] $rail(xc) $rows(xc)
riser [finger cascodes 33] $rail(xd) $rows(xd)
riser [finger outputs 6] $rail(xi) $rows(xi)
riser [finger outputs 16] $rail(xi) $rows(xi)
riser [finger cascodes 36] $top(z) $rows(z)

# follower: drain on z, source and well ring on vin, gate on pbias
set yvin [expr {$yf + 0.6}]
rect metal2 [expr {$xf - [half_width follower] - 0.2}] [expr {$yvin - 0.25}] [expr {$xf + [half_width follower] + 0.2}] [expr {$yvin + 0.25}]
via1 [expr {$xf - [half_width follower]}] $yvin
via1 [expr {$xf + [half_width follower]}] $yvin
via1 [strip follower 0] $rows(z)
via1 [strip follower 1] $yvin
set ygate [expr {$yf + 1.52}]
via1 $xf $ygate x
rect metal2 [expr {$xf - 0.5}] [expr {$ygate - 0.18}] [expr {$xf + 0.5}] [expr {$ygate + 0.18}]

# lead network: vout on the bottom plate, xl from the top plate over the capacitor to the damper
rect metal3 [expr {[strip outputs 24] + 0.5}] [expr {$rows(vout) - 0.3}] $xc [expr {$rows(vout) + 0.3}]
via2 [expr {[strip outputs 24] + 0.7}] $rows(vout)
set ytop [expr {$yc + [half_height lead] + 1}]
set yrt [expr {$yc + 5}]
rect metal4 [expr {$xc - 0.5}] $yc [expr {$xc + 0.5}] [expr {$ytop + 0.5}]
rect metal4 [expr {$xc - 0.5}] [expr {$ytop - 0.5}] [expr {$xr + 0.5}] [expr {$ytop + 0.5}]
rect metal4 [expr {$xr - 0.5}] $yrt [expr {$xr + 0.5}] [expr {$ytop + 0.5}]
stack $xr $yrt 4
stack $xr [expr {$yc - 5}]
rect metal3 [expr {$xr - 0.2}] [expr {$yc - 5.3}] [expr {$xr + 1.7}] [expr {$yc - 4.7}]
via2 [expr {$xr + 1.5}] $rail(xd)
rect metal3 [expr {$xr + 1.3}] [expr {$yc - 5.3}] [expr {$xr + 1.7}] [expr {$rail(xd) + 0.24}]

pin vin metal2 [expr {[strip follower 1] + 0.4}] $yvin
pin vss metal2 [expr {[strip array 2]}] 3.2
pin vout metal2 [expr {[strip outputs 12]}] [expr {$rows(vout) + 0.25}]
pin sn metal2 [expr {[finger cascodes 10]}] $rows(sn)
pin z metal2 [expr {[finger array 10]}] $top(z)
pin ro metal2 [expr {[finger array 10]}] $top(ro)
pin rc metal2 [expr {[strip array 2] + 0.5}] $rail(rc)
pin vb metal2 [expr {[finger cascodes 35]}] $ypad
pin vbc metal2 [expr {[finger cascodes 10]}] $ypad
pin pbias metal2 [expr {$xf + 0.3}] $ygate

finish injector
