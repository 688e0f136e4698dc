* Brinz brz_clock and brz_sequencer: phases, replica wordline and wake-up

.include ../../build/seq/brz_sequencer.spice
.option seed=1
.csparam half='vdd/2'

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
.subckt read_gate G VGND
XN VGND G VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
.ends

* supplies
Vdd vpwr 0 {vdd}
Vss vgnd 0 0

* clock and power-down, rising edges at 5 ns and every 10 ns after
Vclk clk_source vgnd PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xclkbuf clk_source vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__buf_4
Vpd pd_source vgnd PWL(0 {vdd} 21.95n {vdd} 22.05n 0 61.95n 0 62.05n {vdd} 82.95n {vdd} 83.05n 0)
Xpdbuf pd_source vgnd vgnd vpwr vpwr pd sky130_fd_sc_hd__buf_2

* write enable from a core flop and an input latch, writes at 35, 55 and 95 ns
Vwe we_source vgnd PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0 79.95n 0 80.05n {vdd} 89.95n {vdd} 90.05n 0)
Xwebuf we_source vgnd vgnd vpwr vpwr we_d sky130_fd_sc_hd__buf_1
Xweflop clk we_d vgnd vgnd vpwr vpwr we_core sky130_fd_sc_hd__dfxtp_1
Cwe we_core vgnd 10f
Xwelatch we_core open vgnd vgnd vpwr vpwr we sky130_fd_sc_hd__dlxtp_1

* blocks
Xsequencer clk pd pre_en wl_en clamp_in ready vpwr vgnd brz_sequencer
Xclock clk pre_en wl_en we vgnd clamp_in pre_n rd_en wr_en clamp open vpwr vgnd brz_clock

* PRE_N: 32 precharge pfets and wire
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

* RD_EN: 31 idle wordline drivers and one selected, with its read wordline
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
Xrwl vpwr vpwr rd_en rwl vpwr vgnd brz_wordline_driver
Crden rd_en vgnd 60f
Xread_gate1 rwl vgnd read_gate
Xread_gate2 rwl vgnd read_gate
Xread_gate3 rwl vgnd read_gate
Xread_gate4 rwl vgnd read_gate
Xread_gate5 rwl vgnd read_gate
Xread_gate6 rwl vgnd read_gate
Xread_gate7 rwl vgnd read_gate
Xread_gate8 rwl vgnd read_gate
Xread_gate9 rwl vgnd read_gate
Xread_gate10 rwl vgnd read_gate
Xread_gate11 rwl vgnd read_gate
Xread_gate12 rwl vgnd read_gate
Xread_gate13 rwl vgnd read_gate
Xread_gate14 rwl vgnd read_gate
Xread_gate15 rwl vgnd read_gate
Xread_gate16 rwl vgnd read_gate
Crwl rwl vgnd 12f

* WR_EN: 15 idle wordline drivers and one selected, with its write wordline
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
Xwwl vpwr vpwr wr_en wwl vpwr vgnd brz_wordline_driver
Cwren wr_en vgnd 40f
Xaccess_gate1 wwl vgnd access_gate
Xaccess_gate2 wwl vgnd access_gate
Xaccess_gate3 wwl vgnd access_gate
Xaccess_gate4 wwl vgnd access_gate
Xaccess_gate5 wwl vgnd access_gate
Xaccess_gate6 wwl vgnd access_gate
Xaccess_gate7 wwl vgnd access_gate
Xaccess_gate8 wwl vgnd access_gate
Xaccess_gate9 wwl vgnd access_gate
Xaccess_gate10 wwl vgnd access_gate
Xaccess_gate11 wwl vgnd access_gate
Xaccess_gate12 wwl vgnd access_gate
Xaccess_gate13 wwl vgnd access_gate
Xaccess_gate14 wwl vgnd access_gate
Xaccess_gate15 wwl vgnd access_gate
Xaccess_gate16 wwl vgnd access_gate
Xaccess_gate17 wwl vgnd access_gate
Xaccess_gate18 wwl vgnd access_gate
Xaccess_gate19 wwl vgnd access_gate
Xaccess_gate20 wwl vgnd access_gate
Xaccess_gate21 wwl vgnd access_gate
Xaccess_gate22 wwl vgnd access_gate
Xaccess_gate23 wwl vgnd access_gate
Xaccess_gate24 wwl vgnd access_gate
Xaccess_gate25 wwl vgnd access_gate
Xaccess_gate26 wwl vgnd access_gate
Xaccess_gate27 wwl vgnd access_gate
Xaccess_gate28 wwl vgnd access_gate
Xaccess_gate29 wwl vgnd access_gate
Xaccess_gate30 wwl vgnd access_gate
Xaccess_gate31 wwl vgnd access_gate
Xaccess_gate32 wwl vgnd access_gate
Cwwl wwl vgnd 12f

