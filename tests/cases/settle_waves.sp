code-change waveforms of a circuit with known settling, for the settle measurement
* 30 mV in: code 0 (-12 dB) until 3 us, code 14 (+16 dB) until 6 us, then code 0. The output
* settles with time constant tau; gain_up scales the +16 dB level (0 for a code that never
* arrives). Each steering gate falls over fall_time from the code edge and its partner rises
* lag_up (at 3 us) or lag_down (at 6 us) later; a negative lag makes a gap with both gates high.
* Group tc3 switches late after the others. The common mode and pg bump for 0.2 us after
* each edge. The tests rewrite the .param line.
.param vdd=1.08 tau=100n gain_up=1 lag_up=0.3n lag_down=0.5n fall_time=1n cm_up=0.02 cm_down=0.03 pg_up=0.005 pg_down=0.008 late=0
.param low={0.030*10**(-12/20)} high={0.030*10**(16/20)*gain_up}
.func level(t) {t < 3u ? low : (t < 6u ? high + (low - high)*exp(-(t-3u)/tau) : low + (high - low)*exp(-(t-6u)/tau))}
.func bump_up(t) {t > 3u && t < 3.2u ? 1 : 0}
.func bump_down(t) {t > 6u && t < 6.2u ? 1 : 0}
.func ramp(t) {t < 0 ? 0 : (t > fall_time ? 1 : t/fall_time)}
.func up_edge(t) {ramp(t-3u-lag_up) - ramp(t-6u)}
.func down_edge(t) {1 - ramp(t-3u) + ramp(t-6u-lag_down)}

bop outp 0 v = {vdd/2 + cm_up*bump_up(time) - cm_down*bump_down(time) + level(time)/2}
bon outn 0 v = {vdd/2 + cm_up*bump_up(time) - cm_down*bump_down(time) - level(time)/2}
bpg xdut.pg 0 v = {0.45 - pg_up*bump_up(time) - pg_down*bump_down(time)}
bo1p xdut.o1p 0 v = {vdd/2}
bo1n xdut.o1n 0 v = {vdd/2}
bsteer1 xdut.xbankf.steer1p 0 v = {0.6}
bsteer2 xdut.xbankf.steer2p 0 v = {0.6}

* every group on at code 0 and off at code 14: tc falls first and tcb rises lag later, and back
btc0 xdut.tc0 0 v = {vdd*down_edge(time)}
btc1 xdut.tc1 0 v = {vdd*down_edge(time)}
btc2 xdut.tc2 0 v = {vdd*down_edge(time)}
btc3 xdut.tc3 0 v = {vdd*down_edge(time-late)}
btcb0 xdut.tcb0 0 v = {vdd*up_edge(time)}
btcb1 xdut.tcb1 0 v = {vdd*up_edge(time)}
btcb2 xdut.tcb2 0 v = {vdd*up_edge(time)}
btcb3 xdut.tcb3 0 v = {vdd*up_edge(time-late)}
btf0 xdut.tf0 0 v = {vdd*down_edge(time)}
btf1 xdut.tf1 0 v = {vdd*down_edge(time)}
btfb0 xdut.tfb0 0 v = {vdd*up_edge(time)}
btfb1 xdut.tfb1 0 v = {vdd*up_edge(time)}

.control
set num_threads=1
tran 0.1n 9u 0 0.1n
write settle.raw v(outp) v(outn) v(xdut.pg) v(xdut.o1p) v(xdut.o1n) v(xdut.tc0) v(xdut.tc1) v(xdut.tc2) v(xdut.tc3) v(xdut.tcb0) v(xdut.tcb1) v(xdut.tcb2) v(xdut.tcb3) v(xdut.tf0) v(xdut.tf1) v(xdut.tfb0) v(xdut.tfb1) v(xdut.xbankf.steer1p) v(xdut.xbankf.steer2p)
quit
.endc
.end
