* Brinz decoder: enable to wordline delay and one-hot check over eight addresses

.include ../../spice/brz_decoder.spice

.param period=10n

vsupply VPWR 0 {vdd}

* address sequence 0 15 5 10 3 12 6 9
* A new word arrives 1 ns into each period, as the latches reopen after the replica wordline.
.param tc=1n tr=0.1n
vaddr0 addr0 0 pwl 0 0
+ {1*period+tc} 0 {1*period+tc+tr} {vdd} {3*period+tc} {vdd} {3*period+tc+tr} 0
+ {4*period+tc} 0 {4*period+tc+tr} {vdd} {5*period+tc} {vdd} {5*period+tc+tr} 0
+ {7*period+tc} 0 {7*period+tc+tr} {vdd}
vaddr1 addr1 0 pwl 0 0
+ {1*period+tc} 0 {1*period+tc+tr} {vdd} {2*period+tc} {vdd} {2*period+tc+tr} 0
+ {3*period+tc} 0 {3*period+tc+tr} {vdd} {5*period+tc} {vdd} {5*period+tc+tr} 0
+ {6*period+tc} 0 {6*period+tc+tr} {vdd} {7*period+tc} {vdd} {7*period+tc+tr} 0
vaddr2 addr2 0 pwl 0 0
+ {1*period+tc} 0 {1*period+tc+tr} {vdd} {3*period+tc} {vdd} {3*period+tc+tr} 0
+ {5*period+tc} 0 {5*period+tc+tr} {vdd} {7*period+tc} {vdd} {7*period+tc+tr} 0
vaddr3 addr3 0 pwl 0 0
+ {1*period+tc} 0 {1*period+tc+tr} {vdd} {2*period+tc} {vdd} {2*period+tc+tr} 0
+ {3*period+tc} 0 {3*period+tc+tr} {vdd} {4*period+tc} {vdd} {4*period+tc+tr} 0
+ {5*period+tc} 0 {5*period+tc+tr} {vdd} {6*period+tc} {vdd} {6*period+tc+tr} 0
+ {7*period+tc} 0 {7*period+tc+tr} {vdd}

* enable high for the second half of every period
ven enable 0 pulse 0 {vdd} {period/2} {tr} {tr} {period/2-tr} {period}

* source buffers and transparent input latches
xbuf_a0 addr0 0 0 VPWR VPWR d0 sky130_fd_sc_hd__buf_1
xbuf_a1 addr1 0 0 VPWR VPWR d1 sky130_fd_sc_hd__buf_1
xbuf_a2 addr2 0 0 VPWR VPWR d2 sky130_fd_sc_hd__buf_1
xbuf_a3 addr3 0 0 VPWR VPWR d3 sky130_fd_sc_hd__buf_1
xlat_a0 d0 VPWR 0 0 VPWR VPWR A0 sky130_fd_sc_hd__dlxtp_1
xlat_a1 d1 VPWR 0 0 VPWR VPWR A1 sky130_fd_sc_hd__dlxtp_1
xlat_a2 d2 VPWR 0 0 VPWR VPWR A2 sky130_fd_sc_hd__dlxtp_1
xlat_a3 d3 VPWR 0 0 VPWR VPWR A3 sky130_fd_sc_hd__dlxtp_1
xbuf_en enable 0 0 VPWR VPWR EN sky130_fd_sc_hd__buf_4

xdut A0 A1 A2 A3 EN WL_0 WL_1 WL_2 WL_3 WL_4 WL_5 WL_6 WL_7
+ WL_8 WL_9 WL_10 WL_11 WL_12 WL_13 WL_14 WL_15 VPWR 0 brz_decoder

* write wordline load: 32 access gates and 12 fF of wire
* Source and drain sit at VSS, which gives the largest gate capacitance.
.subckt access_gates G VGND
xm0 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends access_gates

.subckt write_row WL VGND
xg0 WL VGND access_gates
xg1 WL VGND access_gates
xg2 WL VGND access_gates
xg3 WL VGND access_gates
cwire WL VGND 12f
.ends write_row

xrow0 WL_0 0 write_row
xrow1 WL_1 0 write_row
xrow2 WL_2 0 write_row
xrow3 WL_3 0 write_row
xrow4 WL_4 0 write_row
xrow5 WL_5 0 write_row
xrow6 WL_6 0 write_row
xrow7 WL_7 0 write_row
xrow8 WL_8 0 write_row
xrow9 WL_9 0 write_row
xrow10 WL_10 0 write_row
xrow11 WL_11 0 write_row
xrow12 WL_12 0 write_row
xrow13 WL_13 0 write_row
xrow14 WL_14 0 write_row
xrow15 WL_15 0 write_row

.control
set num_threads=1
option seed=1
save v(VPWR) v(EN) v(WL_0) v(WL_1) v(WL_2) v(WL_3) v(WL_4) v(WL_5) v(WL_6) v(WL_7)
+ v(WL_8) v(WL_9) v(WL_10) v(WL_11) v(WL_12) v(WL_13) v(WL_14) v(WL_15)
tran 5p 81n

* thresholds from the supply
meas tran supply find v(VPWR) at=1n
let half = supply / 2
let period = 10e-9
compose address values 0 15 5 10 3 12 6 9

* one-hot check and delays, one period at a time
* Each measure is preset so that a failed one counts as an error, never as the previous value.
let errors = 0
let rise_worst = 0
let fall_worst = 0
let glitch_worst = 0
let cycle = 0
while cycle < 8
  let start = cycle * period
  let change = start + 1e-9
  let high_from = start + period / 2 + 1e-9
  let high_to = start + period - 0.2e-9
  let edge_from = start + period / 2 - 0.5e-9
  let window_to = start + period + 0.9e-9
  let selected = address[cycle]
  let line = 0
  while line < 16
    let peak = 0
    let floor = 0
    meas tran peak max v(WL_$&line) from=$&change to=$&window_to
    meas tran floor min v(WL_$&line) from=$&high_from to=$&high_to
    if line eq selected
      if floor < 0.9 * supply
        let errors = errors + 1
      end
    else
      if peak > half
        let errors = errors + 1
      end
      if peak > glitch_worst
        let glitch_worst = peak
      end
    end
    let line = line + 1
  end
  let en_rise = -1
  let wl_rise = -1
  let en_fall = -1
  let wl_fall = -1
  meas tran en_rise when v(EN)=$&half rise=1 td=$&edge_from
  meas tran wl_rise when v(WL_$&selected)=$&half rise=1 td=$&edge_from
  meas tran en_fall when v(EN)=$&half fall=1 td=$&high_from
  meas tran wl_fall when v(WL_$&selected)=$&half fall=1 td=$&high_from
  if (wl_fall - en_fall) > fall_worst
    let fall_worst = wl_fall - en_fall
  end
  if en_rise < 0 or wl_rise < 0 or en_fall < 0 or wl_fall < 0
    let errors = errors + 1
  end
  if (wl_rise - en_rise) > rise_worst
    let rise_worst = wl_rise - en_rise
  end
  let cycle = cycle + 1
end

let en_to_wl_rise_ns = rise_worst * 1e9
let en_to_wl_fall_ns = fall_worst * 1e9
let unselected_peak_v = glitch_worst
let wordline_errors = errors
print en_to_wl_rise_ns en_to_wl_fall_ns unselected_peak_v wordline_errors
.endc

.end