* CLAMP: 32 clamp nfets and wire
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

* OPEN: the other 28 input latches and wire
Xlatch1 vgnd open vgnd vgnd vpwr vpwr q1 sky130_fd_sc_hd__dlxtp_1
Xlatch2 vgnd open vgnd vgnd vpwr vpwr q2 sky130_fd_sc_hd__dlxtp_1
Xlatch3 vgnd open vgnd vgnd vpwr vpwr q3 sky130_fd_sc_hd__dlxtp_1
Xlatch4 vgnd open vgnd vgnd vpwr vpwr q4 sky130_fd_sc_hd__dlxtp_1
Xlatch5 vgnd open vgnd vgnd vpwr vpwr q5 sky130_fd_sc_hd__dlxtp_1
Xlatch6 vgnd open vgnd vgnd vpwr vpwr q6 sky130_fd_sc_hd__dlxtp_1
Xlatch7 vgnd open vgnd vgnd vpwr vpwr q7 sky130_fd_sc_hd__dlxtp_1
Xlatch8 vgnd open vgnd vgnd vpwr vpwr q8 sky130_fd_sc_hd__dlxtp_1
Xlatch9 vgnd open vgnd vgnd vpwr vpwr q9 sky130_fd_sc_hd__dlxtp_1
Xlatch10 vgnd open vgnd vgnd vpwr vpwr q10 sky130_fd_sc_hd__dlxtp_1
Xlatch11 vgnd open vgnd vgnd vpwr vpwr q11 sky130_fd_sc_hd__dlxtp_1
Xlatch12 vgnd open vgnd vgnd vpwr vpwr q12 sky130_fd_sc_hd__dlxtp_1
Xlatch13 vgnd open vgnd vgnd vpwr vpwr q13 sky130_fd_sc_hd__dlxtp_1
Xlatch14 vgnd open vgnd vgnd vpwr vpwr q14 sky130_fd_sc_hd__dlxtp_1
Xlatch15 vgnd open vgnd vgnd vpwr vpwr q15 sky130_fd_sc_hd__dlxtp_1
Xlatch16 vgnd open vgnd vgnd vpwr vpwr q16 sky130_fd_sc_hd__dlxtp_1
Xlatch17 vgnd open vgnd vgnd vpwr vpwr q17 sky130_fd_sc_hd__dlxtp_1
Xlatch18 vgnd open vgnd vgnd vpwr vpwr q18 sky130_fd_sc_hd__dlxtp_1
Xlatch19 vgnd open vgnd vgnd vpwr vpwr q19 sky130_fd_sc_hd__dlxtp_1
Xlatch20 vgnd open vgnd vgnd vpwr vpwr q20 sky130_fd_sc_hd__dlxtp_1
Xlatch21 vgnd open vgnd vgnd vpwr vpwr q21 sky130_fd_sc_hd__dlxtp_1
Xlatch22 vgnd open vgnd vgnd vpwr vpwr q22 sky130_fd_sc_hd__dlxtp_1
Xlatch23 vgnd open vgnd vgnd vpwr vpwr q23 sky130_fd_sc_hd__dlxtp_1
Xlatch24 vgnd open vgnd vgnd vpwr vpwr q24 sky130_fd_sc_hd__dlxtp_1
Xlatch25 vgnd open vgnd vgnd vpwr vpwr q25 sky130_fd_sc_hd__dlxtp_1
Xlatch26 vgnd open vgnd vgnd vpwr vpwr q26 sky130_fd_sc_hd__dlxtp_1
Xlatch27 vgnd open vgnd vgnd vpwr vpwr q27 sky130_fd_sc_hd__dlxtp_1
Xlatch28 vgnd open vgnd vgnd vpwr vpwr q28 sky130_fd_sc_hd__dlxtp_1
Copen open vgnd 60f

