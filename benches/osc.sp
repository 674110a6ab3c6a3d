zambra-tank drawn core alone: tank swing at codes 0 and 15

.include ../ip/zt_spiral.spice
.include ../ip/zt_osc.spice
.include ../ip/zt_bias.spice
.include ../ip/zt_buffer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param q_ratio=1
.csparam q_ratio_used={q_ratio}
.option method=trap reltol=1e-3

* supply for the buffers
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.5

* vreg as the regulator leaves it: 0.85 V behind its closed-loop output resistance and decoupling
vregulated vreg_pin 0 0.85
rregulated vreg_pin vreg 2
xdecouple vreg 0 cap_cmim w=80u l=80u

vreference vref_pin 0 0.6
rreference vref_pin vref 10k
vcontrol ctrl_pin 0 0.6
rcontrol ctrl_pin vctrl 1k

* bias on from the operating point, tail into the pair at 5 ns
ven en_pin 0 {vdd}
ren en_pin en 1k
vcore core_pin 0 pwl(0 0 5n 0 5.1n {vdd})
rcore core_pin en_core 1k

* band code 0, then 15 from 70 ns, through kit buffers on vdd
vbits bits_pin 0 pwl(0 0 70n 0 70.05n {vdd})
rbits bits_pin bits 1k
xdrive0 band0 bits vdd 0 sg13g2_buf_2
xdrive1 band1 bits vdd 0 sg13g2_buf_2
xdrive2 band2 bits vdd 0 sg13g2_buf_2
xdrive3 band3 bits vdd 0 sg13g2_buf_2

* core with its spirals and the clock buffers as load
xspiral_p vreg outp 0 zt_spiral
xspiral_n vreg outn 0 zt_spiral
* the tail's reference current, as the top level delivers it
xbias vdd vreg vref en iref 0 zt_bias
xosc vreg outp outn band0 band1 band2 band3 vctrl en en_core iref 0 zt_osc
xbuffer_p vdd outp ck_p 0 zt_buffer
xbuffer_n vdd outn ck_n 0 zt_buffer
xload_p ck_p_load ck_p vdd 0 sg13g2_inv_4
xload_n ck_n_load ck_n vdd 0 sg13g2_inv_4

* tank noise stand-in: 50 uV differential kick as the core turns on
ikick outp outn pulse(0 40n 8n 100p 100p 1n 10u)

.control
set num_threads=1
print q_ratio_used

* the kit's well diode takes its junction potential below zero above about 52 C,
* so its temperature update follows the model's own cta and tpb instead
altermod xosc.xvaractor:dsubw tlevc=1
save outp outn
tran 2p 150n 0 10p
rusage

let vdiff = v(outp) - v(outn)
meas tran peak_code0 max vdiff from=45n to=68n
meas tran peak_code15 max vdiff from=120n to=148n
let swing_vpk = peak_code0
if peak_code15 lt swing_vpk
  let swing_vpk = peak_code15
end
print swing_vpk peak_code0 peak_code15
.endc

.end
