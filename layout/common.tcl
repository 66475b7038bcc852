proc new_cell {name} {
    global out
    set out [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
    file delete -force [file join $out $name]
    file mkdir [file join $out $name]
    cd [file join $out $name]
    cellname rename (UNNAMED) $name
    box values 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 takes its wider metal1 enclosure along y, so it suits the vertical strips
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via_li {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc device {name gencell args} {
    box values 0 0 0 0
    magic::gencell $gencell $name {*}$args
}

# a generated cell is moved so that its guard ring is centred on x, y
proc place {name x y} {
    lassign [instance list abutment $name] llx lly urx ury
    set dx [expr {$x - [magic::i2u [expr {($llx + $urx) / 2.0}]]}]
    set dy [expr {$y - [magic::i2u [expr {($lly + $ury) / 2.0}]]}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

proc half_width {name} {
    lassign [instance list abutment $name] llx lly urx ury
    return [magic::i2u [expr {($urx - $llx) / 2.0}]]
}

# strip i of nf + 1 and finger j of nf, about the device centre
proc strip_x {x0 nf i} {
    return [expr {$x0 + ($i - $nf / 2.0) * $::pitch}]
}

proc finger_x {x0 nf j} {
    return [expr {$x0 + ($j - ($nf - 1) / 2.0) * $::pitch}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc finish {name} {
    select top cell
    writeall force
    gds write [file join .. $name.gds]
    quit -noprompt
}
