* Brinz input latches: hold at the macro pins, and against the clock-to-output of the core's flops

.include ../../build/seq/brz_sequencer.spice
.option seed=1
.csparam half='vdd/2'

* data edges of the hold probes, moved by the hold search
.param rise_at=15n fall_at=15n pin_rise_at=15n pin_fall_at=15n

* loads
.subckt enable_input EN VPWR VGND
XN VGND EN VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XP VPWR EN VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
.ends
.subckt precharge_gate G VPWR
XP VPWR G VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
.ends
.subckt access_gate G VGND
XN VGND G VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

* supplies
Vdd vpwr 0 {vdd}
Vss vgnd 0 0

* clock, power-down released before the second edge
Vclk clk_source vgnd PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xclkbuf clk_source vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__buf_4
Vpd pd_source vgnd PWL(0 {vdd} 7.95n {vdd} 8.05n 0)
Xpdbuf pd_source vgnd vgnd vpwr vpwr pd sky130_fd_sc_hd__buf_2

* clock block with its loads
Xsequencer clk pd pre_en wl_en clamp_in ready vpwr vgnd brz_sequencer
Xclock clk pre_en wl_en vgnd vgnd clamp_in pre_n rd_en wr_en clamp open vpwr vgnd brz_clock
Xprecharge1 pre_n vpwr precharge_gate
Xprecharge2 pre_n vpwr precharge_gate
Xprecharge3 pre_n vpwr precharge_gate
Xprecharge4 pre_n vpwr precharge_gate
Xprecharge5 pre_n vpwr precharge_gate
Xprecharge6 pre_n vpwr precharge_gate
Xprecharge7 pre_n vpwr precharge_gate
Xprecharge8 pre_n vpwr precharge_gate
Xprecharge9 pre_n vpwr precharge_gate
Xprecharge10 pre_n vpwr precharge_gate
Xprecharge11 pre_n vpwr precharge_gate
Xprecharge12 pre_n vpwr precharge_gate
Xprecharge13 pre_n vpwr precharge_gate
Xprecharge14 pre_n vpwr precharge_gate
Xprecharge15 pre_n vpwr precharge_gate
Xprecharge16 pre_n vpwr precharge_gate
Xprecharge17 pre_n vpwr precharge_gate
Xprecharge18 pre_n vpwr precharge_gate
Xprecharge19 pre_n vpwr precharge_gate
Xprecharge20 pre_n vpwr precharge_gate
Xprecharge21 pre_n vpwr precharge_gate
Xprecharge22 pre_n vpwr precharge_gate
Xprecharge23 pre_n vpwr precharge_gate
Xprecharge24 pre_n vpwr precharge_gate
Xprecharge25 pre_n vpwr precharge_gate
Xprecharge26 pre_n vpwr precharge_gate
Xprecharge27 pre_n vpwr precharge_gate
Xprecharge28 pre_n vpwr precharge_gate
Xprecharge29 pre_n vpwr precharge_gate
Xprecharge30 pre_n vpwr precharge_gate
Xprecharge31 pre_n vpwr precharge_gate
Xprecharge32 pre_n vpwr precharge_gate
Cpre pre_n vgnd 60f
Xread_enable1 rd_en vpwr vgnd enable_input
Xread_enable2 rd_en vpwr vgnd enable_input
Xread_enable3 rd_en vpwr vgnd enable_input
Xread_enable4 rd_en vpwr vgnd enable_input
Xread_enable5 rd_en vpwr vgnd enable_input
Xread_enable6 rd_en vpwr vgnd enable_input
Xread_enable7 rd_en vpwr vgnd enable_input
Xread_enable8 rd_en vpwr vgnd enable_input
Xread_enable9 rd_en vpwr vgnd enable_input
Xread_enable10 rd_en vpwr vgnd enable_input
Xread_enable11 rd_en vpwr vgnd enable_input
Xread_enable12 rd_en vpwr vgnd enable_input
Xread_enable13 rd_en vpwr vgnd enable_input
Xread_enable14 rd_en vpwr vgnd enable_input
Xread_enable15 rd_en vpwr vgnd enable_input
Xread_enable16 rd_en vpwr vgnd enable_input
Xread_enable17 rd_en vpwr vgnd enable_input
Xread_enable18 rd_en vpwr vgnd enable_input
Xread_enable19 rd_en vpwr vgnd enable_input
Xread_enable20 rd_en vpwr vgnd enable_input
Xread_enable21 rd_en vpwr vgnd enable_input
Xread_enable22 rd_en vpwr vgnd enable_input
Xread_enable23 rd_en vpwr vgnd enable_input
Xread_enable24 rd_en vpwr vgnd enable_input
Xread_enable25 rd_en vpwr vgnd enable_input
Xread_enable26 rd_en vpwr vgnd enable_input
Xread_enable27 rd_en vpwr vgnd enable_input
Xread_enable28 rd_en vpwr vgnd enable_input
Xread_enable29 rd_en vpwr vgnd enable_input
Xread_enable30 rd_en vpwr vgnd enable_input
Xread_enable31 rd_en vpwr vgnd enable_input
Xread_enable32 rd_en vpwr vgnd enable_input
Crden rd_en vgnd 60f
Xwrite_enable1 wr_en vpwr vgnd enable_input
Xwrite_enable2 wr_en vpwr vgnd enable_input
Xwrite_enable3 wr_en vpwr vgnd enable_input
Xwrite_enable4 wr_en vpwr vgnd enable_input
Xwrite_enable5 wr_en vpwr vgnd enable_input
Xwrite_enable6 wr_en vpwr vgnd enable_input
Xwrite_enable7 wr_en vpwr vgnd enable_input
Xwrite_enable8 wr_en vpwr vgnd enable_input
Xwrite_enable9 wr_en vpwr vgnd enable_input
Xwrite_enable10 wr_en vpwr vgnd enable_input
Xwrite_enable11 wr_en vpwr vgnd enable_input
Xwrite_enable12 wr_en vpwr vgnd enable_input
Xwrite_enable13 wr_en vpwr vgnd enable_input
Xwrite_enable14 wr_en vpwr vgnd enable_input
Xwrite_enable15 wr_en vpwr vgnd enable_input
Xwrite_enable16 wr_en vpwr vgnd enable_input
Cwren wr_en vgnd 40f
Xclamp1 clamp vgnd access_gate
Xclamp2 clamp vgnd access_gate
Xclamp3 clamp vgnd access_gate
Xclamp4 clamp vgnd access_gate
Xclamp5 clamp vgnd access_gate
Xclamp6 clamp vgnd access_gate
Xclamp7 clamp vgnd access_gate
Xclamp8 clamp vgnd access_gate
Xclamp9 clamp vgnd access_gate
Xclamp10 clamp vgnd access_gate
Xclamp11 clamp vgnd access_gate
Xclamp12 clamp vgnd access_gate
Xclamp13 clamp vgnd access_gate
Xclamp14 clamp vgnd access_gate
Xclamp15 clamp vgnd access_gate
Xclamp16 clamp vgnd access_gate
Xclamp17 clamp vgnd access_gate
Xclamp18 clamp vgnd access_gate
Xclamp19 clamp vgnd access_gate
Xclamp20 clamp vgnd access_gate
Xclamp21 clamp vgnd access_gate
Xclamp22 clamp vgnd access_gate
Xclamp23 clamp vgnd access_gate
Xclamp24 clamp vgnd access_gate
Xclamp25 clamp vgnd access_gate
Xclamp26 clamp vgnd access_gate
Xclamp27 clamp vgnd access_gate
Xclamp28 clamp vgnd access_gate
Xclamp29 clamp vgnd access_gate
Xclamp30 clamp vgnd access_gate
Xclamp31 clamp vgnd access_gate
Xclamp32 clamp vgnd access_gate
Cclamp clamp vgnd 60f
Copen open vgnd 60f

