zambra-tank tail current against a 1 MHz signal on vreg through the tail's bias, tank nodes held still

.include ../ip/zt_osc.spice
.include ../ip/zt_bias.spice

* supplies, vreg carries the signal
vsupply vdd 0 {vdd}
vregulated vreg 0 dc 0.85 ac 1
vreference vref_pin 0 0.6
rreference vref_pin vref 10k
ven en_pin 0 {vdd}
ren en_pin en 1k
ven_core en_core_pin 0 {vdd}
ren_core en_core_pin en_core 1k
vcontrol ctrl_pin 0 0.6
rcontrol ctrl_pin vctrl 1k

* code 6
vband_on band_on 0 {vdd}
rband0 0 band0 1k
rband1 band_on band1 1k
rband2 band_on band2 1k
rband3 0 band3 1k

* the tank nodes are held by a quiet source, so the pair's common source stays still and
* the tail current moves only through its gate and bias; the path through the tail's drain
* is the model bench's
vtank tank 0 0.85
vhold_p tank outp 0
vhold_n tank outn 0

xbias vdd vreg vref en iref 0 zt_bias
xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc

.control
set num_threads=1
altermod xosc.xvaractor:dsubw tlevc=1
op
let tail_ma = 1000 * (i(vhold_p) + i(vhold_n))
print tail_ma
ac lin 1 1e6 1e6
let tail_response_ma_v = 1000 * abs(i(vhold_p) + i(vhold_n))
print tail_response_ma_v
.endc

.end
