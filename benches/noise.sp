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
* operating point: at 1.08 V (the ss corners) Newton and gmin stepping fail at some codes and
* then cost several times more, so 20 us of transient from the bias state finds it there; at
* 1.2 and 1.32 V dynamic gmin stepping finds it (doc/design_notes.rst)
let vdd_op = @vdd[dc]
if vdd_op < 1.15
  optran 0 0 0 200n 20u 0
end

* contributions integrated over 1 MHz +/- 1 %, then the density spectrum
noise v(outp,outn) vinp lin 5 0.99meg 1.01meg 1
print all > noise_band.txt
noise v(outp,outn) vinp dec 20 100k 10meg
setplot noise3
write noise_spectrum.raw inoise_spectrum onoise_spectrum
.endc
.end
