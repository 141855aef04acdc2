hatchring band frequencies at the calibration tap, against vctrl forced to the same voltage
.include ../spice/ring.spice
.include ../spice/pll.spice

.param b0=0 b1=0

.include calibration_pll.spice

* vco bench arrangement with vctrl forced to vcal, its divider at N = 10 as in the vco bench
xregulator vdd vbg high vreg pgood_vco 0 regulator
xbias vreg high nbias pbias 0 cp_bias
vforce vctrl 0 0.5
xreplica vreg vctrl band0 band1 nbias vbn 0 replica_bias
xring vreg vctrl vbn band0 band1 p0 n0 p1 n1 p2 n2 p3 n3 0 ring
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

* simulated time as a voltage, 1 V a nanosecond, for the pauses at which a run can end; a stop on
* time itself would put a breakpoint there and change the steps
vtimer timer 0 pwl(0 0 1u 1000)

* vctrl and the filter's zero node start at vcal from the operating point, since the tap drives them
* through the gate; both rings start from an unbalanced first stage
.ic v(xpll.p0)=1.3 v(xpll.n0r)=0.7 v(p0)=1.3 v(n0)=0.7
.save v(xpll.p3) v(xpll.n3r) v(p3) v(n3) v(xpll.vctrl) v(xpll.vcal) v(timer)
.options klu

.control
set num_threads=1
option method=trap

* each band's operating point gives vcal, where the vco arrangement is then held
* each band's step ceiling gives 50 steps a cycle at its frequency at ff (560, 687, 785 and 877 MHz),
* and its stop time holds four rising edges after 12 ns down to 222, 250, 286 and 333 MHz
* each run pauses every 0.5 ns from 13 ns and ends at the first pause after both rings' fourth edge,
* where vctrl is read; where the error control rather than the ceiling sets the step (ss and ff),
* a pause moves the later edges by up to about 10 fs
compose ceiling values 35p 29p 25p 22p
compose stop values 30n 28n 26n 24n
let band = 0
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
  op
  let vcal_op = v(xpll.vcal)
  alter vforce dc = vcal_op
  let step = const.ceiling[const.band]
  let end = const.stop[const.band]
  stop when v(timer) > 13
  tran $&step $&end 0 $&step
  let end_ns = const.stop[const.band]*1e9
  let check = 13
  while check < end_ns
    let swing = v(xpll.p3) - v(xpll.n3r)
    let points = length(swing)
    let rises_cal = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 12n))*(points-1)
    let swing = v(p3) - v(n3)
    let rises_vco = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 12n))*(points-1)
    if rises_cal > 3.5 and rises_vco > 3.5
      break
    end
    let check = check + 0.5
    delete all
    stop when v(timer) > $&check
    resume
  end
  delete all
  meas tran ta when v(xpll.p3)=v(xpll.n3r) rise=1 td=12n
  meas tran tb when v(xpll.p3)=v(xpll.n3r) rise=4 td=12n
  meas tran tc when v(p3)=v(n3) rise=1 td=12n
  meas tran td when v(p3)=v(n3) rise=4 td=12n
  let points = length(time)
  let vctrl_end = v(xpll.vctrl)[points-1]
  let f_cal = 3/(tb-ta)/1e6
  let f_vco = 3/(td-tc)/1e6
  setplot const
  let band = band + 1
end

setplot const
let f_cal_b0_mhz = tran1.f_cal
let f_cal_b1_mhz = tran2.f_cal
let f_cal_b2_mhz = tran3.f_cal
let f_cal_b3_mhz = tran4.f_cal
let f_vco_b0_mhz = tran1.f_vco
let f_vco_b1_mhz = tran2.f_vco
let f_vco_b2_mhz = tran3.f_vco
let f_vco_b3_mhz = tran4.f_vco
let vctrl_b0_v = tran1.vctrl_end
let vctrl_b1_v = tran2.vctrl_end
let vctrl_b2_v = tran3.vctrl_end
let vctrl_b3_v = tran4.vctrl_end
let error_b0 = 100*abs(f_cal_b0_mhz/f_vco_b0_mhz - 1)
let error_b1 = 100*abs(f_cal_b1_mhz/f_vco_b1_mhz - 1)
let error_b2 = 100*abs(f_cal_b2_mhz/f_vco_b2_mhz - 1)
let error_b3 = 100*abs(f_cal_b3_mhz/f_vco_b3_mhz - 1)
let band_error_pct = error_b0
if error_b1 > band_error_pct
  let band_error_pct = error_b1
end
if error_b2 > band_error_pct
  let band_error_pct = error_b2
end
if error_b3 > band_error_pct
  let band_error_pct = error_b3
end

* nearest band to each target from 500 to 700 MHz, as the band search keeps it
let target_error_pct = 0
foreach target 500 550 600 650 700
  let nearest = 100*abs(f_cal_b0_mhz/$target - 1)
  let error = 100*abs(f_cal_b1_mhz/$target - 1)
  if error < nearest
    let nearest = error
  end
  let error = 100*abs(f_cal_b2_mhz/$target - 1)
  if error < nearest
    let nearest = error
  end
  let error = 100*abs(f_cal_b3_mhz/$target - 1)
  if error < nearest
    let nearest = error
  end
  if nearest > target_error_pct
    let target_error_pct = nearest
  end
end
print band_error_pct target_error_pct
print f_cal_b0_mhz f_vco_b0_mhz f_cal_b1_mhz f_vco_b1_mhz f_cal_b2_mhz f_vco_b2_mhz f_cal_b3_mhz f_vco_b3_mhz
print vctrl_b0_v vctrl_b1_v vctrl_b2_v vctrl_b3_v

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
