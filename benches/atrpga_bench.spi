* atrpga bench front: supply, source, code drivers, loads
.include spice/atrpga.spice

xdut vdd 0 inp inn outp outn g3 g2 g1 g0 en atrpga

* 2.5 kOhm source per side at VDD/2; each deck drives sp and sn
vcm cm 0 {vdd/2}
rsrcp sp inp 2.5k
rsrcn sn inn 2.5k

* code and enable pins through the kit's buffers, on their own copy of VDD so that idd
* counts the IP alone
xbufg0 code0 0 0 vddb vddb g0 sky130_fd_sc_hd__buf_2
xbufg1 code1 0 0 vddb vddb g1 sky130_fd_sc_hd__buf_2
xbufg2 code2 0 0 vddb vddb g2 sky130_fd_sc_hd__buf_2
xbufg3 code3 0 0 vddb vddb g3 sky130_fd_sc_hd__buf_2
xbufen enable 0 0 vddb vddb en sky130_fd_sc_hd__buf_2

* SAR capacitor DAC stand-in: 1 pF MIM per side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22
