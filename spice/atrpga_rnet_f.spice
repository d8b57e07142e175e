* atrpga fine resistor network

.subckt atrpga_rnet_f vdd vss o1p o1n x2p x2n outp outn df1 df2 tf0 tf1 ena

* Every resistor is built from the coarse network's unit, res_high_po w=2.85 l=10.595
* (1.350 kOhm at tt, 27 C), plus one trimmed piece of the same width where the value needs it.
* Every switch is built from one unit, nfet_01v8_lvt w=2 l=0.15 (760 Ohm at tt with its gate at
* VDD and its channel at VDD/10), repeated to the nearest whole count for about 3.5% of its path.
* The switches sit in triode, so they are sized from simulated on-resistance, not the gm/ID tables.
* Each trimmed piece absorbs its path's switch at tt, so resistor plus switch equals the path value.

* Rin2, 4.32k
xrinp_1 o1p rinp_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_2 rinp_1 rinp_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_3 rinp_2 rinp vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_4 rinp x2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_5 rinp x2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_6 rinp x2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_7 rinp x2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinp_8 rinp x2p vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Base, 6.847k feedback and 2.835k shunt with always-on switches
xrfb0p_1 outp fb0p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_2 fb0p_1 fb0p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_3 fb0p_2 fb0p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0p_4 fb0p_3 fb0p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 units, a 1193.6 Ohm piece and 3 switch units (253 Ohm) give 6847.0 Ohm
xrfb0p_5 fb0p_4 fb0p vss sky130_fd_pr__res_high_po w=2.85 l=9.222
xmfb0p_1 fb0p vdd x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb0p_2 fb0p vdd x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb0p_3 fb0p vdd x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx0p_1 rx0p rx0p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 1 unit, a 1390.0 Ohm piece and 8 switch units (95 Ohm) give 2835.0 Ohm
xrx0p_2 rx0p_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.946
xmx0p_1 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_2 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_3 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_4 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_5 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_6 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_7 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0p_8 x2p ena rx0p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cfb2, 121 fF (model bench)
* Sized as a quarter of a first 0.5 pF estimate of CX2 and kept at that size. CX2 is about 1.7 pF
* with the network (model bench, tt), so the fine loop's beta keeps a pole below its crossing, and
* the fine signal loop's margin with it is the pm bench's pm_o2dm_min_deg.
* Its bottom plate (c1) is placed on the output to keep its substrate capacitance off X.
xcfb2p x2p outp sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Group 1, 26.445k feedback and 6.611k shunt
xrfb1p_1 outp fb1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_2 fb1p_1 fb1p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_3 fb1p_2 fb1p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_4 fb1p_3 fb1p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_5 fb1p_4 fb1p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_6 fb1p_5 fb1p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_7 fb1p_6 fb1p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_8 fb1p_7 fb1p_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_9 fb1p_8 fb1p_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_10 fb1p_9 fb1p_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_11 fb1p_10 fb1p_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_12 fb1p_11 fb1p_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_13 fb1p_12 fb1p_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_14 fb1p_13 fb1p_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_15 fb1p_14 fb1p_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_16 fb1p_15 fb1p_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_17 fb1p_16 fb1p_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1p_18 fb1p_17 fb1p_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 18 units, a 1384.9 Ohm piece and 1 switch unit (760 Ohm) give 26445.0 Ohm
xrfb1p_19 fb1p_18 fb1p vss sky130_fd_pr__res_high_po w=2.85 l=10.901
xmfb1p_1 fb1p tf0 x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx1p_1 rx1p rx1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1p_2 rx1p_1 rx1p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1p_3 rx1p_2 rx1p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1p_4 rx1p_3 rx1p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 units, a 957.6 Ohm piece and 3 switch units (253 Ohm) give 6611.0 Ohm
xrx1p_5 rx1p_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=7.15
xmx1p_1 x2p tf0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1p_2 x2p tf0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1p_3 x2p tf0 rx1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Group 2, 21.003k feedback and 5.251k shunt
xrfb2p_1 outp fb2p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_2 fb2p_1 fb2p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_3 fb2p_2 fb2p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_4 fb2p_3 fb2p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_5 fb2p_4 fb2p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_6 fb2p_5 fb2p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_7 fb2p_6 fb2p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_8 fb2p_7 fb2p_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_9 fb2p_8 fb2p_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_10 fb2p_9 fb2p_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_11 fb2p_10 fb2p_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_12 fb2p_11 fb2p_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_13 fb2p_12 fb2p_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2p_14 fb2p_13 fb2p_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 14 units, a 1342.9 Ohm piece and 1 switch unit (760 Ohm) give 21003.1 Ohm
xrfb2p_15 fb2p_14 fb2p vss sky130_fd_pr__res_high_po w=2.85 l=10.533
xmfb2p_1 fb2p tf1 x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx2p_1 rx2p rx2p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx2p_2 rx2p_1 rx2p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx2p_3 rx2p_2 rx2p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 3 units, a 1010.9 Ohm piece and 4 switch units (190 Ohm) give 5250.9 Ohm
xrx2p_4 rx2p_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=7.618
xmx2p_1 x2p tf1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2p_2 x2p tf1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2p_3 x2p tf1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2p_4 x2p tf1 rx2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire load
cwx2p x2p vss 5f

