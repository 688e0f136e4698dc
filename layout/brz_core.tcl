# Brinz core: sixteen drawn columns and sixteen row slices
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/brz_core.tcl
# The column and row scripts must have run first in the same folder.

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] shapes.tcl]
enter_layout_folder
file delete -force brz_core.mag brz_core.gds

# A port label's rect in um, read from the .mag file that the column or row script saved.
# Magic's findlabel moves no box without a window, so the file is read as text.
proc label_rect {cell name} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set per_um 200.0
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "magscale"} {
            set per_um [expr {100.0 * [lindex $line 2] / [lindex $line 1]}]
        }
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            return [lmap value [lrange $line 2 5] {expr {$value / $per_um}}]
        }
    }
    error "$cell.mag has no label $name"
}

# Grid
# Columns at their drawn pitch, the edge VGND tracks shared. The slices sit a gap left of
# the array, and the core draws each word's four lines and both rails across it, so
# that a slice's output is a wire of this script.
set W 5.2
set H 4.98
set HS 4.55
set gap 0.5
set bottom [expr {-2 * $HS}]
set top [expr {16 * $H}]

# slice stubs and outputs, in the slice's own frame
set stubs {}
foreach name {PA_R0 PB_R0 PA_R1 PB_R1 PA_W PB_W RD_EN WR_EN NULLIFY DEAD} {
    dict set stubs $name [label_rect brz_row $name]
}
set lines {}
foreach name {RWL0 RWL1 WWL NL} {
    lassign [label_rect brz_row $name] x1 y1 x2 y2
    dict set lines $name [list $y1 $y2]
}
set column {}
foreach name {WBL WBLB PRE_N CLAMP DOUT0 DOUT1 VPRE VPWR VGND} {
    dict set column $name [label_rect brz_column $name]
}

load brz_core -silent

# a slice's y in the core, word k mirrored as the column's cells are
proc word_y {k y} {
    global H
    return [expr {$k % 2 == 0 ? $k * $H + $y : ($k + 1) * $H - $y}]
}

# ---------------------------------------------------------------------------
# Array
box values 0 0 0 0
for {set c 0} {$c < 16} {incr c} {
    getcell brz_column child 0 0 parent [format %.3fum [expr {$c * $W}]] 0
    identify xcol$c
}

# ---------------------------------------------------------------------------
# Row slices
for {set k 0} {$k < 16} {incr k} {
    if {$k % 2 == 0} {
        getcell brz_row child 0 0 parent [format %.3fum -$gap] [format %.3fum [expr {$k * $H}]]
    } else {
        getcell brz_row v child 0 0 parent [format %.3fum -$gap] [format %.3fum [expr {($k + 1) * $H}]]
    }
    identify xrow$k
}

# word lines across the gap
for {set k 0} {$k < 16} {incr k} {
    foreach name {RWL0 RWL1 WWL NL} {
        lassign [dict get $lines $name] y1 y2
        rect m1 [expr {-$gap - 0.1}] [word_y $k $y1] 0.1 [word_y $k $y2]
    }
}

# rails and the nwell across the gap
for {set k 0} {$k <= 16} {incr k} {
    set y [expr {$k * $H}]
    rect m1 [expr {-$gap - 0.1}] [expr {$y - 0.17}] 0.1 [expr {$y + 0.17}]
    if {$k % 2 == 1} {
        rect nwell [expr {-$gap - 0.1}] [expr {$y - 1.38}] 0.1 [expr {$y + 1.38}]
    }
}

# ---------------------------------------------------------------------------
# Vertical tracks over the slices, one via a slice onto its stub

proc track {x} {
    global bottom top
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$top + 0.2}]
}

set track_x {}
foreach {stub line} {PA_R0 R0_PA PB_R0 R0_PB PA_R1 R1_PA PB_R1 R1_PB PA_W W_PA PB_W W_PB} {
    lassign [dict get $stubs $stub] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$x1 - $gap + 0.2 + $i * 0.4}]
        track $x
        dict set track_x ${line}_$i $x
        for {set k 0} {$k < 16} {incr k} {
            set tap [expr {[string index $stub 1] eq "A" ? $k % 4 : $k / 4}]
            if {$tap == $i} {
                via12 $x [word_y $k $yc]
            }
        }
    }
}
foreach name {RD_EN WR_EN NULLIFY} {
    lassign [dict get $stubs $name] x1 y1 x2 y2
    set x [expr {$x1 - $gap + 0.2}]
    track $x
    dict set track_x $name $x
    for {set k 0} {$k < 16} {incr k} {
        via12 $x [word_y $k [expr {($y1 + $y2) / 2}]]
    }
}

# ---------------------------------------------------------------------------
# Ports, labelled on metal in the order of the subcircuit
foreach line {R0_PA R0_PB R1_PA R1_PB W_PA W_PB} {
    for {set i 0} {$i < 4} {incr i} {
        set x [dict get $track_x ${line}_$i]
        port_label ${line}_$i m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}]
    }
}
foreach name {RD_EN WR_EN NULLIFY} {
    set x [dict get $track_x $name]
    port_label $name m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}]
}
lassign [dict get $stubs DEAD] x1 y1 x2 y2
for {set k 0} {$k < 16} {incr k} {
    port_label DEAD_$k m1 [expr {$x1 - $gap}] [word_y $k $y1] [expr {$x1 - $gap + 0.3}] [word_y $k $y2]
}
foreach name {WBL WBLB} {
    lassign [dict get $column $name] x1 y1 x2 y2
    for {set c 0} {$c < 16} {incr c} {
        port_label ${name}_$c m2 [expr {$x1 + $c * $W}] $y1 [expr {$x2 + $c * $W}] $y2
    }
}
foreach name {PRE_N CLAMP} {
    port_label $name m1 {*}[dict get $column $name]
}
foreach name {DOUT0 DOUT1} {
    lassign [dict get $column $name] x1 y1 x2 y2
    for {set c 0} {$c < 16} {incr c} {
        port_label ${name}_$c m1 [expr {$x1 + $c * $W}] $y1 [expr {$x2 + $c * $W}] $y2
    }
}
foreach name {VPRE VPWR VGND} {
    port_label $name [expr {$name eq "VPRE" ? "m1" : "m2"}] {*}[dict get $column $name]
}

select top cell
save brz_core

gds write brz_core.gds
box values 0 0 1um 1um
set unit [expr {double([lindex [box values] 2])}]
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / $unit}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / $unit}]
puts [format "brz_core: %d ports, %.2f x %.2f um, %.1f um2, %.2f um2 a bit" [llength $ports] \
    $width $height [expr {$width * $height}] [expr {$width * $height / 256}]]
quit -noprompt
