atrpga lvyield: untrimmed offset and output common mode at +16 dB
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* inputs idle at the source common mode; the AC part only measures the gain
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac 0.5 180

* code 14
vcode0 code0 0 dc 0
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
venable enable 0 dc {vdd}

* At 1.08 V the operating point comes from a short transient from the bias state, as in the
* AC benches (benches/op_low_vdd.spi): Newton and gmin stepping took about 7300 iterations
* here under mismatch. The idle output is flat to 1 uV from the operating point on, so 1.5 us of
* transient shows the settled values. The default solver: with KLU the transient operating point
* at 1.08 V failed (bw, ss_cold).

.control
set num_threads=1
.include benches/op_low_vdd.spi
save v(outp) v(outn)
tran 5n 1.5u
write lvyield.raw v(outp) v(outn)
ac lin 1 100k 100k
write lvyield_ac.raw v(outp) v(outn)
.endc
.end
