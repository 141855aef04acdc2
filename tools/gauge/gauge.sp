cpu gauge: a fixed four-stage differential ring at tt for 1 us
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

.subckt gauge_stage vdd inp inn outp outn vbias vbn vss
xin1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xin2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=3
xdiode_p outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5
xbias_p outp vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5
xdiode_n outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5
xbias_n outn vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5
cp outp vss 10f
cn outn vss 10f
.ends gauge_stage

vdd vdd 0 1.4
vbias vbias 0 0.5
vbn vbn 0 0.75
x0 vdd n3 p3 p0 n0 vbias vbn 0 gauge_stage
x1 vdd p0 n0 p1 n1 vbias vbn 0 gauge_stage
x2 vdd p1 n1 p2 n2 vbias vbn 0 gauge_stage
x3 vdd p2 n2 p3 n3 vbias vbn 0 gauge_stage
ikick 0 p0 pulse(0 50u 1n 50p 50p 200p 1)

.options klu
.control
set num_threads=1
option method=trap
tran 20p 1u 0 20p
meas tran t_first when v(p3)=v(n3) rise=50
meas tran t_last when v(p3)=v(n3) rise=450
let gauge_frequency_mhz = 400 / (t_last - t_first) / 1e6
print gauge_frequency_mhz
shell sh ../spice_cpu.sh
.endc
.end
