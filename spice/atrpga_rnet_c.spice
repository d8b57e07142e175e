* atrpga coarse resistor network

.subckt atrpga_rnet_c vdd vss inp inn x1p x1n o1p o1n dc1 dc2 dc3 dc4 tc0 tc1 tc2 tc3 ena

* Every resistor is built from one unit, res_high_po w=2.85 l=10.595 (1.350 kOhm at tt, 27 C).
* Every switch is built from one unit, nfet_01v8_lvt w=4 l=0.15 (359 Ohm at tt with its gate at
* VDD and its channel at VDD/10, 3.3% of 10.8k). The switches sit in triode, so they are sized
* from simulated on-resistance rather than the gm/ID tables. Each path repeats the switch unit in
* proportion to its conductance, so switch resistance scales every path alike at every corner.

* RA, 200 Ohm from inp to x1p
xrap_1 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_2 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_3 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_4 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_5 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_6 inp x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_7 inp rap_mid vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_8 rap_mid x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_9 rap_mid x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrap_10 rap_mid x1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Base feedback, 10.8k with a switch unit that opens only while EN is low
xrfb0p_1 o1p fb0p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_2 fb0p_1 fb0p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_3 fb0p_2 fb0p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_4 fb0p_3 fb0p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_5 fb0p_4 fb0p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_6 fb0p_5 fb0p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_7 fb0p_6 fb0p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_8 fb0p_7 fb0p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xmfb0p_1 fb0p ena x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cfb1, 170 fF (142 to 184 fF over the corners, model bench)
* Not CX/4: CX is 3.9 to 4.9 pF with the network's own capacitance, and Cfb1 also sets a signal
* pole with the 10.8k base resistor, which CX/4 (about 1 pF) would put near 14 MHz. The price is a
* beta pole at c = 4 of 23 to 26 MHz (model bench). The coarse loop crosses near it at c = 4, at
* 32 MHz at ff_cold (pm bench) and 11 to 20 MHz at the other corners (model bench), so it costs
* margin and bandwidth at codes 12 to 14. Sized together with OTA_c's 1.6 pF Miller capacitors.
* Its bottom plate (c1) is placed on the output to keep its substrate capacitance off X.
xcfb1p x1p o1p sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* Group 1, 10.8k feedback and 2.7k shunt
xrfb1p_1 o1p fb1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_2 fb1p_1 fb1p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_3 fb1p_2 fb1p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_4 fb1p_3 fb1p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_5 fb1p_4 fb1p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_6 fb1p_5 fb1p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_7 fb1p_6 fb1p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_8 fb1p_7 fb1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 1 switch unit (359 Ohm)
xmfb1p_1 fb1p tc0 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 switch units (90 Ohm)
xmx1p_1 x1p tc0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1p_2 x1p tc0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1p_3 x1p tc0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1p_4 x1p tc0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx1p_1 rx1p rx1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1p_2 rx1p_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 2, 5.4k feedback and 1.35k shunt
xrfb2p_1 o1p fb2p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_2 fb2p_1 fb2p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_3 fb2p_2 fb2p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_4 fb2p_3 fb2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 2 switch units (180 Ohm)
xmfb2p_1 fb2p tc1 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb2p_2 fb2p tc1 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 switch units (45 Ohm)
xmx2p_1 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_2 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_3 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_4 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_5 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_6 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_7 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2p_8 x1p tc1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx2p_1 rx2p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 3, 2.7k feedback and 675 Ohm shunt
xrfb3p_1 o1p fb3p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb3p_2 fb3p_1 fb3p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 switch units (90 Ohm)
xmfb3p_1 fb3p tc2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3p_2 fb3p tc2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3p_3 fb3p tc2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3p_4 fb3p tc2 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 switch units (22 Ohm)
xmx3p_1 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_2 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_3 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_4 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_5 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_6 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_7 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_8 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_9 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_10 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_11 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_12 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_13 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_14 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_15 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p_16 x1p tc2 rx3p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx3p_1 rx3p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx3p_2 rx3p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 4, 1.35k feedback and 337.5 Ohm shunt
xrfb4p_1 o1p fb4p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 8 switch units (45 Ohm)
xmfb4p_1 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_2 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_3 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_4 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_5 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_6 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_7 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4p_8 fb4p tc3 x1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 switch units (11 Ohm)
xmx4p_1 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_2 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_3 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_4 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_5 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_6 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_7 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_8 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_9 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_10 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_11 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_12 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_13 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_14 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_15 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_16 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_17 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_18 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_19 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_20 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_21 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_22 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_23 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_24 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_25 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_26 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_27 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_28 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_29 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_30 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_31 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4p_32 x1p tc3 rx4p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx4p_1 rx4p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4p_2 rx4p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4p_3 rx4p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4p_4 rx4p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Estimated wire load
cwx1p x1p vss 5f

