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
alterparam b0 = 0
alterparam b1 = 0
reset
tran 40p 50n 0 40p
let swing = v(p3)-v(n3)
meas tran tstart when swing=0.3 rise=1 td=5n

alterparam b0 = 1
alterparam b1 = 0
reset
tran 40p 50n 0 40p
let swing = v(p3)-v(n3)
meas tran tstart when swing=0.3 rise=1 td=5n

alterparam b0 = 0
alterparam b1 = 1
reset
tran 40p 50n 0 40p
let swing = v(p3)-v(n3)
meas tran tstart when swing=0.3 rise=1 td=5n

alterparam b0 = 1
alterparam b1 = 1
reset
tran 40p 50n 0 40p
let swing = v(p3)-v(n3)
meas tran tstart when swing=0.3 rise=1 td=5n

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
