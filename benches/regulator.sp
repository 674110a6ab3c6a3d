zambra-tank regulator loop gain, rejection and settling with the oscillator as its load

.include ../ip/zt_regulator.spice
.include ../ip/zt_bias.spice
.include ../ip/zt_spiral.spice
.include ../ip/zt_osc.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param q_ratio=1
.csparam q_ratio_used={q_ratio}
.option method=gear reltol=1e-4

* supply and reference
vsupply vdd_pin 0 dc {vdd} ac 0
rsupply vdd_pin vdd 0.5
vreference vref_pin 0 0.6
rreference vref_pin vref 10k

* enable through a kit buffer on vdd, so it also carries the supply ripple
ven en_pin 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 1 2)
xen_buffer en en_pin vdd 0 sg13g2_buf_2
ven_core en_core_pin 0 dc 0
ren_core en_core_pin en_core 1k

* oscillator at band code 0 and mid-control
vcontrol vctrl_pin 0 0.6
rcontrol vctrl_pin vctrl 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rband3 band3 0 1k

xregulator vdd vref en vreg 0 zt_regulator
xbias vdd vreg vref en iref 0 zt_bias
xspiral_p vreg outp 0 zt_spiral
xspiral_n vreg outn 0 zt_spiral
xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc

* loop probe at the series resistor in front of the feedback gate: a floating
* current across it is a series voltage injection of i times its resistance, and a
* second current into the gate side is the shunt injection of the double-injection
* method, so nothing in the loop is broken at dc
iseries xregulator.fb xregulator.fb_gate dc 0 ac 0
ishunt 0 xregulator.fb_gate dc 0 ac 0

* extra load for the dropout sweep, set in the control block
iextra vreg 0 dc 0

.control
set num_threads=1
print q_ratio_used

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead
altermod xosc.xvaractor:dsubw tlevc=1
save vreg vdd en xregulator.fb xregulator.fb_gate vsupply#branch

op
rusage
let supply_level = v(vdd)
set supply_level = "$&supply_level"

* loop gain at each load state: tail in the dummy branch (0), then in the pair (1)
foreach state 0 1
  if $state = 1
    alter ven_core dc = $supply_level
  end

  alter iseries acmag = 1
  ac dec 50 1k 2g
  rusage
  set series_plot = $curplot
  alter iseries acmag = 0

  alter ishunt acmag = 1
  ac dec 50 1k 2g
  rusage
  alter ishunt acmag = 0

  * the gate draws nothing at 1 kHz, so the shunt run gives the probe resistance
  let probe_ohm = real(v(xregulator.fb_gate)[0] - v(xregulator.fb)[0])
  let gate_series = {$series_plot}.v(xregulator.fb_gate)
  let voltage_ratio = -(gate_series - probe_ohm) / gate_series
  let branch = (v(xregulator.fb) - v(xregulator.fb_gate)) / probe_ohm
  let current_ratio = -branch / (1 + branch)
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

  let magnitude = abs(loop_gain)
  let phase = 180 / pi * cph(loop_gain)
  let frequencies = real(frequency)
  let low_gain = magnitude[0]
  let usable = 0
  if low_gain gt 1
    let usable = 1
  end
  if usable eq 0
    echo "error: loop gain at 1 kHz in state $state is $&low_gain, not above unity"
    quit 1
  end
  let pm_worst = 360
  let ugf_first = 0
  let crossings = 0
  let k = 1
  let points = length(magnitude)
  while k < points
    if magnitude[k - 1] ge 1
      if magnitude[k] lt 1
        let crossings = crossings + 1
        let fraction = (magnitude[k - 1] - 1) / (magnitude[k - 1] - magnitude[k])
        let margin = 180 + phase[k - 1] + (phase[k] - phase[k - 1]) * fraction
        if crossings eq 1
          let ugf_first = frequencies[k - 1] + (frequencies[k] - frequencies[k - 1]) * fraction
        end
        if margin lt pm_worst
          let pm_worst = margin
        end
      end
    end
    let k = k + 1
  end
  if crossings eq 0
    echo "error: loop gain in state $state never crosses unity"
    quit 1
  end
  let ugf_mhz = ugf_first / 1e6
  set pm_$state = "$&pm_worst"
  set ugf_$state = "$&ugf_mhz"
end
let phase_margin_dummy_deg = $pm_0
let phase_margin_pair_deg = $pm_1
let ugf_dummy_mhz = $ugf_0
let ugf_pair_mhz = $ugf_1
let phase_margin_deg = phase_margin_dummy_deg
if phase_margin_pair_deg lt phase_margin_deg
  let phase_margin_deg = phase_margin_pair_deg
end
print phase_margin_dummy_deg phase_margin_pair_deg ugf_dummy_mhz ugf_pair_mhz phase_margin_deg

* supply rejection while running, tail in the pair
alter vsupply acmag = 1
ac dec 20 1 10meg
rusage
let rejection = -db(v(vreg))
meas ac line_reg_db find rejection at=1
meas ac psrr_1mhz_db find rejection at=1e6
alter vsupply acmag = 0

* settling from the enable edge, tail in the dummy branch
alter ven_core dc = 0
tran 100p 500n
rusage
let enable_level = 0.5 * $supply_level
meas tran t_enable when v(en)=$&enable_level rise=1
meas tran vreg_v avg v(vreg) from=450n to=500n
* error against 17/12 of vref, the divider's ratio
let vreg_error_mv = (vreg_v - 17/12*0.6)*1e3
let settle_error = abs(v(vreg) - vreg_v)
let settle_band = 0.01 * vreg_v
meas tran t_settled when settle_error=$&settle_band cross=last
let settle_ns = (t_settled - t_enable) * 1e9
print vreg_v vreg_error_mv settle_ns
set vreg_settled = "$&vreg_v"

* dropout: 3 mA from the supply, swept down until vreg falls 1%
op
rusage
let pass_current = -i(vsupply)
let extra = 3e-3 - pass_current
alter iextra dc = $&extra
dc vsupply 1.32 0.8 -0.002
rusage
let drop_level = 0.99 * $vreg_settled
meas dc vdd_dropout find v(vdd) when v(vreg)=$&drop_level fall=1
let dropout_mv = (vdd_dropout - drop_level) * 1e3
print dropout_mv
.endc

.end
