hatchring charge pump matching and band currents
* supplies
* vreg comes from a source at the regulator's loaded level, because this configuration holds
* the pump and its bias alone and a DC sweep needs only that level, not the regulator's dynamics
vsupply vdd 0 {vdd}
vregulated vreg 0 1.409

* logic lines, each through a kit buffer on vdd
vup_in up_in 0 {vdd}
vupb_in upb_in 0 0
vdn_in dn_in 0 0
vdnb_in dnb_in 0 {vdd}
vband0_in band0_in 0 0
vband1_in band1_in 0 0
ven_in en_in 0 {vdd}
xbuf_up up_in 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbuf_upb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbuf_dn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbuf_dnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2
xbuf_band0 band0_in 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf_band1 band1_in 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* pump and its bias, both enabled
xcp_bias vreg en nbias pbias 0 cp_bias
xcharge_pump vreg up upb dn dnb en band0 band1 nbias pbias vctrl 0 charge_pump
cwire_up up 0 10f $ estimated wire load
cwire_upb upb 0 10f $ estimated wire load
cwire_dn dn 0 10f $ estimated wire load
cwire_dnb dnb 0 10f $ estimated wire load
cwire_nbias nbias 0 15f $ estimated wire load
cwire_pbias pbias vreg 15f $ estimated wire load
cwire_vctrl vctrl 0 20f $ estimated wire load

* vctrl held by the sweep source
vcontrol vctrl 0 0.5

.options klu

.control
* the control window as built: its two ends, the only place they are set
* mismatch_window_pct sweeps from window_low to window_high in 50 mV steps
set window_low = 0.30
set window_high = 0.85
set num_threads=1
option noopiter

* direct newton fails at every sweep point and falls back to gmin stepping, so noopiter
* starts there at once and halves the run time
let high = @vsupply[dc]
compose low_bit values 0 1 0 1
compose high_bit values 0 0 1 1
setplot new
set summary = $curplot
let worst = vector(4)
let sink = vector(4)
let source = vector(4)
let points = vector(4)
let window_worst = vector(4)
let window_points = vector(4)
let window_low = $window_low
let window_high = $window_high
let window_count = 1 + floor((window_high - window_low)/0.05 + 0.5)
set window_count = "$&window_count"

* sweep points of the first row's 0.35 to 0.65 V and of 0.5 V, from the window's low end
let first_point = floor((0.35 - window_low)/0.05 + 0.5)
let last_point = first_point + 6
let middle_point = floor((0.5 - window_low)/0.05 + 0.5)
set first_point = "$&first_point"
set last_point = "$&last_point"
set middle_point = "$&middle_point"

* up held sinks from vctrl, dn held sources into it, over the window as built; the first row reads
* its 0.35 to 0.65 V from the same sweep
foreach band 0 1 2 3
  let level = high*low_bit[$band]
  alter vband0_in dc = level
  let level = high*high_bit[$band]
  alter vband1_in dc = level

  alter vup_in dc = high
  alter vupb_in dc = 0
  alter vdn_in dc = 0
  alter vdnb_in dc = high
  dc vcontrol $window_low $window_high 0.05
  let iup = -i(vcontrol)
  set upplot = $curplot

  alter vup_in dc = 0
  alter vupb_in dc = high
  alter vdn_in dc = high
  alter vdnb_in dc = 0
  dc vcontrol $window_low $window_high 0.05
  let idn = i(vcontrol)

  let up_count = length({$upplot}.iup)
  let {$summary}.window_points[$band] = up_count + length(idn)
  if up_count = length(idn)
    let spread = 200*abs({$upplot}.iup - idn)/({$upplot}.iup + idn)
    let {$summary}.window_worst[$band] = vecmax(spread)
    if up_count = $window_count
      let middle = spread[$first_point,$last_point]
      let {$summary}.worst[$band] = vecmax(middle)
      let {$summary}.sink[$band] = {$upplot}.iup[$middle_point]
      let {$summary}.source[$band] = idn[$middle_point]
      let {$summary}.points[$band] = 14
    end
    * the spread at each point of the window, for the record (no figure)
    let spread_pct = spread
    let vctrl_v = {$upplot}.v(vctrl)
    echo window band $band vctrl_v $&vctrl_v
    echo window band $band spread_pct $&spread_pct
  end
end

* figures, band currents at vctrl 0.5 V
* a sweep cut short prints no figure, so the row fails instead of judging part of the window
setplot {$summary}
if vecmin(points) = 14
  let mismatch_pct = vecmax(worst)
  print mismatch_pct
  foreach band 0 1 2 3
    let iup_band{$band}_ua = sink[$band]*1e6
    let idn_band{$band}_ua = source[$band]*1e6
    let ratio_band{$band} = (sink[$band] + source[$band])/(sink[1] + source[1])
    let mismatch_band{$band}_pct = worst[$band]
    print iup_band{$band}_ua idn_band{$band}_ua ratio_band{$band} mismatch_band{$band}_pct
  end
else
  echo pump bench: a sweep holds fewer than 7 points so no figure is printed
end
if vecmin(window_points) = 2*window_count
  let mismatch_window_pct = vecmax(window_worst)
  print mismatch_window_pct
  foreach band 0 1 2 3
    let mismatch_window_band{$band}_pct = window_worst[$band]
    print mismatch_window_band{$band}_pct
  end
else
  echo pump bench: a window sweep is cut short so no window figure is printed
end

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
