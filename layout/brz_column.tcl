# Brinz read column: sixteen bit cells in mirrored pairs over two read senses
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/brz_column.tcl

drc off
snap internal
source [file join [file dirname [file normalize [info script]]] shapes.tcl]
enter_layout_folder

# Magic's load would read the cells of an earlier run, so their files go first.
file delete -force brz_bitcell.mag brz_sense.mag brz_column.mag brz_column.gds

# Column grid
# Vertical met2 tracks, symmetric about the centre so that a sense block
# turned by 180 degrees lands every track on its own net. Each read bit line
# has VGND on both sides: the write bit lines can switch as a read starts.
# The edge tracks are centred on the column's sides and shared with the
# neighbouring columns, whose contacts there overlap these exactly.
set W 5.2
set C [expr {$W / 2.0}]
set H 4.98
set xGND   [list 0 [expr {$C - 1.67}] [expr {$C - 0.4}] [expr {$C + 0.4}] [expr {$C + 1.67}] $W]
set xWBL   [expr {$C - 2.07}]
set xWBLB  [expr {$C + 2.07}]
set xRBL0  [expr {$C - 0.99}]
set xRBL1  [expr {$C + 0.99}]
set xPWR   $C

proc track {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# VGND rail with substrate tap at y, shared with the cell mirrored across it
proc ground_rail {y} {
    global W xGND C
    rect psd 0 [expr {$y - 0.205}] $W [expr {$y + 0.205}]
    rect li -0.085 [expr {$y - 0.085}] [expr {$W + 0.085}] [expr {$y + 0.085}]
    rect m1 -0.13 [expr {$y - 0.17}] [expr {$W + 0.13}] [expr {$y + 0.17}]
    foreach x [list 0.45 [expr {$C - 0.4}] $C [expr {$C + 0.4}] [expr {$W - 0.45}]] {
        cut psc $x $y
    }
    foreach x [concat $xGND $C] {
        cut mcon $x $y
    }
    foreach x $xGND {
        cut via1 $x $y 0.26
    }
}

# ---------------------------------------------------------------------------
# Bit cell
# Read stack strip at the bottom, write pair strip in the middle, pull-ups at
# the top. The cell below is mirrored across y = 0 and shares the VGND rail,
# the cell above across y = H and shares the nwell and VPWR rail.

load brz_bitcell -silent
set c $C

set yRWL1 0.525
set yRWL0 0.905
set yRead 1.39
set yCell 2.90
set yNL   [expr {$yCell - 0.625}]
set hNL   0.07
set yWWL  [expr {$yCell + 0.50}]
set yQB   [expr {$yCell + 0.86}]
set yPull [expr {$yCell + 1.39}]

ground_rail 0

# word lines
# The nullify line is met1 of the least width, since every nullify charges its wire.
foreach y [list $yRWL1 $yRWL0 $yWWL] {
    rect m1 0 [expr {$y - 0.12}] $W [expr {$y + 0.12}]
}
rect m1 0 [expr {$yNL - $hNL}] $W [expr {$yNL + $hNL}]

# read stacks, nfet_01v8_lvt
rect ndiff [expr {$c - 1.135}] [expr {$yRead - 0.21}] [expr {$c + 1.135}] [expr {$yRead + 0.21}]
foreach s {-1 1} {
    set xw [expr {$c + $s * 0.775}]
    set xq [expr {$c + $s * 0.40}]
    rect poly [expr {$xw - 0.075}] [expr {$yRead - 0.21}] [expr {$xw + 0.075}] [expr {$yRead + 0.34}]
    rect poly [expr {$xq - 0.09}] [expr {$yRead - 0.34}] [expr {$xq + 0.09}] [expr {$yRead + 0.21 + 0.13}]
    rect nfetlvt [expr {$xw - 0.075}] [expr {$yRead - 0.21}] [expr {$xw + 0.075}] [expr {$yRead + 0.21}]
    rect nfetlvt [expr {$xq - 0.09}] [expr {$yRead - 0.21}] [expr {$xq + 0.09}] [expr {$yRead + 0.21}]
    dcon ndc [expr {$c + $s * 0.99}] $yRead x
    via [expr {$c + $s * 0.99}] $yRead
}

# word line contacts of the read stacks, pad pulled outward off the stack gates
foreach {s y} [list -1 $yRWL0 1 $yRWL1] {
    set xp [expr {$c + $s * 0.87}]
    rect poly [expr {$c + $s * 0.70}] [expr {$y - 0.135}] [expr {$c + $s * 1.04}] [expr {$y + 0.135}]
    rect poly [expr {$c + $s * 0.70}] [expr {$y - 0.135}] [expr {$c + $s * 0.85}] [expr {$yRead - 0.21}]
    cut pc $xp $y
    rect li [expr {$xp - 0.085}] [expr {$y - 0.165}] [expr {$xp + 0.085}] [expr {$y + 0.165}]
    cut mcon $xp $y
}

# the two lower gates join over the strip, under the discharge gate
rect poly [expr {$c - 0.49}] [expr {$yCell - 1.22}] [expr {$c + 0.49}] [expr {$yCell - 1.07}]

# write pair strip: WBL | WWL | Q | QB | VGND | Q | QB | WWL | WBLB
rect ndiff [expr {$c - 1.67}] [expr {$yCell - 0.21}] [expr {$c + 1.67}] [expr {$yCell + 0.21}]
foreach s {-1 1} {
    set xa [expr {$c + $s * 1.30}]
    rect poly [expr {$xa - 0.075}] [expr {$yCell - 0.34}] [expr {$xa + 0.075}] $yWWL
    pcon $xa $yWWL
    cut mcon $xa $yWWL
    dcon ndc [expr {$c + $s * 1.525}] $yCell x
    cut mcon [expr {$c + $s * 1.515}] $yCell
    rect m1 [expr {$c + $s * 1.645}] [expr {$yCell - 0.18}] [expr {$c + $s * 2.20}] [expr {$yCell + 0.18}]
    rect m1 [expr {$c + $s * 1.645}] [expr {$yCell - 0.18}] [expr {$c + $s * 1.385}] [expr {$yCell + 0.18}]
    cut via1 [expr {$c + $s * 2.07}] $yCell 0.26
    dcon ndc [expr {$c + $s * 0.85}] $yCell
}
dcon ndc $c $yCell

# inverter gates: 0.15 over the nfet, 0.5 over the pfet
# The Q gate runs on down as the lower gate of the port 1 read stack.
# the pull-up of QB is L 0.35 and that of Q L 0.5, as in the schematic
foreach {s half} {-1 0.25 1 0.175} {
    set xg [expr {$c + $s * 0.40}]
    rect poly [expr {$xg - 0.075}] [expr {$yCell - 0.34}] [expr {$xg + 0.075}] [expr {$yCell + 0.34}]
    rect poly [expr {$xg - $half}] [expr {$yCell + 0.34}] [expr {$xg + $half}] [expr {$yPull + 0.34}]
}
rect poly [expr {$c + 0.31}] [expr {$yRead + 0.21}] [expr {$c + 0.49}] [expr {$yCell - 0.34}]

# discharge gate: a branch of the Q diffusion down through the NL poly
rect ndiff [expr {$c - 1.06}] [expr {$yCell - 0.995}] [expr {$c - 0.64}] [expr {$yCell - 0.21}]
rect poly [expr {$c - 1.75}] [expr {$yNL - 0.075}] [expr {$c - 0.51}] [expr {$yNL + 0.075}]
pcon [expr {$c - 1.75}] $yNL
cut mcon [expr {$c - 1.75}] $yNL
rect m1 [expr {$c - 1.895}] [expr {$yNL - 0.115}] [expr {$c - 1.605}] [expr {$yNL + 0.115}]
dcon ndc [expr {$c - 0.85}] [expr {$yCell - 0.85}] x
rect li [expr {$c - 0.935}] [expr {$yCell - 0.935}] [expr {$c + 0.085}] [expr {$yCell - 0.765}]

# VGND spine from the write pair and read stacks to the rail
rect li [expr {$c - 0.085}] 0 [expr {$c + 0.085}] [expr {$yCell + 0.165}]
dcon ndc $c $yRead

# pull-ups
rect pdiff [expr {$c - 1.0}] [expr {$yPull - 0.21}] [expr {$c + 1.0}] [expr {$yPull + 0.21}]
foreach s {-1 0 1} {
    dcon pdc [expr {$c + $s * 0.85}] $yPull
}
rect li [expr {$c - 0.085}] $yPull [expr {$c + 0.085}] $H

# storage nodes and the cross coupling
foreach s {-1 1} {
    rect li [expr {$c + $s * 0.935}] [expr {$yCell - 0.175}] [expr {$c + $s * 0.765}] [expr {$yPull + 0.175}]
}
cut pc [expr {$c + 0.40}] $yWWL
rect li [expr {$c - 0.935}] [expr {$yWWL - 0.085}] [expr {$c + 0.565}] [expr {$yWWL + 0.085}]
cut pc [expr {$c - 0.40}] $yQB
rect li [expr {$c - 0.565}] [expr {$yQB - 0.085}] [expr {$c + 0.935}] [expr {$yQB + 0.085}]

# nwell with its tap and the VPWR rail
rect nwell 0 3.60 $W [expr {$H + 0.385}]
rect nsd 0.18 [expr {$H - 0.205}] [expr {$W - 0.18}] [expr {$H + 0.205}]
rect li 0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]
rect m1 0 [expr {$H - 0.17}] $W [expr {$H + 0.17}]
foreach x [list 0.45 [expr {$C - 0.4}] $C [expr {$C + 0.4}] [expr {$W - 0.45}]] {
    cut nsc $x $H
    cut mcon $x $H
}
cut via1 $xPWR $H 0.26

