* hatchring top level, the analog blocks wired as in the plan
* the clock path has a supply pin of its own, tied to vdd on the chip. clk_out's buffer, the retimer and
* the PFD run on a quiet branch from it. The divider and its own buffer run on the pin itself, since the
* branch's drop leaves a buffer no margin at the ring's fastest point at ss and -20 C
.subckt pll vdd vdd_clock vbg ref clk_out reg_en pump_en cal calb band0 band1 n0 n1 n2 n3 rstb pgood vss

* regulated supply and bias
xregulator vdd vbg reg_en vreg pgood vss regulator
xcp_bias vreg reg_en nbias pbias vss cp_bias

* quiet branch of the clock path
xclock_supply vdd_clock reg_en vquiet vss clock_supply

* phase detector, pump and filter
xpfd vquiet ref div up upb dn dnb vss pfd
xcharge_pump vreg up upb dn dnb pump_en band0 band1 nbias pbias vctrl vss charge_pump
xloop_filter vreg vctrl vcal cal calb vss loop_filter
xcal_tap vreg cal nbias vcal vss cal_tap

* oscillator
xreplica_bias vreg vctrl band0 band1 nbias vbn vss replica_bias
xring vreg vctrl vbn band0 band1 p0 n0r p1 n1r p2 n2r p3 n3r vss ring

* output and feedback
* the divider's buffer loads stage 2, so no ring stage carries two buffer inputs
xd2s_buffer vquiet p3 n3r clk_out reg_en vss d2s_buffer
xdivider_buffer vdd_clock p2 n2r clk_div reg_en vss d2s_buffer
xtspc_divider vdd_clock clk_div n0 n1 n2 n3 rstb div_count vss tspc_divider
xretimer vquiet clk_div div_count div vss retimer

* estimated wire loads between blocks
cwire_up up vss 10f $ estimated wire load
cwire_upb upb vss 10f $ estimated wire load
cwire_dn dn vss 10f $ estimated wire load
cwire_dnb dnb vss 10f $ estimated wire load
cwire_vctrl vctrl vss 20f $ estimated wire load
cwire_vbn vbn vss 20f $ estimated wire load
cwire_nbias nbias vss 15f $ estimated wire load
cwire_pbias pbias vreg 15f $ estimated wire load
cwire_vcal vcal vss 10f $ estimated wire load
cwire_div_count div_count vss 5f $ estimated wire load
cwire_div div vss 10f $ estimated wire load
cwire_clk_out clk_out vss 10f $ estimated wire load
cwire_clk_div clk_div vss 10f $ estimated wire load
.ends pll
