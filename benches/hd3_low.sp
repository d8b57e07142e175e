atrpga hd3_low: third harmonic at -12 dB, 0.4 Vppd out, 100 kHz and 1 MHz
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* differential tone, scaled below to 0.4 Vppd at the output from the measured gain
vinp sp cm dc 0 ac 0.5 sin(0 0.4 100k)
vinn sn cm dc 0 ac 0.5 180 sin(0 0.4 100k 0 0 180)

* code 0
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
venable enable 0 dc {vdd}

.control
set num_threads=1
.include benches/op_low_vdd.spi
save v(outp) v(outn)

* 100 kHz: fit 2 to 12 us, one period after the start has settled, 10 ns step. Each run stops
* 10 ns past its window so that the window's end lies inside the record.
ac lin 1 100k 100k
let gain = abs(v(outp) - v(outn))
let half = 0.1 / gain
alter @vinp[sin] = [ 0 $&half 100k ]
alter @vinn[sin] = [ 0 $&half 100k 0 0 180 ]
tran 10n 12.01u
write hd3_low_100k.raw v(outp) v(outn)

* 1 MHz: fit 2 to 4 us, two periods, 2 ns step
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
let half = 0.1 / gain
alter @vinp[sin] = [ 0 $&half 1meg ]
alter @vinn[sin] = [ 0 $&half 1meg 0 0 180 ]
tran 2n 4.01u
write hd3_low_1m.raw v(outp) v(outn)
.endc
.end
