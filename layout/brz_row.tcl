# Brinz row slice: the read, write and nullify line drivers of one word
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/brz_row.tcl

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] shapes.tcl]
enter_layout_folder

# The column writes its cells to the same folder, so only this script's own go.
file delete -force brz_row.mag brz_row.gds

# diffusion contacts at x, one for each y, on a li strap from y1 to y2
proc strap {type x ys y1 y2} {
    foreach y $ys {
        cut $type $x $y
    }
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Slice frame
# The bit cell's frame: VGND on y = 0, VPWR on y = H, the array's column 0
# from x = 0. Word lines leave at the cell's own line heights.
set H 4.98
set yRWL1 0.525
set yRWL0 0.905
set yNL   2.275
set hNL   0.07
set yWWL  3.40

# nfet strip, pfet strip, gate contacts between them, the NAND output above
# those, and two met1 rows for the input stubs
set yN    0.48
set yP    2.35
set yGate 1.80
set ySel  2.22
set yLow  1.34
set yHigh 1.80
set hStub 0.16

# contact heights: nfets, NAND pfets, inverter pfets
# The VPWR contacts beside the sel_n li start higher to keep 0.17 of li from it.
set nCuts {0.64 0.98 1.32}
set yNandCut [expr {$yP + 0.325}]
set pCuts {2.53 2.87 3.21 3.55 3.89}
set pCutsHigh {2.70 3.04 3.38 3.72}

# driver origins: the first diffusion contact of each, gates every 0.7
set xRead0   -4.55
set xRead1   [expr {$xRead0 - 0.7}]
set xWrite   [expr {$xRead1 - 7.0}]
set xNullify [expr {$xWrite - 3.5}]
set xLeft    [expr {$xNullify - 0.35}]

load brz_row -silent

# Word line driver
# NAND3 then the inverter, on one nfet and one pfet strip, s = -1 drawn mirrored:
#   nfets: sel_n | EN | PB | PA | VGND | out | WL | out | VGND
#   pfets: sel_n | EN | VPWR | PB | sel_n | PA | VPWR | out | WL | out | VPWR
proc wordline_driver {x0 s} {
    global yN yP yGate ySel yLow H nCuts yNandCut pCuts pCutsHigh
    for {set k 0} {$k <= 10} {incr k} {
        set c($k) [expr {$x0 + $s * 0.35 * $k}]
    }
    set e [expr {$s * 0.145}]
    set d [expr {$s * 0.085}]
    set yNand [expr {$yP + 0.65}]
    set yInv  [expr {$yP + 1.75}]

    # diffusion
    rect ndiff [expr {$c(0) - $e}] $yN [expr {$c(10) + $e}] [expr {$yN + 1.0}]
    rect pdiff [expr {$c(0) - $e}] $yP $c(6) $yNand
    rect pdiff [expr {$c(6) - $e}] $yP [expr {$c(10) + $e}] $yInv

    # NAND gates EN, PB, PA
    foreach k {1 3 5} {
        rect poly [expr {$c($k) - 0.075}] [expr {$yN - 0.13}] [expr {$c($k) + 0.075}] [expr {$yNand + 0.13}]
        pcon $c($k) $yGate
    }
    rect li [expr {$c(3) - 0.085}] [expr {$yLow - 0.085}] [expr {$c(3) + 0.085}] $yGate

    # inverter gates, two fingers joined between the strips
    foreach k {7 9} {
        rect poly [expr {$c($k) - 0.075}] [expr {$yN - 0.13}] [expr {$c($k) + 0.075}] [expr {$yInv + 0.13}]
        rect pfethvt [expr {$c($k) - 0.075}] $yP [expr {$c($k) + 0.075}] $yInv
    }
    rect poly $c(7) [expr {$yGate - 0.075}] $c(9) [expr {$yGate + 0.075}]
    pcon $c(7) $yGate

    # sel_n: both strips and the inverter gate
    strap ndc $c(0) $nCuts 0.475 [expr {$yNandCut + 0.165}]
    cut pdc $c(0) $yNandCut
    strap pdc $c(4) $yNandCut [expr {$ySel - 0.085}] [expr {$yNandCut + 0.165}]
    rect li [expr {$c(0) - $d}] [expr {$ySel - 0.085}] [expr {$c(7) + $d}] [expr {$ySel + 0.085}]
    rect li [expr {$c(7) - 0.085}] $yGate [expr {$c(7) + 0.085}] $ySel

    # supplies
    strap pdc $c(2) $yNandCut [expr {$yNandCut - 0.165}] $H
    strap pdc $c(6) $pCutsHigh 2.535 $H
    strap pdc $c(10) $pCuts 2.365 $H
    foreach k {6 10} {
        strap ndc $c($k) $nCuts 0 1.485
    }

    # word line, down to 0.44 for the low contact of RWL1
    strap ndc $c(8) $nCuts 0.44 4.055
    foreach y $pCuts {
        cut pdc $c(8) $y
    }
}

wordline_driver $xWrite 1
wordline_driver $xRead1 -1
wordline_driver $xRead0 1

# Nullify driver
# NAND2 then the inverter, all pfets hvt; the pull-down has one finger:
#   nfets: clear_n | NULLIFY | DEAD | VGND | out | NL
#   pfets: VPWR | NULLIFY | clear_n | DEAD | VPWR | out | NL | out | VPWR
for {set k 0} {$k <= 8} {incr k} {
    set n($k) [expr {$xNullify + 0.35 * $k}]
}
set yNand [expr {$yP + 0.65}]
set yInv  [expr {$yP + 1.5}]

rect ndiff [expr {$n(0) - 0.145}] $yN [expr {$n(4) + 0.145}] [expr {$yN + 0.84}]
rect ndiff [expr {$n(4) - 0.145}] $yN [expr {$n(6) + 0.145}] [expr {$yN + 0.5}]
rect pdiff [expr {$n(0) - 0.145}] $yP $n(4) $yNand
rect pdiff [expr {$n(4) - 0.145}] $yP [expr {$n(8) + 0.145}] $yInv

foreach k {1 3} {
    rect poly [expr {$n($k) - 0.075}] [expr {$yN - 0.13}] [expr {$n($k) + 0.075}] [expr {$yNand + 0.13}]
    rect pfethvt [expr {$n($k) - 0.075}] $yP [expr {$n($k) + 0.075}] $yNand
    pcon $n($k) $yGate
}
rect li [expr {$n(3) - 0.085}] [expr {$yLow - 0.085}] [expr {$n(3) + 0.085}] $yGate

rect poly [expr {$n(5) - 0.075}] [expr {$yN - 0.13}] [expr {$n(5) + 0.075}] [expr {$yInv + 0.13}]
rect poly [expr {$n(7) - 0.075}] [expr {$yGate - 0.075}] [expr {$n(7) + 0.075}] [expr {$yInv + 0.13}]
rect poly $n(5) [expr {$yGate - 0.075}] $n(7) [expr {$yGate + 0.075}]
foreach k {5 7} {
    rect pfethvt [expr {$n($k) - 0.075}] $yP [expr {$n($k) + 0.075}] $yInv
}
pcon $n(5) $yGate

# clear_n
strap ndc $n(0) {0.73 1.07} 0.565 [expr {$ySel + 0.085}]
strap pdc $n(2) $yNandCut [expr {$ySel - 0.085}] [expr {$yNandCut + 0.165}]
rect li [expr {$n(0) - 0.085}] [expr {$ySel - 0.085}] [expr {$n(5) + 0.085}] [expr {$ySel + 0.085}]
rect li [expr {$n(5) - 0.085}] $yGate [expr {$n(5) + 0.085}] $ySel

# supplies
strap pdc $n(0) $yNandCut [expr {$yNandCut - 0.165}] $H
strap pdc $n(4) [lrange $pCutsHigh 0 2] 2.535 $H
strap pdc $n(8) [lrange $pCuts 0 3] 2.365 $H
strap ndc $n(4) {0.73 1.07} 0 1.235

# NL
strap ndc $n(6) 0.73 0.565 3.715
foreach y [lrange $pCuts 0 3] {
    cut pdc $n(6) $y
}

# Rails
# VGND as the bit cell draws it. The nsd tap stops 0.18 short of either
# side, as the cell's does, so that it keeps 0.36 from the next tap.
rect psd $xLeft -0.205 0 0.205
rect li $xLeft -0.085 0 0.085
rect m1 $xLeft -0.17 0 0.17
rect nwell $xLeft 2.0 0 [expr {$H + 0.385}]
rect nsd [expr {$xLeft + 0.18}] [expr {$H - 0.205}] -0.18 [expr {$H + 0.205}]
rect li $xLeft [expr {$H - 0.085}] 0 [expr {$H + 0.085}]
rect m1 $xLeft [expr {$H - 0.17}] 0 [expr {$H + 0.17}]

# The cuts keep 0.5 from x = 0, clear of the bit cell's VGND mcon there.
for {set x -0.6} {$x > $xLeft + 0.3} {set x [expr {$x - 0.7}]} {
    cut psc $x 0
    cut mcon $x 0
    cut nsc $x $H
    cut mcon $x $H
}

# Word lines
# Each leaves its driver at the height it has in the bit cell, so none jogs.
set xWWL  [expr {$xWrite + 2.8}]
set xRWL1 [expr {$xRead1 - 2.8}]
set xRWL0 [expr {$xRead0 + 2.8}]
set xNL   $n(6)
foreach {x y} [list $xWWL $yWWL $xRWL1 $yRWL1 $xRWL0 $yRWL0] {
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.12}] 0 [expr {$y + 0.12}]
}
cut mcon $xNL $yNL
rect m1 [expr {$xNL - 0.145}] [expr {$yNL - 0.115}] [expr {$xNL + 0.145}] [expr {$yNL + 0.115}]
rect m1 [expr {$xNL - 0.145}] [expr {$yNL - $hNL}] 0 [expr {$yNL + $hNL}]

