# Drawing helpers shared by the layout scripts

# the build folder, where the scripts read and write their cells
proc enter_layout_folder {} {
    global env
    set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    file mkdir $out
    cd $out
}

proc rect {layer x1 y1 x2 y2} {
    set xl [expr {min($x1, $x2)}] ; set xh [expr {max($x1, $x2)}]
    set yl [expr {min($y1, $y2)}] ; set yh [expr {max($y1, $y2)}]
    box values [format %.3fum $xl] [format %.3fum $yl] [format %.3fum $xh] [format %.3fum $yh]
    paint $layer
}

# a square contact of side s centred on (x, y)
proc cut {layer x y {s 0.17}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# diffusion contact with its li, 0.08 beyond the cut along x or y
proc dcon {type x y {along y}} {
    cut $type $x $y
    if {$along eq "y"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# poly contact with its poly pad and li, 0.08 beyond the cut along y
proc pcon {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# li to a met1 pad, li to met2 through a 0.26 via1, and met1 to met2
proc mcon {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc via {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    cut via1 $x $y 0.26
}
proc via12 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y 0.26
}

# a port labelled on metal, numbered in the order of the subcircuit
set ports {}
proc port_label {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    lappend ports $name
    port make [llength $ports]
}
