proc new_cell {name} {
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

# via1 takes its wider metal1 enclosure along y for the strips, along x on a gate bar
proc via1 {x y {along y}} {
    set ex [expr {$along eq "x" ? 0.16 : 0.13}]
    set ey [expr {$along eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 up to metal3, or metal4 with top 4
proc stack {x y {top 3}} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via1 $x $y
    via2 $x $y
    if {$top == 4} {
        via3 $x $y
    }
}

# the generator spaces fingers by the gate length, at least 0.185 um, rounded up to the 5 nm grid on each side
proc device {name gencell args} {
    box values 0 0 0 0
    magic::gencell $gencell $name {*}$args
    if {[dict exists $args nf]} {
        set ::dev($name,nf) [dict get $args nf]
        set ::dev($name,pitch) [expr {0.01 * ceil(100 * max([dict get $args l], 0.185) - 1e-6) + 0.29}]
    }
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
    set ::dev($name,x) $x
}

proc half_height {name} {
    lassign [instance list abutment $name] llx lly urx ury
    return [magic::i2u [expr {($ury - $lly) / 2.0}]]
}

proc half_width {name} {
    lassign [instance list abutment $name] llx lly urx ury
    return [magic::i2u [expr {($urx - $llx) / 2.0}]]
}

# diffusion strip i and finger j of a placed device
proc strip {name i} {
    return [expr {$::dev($name,x) + ($i - $::dev($name,nf) / 2.0) * $::dev($name,pitch)}]
}

proc finger {name j} {
    return [expr {$::dev($name,x) + ($j - ($::dev($name,nf) - 1) / 2.0) * $::dev($name,pitch)}]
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
