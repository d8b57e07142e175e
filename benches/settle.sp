atrpga settle: code change -12 to +16 dB and back with 30 mV DC input
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 30 mV differential DC input
vinp sp cm dc 15m
vinn sn cm dc -15m

* code 0 until 3 us, code 14 from 3 us to 6 us, then code 0 (bits 1, 2, 3 move together)
vcode0 code0 0 dc 0
vcode1 code1 0 pwl(0 0 3u 0 3.0002u {vdd} 6u {vdd} 6.0002u 0)
vcode2 code2 0 pwl(0 0 3u 0 3.0002u {vdd} 6u {vdd} 6.0002u 0)
vcode3 code3 0 pwl(0 0 3u 0 3.0002u {vdd} 6u {vdd} 6.0002u 0)
venable enable 0 dc {vdd}

* The default solver: with KLU the transient's initial point failed at 1.08 V with the
* replica-biased op-amps (settle, ss_cold and every crossing)

.control
set num_threads=1
save v(outp) v(outn) v(xdut.pg) v(xdut.o1p) v(xdut.o1n) v(xdut.tc0) v(xdut.tc1) v(xdut.tc2) v(xdut.tc3) v(xdut.tcb0) v(xdut.tcb1) v(xdut.tcb2) v(xdut.tcb3) v(xdut.tf0) v(xdut.tf1) v(xdut.tfb0) v(xdut.tfb1) v(xdut.xbankf.steer1p) v(xdut.xbankf.steer2p)
tran 1n 9u
write settle.raw v(outp) v(outn) v(xdut.pg) v(xdut.o1p) v(xdut.o1n) v(xdut.tc0) v(xdut.tc1) v(xdut.tc2) v(xdut.tc3) v(xdut.tcb0) v(xdut.tcb1) v(xdut.tcb2) v(xdut.tcb3) v(xdut.tf0) v(xdut.tf1) v(xdut.tfb0) v(xdut.tfb1) v(xdut.xbankf.steer1p) v(xdut.xbankf.steer2p)
.endc
.end