* RA, 200 Ohm from inn to x1n
xran_1 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_2 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_3 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_4 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_5 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_6 inn x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_7 inn ran_mid vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_8 ran_mid x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_9 ran_mid x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xran_10 ran_mid x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Base feedback, 10.8k with an always-on switch unit
xrfb0n_1 o1n fb0n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_2 fb0n_1 fb0n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_3 fb0n_2 fb0n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_4 fb0n_3 fb0n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_5 fb0n_4 fb0n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_6 fb0n_5 fb0n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_7 fb0n_6 fb0n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_8 fb0n_7 fb0n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xmfb0n_1 fb0n ena x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cfb1, 170 fF, as on the p side
* Its bottom plate (c1) is placed on the output to keep its substrate capacitance off X.
xcfb1n x1n o1n sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* Group 1, 10.8k feedback and 2.7k shunt
xrfb1n_1 o1n fb1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_2 fb1n_1 fb1n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_3 fb1n_2 fb1n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_4 fb1n_3 fb1n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_5 fb1n_4 fb1n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_6 fb1n_5 fb1n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_7 fb1n_6 fb1n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_8 fb1n_7 fb1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 1 switch unit (359 Ohm)
xmfb1n_1 fb1n tc0 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 switch units (90 Ohm)
xmx1n_1 x1n tc0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1n_2 x1n tc0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1n_3 x1n tc0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx1n_4 x1n tc0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx1n_1 rx1n rx1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1n_2 rx1n_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 2, 5.4k feedback and 1.35k shunt
xrfb2n_1 o1n fb2n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_2 fb2n_1 fb2n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_3 fb2n_2 fb2n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_4 fb2n_3 fb2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 2 switch units (180 Ohm)
xmfb2n_1 fb2n tc1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb2n_2 fb2n tc1 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 switch units (45 Ohm)
xmx2n_1 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_2 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_3 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_4 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_5 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_6 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_7 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n_8 x1n tc1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx2n_1 rx2n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 3, 2.7k feedback and 675 Ohm shunt
xrfb3n_1 o1n fb3n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb3n_2 fb3n_1 fb3n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 switch units (90 Ohm)
xmfb3n_1 fb3n tc2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3n_2 fb3n tc2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3n_3 fb3n tc2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3n_4 fb3n tc2 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 16 switch units (22 Ohm)
xmx3n_1 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_2 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_3 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_4 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_5 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_6 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_7 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_8 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_9 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_10 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_11 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_12 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_13 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_14 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_15 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3n_16 x1n tc2 rx3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx3n_1 rx3n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx3n_2 rx3n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Group 4, 1.35k feedback and 337.5 Ohm shunt
xrfb4n_1 o1n fb4n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 8 switch units (45 Ohm)
xmfb4n_1 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_2 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_3 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_4 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_5 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_6 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_7 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb4n_8 fb4n tc3 x1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 switch units (11 Ohm)
xmx4n_1 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_2 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_3 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_4 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_5 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_6 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_7 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_8 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_9 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_10 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_11 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_12 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_13 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_14 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_15 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_16 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_17 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_18 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_19 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_20 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_21 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_22 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_23 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_24 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_25 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_26 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_27 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_28 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_29 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_30 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_31 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx4n_32 x1n tc3 rx4n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx4n_1 rx4n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4n_2 rx4n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4n_3 rx4n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx4n_4 rx4n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Estimated wire load
cwx1n x1n vss 5f

