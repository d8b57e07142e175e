atrpga noise: input-referred noise at 1 MHz and +16 dB
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* one differential source: vinp carries the whole input
vinp sp cm dc 0 ac 1
vinn sn cm dc 0

* code 14
vcode0 code0 0 dc 0
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
venable enable 0 dc {vdd}

.control
set num_threads=1
.include benches/op_low_vdd.spi

* contributions integrated over 1 MHz +/- 1 %, then the density spectrum
noise v(outp,outn) vinp lin 5 0.99meg 1.01meg 1
print all > noise_band.txt
noise v(outp,outn) vinp dec 20 100k 10meg
setplot noise3
write noise_spectrum.raw inoise_spectrum onoise_spectrum
.endc
.end
