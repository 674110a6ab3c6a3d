zambra-tank band coverage over the bank codes and the varactor range

.include ../ip/zt_regulator.spice
.include ../ip/zt_bias.spice
.include ../ip/zt_spiral.spice
.include ../ip/zt_osc.spice
.include ../ip/zt_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param q_ratio=1
.csparam q_ratio_used={q_ratio}
.param control=0.2
.option method=trap reltol=1e-3

* supply and reference
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5
vreference vref_pin 0 0.6
rreference vref_pin vref 10k
vcontrol ctrl_pin 0 {control}
rcontrol ctrl_pin vctrl 1k

* enables high from the start, so the operating point holds the settled regulator and tail
ven en_pin 0 {vdd}
ren en_pin en 1k
vcore core_pin 0 {vdd}
rcore core_pin en_core 1k

* band code k from 20 + 8k ns, bits through kit buffers on vdd
vbit0 bit0_pin 0 pulse(0 {vdd} 28n 50p 50p 7.95n 16n)
vbit1 bit1_pin 0 pulse(0 {vdd} 36n 50p 50p 15.95n 32n)
vbit2 bit2_pin 0 pulse(0 {vdd} 52n 50p 50p 31.95n 64n)
vbit3 bit3_pin 0 pulse(0 {vdd} 84n 50p 50p 63.95n 128n)
rbit0 bit0_pin bit0 1k
rbit1 bit1_pin bit1 1k
rbit2 bit2_pin bit2 1k
rbit3 bit3_pin bit3 1k
xdrive0 band0 bit0 vdd 0 sg13g2_buf_2
xdrive1 band1 bit1 vdd 0 sg13g2_buf_2
xdrive2 band2 bit2 vdd 0 sg13g2_buf_2
xdrive3 band3 bit3 vdd 0 sg13g2_buf_2
xwire0 band0 0 cparasitic c=10f
xwire1 band1 0 cparasitic c=10f
xwire2 band2 0 cparasitic c=10f
xwire3 band3 0 cparasitic c=10f

* oscillator
xregulator vdd vref en vreg 0 zt_regulator
xbias vdd vreg vref en iref 0 zt_bias
xspiral_p vreg outp 0 zt_spiral
xspiral_n vreg outn 0 zt_spiral
xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc

* buffers and their loads
xbuffer_p vdd outp ck_p 0 zt_buffer
xbuffer_n vdd outn ck_n 0 zt_buffer
xload_p ck_p_load ck_p vdd 0 sg13g2_inv_4
xload_n ck_n_load ck_n vdd 0 sg13g2_inv_4
xwire_p ck_p 0 cparasitic c=20f
xwire_n ck_n 0 cparasitic c=20f

* start-up kick, about the tank's thermal noise
ikick outp outn pulse(0 50u 1n 50p 50p 0.5n 1)

.save v(outp) v(outn)

.control
set num_threads=1
print q_ratio_used
let f_low = unitvec(16)*0
let f_high = unitvec(16)*0

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead; the
* change is made again after each reset

* five cycles late in each 8 ns step, 4.5 ns after the code change
alterparam control=0.2
reset
altermod xosc.xvaractor:dsubw tlevc=1
tran 5p 148n 0 10p
rusage
let vd = v(outp) - v(outn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let delay = 24.5e-9 + $k*8e-9
  meas tran first when vd=0 rise=1 td=$&delay
  meas tran last when vd=0 rise=6 td=$&delay
  let f_low[$k] = 5/(last - first)
  unlet first last
end

alterparam control=1.0
reset
altermod xosc.xvaractor:dsubw tlevc=1
tran 5p 148n 0 10p
rusage
let vd = v(outp) - v(outn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let delay = 24.5e-9 + $k*8e-9
  meas tran first when vd=0 rise=1 td=$&delay
  meas tran last when vd=0 rise=6 td=$&delay
  let f_high[$k] = 5/(last - first)
  unlet first last
end

* a band below the one before it means a failed step or measure
let steps_low = f_low[0,14] - f_low[1,15]
let steps_high = f_high[0,14] - f_high[1,15]
let overlaps = f_high[1,15] - f_low[0,14]
let band_low_ghz = vecmin(f_low)/1e9
let band_high_ghz = vecmax(f_high)/1e9
let overlap_mhz = vecmin(overlaps)/1e6
if vecmin(steps_low) > 0 & vecmin(steps_high) > 0 & vecmin(f_low) > 1e9 & vecmin(f_high) > 1e9
  echo band_low_ghz = $&band_low_ghz
  echo band_high_ghz = $&band_high_ghz
  echo overlap_mhz = $&overlap_mhz
else
  echo error: a band frequency is missing or out of order
end
print f_low f_high
.endc
.end
