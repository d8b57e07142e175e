atrpga function: 1 MHz tone, code pins stepped 0 to 14 through the buffers
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 30 mV peak differential open-circuit tone
vinp sp cm dc 0 sin(0 15m 1meg)
vinn sn cm dc 0 sin(0 15m 1meg 0 0 180)

* code k from k x 1.5 us
vcode0 code0 0 pwl(0 0 1.5000u 0 1.5002u {vdd} 3.0000u {vdd} 3.0002u 0 4.5000u 0 4.5002u {vdd} 6.0000u {vdd} 6.0002u 0 7.5000u 0 7.5002u {vdd} 9.0000u {vdd} 9.0002u 0 10.5000u 0 10.5002u {vdd} 12.0000u {vdd} 12.0002u 0 13.5000u 0 13.5002u {vdd} 15.0000u {vdd} 15.0002u 0 16.5000u 0 16.5002u {vdd} 18.0000u {vdd} 18.0002u 0 19.5000u 0 19.5002u {vdd} 21.0000u {vdd} 21.0002u 0)
vcode1 code1 0 pwl(0 0 3.0000u 0 3.0002u {vdd} 6.0000u {vdd} 6.0002u 0 9.0000u 0 9.0002u {vdd} 12.0000u {vdd} 12.0002u 0 15.0000u 0 15.0002u {vdd} 18.0000u {vdd} 18.0002u 0 21.0000u 0 21.0002u {vdd})
vcode2 code2 0 pwl(0 0 6.0000u 0 6.0002u {vdd} 12.0000u {vdd} 12.0002u 0 18.0000u 0 18.0002u {vdd})
vcode3 code3 0 pwl(0 0 12.0000u 0 12.0002u {vdd})
venable enable 0 dc {vdd}

* The default solver: with KLU the transient's initial point failed at 1.08 V with the
* replica-biased op-amps (settle, ss_cold and every crossing)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.tc0) v(xdut.tc3) v(xdut.tf0)
* 10 ns steps, a hundred a period of the tone
tran 10n 22.55u
write function.raw v(outp) v(outn) v(xdut.tc0) v(xdut.tc3) v(xdut.tf0)
.endc
.end
