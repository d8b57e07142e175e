Design notes
============

Each entry is a design failure met while building the first cut: what was seen, its
cause, and the fix. Every figure is from a schematic simulation at tt unless stated. A
figure that names a bench comes from that project bench; the others come from testbenches
of the block alone (or of single devices) that were run while the block was designed and
are not part of the project.

Unit mirror device
------------------

The first choice of unit current source, a pfet_01v8 of W = 4 um and L = 2 um, could not
carry the 11.1 uA unit current below VDD. The gm/ID tables built from the kit show a
threshold of about 1.0 V for long-channel pfet_01v8 at tt (1.09 V at ss_cold), against a
supply of 1.08 V. The unit device is a pfet_01v8_lvt of L = 2 um instead, whose threshold
is 0.44 V at tt and 0.58 V at ss_cold.

Width limit of the kit's models
-------------------------------

A single input-pair device of 1100 um stopped ngspice with "could not find a valid
modelname": the kit bins no device wider than 1000 um. Each side of the OTA_c pair is two
550 um devices.

nfet_01v8_lvt with two fingers
------------------------------

An nfet_01v8_lvt of W = 4 um, nf = 2, L = 1 um stopped the run with "Pclm negative" from
the kit's bin for 2 um fingers. Two single-finger W = 2 um instances are used instead.

OTA polarity
------------

With the pair's drains folded uncrossed, yp followed xp and the resistive feedback was
positive, yet the operating point still converged at the symmetric point. The loop phase
of 180 degrees at DC showed it. The pair's drains are crossed into the folding nodes.

X common mode 17 mV low
-----------------------

The input CMFB compares the pair's common source with a replica at vcmi. With the
replica's drain at vss and the pair's at 0.27 V, channel-length modulation (gm/gds about
15) put the X nodes 17 mV below vcmi. The replica's drain now shares the folding-node level.

Output common mode 8 mV low
---------------------------

The output CMFB sense device saw 0.53 V across it while its reference halves saw 0.27 V.
A cascode holds the sense device at the folding-node level.

Mirror errors of 12 to 18 %
---------------------------

Diode devices of another finger width than their copies gave mirror errors of 12 to 18 %.
Every diode and its copies now share one finger width.

Floating class-AB output ruled out
----------------------------------

A floating class-AB control needs the nMOS output gate near 1.15 V at 1.08 V supply
because of body effect. The nMOS output gate is AC-coupled (1.5 pF) to the pMOS gate and
biased through 500 kOhm of res_high_po, so the output stage is class AB above about
0.2 MHz (OTA_c) or 0.4 MHz (OTA_f) and class A below.

CMFB without a tail
-------------------

A CMFB pair with a tail current source has no headroom at VDD/2 and 1.08 V with either
device type. Both CMFB amplifiers use tail-less devices compared against a replica.

X node capacitance of 2.8 pF
----------------------------

Each X1 sink (W = 1000 um, L = 1.5 um, for at least 1500 um2 against offset) sits near
the edge of saturation at VDS = VDD/10, so its gate-drain capacitance is about 1.3 fF/um.
With the pair's gates CX reaches about 2.8 pF, not the 0.8 to 1.1 pF of the plan. With
Cfb1 = CX/4 across the 10.8 kOhm base resistor, the feedback pole falls to about 21 MHz
and stage 1 at c = 4 to 12.7 MHz. The value of Cfb1 is set in the whole circuit against
the bandwidth rows (see the bw bench).

Sink output resistance and noise
--------------------------------

The gm/ID tables give gm/gds of about 20 for the sinks at VDS = 0.1 V, so their output
resistance is 4 to 5 kOhm, not 13 kOhm, and beta at c = 4 is nearer 0.14. Their noise in
the kit's models is also above 2qI: referred to the input at code 14 the X1 sinks alone
give about 49 nV/rtHz at 1 MHz (45 at 10 MHz, 79 at 100 kHz), against about 32 for 2qI.
The noise row is therefore out of reach with this sink design; see the pending list.

Error amplifier offset
----------------------

