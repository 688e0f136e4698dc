* Brinz input latches against the clock-to-output of the core's flops

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/brz_clock.spice
.include ../../build/seq/brz_sequencer.spice
.temp 27
.param vdd=1.8
.option seed=1
.csparam half='vdd/2'

* data edges of the hold probes, moved by the hold search
.param rise_at=15n fall_at=15n

* loads
.subckt enable_input EN VDD VSS
XN VSS EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0
XP VDD EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
.ends
.subckt precharge_gate G VDD
XP VDD G VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
.ends
.subckt access_gate G VSS
XN VSS G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock, power-down released before the second edge
Vclk clk_source vss PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xclkbuf clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
Vpd pd_source vss PWL(0 {vdd} 7.95n {vdd} 8.05n 0)
Xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* clock block with its loads
Xsequencer clk pd pre_en wl_en clamp_in ready vdd vss brz_sequencer
Xclock clk pre_en wl_en vss clamp_in pre_n rd_en wr_en clamp open vdd vss brz_clock
Xprecharge1 pre_n vdd precharge_gate
Xprecharge2 pre_n vdd precharge_gate
Xprecharge3 pre_n vdd precharge_gate
Xprecharge4 pre_n vdd precharge_gate
Xprecharge5 pre_n vdd precharge_gate
Xprecharge6 pre_n vdd precharge_gate
Xprecharge7 pre_n vdd precharge_gate
Xprecharge8 pre_n vdd precharge_gate
Xprecharge9 pre_n vdd precharge_gate
Xprecharge10 pre_n vdd precharge_gate
Xprecharge11 pre_n vdd precharge_gate
Xprecharge12 pre_n vdd precharge_gate
Xprecharge13 pre_n vdd precharge_gate
Xprecharge14 pre_n vdd precharge_gate
Xprecharge15 pre_n vdd precharge_gate
Xprecharge16 pre_n vdd precharge_gate
Xprecharge17 pre_n vdd precharge_gate
Xprecharge18 pre_n vdd precharge_gate
Xprecharge19 pre_n vdd precharge_gate
Xprecharge20 pre_n vdd precharge_gate
Xprecharge21 pre_n vdd precharge_gate
Xprecharge22 pre_n vdd precharge_gate
Xprecharge23 pre_n vdd precharge_gate
Xprecharge24 pre_n vdd precharge_gate
Xprecharge25 pre_n vdd precharge_gate
Xprecharge26 pre_n vdd precharge_gate
Xprecharge27 pre_n vdd precharge_gate
Xprecharge28 pre_n vdd precharge_gate
Xprecharge29 pre_n vdd precharge_gate
Xprecharge30 pre_n vdd precharge_gate
Xprecharge31 pre_n vdd precharge_gate
Xprecharge32 pre_n vdd precharge_gate
Cpre pre_n vss 60f
Xread_enable1 rd_en vdd vss enable_input
Xread_enable2 rd_en vdd vss enable_input
Xread_enable3 rd_en vdd vss enable_input
Xread_enable4 rd_en vdd vss enable_input
Xread_enable5 rd_en vdd vss enable_input
Xread_enable6 rd_en vdd vss enable_input
Xread_enable7 rd_en vdd vss enable_input
Xread_enable8 rd_en vdd vss enable_input
Xread_enable9 rd_en vdd vss enable_input
Xread_enable10 rd_en vdd vss enable_input
Xread_enable11 rd_en vdd vss enable_input
Xread_enable12 rd_en vdd vss enable_input
Xread_enable13 rd_en vdd vss enable_input
Xread_enable14 rd_en vdd vss enable_input
Xread_enable15 rd_en vdd vss enable_input
Xread_enable16 rd_en vdd vss enable_input
Xread_enable17 rd_en vdd vss enable_input
Xread_enable18 rd_en vdd vss enable_input
Xread_enable19 rd_en vdd vss enable_input
Xread_enable20 rd_en vdd vss enable_input
Xread_enable21 rd_en vdd vss enable_input
Xread_enable22 rd_en vdd vss enable_input
Xread_enable23 rd_en vdd vss enable_input
Xread_enable24 rd_en vdd vss enable_input
Xread_enable25 rd_en vdd vss enable_input
Xread_enable26 rd_en vdd vss enable_input
Xread_enable27 rd_en vdd vss enable_input
Xread_enable28 rd_en vdd vss enable_input
Xread_enable29 rd_en vdd vss enable_input
Xread_enable30 rd_en vdd vss enable_input
Xread_enable31 rd_en vdd vss enable_input
Xread_enable32 rd_en vdd vss enable_input
Crden rd_en vss 60f
Xwrite_enable1 wr_en vdd vss enable_input
Xwrite_enable2 wr_en vdd vss enable_input
Xwrite_enable3 wr_en vdd vss enable_input
Xwrite_enable4 wr_en vdd vss enable_input
Xwrite_enable5 wr_en vdd vss enable_input
Xwrite_enable6 wr_en vdd vss enable_input
Xwrite_enable7 wr_en vdd vss enable_input
Xwrite_enable8 wr_en vdd vss enable_input
Xwrite_enable9 wr_en vdd vss enable_input
Xwrite_enable10 wr_en vdd vss enable_input
Xwrite_enable11 wr_en vdd vss enable_input
Xwrite_enable12 wr_en vdd vss enable_input
Xwrite_enable13 wr_en vdd vss enable_input
Xwrite_enable14 wr_en vdd vss enable_input
Xwrite_enable15 wr_en vdd vss enable_input
Xwrite_enable16 wr_en vdd vss enable_input
Cwren wr_en vss 40f
Xclamp1 clamp vss access_gate
Xclamp2 clamp vss access_gate
Xclamp3 clamp vss access_gate
Xclamp4 clamp vss access_gate
Xclamp5 clamp vss access_gate
Xclamp6 clamp vss access_gate
Xclamp7 clamp vss access_gate
Xclamp8 clamp vss access_gate
Xclamp9 clamp vss access_gate
Xclamp10 clamp vss access_gate
Xclamp11 clamp vss access_gate
Xclamp12 clamp vss access_gate
Xclamp13 clamp vss access_gate
Xclamp14 clamp vss access_gate
Xclamp15 clamp vss access_gate
Xclamp16 clamp vss access_gate
Xclamp17 clamp vss access_gate
Xclamp18 clamp vss access_gate
Xclamp19 clamp vss access_gate
Xclamp20 clamp vss access_gate
Xclamp21 clamp vss access_gate
Xclamp22 clamp vss access_gate
Xclamp23 clamp vss access_gate
Xclamp24 clamp vss access_gate
Xclamp25 clamp vss access_gate
Xclamp26 clamp vss access_gate
Xclamp27 clamp vss access_gate
Xclamp28 clamp vss access_gate
Xclamp29 clamp vss access_gate
Xclamp30 clamp vss access_gate
Xclamp31 clamp vss access_gate
Xclamp32 clamp vss access_gate
Cclamp clamp vss 60f
Copen open vss 60f

