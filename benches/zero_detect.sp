* Brinz zero detect: the zero word and every one-hot word with ZWS high and low, ZERO into the WR_EN gates of brz_clock

.param period=2.5n tr=0.1n block='6*period'
* the control block takes the vector period from here, and the run lasts 97 vectors
.csparam period={period}

* one word bit into its input latch, held transparent as while OPEN is high
* The bit is set for the first and fourth steps of its block of six and ZWS is low for the
* third to fifth, so each block takes ZERO down and up once through the bit and once through ZWS.
.subckt word_bit Q VPWR VGND start=0
vdata d VGND pwl(0 0 {start} 0 {start+tr} {vdd} {start+period} {vdd} {start+period+tr} 0
+ {start+3*period} 0 {start+3*period+tr} {vdd} {start+4*period} {vdd} {start+4*period+tr} 0)
xlatch d VPWR VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dlxtp_1
.ends word_bit

* supply
vpwr vpwr 0 {vdd}

* word bits, one block each after a first step of the zero word with ZWS high
xbit0 wd_0 vpwr 0 word_bit start={period+0*block}
xbit1 wd_1 vpwr 0 word_bit start={period+1*block}
xbit2 wd_2 vpwr 0 word_bit start={period+2*block}
xbit3 wd_3 vpwr 0 word_bit start={period+3*block}
xbit4 wd_4 vpwr 0 word_bit start={period+4*block}
xbit5 wd_5 vpwr 0 word_bit start={period+5*block}
xbit6 wd_6 vpwr 0 word_bit start={period+6*block}
xbit7 wd_7 vpwr 0 word_bit start={period+7*block}
xbit8 wd_8 vpwr 0 word_bit start={period+8*block}
xbit9 wd_9 vpwr 0 word_bit start={period+9*block}
xbit10 wd_10 vpwr 0 word_bit start={period+10*block}
xbit11 wd_11 vpwr 0 word_bit start={period+11*block}
xbit12 wd_12 vpwr 0 word_bit start={period+12*block}
xbit13 wd_13 vpwr 0 word_bit start={period+13*block}
xbit14 wd_14 vpwr 0 word_bit start={period+14*block}
xbit15 wd_15 vpwr 0 word_bit start={period+15*block}

* ZWS and its latch
vzws zws 0 pulse({vdd} 0 {3*period} {tr} {tr} {3*period-tr} {block})
xlatch_zws zws vpwr 0 0 vpwr vpwr zws_l sky130_fd_sc_hd__dlxtp_1

* zero detect
xdut wd_0 wd_1 wd_2 wd_3 wd_4 wd_5 wd_6 wd_7
+ wd_8 wd_9 wd_10 wd_11 wd_12 wd_13 wd_14 wd_15 zws_l zero vpwr 0 brz_zero_detect

* write drivers on WD, as in the macro
xwrite0 wd_0 wbl_0 wblb_0 vpwr 0 brz_write_driver
xwrite1 wd_1 wbl_1 wblb_1 vpwr 0 brz_write_driver
xwrite2 wd_2 wbl_2 wblb_2 vpwr 0 brz_write_driver
xwrite3 wd_3 wbl_3 wblb_3 vpwr 0 brz_write_driver
xwrite4 wd_4 wbl_4 wblb_4 vpwr 0 brz_write_driver
xwrite5 wd_5 wbl_5 wblb_5 vpwr 0 brz_write_driver
xwrite6 wd_6 wbl_6 wblb_6 vpwr 0 brz_write_driver
xwrite7 wd_7 wbl_7 wblb_7 vpwr 0 brz_write_driver
xwrite8 wd_8 wbl_8 wblb_8 vpwr 0 brz_write_driver
xwrite9 wd_9 wbl_9 wblb_9 vpwr 0 brz_write_driver
xwrite10 wd_10 wbl_10 wblb_10 vpwr 0 brz_write_driver
xwrite11 wd_11 wbl_11 wblb_11 vpwr 0 brz_write_driver
xwrite12 wd_12 wbl_12 wblb_12 vpwr 0 brz_write_driver
xwrite13 wd_13 wbl_13 wblb_13 vpwr 0 brz_write_driver
xwrite14 wd_14 wbl_14 wblb_14 vpwr 0 brz_write_driver
xwrite15 wd_15 wbl_15 wblb_15 vpwr 0 brz_write_driver

