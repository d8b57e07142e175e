* atrpga coarse-stage op-amp
.subckt atrpga_ota_c vdd vss xp xn sinkp sinkn yp yn sensep sensen vcmi vcmo pg ena enb

* Input pair and tail
* 32 unit copies from pg, 355 uA; gm/ID 8.6 at L=2 (pfet_01v8_lvt tt): 0.56 uA/um
xmtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=128 ad=92.8 as=94.25 pd=677.1 ps=687.7
* 178 uA per side in two halves (kit W limit 1000 um); gm/ID 16 at L=0.5 (pfet_01v8_lvt tt): 0.161 uA/um
* Bodies at vdd: the body effect lifts the common source by 0.11 to 0.14 V, which gives the
* pair its VDS above the folding node at ff_hot, where |Vt| is lowest.
xm1p_0 fn xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=550 l=0.5 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5
xm1p_1 fn xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=550 l=0.5 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5
xm1n_0 fp xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=550 l=0.5 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5
xm1n_1 fp xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=550 l=0.5 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5

* Folding sinks and cascodes
* 21 fingers of the 4 um diode and one of 2 um, about 21.5 Iu at the folding node (VDS 0.31 V against the diode's 0.77 V)
* L=4 for flicker noise and output resistance: gm/ID 9 (nfet_01v8 tt), VDSAT 0.19 V
xm3p fp vbn s3p vss sky130_fd_pr__nfet_01v8 w=168 l=4 nf=21 ad=25.52 as=25.52 pd=182.38 ps=182.38
xm3pt fp vbn s3p vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3n fn vbn s3n vss sky130_fd_pr__nfet_01v8 w=168 l=4 nf=21 ad=25.52 as=25.52 pd=182.38 ps=182.38
xm3nt fn vbn s3n vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 300 Ohm, 65 mV at tt: gm Rs 0.6 more than halves the sinks' noise power and current mismatch with
* their resistors counted. Same length as xrb2 and 21.5 times as wide, so the ratio holds over corners.
xr3p s3p vss vss sky130_fd_pr__res_high_po w=21.5 l=18
xr3n s3n vss vss sky130_fd_pr__res_high_po w=21.5 l=18
* 4 Iu each, gm/ID 16 at L=0.5 (nfet_01v8_lvt tt): 2.62 uA/um
xm4p ap vcn fp vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24
xm4n an vcn fn vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.5 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24

* pMOS loads
* 4 Iu each from their own diode (xmb5) at an eighth of the pg density, so VDSAT is 0.08 to 0.11 V.
* A pg copy needs 0.25 V of VDSAT at ff_hot, where the output pMOS leaves only 0.26 V for it.
* L=3 (about 220k at tt); no cascode fits there. At L=4 their drain wiring and diffusion put about
* 0.2 pF more on ap and an, which slowed codes 0 to 2 against the middle codes at ff_hot.
xm5p ap vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=3 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008.4
xm5n an vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=3 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008.4

* Class-AB output stage
* 9 Iu quiescent, gm/ID 14 at L=0.5 (pfet_01v8_lvt tt, VDS 0.6): 0.35 uA/um
* Narrower than gm/ID 15 to raise VSG, which is the pMOS load's headroom at ff_hot
xm7p yp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
xm7n yn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=0.5 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8
* 9 Iu quiescent from vbo at 1.55 uA/um, gm/ID about 18 at L=0.5 (nfet_01v8_lvt tt). Twice the width of
* gm/ID 15.5, because at codes 0 to 2 the stage drives about 0.6 kOhm and its gain sets the bandwidth there.
xm8p yp gp8 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xm8n yn gn8 vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* Couple the nMOS gate to the pMOS gate so both halves push above the rbp/cacp corner (about 0.7 MHz).
* Below it the nMOS holds its quiescent current. After a code change the nMOS gate returns to vbo with
* this corner's time constant, so rbp is short: at 500 um the change settled in 2.4 us at ff_hot, 1.08 V,
* and at 50 um bw_min at ss_hot fell by 8 %.
xcacp ap gp8 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcacn an gn8 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xrbp vbo gp8 vss sky130_fd_pr__res_high_po w=0.35 l=150
xrbn vbo gn8 vss sky130_fd_pr__res_high_po w=0.35 l=150

* Miller compensation
* 1.6 pF: sized for 10 MHz at codes 12 to 14 at ss_hot, where the X1 sinks' output resistance
* (about 3k) takes beta down to about 0.11
xccp zp ap sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xccn zn an sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 4k: with the drawn wiring on ap and an (about 0.66 pF each, extracted) the coarse signal loop kept
* 49 degrees at ff_cold, codes 12 to 14, with 1.5k; 4k puts the left-half-plane zero near the
* crossing and gives 62.5 degrees there (pm bench, ff_cold, code 14, extracted)
xrzp yp zp vss sky130_fd_pr__res_high_po w=1 l=8
xrzn yn zn vss sky130_fd_pr__res_high_po w=1 l=8

* Output common-mode feedback
xrsp sensep scm vss sky130_fd_pr__res_high_po w=0.35 l=150
xrsn sensen scm vss sky130_fd_pr__res_high_po w=0.35 l=150
xcsp sensep scm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn sensen scm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* Sense device at VDD/2 with no tail, because a tail would have no headroom at 1.08 V.
* The CMFB devices carry about 1.6 Iu per side so that they can take up the folding sinks' error over the corners.
xm9 dcs scm vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Cascode holds xm9 near the folding-node voltage, so xm9 and xm9p/xm9n see the same VDS
xm9c dcm vcn dcs vss sky130_fd_pr__nfet_01v8_lvt w=13.6 l=0.5 nf=2 ad=1.972 as=3.944 pd=14.18 ps=28.36
xm9p fp vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm9n fn vcmo vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm10 dcm dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xm10p fp dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm10n fn dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Input common-mode feedback
* Replica of one pair device at 1 Iu and the same current density, so sref = vcmi + VSG; its drain shares rcn to sit at the folding-node level
xmrep rcn vcmi sref vdd sky130_fd_pr__pfet_01v8_lvt w=68.75 l=0.5 nf=13 ad=10.74 as=10.74 pd=78.1 ps=78.1
xmrepb sref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Compare the pair source (tail) with sref, because tail follows the X common mode
* Sources on a 5.3k tail resistor, so the amplifier carries 20 to 30 uA at every corner; with grounded
* sources it fell to 4 uA at ff_hot and ran into triode at ss_cold, and X1 sat 19 mV from vcmi.
* Wide at L=2 for a small VGS (headroom over the resistor) and a high gm/gds.
xm11 dci tail cst vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm12 xg sref cst vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xrct cst vss vss sky130_fd_pr__res_high_po w=1 l=15
xm13 dci dci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xm14 xg dci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* X sinks
* The sink drains and the output common-mode sense have their own ports, joined to xp/xn
* and yp/yn by the top level, so that a testbench can open each CMFB loop at a port.
* 222 uA per side; nfet_01v8_lvt in weak inversion (gm/ID 22), 1.47 x 2qI undegenerated in the kit's model
* Source degeneration of 140 Ohm (31 mV at tt, gm Rs 0.7) brings sink and resistor together to about
* 0.8 x 2qI and divides the sink's current mismatch by 1.7. W L = 1000 um2 for about 1 mV of offset sigma.
* The resistor is wide and short for matching (0.2 % sigma). More degeneration costs the sink's
* output resistance at ss_hot, and with it beta and the bandwidth at codes 12 to 14.
xm15p sinkp xg s15p vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055
xr15p s15p vss vss sky130_fd_pr__res_high_po w=20 l=7.5
xm15n sinkn xg s15n vss sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055
xr15n s15n vss vss sky130_fd_pr__res_high_po w=20 l=7.5

* Bias generation
xmb1 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Diode of the folding sinks, degenerated by 21.5 times their resistor
xmb2 vbn vbn sb2 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb2 sb2 vss vss sky130_fd_pr__res_high_po w=1 l=18
* Source of the cascode bias at an eighth of the pg density (VDSAT 0.07 to 0.1 V), because a pg copy
* needs 0.16 to 0.23 V and vcn leaves it less at ss and at ff_hot, 1.08 V. Its diode runs at Iu/8
* (twice xmb2's length at a quarter of its width) to keep the supply current within 3 uA of a pg copy.
xmb9 vbc vbn sb9 vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb9 sb9 vss vss sky130_fd_pr__res_high_po w=1 l=144
xmb10 vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb3 vcn vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
* Cascode replica at the cascodes' density, so rcn sits at the folding-node level
xmb4 vcn vcn rcn vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=0.5 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08
* Folding-sink replica with its degeneration, at 2 Iu (xmb4 and xmrep). At 1.5 times the diode's
* width per current it sits in its linear region, so its drain follows the sinks' VDSAT over the
* corners; xrm adds the sinks' margin (about 85 mV at 2 Iu). At 1.12 times it slid into saturation.
xrm rcn dr3 vss sky130_fd_pr__res_high_po w=1 l=13
xm3r dr3 vbn sr3 vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xr3r sr3 vss vss sky130_fd_pr__res_high_po w=2 l=18
* Diode of the pMOS loads, 1 Iu at a quarter of their width
xmb5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=3 nf=24 ad=34.8 as=37.7 pd=247.0 ps=267.5
xmb6 vbp vbn sb6 vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb6 sb6 vss vss sky130_fd_pr__res_high_po w=1 l=18
xmb7 vbo pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmb8 vbo vbo vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Enable
xme_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vbo vbo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_xg xg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_tail tail enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_sref sref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_vbc vbc ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_ap ap ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_an an ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_dcm dcm ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xme_dci dci ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atrpga_ota_c