A five-transistor error amplifier in the R-to-I converter had a systematic offset, because
its output (pg, 0.27 to 0.78 V over the corners) differs from its diode voltage of about
0.5 V. It is now a symmetric OTA whose pull-up is a pair of unit devices.

Error amplifier tail on pg
--------------------------

With its tail biased from pg, the error amplifier closed a local loop through its own
output: its gain measured +1.1e4 at tt and -9.3e3 at ff_cold, a right-half-plane pole. The
tail is now a 4 Ru resistor from vdd behind an enable switch, and the gain is +124 to +131.
The converter then starts by itself in about 1.5 us; a start-up kick that pulls pg down
while m1d is low brings that to 0.83 us at tt.

Ladder switch drop
------------------

The enable switch of the VDD/10 ladder (W = 8 um) dropped 9.3 mV and put vcmi 0.8 % low.
It is 48 um wide now.

Steering gap
------------

A gap of 0.3 ns between the falling and rising edges of a steering pair left the group
source with no path: the unit current fell 13 % and the steering node rose to 1.0 V. A MIM
reservoir of about 1.7 fF per uA on each steering node holds the source saturated through
such a gap. Sizing the pair cannot give make-before-break, because both switches are
nearly off at a VDD/2 crossing.

Start-up leakage
----------------

Start-up pull-ups at L = 0.35 um leaked 80 nA at ff_hot. At L = 1 um they leak 6.9 nA and
still start the loop at ss_cold.

vref margin at ff_cold
----------------------

vref had 60 degrees of margin at ff_cold with 5 pF on vcmo and Cc = 1.2 pF. Cc of 1.5 pF
gives 66.7 degrees.

Simulator compatibility mode
----------------------------

The blocks were first sized in ngspice with no compatibility mode, while the benches run
with the kit's own setting (``set ngbehavior=hsa``). The two modes disagree on devices with
several fingers: without it, a pfet_01v8_lvt of W = 20 um in four fingers carried 7 % less
than four single-finger devices of 5 um, and an nfet_01v8 of 13 fingers 4 % more. In the
kit's mode a multi-finger device equals its single fingers. Under it OTA_c's output pMOS
carried 0.7 uA instead of 83 uA, both output common modes sat 40 to 130 mV low, and code 0
came out at -16.4 dB instead of -12 dB. Every simulation now uses the kit's mode, the gm/ID
tables included (single-finger devices, so they did not change), and the OTAs were
re-balanced as below.

Folding-branch balance and CMFB authority
-----------------------------------------

In each OTA the folded branch current is the folding sink's current less the pair's and the
CMFB's. The output CMFB could move it by only about 9 uA, while channel-length modulation
alone puts the folding sinks 5 to 8 % (14 uA) below their diode's ratio, because the diode
sits at 0.73 V and the sinks at 0.28 V. The branch starved, the cascoded load fell into
triode and the first stage lost its gain. The diodes now use the same 4 um finger as the
sinks, each sink has one extra half-width finger for the lower VDS (21.5 and 8.5 unit
currents), and the CMFB devices carry twice their first current. At tt both output common
modes are within 6 mV of VDD/2 and the step error is 0.07 dB (gain bench). Three times the
CMFB current brought the supply current to 3.199 mA, so the factor of two was kept
(3.064 mA).

Output common mode under mismatch
---------------------------------

The output CMFB injects current into the folding nodes with about 65 uS per side, so a few
uA of folding-branch mismatch (the single small folding-bias diode alone gives about 2 %)
moves the output common mode by tens of mV. In the lvyield run at ss_cold the offsets stay
within -8.8 to +6.9 mV but the output common mode spreads from -208 to +83 mV, and the yield
is 0.50. Raising the injected current enough costs about 0.2 mA, which the supply row does
not allow. The planned fix is a second, slow CMFB path of high gain onto a few fingers of
the folding sinks, with a lag so that the fast path still sets the loop's crossing.

Fast-hot corner
---------------

