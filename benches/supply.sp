zambra-tank frequency against supply at the calibrated code

.include ../ip/zt_regulator.spice
.include ../ip/zt_bias.spice
.include ../ip/zt_spiral.spice
.include ../ip/zt_osc.spice
.include ../ip/zt_buffer.spice
.include ../ip/zt_prescaler.spice
.include ../ip/zambra_tank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param q_ratio=1
.csparam q_ratio_used={q_ratio}
.option method=trap reltol=1e-3
* klu read every figure of this deck as the default solver did at the four corners, for 1 to 17% less cpu
.option klu

* supply at the corner during the search, then stepped
vsupply vdd_pin 0 pwl(0 {vdd} 100n {vdd} 100.1n 1.08 200n 1.08 210n 1.14 270n 1.14 280n 1.20 340n 1.20 350n 1.26 410n 1.26 420n 1.32 1u 1.32)
rsupply vdd_pin vdd 0.5

vreference vref_pin 0 0.6
rreference vref_pin vref 10k
vcontrol vctrl_pin 0 0.6
rcontrol vctrl_pin vctrl 1k

* regulator on from the operating point, so it starts settled; tail into the pair at 5 ns
ven_reg en_reg_pin 0 1.2
ren_reg en_reg_pin en_reg 1k
ven_core en_core_pin 0 pwl(0 0 5n 0 5.1n 1.2)
ren_core en_core_pin en_core 1k

* first trial code 8 from 30 ns; the deck sets each later code as it goes
vband0 band0_pin 0 pulse(0 0 30n 50p 50p 1u 2u)
vband1 band1_pin 0 pulse(0 0 30n 50p 50p 1u 2u)
vband2 band2_pin 0 pulse(0 0 30n 50p 50p 1u 2u)
vband3 band3_pin 0 pulse(0 1.2 30n 50p 50p 1u 2u)
rband0 band0_pin band0 1k
rband1 band1_pin band1 1k
rband2 band2_pin band2 1k
rband3 band3_pin band3 1k

xtop vdd vref vctrl en_reg en_core band0 band1 band2 band3 ck_p ck_n ck_div8 0 zambra_tank

* tank noise stand-in: 50 uV differential kick as the core turns on
ikick xtop.outp xtop.outn pulse(0 40n 8n 100p 100p 1n 10u)

.control
set num_threads=1
print q_ratio_used

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead
altermod xtop.xosc.xvaractor:dsubw tlevc=1
save xtop.outp xtop.outn

* four trials from bit 3 down, each read over 10 cycles; the first is read 20 ns after its code step,
* while the varactor bias and the amplitude finish settling from the core's start, and each later one
* 10 ns after its step, because a bit turning off leaves its plates to recover through their resistors;
* a bit is kept while the code still runs at or above 2.5 GHz, the search's own rule,
* and the run stops after each trial so that the next code can be set
let code = 0
let trial = 3
* levels that the band sources hold, bit 3 from its step at 30 ns
let bit3 = 1.2
let bit2 = 0
let bit1 = 0
let bit0 = 0
let t_stop = 55n
stop when time > $&t_stop
tran 2p 480n 0 10p
while trial ge 0
  let t_from = t_stop - 5n
  let vdiff = v(xtop.outp) - v(xtop.outn)
  meas tran t_a when vdiff=0 rise=1 td=$&t_from
  meas tran t_b when vdiff=0 rise=11 td=$&t_from
  let f_trial = 10 / (t_b - t_a)
  let trial_code = code + 2^trial
  if f_trial ge 2.5e9
    let code = trial_code
  end
  echo "trial code $&trial_code: $&f_trial Hz"
  let next = code
  if trial gt 0
    let next = code + 2^(trial - 1)
  end
  let old3 = bit3
  let old2 = bit2
  let old1 = bit1
  let old0 = bit0
  let bit0 = 1.2 * (next - 2 * floor(next / 2))
  let bit1 = 1.2 * (floor(next / 2) - 2 * floor(next / 4))
  let bit2 = 1.2 * (floor(next / 4) - 2 * floor(next / 8))
  let bit3 = 1.2 * floor(next / 8)
  let t_edge = t_stop + 0.1n
  alter @vband0[pulse] = [ $&old0 $&bit0 $&t_edge 50p 50p 1u 2u ]
  alter @vband1[pulse] = [ $&old1 $&bit1 $&t_edge 50p 50p 1u 2u ]
  alter @vband2[pulse] = [ $&old2 $&bit2 $&t_edge 50p 50p 1u 2u ]
  alter @vband3[pulse] = [ $&old3 $&bit3 $&t_edge 50p 50p 1u 2u ]
  delete all
  let trial = trial - 1
  if trial ge 0
    let t_stop = t_stop + 15n
    stop when time > $&t_stop
  end
  resume
end
rusage
print code

* held code from 100 ns, supply 1.08 V for 100 ns, then 1.14 to 1.32 V in 60 mV steps of 70 ns,
* each level read over 70 cycles from 40 ns after its ramp: after a supply step vreg moves by a
* few mV until the regulator recovers, and at 200 to 350 MHz/V of pushing on vreg that is tenths of a MHz
let vdiff = v(xtop.outp) - v(xtop.outn)
let f_low = 1e12
let f_high = 0
let level = 0
while level < 5
  let t_from = 170n + level * 70n
  meas tran t_a when vdiff=0 rise=1 td=$&t_from
  meas tran t_b when vdiff=0 rise=71 td=$&t_from
  let f_level = 70 / (t_b - t_a)
  let supply_level = 1.08 + 0.06 * level
  echo "supply $&supply_level V: $&f_level Hz"
  if f_level lt f_low
    let f_low = f_level
  end
  if f_level gt f_high
    let f_high = f_level
  end
  let level = level + 1
end
let shift_mhz = (f_high - f_low) / 1e6
print shift_mhz
.endc

.end