* ZERO load: the WR_EN gates of brz_clock and the wire
xzero_p vpwr zero vpwr vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ MWRP3 of brz_clock
xzero_n 0 zero 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' $ MWRN3 of brz_clock
cw_zero zero 0 10f

.control
set num_threads=1
option seed=1
save v(vpwr) v(zero) v(zws_l) v(wd_0) v(wd_1) v(wd_2) v(wd_3) v(wd_4) v(wd_5) v(wd_6) v(wd_7)
+ v(wd_8) v(wd_9) v(wd_10) v(wd_11) v(wd_12) v(wd_13) v(wd_14) v(wd_15)
let stop = 97 * period
tran 20p $&stop 0 200p

* thresholds from the supply
let supply = 0
meas tran supply find v(vpwr) at=1n
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply
let block = 6 * period

* per step of a block: ZERO after it, the input that changed, and the vector
* Vectors are numbered 2 * word + ZWS, word 0 being the zero word and word 1 + i bit i alone.
compose settled values 0 1 0 0 0 1
compose from_zws values 0 0 1 0 0 1
compose bit_set values 1 0 0 1 0 0
compose zws_level values 1 1 0 0 0 1
let wrong = vector(34) * 0
let checked = vector(34) * 0
let engage = 0
let release = 0

* the zero word with ZWS high before the first block
let level = -1
meas tran level find v(zero) at=$&period
let checked[1] = 1
let previous_ok = 1
if level < high
  let wrong[1] = 1
  let previous_ok = 0
end
let previous = 1

* each bit's block
* A delay is measured only where ZERO settled right both before and after its change,
* so a suppressed or stuck ZERO is counted as a wrong vector and never fails a measure.
let bit = 0
while bit < 16
  let step = 0
  while step < 6
    let start = period + bit * block + step * period
    let sample = start + period
    let expected = settled[step]
    let index = 2 * bit_set[step] * (bit + 1) + zws_level[step]
    let checked[index] = 1
    let level = -1
    meas tran level find v(zero) at=$&sample
    let ok = 1
    if expected > 0.5
      if level < high
        let ok = 0
      end
    else
      if level > low
        let ok = 0
      end
    end
    if ok < 0.5
      let wrong[index] = 1
    end
    if ok > 0.5 and previous_ok > 0.5 and expected ne previous
      let input_at = -1
      let zero_at = -1
      if from_zws[step] > 0.5
        meas tran input_at when v(zws_l)=$&half cross=1 from=$&start
      else
        meas tran input_at when v(wd_$&bit)=$&half cross=1 from=$&start
      end
      if expected > 0.5
        meas tran zero_at when v(zero)=$&half rise=1 from=$&start
      else
        meas tran zero_at when v(zero)=$&half fall=1 from=$&start
      end
      if input_at < 0 or zero_at < 0
        let wrong[index] = 1
      else
        if expected > 0.5
          if zero_at - input_at > engage
            let engage = zero_at - input_at
          end
        else
          if zero_at - input_at > release
            let release = zero_at - input_at
          end
        end
      end
    end
    let previous = expected
    let previous_ok = ok
    let step = step + 1
  end
  let bit = bit + 1
end

* figures
let errors = 0
let vectors = 0
let index = 0
while index < 34
  let errors = errors + wrong[index]
  let vectors = vectors + checked[index]
  let index = index + 1
end
let engage_ns = engage * 1e9
let release_ns = release * 1e9
print errors vectors engage_ns release_ns
.endc

.end
