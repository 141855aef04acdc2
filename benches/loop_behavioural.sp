hatchring loop on behavioural blocks
* development bench: the model bench's loop values at tt, ideal oscillator,
* divider, pfd and pump. run with `make behavioural`.

.param f0=600e6 kvco=1.573e9 vlock=0.521 n=12 icp=33.6u r=3.08k c1=145.4p c2=4.63p
.param tref=20n phase_error=2n vpreset=0.521

* reference, 300 ps edges through 50 ohm
vref refsrc 0 pulse(0 1.8 {10n+phase_error} 300p 300p {tref/2-300p} {tref})
rref refsrc ref 50
cref ref 0 50f

* oscillator phase deviation in cycles, so the exact part f0*t stays out of the solver
bphase 0 dph i={kvco*(vlock-v(vctrl))}
cphase dph 0 1
.ic v(dph)=0

* divider output: rising where the divided phase passes an integer
bdiv div 0 v={0.9+0.9*tanh(20*sin(2*pi*((f0*(time-10n)+v(dph))/n)))}

* phase-frequency detector with delayed reset
aref [ref div] [refd divd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
aup one refd zero rst up upn dff
adn one divd zero rst dn dnn dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
arst [up dn] rstand and300
.model and300 d_and(rise_delay=300p fall_delay=10p)
arstl rstand rst buf
.model buf d_buffer(rise_delay=1p fall_delay=1p)
aone one hi
.model hi d_pullup
ainv zero lo
.model lo d_pulldown
aupa [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump and filter returned to vreg
vreg vreg 0 1.4
bpump vctrl 0 i={icp*(v(upa)-v(dna))}
rfilter vctrl vz {r}
cfilter1 vz vreg {c1}
cfilter2 vctrl vreg {c2}
.ic v(vctrl)={vpreset} v(vz)={vpreset}

.control
set num_threads=1
tran 10p 4u 0 33p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt v(ref) v(div) v(vctrl) v(upa) v(dna)
meas tran vctrl_end avg v(vctrl) from=3.4u to=4u
.endc
.end
