Brinz nullify drivers held: sixteen drivers with their lines, eight words dead, NULLIFY held high and low

* NULLIFY level of a run, as a fraction of VDD
.param nullify_level=0

* The drivers of dead and of live words each have a supply of their own, and the
* input buffers sit on the bench's.
vbench vbench 0 {vdd}
vdead_drivers dead_supply 0 {vdd}
vlive_drivers live_supply 0 {vdd}

* inputs through kit buffers, each level held from time zero
vnullify nullify_source 0 {nullify_level * vdd}
xbuf_nullify nullify_source 0 0 vbench vbench NULLIFY sky130_fd_sc_hd__buf_4
xbuf_high vbench 0 0 vbench vbench dead_high sky130_fd_sc_hd__buf_1
xbuf_low 0 0 0 vbench vbench dead_low sky130_fd_sc_hd__buf_1

* line load: sixteen discharge gates and the wire across sixteen columns
* A held line draws nothing through its capacitance, so the wire's value does not set the figure.
.subckt nullify_line NL VGND
xm0 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw NL VGND 19f
.ends nullify_line

* words 0 to 7 dead
xdriver0 dead_high NULLIFY nl0 dead_supply 0 brz_nullify_driver
xdriver1 dead_high NULLIFY nl1 dead_supply 0 brz_nullify_driver
xdriver2 dead_high NULLIFY nl2 dead_supply 0 brz_nullify_driver
xdriver3 dead_high NULLIFY nl3 dead_supply 0 brz_nullify_driver
xdriver4 dead_high NULLIFY nl4 dead_supply 0 brz_nullify_driver
xdriver5 dead_high NULLIFY nl5 dead_supply 0 brz_nullify_driver
xdriver6 dead_high NULLIFY nl6 dead_supply 0 brz_nullify_driver
xdriver7 dead_high NULLIFY nl7 dead_supply 0 brz_nullify_driver

* words 8 to 15 live
xdriver8 dead_low NULLIFY nl8 live_supply 0 brz_nullify_driver
xdriver9 dead_low NULLIFY nl9 live_supply 0 brz_nullify_driver
xdriver10 dead_low NULLIFY nl10 live_supply 0 brz_nullify_driver
xdriver11 dead_low NULLIFY nl11 live_supply 0 brz_nullify_driver
xdriver12 dead_low NULLIFY nl12 live_supply 0 brz_nullify_driver
xdriver13 dead_low NULLIFY nl13 live_supply 0 brz_nullify_driver
xdriver14 dead_low NULLIFY nl14 live_supply 0 brz_nullify_driver
xdriver15 dead_low NULLIFY nl15 live_supply 0 brz_nullify_driver

xline0 nl0 0 nullify_line
xline1 nl1 0 nullify_line
xline2 nl2 0 nullify_line
xline3 nl3 0 nullify_line
xline4 nl4 0 nullify_line
xline5 nl5 0 nullify_line
xline6 nl6 0 nullify_line
xline7 nl7 0 nullify_line
xline8 nl8 0 nullify_line
xline9 nl9 0 nullify_line
xline10 nl10 0 nullify_line
xline11 nl11 0 nullify_line
xline12 nl12 0 nullify_line
xline13 nl13 0 nullify_line
xline14 nl14 0 nullify_line
xline15 nl15 0 nullify_line

.control
set num_threads=1
option seed=1

* one run a NULLIFY level, each from its own operating point
* The current is averaged over two windows, and a state whose windows differ by more than
* 2 % (or 1 pA) is still settling, so the bench prints no held figure.
let dead_current = vector(2) * 0
let live_current = vector(2) * 0
let unsettled = 0
let level = 0
while level < 2
  alterparam nullify_level = $&level
  reset
  save i(vdead_drivers) i(vlive_drivers) v(vbench) v(NULLIFY) v(nl0) v(nl8)
  tran 100p 40n

  let supply = -1
  let line_dead = -1
  let line_live = -1
  meas tran supply find v(vbench) at=39n
  meas tran line_dead find v(nl0) at=39n
  meas tran line_live find v(nl8) at=39n
  if line_dead > 0.9 * supply and level = 0
    let unsettled = unsettled + 1
  end
  if line_dead < 0.9 * supply and level = 1
    let unsettled = unsettled + 1
  end
  if line_live > 0.1 * supply
    let unsettled = unsettled + 1
  end

  let dead_early = 0
  let dead_late = 0
  let live_early = 0
  let live_late = 0
  meas tran dead_early avg i(vdead_drivers) from=10n to=25n
  meas tran dead_late avg i(vdead_drivers) from=25n to=40n
  meas tran live_early avg i(vlive_drivers) from=10n to=25n
  meas tran live_late avg i(vlive_drivers) from=25n to=40n
  if abs(dead_early - dead_late) > 0.02 * abs(dead_late) + 1e-12
    let unsettled = unsettled + 1
  end
  if abs(live_early - live_late) > 0.02 * abs(live_late) + 1e-12
    let unsettled = unsettled + 1
  end
  let dead_current[level] = -dead_late
  let live_current[level] = -live_late
  let level = level + 1
end

* per driver in each state, and the sixteen drivers' difference between NULLIFY held high and low
let dead_idle_na = dead_current[0] / 8 * 1e9
let live_idle_na = live_current[0] / 8 * 1e9
let dead_held_na = dead_current[1] / 8 * 1e9
let live_held_na = live_current[1] / 8 * 1e9
let low_na = (dead_current[0] + live_current[0]) * 1e9
let high_na = (dead_current[1] + live_current[1]) * 1e9
print dead_idle_na live_idle_na dead_held_na live_held_na low_na high_na unsettled
if unsettled = 0
  let held_current_na = high_na - low_na
  print held_current_na
else
  echo "nullify_held: $&unsettled states unsettled or at the wrong level, no held figure"
end
.endc

.end
