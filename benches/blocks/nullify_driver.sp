* Brinz nullify driver: NULLIFY to the far end of the nullify line

.param tr=0.1n

vsupply VPWR 0 {vdd}

* write a 1 into the far cell, then nullify with DEAD high and again with DEAD low
vwwl wordline 0 pwl 0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0
vdead dead_source 0 pwl 0 0 4n 0 {4n+tr} {vdd} 14n {vdd} {14n+tr} 0
vnullify nullify_source 0 pwl 0 0 6n 0 {6n+tr} {vdd} 12n {vdd} {12n+tr} 0
+ 16n 0 {16n+tr} {vdd} 20n {vdd} {20n+tr} 0

xbuf_wwl wordline 0 0 VPWR VPWR WWL sky130_fd_sc_hd__buf_2
xbuf_wbl VPWR 0 0 VPWR VPWR WBL sky130_fd_sc_hd__buf_1
xbuf_wblb 0 0 0 VPWR VPWR WBLB sky130_fd_sc_hd__buf_1
xbuf_dead dead_source 0 0 VPWR VPWR DEAD sky130_fd_sc_hd__buf_1
xbuf_nullify nullify_source 0 0 VPWR VPWR NULLIFY sky130_fd_sc_hd__buf_4

xdut DEAD NULLIFY NL VPWR 0 brz_nullify_driver

* line load: fifteen discharge gates, the far cell and 12 fF of wire
.subckt discharge_gates NL VGND
xm0 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 VGND NL VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends discharge_gates

xload0 NL 0 discharge_gates
xload1 NL 0 discharge_gates
xload2 NL 0 discharge_gates
cw_nl NL 0 12f
cw_wwl WWL 0 12f
xcell WWL WBL WBLB 0 0 VPWR VPWR NL VPWR 0 brz_bitcell

.control
set num_threads=1
option seed=1
save v(VPWR) v(NULLIFY) v(NL) v(xcell.q)
tran 2p 22n

meas tran supply find v(VPWR) at=1n
let half = supply / 2

* nullify with DEAD high
let null_up = -1
let nl_up = -1
let null_down = -1
let nl_down = -1
let q_down = -1
let q_written = -1
meas tran q_written find v(xcell.q) at=4e-9
meas tran null_up when v(NULLIFY)=$&half rise=1
meas tran nl_up when v(NL)=$&half rise=1
meas tran null_down when v(NULLIFY)=$&half fall=1
meas tran nl_down when v(NL)=$&half fall=1
meas tran q_down when v(xcell.q)=$&half fall=1 td=5e-9

* edge of the line at its far end, 10 to 90 %
let low_level = supply / 10
let high_level = supply * 9 / 10
let nl_low = -1
let nl_high = -1
meas tran nl_low when v(NL)=$&low_level rise=1
meas tran nl_high when v(NL)=$&high_level rise=1

let errors = 0
if null_up < 0 or nl_up < 0 or null_down < 0 or nl_down < 0 or q_down < 0 or q_written < 0.9 * supply
  let errors = errors + 1
end
if nl_low < 0 or nl_high < 0
  let errors = errors + 1
end

* with DEAD low the line stays low
let nl_idle = -1
meas tran nl_idle max v(NL) from=15e-9 to=22e-9
if nl_idle > 0.1 * supply or nl_idle < 0
  let errors = errors + 1
end

let nullify_to_nl_rise_ns = (nl_up - null_up) * 1e9
let nullify_to_nl_fall_ns = (nl_down - null_down) * 1e9
let nl_to_q_ns = (q_down - nl_up) * 1e9
let nl_rise_edge_ns = (nl_high - nl_low) * 1e9
let nullify_errors = errors
print nullify_to_nl_rise_ns nullify_to_nl_fall_ns nl_rise_edge_ns nl_to_q_ns nullify_errors
.endc

.end
