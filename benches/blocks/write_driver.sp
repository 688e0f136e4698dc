* Brinz write driver: data to write bitlines and a cell write at the far end

.param period=10n tr=0.1n

vsupply VPWR 0 {vdd}

* data 0, 1, 0, changing 1 ns into each period while the latch is open
vdata data 0 pwl 0 0 {period+1n} 0 {period+1n+tr} {vdd} {2*period+1n} {vdd} {2*period+1n+tr} 0

* write wordline for the high phase of every period
vwwl wordline 0 pulse 0 {vdd} {period/2+0.5n} {tr} {tr} {period/2-0.6n} {period}

xbuf_data data 0 0 VPWR VPWR data_buffered sky130_fd_sc_hd__buf_1
xlat_data data_buffered VPWR 0 0 VPWR VPWR D sky130_fd_sc_hd__dlxtp_1
xbuf_wwl wordline 0 0 VPWR VPWR WWL sky130_fd_sc_hd__buf_4
cw_wwl WWL 0 12f

xdut D WBL WBLB VPWR 0 brz_write_driver

* column load: fifteen closed access devices, one cell and 10 fF of wire on each bitline
.subckt access_drains BL VGND
xm0 BL VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 BL VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 BL VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 BL VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 BL VGND VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends access_drains

xload_wbl0 WBL 0 access_drains
xload_wbl1 WBL 0 access_drains
xload_wbl2 WBL 0 access_drains
xload_wblb0 WBLB 0 access_drains
xload_wblb1 WBLB 0 access_drains
xload_wblb2 WBLB 0 access_drains
cw_wbl WBL 0 10f
cw_wblb WBLB 0 10f
xcell WWL WBL WBLB 0 0 VPWR VPWR 0 VPWR 0 brz_bitcell

.control
set num_threads=1
option seed=1
save v(VPWR) v(D) v(WBL) v(WBLB) v(WWL) v(xcell.q) v(xcell.qb)
tran 2p 30n

meas tran supply find v(VPWR) at=1n
let half = supply / 2
let period = 10e-9
compose written values 0 1 0

* data to bitline delays, rising data in the second period and falling data in the third
let d_up = -1
let wbl_up = -1
let wblb_down = -1
let d_down = -1
let wbl_down = -1
let wblb_up = -1
meas tran d_up when v(D)=$&half rise=1
meas tran wbl_up when v(WBL)=$&half rise=1
meas tran wblb_down when v(WBLB)=$&half fall=1 td=5e-9
meas tran d_down when v(D)=$&half fall=1 td=15e-9
meas tran wbl_down when v(WBL)=$&half fall=1 td=15e-9
meas tran wblb_up when v(WBLB)=$&half rise=1 td=15e-9
let errors = 0
if d_up < 0 or wbl_up < 0 or wblb_down < 0 or d_down < 0 or wbl_down < 0 or wblb_up < 0
  let errors = errors + 1
end
let wbl_rise_ns = (wbl_up - d_up) * 1e9
let wblb_fall_ns = (wblb_down - d_up) * 1e9
let wbl_fall_ns = (wbl_down - d_down) * 1e9
let wblb_rise_ns = (wblb_up - d_down) * 1e9
let skew_ns = max(abs(wbl_rise_ns - wblb_fall_ns), abs(wbl_fall_ns - wblb_rise_ns))

* cell flips in the second and third periods, and holds the written value
let flip_worst = 0
let cycle = 0
while cycle < 3
  let start = cycle * period
  let wwl_from = start + period / 2
  let sample = start + period - 0.1e-9
  let wwl_up = -1
  let q_cross = -1
  let q_end = -1
  let qb_end = -1
  meas tran wwl_up when v(WWL)=$&half rise=1 td=$&wwl_from
  meas tran q_end find v(xcell.q) at=$&sample
  meas tran qb_end find v(xcell.qb) at=$&sample
  if written[cycle] > 0.5
    if q_end < 0.9 * supply or qb_end > 0.1 * supply
      let errors = errors + 1
    end
  else
    if q_end > 0.1 * supply or qb_end < 0.9 * supply
      let errors = errors + 1
    end
  end
  if cycle > 0
    meas tran q_cross when v(xcell.q)=$&half cross=1 td=$&wwl_from
    if q_cross < 0 or wwl_up < 0
      let errors = errors + 1
    end
    if (q_cross - wwl_up) > flip_worst
      let flip_worst = q_cross - wwl_up
    end
  end
  let cycle = cycle + 1
end

let flip_ns = flip_worst * 1e9
let write_errors = errors
print wbl_rise_ns wblb_fall_ns wbl_fall_ns wblb_rise_ns skew_ns flip_ns write_errors
.endc

.end
