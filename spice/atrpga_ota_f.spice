* atrpga fine-stage op-amp
.subckt atrpga_ota_f vdd vss xp xn sinkp sinkn yp yn sensep sensen vcmi vcmo pg ena enb

* Input pair and tail
* 12 unit copies from pg, 133 uA; gm/ID 8.6 at L=2 (pfet_01v8_lvt tt): 0.56 uA/um
xmtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
* 67 uA each, gm/ID 16 at L=0.5 (pfet_01v8_lvt tt): 0.161 uA/um, drains near 0.30 V
* Bodies at vdd: the body effect lifts the common source by about 0.12 V, which gives the pair its VDS
* above the raised folding level at ff_hot and the input CMFB's tail resistor its headroom.
xm1p fn xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=412 l=0.5 nf=82 ad=59.74 as=61.2 pd=435.8 ps=446.4
xm1n fp xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=412 l=0.5 nf=82 ad=59.74 as=61.2 pd=435.8 ps=446.4

* Folding sinks and cascodes
* 9 fingers of the diode's, about 9 Iu at the folding node, 0.7 Iu above the pair and the load, so that
* the trim sources of the slow common-mode path sit near the middle of their range at every corner.
* gm/ID 12 at W/L = 4 (nfet_01v8 tt): L = 4 rather than 1 cuts their flicker noise, the largest part of
* the OTA's noise at 1 MHz, by about 16.
xm3p fp vbn s3p vss sky130_fd_pr__nfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
xm3n fn vbn s3n vss sky130_fd_pr__nfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
* About 800 Ohm, 80 mV at tt: gm Rs near 1 more than halves the sinks' noise power. Same length as xrb2
* and 9 times as wide, so the ratio to the diode holds over corners.
xr3p s3p vss vss sky130_fd_pr__res_high_po w=9 l=22
xr3n s3n vss vss sky130_fd_pr__res_high_po w=9 l=22
* 2 Iu each, gm/ID 16 at L=0.5 (nfet_01v8_lvt tt): 2.62 uA/um
xm4p ap vcn fp vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.5 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
xm4n an vcn fn vss sky130_fd_pr__nfet_01v8_lvt w=8.5 l=0.5 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16

* pMOS loads
* No cascode: at ff_hot the output device's gate sits only 0.26 V below VDD, which a cascoded load cannot fit.
* 2 Iu each from the local bias vbl, at a quarter of the unit's density for a VDSAT near 0.13 V at ff_hot
xm5p ap vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xm5n an vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* Output stage
* 3 Iu quiescent, gm/ID 15 at L=0.5 (pfet_01v8_lvt tt, VDS 0.6): 0.25 uA/um
xm7p yp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=134 l=0.5 nf=27 ad=20.15 as=20.15 pd=147.1 ps=147.1
xm7n yn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=134 l=0.5 nf=27 ad=20.15 as=20.15 pd=147.1 ps=147.1
* 3 Iu from vbo, gm/ID 15.5 at L=0.5 (nfet_01v8_lvt tt): 3.1 uA/um
* A plain current sink (class A). With its gate coupled to the pMOS gate through a capacitor and
* biased through a resistor, each code change left a tail with that RC's time constant, 2.3 us to
* settle at ff_hot. The largest signal current, 0.1 Vp a side (0.4 Vppd) into the 6k feedback at
* 0 dB, is 17 uA.
xm8p yp vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm8n yn vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Miller compensation
xccp zp ap sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xccn zn an sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* About 3k, above 1/gm of the output pMOS alone, so the zero sits in the left half-plane near the
* crossing. With the plain output sink the 1.5k of l=3 left 54.4 degrees in the output CM loop at
* ff_cold, fine code 2; l=6 gives 58.2 there (pm bench), while l=8 took bw_min at ss_hot to 9.75 MHz.
xrzp yp zp vss sky130_fd_pr__res_high_po w=1 l=6
xrzn yn zn vss sky130_fd_pr__res_high_po w=1 l=6

