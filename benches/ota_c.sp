atrpga ota_c: open-loop gain of the coarse-stage op-amp at its own load
* The IP's blocks wired as in spice/atrpga.spice at code 0 (-12 dB), with the control logic replaced
* by kit buffers from DC levels. OTA_c's inputs reach x1p and x1n through 1 GH, which holds the DC
* operating point, and a 1 F capacitor from each side's test source drives them above a few Hz.
* The outputs keep their real load: the coarse network, the bank, the fine stage and the wire loads.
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

* coarse stage with the differential loop opened at the op-amp's gates
xrnetc vdd 0 inp inn x1p x1n o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 ena atrpga_rnet_c
xbankc vdd 0 pg m1d o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 atrpga_bank_c
xotac vdd 0 gatep gaten x1p x1n o1p o1n o1p o1n vcmi vcmo pg ena enb atrpga_ota_c
lbreakp x1p gatep 1G
lbreakn x1n gaten 1G
cdrivep drivep gatep 1
cdriven driven gaten 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* fine stage at code 0
xrnetf vdd 0 o1p o1n x2p x2n outp outn df1 df2 tf0 tf1 ena atrpga_rnet_f
xbankf vdd pg outp outn df1 df2 tf0 tf1 tfb0 tfb1 atrpga_bank_f
xotaf vdd 0 x2p x2n x2p x2n outp outn outp outn vcmi vcmo pg ena enb atrpga_ota_f
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22

* select and enable lines through the kit's buffers
xbuf_tc0 0 0 0 vddb vddb tc0 sky130_fd_sc_hd__buf_2
xbuf_tc1 0 0 0 vddb vddb tc1 sky130_fd_sc_hd__buf_2
xbuf_tc2 0 0 0 vddb vddb tc2 sky130_fd_sc_hd__buf_2
xbuf_tc3 0 0 0 vddb vddb tc3 sky130_fd_sc_hd__buf_2
xbuf_tcb0 vddb 0 0 vddb vddb tcb0 sky130_fd_sc_hd__buf_2
xbuf_tcb1 vddb 0 0 vddb vddb tcb1 sky130_fd_sc_hd__buf_2
xbuf_tcb2 vddb 0 0 vddb vddb tcb2 sky130_fd_sc_hd__buf_2
xbuf_tcb3 vddb 0 0 vddb vddb tcb3 sky130_fd_sc_hd__buf_2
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
* point to ngspice's transient fallback, which is meaningless through the 1 GH loop break
.option klu itl1=500

.control
set num_threads=1
save o1p o1n x1p x1n gatep gaten
ac dec 20 1 1G

* open-loop gain, the loop gain it makes through the network, and their ratio
let gain = (v(o1p) - v(o1n)) / (v(gatep) - v(gaten))
let loop = (v(x1p) - v(x1n)) / (v(gatep) - v(gaten))
let gain_mag = mag(gain)
let gain_db_vector = db(gain)
let loop_mag = mag(loop)
meas ac gain_10hz find gain_mag at=10
meas ac loop_10hz find loop_mag at=10
meas ac ugf when gain_db_vector=0 fall=1
meas ac loop_ugf when loop_mag=1 fall=1
if gain_10hz < 1
  echo "error: no open-loop gain at 10 Hz"
  quit 1
end
let dc_gain_db = db(gain_10hz)
let beta = loop_10hz / gain_10hz
let ugf_mhz = ugf / 1e6
let loop_ugf_mhz = loop_ugf / 1e6
echo "open-loop gain $&gain_10hz, loop gain $&loop_10hz, beta $&beta at 10 Hz"
echo "dc_gain_db = $&dc_gain_db"
echo "loop_gain = $&loop_10hz"
echo "beta = $&beta"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
.endc
.end
