* Brinz input launch: clock source to a dfxtp_1's Q at an input pin, against a buf_1 from a source

vbench vddb 0 {vdd}

* clock path of the macro benches, rising at 10, 20 and 30 ns at the source
vclk clk_src 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd}
+ 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd})
xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_16
xclkinv clk 0 0 vddb vddb clk_n sky130_fd_sc_hd__clkinv_4
cgate clk_n 0 56f
* CLK pin of the macro, its two sequencer flip-flops and the gates of brz_clock
cmacro clk 0 25f

* the flip-flop under test takes a 1 at 20 ns and a 0 at 30 ns, beside 29 idle ones
vd d 0 pwl(0 0 17.95n 0 18.05n {vdd} 27.95n {vdd} 28.05n 0)
xff clk d 0 0 vddb vddb q sky130_fd_sc_hd__dfxtp_1
xlatch_q q 0 0 0 vddb vddb latch_q sky130_fd_sc_hd__dlxtp_1
.subckt idle_flops CLK VPWR
x1 CLK 0 0 0 VPWR VPWR q1 sky130_fd_sc_hd__dfxtp_1
x2 CLK 0 0 0 VPWR VPWR q2 sky130_fd_sc_hd__dfxtp_1
x3 CLK 0 0 0 VPWR VPWR q3 sky130_fd_sc_hd__dfxtp_1
x4 CLK 0 0 0 VPWR VPWR q4 sky130_fd_sc_hd__dfxtp_1
x5 CLK 0 0 0 VPWR VPWR q5 sky130_fd_sc_hd__dfxtp_1
x6 CLK 0 0 0 VPWR VPWR q6 sky130_fd_sc_hd__dfxtp_1
x7 CLK 0 0 0 VPWR VPWR q7 sky130_fd_sc_hd__dfxtp_1
x8 CLK 0 0 0 VPWR VPWR q8 sky130_fd_sc_hd__dfxtp_1
x9 CLK 0 0 0 VPWR VPWR q9 sky130_fd_sc_hd__dfxtp_1
x10 CLK 0 0 0 VPWR VPWR q10 sky130_fd_sc_hd__dfxtp_1
.ends idle_flops
xidle1 clk vddb idle_flops
xidle2 clk vddb idle_flops
xidle3 clk vddb idle_flops

* buffered source, rising at 10 ns and falling at 20 ns, into the same latch input
vsource s 0 pwl(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)
xbuf s 0 0 vddb vddb pin sky130_fd_sc_hd__buf_1
xlatch_pin pin 0 0 0 vddb vddb latch_pin sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
option seed=1
option klu
tran 5p 32n 0 20p
let half = 0.5 * v(vddb)[0]

* The flip-flop may power up holding either value, so each edge is looked for after the one before.
let q_rise = -1
let q_fall = -1
let pin_rise = -1
let pin_fall = -1
meas tran q_rise when v(q)=$&half rise=1 from=19n
meas tran q_fall when v(q)=$&half fall=1 from=29n
meas tran pin_rise when v(pin)=$&half rise=1 from=9n
meas tran pin_fall when v(pin)=$&half fall=1 from=19n

* a launched source ramps over 0.1 ns centred on the clock source's edge plus this delay
let launch_rise_ps = ((q_rise - 20n) - (pin_rise - 10n)) * 1e12
let launch_fall_ps = ((q_fall - 30n) - (pin_fall - 20n)) * 1e12
echo "launch_rise_ps = $&launch_rise_ps"
echo "launch_fall_ps = $&launch_fall_ps"
.endc

.end
