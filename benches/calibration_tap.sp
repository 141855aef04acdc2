hatchring band frequencies at the calibration tap
.include ../spice/ring.spice
.include ../spice/pll.spice

.param b0=0 b1=0

.include calibration_pll.spice

* vctrl and the filter's zero node start at vcal from the operating point, since the tap drives them
* through the gate; the ring starts from an unbalanced first stage
.ic v(xpll.p0)=1.3 v(xpll.n0r)=0.7
.save v(xpll.p3) v(xpll.n3r) v(xpll.vctrl) v(timer)

* simulated time as a voltage, 1 V a nanosecond, for the pauses at which a run can end; a stop on
* time itself would put a breakpoint there and change the steps
vtimer timer 0 pwl(0 0 1u 1000)
.options klu

.control
set num_threads=1
option method=trap

* step ceiling, stop time and pauses of each band as in the calibration bench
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
  stop when v(timer) > 13
  tran $&step $&end 0 $&step
  let end_ns = const.stop[const.band]*1e9
  let check = 13
  while check < end_ns
    let swing = v(xpll.p3) - v(xpll.n3r)
    let points = length(swing)
    let rises = mean((swing[1,points-1] gt 0) and (swing[0,points-2] le 0) and (time[0,points-2] gt 12n))*(points-1)
    if rises > 3.5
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
  let points = length(time)
  let vctrl_end = v(xpll.vctrl)[points-1]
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