# bit lines and supply tracks
foreach x [concat $xGND $xPWR $xWBL $xWBLB $xRBL0 $xRBL1] {
    track $x -0.2 [expr {$H + 0.2}]
}

# inner nets, for probes
foreach {name x y} [list Q [expr {$c - 0.85}] $yPull QB [expr {$c + 0.85}] $yPull] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c li
}
save brz_bitcell

# ---------------------------------------------------------------------------
# Read sense
# Drawn with the VGND rail at y = 0 and the VPRE rail at y = HS. Port 0 sits
# in this orientation below port 1, which is the same cell turned by 180
# degrees, so the two share the nwell and VPRE rail between them.
#
#   pfets: VPRE | keeper | RBL | precharge | VPRE   SN | sense | VPWR | drive1 | DOUT_N   VPWR | drive2 | DOUT
#   nfets:               RBL | clamp | VGND         SN | sense | VGND | drive1 | DOUT_N   VGND | drive2 | DOUT

load brz_sense -silent
set HS 4.55
set yClamp 0.525
set yN 0.80
set yP 2.27
set yGateRBL 1.52
set yGates 1.95
set yPre 3.59
set yPwr 4.05
set xR $xRBL0

ground_rail 0
foreach y [list $yClamp $yPre] {
    rect m1 0 [expr {$y - 0.12}] $W [expr {$y + 0.12}]
}
rect m1 0 [expr {$yPwr - 0.16}] $W [expr {$yPwr + 0.16}]
rect m1 0 [expr {$HS - 0.2}] $W [expr {$HS + 0.2}]

