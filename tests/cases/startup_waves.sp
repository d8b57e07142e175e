startup waveforms of a circuit with known start-up times, for the startup measurement
* Every node approaches its operating value with time constant tau_ramp after the supply
* ramp starts at 0 s and tau_enable after EN rises at 35 us, and is 0 while EN is low
* (25 to 35 us). op_on = 0 gives a dead operating point. The tests rewrite the .param line to
* make dead, latched and slow variants.
.param vdd=1.2 tau_ramp=1u tau_enable=2u idd=3m ileak=2u ramp_on=1 enable_on=1 op_on=1 x_scale=1 pg_high=0
.func on(t) {t < 25u ? ramp_on*(1-exp(-t/tau_ramp)) : (t < 35u ? 0 : enable_on*(1-exp(-(t-35u)/tau_enable)))}

* supply and its load
vdd vdd 0 dc {vdd}
bload vdd 0 i = {ileak + idd*on(time)}

* operating point of the bench's own supply current, drawn from the supply
vop idd_op 0 dc {-idd*op_on}

* references, virtual grounds and outputs
bvcmi xdut.vcmi 0 v = {vdd/10*on(time)}
bvcmo xdut.vcmo 0 v = {vdd/2*on(time)}
bpg xdut.pg 0 v = {pg_high ? vdd : vdd*(1 - 0.6*on(time))}
bx1p xdut.x1p 0 v = {vdd/10*x_scale*on(time)}
bx1n xdut.x1n 0 v = {vdd/10*x_scale*on(time)}
bx2p xdut.x2p 0 v = {vdd/10*x_scale*on(time)}
bx2n xdut.x2n 0 v = {vdd/10*x_scale*on(time)}
bo1p xdut.o1p 0 v = {vdd/2*on(time) + 0.002}
bo1n xdut.o1n 0 v = {vdd/2*on(time) - 0.002}
boutp outp 0 v = {vdd/2*on(time) + 0.001}
boutn outn 0 v = {vdd/2*on(time) - 0.001}

.control
set num_threads=1
op
let idd_op = v(idd_op)
let pg_op = v(xdut.pg)
print idd_op pg_op > startup_op.txt
destroy all
tran 10n 60u
write startup.raw i(vdd) v(xdut.vcmi) v(xdut.vcmo) v(xdut.pg) v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(outp) v(outn)
quit
.endc
.end
