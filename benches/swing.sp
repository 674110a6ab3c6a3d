zambra-tank tank swing and device voltages at codes 0 and 15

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
ven_reg en_reg_pin 0 {vdd}
ren_reg en_reg_pin en_reg 1k
ven_core en_core_pin 0 pwl(0 0 5n 0 5.1n {vdd})
ren_core en_core_pin en_core 1k

* band code 0, then 15 from 80 ns
vband0 band0_pin 0 pwl(0 0 80n 0 80.05n {vdd})
vband1 band1_pin 0 pwl(0 0 80n 0 80.05n {vdd})
vband2 band2_pin 0 pwl(0 0 80n 0 80.05n {vdd})
vband3 band3_pin 0 pwl(0 0 80n 0 80.05n {vdd})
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
save xtop.xosc.source xtop.xosc.tail xtop.xosc.tail_gate xtop.xosc.core_b
save xtop.xosc.steer_gate xtop.vreg xtop.xosc.drive0 xtop.xosc.drive3
save xtop.xosc.plate_p0 xtop.xosc.plate_n0 xtop.xosc.bias0
save xtop.xosc.plate_p3a xtop.xosc.plate_n3a xtop.xosc.bias3
tran 2p 200n 0 10p
rusage

* swing, peak differential, late in each code
let vdiff = v(xtop.outp) - v(xtop.outn)
meas tran peak_code0 max vdiff from=45n to=75n
meas tran peak_code15 max vdiff from=160n to=195n
let swing_vpk = peak_code0
if peak_code15 lt swing_vpk
  let swing_vpk = peak_code15
end

* terminal voltages of the pair, tail, steering and bank switches
let outp = v(xtop.outp)
let outn = v(xtop.outn)
let source = v(xtop.xosc.source)
let tail = v(xtop.xosc.tail)
let tail_gate = v(xtop.xosc.tail_gate)
let core_b = v(xtop.xosc.core_b)
let steer_gate = v(xtop.xosc.steer_gate)
let vreg = v(xtop.vreg)
let vds_pair = abs(outp - source)
let vds_pair_n = abs(outn - source)
let vgd_pair = abs(outn - outp)
let vgs_pair_p = abs(outn - source)
let vgs_pair_n = abs(outp - source)
let vds_tail = abs(tail)
let vgd_tail = abs(tail_gate - tail)
let vds_steer = abs(tail - source)
let vgs_steer = abs(steer_gate - source)
let vgd_steer = abs(steer_gate - tail)
let vds_dummy = abs(vreg - tail)
let vgs_dummy = abs(core_b - tail)
let vgd_dummy = abs(core_b - vreg)
let vds_max_v = 0
let vg_max_v = 0
let plate0_p = v(xtop.xosc.plate_p0)
let plate0_n = v(xtop.xosc.plate_n0)
let plate3_p = v(xtop.xosc.plate_p3a)
let plate3_n = v(xtop.xosc.plate_n3a)
let bias0 = v(xtop.xosc.bias0)
let bias3 = v(xtop.xosc.bias3)
let gate0 = v(xtop.xosc.drive0)
let gate3 = v(xtop.xosc.drive3)
let vds_switch0 = abs(plate0_p - plate0_n)
let vds_switch3 = abs(plate3_p - plate3_n)
let vds_pull0 = abs(plate0_p - bias0)
let vds_pull3 = abs(plate3_p - bias3)
let vg_pull0 = abs(gate0 - bias0)
let vg_pull3 = abs(gate3 - bias3)
let vg_switch0_p = abs(gate0 - plate0_p)
let vg_switch0_n = abs(gate0 - plate0_n)
let vg_switch3_p = abs(gate3 - plate3_p)
let vg_switch3_n = abs(gate3 - plate3_n)
foreach name vds_pair vds_pair_n vds_tail vds_steer vds_dummy vds_switch0 vds_switch3 vds_pull0 vds_pull3
  let peak = vecmax($name)
  if peak gt vds_max_v
    let vds_max_v = peak
  end
end
foreach name vgd_pair vgs_pair_p vgs_pair_n vgd_tail vgs_steer vgd_steer vgs_dummy vgd_dummy vg_switch0_p vg_switch0_n vg_switch3_p vg_switch3_n vg_pull0 vg_pull3
  let peak = vecmax($name)
  if peak gt vg_max_v
    let vg_max_v = peak
  end
end
print swing_vpk peak_code0 peak_code15 vds_max_v vg_max_v
.endc

.end
