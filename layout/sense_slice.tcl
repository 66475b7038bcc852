source [file join [file dirname [info script]] common.tcl]
new_cell sense_slice

# finger width
set w 4

# pass, sense and replica pairs around a shared drain, common centroid, one dummy finger at each end
set pairs {pass sense replica sense pass pass sense replica sense pass pass sense replica sense pass}
set nf [expr {2 * [llength $pairs] + 2}]
set px 0
device pair sky130::sky130_fd_pr__pfet_01v8 w $w l 0.15 nf $nf guard 1 viagl 100 viagr 100
place pair $px 0

# drain cascode in a well of its own on sx, 1.27 um of well spacing between the rings
set cnf 36
device cascode sky130::sky130_fd_pr__pfet_01v8 w $w l 0.15 nf $cnf guard 1 viagl 100 viagr 100
set cx [expr {$px + [half_width pair] + 2.07 + [half_width cascode]}]
place cascode $cx 0

# replica cascode in a third well on rx, beyond the joined gate bars of the first
set rnf 18
device rcascode sky130::sky130_fd_pr__pfet_01v8 w $w l 0.15 nf $rnf guard 1 viagl 100 viagr 100
set rcx [expr {$cx + [half_width cascode] + 0.9 + 2.07 + [half_width rcascode]}]
place rcascode $rcx 0

# rails across the fingers
set ytop [expr {$w / 2.0 - 0.65}]
set ybot [expr {-$ytop}]
set pad [expr {$w / 2.0 + 0.32}]
set pleft [expr {$px - [half_width pair]}]
set pright [expr {$px + [half_width pair]}]
set cleft [expr {$cx - [half_width cascode]}]
set cright [expr {$cx + [half_width cascode]}]
set rleft [expr {$rcx - [half_width rcascode]}]
set rright [expr {$rcx + [half_width rcascode]}]
rect metal2 [expr {$pleft - 0.2}] [expr {$ytop - 0.35}] [expr {$pright + 0.2}] [expr {$ytop + 0.35}]
rect metal2 [expr {[strip pair 2] - 0.2}] -0.35 [expr {[strip pair [expr {$nf - 2}]] + 0.2}] 0.35
rect metal2 [expr {[strip pair 2] - 0.2}] [expr {$ybot - 0.35}] [expr {$cright + 0.2}] [expr {$ybot + 0.35}]
rect metal2 [expr {[strip cascode 1] - 0.2}] [expr {$ytop - 0.35}] [expr {[strip cascode [expr {$cnf - 1}]] + 0.2}] [expr {$ytop + 0.35}]
rect metal2 [expr {$rleft - 0.2}] [expr {$ybot - 0.35}] [expr {$rright + 0.2}] [expr {$ybot + 0.35}]
rect metal2 [expr {[strip rcascode 1] - 0.2}] [expr {$ytop - 0.35}] [expr {[strip rcascode [expr {$rnf - 1}]] + 0.2}] [expr {$ytop + 0.35}]

# replica drains rise to a metal3 rail between the vout and vin rails, which runs to the replica cascode
set yrx [expr {$ytop / 2.0}]
rect metal3 [expr {[strip pair 2] - 0.2}] [expr {$yrx - 0.2}] [expr {$rleft + 1.2}] [expr {$yrx + 0.2}]
rect metal3 [expr {$rleft + 0.8}] [expr {$ybot - 0.2}] [expr {$rleft + 1.2}] [expr {$yrx + 0.2}]
via2 [expr {$rleft + 1.0}] $ybot

# source strips and the well ring on vin
via1 $pleft $ytop
via1 $pright $ytop
for {set i 0} {$i <= $nf} {incr i} {
    if {$i % 2 == 1 || $i == 0 || $i == $nf} {
        via1 [strip pair $i] $ytop
    }
}

# drains of the pairs
set gate_net {}
for {set k 0} {$k < [llength $pairs]} {incr k} {
    set x [strip pair [expr {2 * $k + 2}]]
    if {[lindex $pairs $k] eq "pass"} {
        via1 $x 0
        lappend gate_net g g
    } elseif {[lindex $pairs $k] eq "sense"} {
        via1 $x $ybot
        lappend gate_net gf gf
    } else {
        via1 $x $yrx
        via2 $x $yrx
        rect metal2 [expr {$x - 0.2}] [expr {$yrx - 0.16}] [expr {$x + 0.2}] [expr {$yrx + 0.16}]
        lappend gate_net gf gf
    }
}

