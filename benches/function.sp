atrpga function: 1 MHz tone, code pins stepped 0 to 14 through the buffers
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 30 mV peak differential open-circuit tone
vinp sp cm dc 0 sin(0 15m 1meg)
vinn sn cm dc 0 sin(0 15m 1meg 0 0 180)

* code k from k x 2 us
vcode0 code0 0 pwl(0 0 2.0000u 0 2.0002u {vdd} 4.0000u {vdd} 4.0002u 0 6.0000u 0 6.0002u {vdd} 8.0000u {vdd} 8.0002u 0 10.0000u 0 10.0002u {vdd} 12.0000u {vdd} 12.0002u 0 14.0000u 0 14.0002u {vdd} 16.0000u {vdd} 16.0002u 0 18.0000u 0 18.0002u {vdd} 20.0000u {vdd} 20.0002u 0 22.0000u 0 22.0002u {vdd} 24.0000u {vdd} 24.0002u 0 26.0000u 0 26.0002u {vdd} 28.0000u {vdd} 28.0002u 0)
vcode1 code1 0 pwl(0 0 4.0000u 0 4.0002u {vdd} 8.0000u {vdd} 8.0002u 0 12.0000u 0 12.0002u {vdd} 16.0000u {vdd} 16.0002u 0 20.0000u 0 20.0002u {vdd} 24.0000u {vdd} 24.0002u 0 28.0000u 0 28.0002u {vdd})
vcode2 code2 0 pwl(0 0 8.0000u 0 8.0002u {vdd} 16.0000u {vdd} 16.0002u 0 24.0000u 0 24.0002u {vdd})
vcode3 code3 0 pwl(0 0 16.0000u 0 16.0002u {vdd})
venable enable 0 dc {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(xdut.tc0) v(xdut.tc3) v(xdut.tf0)
tran 2n 30u
write function.raw v(outp) v(outn) v(xdut.tc0) v(xdut.tc3) v(xdut.tf0)
.endc
.end