.control
set num_threads=1
save v(clk) v(pd) v(pre_n) v(rd_en) v(open) v(clamp) v(ready) v(wwl) v(xclock.repl)
tran 20p 102n

* a failed meas keeps the value set before it, which is counted
let measure_failures = 0

* CLK to RD_EN and CLK to OPEN, worst of the normal edges
let clk_to_rd_en = 0
let clk_to_open = 0
foreach edge 25e-9 35e-9 45e-9 55e-9 85e-9 95e-9
  let clk_at = 0
  let rd_en_at = 0
  let open_at = 0
  meas tran clk_at when v(clk)=$&half rise=1 from=$edge
  meas tran rd_en_at when v(rd_en)=$&half rise=1 from=$edge
  meas tran open_at when v(open)=$&half fall=1 from=$edge
  if clk_at = 0 or rd_en_at = 0 or open_at = 0
    let measure_failures = measure_failures + 1
  end
  if rd_en_at - clk_at > clk_to_rd_en
    let clk_to_rd_en = rd_en_at - clk_at
  end
  if open_at - clk_at > clk_to_open
    let clk_to_open = open_at - clk_at
  end
end

* replica before precharge, replica after the write wordline
let repl_to_pre_n = 1
let wwl_to_repl = 1
foreach edge 30e-9 40e-9 50e-9 60e-9 90e-9 100e-9
  let repl_at = 0
  let pre_n_at = 0
  meas tran repl_at when v(xclock.repl)=$&half fall=1 from=$edge
  meas tran pre_n_at when v(pre_n)=$&half fall=1 from=$edge
  if repl_at = 0 or pre_n_at = 0
    let measure_failures = measure_failures + 1
  end
  if pre_n_at - repl_at < repl_to_pre_n
    let repl_to_pre_n = pre_n_at - repl_at
  end
end
foreach edge 40e-9 60e-9 100e-9
  let repl_at = 0
  let wwl_at = 0
  meas tran repl_at when v(xclock.repl)=$&half fall=1 from=$edge
  meas tran wwl_at when v(wwl)=$&half fall=1 from=$edge
  if repl_at = 0 or wwl_at = 0
    let measure_failures = measure_failures + 1
  end
  if repl_at - wwl_at < wwl_to_repl
    let wwl_to_repl = repl_at - wwl_at
  end
end

* wake: release, clamp off, precharge on
let pd_to_pre_n = 0
let clamp_to_pre_n = 1
foreach edge 20e-9 80e-9
  let pd_at = 0
  let clamp_at = 0
  let pre_n_at = 0
  meas tran pd_at when v(pd)=$&half fall=1 from=$edge
  meas tran clamp_at when v(clamp)=$&half fall=1 from=$edge
  meas tran pre_n_at when v(pre_n)=$&half fall=1 from=$edge
  if pd_at = 0 or clamp_at = 0 or pre_n_at = 0
    let measure_failures = measure_failures + 1
  end
  if pre_n_at - pd_at > pd_to_pre_n
    let pd_to_pre_n = pre_n_at - pd_at
  end
  if pre_n_at - clamp_at < clamp_to_pre_n
    let clamp_to_pre_n = pre_n_at - clamp_at
  end
end

* power-down and wake sequence
let sequence_errors = 0
meas tran level find v(clamp) at=12e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(pre_n) at=12e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=12e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(clamp) at=24e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(pre_n) at=24e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=24e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=28e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(rd_en) at=28e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(pre_n) at=64e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(rd_en) at=64e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=64e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(clamp) at=68e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=68e-9
if level > half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(ready) at=88e-9
if level < half
  let sequence_errors = sequence_errors + 1
end
meas tran level find v(clamp) at=88e-9
if level > half
  let sequence_errors = sequence_errors + 1
end

* figures
print clk_to_rd_en clk_to_open repl_to_pre_n wwl_to_repl pd_to_pre_n clamp_to_pre_n sequence_errors measure_failures
.endc

.end