* core flops that toggle every cycle, each into an input latch
Xflop1 clk next1 vgnd vgnd vpwr vpwr core1 sky130_fd_sc_hd__dfxtp_1
Xtoggle1 core1 vgnd vgnd vpwr vpwr next1 sky130_fd_sc_hd__inv_1
Ccore1 core1 vgnd 10f
Xlatch1 core1 open vgnd vgnd vpwr vpwr held1 sky130_fd_sc_hd__dlxtp_1
Xflop2 clk next2 vgnd vgnd vpwr vpwr core2 sky130_fd_sc_hd__dfxtp_1
Xtoggle2 core2 vgnd vgnd vpwr vpwr next2 sky130_fd_sc_hd__inv_1
Ccore2 core2 vgnd 10f
Xlatch2 core2 open vgnd vgnd vpwr vpwr held2 sky130_fd_sc_hd__dlxtp_1
Xflop3 clk next3 vgnd vgnd vpwr vpwr core3 sky130_fd_sc_hd__dfxtp_1
Xtoggle3 core3 vgnd vgnd vpwr vpwr next3 sky130_fd_sc_hd__inv_1
Ccore3 core3 vgnd 10f
Xlatch3 core3 open vgnd vgnd vpwr vpwr held3 sky130_fd_sc_hd__dlxtp_1
Xflop4 clk next4 vgnd vgnd vpwr vpwr core4 sky130_fd_sc_hd__dfxtp_1
Xtoggle4 core4 vgnd vgnd vpwr vpwr next4 sky130_fd_sc_hd__inv_1
Ccore4 core4 vgnd 10f
Xlatch4 core4 open vgnd vgnd vpwr vpwr held4 sky130_fd_sc_hd__dlxtp_1

