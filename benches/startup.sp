start-up of every band with vctrl stepped down from vreg
.include ../spice/ring.spice

.param vc=0.5 vstart=1.4 b0=0 b1=0

* supplies and bias
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg high vreg pgood 0 regulator
xbias vreg high nbias pbias 0 cp_bias

* logic lines through kit buffers, static lines share one high and one low buffer
vb0_in b0_in 0 {b0*vdd}
vb1_in b1_in 0 {b1*vdd}
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* control voltage stepped down from vreg
vctrl vctrl 0 pwl(0 {vstart} 2n {vstart} 5n {vc})

* oscillator
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring

* simulated time as a voltage, 1 V a nanosecond, for the pauses at which a run can end; a stop on
* time itself would put a breakpoint there and change the steps
vtimer timer 0 pwl(0 0 1u 1000)

* buffers and their loads
xclock_supply vdd vdd vquiet 0 clock_supply
xbuffer vquiet p3 n3 clk vdd 0 d2s_buffer
cout clk 0 150f
cwire_clk clk 0 10f $ estimated wire load
xdivider_buffer vdd p2 n2 clk_div vdd 0 d2s_buffer
cclk_div clk_div 0 15f $ the divider's and the retimer's clock inputs with their wire

.options klu
.control
set num_threads=1
option method=trap

* no kick, so each band must leave the balanced point by itself, plots tran1 to tran4
* each run pauses every 0.5 ns from 6 ns and ends at the first pause after the swing reaches 0.3 V,
* with every time point before it as in a run to 50 ns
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
  reset
  stop when v(timer) > 6
  tran 40p 50n 0 40p
  let check = 6
  while check < 50
    let swing = v(p3) - v(n3)
    let points = length(swing)
    let rises = mean((swing[1,points-1] gt 0.3) and (swing[0,points-2] le 0.3) and (time[0,points-2] gt 5n))*(points-1)
    if rises > 0.5
      break
    end
    let check = check + 0.5
    delete all
    stop when v(timer) > $&check
    resume
  end
  delete all
  let swing = v(p3) - v(n3)
  meas tran tstart when swing=0.3 rise=1 td=5n
end

setplot const
let start_b0_ns = (tran1.tstart - 5n)*1e9
let start_b1_ns = (tran2.tstart - 5n)*1e9
let start_b2_ns = (tran3.tstart - 5n)*1e9
let start_b3_ns = (tran4.tstart - 5n)*1e9
let start_max_ns = start_b0_ns
if start_b1_ns > start_max_ns
  let start_max_ns = start_b1_ns
end
if start_b2_ns > start_max_ns
  let start_max_ns = start_b2_ns
end
if start_b3_ns > start_max_ns
  let start_max_ns = start_b3_ns
end
print start_max_ns start_b0_ns start_b1_ns start_b2_ns start_b3_ns

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
