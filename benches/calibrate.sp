zambra-tank calibration with the search logic in the loop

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
* klu read every figure of this deck as the default solver did at the four corners, for 6 to 10% less cpu
.option klu

* supply through its bond wire resistance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5

* regulator reference, and varactor control at mid-range
vreference vref_pin 0 0.6
rreference vref_pin vref 10k
vcontrol vctrl_pin 0 0.6
rcontrol vctrl_pin vctrl 1k

* 156.25 MHz reference with 100 ps edges
vref_clock ref_pin 0 pulse(0 {vdd} 3n 100p 100p 3.1n 6.4n)
rref_clock ref_pin ref_clk 50
xref_wire ref_clk 0 cparasitic c=10f

* enable and reset from the system
ven en_pin 0 pwl(0 0 10n 0 10.2n {vdd})
ren en_pin en 1k
vreset rst_pin 0 pwl(0 0 4n 0 4.2n {vdd})
rreset rst_pin rst_n 1k

xtop vdd vref vctrl en_reg en_core band0 band1 band2 band3 ck_p ck_n ck_div8 0 zambra_tank

* tank noise stand-in: 50 uV differential kick as the core turns on
ikick xtop.outp xtop.outn pulse(0 40n 240n 100p 100p 1n 10u)

* search logic in Icarus
* one threshold, so the logic never sees an unknown level between two edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
abridge_in [ref_clk ck_div8 en rst_n] [d_ref_clk d_ck_div8 d_en d_rst_n] to_logic
asearch [d_ref_clk d_ck_div8 d_en d_rst_n] [d_band3 d_band2 d_band1 d_band0 d_en_reg d_en_core d_done] zt_search
.model zt_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zt_search.vvp"]
abridge_out [d_band3 d_band2 d_band1 d_band0 d_en_reg d_en_core d_done] [band3 band2 band1 band0 en_reg en_core done] to_analog

.control
set num_threads=1
set xtrtol=7
print q_ratio_used

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead
altermod xtop.xosc.xvaractor:dsubw tlevc=1
save xtop.outp xtop.outn band0 band1 band2 band3 en_core done vdd_pin xtop.iref xtop.xosc.tail_gate

* nothing oscillates before the kick and en_core (240.9 ns), so the steps are left to the error
* control up to 235 ns. Without tmax, ngspice sets the ceiling again at each resume, to tstop/50
* while nostepsizelimit is set and to tstep (10 ps) once it is unset
let t_ceiling = 235n
set nostepsizelimit
stop when time > $&t_ceiling
tran 10p 1.40u
unset nostepsizelimit
delete all
resume
rusage

* done and the held code
let half = 0.5 * v(vdd_pin)[0]
let t_core = 0
meas tran t_core when v(en_core)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

* tail gate against the reference device as the core turns on
meas tran gate_at_core find v(xtop.xosc.tail_gate) at=$&t_core
meas tran reference_at_core find v(xtop.iref) at=$&t_core
let tail_gate_error_pct = 100 * abs(gate_at_core - reference_at_core) / reference_at_core
let done_ns = t_done * 1e9
let t_check = t_done + 1n
meas tran b0_done find v(band0) at=$&t_check
meas tran b1_done find v(band1) at=$&t_check
meas tran b2_done find v(band2) at=$&t_check
meas tran b3_done find v(band3) at=$&t_check
let code_at_done = (b0_done gt half) + 2 * (b1_done gt half) + 4 * (b2_done gt half) + 8 * (b3_done gt half)
let moved = 0
let bit = 0
while bit < 4
  meas tran low_after min v(band$&bit) from=$&t_check to=1.399u
  meas tran high_after max v(band$&bit) from=$&t_check to=1.399u
  if high_after - low_after gt half
    let moved = 1
  end
  let bit = bit + 1
end
meas tran b0_end find v(band0) at=1.399u
meas tran b1_end find v(band1) at=1.399u
meas tran b2_end find v(band2) at=1.399u
meas tran b3_end find v(band3) at=1.399u
let code = (b0_end gt half) + 2 * (b1_end gt half) + 4 * (b2_end gt half) + 8 * (b3_end gt half)

* held frequency over 20 cycles after done
let vdiff = v(xtop.outp) - v(xtop.outn)
let t_start = t_done + 20n
meas tran t_first when vdiff=0 rise=1 td=$&t_start
meas tran t_last when vdiff=0 rise=21 td=$&t_start
let freq_ghz = 20 / (t_last - t_first) / 1e9
let cal_error_pct = 100 * abs(freq_ghz - 2.5) / 2.5

if t_core le t_ceiling
  echo "calibration failed: en_core rose before the 10 ps step ceiling was restored"
else
  if moved or (code ne code_at_done)
    echo "calibration failed: the code moved after done"
  else
    print done_ns code freq_ghz cal_error_pct tail_gate_error_pct
  end
end
.endc

.end