* hold probes, one rising and one falling data edge
Vrise rise_source vgnd PWL(0 0 {rise_at} 0 {rise_at+100p} {vdd})
Xrisebuf rise_source vgnd vgnd vpwr vpwr rise_d sky130_fd_sc_hd__buf_1
Crise rise_d vgnd 10f
Xriselatch rise_d open vgnd vgnd vpwr vpwr rise_q sky130_fd_sc_hd__dlxtp_1
Vfall fall_source vgnd PWL(0 {vdd} {fall_at} {vdd} {fall_at+100p} 0)
Xfallbuf fall_source vgnd vgnd vpwr vpwr fall_d sky130_fd_sc_hd__buf_1
Cfall fall_d vgnd 10f
Xfalllatch fall_d open vgnd vgnd vpwr vpwr fall_q sky130_fd_sc_hd__dlxtp_1

* Pin probes, driven as the macro benches drive the inputs. Without the 10 fF of wire the
* sharper edge needs a longer hold, so the macro's own hold at its pins comes from these.
Vpinrise pin_rise_source vgnd PWL(0 0 {pin_rise_at} 0 {pin_rise_at+100p} {vdd})
Xpinrisebuf pin_rise_source vgnd vgnd vpwr vpwr pin_rise_d sky130_fd_sc_hd__buf_1
Xpinriselatch pin_rise_d open vgnd vgnd vpwr vpwr pin_rise_q sky130_fd_sc_hd__dlxtp_1
Vpinfall pin_fall_source vgnd PWL(0 {vdd} {pin_fall_at} {vdd} {pin_fall_at+100p} 0)
Xpinfallbuf pin_fall_source vgnd vgnd vpwr vpwr pin_fall_d sky130_fd_sc_hd__buf_1
Xpinfalllatch pin_fall_d open vgnd vgnd vpwr vpwr pin_fall_q sky130_fd_sc_hd__dlxtp_1

* the other 22 of the macro's 30 input latches
Xidle1 vgnd open vgnd vgnd vpwr vpwr idle1 sky130_fd_sc_hd__dlxtp_1
Xidle2 vgnd open vgnd vgnd vpwr vpwr idle2 sky130_fd_sc_hd__dlxtp_1
Xidle3 vgnd open vgnd vgnd vpwr vpwr idle3 sky130_fd_sc_hd__dlxtp_1
Xidle4 vgnd open vgnd vgnd vpwr vpwr idle4 sky130_fd_sc_hd__dlxtp_1
Xidle5 vgnd open vgnd vgnd vpwr vpwr idle5 sky130_fd_sc_hd__dlxtp_1
Xidle6 vgnd open vgnd vgnd vpwr vpwr idle6 sky130_fd_sc_hd__dlxtp_1
Xidle7 vgnd open vgnd vgnd vpwr vpwr idle7 sky130_fd_sc_hd__dlxtp_1
Xidle8 vgnd open vgnd vgnd vpwr vpwr idle8 sky130_fd_sc_hd__dlxtp_1
Xidle9 vgnd open vgnd vgnd vpwr vpwr idle9 sky130_fd_sc_hd__dlxtp_1
Xidle10 vgnd open vgnd vgnd vpwr vpwr idle10 sky130_fd_sc_hd__dlxtp_1
Xidle11 vgnd open vgnd vgnd vpwr vpwr idle11 sky130_fd_sc_hd__dlxtp_1
Xidle12 vgnd open vgnd vgnd vpwr vpwr idle12 sky130_fd_sc_hd__dlxtp_1
Xidle13 vgnd open vgnd vgnd vpwr vpwr idle13 sky130_fd_sc_hd__dlxtp_1
Xidle14 vgnd open vgnd vgnd vpwr vpwr idle14 sky130_fd_sc_hd__dlxtp_1
Xidle15 vgnd open vgnd vgnd vpwr vpwr idle15 sky130_fd_sc_hd__dlxtp_1
Xidle16 vgnd open vgnd vgnd vpwr vpwr idle16 sky130_fd_sc_hd__dlxtp_1
Xidle17 vgnd open vgnd vgnd vpwr vpwr idle17 sky130_fd_sc_hd__dlxtp_1
Xidle18 vgnd open vgnd vgnd vpwr vpwr idle18 sky130_fd_sc_hd__dlxtp_1
Xidle19 vgnd open vgnd vgnd vpwr vpwr idle19 sky130_fd_sc_hd__dlxtp_1
Xidle20 vgnd open vgnd vgnd vpwr vpwr idle20 sky130_fd_sc_hd__dlxtp_1
Xidle21 vgnd open vgnd vgnd vpwr vpwr idle21 sky130_fd_sc_hd__dlxtp_1
Xidle22 vgnd open vgnd vgnd vpwr vpwr idle22 sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
save v(clk) v(open) v(core1) v(core2) v(core3) v(core4) v(held1) v(held2) v(held3) v(held4) v(rise_d) v(rise_q) v(fall_d) v(fall_q)
+ v(pin_rise_d) v(pin_rise_q) v(pin_fall_d) v(pin_fall_q)

