zt_prescaler testbench
.include ../ip/zt_prescaler.spice
.include sg13g2_stdcell.spice

* supplies, the divider on its own
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)

* clock with real edges from kit inverters as strong as the buffer's last two stages, loaded like ck_p
vsrc src 0 pulse(0 {vdd} 0.5n 30p 30p {0.5/2.5e9-30p} {1/2.5e9})
rsrc src drive 100
xdrv1 drive1 drive vdd_buf 0 sg13g2_inv_4
xdrv2 ck drive1 vdd_buf 0 sg13g2_inv_8
xinv nc ck vdd_buf 0 sg13g2_inv_4
xwck ck 0 cparasitic c=20f

* divider driving a flip-flop clock and some wire
xdut vdd_div ck div rst 0 zt_prescaler
xff q qn div qn vdd_div vdd_div 0 sg13g2_dfrbp_1
xwdiv div 0 cparasitic c=15f

.option method=gear reltol=1e-3
.csparam vsupply={vdd}

.control
set num_threads=1
save v(ck) v(div) i(vdiv) v(xdut.q1)
let freq = vector(3)
let freq[0] = 1.5e9
let freq[1] = 2.5e9
let freq[2] = 3.3e9
let result = vector(3)
let delay = vector(3)
let idd = 0
let hold = 0
let first = 400

* five output periods after 4 ns at each clock, every period exactly eight clock edges
let run = 0
while run lt 3
  let f = const.freq[run]
  let tstop = 4n + 6.5*8/f
  let period = 1/f
  let width = 0.5*period - 30p
  alter @vsrc[pulse] = [ 0 $&vsupply 0.5n 30p 30p $&width $&period ]
  tran 10p $&tstop
  rusage

  * stage 1 delay, the slower of q1's last rise and fall from the clock edge before it,
  * read from the simulator's own points before linearize
  let thr = 0.5*vsupply
  meas tran t_q1_rise when v(xdut.q1)=$&thr rise=last
  meas tran t_q1_fall when v(xdut.q1)=$&thr fall=last
  let t_from = t_q1_rise - 1/const.freq[run]
  meas tran t_edge_before_rise when v(ck)=$&thr rise=1 td=$&t_from
  let t_from = t_q1_fall - 1/const.freq[run]
  meas tran t_edge_before_fall when v(ck)=$&thr rise=1 td=$&t_from
  let const.delay[run] = max(t_q1_rise - t_edge_before_rise, t_q1_fall - t_edge_before_fall)*1e12
  linearize v(ck) v(div) i(vdiv)
  let thr = 0.5*vsupply
  let ck_high = v(ck) gt thr
  let div_high = v(div) gt thr
  let n = length(time)
  let ok = 1
  let periods = 0
  let count = 0
  let started = 0
  let i = first
  while i lt n
    if ck_high[i] and not ck_high[i-1]
      let count = count + 1
    end
    if div_high[i] and not div_high[i-1]
      if started
        if count ne 8
          let ok = 0
        end
        let periods = periods + 1
      end
      let started = 1
      let count = 0
    end
    let i = i + 1
  end
  if periods lt 5
    let ok = 0
  end
  let const.result[run] = ok
  if run eq 1
    let const.idd = -mean(i(vdiv)[first,n-1])*1e3
    let held = vecmax(v(div)[60,195]) - vecmin(v(div)[60,195])
    let const.hold = held lt 0.1*vsupply
  end
  let run = run + 1
end

let div_ok_1g5 = const.result[0]
let div_ok_2g5 = const.result[1]
let div_ok_3g3 = const.result[2]
let stage1_delay_1g5_ps = const.delay[0]
let stage1_delay_2g5_ps = const.delay[1]
let stage1_delay_3g3_ps = const.delay[2]
let idd_ma = const.idd
let reset_hold = const.hold
print div_ok_1g5 div_ok_2g5 div_ok_3g3 idd_ma reset_hold
print stage1_delay_1g5_ps stage1_delay_2g5_ps stage1_delay_3g3_ps
.endc
.end
