zambra-tank supply current, calibrated and running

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

vsupply vdd_pin 0 {vdd}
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
save xtop.outp xtop.outn vsupply#branch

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
tran 2p 148n 0 10p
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

* held code from 100 ns, mean current over 20 ns once the regulator has followed the code step
meas tran idd_mean avg vsupply#branch from=128n to=148n
let idd_ma = -idd_mean * 1e3
print idd_ma
.endc

.end
