tuning curves of every band over the control window, with the calibration tap's voltage
.include ../spice/ring.spice

.param vc=0.5 b0=0 b1=0 kick=50u

* supplies and bias
vsupply vdd 0 {vdd}
vbandgap vbg_pin 0 {vbg}
rbandgap vbg_pin vbg 1k
xregulator vdd vbg high vreg pgood 0 regulator
xbias vreg high nbias pbias 0 cp_bias

* logic lines through kit buffers
vb0_in b0_in 0 {b0*vdd}
vb1_in b1_in 0 {b1*vdd}
xbuf_band0 b0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 b1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2

* calibration tap, enabled, loaded as by the filter's c2
xtap vreg high nbias vcal 0 cal_tap
ccal vcal vreg 4.3p

* oscillator with vctrl held
vctrl vctrl 0 {vc}
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
ikick 0 p0 pulse(0 {kick} 1n 50p 50p 200p 1)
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

* every point runs 30 ns at 20 ps and reads two periods after 8 ns, so points below about 90 MHz
* give no crossing and are left out of the table
echo "band vctrl_v f_mhz vcal_v" > tuning.txt
foreach band 0 1 2 3
  let level0 = 0
  let level1 = 0
  if $band = 1
    let level0 = 1
  end
  if $band = 2
    let level1 = 1
  end
  if $band = 3
    let level0 = 1
    let level1 = 1
  end
  alterparam b0 = $&level0
  alterparam b1 = $&level1
  foreach point 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
    alterparam vc = $point
    reset
    tran 20p 30n 0 20p
    let ta = 0
    let tb = 0
    meas tran ta when v(p3)=v(n3) rise=1 td=8n
    meas tran tb when v(p3)=v(n3) rise=3 td=8n
    meas tran tap find v(vcal) at=29n
    if tb > ta
      let f = 2/(tb-ta)/1e6
      echo "$band $point $&f $&tap" >> tuning.txt
    end
  end
end
shell cat tuning.txt
.endc
.end
