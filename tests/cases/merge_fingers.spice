* fingers for atrpga/merge_parallel.py: a and b are three fingers of one device (b with its
* drain and source named the other way round), c differs in length, d has a net of its own
.subckt fingers d1 g1 s1 vdd
Xa d1 g1 s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
Xa2 d1 g1 s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
Xb s1 g1 d1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
Xc d1 g1 s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
Xd d1 g1 n2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
C0 d1 g1 1.5e-15
.ends fingers
