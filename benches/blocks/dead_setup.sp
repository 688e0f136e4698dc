* Brinz nullify driver: a live word's DEAD bit falling before and after NULLIFY rises

.param tr=0.1n
.param skew=0.5n

vsupply VPWR 0 {vdd}

* write a 1, then DEAD falls while NULLIFY rises skew later (negative: DEAD is late)
vwwl wordline 0 pwl(0 0 1n 0 {1n+tr} {vdd} 3n {vdd} {3n+tr} 0)
vdead dead_source 0 pwl(0 {vdd} 6n {vdd} {6n+tr} 0)
vnullify nullify_source 0 pwl(0 0 {6n+skew} 0 {6n+skew+tr} {vdd} 13n {vdd} {13n+tr} 0)

xbuf_wwl wordline 0 0 VPWR VPWR WWL sky130_fd_sc_hd__buf_2
xbuf_wbl VPWR 0 0 VPWR VPWR WBL sky130_fd_sc_hd__buf_1
xbuf_wblb 0 0 0 VPWR VPWR WBLB sky130_fd_sc_hd__buf_1
xbuf_dead dead_source 0 0 VPWR VPWR DEAD sky130_fd_sc_hd__buf_2
xbuf_nullify nullify_source 0 0 VPWR VPWR NULLIFY sky130_fd_sc_hd__buf_2

xdut DEAD NULLIFY NL VPWR 0 brz_nullify_driver

* line load: fifteen discharge gates and 12 fF of wire beside the cell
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
save v(VPWR) v(DEAD) v(NULLIFY) v(NL) v(xcell.q)
let errors = 0
let index = 0
foreach skew 0.5e-9 0.2e-9 0 -0.2e-9 -0.5e-9
  alterparam skew = $skew
  reset
  tran 2p 14n
  let supply = -1
  let dead_down = -1
  let null_up = -1
  let nl_peak = -1
  let q_written = -1
  let q_after = -1
  meas tran supply find v(VPWR) at=1n
  let half = supply / 2
  meas tran dead_down when v(DEAD)=$&half fall=1
  meas tran null_up when v(NULLIFY)=$&half rise=1
  meas tran nl_peak max v(NL) from=4e-9 to=12e-9
  meas tran q_written find v(xcell.q) at=5e-9
  meas tran q_after find v(xcell.q) at=12e-9
  if dead_down < 0 or null_up < 0 or nl_peak < 0 or q_written < 0.9 * supply or q_after < 0
    let errors = errors + 1
  end
  let setup_ns = (null_up - dead_down) * 1e9
  let nl_peak_fraction = nl_peak / supply
  let q_kept_fraction = q_after / supply
  echo "point $&index: setup_ns = $&setup_ns nl_peak_fraction = $&nl_peak_fraction q_kept_fraction = $&q_kept_fraction"
  let index = index + 1
end
echo "measure_errors = $&errors"
.endc

.end
