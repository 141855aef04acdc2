divider bench: every modulus from 10 to 14 at 600 MHz and over a rising clock sweep

* the sweep starts at fstart and steps up by fstep until every modulus fails or fstop is passed.
* a modulus passes a clock when 21 div periods after the first each hold exactly n clk periods.
.param fstart=1.5g fstep=1.04 fstop=4g fclk=600meg check600=1
.param release=40n
.csparam fstart={fstart}
.csparam fstep={fstep}
.csparam fstop={fstop}
.csparam release={release}
.csparam check600={check600}
.csparam supply={vdd}

vsupply vdd 0 {vdd}

.options klu
.save v(rstb) v(div10) v(div11) v(div12) v(div13) v(div14) i(vsupply12)

* the output buffer's self-bias takes about 30 ns to bring clk to full swing at ss -20 C, so the
* dividers are released at 40 ns
* logic lines through kit buffers
vrstb_in rstb_in 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_4
xbuf_high vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* ring outputs as a differential sine about the buffer's input common mode
vclockp inp 0 sin(1.0 0.25 {fclk} 0 0 0)
vclockn inn 0 sin(1.0 0.25 {fclk} 0 0 180)

* one output buffer, load and divider for each modulus, each divider on its own supply
vsupply10 vdd10 0 {vdd}
xbuffer10 vdd inp inn clk10 vdd 0 d2s_buffer
cout10 clk10 0 150f
cwire_clk10 clk10 0 10f $ estimated wire load
xdivider10 vdd10 clk10 low high low high rstb div10 0 tspc_divider
cwire_div10 div10 0 10f $ estimated wire load
xreceiver10 div10 0 0 vdd vdd divn10 sky130_fd_sc_hd__inv_1

vsupply11 vdd11 0 {vdd}
xbuffer11 vdd inp inn clk11 vdd 0 d2s_buffer
cout11 clk11 0 150f
cwire_clk11 clk11 0 10f $ estimated wire load
xdivider11 vdd11 clk11 high high low high rstb div11 0 tspc_divider
cwire_div11 div11 0 10f $ estimated wire load
xreceiver11 div11 0 0 vdd vdd divn11 sky130_fd_sc_hd__inv_1

vsupply12 vdd12 0 {vdd}
xbuffer12 vdd inp inn clk12 vdd 0 d2s_buffer
cout12 clk12 0 150f
cwire_clk12 clk12 0 10f $ estimated wire load
xdivider12 vdd12 clk12 low low high high rstb div12 0 tspc_divider
cwire_div12 div12 0 10f $ estimated wire load
xreceiver12 div12 0 0 vdd vdd divn12 sky130_fd_sc_hd__inv_1

vsupply13 vdd13 0 {vdd}
xbuffer13 vdd inp inn clk13 vdd 0 d2s_buffer
cout13 clk13 0 150f
cwire_clk13 clk13 0 10f $ estimated wire load
xdivider13 vdd13 clk13 high low high high rstb div13 0 tspc_divider
cwire_div13 div13 0 10f $ estimated wire load
xreceiver13 div13 0 0 vdd vdd divn13 sky130_fd_sc_hd__inv_1

vsupply14 vdd14 0 {vdd}
xbuffer14 vdd inp inn clk14 vdd 0 d2s_buffer
cout14 clk14 0 150f
cwire_clk14 clk14 0 10f $ estimated wire load
xdivider14 vdd14 clk14 low high high high rstb div14 0 tspc_divider
cwire_div14 div14 0 10f $ estimated wire load
xreceiver14 div14 0 0 vdd vdd divn14 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option method=trap
setplot const
let half = 0.5*supply

* 600 MHz, periods of every modulus, release delay and the divider's power at n = 12
if check600 > 0
alterparam fclk = 600meg
reset
let tclk = 1/600e6
let tstep = tclk/50
let tstop = release + 22*14*tclk + 3n
tran $&tstep $&tstop 0 $&tstep
let errors_600 = 0
foreach n 10 11 12 13 14
  let k = 2
  while k <= 22
    let k1 = k + 1
    let period = -1
    meas tran period trig v(div$n) val=$&half rise=$&k targ v(div$n) val=$&half rise=$&k1
    if abs(period/tclk - $n) > 0.25
      let errors_600 = errors_600 + 1
    end
    let k = k + 1
  end
end
let first = -1
meas tran trelease when v(rstb)=$&half rise=1
meas tran first when v(div12)=$&half rise=1
let first_delay_ps = (first - trelease)*1e12
let tfrom = release + 5n
meas tran iavg avg i(vsupply12) from=$&tfrom to=$&tstop
let power_600_uw = -iavg*supply*1e6
print errors_600 first_delay_ps power_600_uw
setplot const
destroy all
end

* clock sweep, every tran is plot tran1 once the last one is destroyed
let best10 = 0
let best11 = 0
let best12 = 0
let best13 = 0
let best14 = 0
let alive10 = 1
let alive11 = 1
let alive12 = 1
let alive13 = 1
let alive14 = 1
let f = fstart
while f <= fstop
  alterparam fclk = $&f
  reset
  let tclk = 1/f
  let tstep = tclk/40
  let tstop = release + 22*14*tclk + 3n
  tran $&tstep $&tstop 0 $&tstep
  foreach n 10 11 12 13 14
    let wrong$n = 0
    let k = 2
    while k <= 22
      let k1 = k + 1
      let period = -1
      meas tran period trig v(div$n) val=$&half rise=$&k targ v(div$n) val=$&half rise=$&k1
      if abs(period/tclk - $n) > 0.25
        let wrong$n = wrong$n + 1
      end
      let k = k + 1
    end
  end
  setplot const
  let f_mhz = f/1e6
  print f_mhz tran1.wrong10 tran1.wrong11 tran1.wrong12 tran1.wrong13 tran1.wrong14
  * a modulus keeps its best only while every lower clock passed
  foreach n 10 11 12 13 14
    if tran1.wrong$n > 0
      let alive$n = 0
    end
    if alive$n > 0
      let best$n = f
    end
  end
  destroy all
  if alive10 + alive11 + alive12 + alive13 + alive14 = 0
    break
  end
  let f = f*fstep
end

let fmax10_mhz = best10/1e6
let fmax11_mhz = best11/1e6
let fmax12_mhz = best12/1e6
let fmax13_mhz = best13/1e6
let fmax14_mhz = best14/1e6
let fmax_mhz = fmax10_mhz
if fmax11_mhz < fmax_mhz
  let fmax_mhz = fmax11_mhz
end
if fmax12_mhz < fmax_mhz
  let fmax_mhz = fmax12_mhz
end
if fmax13_mhz < fmax_mhz
  let fmax_mhz = fmax13_mhz
end
if fmax14_mhz < fmax_mhz
  let fmax_mhz = fmax14_mhz
end
let fstart_mhz = fstart/1e6
print fstart_mhz fmax_mhz fmax10_mhz fmax11_mhz fmax12_mhz fmax13_mhz fmax14_mhz
.endc
.end
