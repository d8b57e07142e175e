atrpga startup: supply ramp, then EN low and high again
.include benches/atrpga_bench.spi

* supply ramps 0 to VDD in 10 us; the code and enable buffers ramp with it
vdd vdd 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})

* inputs idle at the source common mode
vinp sp cm dc 0
vinn sn cm dc 0

* code 14; EN falls at 30 us and rises at 40 us
vcode0 code0 0 dc 0
vcode1 code1 0 pwl(0 0 10u {vdd})
vcode2 code2 0 pwl(0 0 10u {vdd})
vcode3 code3 0 pwl(0 0 10u {vdd})
venable enable 0 pwl(0 0 10u {vdd} 30u {vdd} 30.0002u 0 40u 0 40.0002u {vdd})

.control
set num_threads=1
save v(vdd) v(xdut.vcmi) v(xdut.vcmo) v(xdut.pg) v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(outp) v(outn)
tran 10n 60u
write startup.raw v(vdd) v(xdut.vcmi) v(xdut.vcmo) v(xdut.pg) v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(outp) v(outn)
.endc
.end
