atrpga saturation: VDS - VDSAT of every transistor at codes 0 and 14
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
.include benches/codes.spi

* source at its common mode, no signal
vinp sp cm dc 0
vinn sn cm dc 0

.control
set num_threads=1
set ac_only
.include benches/op_low_vdd.spi
set altshow
let vddval = @vdd[dc]

* code 0
op
show m : id vds vdsat > saturation_c0.txt
destroy all

* code 14
alter vcode1 dc = $&vddval
alter vcode2 dc = $&vddval
alter vcode3 dc = $&vddval
op
show m : id vds vdsat > saturation_c14.txt
.endc
.end
