* atrpga top
.subckt atrpga vdd vss inp inn outp outn g3 g2 g1 g0 en

* gain decode
xctrl vdd vss g0 g1 g2 g3 en tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 tf0 tf1 tfb0 tfb1 ena enb atrpga_ctrl

* references
xrtoi vdd vss vcmi pg m1d ena enb atrpga_rtoi
xvref vdd vss vcmi vcmo vcmo pg ena enb atrpga_vref

* coarse stage
xrnetc vdd vss inp inn x1p x1n o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 ena atrpga_rnet_c
xbankc vdd vss pg m1d o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 atrpga_bank_c
xotac vdd vss x1p x1n x1p x1n o1p o1n o1p o1n vcmi vcmo pg ena enb atrpga_ota_c

* fine stage
xrnetf vdd vss o1p o1n x2p x2n outp outn df1 df2 tf0 tf1 ena atrpga_rnet_f
xbankf vdd pg outp outn df1 df2 tf0 tf1 tfb0 tfb1 atrpga_bank_f
xotaf vdd vss x2p x2n x2p x2n outp outn outp outn vcmi vcmo pg ena enb atrpga_ota_f

* estimated wire loads until drawn: metal 2 runs of about 300 um across the IP
cwpg pg vss 40f
cwvcmi vcmi vss 30f
cwvcmo vcmo vss 30f
cwo1p o1p vss 30f
cwo1n o1n vss 30f
cwtc0 tc0 vss 20f
cwtc1 tc1 vss 20f
cwtc2 tc2 vss 20f
cwtc3 tc3 vss 20f
cwtcb0 tcb0 vss 20f
cwtcb1 tcb1 vss 20f
cwtcb2 tcb2 vss 20f
cwtcb3 tcb3 vss 20f
cwtf0 tf0 vss 20f
cwtf1 tf1 vss 20f
cwtfb0 tfb0 vss 20f
cwtfb1 tfb1 vss 20f
.ends atrpga
