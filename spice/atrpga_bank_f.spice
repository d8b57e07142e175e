* atrpga fine current bank

.subckt atrpga_bank_f vdd pg outp outn df1 df2 tf0 tf1 tfb0 tfb1

* Scaled sources
* Widths are the unit's 20 um times 6.31, 1.634 and 2.057, split into fingers near the unit's 5 um so the
* narrow-width error stays small.
xdummy_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbasep outp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126.2 l=2 nf=24 ad=18.3 as=19.82 pd=133.2 ps=144.3
xgroup1p steer1p pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.68 l=2 nf=6 ad=4.739 as=6.318 pd=34.42 ps=45.89
xgroup2p steer2p pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=41.14 l=2 nf=8 ad=5.965 as=7.457 pd=43.46 ps=54.33
xbasen outn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=126.2 l=2 nf=24 ad=18.3 as=19.82 pd=133.2 ps=144.3
xgroup1n steer1n pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.68 l=2 nf=6 ad=4.739 as=6.318 pd=34.42 ps=45.89
xgroup2n steer2n pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=41.14 l=2 nf=8 ad=5.965 as=7.457 pd=43.46 ps=54.33
xdummy_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Steering pairs
xon1p outp tfb0 steer1p steer1p sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.35 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xoff1p df1 tf0 steer1p steer1p sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.35 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xon1n outn tfb0 steer1n steer1n sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.35 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xoff1n df1 tf0 steer1n steer1n sky130_fd_pr__pfet_01v8_lvt w=9.8 l=0.35 nf=1 ad=2.842 as=2.842 pd=20.18 ps=20.18
xon2p outp tfb1 steer2p steer2p sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 nf=1 ad=3.567 as=3.567 pd=25.18 ps=25.18
xoff2p df2 tf1 steer2p steer2p sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 nf=1 ad=3.567 as=3.567 pd=25.18 ps=25.18
xon2n outn tfb1 steer2n steer2n sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 nf=1 ad=3.567 as=3.567 pd=25.18 ps=25.18
xoff2n df2 tf1 steer2n steer2n sky130_fd_pr__pfet_01v8_lvt w=12.3 l=0.35 nf=1 ad=3.567 as=3.567 pd=25.18 ps=25.18

* Steering node reservoirs
xhold1p steer1p vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhold1n steer1n vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhold2p steer2p vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xhold2n steer2n vdd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.ends atrpga_bank_f
