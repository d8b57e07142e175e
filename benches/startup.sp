atrpga startup: supply ramp, then EN low and high again
.include benches/atrpga_bench.spi

* supply, code and enable at their DC values for the operating point that the final currents
* are judged against; the control section gives them their ramps before the transient
vdd vdd 0 dc {vdd}
vddb vddb 0 dc {vdd}

* inputs idle at the source common mode
vinp sp cm dc 0
vinn sn cm dc 0

* code 14; EN falls at 25 us and rises at 35 us
vcode0 code0 0 dc 0
vcode1 code1 0 dc {vdd}
vcode2 code2 0 dc {vdd}
vcode3 code3 0 dc {vdd}
venable enable 0 dc {vdd}

* The default solver: with KLU the transient stopped at EN's fall at three corners with the
* replica-biased op-amps (timestep too small at 25 us).

.control
set num_threads=1

* operating point as the AC benches find it. Source stepping alone failed at ss_cold with
* OTA_f's class-AB control, and the transient operating point at 1.08 V lands on the
* unbiased state when the sources carry their ramps, so these come after it.
.include benches/op_low_vdd.spi

* supply current at the operating point
op
let idd_op = i(vdd)
let pg_op = v(xdut.pg)
print idd_op pg_op > startup_op.txt
destroy all

* supply ramps 0 to VDD in 1 us from 0 s; the code and enable buffers ramp with it
let ramp = @vdd[dc]
alter @vdd[pwl] = [ 0 0 1u $&ramp ]
alter @vddb[pwl] = [ 0 0 1u $&ramp ]
alter @vcode1[pwl] = [ 0 0 1u $&ramp ]
alter @vcode2[pwl] = [ 0 0 1u $&ramp ]
alter @vcode3[pwl] = [ 0 0 1u $&ramp ]
alter @venable[pwl] = [ 0 0 1u $&ramp 25u $&ramp 25.0002u 0 35u 0 35.0002u $&ramp ]

save i(vdd) v(xdut.vcmi) v(xdut.vcmo) v(xdut.pg) v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(outp) v(outn)
* 20 ns steps against start-up times of microseconds
tran 20n 60u
write startup.raw i(vdd) v(xdut.vcmi) v(xdut.vcmo) v(xdut.pg) v(xdut.x1p) v(xdut.x1n) v(xdut.o1p) v(xdut.o1n) v(xdut.x2p) v(xdut.x2n) v(outp) v(outn)
.endc
.end
