atrpga bank_c: group currents of the coarse bank against the mirror unit
* The IP's blocks wired as in spice/atrpga.spice, with the control logic replaced by kit buffers
* from DC levels and a 0 V source on every bank port that carries a group current.
.include spice/atrpga_rtoi.spice
.include spice/atrpga_vref.spice
.include spice/atrpga_rnet_c.spice
.include spice/atrpga_bank_c.spice
.include spice/atrpga_ota_c.spice
.include spice/atrpga_rnet_f.spice
.include spice/atrpga_bank_f.spice
.include spice/atrpga_ota_f.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* 2.5 kOhm source per side at VDD/2
vcm cm 0 {vdd/2}
rsrcp cm inp 2.5k
rsrcn cm inn 2.5k

* references
xrtoi vdd 0 vcmi pg m1d ena enb atrpga_rtoi
xvref vdd 0 vcmi vcmo vcmo pg ena enb atrpga_vref

* coarse stage, bank ports through ammeters
xrnetc vdd 0 inp inn x1p x1n o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 ena atrpga_rnet_c
xbankc vdd 0 pg bank_m1d bank_o1p bank_o1n bank_dc1 bank_dc2 bank_dc3 bank_dc4
+ tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 atrpga_bank_c
vmeter_m1d bank_m1d m1d 0
vmeter_o1p bank_o1p o1p 0
vmeter_o1n bank_o1n o1n 0
vmeter_dc1 bank_dc1 dc1 0
vmeter_dc2 bank_dc2 dc2 0
vmeter_dc3 bank_dc3 dc3 0
vmeter_dc4 bank_dc4 dc4 0
xotac vdd 0 x1p x1n x1p x1n o1p o1n o1p o1n vcmi vcmo pg ena enb atrpga_ota_c

* fine stage at code 0
xrnetf vdd 0 o1p o1n x2p x2n outp outn df1 df2 tf0 tf1 ena atrpga_rnet_f
xbankf vdd pg outp outn df1 df2 tf0 tf1 tfb0 tfb1 atrpga_bank_f
xotaf vdd 0 x2p x2n x2p x2n outp outn outp outn vcmi vcmo pg ena enb atrpga_ota_f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22

* select and enable lines through the kit's buffers
vlevel_tc0 level_tc0 0 dc 0
vlevel_tc1 level_tc1 0 dc 0
vlevel_tc2 level_tc2 0 dc 0
vlevel_tc3 level_tc3 0 dc 0
vlevel_tcb0 level_tcb0 0 dc {vdd}
vlevel_tcb1 level_tcb1 0 dc {vdd}
vlevel_tcb2 level_tcb2 0 dc {vdd}
vlevel_tcb3 level_tcb3 0 dc {vdd}
xbuf_tc0 level_tc0 0 0 vddb vddb tc0 sky130_fd_sc_hd__buf_2
xbuf_tc1 level_tc1 0 0 vddb vddb tc1 sky130_fd_sc_hd__buf_2
xbuf_tc2 level_tc2 0 0 vddb vddb tc2 sky130_fd_sc_hd__buf_2
xbuf_tc3 level_tc3 0 0 vddb vddb tc3 sky130_fd_sc_hd__buf_2
xbuf_tcb0 level_tcb0 0 0 vddb vddb tcb0 sky130_fd_sc_hd__buf_2
xbuf_tcb1 level_tcb1 0 0 vddb vddb tcb1 sky130_fd_sc_hd__buf_2
xbuf_tcb2 level_tcb2 0 0 vddb vddb tcb2 sky130_fd_sc_hd__buf_2
xbuf_tcb3 level_tcb3 0 0 vddb vddb tcb3 sky130_fd_sc_hd__buf_2
xbuf_tf0 0 0 0 vddb vddb tf0 sky130_fd_sc_hd__buf_2
xbuf_tf1 0 0 0 vddb vddb tf1 sky130_fd_sc_hd__buf_2
xbuf_tfb0 vddb 0 0 vddb vddb tfb0 sky130_fd_sc_hd__buf_2
xbuf_tfb1 vddb 0 0 vddb vddb tfb1 sky130_fd_sc_hd__buf_2
xbuf_ena vddb 0 0 vddb vddb ena sky130_fd_sc_hd__buf_2
xbuf_enb 0 0 0 vddb vddb enb sky130_fd_sc_hd__buf_2

