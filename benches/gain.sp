atrpga gain: 2 dB steps at 100 kHz over the 15 codes
.include benches/atrpga_bench.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
.include benches/codes.spi

* 1 V differential open-circuit source
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac 0.5 180

.control
set num_threads=1
set ac_only
.include benches/op_low_vdd.spi
set width=400
let vddval = @vdd[dc]
save v(outp) v(outn)

* step through the codes
let code = 0
while code < 15
  let bit0 = (code - 2*floor(code/2)) * vddval
  let bit1 = (floor(code/2) - 2*floor(code/4)) * vddval
  let bit2 = (floor(code/4) - 2*floor(code/8)) * vddval
  let bit3 = floor(code/8) * vddval
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  ac lin 1 100k 100k
  set tag = "$&code"
  write gain_c{$tag}.raw v(outp) v(outn)
  destroy all
  let code = code + 1
end
.endc
.end
