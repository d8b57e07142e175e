* atrpga bench front for the model's block runs
* spice/atrpga.spice wired flat, with a 0 V source between each op-amp's gates and its X node
* (the op-amp's gain is taken by voltage injection there, so the operating point is the closed
* loop's) and a 1 Ohm probe in each X sink's drain. A 0 V source there, beside the gate
* sources, made dynamic gmin stepping fail at every operating point (tt, code 0).

* gain decode
xctrl vdd 0 g0 g1 g2 g3 en xdut_tc0 xdut_tc1 xdut_tc2 xdut_tc3 xdut_tcb0 xdut_tcb1 xdut_tcb2 xdut_tcb3
+ xdut_tf0 xdut_tf1 xdut_tfb0 xdut_tfb1 xdut_ena xdut_enb atrpga_ctrl

* references
xrtoi vdd 0 xdut_vcmi xdut_pg xdut_m1d xdut_ena xdut_enb atrpga_rtoi
xvref vdd 0 xdut_vcmi xdut_vcmo xdut_vcmo xdut_pg xdut_ena xdut_enb atrpga_vref

* coarse stage
xrnetc vdd 0 inp inn xdut_x1p xdut_x1n xdut_o1p xdut_o1n xdut_dc1 xdut_dc2 xdut_dc3 xdut_dc4
+ xdut_tc0 xdut_tc1 xdut_tc2 xdut_tc3 xdut_ena atrpga_rnet_c
xbankc vdd 0 xdut_pg xdut_m1d xdut_o1p xdut_o1n xdut_dc1 xdut_dc2 xdut_dc3 xdut_dc4
+ xdut_tc0 xdut_tc1 xdut_tc2 xdut_tc3 xdut_tcb0 xdut_tcb1 xdut_tcb2 xdut_tcb3 atrpga_bank_c
xotac vdd 0 xdut_g1p xdut_g1n xdut_k1p xdut_k1n xdut_o1p xdut_o1n xdut_o1p xdut_o1n
+ xdut_vcmi xdut_vcmo xdut_pg xdut_ena xdut_enb atrpga_ota_c
vg1p xdut_g1p xdut_x1p dc 0 ac 0
vg1n xdut_g1n xdut_x1n dc 0 ac 0 180
rk1p xdut_k1p xdut_x1p 1
rk1n xdut_k1n xdut_x1n 1

* fine stage
xrnetf vdd 0 xdut_o1p xdut_o1n xdut_x2p xdut_x2n outp outn xdut_df1 xdut_df2 xdut_tf0 xdut_tf1 xdut_ena atrpga_rnet_f
xbankf vdd xdut_pg outp outn xdut_df1 xdut_df2 xdut_tf0 xdut_tf1 xdut_tfb0 xdut_tfb1 atrpga_bank_f
xotaf vdd 0 xdut_g2p xdut_g2n xdut_k2p xdut_k2n outp outn outp outn
+ xdut_vcmi xdut_vcmo xdut_pg xdut_ena xdut_enb atrpga_ota_f
vg2p xdut_g2p xdut_x2p dc 0 ac 0
vg2n xdut_g2n xdut_x2n dc 0 ac 0 180
rk2p xdut_k2p xdut_x2p 1
rk2n xdut_k2n xdut_x2n 1

* estimated wire loads, as in spice/atrpga.spice
cwpg xdut_pg 0 40f
cwvcmi xdut_vcmi 0 30f
cwvcmo xdut_vcmo 0 30f
cwo1p xdut_o1p 0 30f
cwo1n xdut_o1n 0 30f
cwtc0 xdut_tc0 0 20f
cwtc1 xdut_tc1 0 20f
cwtc2 xdut_tc2 0 20f
cwtc3 xdut_tc3 0 20f
cwtcb0 xdut_tcb0 0 20f
cwtcb1 xdut_tcb1 0 20f
cwtcb2 xdut_tcb2 0 20f
cwtcb3 xdut_tcb3 0 20f
cwtf0 xdut_tf0 0 20f
cwtf1 xdut_tf1 0 20f
cwtfb0 xdut_tfb0 0 20f
cwtfb1 xdut_tfb1 0 20f

* 2.5 kOhm source per side at VDD/2
vcm cm 0 {vdd/2}
rsrcp sp inp 2.5k
rsrcn sn inn 2.5k

* code and enable pins through the kit's buffers
xbufg0 code0 0 0 vddb vddb g0 sky130_fd_sc_hd__buf_2
xbufg1 code1 0 0 vddb vddb g1 sky130_fd_sc_hd__buf_2
xbufg2 code2 0 0 vddb vddb g2 sky130_fd_sc_hd__buf_2
xbufg3 code3 0 0 vddb vddb g3 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* SAR capacitor DAC stand-in: 1 pF MIM per side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
