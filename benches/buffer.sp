hatchring output buffer duty cycle at 600 MHz
.include ../spice/ring.spice
.include presets.spice

* supplies and controls
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
ven en 0 {vdd}
vcal cal 0 0
vcalb calb 0 {vdd}
vband0 band0 0 {preset_band0*vdd}
vband1 band1 0 {preset_band1*vdd}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 {vdd}
vrstb rstb 0 {vdd}

* regulated supply and bias
xregulator vdd vbg en vreg pgood 0 regulator
xcp_bias vreg en nbias pbias 0 cp_bias

* filter holds the preset control voltage, pump idle
xloop_filter vreg vctrl vcal cal calb 0 loop_filter

* oscillator near 600 MHz
xreplica_bias vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0r p1 n1r p2 n2r p3 n3r 0 ring
.ic v(vctrl)={preset_vctrl} v(p0)=1.4 v(n0r)=0.5

* buffer with the output load and the divider
xd2s_buffer vdd p3 n3r clk_out 0 d2s_buffer
cadc clk_out 0 150f
cwire_clk_out clk_out 0 10f $ estimated wire load
xtspc_divider vdd clk_out n0 n1 n2 n3 rstb div 0 tspc_divider
cwire_div div 0 10f $ estimated wire load

.save v(clk_out)

.control
set num_threads=1
option method=trap
tran 2p 85n 0 5p

* duty over 20 whole periods, after the ring and the coupling settle
let half = @vsupply[dc]/2
let tsettle = 40n
meas tran first_rise when v(clk_out)=$&half rise=1 td=$&tsettle
meas tran last_rise when v(clk_out)=$&half rise=21 td=$&tsettle
let k = 1
let high_time = 0
while k <= 20
  meas tran rise_k when v(clk_out)=$&half rise=$&k td=$&tsettle
  meas tran fall_k when v(clk_out)=$&half fall=$&k td=$&first_rise
  let high_time = high_time + fall_k - rise_k
  let k = k + 1
end
let duty_pct = 100*high_time/(last_rise - first_rise)
let freq_mhz = 20/(last_rise - first_rise)/1e6
print duty_pct freq_mhz
.endc
.end