* core flops that toggle every cycle, each into an input latch
Xflop1 clk next1 vss vss vdd vdd core1 sky130_fd_sc_hd__dfxtp_1
Xtoggle1 core1 vss vss vdd vdd next1 sky130_fd_sc_hd__inv_1
Ccore1 core1 vss 10f
Xlatch1 core1 open vss vss vdd vdd held1 sky130_fd_sc_hd__dlxtp_1
Xflop2 clk next2 vss vss vdd vdd core2 sky130_fd_sc_hd__dfxtp_1
Xtoggle2 core2 vss vss vdd vdd next2 sky130_fd_sc_hd__inv_1
Ccore2 core2 vss 10f
Xlatch2 core2 open vss vss vdd vdd held2 sky130_fd_sc_hd__dlxtp_1
Xflop3 clk next3 vss vss vdd vdd core3 sky130_fd_sc_hd__dfxtp_1
Xtoggle3 core3 vss vss vdd vdd next3 sky130_fd_sc_hd__inv_1
Ccore3 core3 vss 10f
Xlatch3 core3 open vss vss vdd vdd held3 sky130_fd_sc_hd__dlxtp_1
Xflop4 clk next4 vss vss vdd vdd core4 sky130_fd_sc_hd__dfxtp_1
Xtoggle4 core4 vss vss vdd vdd next4 sky130_fd_sc_hd__inv_1
Ccore4 core4 vss 10f
Xlatch4 core4 open vss vss vdd vdd held4 sky130_fd_sc_hd__dlxtp_1

* hold probes, one rising and one falling data edge
Vrise rise_source vss PWL(0 0 {rise_at} 0 {rise_at+100p} {vdd})
Xrisebuf rise_source vss vss vdd vdd rise_d sky130_fd_sc_hd__buf_1
Crise rise_d vss 10f
Xriselatch rise_d open vss vss vdd vdd rise_q sky130_fd_sc_hd__dlxtp_1
Vfall fall_source vss PWL(0 {vdd} {fall_at} {vdd} {fall_at+100p} 0)
Xfallbuf fall_source vss vss vdd vdd fall_d sky130_fd_sc_hd__buf_1
Cfall fall_d vss 10f
Xfalllatch fall_d open vss vss vdd vdd fall_q sky130_fd_sc_hd__dlxtp_1

