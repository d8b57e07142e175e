atrpga idd: supply current at each code
* each block's supply behind its own 0 V ammeter
.include benches/atrpga_bench_idd.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* inputs idle at the source common mode
vinp sp cm dc 0
vinn sn cm dc 0

* code k from k x 1 us
vcode0 code0 0 pwl(0 0 1.0000u 0 1.0002u {vdd} 2.0000u {vdd} 2.0002u 0 3.0000u 0 3.0002u {vdd} 4.0000u {vdd} 4.0002u 0 5.0000u 0 5.0002u {vdd} 6.0000u {vdd} 6.0002u 0 7.0000u 0 7.0002u {vdd} 8.0000u {vdd} 8.0002u 0 9.0000u 0 9.0002u {vdd} 10.0000u {vdd} 10.0002u 0 11.0000u 0 11.0002u {vdd} 12.0000u {vdd} 12.0002u 0 13.0000u 0 13.0002u {vdd} 14.0000u {vdd} 14.0002u 0)
vcode1 code1 0 pwl(0 0 2.0000u 0 2.0002u {vdd} 4.0000u {vdd} 4.0002u 0 6.0000u 0 6.0002u {vdd} 8.0000u {vdd} 8.0002u 0 10.0000u 0 10.0002u {vdd} 12.0000u {vdd} 12.0002u 0 14.0000u 0 14.0002u {vdd})
vcode2 code2 0 pwl(0 0 4.0000u 0 4.0002u {vdd} 8.0000u {vdd} 8.0002u 0 12.0000u 0 12.0002u {vdd})
vcode3 code3 0 pwl(0 0 8.0000u 0 8.0002u {vdd})
venable enable 0 dc {vdd}

* KLU suits this size, as in the function and settle benches, where it gave the same figures
* in about 30 % less time (doc/design_notes.rst, "Run time of the benches")
.option klu

.control
set num_threads=1
save i(vdd) i(vcm) i(vactrl) i(vartoi) i(vavref) i(varnetc) i(vabankc) i(vaotac) i(varnetf) i(vabankf) i(vaotaf)
tran 5n 15u
write idd.raw i(vdd) i(vcm) i(vactrl) i(vartoi) i(vavref) i(varnetc) i(vabankc) i(vaotac) i(varnetf) i(vabankf) i(vaotaf)
.endc
.end
