atrpga hd3: third harmonic at 1 MHz, 0.4 Vppd out, +16 dB
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* differential tone, scaled below to 0.4 Vppd at the output from the measured gain
vinp sp cm dc 0 ac 0.5 sin(0 15.85m 1meg)
vinn sn cm dc 0 ac 0.5 180 sin(0 15.85m 1meg 0 0 180)

* code 14
vcode0 code0 0 dc 0
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
venable enable 0 dc {vdd}

.control
set num_threads=1
.include benches/op_low_vdd.spi

* set the tone for 0.2 V peak differential at the output
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let half = 0.1 / gain
alter @vinp[sin] = [ 0 $&half 1meg ]
alter @vinn[sin] = [ 0 $&half 1meg 0 0 180 ]

save v(outp) v(outn)
tran 1n 7u
write hd3.raw v(outp) v(outn)
.endc
.end