At ff_hot the X1 nodes sit 19 mV below vcmi, because the tail-less input CMFB amplifier
falls to about 2 uA there, and the folding nodes sit at 0.31 V because their level follows
VDD. The OTA_c pair then has 79 mV across it against 107 mV of VDSAT, and code 14 gives
12.6 dB. Two changes were tried on a copy and simulated at tt, ff_hot and ss_cold with the
gain bench: a folding level 20 % lower (step error 0.13 dB at tt, still 0.42 dB at ff_hot),
and that with the pMOS load cascode removed (0.23, 0.49 and 0.41 dB). Neither was kept. The
input CMFB amplifier's current and a folding level that follows the pair's source are the
next things to change.

Phase-margin bench memory and time
----------------------------------

The pm bench's 124 AC runs kept every node of every plot, and one run reached 10 GB; with
eight runs at once the machine ran out of memory and three corners were killed. The AC
benches now save only the probed vectors and drop each plot once written (830 MB). Each
operating point also went through gmin stepping from scratch, up to 16 s at ss_cold; with
KLU, 500 Newton iterations and source stepping it takes about 6 s there, with the same loop
gains to 1e-4.

Noise, attempt 1
----------------

With Rin2 = 4.32 kOhm the noise bench gives 55.3 nV/rtHz at tt (50.3 to 69.2 over the
corners). At tt the X1 sinks give 47.7 nV/rtHz referred to the input, OTA_c 15.6, the X2
sinks 14.8, OTA_f 13.6, the fine network 5.2 and the source 9.1 (the value 4kTR gives for
2 x 2.5 kOhm). The sinks, at VDS = VDD/10 and L = 1.5 um, make about twice the noise power
of 2qI in the kit's model, so the plan's floor of 33.9 nV/rtHz does not hold with this sink.

X-sink output resistance
------------------------

Of the two remedies in the plan, neither the cross-coupled pair nor the switched
differential resistor was built. OTA_c is sized for the lower beta at c = 4 instead, and the
bandwidth ratio stays within 1.11 to 1.33 at every corner (bw bench), against 1.35.

Cfb1 below CX/4
---------------

With the simulated CX of about 2.8 pF, Cfb1 = CX/4 would be 0.7 pF, a feedback pole at
21 MHz on the 10.8 kOhm base resistor, and stage 1 at c = 4 would reach only 12.7 MHz. Cfb1
stays at 250 fF. The phase margin at c = 4 is then 72 degrees at tt and the bandwidth 16.5
MHz (pm and bw benches).

Control logic at transistor level
---------------------------------

The decoder is synthesised by yosys to sky130_fd_sc_hd cells, and the gate netlist is
turned into a SPICE subcircuit of the kit's cells, so the analog benches run the same
netlist that the flow will place. Only the cells' own transistors show the real edges,
delays and skew into the switch and steering gates at 1.08 to 1.32 V; d_cosim of the RTL
would not, and the cells' Liberty is characterised at 1.8 V.

Logic output drivers
--------------------

A buf_16 rose in 1.59 ns into 0.5 pF at 1.2 V, because the cells' hvt pull-ups are weak at
low supply. Each select line is driven by a clkinv_16 instead (1.08 ns rise, 0.74 ns fall).
The default mapping gave 1.5 to 2.6 ns of skew between groups, because the modulo-3 fine
decode is deeper; the one-hot terms are kept as a module of their own and mapped before
flattening (0.8 ns at tt). An inv_2 and buf_4 split between tc and tcb cut their skew from
0.42 ns to 72 ps. ABC also picked lpflow_inputiso cells until they were excluded. At ss_hot
the edges still take 2.2 ns.

Multi-finger switches
---------------------

The on-resistance times width of a kit FET changed by up to 13 % between one finger of 2 um
and 32 fingers, and two-finger lvt and svt devices of 2 to 3 um fingers fail the model's
checks at ff. Every switch is one single-finger unit repeated as whole instances.

Planted fault check
-------------------

The planted select-line fault of the coarse network was applied to a copy and the function
bench run at tt: codes 6 to 8 came out 3.1 to 4.1 dB low and the row read 4.11 dB against
0.5 dB.
