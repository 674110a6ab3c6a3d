zambra-tank tail reference: current, loop margin, supply rejection, noise and settling from en

.include ../ip/zt_bias.spice

.option method=gear reltol=1e-4

* supplies and reference
vsupply vdd_pin 0 dc {vdd} ac 0
rsupply vdd_pin vdd 0.5
* vreg stands for the regulator's output
vregulated vreg 0 dc 0.85 ac 0
vreference vref_pin 0 dc 0.6 ac 0
rreference vref_pin vref 10k

* enable at the logic's level
ven en_pin 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 1 2)
ren en_pin en 1k

xbias vdd vreg vref en iref 0 zt_bias

* load as zt_osc will present it: the diode-connected reference unit of the
* 16-unit tail mirror, sg13_lv_nmos 80/1 um in 10 fingers
vmeter iref load 0
xload load load 0 0 sg13_lv_nmos w=80u l=1u ng=10

* the meter's current as a voltage, for .noise
hmeter current_out 0 vmeter 1

* loop probe at the series resistor in front of the sense gate: a floating
* current across it is a series voltage injection of i times its resistance,
* and a second current into the gate side is the shunt injection of the
* double-injection method, so the loop stays closed at dc
iseries xbias.sense xbias.sense_gate dc 0 ac 0
ishunt 0 xbias.sense_gate dc 0 ac 0

.control
set num_threads=1

* operating point
op
rusage
let supply_level = v(vdd)
set supply_level = "$&supply_level"
let iref_ua = i(vmeter) * 1e6
let idd_ua = -i(vsupply) * 1e6
let ireg_ua = -i(vregulated) * 1e6
let ien_ua = -i(ven) * 1e6
let own_current_ua = idd_ua + ireg_ua + ien_ua - iref_ua
let threshold_v = v(xbias.threshold)
let sense_v = v(xbias.sense)
print iref_ua idd_ua ireg_ua ien_ua own_current_ua sense_v threshold_v
set iref_nominal = "$&iref_ua"
if iref_ua lt 1
  echo "error: no reference current at the operating point ($&iref_ua uA)"
  quit 1
end

* loop gain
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
let probe_ohm = real(v(xbias.sense_gate)[0] - v(xbias.sense)[0])
let gate_series = {$series_plot}.v(xbias.sense_gate)
let voltage_ratio = -(gate_series - probe_ohm) / gate_series
let branch = (v(xbias.sense) - v(xbias.sense_gate)) / probe_ohm
let current_ratio = -branch / (1 + branch)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)

let magnitude = abs(loop_gain)
let phase = 180 / pi * cph(loop_gain)
let frequencies = real(frequency)
let low_gain = magnitude[0]
if low_gain le 1
  echo "error: loop gain at 1 kHz is $&low_gain, not above unity"
  quit 1
end
let phase_margin_deg = 360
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
      if margin lt phase_margin_deg
        let phase_margin_deg = margin
      end
    end
  end
  let k = k + 1
end
if crossings eq 0
  echo "error: loop gain never crosses unity"
  quit 1
end
let loop_gain_db = db(low_gain)
let ugf_mhz = ugf_first / 1e6
print loop_gain_db ugf_mhz phase_margin_deg

* rejection at dc, 100 mV steps centred on the corner's levels; each op
* opens a new plot, so the results are kept in variables
let vdd_high = $supply_level + 0.05
let vdd_low = $supply_level - 0.05
set vdd_high = "$&vdd_high"
set vdd_low = "$&vdd_low"
alter vsupply dc = $vdd_high
op
let iref_step = i(vmeter)
set iref_vdd_high = "$&iref_step"
alter vsupply dc = $vdd_low
op
let iref_step = i(vmeter)
set iref_vdd_low = "$&iref_step"
alter vsupply dc = $supply_level
alter vregulated dc = 0.9
op
let iref_step = i(vmeter)
set iref_vreg_high = "$&iref_step"
alter vregulated dc = 0.8
op
let iref_step = i(vmeter)
set iref_vreg_low = "$&iref_step"
alter vregulated dc = 0.85
rusage
let vdd_dc_pct = abs($iref_vdd_high - $iref_vdd_low) * 1e6 / $iref_nominal * 100
let vreg_dc_pct = abs($iref_vreg_high - $iref_vreg_low) * 1e6 / $iref_nominal * 100
set vdd_dc_pct = "$&vdd_dc_pct"
set vreg_dc_pct = "$&vreg_dc_pct"

* rejection at 1 MHz, small signal scaled to 100 mV
alter vsupply acmag = 1
ac lin 1 1meg 1meg
rusage
let vdd_1mhz_pct = abs(i(vmeter)) * 0.1 * 1e6 / $iref_nominal * 100
set vdd_1mhz_pct = "$&vdd_1mhz_pct"
alter vsupply acmag = 0
alter vregulated acmag = 1
ac lin 1 1meg 1meg
rusage
let vreg_1mhz_pct = abs(i(vmeter)) * 0.1 * 1e6 / $iref_nominal * 100
alter vregulated acmag = 0
let vdd_dc_pct = $vdd_dc_pct
let vreg_dc_pct = $vreg_dc_pct
let vdd_1mhz_pct = $vdd_1mhz_pct

let vdd_shift_pct = vdd_dc_pct
if vdd_1mhz_pct gt vdd_shift_pct
  let vdd_shift_pct = vdd_1mhz_pct
end
let vreg_shift_pct = vreg_dc_pct
if vreg_1mhz_pct gt vreg_shift_pct
  let vreg_shift_pct = vreg_1mhz_pct
end
print vdd_dc_pct vdd_1mhz_pct vdd_shift_pct vreg_dc_pct vreg_1mhz_pct vreg_shift_pct

* current noise into the load at 1 MHz, vref through its 10 kOhm
noise v(current_out) vreference lin 1 1meg 1meg
rusage
let noise_1mhz_pa_rthz = onoise_spectrum * 1e12
print noise_1mhz_pa_rthz

* settling from the enable edge to 1% of the operating point's current
tran 100p 400n
rusage
let enable_level = 0.5 * $supply_level
meas tran t_enable when v(en)=$&enable_level rise=1
let settle_error = abs(i(vmeter) * 1e6 - $iref_nominal)
let settle_band = 0.01 * $iref_nominal
meas tran t_settled when settle_error=$&settle_band cross=last
meas tran iref_end avg i(vmeter) from=350n to=400n
let iref_end_ua = iref_end * 1e6
if abs(iref_end_ua - $iref_nominal) gt settle_band
  echo "error: iref ends at $&iref_end_ua uA, outside 1% of the operating point"
  quit 1
end
let settle_ns = (t_settled - t_enable) * 1e9
print settle_ns iref_end_ua
.endc

.end
