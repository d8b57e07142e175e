atrpga pm: loop gain of every loop at every code by Tian's double injection
* The IP is wired here as in spice/atrpga.spice, except that each loop is opened at a block
* port by a 0 V probe (driver side to load side) with a current injection on the load side.
* Each probe pair is driven on the p side alone; the post script takes the differential
* and common-mode return ratios from the p - n and p + n parts, as the circuit is symmetric.
* ngspice's alter takes no device name from a variable, so each probe's two runs are
* written out in full.
.include benches/atrpga_bench_pm.spi
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
.include benches/codes.spi

* inputs idle at the source common mode
vinp sp cm dc 0
vinn sn cm dc 0

* coarse stage outputs, X1 sinks, fine stage outputs, X2 sinks
vp1p xdut_o1pd xdut_o1p dc 0 ac 0
vp1n xdut_o1nd xdut_o1n dc 0 ac 0
ip1p 0 xdut_o1p dc 0 ac 0
vk1p xdut_k1p xdut_x1p dc 0 ac 0
vk1n xdut_k1n xdut_x1n dc 0 ac 0
ik1p 0 xdut_x1p dc 0 ac 0
vp2p xdut_o2pd outp dc 0 ac 0
vp2n xdut_o2nd outn dc 0 ac 0
ip2p 0 outp dc 0 ac 0
vk2p xdut_k2p xdut_x2p dc 0 ac 0
vk2n xdut_k2n xdut_x2n dc 0 ac 0
ik2p 0 xdut_x2p dc 0 ac 0

* R-to-I loop at pg, VDD/2 buffer at its divider
vpg xdut_pgd xdut_pg dc 0 ac 0
ipg 0 xdut_pg dc 0 ac 0
vvr xdut_vcmo xdut_vsense dc 0 ac 0
ivr 0 xdut_vsense dc 0 ac 0

.control
set num_threads=1
set ac_only
.include benches/op_low_vdd.spi
let vddval = @vdd[dc]

* keep only the probed vectors, and drop each plot once written, to bound memory
save v(xdut_o1pd) v(xdut_o1nd) v(xdut_o1p) v(xdut_o1n) v(xdut_k1p) v(xdut_k1n) v(xdut_x1p) v(xdut_x1n) v(xdut_o2pd) v(xdut_o2nd) v(outp) v(outn) v(xdut_k2p) v(xdut_k2n) v(xdut_x2p) v(xdut_x2n) v(xdut_pgd) v(xdut_pg) v(xdut_vcmo) v(xdut_vsense) i(vp1p) i(vp1n) i(vk1p) i(vk1n) i(vp2p) i(vp2n) i(vk2p) i(vk2n) i(vpg) i(vvr)

* codes of this run, and whether it measures the references; benches/pm_parts.py sets these
* to split the bench into parts that run side by side
let code_first = 0
let code_last = 14
let references = 1

* every loop at every code
let code = code_first
while code <= code_last
  let bit0 = (code - 2*floor(code/2)) * vddval
  let bit1 = (floor(code/2) - 2*floor(code/4)) * vddval
  let bit2 = (floor(code/4) - 2*floor(code/8)) * vddval
  let bit3 = floor(code/8) * vddval
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  set tag = "$&code"
  alter vp1p acmag = 1
  ac dec 8 10k 1g
  write pm_o1_c{$tag}_v.raw v(xdut_o1pd) v(xdut_o1nd) v(xdut_o1p) v(xdut_o1n)
  destroy all
  alter vp1p acmag = 0
  alter ip1p acmag = 1
  ac dec 8 10k 1g
  write pm_o1_c{$tag}_i.raw i(vp1p) i(vp1n)
  destroy all
  alter ip1p acmag = 0
  alter vk1p acmag = 1
  ac dec 8 10k 1g
  write pm_k1_c{$tag}_v.raw v(xdut_k1p) v(xdut_k1n) v(xdut_x1p) v(xdut_x1n)
  destroy all
  alter vk1p acmag = 0
  alter ik1p acmag = 1
  ac dec 8 10k 1g
  write pm_k1_c{$tag}_i.raw i(vk1p) i(vk1n)
  destroy all
  alter ik1p acmag = 0
  alter vp2p acmag = 1
  ac dec 8 10k 1g
  write pm_o2_c{$tag}_v.raw v(xdut_o2pd) v(xdut_o2nd) v(outp) v(outn)
  destroy all
  alter vp2p acmag = 0
  alter ip2p acmag = 1
  ac dec 8 10k 1g
  write pm_o2_c{$tag}_i.raw i(vp2p) i(vp2n)
  destroy all
  alter ip2p acmag = 0
  alter vk2p acmag = 1
  ac dec 8 10k 1g
  write pm_k2_c{$tag}_v.raw v(xdut_k2p) v(xdut_k2n) v(xdut_x2p) v(xdut_x2n)
  destroy all
  alter vk2p acmag = 0
  alter ik2p acmag = 1
  ac dec 8 10k 1g
  write pm_k2_c{$tag}_i.raw i(vk2p) i(vk2n)
  destroy all
  alter ik2p acmag = 0
  let code = code + 1
end

* references, at the last code
if references
alter vpg acmag = 1
ac dec 8 100 1g
write pm_rtoi_v.raw v(xdut_pgd) v(xdut_pg)
destroy all
alter vpg acmag = 0
alter ipg acmag = 1
ac dec 8 100 1g
write pm_rtoi_i.raw i(vpg)
destroy all
alter ipg acmag = 0
alter vvr acmag = 1
ac dec 8 100 1g
write pm_vref_v.raw v(xdut_vcmo) v(xdut_vsense)
destroy all
alter vvr acmag = 0
alter ivr acmag = 1
ac dec 8 100 1g
write pm_vref_i.raw i(vvr)
destroy all
alter ivr acmag = 0
end
.endc
.end
