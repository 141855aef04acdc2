hatchring band frequencies at the calibration tap
.include ../spice/ring.spice
.include ../spice/pll.spice

.param b0=0 b1=0

.include calibration_pll.spice

* vctrl and the filter's zero node start at vcal from the operating point, since the tap drives them
* through the gate; the ring starts from an unbalanced first stage
.ic v(xpll.p0)=1.3 v(xpll.n0r)=0.7
.save v(xpll.p3) v(xpll.n3r) v(xpll.vctrl)
.options klu

.control
set num_threads=1
option method=trap

* step ceiling and stop time of each band as in the calibration bench
let f_cal = vector(4)
let vctrl_cal = vector(4)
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
  let step = ceiling[band]
  let end = stop[band]
  tran $&step $&end 0 $&step
  meas tran ta when v(xpll.p3)=v(xpll.n3r) rise=1 td=12n
  meas tran tb when v(xpll.p3)=v(xpll.n3r) rise=4 td=12n
  meas tran vctrl_end find v(xpll.vctrl) at=$&end
  let f_band = 3/(tb-ta)/1e6
  set f_now = $&f_band
  set vctrl_now = $&vctrl_end
  setplot const
  let f_cal[band] = $f_now
  let vctrl_cal[band] = $vctrl_now
  let band = band + 1
end

let f_cal_b0_mhz = f_cal[0]
let f_cal_b1_mhz = f_cal[1]
let f_cal_b2_mhz = f_cal[2]
let f_cal_b3_mhz = f_cal[3]
let vctrl_b0_v = vctrl_cal[0]
let vctrl_b1_v = vctrl_cal[1]
let vctrl_b2_v = vctrl_cal[2]
let vctrl_b3_v = vctrl_cal[3]

* worst over the targets of the band the search keeps
let target_error_pct = 0
foreach target 500 550 600 650 700
  let kept = vecmin(abs(f_cal/$target - 1))*100
  if kept > target_error_pct
    let target_error_pct = kept
  end
end
print target_error_pct
print f_cal_b0_mhz f_cal_b1_mhz f_cal_b2_mhz f_cal_b3_mhz
print vctrl_b0_v vctrl_b1_v vctrl_b2_v vctrl_b3_v

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
