zambra-tank tank capacitance per side and varactor span, core held off

.include ../ip/zt_osc.spice
.include ../ip/zt_bias.spice

.param code_on=0 control=0.6

* supplies, with the core's bias and tail held off
vsupply vdd 0 {vdd}
vreference vref_pin 0 0.6
rreference vref_pin vref 10k
vreg_pin vreg_pin 0 0.85
rreg vreg_pin vreg 1
ren en 0 1k
ren_core en_core 0 1k
vcontrol ctrl_pin 0 {control}
rcontrol ctrl_pin vctrl 1k

* band bits, all at the same level
vband band_pin 0 {vdd*code_on}
rband0 band_pin band0 1k
rband1 band_pin band1 1k
rband2 band_pin band2 1k
rband3 band_pin band3 1k

* differential drive at the tank's common-mode level
vbias mid 0 0.85
vdrive_p outp mid dc 0 ac 0.5
vdrive_n outn mid dc 0 ac 0.5 180

xbias vdd vreg vref en iref 0 zt_bias
xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc

.control
set num_threads=1

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead; the
* change is made again after each reset
alterparam code_on=0
alterparam control=0.6
reset
altermod xosc.xvaractor:dsubw tlevc=1
ac lin 1 2.5e9 2.5e9
rusage
let c0 = imag(-i(vdrive_p)/0.5)/(2*pi*2.5e9)
set c0 = $&c0

alterparam code_on=1
reset
altermod xosc.xvaractor:dsubw tlevc=1
ac lin 1 2.5e9 2.5e9
rusage
let c15 = imag(-i(vdrive_p)/0.5)/(2*pi*2.5e9)
set c15 = $&c15

alterparam code_on=0
alterparam control=0.2
reset
altermod xosc.xvaractor:dsubw tlevc=1
ac lin 1 2.5e9 2.5e9
rusage
let clow = imag(-i(vdrive_p)/0.5)/(2*pi*2.5e9)
set clow = $&clow

alterparam control=1.0
reset
altermod xosc.xvaractor:dsubw tlevc=1
ac lin 1 2.5e9 2.5e9
rusage
let chigh = imag(-i(vdrive_p)/0.5)/(2*pi*2.5e9)
set chigh = $&chigh

let c_side_code0_ff = $c0*1e15
let c_side_code15_ff = $c15*1e15
let varactor_span_ff = ($clow - $chigh)*1e15
let tuning_units = 15*($clow - $chigh)/($c15 - $c0)
echo c_side_code0_ff = $&c_side_code0_ff
echo c_side_code15_ff = $&c_side_code15_ff
echo varactor_span_ff = $&varactor_span_ff
echo tuning_units = $&tuning_units
.endc
.end
