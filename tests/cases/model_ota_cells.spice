* two op-amp cells for the model's operating-point lines: an extracted one with a drain and
* source named either way round, and a schematic one
.subckt atrpga_ota_c vdd vss xp xn sinkp sinkn yp yn sensep sensen vcmi vcmo pg ena enb
X2_fn_xp_tail_vdd fn xp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5 m=212 mult=212
X9_tail_xn_fp_vdd tail xn fp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5 m=212 mult=212
X31_s3p_vbn_fp_vss s3p vbn fp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=4 m=19 mult=19
X35_fn_vbn_s3n_vss fn vbn s3n vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=4 m=19 mult=19
X6_sinkp_xg_s15p_vss sinkp xg s15p vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1 m=46 mult=46
X141_s15n_xg_sinkn_vss s15n xg sinkn vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1 m=46 mult=46
X40_vbn_vbn_vss_vss vbn vbn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=4
X43_vss_s15n_vss vss s15n vss sky130_fd_pr__res_high_po w=5 l=7.5
.ends
.subckt atrpga_ota_f vdd vss xp xn sinkp sinkn yp yn sensep sensen vcmi vcmo pg ena enb
xm1p fn xp tail vdd sky130_fd_pr__pfet_01v8_lvt w=412 l=0.5 nf=82
+ ad=59.74 as=61.2 pd=435.8 ps=446.4
xm1n fp xn tail vdd sky130_fd_pr__pfet_01v8_lvt w=412 l=0.5 nf=82 ad=59.74 as=61.2 pd=435.8 ps=446.4
xm3p fp vbn s3p vss sky130_fd_pr__nfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
xm3n fn vbn s3n vss sky130_fd_pr__nfet_01v8 w=144 l=4 nf=9 ad=23.2 as=23.2 pd=162.9 ps=162.9
xm15p sinkp xg s15p vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xm15n sinkn xg s15n vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
.ends
