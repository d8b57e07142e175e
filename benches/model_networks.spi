* atrpga network copies for the model: each network on ideal bias at VDD/10, VDD/2

* coarse network copies: output driven (feedback admittance), X driven (X admittance, RA)
xnetco vdd 0 nco_ip nco_in nco_xp nco_xn nco_op nco_on nc_dc nc_dc nc_dc nc_dc
+ ntc0 ntc1 ntc2 ntc3 vdd atrpga_rnet_c
vncoip nco_ip 0 {vdd/2}
vncoin nco_in 0 {vdd/2}
vncoxp nco_xp 0 {vdd/10}
vncoxn nco_xn 0 {vdd/10}
vncoop nco_op 0 dc {vdd/2} ac 0.5
vncoon nco_on 0 dc {vdd/2} ac 0.5 180
xnetcx vdd 0 ncx_ip ncx_in ncx_xp ncx_xn ncx_op ncx_on nc_dc nc_dc nc_dc nc_dc
+ ntc0 ntc1 ntc2 ntc3 vdd atrpga_rnet_c
vncxip ncx_ip 0 {vdd/2}
vncxin ncx_in 0 {vdd/2}
vncxxp ncx_xp 0 dc {vdd/10} ac 0.5
vncxxn ncx_xn 0 dc {vdd/10} ac 0.5 180
vncxop ncx_op 0 {vdd/2}
vncxon ncx_on 0 {vdd/2}
vncdc nc_dc 0 {vdd/2}

* fine network copies, likewise
xnetfo vdd 0 nfo_ip nfo_in nfo_xp nfo_xn nfo_op nfo_on nf_dc nf_dc ntf0 ntf1 vdd atrpga_rnet_f
vnfoip nfo_ip 0 {vdd/2}
vnfoin nfo_in 0 {vdd/2}
vnfoxp nfo_xp 0 {vdd/10}
vnfoxn nfo_xn 0 {vdd/10}
vnfoop nfo_op 0 dc {vdd/2} ac 0.5
vnfoon nfo_on 0 dc {vdd/2} ac 0.5 180
xnetfx vdd 0 nfx_ip nfx_in nfx_xp nfx_xn nfx_op nfx_on nf_dc nf_dc ntf0 ntf1 vdd atrpga_rnet_f
vnfxip nfx_ip 0 {vdd/2}
vnfxin nfx_in 0 {vdd/2}
vnfxxp nfx_xp 0 dc {vdd/10} ac 0.5
vnfxxn nfx_xn 0 dc {vdd/10} ac 0.5 180
vnfxop nfx_op 0 {vdd/2}
vnfxon nfx_on 0 {vdd/2}
vnfdc nf_dc 0 {vdd/2}

* select lines of the copies, set with the code
vntc0 ntc0 0 dc 0
vntc1 ntc1 0 dc 0
vntc2 ntc2 0 dc 0
vntc3 ntc3 0 dc 0
vntf0 ntf0 0 dc 0
vntf1 ntf1 0 dc 0
