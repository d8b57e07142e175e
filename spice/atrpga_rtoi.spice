* atrpga R-to-I converter

.subckt atrpga_rtoi vdd vss vcmi pg m1d ena enb

* VDD/10 ladder
* Every resistor in this block is a string of the res_high_po unit w=2.85 l=10.595 (1.35 kOhm at tt),
* the unit of the resistor networks, so that Ru tracks every Rfb. Eight units make Ru.
* The cut-off switch is wide because its drop divides by ten into vcmi (0.14 mV at tt). L = 1 um
* rather than 0.35 um cuts its leakage with EN low from 3.2 uA to 0.07 uA at ff_hot for the same drop.
xladder_switch ladder_top enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xr2_1 ladder_top r2_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_7 r2_6 r2_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_8 r2_7 r2_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_9 r2_8 r2_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_10 r2_9 r2_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_11 r2_10 r2_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_12 r2_11 r2_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_13 r2_12 r2_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_14 r2_13 r2_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_15 r2_14 r2_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_16 r2_15 r2_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_17 r2_16 r2_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_18 r2_17 r2_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_19 r2_18 r2_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_20 r2_19 r2_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_21 r2_20 r2_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_22 r2_21 r2_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_23 r2_22 r2_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_24 r2_23 r2_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_25 r2_24 r2_25 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_26 r2_25 r2_26 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_27 r2_26 r2_27 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_28 r2_27 r2_28 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_29 r2_28 r2_29 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_30 r2_29 r2_30 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_31 r2_30 r2_31 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_32 r2_31 r2_32 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_33 r2_32 r2_33 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_34 r2_33 r2_34 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_35 r2_34 r2_35 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_36 r2_35 r2_36 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_37 r2_36 r2_37 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_38 r2_37 r2_38 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_39 r2_38 r2_39 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_40 r2_39 r2_40 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_41 r2_40 r2_41 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_42 r2_41 r2_42 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_43 r2_42 r2_43 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_44 r2_43 r2_44 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_45 r2_44 r2_45 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_46 r2_45 r2_46 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_47 r2_46 r2_47 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_48 r2_47 r2_48 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_49 r2_48 r2_49 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_50 r2_49 r2_50 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_51 r2_50 r2_51 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_52 r2_51 r2_52 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_53 r2_52 r2_53 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_54 r2_53 r2_54 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_55 r2_54 r2_55 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_56 r2_55 r2_56 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_57 r2_56 r2_57 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_58 r2_57 r2_58 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_59 r2_58 r2_59 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_60 r2_59 r2_60 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_61 r2_60 r2_61 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_62 r2_61 r2_62 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_63 r2_62 r2_63 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_64 r2_63 r2_64 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_65 r2_64 r2_65 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_66 r2_65 r2_66 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_67 r2_66 r2_67 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_68 r2_67 r2_68 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_69 r2_68 r2_69 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_70 r2_69 r2_70 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_71 r2_70 r2_71 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr2_72 r2_71 vcmi vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_1 vcmi r1_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr1_8 r1_7 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Unit resistor
xr3_1 z r3_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr3_8 r3_7 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Level shift to VDD/2
xr4_1 m1d r4_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_2 r4_1 r4_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_3 r4_2 r4_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_4 r4_3 r4_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_5 r4_4 r4_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_6 r4_5 r4_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_7 r4_6 r4_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_8 r4_7 r4_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_9 r4_8 r4_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_10 r4_9 r4_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_11 r4_10 r4_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_12 r4_11 r4_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_13 r4_12 r4_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_14 r4_13 r4_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_15 r4_14 r4_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_16 r4_15 r4_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_17 r4_16 r4_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_18 r4_17 r4_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_19 r4_18 r4_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_20 r4_19 r4_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_21 r4_20 r4_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_22 r4_21 r4_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_23 r4_22 r4_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_24 r4_23 r4_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_25 r4_24 r4_25 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_26 r4_25 r4_26 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_27 r4_26 r4_27 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_28 r4_27 r4_28 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_29 r4_28 r4_29 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_30 r4_29 r4_30 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_31 r4_30 r4_31 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xr4_32 r4_31 z vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Error amplifier tail
* The tail is a resistor from vdd, not a mirror unit. A tail on pg would close a local loop through
* the output that turns positive at the fast corners and leaves the amplifier gain without a defined sign.
* It carries 11 uA at tt, 7 uA at ss_cold and 15 uA at ff_hot.
* The switch has L = 1 um because at 0.35 um it leaked 0.36 uA with EN low at ff_hot, and the
* amplifier's mirrors copied that into pg and the pull-up, about 1.2 uA in all.
xtail_switch tail_top enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrtail_1 tail_top rtail_1 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_2 rtail_1 rtail_2 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_3 rtail_2 rtail_3 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_4 rtail_3 rtail_4 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_5 rtail_4 rtail_5 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_6 rtail_5 rtail_6 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_7 rtail_6 rtail_7 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_8 rtail_7 rtail_8 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_9 rtail_8 rtail_9 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_10 rtail_9 rtail_10 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_11 rtail_10 rtail_11 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_12 rtail_11 rtail_12 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_13 rtail_12 rtail_13 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_14 rtail_13 rtail_14 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_15 rtail_14 rtail_15 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_16 rtail_15 rtail_16 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_17 rtail_16 rtail_17 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_18 rtail_17 rtail_18 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_19 rtail_18 rtail_19 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_20 rtail_19 rtail_20 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_21 rtail_20 rtail_21 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_22 rtail_21 rtail_22 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_23 rtail_22 rtail_23 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_24 rtail_23 rtail_24 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_25 rtail_24 rtail_25 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_26 rtail_25 rtail_26 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_27 rtail_26 rtail_27 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_28 rtail_27 rtail_28 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_29 rtail_28 rtail_29 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_30 rtail_29 rtail_30 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_31 rtail_30 rtail_31 vss sky130_fd_pr__res_high_po w=2.85 l=10.595
xrtail_32 rtail_31 tail vss sky130_fd_pr__res_high_po w=2.85 l=10.595

* Input pair
* gm/ID 16 at L=2 (pfet_01v8_lvt tt): 0.046 uA/um, W L = 240 um2 for offset
* Bodies sit at vdd to raise the source and give the drains headroom.
xpair_ref drain_ref vcmi tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xpair_z drain_z z tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Mirror loads
* gm/ID 21 at L=2 (nfet_01v8_lvt tt): 0.15 uA/um. The low VGS keeps the pair's drains down: at L=4 and
* 0.3 uA/um the pair had VDS 87 mV against VDSAT 100 mV at ff_hot, 1.08 V (saturation bench).
* The double-width devices carry the whole tail current to the output.
xload_ref drain_ref drain_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xmirror_ref turn drain_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
xload_z drain_z drain_z vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xsink pg drain_z vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* Output pull-up
* Both devices are mirror units, so at balance the pull-up sees nearly the drain voltage of its diode
* and the amplifier carries little systematic offset across corners.
xturn turn turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xsource pg turn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Start-up detector
* The kick node is high while m1d is low and pulls pg down, which halves the start-up time because the
* amplifier alone must slew the whole pg line. The pull-ups are regular pfet_01v8 with a threshold near 1 V,
* so they leak only nanoamperes once m1d sits at VDD/2.
xkick_enable kick_mid enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_up kick m1d kick_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_down kick m1d vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick pg
xkick_pg pg kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pull pg to vdd when disabled
xpg_off pg ena vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends atrpga_rtoi