* the other 23 input latches
Xidle1 vss open vss vss vdd vdd idle1 sky130_fd_sc_hd__dlxtp_1
Xidle2 vss open vss vss vdd vdd idle2 sky130_fd_sc_hd__dlxtp_1
Xidle3 vss open vss vss vdd vdd idle3 sky130_fd_sc_hd__dlxtp_1
Xidle4 vss open vss vss vdd vdd idle4 sky130_fd_sc_hd__dlxtp_1
Xidle5 vss open vss vss vdd vdd idle5 sky130_fd_sc_hd__dlxtp_1
Xidle6 vss open vss vss vdd vdd idle6 sky130_fd_sc_hd__dlxtp_1
Xidle7 vss open vss vss vdd vdd idle7 sky130_fd_sc_hd__dlxtp_1
Xidle8 vss open vss vss vdd vdd idle8 sky130_fd_sc_hd__dlxtp_1
Xidle9 vss open vss vss vdd vdd idle9 sky130_fd_sc_hd__dlxtp_1
Xidle10 vss open vss vss vdd vdd idle10 sky130_fd_sc_hd__dlxtp_1
Xidle11 vss open vss vss vdd vdd idle11 sky130_fd_sc_hd__dlxtp_1
Xidle12 vss open vss vss vdd vdd idle12 sky130_fd_sc_hd__dlxtp_1
Xidle13 vss open vss vss vdd vdd idle13 sky130_fd_sc_hd__dlxtp_1
Xidle14 vss open vss vss vdd vdd idle14 sky130_fd_sc_hd__dlxtp_1
Xidle15 vss open vss vss vdd vdd idle15 sky130_fd_sc_hd__dlxtp_1
Xidle16 vss open vss vss vdd vdd idle16 sky130_fd_sc_hd__dlxtp_1
Xidle17 vss open vss vss vdd vdd idle17 sky130_fd_sc_hd__dlxtp_1
Xidle18 vss open vss vss vdd vdd idle18 sky130_fd_sc_hd__dlxtp_1
Xidle19 vss open vss vss vdd vdd idle19 sky130_fd_sc_hd__dlxtp_1
Xidle20 vss open vss vss vdd vdd idle20 sky130_fd_sc_hd__dlxtp_1
Xidle21 vss open vss vss vdd vdd idle21 sky130_fd_sc_hd__dlxtp_1
Xidle22 vss open vss vss vdd vdd idle22 sky130_fd_sc_hd__dlxtp_1
Xidle23 vss open vss vss vdd vdd idle23 sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
save v(clk) v(open) v(core1) v(core2) v(core3) v(core4) v(held1) v(held2) v(held3) v(held4) v(rise_d) v(rise_q) v(fall_d) v(fall_q)

* flops against the latch gate, probes out of the way
alterparam rise_at=40n
alterparam fall_at=40n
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

* latch hold: earliest data edge, each way, that leaves the probe latch holding
set rise_early = 14.4e-9
set rise_late = 15.8e-9
set fall_early = 14.4e-9
set fall_late = 15.8e-9
repeat 8
  let rise_probe = ($rise_early + $rise_late) / 2
  let fall_probe = ($fall_early + $fall_late) / 2
  set rise_probe = "$&rise_probe"
  set fall_probe = "$&fall_probe"
  alterparam rise_at=$rise_probe
  alterparam fall_at=$fall_probe
  reset
  tran 20p 17n
  meas tran rise_peak max v(rise_q) from=15.1e-9 to=17e-9
  meas tran fall_dip min v(fall_q) from=15.1e-9 to=17e-9
  if rise_peak < half
    set rise_late = $rise_probe
  else
    set rise_early = $rise_probe
  end
  if fall_dip > half
    set fall_late = $fall_probe
  else
    set fall_early = $fall_probe
  end
end

* hold from the gate falling to the data at the latch pin
alterparam rise_at=$rise_late
alterparam fall_at=$fall_late
reset
tran 20p 17n
let open_at = 0
let rise_at = 0
let fall_at = 0
meas tran open_at when v(open)=$&half fall=1 from=14e-9
meas tran rise_at when v(rise_d)=$&half rise=1 from=14e-9
meas tran fall_at when v(fall_d)=$&half fall=1 from=14e-9
let measure_failures = $measure_failures
if open_at = 0 or rise_at = 0 or fall_at = 0
  let measure_failures = measure_failures + 1
end
let hold_errors = $hold_errors
meas tran rise_peak max v(rise_q) from=15.1e-9 to=17e-9
meas tran fall_dip min v(fall_q) from=15.1e-9 to=17e-9
if rise_peak > half or fall_dip < half
  let hold_errors = hold_errors + 1
end
let rise_hold = rise_at - open_at
let fall_hold = fall_at - open_at
let latch_hold = rise_hold
if fall_hold > rise_hold
  let latch_hold = fall_hold
end
let clk_to_q = $clk_to_q
let clk_to_open = $clk_to_open
let hold_margin = clk_to_q - clk_to_open - latch_hold

print clk_to_q clk_to_open rise_hold fall_hold latch_hold hold_margin hold_errors measure_failures
.endc

.end