* wire loads of the top level
cwpg pg 0 40f
cwvcmi vcmi 0 30f
cwvcmo vcmo 0 30f
cwo1p o1p 0 30f
cwo1n o1n 0 30f

* Newton, then gmin stepping: with source stepping alone the class-AB op-amps left the operating
* point to ngspice's transient fallback, which read a group error of 1.45 % at ff_cold
.option klu itl1=500

.control
set num_threads=1
let vddval = @vdd[dc]

* step the coarse code 0 to 4, one more group steered to the outputs each time
* Currents are kept as strings in uA because ngspice corrupts memory when a loop assigns
* elements of a vector made before the analyses.
let code = 0
while code < 5
  if code > 0
    let select = code - 1
    alter vlevel_tcb{$&select} dc = 0
    alter vlevel_tc{$&select} dc = $&vddval
  end
  op
  let current = 1e6 * i(vmeter_m1d)
  set unit{$&code} = "$&current"
  let current = 1e6 * i(vmeter_o1p)
  set outp{$&code} = "$&current"
  let current = 1e6 * i(vmeter_o1n)
  set outn{$&code} = "$&current"
  let current = 1e6 * i(vmeter_dc1)
  set dummy1_{$&code} = "$&current"
  let current = 1e6 * i(vmeter_dc2)
  set dummy2_{$&code} = "$&current"
  let current = 1e6 * i(vmeter_dc3)
  set dummy3_{$&code} = "$&current"
  let current = 1e6 * i(vmeter_dc4)
  set dummy4_{$&code} = "$&current"
  let common = (v(o1p) + v(o1n)) / 2
  set common{$&code} = "$&common"
  let unit_now = 1e6 * i(vmeter_m1d)
  let outp_now = 1e6 * i(vmeter_o1p)
  let outn_now = 1e6 * i(vmeter_o1n)
  let pg_now = v(pg)
  echo "code $&code: unit $&unit_now uA, outputs $&outp_now and $&outn_now uA, output CM $&common V, pg $&pg_now V"
  destroy all
  let code = code + 1
end

* compare each group with its count of mirror units
let iu = $unit0
let fixed_p = 100 * ($outp0 / (14 * iu) - 1)
let fixed_n = 100 * ($outn0 / (14 * iu) - 1)
echo "base and Rin2 leg error in %: p $&fixed_p, n $&fixed_n"
let error_1p = 100 * (($outp1 - $outp0) / (4 * iu) - 1)
let error_1n = 100 * (($outn1 - $outn0) / (4 * iu) - 1)
let error_1d = 100 * ($dummy1_0 / (8 * iu) - 1)
let error_2p = 100 * (($outp2 - $outp1) / (8 * iu) - 1)
let error_2n = 100 * (($outn2 - $outn1) / (8 * iu) - 1)
let error_2d = 100 * ($dummy2_0 / (16 * iu) - 1)
let error_3p = 100 * (($outp3 - $outp2) / (16 * iu) - 1)
let error_3n = 100 * (($outn3 - $outn2) / (16 * iu) - 1)
let error_3d = 100 * ($dummy3_0 / (32 * iu) - 1)
let error_4p = 100 * (($outp4 - $outp3) / (32 * iu) - 1)
let error_4n = 100 * (($outn4 - $outn3) / (32 * iu) - 1)
let error_4d = 100 * ($dummy4_0 / (64 * iu) - 1)
echo "group errors in %, p, n and both halves at the dummy load:"
echo "  group 1: $&error_1p $&error_1n $&error_1d"
echo "  group 2: $&error_2p $&error_2n $&error_2d"
echo "  group 3: $&error_3p $&error_3n $&error_3d"
echo "  group 4: $&error_4p $&error_4n $&error_4d"
let worst = 0
foreach name error_1p error_1n error_1d error_2p error_2n error_2d error_3p error_3n error_3d error_4p error_4n error_4d
  let magnitude = abs($name)
  if magnitude > worst
    let worst = magnitude
  end
end
let common_shift = 1e3 * ($common4 - $common0)
echo "unit_ua = $&iu"
echo "output_cm_shift_mv = $&common_shift"
echo "group_error_pct = $&worst"
.endc
.end