* Dummy load 1, one 13.5k copy per side
xrd1p_1 dc1 dc1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_2 dc1p_1 dc1p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_3 dc1p_2 dc1p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_4 dc1p_3 dc1p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_5 dc1p_4 dc1p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_6 dc1p_5 dc1p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_7 dc1p_6 dc1p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_8 dc1p_7 dc1p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_9 dc1p dc1px1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_10 dc1px1 rd1p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_1 dc1 dc1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_2 dc1n_1 dc1n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_3 dc1n_2 dc1n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_4 dc1n_3 dc1n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_5 dc1n_4 dc1n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_6 dc1n_5 dc1n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_7 dc1n_6 dc1n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_8 dc1n_7 dc1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_9 dc1n dc1nx1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_10 dc1nx1 rd1n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Dummy load 2, one 6.75k copy per side
xrd2p_1 dc2 dc2p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_2 dc2p_1 dc2p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_3 dc2p_2 dc2p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_4 dc2p_3 dc2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_5 dc2p rd2p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_1 dc2 dc2n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_2 dc2n_1 dc2n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_3 dc2n_2 dc2n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_4 dc2n_3 dc2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_5 dc2n rd2n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Dummy load 3, one 3.375k copy per side
xrd3p_1 dc3 dc3p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3p_2 dc3p_1 dc3p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3p_3 dc3p rd3p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3p_4 dc3p rd3p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3n_1 dc3 dc3n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3n_2 dc3n_1 dc3n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3n_3 dc3n rd3n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd3n_4 dc3n rd3n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Dummy load 4, one 1.6875k copy per side
xrd4p_1 dc4 dc4p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4p_2 dc4p rd4p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4p_3 dc4p rd4p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4p_4 dc4p rd4p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4p_5 dc4p rd4p_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4n_1 dc4 dc4n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4n_2 dc4n rd4n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4n_3 dc4n rd4n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4n_4 dc4n rd4n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd4n_5 dc4n rd4n_ground vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Dummy-load switches, one unit per 13.5k
* They open with EN low so that the steering nodes, and with them the steering switches' wells,
* float up with o1p and o1n. A well held near vss clamps o1p a junction drop above it, and OTA_c's
* output pMOS then leak with most of VDD across them.
xmd1n_1 rd1n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd1p_1 rd1p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2n_1 rd2n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2n_2 rd2n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2p_1 rd2p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2p_2 rd2p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3n_1 rd3n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3n_2 rd3n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3n_3 rd3n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3n_4 rd3n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3p_1 rd3p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3p_2 rd3p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3p_3 rd3p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3p_4 rd3p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_1 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_2 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_3 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_4 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_5 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_6 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_7 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n_8 rd4n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_1 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_2 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_3 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_4 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_5 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_6 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_7 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4p_8 rd4p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Differential shunt, 32.4k (24 units) from x1p to x1n, switched in by tc0 at codes 0 to 11 and
* open at codes 12 to 14. It carries no DC current, so switching it moves no operating point. It
* lowers beta most where the feedback conductance is least, so it slows codes 9 to 11 against
* codes 0 to 2 at fast devices, where the bandwidth is highest at codes 9 to 11 and lowest at
* codes 0 to 2 (OTA_c drives about 0.6k there). Open at codes 12 to 14, it adds none of its
* thermal noise at +16 dB (about 4 nV/rtHz input-referred, in power sum with the X1 sinks' 32)
* and leaves those codes their beta; at fast devices they are not the fastest codes.
xrdx_1 x1p rdx_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_2 rdx_1 rdx_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_3 rdx_2 rdx_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_4 rdx_3 rdx_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_5 rdx_4 rdx_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_6 rdx_5 rdx_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_7 rdx_6 rdx_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_8 rdx_7 rdx_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_9 rdx_8 rdx_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_10 rdx_9 rdx_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_11 rdx_10 rdx_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_12 rdx_11 rdx_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 1 switch unit (359 Ohm, 1.1% of the shunt) at its middle, where the channel sits at X's common mode
xmdx_1 rdx_12 tc0 rdx_12s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdx_13 rdx_12s rdx_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_14 rdx_13 rdx_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_15 rdx_14 rdx_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_16 rdx_15 rdx_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_17 rdx_16 rdx_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_18 rdx_17 rdx_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_19 rdx_18 rdx_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_20 rdx_19 rdx_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_21 rdx_20 rdx_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_22 rdx_21 rdx_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_23 rdx_22 rdx_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrdx_24 rdx_23 x1n vss sky130_fd_pr__res_high_po w=2.85 l=10.595

.ends atrpga_rnet_c