# x of the gates and contacts
set xKeepL 0.935 ; set xKeepR 1.435
set xPreL  1.76  ; set xPreR  1.91
set xVpreA 0.79  ; set xVpreB 2.06
set xSN    2.645 ; set xSenseL 2.89 ; set xMid 3.205 ; set xDrive1L 3.365 ; set xDN 3.785
set xSupply 4.345 ; set xDrive2L 4.495 ; set xOut 4.795

# nfets, bottoms aligned at yN
set cN [expr {$yN + 0.21}]
rect ndiff 1.465 $yN 2.205 [expr {$yN + 0.42}]
rect ndiff 2.50 $yN 3.93 [expr {$yN + 0.42}]
rect ndiff 4.20 $yN 4.94 [expr {$yN + 0.64}]
dcon ndc $xR $cN x
via $xR $cN
dcon ndc $xVpreB $cN
dcon ndc $xSN $cN
dcon ndc $xMid $cN
dcon ndc $xDN $cN
dcon ndc $xSupply [expr {$yN + 0.32}]
dcon ndc $xOut [expr {$yN + 0.32}]

# clamp gate down to its line, contact pulled left of the VGND strap
rect poly $xPreL [expr {$yClamp - 0.165}] $xPreR [expr {$yN + 0.42 + 0.13}]
rect poly 1.55 [expr {$yClamp - 0.165}] $xPreR [expr {$yClamp + 0.165}]
cut pc 1.685 $yClamp
rect li 1.60 [expr {$yClamp - 0.165}] 1.77 [expr {$yClamp + 0.165}]
cut mcon 1.685 $yClamp

# VGND straps to the rail
foreach x [list $xVpreB $xMid $xSupply] {
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $cN
}