# gate rails, g inside gf, above and below the fingers
foreach side {1 -1} {
    set yg [expr {$side * ($pad + 1.08)}]
    set yf [expr {$side * ($pad + 1.68)}]
    rect metal2 [expr {$pleft - 1.46}] [expr {$yg - 0.18}] [expr {[strip pair [expr {$nf - 1}]] + 0.2}] [expr {$yg + 0.18}]
    rect metal2 [expr {$pleft - 2.1}] [expr {$yf - 0.18}] [expr {[strip pair [expr {$nf - 1}]] + 0.2}] [expr {$yf + 0.18}]
    via2 [expr {$pleft - 1.9}] $yf
}
rect metal2 [expr {$pleft - 1.46}] [expr {-$pad - 1.26}] [expr {$pleft - 1.1}] [expr {$pad + 1.26}]
rect metal3 [expr {$pleft - 2.05}] [expr {-$pad - 1.83}] [expr {$pleft - 1.75}] [expr {$pad + 1.83}]

# the poly contacts alternate, odd fingers on top
for {set j 1} {$j < $nf - 1} {incr j} {
    set x [finger pair $j]
    set side [expr {$j % 2 ? 1 : -1}]
    set net [lindex $gate_net [expr {$j - 1}]]
    set yrail [expr {$side * ($pad + ($net eq "g" ? 1.08 : 1.68))}]
    set yend [expr {$yrail + $side * 0.18}]
    rect metal1 [expr {$x - 0.13}] [expr {min($side * ($pad - 0.115), $yend)}] [expr {$x + 0.13}] [expr {max($side * ($pad - 0.115), $yend)}]
    via1 $x $yrail
}

# dummy gates tied to their end strips
set x0 [strip pair 0]
rect metal1 [expr {$x0 - 0.115}] [expr {-$pad - 0.115}] [expr {[strip pair 1] + 0.115}] [expr {-$w / 2.0 + 0.1}]
set xn [strip pair $nf]
rect metal1 [expr {[strip pair [expr {$nf - 1}]] - 0.115}] [expr {$w / 2.0 - 0.1}] [expr {$xn + 0.115}] [expr {$pad + 0.115}]

# cascode: sources and the well ring on sx, drains on so
via1 $cleft $ybot
via1 $cright $ybot
for {set i 0} {$i <= $cnf} {incr i} {
    via1 [strip cascode $i] [expr {$i % 2 ? $ytop : $ybot}]
}

# cascode gate bars joined on the right
foreach side {1 -1} {
    set y [expr {$side * $pad}]
    rect metal1 [expr {[finger cascode 0] - 0.145}] [expr {$y - 0.13}] [expr {[finger cascode [expr {$cnf - 1}]] + 0.145}] [expr {$y + 0.13}]
    rect metal2 [expr {[finger cascode 0] - 0.145}] [expr {$y - 0.18}] [expr {$cright + 0.9}] [expr {$y + 0.18}]
    for {set j 3} {$j < $cnf} {incr j 6} {
        via1 [finger cascode $j] $y x
    }
}
rect metal2 [expr {$cright + 0.54}] [expr {-$pad - 0.18}] [expr {$cright + 0.9}] [expr {$pad + 0.18}]

# replica cascode: sources and the well ring on rx, drains on ro, gate bars joined on the right
via1 $rleft $ybot
via1 $rright $ybot
for {set i 0} {$i <= $rnf} {incr i} {
    via1 [strip rcascode $i] [expr {$i % 2 ? $ytop : $ybot}]
}
foreach side {1 -1} {
    set y [expr {$side * $pad}]
    rect metal1 [expr {[finger rcascode 0] - 0.145}] [expr {$y - 0.13}] [expr {[finger rcascode [expr {$rnf - 1}]] + 0.145}] [expr {$y + 0.13}]
    rect metal2 [expr {[finger rcascode 0] - 0.145}] [expr {$y - 0.18}] [expr {$rright + 0.9}] [expr {$y + 0.18}]
    for {set j 3} {$j < $rnf} {incr j 6} {
        via1 [finger rcascode $j] $y x
    }
}
rect metal2 [expr {$rright + 0.54}] [expr {-$pad - 0.18}] [expr {$rright + 0.9}] [expr {$pad + 0.18}]

# ports
pin vin metal2 [expr {$pleft + 0.3}] [expr {$ytop + 0.25}]
pin g metal2 [expr {$pleft - 1.28}] 0
pin gf metal3 [expr {$pleft - 1.9}] 0
pin vout metal2 0.24 0.25
pin sx metal2 [expr {$cx + 0.24}] [expr {$ybot - 0.25}]
pin cg metal2 [expr {$cright + 0.72}] 0
pin so metal2 [expr {$cx}] [expr {$ytop + 0.25}]
pin rx metal3 [expr {$rleft + 1.0}] $yrx
pin cr metal2 [expr {$rright + 0.72}] 0
pin ro metal2 [expr {$rcx}] [expr {$ytop + 0.25}]

finish sense_slice