* flops against the latch gate, probes out of the way
alterparam rise_at=40n
alterparam fall_at=40n
alterparam pin_rise_at=40n
alterparam pin_fall_at=40n
reset
tran 20p 30n

* a failed meas keeps the value set before it, which is counted
let measure_failures = 0
let clk_to_q = 1
let clk_to_open = 0
let hold_errors = 0
foreach edge 15e-9 25e-9
  let clk_at = 0
  let open_at = 0
  meas tran clk_at when v(clk)=$&half rise=1 from=$edge
  meas tran open_at when v(open)=$&half fall=1 from=$edge
  if clk_at = 0 or open_at = 0
    let measure_failures = measure_failures + 1
  end
  if open_at - clk_at > clk_to_open
    let clk_to_open = open_at - clk_at
  end
  let mid = $edge + 4e-9
  let before = $edge - 0.5e-9
  let q_at = 0
  meas tran q_at when v(core1)=$&half cross=1 from=$edge
  if q_at = 0
    let measure_failures = measure_failures + 1
  end
  if q_at - clk_at < clk_to_q
    let clk_to_q = q_at - clk_at
  end
  meas tran flop_before find v(core1) at=$&before
  meas tran latch_mid find v(held1) at=$&mid
  if abs(latch_mid - flop_before) > half
    let hold_errors = hold_errors + 1
  end
  let q_at = 0
  meas tran q_at when v(core2)=$&half cross=1 from=$edge
  if q_at = 0
    let measure_failures = measure_failures + 1
  end
  if q_at - clk_at < clk_to_q
    let clk_to_q = q_at - clk_at
  end
  meas tran flop_before find v(core2) at=$&before
  meas tran latch_mid find v(held2) at=$&mid
  if abs(latch_mid - flop_before) > half
    let hold_errors = hold_errors + 1
  end
  let q_at = 0
  meas tran q_at when v(core3)=$&half cross=1 from=$edge
  if q_at = 0
    let measure_failures = measure_failures + 1
  end
  if q_at - clk_at < clk_to_q
    let clk_to_q = q_at - clk_at
  end
  meas tran flop_before find v(core3) at=$&before
  meas tran latch_mid find v(held3) at=$&mid
  if abs(latch_mid - flop_before) > half
    let hold_errors = hold_errors + 1
  end
  let q_at = 0
  meas tran q_at when v(core4)=$&half cross=1 from=$edge
  if q_at = 0
    let measure_failures = measure_failures + 1
  end
  if q_at - clk_at < clk_to_q
    let clk_to_q = q_at - clk_at
  end
  meas tran flop_before find v(core4) at=$&before
  meas tran latch_mid find v(held4) at=$&mid
  if abs(latch_mid - flop_before) > half
    let hold_errors = hold_errors + 1
  end
end

* results survive the reruns below as shell variables
set clk_to_q = "$&clk_to_q"
set clk_to_open = "$&clk_to_open"
set hold_errors = "$&hold_errors"
set measure_failures = "$&measure_failures"

