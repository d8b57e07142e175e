atrpga lvyield: untrimmed offset and output common mode at +16 dB
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* inputs idle at the source common mode, then a 1 mV differential step at 1.5 us for the gain
vinp sp cm dc 0 pwl(0 0 1.5u 0 1.501u 0.5m)
vinn sn cm dc 0 pwl(0 0 1.5u 0 1.501u -0.5m)

* code 14
vcode0 code0 0 dc 0
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
venable enable 0 dc {vdd}

* At 1.08 V the operating point comes from a short transient from the bias state, as in the
* AC benches (benches/op_low_vdd.spi): Newton and gmin stepping took about 7300 iterations
* here under mismatch. The idle output is flat to 1 uV from the operating point on, so the first
* 1.5 us show the settled values. The gain comes from the step in the same transient, because an
* AC run would find the operating point a second time.

.control
set num_threads=1
.include benches/op_low_vdd.spi
save v(outp) v(outn)
tran 5n 2.5u
write lvyield.raw v(outp) v(outn)
.endc
.end
