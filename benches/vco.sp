vco bench: ends of the control window and the divider at the ring's fastest
.include ../spice/ring.spice

.param vc=0.5 vstart=0.5 kick=50u b0=0 b1=0

* supplies and bias
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg high vreg pgood 0 regulator
xbias vreg high nbias pbias 0 cp_bias

* logic lines through kit buffers, static lines share one high and one low buffer
vb0_in b0_in 0 {b0*vdd}
vb1_in b1_in 0 {b1*vdd}
vrstb_in rstb_in 0 pwl(0 0 3n 0 3.3n {vdd})
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* control voltage, held at vc or stepped down from vstart
vctrl vctrl 0 pwl(0 {vstart} 2n {vstart} 5n {vc})

* oscillator
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
* the balanced operating point is metastable in a noiseless run, so a short kick
* starts each tuning point at a known time
ikick 0 p0 pulse(0 {kick} 1n 50p 50p 200p 1)

* simulated time as a voltage, 1 V a nanosecond, for the pauses at which a run can end; a stop on
* time itself would put a breakpoint there and change the steps
vtimer timer 0 pwl(0 0 1u 1000)

* quiet branch, output buffer and load, the divider's own buffer, the divider at N = 10 and its
* retiming flip-flop
xclock_supply vdd high vquiet 0 clock_supply
xbuffer vquiet p3 n3 clk high 0 d2s_buffer
cout clk 0 150f
cwire_clk clk 0 10f $ estimated wire load
xdivider_buffer vdd p2 n2 clk_div high 0 d2s_buffer
cwire_clk_div clk_div 0 10f $ estimated wire load
xdivider vdd clk_div low high low high rstb div_count 0 tspc_divider
cwire_div_count div_count 0 5f $ estimated wire load
xretimer vquiet clk_div div_count div 0 retimer
cdiv div 0 10f

.options klu
.control
set num_threads=1
option method=trap

* both ends of every band's window from the operating point, plots tran1 to tran8
* vreg then sits at its loaded level, which a step from vreg would take a microsecond to reach
* the low end takes 50 steps a cycle at the fastest corner; the high end holds two periods after
* 8 ns down to 40 MHz, and a band whose ring gives fewer crossings there is printed at that bound
* (the slow process runs near its loads' threshold at -20 C)
* each run pauses every 0.5 ns from 9 ns and ends at the first pause after the last edge it reads,
* with every time point before it as in a run to the stop time; an edge is counted only once both
* of its points lie past td, so meas always finds it

foreach code 0 1 2 3
  alterparam b0 = 0
  alterparam b1 = 0
  if $code = 1
    alterparam b0 = 1
  end
  if $code = 2
    alterparam b1 = 1
  end
  if $code = 3
    alterparam b0 = 1
    alterparam b1 = 1
  end

  * low end
  alterparam vc = 0.30
  alterparam vstart = 0.30
  reset
  stop when v(timer) > 9
  tran 15p 17n 0 15p
  let check = 9
  while check < 17
    let swing = v(p3) - v(n3)
    let points = length(swing)
    let rises = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 8n))*(points-1)
    if rises > 2.5
      break
    end
    let check = check + 0.5
    delete all
    stop when v(timer) > $&check
    resume
  end
  delete all
  meas tran ta when v(p3)=v(n3) rise=1 td=8n
  meas tran tb when v(p3)=v(n3) rise=3 td=8n
  let f = 2/(tb-ta)/1e6

  * high end
  alterparam vc = 0.80
  alterparam vstart = 0.80
  reset
  stop when v(timer) > 9
  tran 33p 58n 0 33p
  let check = 9
  while check < 58
    let swing = v(p3) - v(n3)
    let points = length(swing)
    let rises = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 8n))*(points-1)
    if rises > 2.5
      break
    end
    let check = check + 0.5
    delete all
    stop when v(timer) > $&check
    resume
  end
  delete all
  let slow_a = 0
  let slow_b = 0
  meas tran slow_a when v(p3)=v(n3) rise=1 td=8n
  meas tran slow_b when v(p3)=v(n3) rise=3 td=8n
  let f = 40
  if slow_b > slow_a
    let f = 2/(slow_b-slow_a)/1e6
  end
end

* divider at the fastest point, top band with vctrl at 0 V, plot tran9
alterparam b0 = 1
alterparam b1 = 1
alterparam vc = 0
alterparam vstart = 0
reset
stop when v(timer) > 11
tran 10p 72n 0 10p
let check = 11
while check < 72
  let swing = v(div) - 0.9
  let points = length(swing)
  let rises = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 10n))*(points-1)
  if rises > 8.5
    break
  end
  let check = check + 0.5
  delete all
  stop when v(timer) > $&check
  resume
end
delete all
meas tran tr0 when v(p3)=v(n3) rise=1 td=10n
meas tran tr1 when v(p3)=v(n3) rise=61 td=10n
let tring = (tr1-tr0)/60
let errors = 0
meas tran td1 when v(div)=0.9 rise=1 td=10n
meas tran td2 when v(div)=0.9 rise=2 td=10n
meas tran td3 when v(div)=0.9 rise=3 td=10n
meas tran td4 when v(div)=0.9 rise=4 td=10n
meas tran td5 when v(div)=0.9 rise=5 td=10n
meas tran td6 when v(div)=0.9 rise=6 td=10n
meas tran td7 when v(div)=0.9 rise=7 td=10n
meas tran td8 when v(div)=0.9 rise=8 td=10n
meas tran td9 when v(div)=0.9 rise=9 td=10n
* six divider periods after the first two, each should hold ten ring periods
if abs((td4-td3)/tring - 10) > 0.5
  let errors = errors + 1
end
if abs((td5-td4)/tring - 10) > 0.5
  let errors = errors + 1
end
if abs((td6-td5)/tring - 10) > 0.5
  let errors = errors + 1
end
if abs((td7-td6)/tring - 10) > 0.5
  let errors = errors + 1
end
if abs((td8-td7)/tring - 10) > 0.5
  let errors = errors + 1
end
if abs((td9-td8)/tring - 10) > 0.5
  let errors = errors + 1
end

setplot const
let f_b0_v030_mhz = tran1.f
let f_b0_v080_mhz = tran2.f
let f_b1_v030_mhz = tran3.f
let f_b1_v080_mhz = tran4.f
let f_b2_v030_mhz = tran5.f
let f_b2_v080_mhz = tran6.f
let f_b3_v030_mhz = tran7.f
let f_b3_v080_mhz = tran8.f
let fmax_mhz = f_b3_v030_mhz
let fmin_mhz = f_b0_v080_mhz

* band k's fastest point against band k+1's slowest
let ov01 = 100*(f_b0_v030_mhz/f_b1_v080_mhz - 1)
let ov12 = 100*(f_b1_v030_mhz/f_b2_v080_mhz - 1)
let ov23 = 100*(f_b2_v030_mhz/f_b3_v080_mhz - 1)
let overlap_pct = ov01
if ov12 < overlap_pct
  let overlap_pct = ov12
end
if ov23 < overlap_pct
  let overlap_pct = ov23
end

let divider_errors = tran9.errors
let f_fastest_mhz = 1e-6/tran9.tring
print fmin_mhz fmax_mhz overlap_pct divider_errors f_fastest_mhz
print f_b0_v030_mhz f_b0_v080_mhz f_b1_v030_mhz f_b1_v080_mhz f_b2_v030_mhz f_b2_v080_mhz f_b3_v030_mhz f_b3_v080_mhz

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
