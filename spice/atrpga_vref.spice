* atrpga VDD/2 reference buffer

.subckt atrpga_vref vdd vss vcmi vcmo vsense pg ena enb

* First stage tail
* One mirror unit, gm/ID 8.6 at L=2 (pfet_01v8_lvt tt): 0.56 uA/um
xtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Input pair
* gm/ID 16 at L=2 (pfet_01v8_lvt tt): 0.046 uA/um, W L = 240 um2 because vcmo carries five times its offset
xpair_fb drain_fb feedback tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xpair_ref first vcmi tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Mirror load
* gm/ID 21 at L=2 (nfet_01v8_lvt tt): 0.15 uA/um. The low VGS keeps the pair's drains down: at L=4 and
* 0.3 uA/um the pair had VDS 87 mV against VDSAT 100 mV at ff_hot, 1.08 V (saturation bench).
xload_fb drain_fb drain_fb vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xload_ref first drain_fb vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* Output stage
* The sink runs at the load's current density (22.2 uA at four times its width), so the first stage has no
* systematic offset. Three mirror units source 33.3 uA and the divider takes 11.1 uA of it.
xsink vcmo first vss vss sky130_fd_pr__nfet_01v8_lvt w=144 l=2 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
xsource_1 vcmo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsource_2 vcmo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsource_3 vcmo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Miller compensation
* About 1.5 pF with a 4 kOhm nulling resistor keeps 60 deg with 5 pF of CMFB gates on vcmo.
xcomp first comp sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
xrzero_1 comp rzero_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrzero_2 rzero_1 rzero_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrzero_3 rzero_2 vcmo vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Gain of five
* The divider's top is its own port (vsense), joined to vcmo by the top level, so that a
* testbench can open this loop at a port.
* Strings of the res_high_po unit w=2.85 l=10.595, eight units to Ru
xr6_1 vsense r6_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_2 r6_1 r6_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_3 r6_2 r6_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_4 r6_3 r6_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_5 r6_4 r6_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_6 r6_5 r6_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_7 r6_6 r6_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_8 r6_7 r6_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_9 r6_8 r6_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_10 r6_9 r6_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_11 r6_10 r6_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_12 r6_11 r6_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_13 r6_12 r6_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_14 r6_13 r6_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_15 r6_14 r6_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_16 r6_15 r6_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_17 r6_16 r6_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_18 r6_17 r6_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_19 r6_18 r6_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_20 r6_19 r6_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_21 r6_20 r6_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_22 r6_21 r6_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_23 r6_22 r6_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_24 r6_23 r6_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_25 r6_24 r6_25 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_26 r6_25 r6_26 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_27 r6_26 r6_27 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_28 r6_27 r6_28 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_29 r6_28 r6_29 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_30 r6_29 r6_30 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_31 r6_30 r6_31 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr6_32 r6_31 feedback vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_1 feedback r5_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_2 r5_1 r5_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_3 r5_2 r5_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_4 r5_3 r5_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_5 r5_4 r5_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_6 r5_5 r5_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_7 r5_6 r5_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr5_8 r5_7 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Hold the output stage off while disabled
xfirst_off first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends atrpga_vref