* Rin2, 4.32k
xrinn_1 o1n rinn_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_2 rinn_1 rinn_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_3 rinn_2 rinn vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_4 rinn x2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_5 rinn x2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_6 rinn x2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_7 rinn x2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrinn_8 rinn x2n vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Base, 6.847k feedback and 2.835k shunt with always-on switches
xrfb0n_1 outn fb0n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_2 fb0n_1 fb0n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_3 fb0n_2 fb0n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb0n_4 fb0n_3 fb0n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 units, a 1193.6 Ohm piece and 3 switch units (253 Ohm) give 6847.0 Ohm
xrfb0n_5 fb0n_4 fb0n vss sky130_fd_pr__res_high_po w=2.85 l=9.222
xmfb0n_1 fb0n vdd x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb0n_2 fb0n vdd x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfb0n_3 fb0n vdd x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx0n_1 rx0n rx0n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 1 unit, a 1390.0 Ohm piece and 8 switch units (95 Ohm) give 2835.0 Ohm
xrx0n_2 rx0n_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.946
xmx0n_1 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_2 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_3 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_4 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_5 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_6 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_7 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx0n_8 x2n ena rx0n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cfb2, 121 fF, as on the p side
* Its bottom plate (c1) is placed on the output to keep its substrate capacitance off X.
xcfb2n x2n outn sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* Group 1, 26.445k feedback and 6.611k shunt
xrfb1n_1 outn fb1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_2 fb1n_1 fb1n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_3 fb1n_2 fb1n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_4 fb1n_3 fb1n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_5 fb1n_4 fb1n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_6 fb1n_5 fb1n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_7 fb1n_6 fb1n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_8 fb1n_7 fb1n_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_9 fb1n_8 fb1n_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_10 fb1n_9 fb1n_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_11 fb1n_10 fb1n_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_12 fb1n_11 fb1n_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_13 fb1n_12 fb1n_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_14 fb1n_13 fb1n_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_15 fb1n_14 fb1n_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_16 fb1n_15 fb1n_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_17 fb1n_16 fb1n_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb1n_18 fb1n_17 fb1n_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 18 units, a 1384.9 Ohm piece and 1 switch unit (760 Ohm) give 26445.0 Ohm
xrfb1n_19 fb1n_18 fb1n vss sky130_fd_pr__res_high_po w=2.85 l=10.901
xmfb1n_1 fb1n tf0 x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx1n_1 rx1n rx1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1n_2 rx1n_1 rx1n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1n_3 rx1n_2 rx1n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx1n_4 rx1n_3 rx1n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 4 units, a 957.6 Ohm piece and 3 switch units (253 Ohm) give 6611.0 Ohm
xrx1n_5 rx1n_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=7.15
xmx1n_1 x2n tf0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1n_2 x2n tf0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1n_3 x2n tf0 rx1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Group 2, 21.003k feedback and 5.251k shunt
xrfb2n_1 outn fb2n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_2 fb2n_1 fb2n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_3 fb2n_2 fb2n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_4 fb2n_3 fb2n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_5 fb2n_4 fb2n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_6 fb2n_5 fb2n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_7 fb2n_6 fb2n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_8 fb2n_7 fb2n_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_9 fb2n_8 fb2n_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_10 fb2n_9 fb2n_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_11 fb2n_10 fb2n_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_12 fb2n_11 fb2n_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_13 fb2n_12 fb2n_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrfb2n_14 fb2n_13 fb2n_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 14 units, a 1342.9 Ohm piece and 1 switch unit (760 Ohm) give 21003.1 Ohm
xrfb2n_15 fb2n_14 fb2n vss sky130_fd_pr__res_high_po w=2.85 l=10.533
xmfb2n_1 fb2n tf1 x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx2n_1 rx2n rx2n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx2n_2 rx2n_1 rx2n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrx2n_3 rx2n_2 rx2n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
* 3 units, a 1010.9 Ohm piece and 4 switch units (190 Ohm) give 5250.9 Ohm
xrx2n_4 rx2n_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=7.618
xmx2n_1 x2n tf1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2n_2 x2n tf1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2n_3 x2n tf1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2n_4 x2n tf1 rx2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire load
cwx2n x2n vss 5f