* Output common-mode feedback
xrsp sensep scm vss sky130_fd_pr__res_high_po w=0.35 l=150
xrsn sensen scm vss sky130_fd_pr__res_high_po w=0.35 l=150
xcsp sensep scm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn sensen scm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Sense device at VDD/2 with no tail, because a tail would have no headroom at 1.08 V.
* The CMFB devices carry about 0.8 Iu per side so that they can take up the folding sinks' error over the corners.
xm9 dcs scm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Cascode holds xm9 near the folding-node voltage, so xm9 and xm9p/xm9n see the same VDS
xm9c dcm vcn dcs vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9p fp vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9n fn vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 dcm dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm10p fp dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm10n fn dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Slow output common-mode path
* A tailed nMOS pair compares scm with vcmo at the same level, so vref's error is common to both paths.
* Its output vtr drives a trim source into each folding node. At DC this path outgains the fast one
* by about 30, so folding-branch mismatch leaves a few mV of output common-mode error.
* Tail about Iu/8 from vbo
xmct tcm vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W/L of 20 keeps the pair in weak inversion, so its sources leave about 0.12 V for the tail at ss_cold.
* L = 1 keeps its gate capacitance small on scm, where it would add a pole with the sense resistors.
xmca dca vcmo tcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcb vtr scm tcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmcm dca dca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmco vtr dca vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Trim sources, 16 copies of the mirror each, about 1 Iu at balance and 0 to about 2.5 Iu over vtr's range.
* The 10 kOhm source resistors cut their gm by about 3, and the lag capacitor sets the slow path's
* crossing with the fast one near 0.6 MHz, well below the loop's crossing at about 8 MHz.
xmtp fp vtr stp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xrtp vdd stp vss sky130_fd_pr__res_high_po w=0.35 l=11
xmtn fn vtr stn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xrtn vdd stn vss sky130_fd_pr__res_high_po w=0.35 l=11
xclag vtr vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* Input common-mode feedback
* Replica of one pair device at 1 Iu and the same current density, so sref = vcmi + VSG; its drain shares rcn to sit at the folding-node level
xmrep rcn vcmi sref vdd sky130_fd_pr__pfet_01v8_lvt w=68.6667 l=0.5 nf=13 ad=10.72 as=10.72 pd=78.01 ps=78.01
xmrepb sref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Compare the pair source (tail) with sref, because tail follows the X common mode.
* Sources on a 5.3k tail resistor, so the amplifier carries 15 uA a side at ss_cold and 7 uA at ff_hot and
* 1.08 V (gain bench); with grounded
* sources it carried 0.8 uA at ff_hot, where xg then took 17 us to recover after enable.
* Wide at L=2 for a small VGS (headroom over the resistor) and a high gm/gds.
xm11 dci tail cst vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm12 xg sref cst vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrct cst vss vss sky130_fd_pr__res_high_po w=1 l=15
xm13 dci dci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xm14 xg dci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* X sinks
* The sink drains and the output common-mode sense have their own ports, joined to xp/xn
* and yp/yn by the top level, so that a testbench can open each CMFB loop at a port.
* 139 uA with VDD/10 across sink and resistor. An nfet_01v8_lvt in weak inversion (0.23 uA/um) over about
* 26 mV of res_high_po makes 0.8 to 0.9 x 2qI in the kit's noise model (0.93 at 20 mV, 0.79 at 30 mV in a
* single-device check), against 2.2 x 2qI for the plain nfet_01v8 sink. At W = 400 um over 35 mV the sinks sat 1 to 5 mV below their VDSAT at ff_hot.
* The gate is the input CMFB's load after enable, so its width bounds the start-up time (startup bench).
xm15p sinkp xg s15p vss sky130_fd_pr__nfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28
xr15p s15p vss vss sky130_fd_pr__res_high_po w=5.73 l=2.7
xm15n sinkn xg s15n vss sky130_fd_pr__nfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.28
xr15n s15n vss vss sky130_fd_pr__res_high_po w=5.73 l=2.7

* Bias generation
xmb1 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb2 vbn vbn sb2 vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrb2 sb2 vss vss sky130_fd_pr__res_high_po w=1 l=22
xmb3 vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb4 vcn vcn rcn vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08
* Sized so the folding nodes sit at 0.30 V, which leaves the degenerated folding sinks their VDSAT at ss_cold
xrcn rcn vss vss sky130_fd_pr__res_high_po w=1 l=40
* Load bias: 1 Iu from a vbo copy into a diode of half the loads' width
xmb5 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmb6 vbl vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb7 vbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb8 vbo vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Enable
xme_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vbo vbo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_xg xg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_tail tail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_sref sref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_ap ap ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_an an ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_dcm dcm ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_dci dci ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vbl vbl ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_dca dca ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vtr vtr ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atrpga_ota_f
