zambra-tank frequency against supply at the calibrated code

.include ../ip/zt_regulator.spice
.include ../ip/zt_spiral.spice
.include ../ip/zt_osc.spice
.include ../ip/zt_buffer.spice
.include ../ip/zt_prescaler.spice
.include ../ip/zambra_tank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param q_ratio=1
.csparam q_ratio_used={q_ratio}
.option method=trap reltol=1e-3

* supply, stepped in the second run
vsupply vdd_pin 0 pwl(0 {vdd} 1u {vdd})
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

* band code counting down from 15, 8 ns a code from 30 ns
vband0 band0_pin 0 pulse(0 1.2 30n 50p 50p 7.95n 16n)
vband1 band1_pin 0 pulse(0 1.2 30n 50p 50p 15.95n 32n)
vband2 band2_pin 0 pulse(0 1.2 30n 50p 50p 31.95n 64n)
vband3 band3_pin 0 pulse(0 1.2 30n 50p 50p 63.95n 128n)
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

* run 1: the largest code still at or above 2.5 GHz, the code the search keeps
tran 2p 158n 0 10p
rusage
let vdiff = v(xtop.outp) - v(xtop.outn)
let code = 0
let step = 0
while step < 16
  let t_from = 30n + step * 8n + 3n
  meas tran t_a when vdiff=0 rise=1 td=$&t_from
  meas tran t_b when vdiff=0 rise=11 td=$&t_from
  let f_step = 10 / (t_b - t_a)
  if (f_step ge 2.5e9) and (code eq 0)
    let code = 15 - step
  end
  let step = step + 1
end
let bit0 = 1.2 * (code - 2 * floor(code / 2))
let bit1 = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
let bit2 = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
let bit3 = 1.2 * floor(code / 8)
print code
alter @vband0[pulse] = [ $&bit0 $&bit0 0 50p 50p 1n 2n ]
alter @vband1[pulse] = [ $&bit1 $&bit1 0 50p 50p 1n 2n ]
alter @vband2[pulse] = [ $&bit2 $&bit2 0 50p 50p 1n 2n ]
alter @vband3[pulse] = [ $&bit3 $&bit3 0 50p 50p 1n 2n ]

* run 2: held code, supply 1.08 to 1.32 V in 60 mV steps of 80 ns, each read over its last 40 ns,
* after 100 ns more at 1.08 V:
* over the first 80 ns after en_core the regulator and the tail are still settling from the core's
* start and the frequency reads 0.9 MHz low at a fixed supply
alter @vsupply[pwl] = [ 0 1.08 180n 1.08 190n 1.14 260n 1.14 270n 1.20 340n 1.20 350n 1.26 420n 1.26 430n 1.32 1u 1.32 ]
tran 2p 505n 0 10p
rusage
let vdiff = v(xtop.outp) - v(xtop.outn)
let f_low = 1e12
let f_high = 0
let level = 0
while level < 5
  let t_from = 140n + level * 80n
  meas tran t_a when vdiff=0 rise=1 td=$&t_from
  meas tran t_b when vdiff=0 rise=101 td=$&t_from
  let f_level = 100 / (t_b - t_a)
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