* Latch hold: the earliest data edge, each way, that leaves the probe latch holding. Each probe
* is timed in the run that last found it holding. Its edge is then a few ps from failing, so a
* rerun with the other probes elsewhere could tip it.
set rise_early = 14.4e-9
set rise_late = 15.8e-9
set fall_early = 14.4e-9
set fall_late = 15.8e-9
set pin_rise_early = 14.4e-9
set pin_rise_late = 15.8e-9
set pin_fall_early = 14.4e-9
set pin_fall_late = 15.8e-9
set rise_hold = -1
set fall_hold = -1
set pin_rise_hold = -1
set pin_fall_hold = -1
repeat 8
  let rise_probe = ($rise_early + $rise_late) / 2
  let fall_probe = ($fall_early + $fall_late) / 2
  let pin_rise_probe = ($pin_rise_early + $pin_rise_late) / 2
  let pin_fall_probe = ($pin_fall_early + $pin_fall_late) / 2
  set rise_probe = "$&rise_probe"
  set fall_probe = "$&fall_probe"
  set pin_rise_probe = "$&pin_rise_probe"
  set pin_fall_probe = "$&pin_fall_probe"
  alterparam rise_at=$rise_probe
  alterparam fall_at=$fall_probe
  alterparam pin_rise_at=$pin_rise_probe
  alterparam pin_fall_at=$pin_fall_probe
  reset
  tran 20p 17n

  let clk_at = 0
  let open_at = 0
  let rise_at = 0
  let fall_at = 0
  let pin_rise_at = 0
  let pin_fall_at = 0
  meas tran clk_at when v(clk)=$&half rise=1 from=14e-9
  meas tran open_at when v(open)=$&half fall=1 from=14e-9
  meas tran rise_at when v(rise_d)=$&half rise=1 from=14e-9
  meas tran fall_at when v(fall_d)=$&half fall=1 from=14e-9
  meas tran pin_rise_at when v(pin_rise_d)=$&half rise=1 from=14e-9
  meas tran pin_fall_at when v(pin_fall_d)=$&half fall=1 from=14e-9
  if clk_at = 0 or open_at = 0 or rise_at = 0 or fall_at = 0 or pin_rise_at = 0 or pin_fall_at = 0
    let measure_failures = $measure_failures + 1
    set measure_failures = "$&measure_failures"
  end
  meas tran rise_peak max v(rise_q) from=15.1e-9 to=17e-9
  meas tran fall_dip min v(fall_q) from=15.1e-9 to=17e-9
  meas tran pin_rise_peak max v(pin_rise_q) from=15.1e-9 to=17e-9
  meas tran pin_fall_dip min v(pin_fall_q) from=15.1e-9 to=17e-9

* wire probes from the gate falling, pin probes from the CLK pin
  if rise_peak < half
    set rise_late = $rise_probe
    let rise_hold = rise_at - open_at
    set rise_hold = "$&rise_hold"
  else
    set rise_early = $rise_probe
  end
  if fall_dip > half
    set fall_late = $fall_probe
    let fall_hold = fall_at - open_at
    set fall_hold = "$&fall_hold"
  else
    set fall_early = $fall_probe
  end
  if pin_rise_peak < half
    set pin_rise_late = $pin_rise_probe
    let pin_rise_hold = pin_rise_at - clk_at
    set pin_rise_hold = "$&pin_rise_hold"
  else
    set pin_rise_early = $pin_rise_probe
  end
  if pin_fall_dip > half
    set pin_fall_late = $pin_fall_probe
    let pin_fall_hold = pin_fall_at - clk_at
    set pin_fall_hold = "$&pin_fall_hold"
  else
    set pin_fall_early = $pin_fall_probe
  end
end

* a probe that never held has no hold
let measure_failures = $measure_failures
let rise_hold = $rise_hold
let fall_hold = $fall_hold
let pin_rise_hold = $pin_rise_hold
let pin_fall_hold = $pin_fall_hold
if rise_hold < -0.5 or fall_hold < -0.5 or pin_rise_hold < -0.5 or pin_fall_hold < -0.5
  let measure_failures = measure_failures + 1
end

* core flop margin over the latch's own hold
let latch_hold = rise_hold
if fall_hold > rise_hold
  let latch_hold = fall_hold
end
let clk_to_q = $clk_to_q
let clk_to_open = $clk_to_open
let hold_margin = clk_to_q - clk_to_open - latch_hold

* the macro's input hold, from the CLK pin to the data at its pins
let input_hold = pin_rise_hold
if pin_fall_hold > input_hold
  let input_hold = pin_fall_hold
end

let hold_errors = $hold_errors
print clk_to_q clk_to_open rise_hold fall_hold latch_hold hold_margin input_hold hold_errors measure_failures
.endc

.end