* Dummy load 1, one 33.056k copy per side
* 24 units and a 656.0 Ohm piece
xrd1p_1 df1 df1p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_2 df1p_1 df1p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_3 df1p_2 df1p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_4 df1p_3 df1p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_5 df1p_4 df1p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_6 df1p_5 df1p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_7 df1p_6 df1p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_8 df1p_7 df1p_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_9 df1p_8 df1p_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_10 df1p_9 df1p_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_11 df1p_10 df1p_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_12 df1p_11 df1p_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_13 df1p_12 df1p_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_14 df1p_13 df1p_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_15 df1p_14 df1p_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_16 df1p_15 df1p_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_17 df1p_16 df1p_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_18 df1p_17 df1p_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_19 df1p_18 df1p_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_20 df1p_19 df1p_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_21 df1p_20 df1p_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_22 df1p_21 df1p_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_23 df1p_22 df1p_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_24 df1p_23 df1p_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1p_25 df1p_24 rd1p_ground vss sky130_fd_pr__res_high_po w=2.85 l=4.502
xrd1n_1 df1 df1n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_2 df1n_1 df1n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_3 df1n_2 df1n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_4 df1n_3 df1n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_5 df1n_4 df1n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_6 df1n_5 df1n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_7 df1n_6 df1n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_8 df1n_7 df1n_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_9 df1n_8 df1n_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_10 df1n_9 df1n_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_11 df1n_10 df1n_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_12 df1n_11 df1n_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_13 df1n_12 df1n_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_14 df1n_13 df1n_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_15 df1n_14 df1n_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_16 df1n_15 df1n_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_17 df1n_16 df1n_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_18 df1n_17 df1n_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_19 df1n_18 df1n_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_20 df1n_19 df1n_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_21 df1n_20 df1n_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_22 df1n_21 df1n_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_23 df1n_22 df1n_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_24 df1n_23 df1n_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd1n_25 df1n_24 rd1n_ground vss sky130_fd_pr__res_high_po w=2.85 l=4.502

* Dummy load 2, one 26.254k copy per side
* 19 units and a 604.0 Ohm piece
xrd2p_1 df2 df2p_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_2 df2p_1 df2p_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_3 df2p_2 df2p_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_4 df2p_3 df2p_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_5 df2p_4 df2p_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_6 df2p_5 df2p_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_7 df2p_6 df2p_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_8 df2p_7 df2p_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_9 df2p_8 df2p_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_10 df2p_9 df2p_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_11 df2p_10 df2p_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_12 df2p_11 df2p_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_13 df2p_12 df2p_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_14 df2p_13 df2p_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_15 df2p_14 df2p_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_16 df2p_15 df2p_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_17 df2p_16 df2p_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_18 df2p_17 df2p_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_19 df2p_18 df2p_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2p_20 df2p_19 rd2p_ground vss sky130_fd_pr__res_high_po w=2.85 l=4.045
xrd2n_1 df2 df2n_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_2 df2n_1 df2n_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_3 df2n_2 df2n_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_4 df2n_3 df2n_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_5 df2n_4 df2n_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_6 df2n_5 df2n_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_7 df2n_6 df2n_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_8 df2n_7 df2n_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_9 df2n_8 df2n_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_10 df2n_9 df2n_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_11 df2n_10 df2n_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_12 df2n_11 df2n_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_13 df2n_12 df2n_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_14 df2n_13 df2n_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_15 df2n_14 df2n_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_16 df2n_15 df2n_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_17 df2n_16 df2n_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_18 df2n_17 df2n_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_19 df2n_18 df2n_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrd2n_20 df2n_19 rd2n_ground vss sky130_fd_pr__res_high_po w=2.85 l=4.045

* Dummy-load switches
* They open with EN low so that the steering wells float up with outp and outn.
xmd1n_1 rd1n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1p_1 rd1p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n_1 rd2n_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2p_1 rd2p_ground ena vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends atrpga_rnet_f
