zambra-tank start-up from the core enable, regulator settled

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
* klu read every figure of this deck as the default solver did at the four corners, for 16 to 22% less cpu
.option klu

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

* band code, 0 in the first run and 15 in the second
vband0 band0_pin 0 0
vband1 band1_pin 0 0
vband2 band2_pin 0 0
vband3 band3_pin 0 0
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
let rail_in = @vsupply[dc]
altermod xtop.xosc.xvaractor:dsubw tlevc=1
save xtop.outp xtop.outn xtop.en_core_buf ck_p vdd
let startup_ns = 0
let buffer_ready_ns = 0
let run = 0
while run < 2
  if run eq 1
    alter vband0 dc = $&rail_in
    alter vband1 dc = $&rail_in
    alter vband2 dc = $&rail_in
    alter vband3 dc = $&rail_in
  end
  tran 2p 110n 0 10p
  rusage
  let vdiff = v(xtop.outp) - v(xtop.outn)
  let rail = v(vdd)[length(v(vdd)) - 1]
  let rail_mid = 0.5 * rail
  let rail_high = 0.9 * rail
  let rail_low = 0.1 * rail
  meas tran t_core when v(xtop.en_core_buf)=$&rail_mid rise=1
  meas tran swing_final max vdiff from=85n to=110n
  let level_90 = 0.9 * swing_final
  meas tran t_swing when vdiff=$&level_90 rise=1 td=$&t_core
  let start_run = (t_swing - t_core) * 1e9

  * buffer ready: start of the first cycle of ck_p after which every cycle swings
  * below 10% and above 90% of vdd, checked over 100 ns from the core enable
  let t_end = t_core + 100n
  let edge = 1
  meas tran t_edge when v(ck_p)=$&rail_mid rise=1 td=$&t_core
  let t_this = t_edge
  let t_ready = t_edge
  while t_this lt t_end
    let edge = edge + 1
    meas tran t_edge when v(ck_p)=$&rail_mid rise=$&edge td=$&t_core
    meas tran cycle_high max v(ck_p) from=$&t_this to=$&t_edge
    meas tran cycle_low min v(ck_p) from=$&t_this to=$&t_edge
    if (cycle_high lt rail_high) or (cycle_low gt rail_low)
      let t_ready = t_edge
    end
    let t_this = t_edge
  end
  let ready_run = (t_ready - t_core) * 1e9
  let code_run = 15 * run
  echo "code $&code_run: start-up $&start_run ns, buffer ready $&ready_run ns, swing $&swing_final V"
  if start_run gt startup_ns
    let startup_ns = start_run
  end
  if ready_run gt buffer_ready_ns
    let buffer_ready_ns = ready_run
  end
  let run = run + 1
end
print startup_ns buffer_ready_ns
.endc

.end
