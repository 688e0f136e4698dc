* Brinz brz_clock and brz_sequencer: phases, replica wordline and wake-up

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/xschem/brz_clock.spice
.include ../../build/xschem/brz_wordline_driver.spice
.include ../../build/seq/brz_sequencer.spice
.temp 27
.param vdd=1.8
.option seed=1
.csparam half='vdd/2'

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
.subckt read_gate G VSS
XN VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42
.ends

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock and power-down, rising edges at 5 ns and every 10 ns after
Vclk clk_source vss PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xclkbuf clk_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
Vpd pd_source vss PWL(0 {vdd} 21.95n {vdd} 22.05n 0 61.95n 0 62.05n {vdd} 82.95n {vdd} 83.05n 0)
Xpdbuf pd_source vss vss vdd vdd pd sky130_fd_sc_hd__buf_2

* write enable from a core flop and an input latch, writes at 35, 55 and 95 ns
Vwe we_source vss PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0 79.95n 0 80.05n {vdd} 89.95n {vdd} 90.05n 0)
Xwebuf we_source vss vss vdd vdd we_d sky130_fd_sc_hd__buf_1
Xweflop clk we_d vss vss vdd vdd we_core sky130_fd_sc_hd__dfxtp_1
Cwe we_core vss 10f
Xwelatch we_core open vss vss vdd vdd we sky130_fd_sc_hd__dlxtp_1

* blocks
Xsequencer clk pd pre_en wl_en clamp_in ready vdd vss brz_sequencer
Xclock clk pre_en wl_en we clamp_in pre_n rd_en wr_en clamp open vdd vss brz_clock

* PRE_N: 32 precharge pfets and wire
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

* RD_EN: 31 idle wordline drivers and one selected, with its read wordline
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
Xrwl vdd vdd rd_en rwl vdd vss brz_wordline_driver
Crden rd_en vss 60f
Xread_gate1 rwl vss read_gate
Xread_gate2 rwl vss read_gate
Xread_gate3 rwl vss read_gate
Xread_gate4 rwl vss read_gate
Xread_gate5 rwl vss read_gate
Xread_gate6 rwl vss read_gate
Xread_gate7 rwl vss read_gate
Xread_gate8 rwl vss read_gate
Xread_gate9 rwl vss read_gate
Xread_gate10 rwl vss read_gate
Xread_gate11 rwl vss read_gate
Xread_gate12 rwl vss read_gate
Xread_gate13 rwl vss read_gate
Xread_gate14 rwl vss read_gate
Xread_gate15 rwl vss read_gate
Xread_gate16 rwl vss read_gate
Crwl rwl vss 12f

* WR_EN: 15 idle wordline drivers and one selected, with its write wordline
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
Xwwl vdd vdd wr_en wwl vdd vss brz_wordline_driver
Cwren wr_en vss 40f
Xaccess_gate1 wwl vss access_gate
Xaccess_gate2 wwl vss access_gate
Xaccess_gate3 wwl vss access_gate
Xaccess_gate4 wwl vss access_gate
Xaccess_gate5 wwl vss access_gate
Xaccess_gate6 wwl vss access_gate
Xaccess_gate7 wwl vss access_gate
Xaccess_gate8 wwl vss access_gate
Xaccess_gate9 wwl vss access_gate
Xaccess_gate10 wwl vss access_gate
Xaccess_gate11 wwl vss access_gate
Xaccess_gate12 wwl vss access_gate
Xaccess_gate13 wwl vss access_gate
Xaccess_gate14 wwl vss access_gate
Xaccess_gate15 wwl vss access_gate
Xaccess_gate16 wwl vss access_gate
Xaccess_gate17 wwl vss access_gate
Xaccess_gate18 wwl vss access_gate
Xaccess_gate19 wwl vss access_gate
Xaccess_gate20 wwl vss access_gate
Xaccess_gate21 wwl vss access_gate
Xaccess_gate22 wwl vss access_gate
Xaccess_gate23 wwl vss access_gate
Xaccess_gate24 wwl vss access_gate
Xaccess_gate25 wwl vss access_gate
Xaccess_gate26 wwl vss access_gate
Xaccess_gate27 wwl vss access_gate
Xaccess_gate28 wwl vss access_gate
Xaccess_gate29 wwl vss access_gate
Xaccess_gate30 wwl vss access_gate
Xaccess_gate31 wwl vss access_gate
Xaccess_gate32 wwl vss access_gate
Cwwl wwl vss 12f

* CLAMP: 32 clamp nfets and wire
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

* OPEN: the other 28 input latches and wire
Xlatch1 vss open vss vss vdd vdd q1 sky130_fd_sc_hd__dlxtp_1
Xlatch2 vss open vss vss vdd vdd q2 sky130_fd_sc_hd__dlxtp_1
Xlatch3 vss open vss vss vdd vdd q3 sky130_fd_sc_hd__dlxtp_1
Xlatch4 vss open vss vss vdd vdd q4 sky130_fd_sc_hd__dlxtp_1
Xlatch5 vss open vss vss vdd vdd q5 sky130_fd_sc_hd__dlxtp_1
Xlatch6 vss open vss vss vdd vdd q6 sky130_fd_sc_hd__dlxtp_1
Xlatch7 vss open vss vss vdd vdd q7 sky130_fd_sc_hd__dlxtp_1
Xlatch8 vss open vss vss vdd vdd q8 sky130_fd_sc_hd__dlxtp_1
Xlatch9 vss open vss vss vdd vdd q9 sky130_fd_sc_hd__dlxtp_1
Xlatch10 vss open vss vss vdd vdd q10 sky130_fd_sc_hd__dlxtp_1
Xlatch11 vss open vss vss vdd vdd q11 sky130_fd_sc_hd__dlxtp_1
Xlatch12 vss open vss vss vdd vdd q12 sky130_fd_sc_hd__dlxtp_1
Xlatch13 vss open vss vss vdd vdd q13 sky130_fd_sc_hd__dlxtp_1
Xlatch14 vss open vss vss vdd vdd q14 sky130_fd_sc_hd__dlxtp_1
Xlatch15 vss open vss vss vdd vdd q15 sky130_fd_sc_hd__dlxtp_1
Xlatch16 vss open vss vss vdd vdd q16 sky130_fd_sc_hd__dlxtp_1
Xlatch17 vss open vss vss vdd vdd q17 sky130_fd_sc_hd__dlxtp_1
Xlatch18 vss open vss vss vdd vdd q18 sky130_fd_sc_hd__dlxtp_1
Xlatch19 vss open vss vss vdd vdd q19 sky130_fd_sc_hd__dlxtp_1
Xlatch20 vss open vss vss vdd vdd q20 sky130_fd_sc_hd__dlxtp_1
Xlatch21 vss open vss vss vdd vdd q21 sky130_fd_sc_hd__dlxtp_1
Xlatch22 vss open vss vss vdd vdd q22 sky130_fd_sc_hd__dlxtp_1
Xlatch23 vss open vss vss vdd vdd q23 sky130_fd_sc_hd__dlxtp_1
Xlatch24 vss open vss vss vdd vdd q24 sky130_fd_sc_hd__dlxtp_1
Xlatch25 vss open vss vss vdd vdd q25 sky130_fd_sc_hd__dlxtp_1
Xlatch26 vss open vss vss vdd vdd q26 sky130_fd_sc_hd__dlxtp_1
Xlatch27 vss open vss vss vdd vdd q27 sky130_fd_sc_hd__dlxtp_1
Xlatch28 vss open vss vss vdd vdd q28 sky130_fd_sc_hd__dlxtp_1
Copen open vss 60f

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