# pfets, bottoms aligned at yP
set cP [expr {$yP + 0.21}]
rect pdiff 0.645 $yP 1.51 [expr {$yP + 0.42}]
rect pdiff 1.51 $yP 2.205 [expr {$yP + 1.0}]
rect pdiff 2.50 $yP 3.29 [expr {$yP + 1.0}]
rect pdiff 3.29 $yP 3.93 [expr {$yP + 0.84}]
rect pdiff 4.20 $yP 4.94 [expr {$yP + 1.26}]
foreach x [list $xVpreA $xR $xVpreB $xSN $xMid $xDN $xSupply $xOut] {
    dcon pdc $x $cP
}
via $xR $cP

# keeper gate, L 0.5, with its contact below the strip
rect poly $xKeepL [expr {$yGates - 0.215}] $xKeepR [expr {$yP + 0.42 + 0.13}]
cut pc [expr {($xKeepL + $xKeepR) / 2}] $yGates
rect li [expr {($xKeepL + $xKeepR) / 2 - 0.085}] [expr {$yGates - 0.165}] [expr {($xKeepL + $xKeepR) / 2 + 0.085}] [expr {$yGates + 0.165}]

# precharge gate up to the PRE_N line, contact pulled left of the VPRE strap
rect poly $xPreL [expr {$yP - 0.13}] $xPreR [expr {$yPre + 0.165}]
rect poly 1.55 [expr {$yPre - 0.165}] $xPreR [expr {$yPre + 0.165}]
cut pc 1.685 $yPre
rect li 1.60 [expr {$yPre - 0.165}] 1.77 [expr {$yPre + 0.165}]
cut mcon 1.685 $yPre

# sense and first driver gates, shared by the two strips
foreach xl [list $xSenseL $xDrive1L $xDrive2L] top [list [expr {$yP + 1.13}] [expr {$yP + 0.97}] [expr {$yP + 1.39}]] {
    rect poly $xl [expr {$yN - 0.13}] [expr {$xl + 0.15}] $top
}
pcon 2.985 $yGateRBL
cut mcon 2.985 $yGateRBL
rect m1 [expr {$xR - 0.16}] [expr {$yGateRBL - 0.13}] 3.13 [expr {$yGateRBL + 0.13}]
cut via1 $xR $yGateRBL 0.26
pcon 3.44 $yGates
rect poly 4.29 [expr {$yGates - 0.135}] 4.645 [expr {$yGates + 0.135}]
cut pc 4.455 $yGates
rect li 4.37 [expr {$yGates - 0.165}] 4.54 [expr {$yGates + 0.165}]

# SN, DOUT_N and DOUT
rect li [expr {$xSN - 0.085}] $cN [expr {$xSN + 0.085}] $cP
rect li 1.10 [expr {$yGates - 0.085}] 3.525 [expr {$yGates + 0.085}]
rect li [expr {$xDN - 0.085}] $cN [expr {$xDN + 0.085}] $cP
rect li $xDN [expr {$yGates - 0.085}] 4.54 [expr {$yGates + 0.085}]
rect li [expr {$xOut - 0.085}] [expr {$yN + 0.32}] [expr {$xOut + 0.085}] $cP
mcon $xOut $yGates

# VPRE straps up to the rail
foreach x [list $xVpreA $xVpreB] {
    rect li [expr {$x - 0.085}] $cP [expr {$x + 0.085}] [expr {$HS + 0.035}]
    cut mcon $x [expr {$HS - 0.05}]
}

# VPWR straps to the tap under the VPWR line
rect nsd 3.0 [expr {$yPwr - 0.205}] 4.60 [expr {$yPwr + 0.205}]
rect li 3.0 [expr {$yPwr - 0.085}] 4.60 [expr {$yPwr + 0.085}]
foreach x [list $xMid $xSupply] {
    rect li [expr {$x - 0.085}] $cP [expr {$x + 0.085}] $yPwr
    cut nsc $x $yPwr
    cut mcon $x $yPwr
}
cut via1 $xPWR $yPwr 0.26

# Every pfet of the sense is hvt, so that the one HVTP area that Magic grows round
# them keeps the 0.36 between an hvt gate and a plain one.
foreach {xl xh w} [list $xKeepL $xKeepR 0.42 $xPreL $xPreR 1.0 $xSenseL [expr {$xSenseL + 0.15}] 1.0 \
        $xDrive1L [expr {$xDrive1L + 0.15}] 0.84 $xDrive2L [expr {$xDrive2L + 0.15}] 1.26] {
    rect pfethvt $xl $yP $xh [expr {$yP + $w}]
}

