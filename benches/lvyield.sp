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

* Dynamic gmin stepping after Newton finds the operating point; source stepping alone now
* fails here. KLU suits this size. The idle output is flat to 1 uV from the operating point
* on, so 1.5 us of transient shows the settled values.
.option klu

.control
set num_threads=1
save v(outp) v(outn)
tran 5n 1.5u
write lvyield.raw v(outp) v(outn)
ac lin 1 100k 100k
write lvyield_ac.raw v(outp) v(outn)
.endc
.end
