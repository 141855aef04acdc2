regulator with its load
vsup vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 2u {vdd} 22u 1.25 42u {vdd})
vref vbg 0 {vbg}
* enable through a kit buffer on the same supply
xbuf_en vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdut vdd vbg en vreg pgood 0 regulator
rload vreg 0 400
iextra vreg 0 0
ibrown vreg 0 pwl(0 0 1u 0 1.1u 2.5m)

.options klu

.control
set num_threads=1

* supply rejection
ac lin 1 1meg 1meg
let psrr_1mhz_db = db(v(vreg))
print psrr_1mhz_db
ac lin 1 5meg 5meg
let psrr_5mhz_db = db(v(vreg))
print psrr_5mhz_db

* dropout, ripple low phase and 6 mA
op
let vlow = v(vdd) - 0.05
alter vsup dc = vlow
alter iextra dc = 2.5m
op
let vreg_low_v = v(vreg)
let dropout_mv = (v(vdd) - v(vreg))*1e3
print vreg_low_v dropout_mv
alter iextra dc = 0

* power-good thresholds from a slow supply dip
tran 10n 42u
let good = v(pgood)/v(vdd)
meas tran pgood_fall_v find v(vreg) when good=0.5 fall=1 td=1u
meas tran pgood_rise_v find v(vreg) when good=0.5 rise=1 td=22u

* cpu time of the run
shell sh $ROOT/tools/spice_cpu.sh
.endc
.end