rect nwell 0 1.90 $W $HS

# tracks: supplies through, RBL only between its own vias
foreach x [concat $xGND $xPWR] {
    track $x -0.2 $HS
}
track $xR [expr {$cN - 0.16}] [expr {$cP + 0.16}]

foreach {name x y} [list SN $xSN $yGates DOUT_N $xDN $yGates DOUT $xOut $yGates] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c li
}
save brz_sense

# ---------------------------------------------------------------------------
# Column

load brz_column -silent
box values 0 0 0 0
for {set k 0} {$k < 16} {incr k} {
    if {$k % 2 == 0} {
        getcell brz_bitcell child 0 0 parent 0 [format %.3fum [expr {$k * $H}]]
    } else {
        getcell brz_bitcell v child 0 0 parent 0 [format %.3fum [expr {($k + 1) * $H}]]
    }
    identify x$k
}
getcell brz_sense 180 child 0 0 parent [format %.3fum $W] 0
identify xsense1
getcell brz_sense child 0 0 parent 0 [format %.3fum [expr {-2 * $HS}]]
identify xsense0

# read bit lines down to their senses: RBL0 passes over the port 1 sense
set ySense0 [expr {-2 * $HS}]
track $xRBL0 [expr {$ySense0 + $cP}] 0
track $xRBL1 [expr {-$cN}] 0

# PRE_N and CLAMP of the two senses joined where the write bit lines would run
set yPre0 [expr {$ySense0 + $yPre}]
set yPre1 [expr {-$yPre}]
rect m2 [expr {$xWBL - 0.13}] $yPre0 [expr {$xWBL + 0.13}] $yPre1
via12 $xWBL $yPre0
via12 $xWBL $yPre1
set yClamp0 [expr {$ySense0 + $yClamp}]
set yClamp1 [expr {-$yClamp}]
rect m2 [expr {$xWBLB - 0.13}] $yClamp0 [expr {$xWBLB + 0.13}] $yClamp1
via12 $xWBLB $yClamp0
via12 $xWBLB $yClamp1

# Ports, labelled on metal in the order of the schematic subcircuit
foreach {prefix y half} [list WWL $yWWL 0.12 RWL0 $yRWL0 0.12 RWL1 $yRWL1 0.12 NL $yNL $hNL] {
    for {set k 0} {$k < 16} {incr k} {
        set yk [expr {$k % 2 == 0 ? $k * $H + $y : ($k + 1) * $H - $y}]
        port_label ${prefix}_$k m1 0 [expr {$yk - $half}] 0.3 [expr {$yk + $half}]
    }
}
set top [expr {16 * $H}]
port_label WBL m2 [expr {$xWBL - 0.13}] [expr {$top - 0.5}] [expr {$xWBL + 0.13}] $top
port_label WBLB m2 [expr {$xWBLB - 0.13}] [expr {$top - 0.5}] [expr {$xWBLB + 0.13}] $top
port_label PRE_N m1 0 [expr {$yPre0 - 0.12}] 0.3 [expr {$yPre0 + 0.12}]
port_label CLAMP m1 0 [expr {$yClamp0 - 0.12}] 0.3 [expr {$yClamp0 + 0.12}]
port_label RBL0 m2 [expr {$xRBL0 - 0.13}] -0.5 [expr {$xRBL0 + 0.13}] 0
port_label RBL1 m2 [expr {$xRBL1 - 0.13}] -0.5 [expr {$xRBL1 + 0.13}] 0
set yOut0 [expr {$ySense0 + $yGates}]
port_label DOUT0 m1 [expr {$xOut - 0.115}] [expr {$yOut0 - 0.115}] [expr {$xOut + 0.115}] [expr {$yOut0 + 0.115}]
port_label DOUT1 m1 [expr {$W - $xOut - 0.115}] [expr {-$yGates - 0.115}] [expr {$W - $xOut + 0.115}] [expr {-$yGates + 0.115}]
port_label VPRE m1 0 [expr {-$HS - 0.17}] 0.3 [expr {-$HS + 0.17}]
port_label VPWR m2 [expr {$xPWR - 0.13}] [expr {$top - 0.5}] [expr {$xPWR + 0.13}] $top
port_label VGND m2 -0.13 [expr {$top - 0.5}] 0.13 $top

select top cell
save brz_column

# GDS with every cell, for sign-off
gds write brz_column.gds
puts "brz_column: [llength $ports] ports, [box width] x [box height] internal units"
quit -noprompt
