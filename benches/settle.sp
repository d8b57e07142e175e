atrpga settle: code change from -12 to +16 dB with 30 mV DC input
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 30 mV differential DC input
vinp sp cm dc 15m
vinn sn cm dc -15m

* code 0 until 3 us, then code 14 (bits 1, 2, 3 rise together)
vcode0 code0 0 dc 0
vcode1 code1 0 pwl(0 0 3u 0 3.0002u {vdd})
vcode2 code2 0 pwl(0 0 3u 0 3.0002u {vdd})
vcode3 code3 0 pwl(0 0 3u 0 3.0002u {vdd})
venable enable 0 dc {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.pg) v(xdut.o1p) v(xdut.o1n)
tran 1n 6u
write settle.raw v(outp) v(outn) v(xdut.pg) v(xdut.o1p) v(xdut.o1n)
.endc
.end