# Ports, labelled on metal in the order of the schematic subcircuit

# Input stubs
# The met2 tracks above cross the whole slice and each drops a via1 on one
# stub, so no two stubs overlap in x, and a PA or PB stub is 1.6 long for four
# tracks at 0.4. WR_EN, RD_EN and PA_R0 join their gates beyond the label.
proc stub {name x1 x2 y} {
    global hStub
    port_label $name m1 $x1 [expr {$y - $hStub}] $x2 [expr {$y + $hStub}]
}
proc joint {x1 x2 y} {
    global hStub
    rect m1 $x1 [expr {$y - $hStub}] $x2 [expr {$y + $hStub}]
}

set wEN  [expr {$xWrite + 0.35}]
set wPB  [expr {$xWrite + 1.05}]
set wPA  [expr {$xWrite + 1.75}]
set r1EN [expr {$xRead1 - 0.35}]
set r1PB [expr {$xRead1 - 1.05}]
set r1PA [expr {$xRead1 - 1.75}]
set r0EN [expr {$xRead0 + 0.35}]
set r0PB [expr {$xRead0 + 1.05}]
set r0PA [expr {$xRead0 + 1.75}]

foreach {x y} [list $n(1) $yHigh $n(3) $yLow $wEN $yHigh $wPB $yLow $wPA $yHigh \
        $r1EN $yHigh $r1PB $yLow $r1PA $yHigh $r0EN $yHigh $r0PB $yLow $r0PA $yHigh] {
    cut mcon $x $y
}
joint [expr {$wEN - 0.89}] [expr {$wEN + 0.145}] $yHigh
joint [expr {$r1EN - 0.145}] [expr {$r0EN + 0.145}] $yHigh
joint [expr {$r0PA - 0.145}] [expr {$r0PA + 0.895}] $yHigh

stub PA_R0 [expr {$r0PA + 0.895}] [expr {$r0PA + 2.495}] $yHigh
stub PB_R0 [expr {$r0PB - 0.145}] [expr {$r0PB + 1.455}] $yLow
stub PA_R1 [expr {$r1PA - 1.455}] [expr {$r1PA + 0.145}] $yHigh
stub PB_R1 [expr {$r1PB - 0.15}] [expr {$r1PB + 1.45}] $yLow
stub PA_W [expr {$wPA - 0.145}] [expr {$wPA + 1.455}] $yHigh
stub PB_W [expr {$wPB - 1.45}] [expr {$wPB + 0.15}] $yLow
stub RD_EN [expr {$r0EN - 0.51}] [expr {$r0EN + 0.145}] $yHigh
stub WR_EN [expr {$wEN - 1.29}] [expr {$wEN - 0.89}] $yHigh

# DEAD from the slice's left side
rect m1 $xLeft [expr {$yLow - $hStub}] [expr {$n(3) + 0.145}] [expr {$yLow + $hStub}]
port_label DEAD m1 $xLeft [expr {$yLow - $hStub}] [expr {$xLeft + 0.3}] [expr {$yLow + $hStub}]
stub NULLIFY [expr {$n(1) - 0.145}] [expr {$n(1) + 0.455}] $yHigh

# outputs and supplies at the right side
foreach {name y half} [list RWL0 $yRWL0 0.12 RWL1 $yRWL1 0.12 WWL $yWWL 0.12 NL $yNL $hNL \
        VPWR $H 0.17 VGND 0 0.17] {
    port_label $name m1 -0.3 [expr {$y - $half}] 0 [expr {$y + $half}]
}

select top cell
save brz_row

gds write brz_row.gds
puts "brz_row: [llength $ports] ports, [box width] x [box height] internal units"
quit -noprompt
