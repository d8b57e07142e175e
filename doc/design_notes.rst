Design notes
============

Each entry is a design failure met while building and closing the design: what was seen,
its cause, and the fix. The entries up to "Planted fault check" come from the first cut;
the later ones from closing the corners, the measurement repairs and the drawn bank. Every figure is from a schematic simulation at tt unless stated. A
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
MHz (pm and bw benches). It is 170 fF now (see "Bandwidth at ss_hot").

Control logic at transistor level
---------------------------------

The decoder is synthesised by yosys to sky130_fd_sc_hd cells, and the gate netlist is
turned into a SPICE subcircuit of the kit's cells, so the analog benches run the same
netlist that the flow will place. Only the cells' own transistors show the real edges,
delays and skew into the switch and steering gates at 1.08 to 1.32 V; d_cosim of the RTL
would not, and the cells' Liberty is characterised at 1.8 V. Later the cells were written
into that file transcribed with their parallel fingers merged (see "Run time of the benches").

Logic output drivers
--------------------

A buf_16 rose in 1.59 ns into 0.5 pF at 1.2 V, because the cells' hvt pull-ups are weak at
low supply. Each select line is driven by a clkinv_16 instead (1.08 ns rise, 0.74 ns fall).
The default mapping gave 1.5 to 2.6 ns of skew between groups, because the modulo-3 fine
decode is deeper; the one-hot terms are kept as a module of their own and mapped before
flattening (0.8 ns at tt). An inv_2 and buf_4 split between tc and tcb cut their skew from
0.42 ns to 72 ps. ABC also picked lpflow_inputiso cells until they were excluded. At ss_hot
the edges still take 2.2 ns. These drivers were replaced later (see "Make-before-break
steering").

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

Start-up and code change on a dead circuit
------------------------------------------

The startup figure compared each node with its own final value, so a circuit that never
starts (pg held at VDD, every bias off) read 0 us, and the settle figure read 0 us when the
code never reached the banks. The startup bench now ramps the supply in 1 us and times from
the ramp's start. It judges each node against fixed bands after the ramp and after EN rises:
vcmi within 1 % of VDD/10, the X nodes within 25 mV of VDD/10, vcmo and both stages' output
common modes within 40 mV of VDD/2, and the supply current within 10 % of the bench's own
operating point. A node that ends outside its band fails the bench, and the supply current
with EN low is judged (idd_off, at most 5 uA). The settle bench checks the output before
and after each code change against the programmed gain within 3 dB. Waveform decks in
tests/cases for a dead, a latched and a non-restarting circuit all fail in pytest.

Loop sign in the phase margin
-----------------------------

The phase margin was read from the phase unwrapped at the sweep's start, so a return ratio
of -1000/((1 + jf/1k)(1 + jf/10M)) read 264 degrees and passed. The measurement now fails
unless the return ratio's phase at the sweep's start is within 90 degrees of zero. All 92
loops of the pm bench at tt passed the check with unchanged margins (least 70.15 degrees,
first-cut circuit).

Make-before-break steering
--------------------------

With tc and tcb from two separately timed paths, the settle bench at ss_hot and 1.08 V
showed both pMOS steering switches of group 4 off for 1.11 ns at VDD/2. Group 4's steering
node rose 313 mV, and the select edges spread over 1.7 ns. Each steering pair now has one
driver in kit cells (rtl/atrpga_ctrl.sv). A pin may only rise once a NOR3 with tied inputs,
which trips well below VDD/2, sees its partner low, so the falling edge always leads. With
this driver the synthesised decoder's gate depth differed between groups and the falling
edges spread over 4.7 ns. The decoder is therefore also written in kit cells
(rtl/atrpga_ctrl_core.sv), with the same gates for every group. In the settle bench at
1.08 V (schematic, first-cut analog blocks) the falling edge leads by 3.6 ns at tt, 3.8 ns at
ss_hot and 9.0 ns at ss_cold, with no time that both switches are off; group 4's steering
node rises 49 to 68 mV at ss_hot and pg moves at most 0.21 mV. The falling edges lie within
0.71, 1.26 and 1.39 ns of each other (tt, ss_hot, ss_cold), the rising edges within 1.81,
2.64 and 4.98 ns, because each waits for its partner's fall, which is slowest on the
heavily loaded group 4 lines.

Operating points and CI time
----------------------------

In ngspice every ac solves its operating point again. Newton from the initial guess failed
in every one of them and source stepping found the point. The AC and lvyield benches now
skip straight to source stepping (noopiter, gminsteps=0, KLU). At tt, code 0, one ac took
3.8 to 5.3 s instead of 6.2 to 7.2 s, with the same values to seven digits (a testbench of
this bench alone). The pm bench at tt took 15 min 15 s in one process before and 13 min
48 s after; run as a command bench in two parts side by side it took 7 min 23 s, with the
margins of all 92 loops equal to 0.1 degree. CI runs it in three parts. The lvyield
transient went from 5 us to 1.5 us, because the idle output is flat to 1 uV from the
operating point on; two samples at ss_cold took 1 min 27 s each instead of 5 min 4 s, and
the offsets moved by at most 4.4 uV. Optran was faster (2.9 to 4.8 s) but moved the loop
gain by 2e-4, so it was not used.

Supply budget
-------------

The idd bench runs a flat copy of the top with a 0 V ammeter on each block's supply, and a
test holds the copy to spice/atrpga.spice. With the first-cut analog blocks at tt and code 14
the supply current was 3.064 mA: bank_c 1.648 mA, ota_c 0.769, ota_f 0.340, bank_f 0.219,
vref 0.044 and rtoi 0.044 mA, the control logic and both resistor networks almost nothing.
The IP also draws 0.3545 mA of DC from the signal source's common mode at every code.

Coarse bank layout
------------------

The coarse current bank (atrpga_bank_c) is drawn by layout/atrpga_core_c.py. The kit's Magic
generators draw one unit (pfet_01v8_lvt W 5 L 2, four fingers), the four switch sizes and the
four reservoir capacitors, and the script places and wires them. The units follow the
schematic's row plan on a 10.3 by 6.31 um grid, and neighbours share their well rings. The
centroid of every group, the base, the Rin2 leg and the dummies falls on M1 at row 6,
column 8. Each row carries metal 2 tracks over the strips, one for each drain net in the row
plus vdd and a gate track, with o1p and o1n at opposite ends and vdd between them. A metal 3
vdd mesh ties the sources at every column, and metal 3 buses at the right edge take the
tracks down to a channel of metal 2 trunks. Below that lie the steering pairs, whose wells
are tied to their steering node, and under them the MIM reservoirs. The cell measures 177.9
by 129.5 um. The 16 dummies of the plan cover the corners and the edges of rows 1 to 3 and 9
to 11 only; a full ring would need 32 more units than the device list has. The estimated pg
wire load was removed from the schematic once the cell was extracted.

Bank wiring load
----------------

With the tracks first sorted by name, o1p carried 591 fF of extracted wiring, 160 fF of it
to o1n. With the bank extracted, bw_min at tt rose from 14.70 to 15.84 MHz and bw_ratio
fell from 1.263 to 1.228 (bw bench, tt, first-cut OTAs). The same extraction with the bank's
wiring capacitors removed gave exactly the schematic's figures, so the wiring was the cause:
it lowers the o1 loop's margin, which widens the closed-loop band. Putting o1p and o1n at
the two ends of each row and starting every track at its first unit cut o1p to 391 fF and
o1n to 337 fF, with 14 fF between them. Extracted at tt, bw_min is then 15.06 MHz, bw_ratio
1.2575 and the step error 0.0702 dB, and the o1 loop margins are 71.6 (differential) and
70.5 degrees (common mode) against the schematic's 72.6 and 71.4 (bw, gain and pm benches,
tt, first-cut OTAs). The pg line carries 1.43 pF of wiring, 1.0 pF of it to vdd, beside
several tens of pF of gate capacitance in the array.

Bank group-current error
------------------------

The bank bench (benches/bank_c.sp) wires the IP's blocks as the top level does, with the
control logic replaced by kit buffers driven from DC levels and a 0 V ammeter on m1d, o1p,
o1n and dc1 to dc4. It steps the coarse code from 0 to 4 and compares each group's current
(p and n at the outputs, both halves at its dummy load) with its number of units times M1's
current. A group's current error flows into OTA_c's class-AB output stage, whose quiescent
current is 9 Iu (100 uA at tt). At a loop gain of 60, the 0.02 dB of step error given to the
SCR current error lets that stage's current move by 14 %, with gm in proportion to current,
which is 2.1 % of the 60 group units on one side at code 4. The output common-mode bound is
far looser. The row's limit is half of 2.1 %, so 1.0 %. Extracted, the figures are 0.41 %
(tt), 1.13 % (ss_cold), 0.60 % (ss_hot), 0.28 % (ff_cold) and 0.34 % (ff_hot), from
signoff run signoff/atrpga_core.toml. The base and Rin2 leg units, which have no switch,
stay within 0.14 %. The error is systematic: the steering switches drop about 0.12 V at
ss_cold, which leaves every group source with less VDS than M1, whose drain is held at
VDD/2. The layout cannot remove it. It needs a schematic change, such as a matching
always-on switch in M1's drain and in the base and leg paths, or a lower steering drop, so
the row is pending.

Fine-stage op-amp at ff_hot
---------------------------

At ff_hot the gain bench showed OTA_f's pMOS load cascode at 24 mV across it and the load
itself in triode, with the pair 30 mV short of saturation. The output pMOS needs only
0.26 V of gate drive there (0.53 V at ss_cold), so its gate sits 0.26 V below VDD, and a
cascoded load whose lower device has a VDSAT of 0.25 V (a copy of the unit mirror device)
cannot fit above it. The fine steps came out 0.13 to 0.16 dB long. The cascode is removed,
and each load is four times the unit's width per current, biased from a local diode fed
from vbo (VDSAT 0.15 V at ff_hot). The folding level is 16 % lower (the rcn resistor), so
the pair keeps 0.12 V at ff_hot while the folding sinks keep 0.08 V at ss_cold. With the
first-cut OTA_c the fine steps at ff_hot came out 0.06 to 0.08 dB long (gain bench, ff_hot). The folding level was raised again in noise attempt 3, once the
pair's bodies were tied to VDD.

Output common mode under mismatch, fine stage
---------------------------------------------

The tail-less output CMFB of OTA_f carries about 1.5 uA a side at ss_cold and 24 uA at
ff_hot, because its sense device's gate sits at VDD/2. At ss_cold its authority is a few
uA, so a folding-branch mismatch of that size pushes it out of its range; with the first-cut
stage 1 the 40-sample lvyield run gave output common-mode errors of -208 to +83 mV. A second,
slow path now sets the DC common mode. A tailed nMOS pair (tail about Iu/8 from vbo) compares
scm with vcmo at the same level, so vref's error is common to both paths, and its output vtr,
lagged by a 2.9 pF MIM, drives a pMOS trim source into each folding node. Each trim source is
16 copies of the pair's mirror device over 10 kOhm, which cuts its gm by about 3. The folding
sinks carry about 0.7 Iu more than the pair and the load, so the trims sit near the middle of
their range at every corner (6 uA at ss_cold, 8 uA at ff_hot, gain bench).

Three first tries failed. With the trims at four copies and no extra folding current, the
trim was off at ss_cold and ff_hot, so two of eight lvyield samples at ss_cold still sat at
-173 and -218 mV. With a 1.8 pF lag and undegenerated trims the fine common-mode loop had
43.8 degrees of margin at tt (pm bench), because the slow path still carried half the loop
gain at its 7 MHz crossing, and the slow pair's 80 um2 of gate on scm made a pole with the
sense resistors near 3 MHz. The pair is now 20 um2, and with the degenerated trims and the
larger lag the fine common-mode loop has 61 to 65 degrees at every corner (a testbench copy
of the pm bench with only the fine stage's loops, codes 2 and 14). The 1.8 pF lag also took
7.5 us to slew after EN rose at ss_cold, because the slow amplifier has well under a
microampere to charge it; 2.9 pF with the degenerated trims gives 5.4 us there (startup
bench). In 8 lvyield samples at ss_cold the output common-mode error is then -5.4 to
+11.2 mV.

Fine-stage input CMFB at start-up
---------------------------------

With the lvt X2 sinks (W = 800 um) the X2 nodes took 17.6 us to settle after EN rose at
ff_hot (startup bench). At enable the input CMFB amplifier drove xg to VDD, and its tail-less
devices, which carry only 0.8 uA at ff_hot because their gates sit near the nMOS threshold
there, needed that long to pull the sinks' gates back. A tailed pair does not fit, because
those gates are only 0.39 V above ground at ff_hot. The sinks are now W = 400 um and the
amplifier's devices twice as wide (1.7 uA at ff_hot, 9 uA at tt), and X2 settles in 4.9 us
at ff_hot. This amplifier was replaced in noise attempt 3 (below) by a
resistor-tailed one.

Noise, attempt 2 of 3 (fine stage)
----------------------------------

Stage 2 gave 20.8 nV/rtHz referred to the input at tt (noise bench). The X2 sinks made 10.5
nV/rtHz each, a third of it flicker noise, and OTA_f's folding sinks 8.6 nV/rtHz each, two
thirds of it flicker noise. Each X2 sink is now an nfet_01v8_lvt of W = 400 um, L = 1 um over
a res_high_po of about 250 Ohm (35 mV), and the folding sinks have L = 4 um at the same W/L,
sixteen times the area. With the first-cut OTA_c, stage 2 gave 14.7 nV/rtHz at tt (noise
bench, tt). The project's row of at most 8 nV/rtHz is not reached. The X2 sinks and their
resistors alone give about 6 nV/rtHz at tt and are near their floor: their noise referred to
the input is about sqrt(2 k q I) Rin2 over the coarse gain, with I fixed by Rin2 and the gain,
so only a lower Rin2 (more current in the Rin2 leg and a heavier load on OTA_c) or a lower k
moves it. OTA_f's own folding sinks and pair give most of the rest.

Fast-hot corner, fixed
----------------------

At ff_hot the OTA_c pair had 79 mV across it against 107 mV of VDSAT, and the pMOS load and
its cascode were in triode as well, because the output pMOS needs only 0.24 V of VSG there and
the pg-copy load alone needs 0.25 V of VDSAT. The X1 nodes sat 19 mV below vcmi, because the
tail-less input CMFB amplifier fell to about 2 uA. Five changes were made:

- The pair's and the replica's bodies are tied to VDD. The body effect lifts the pair's common
  source by 0.11 to 0.14 V, to 0.53 V at ff_hot.
- The input CMFB amplifier's sources sit on a 5.3 kOhm tail resistor and its devices are wide,
  so it carries 20 to 30 uA at every corner. X1 is now within 6 mV of vcmi at tt, ss_cold and
  ff_hot.
- The pMOS loads have their own diode at an eighth of the pg density (VDSAT 0.08 to 0.11 V),
  L = 4 um for output resistance, and no cascode.
- The output pMOS is narrower (280 um), which raises its VSG and so the loads' headroom.
- The folding sinks have L = 2 um and 200 Ohm of source degeneration, and the folding level is
  0.31 V at tt (0.26 V at ss_cold, 0.35 V at ff_hot).

The folding level itself still follows VDD through its resistor. A clamp that held it one pMOS
threshold above ground (so it followed the pair's source) pulled it to 0.26 V at ff_hot, which
left the degenerated folding sinks in triode, so it was removed once the body tie had raised the
pair's source. In the gain bench at ff_hot every OTA_c device is now saturated (least margin
26 mV, the X1 sinks; pair 82 mV), and stage 1's own step from code 0 to code 3 is 6.12 dB
against 6.02 (6.07 at tt), from a testbench copy of the gain bench that prints stage 1 alone.
With the first-cut OTA_f the step_error row at ff_hot still read 0.26 dB and the function row
2.26 dB, because each fine step there was 0.13 to 0.15 dB long; see "Fine-stage op-amp at
ff_hot" for the fine stage's fix. The startup bench at ff_hot gave 3.1 us (10.2 us before).

Stage 1 now settles within 1 % in 0.07 us after the code change at ff_hot and 1.08 V, where it
used to creep for 1.6 us (a testbench copy of the settle bench that also records stage 1).
With the first-cut OTA_f that creep had partly cancelled a slower 6 % gain drift of the fine
stage, so the settle bench at ff_hot read 1.32 us with the new OTA_c and the first-cut OTA_f.

Noise, attempt 2 of 3
---------------------

Each X1 sink is now one nfet_01v8_lvt of W = 1000 um, L = 1 um over a res_high_po of 140 Ohm
(w = 20 um, l = 7.5 um, 31 mV at tt), and each folding sink of OTA_c has L = 2 um and 200 Ohm of
degeneration. The kit resistors do make their thermal noise in .noise: at tt each degeneration
resistor gives 13.6 nV/rtHz referred to the input, about as much as its sink (14.7). With 170 Ohm
(38 mV) the sinks gave 27.3 nV/rtHz at tt, but their output resistance at ss_hot fell to about
2.8 kOhm and codes 12 to 14 reached only 7.7 MHz there, so the degeneration was cut to 140 Ohm.
With the first-cut fine stage the noise bench gave, in nV/rtHz at 1 MHz and +16 dB (the groups
summed from the per-device lines of noise_band.txt):

========  =====  ==============================  =====  =======
corner    total  X1 sinks and their resistors    OTA_c  stage 2
========  =====  ==============================  =====  =======
tt        38.0   28.4                            9.7    20.9
ss_cold   34.1   25.7                            9.2    17.8
ss_hot    37.8   28.0                            12.9   18.9
ff_cold   39.6   29.2                            7.9    23.4
ff_hot    47.3   31.8                            11.4   31.2
========  =====  ==============================  =====  =======

The first cut gave 55.3 at tt and 50.3 to 69.2 over the corners. OTA_c is still above its
budget of 8 at tt, mostly from its folding sinks (4.6 nV/rtHz each) and the pair (2.5 each).
The figures of the whole design, with the fine stage of attempt 2 as well, are in the README.

Bandwidth at ss_hot
-------------------

With the degenerated X1 sinks, codes 12 to 14 gave 7.7 MHz at ss_hot and the ratio 1.40, because
the sinks' output resistance (about 3 kOhm at ss_hot) takes beta at c = 4 down to about 0.11. The
Miller capacitor of OTA_c is now 1.6 pF (2.2 pF before) and Cfb1 170 fF (250 fF), whose signal
pole sets the bandwidth at c = 4. The smaller Cfb1 left 55.0 degrees at codes 12 to 14 at ff_cold
(pm bench); a Miller zero resistor of 1.5 kOhm (870 Ohm before) brings that to 61.1 degrees.
With the first-cut fine stage the bw bench gave 10.35 MHz at ss_hot (ratio 1.24), 17.9 MHz at
tt (1.25) and 27.8 MHz at ff_cold (1.31), and stage 1 alone reached 30 to 42 MHz at ff_hot.

Output common mode of OTA_c under mismatch
------------------------------------------

In eight mismatch samples at ss_cold, code 14 (operating point only, a testbench copy of the
lvyield bench), the common mode of OTA_c's outputs stayed within -12 to +48 mV of VDD/2, 20 mV
of which is already there without mismatch (its cause was not traced). Stage 1 has at least
0.44 V of margin on its output devices, so this spread costs stage 1 nothing, and the second,
slow CMFB path was not added to OTA_c. In the lvyield bench (40 samples, first-cut fine stage)
the offsets lay within -5.3 to +6.0 mV (sigma 2.2 mV, 2.8 before), and every miss was the
final output common mode, which is the fine stage's.

Noise, attempt 3 of 3
---------------------

After attempt 2 of both stages the noise bench gave 35.0 nV/rtHz at tt, 36.1 at ss_hot, 35.3
at ff_cold, 41.9 at ff_hot and 31.6 at ss_cold (signoff run of that revision, schematic with
the bank extracted). The largest contributions after the X1 sinks were the folding sinks of
both OTAs: at tt 6.4 nV/rtHz each in OTA_f, almost all thermal, and 4.6 each in OTA_c, a third
of it flicker noise. Three changes were made:

- OTA_c's folding sinks have L = 4 um at the same W/L, and 300 Ohm of degeneration instead of
  200 Ohm.
- OTA_f's folding sinks have about 800 Ohm of degeneration, with a matching resistor under
  their diode.
- OTA_f's pair and replica have their bodies at VDD, as in OTA_c, which lifts the common
  source by about 0.12 V and makes room for a higher folding level (the rcn resistor back up
  by 30 %) above the degeneration. The tail-less input CMFB amplifier then carried 85 uA at
  ss_cold and fell into triode, so it was replaced by OTA_c's design, whose sources sit on a
  5.3 kOhm tail resistor (15 uA a side at ss_cold, 7 uA at ff_hot and 1.08 V).

The noise bench of the final design gives 34.0 nV/rtHz at tt, 35.0 at ss_hot and 38.7 at
ff_hot (schematic, bank extracted); the figures of every corner are in the README. The row
is met at every corner but ff_hot, where the X1 sinks and their resistors give about 32
nV/rtHz alone. Their noise, about sqrt(2 k q VDD Rin1), grows with the supply, and more
degeneration lowers their output resistance, which already sets bw_min at ss_hot (11.3 MHz
against 10), so the row stays pending with this analysis. In the same testbench runs the
fine common-mode loop kept 58.6 to 62.2 degrees and the fine input common-mode loop 66 to
74 degrees (codes 2 and 14 at tt, ff_cold and ff_hot), the step error at ff_hot was 0.09 dB,
and the settle bench at ff_hot and 1.08 V gave 0.98 us for the -12 to +16 dB change and
2.31 us for the opposite one, whose slow tail at fast devices and low supply is not traced.
Before this attempt that corner gave no value at all, because code 0 came out 4.6 dB below
its programmed gain.

Load bias of OTA_c after attempt 3
----------------------------------

In noise attempt 3 OTA_c's folding-bias diode (xmb2) went to L = 4 um, while its copy that
feeds the loads' bias diode (xmb6) stayed at W = 4 um, L = 2 um. The copy no longer matches
its diode, so the pMOS loads carry about 15 % more: in the CI run of that revision OTA_c drew
0.900 mA against 0.769 mA, the supply current rose to 3.231 mA at tt (3.125 mA before), and
at ss_cold OTA_c's output common mode ended at 0.604 V after the supply ramp, outside the
startup bench's band of 40 mV (idd and startup benches). Giving xmb6 the diode's geometry
(W = 8 um, L = 4 um) restores the ratio. With it the idd bench at tt gives 3.168 mA (OTA_c
0.836 mA), and the startup bench ends within its bands at every corner, 5.75 us at ss_cold
and 3.43 us at tt (schematic with the drawn bank extracted).

Phase-margin bench memory and CI time
-------------------------------------

With the drawn bank extracted each ngspice of the pm bench holds about 1.4 GB. Three parts a
corner at five corners, with other simulations beside them, ran the 24 GB machine out of
memory, and the kernel killed one part at ss_cold. The bench now runs in one part a corner
by default. In the next CI run a corner then took 25 to 35 minutes, and the tt corner passed
the 30-minute time-out of a bench, so the pm bench has a time-out of 60 minutes. That run of
.ci/run took 62 min 41 s on 8 cores, against the 30 minutes that CI aims at.

Operating points after the fine stage's output-CM path
------------------------------------------------------

Since the fine stage gained its slow output common-mode path, source stepping alone no
longer finds the operating point: it fails and ngspice falls back to a transient operating
point, so every ac of the AC benches took 27 to 34 s (an op-only deck of the pm bench's
wiring at tt, code 14, beside other runs). Newton followed by ngspice's default dynamic gmin
stepping (KLU, no other option) found the same point to 1 uV in 11 to 12 s on the same deck;
optran alone took 17 s and a longer first Newton (itl1 = 400) 16 s. The bw, gain, lvyield and
pm benches now use the default sequence. The pm bench at tt then took 18 min 33 s in one
part beside other runs, with every margin as before (62.2 degrees least, o2 common mode), and
it now runs in two parts a corner.

Fine-stage tail after the +16 to -12 dB code change
---------------------------------------------------

At ff_hot and 1.08 V the settle bench gave 2.34 us for the +16 to -12 dB change (settle bench,
ff_hot, 1.08 V). The final output there is only 5.5 mV, so the band is 55 uV. In a testbench
copy of the settle bench that saves the fine stage's nodes, the output sat 2.5 mV (45 %) short
of its final value 0.1 us after the change and recovered with a time constant of about 0.7 us.
The creeping node is the class-AB nMOS gate of OTA_f (gp8 and gn8). The change moves each
output pMOS gate by 20 to 25 mV, cacp copies that step onto the nMOS gate, and rbp drains it
with a time constant of about 2 rbp cacp, because the pMOS gate must move against it to keep
the output current. While it drains, the output stage needs a differential drive that OTA_f's
first stage (gain about 85 at this corner) can only give from an input error, about 0.4 mV at
X2. The slow common-mode path (vtr moved 7 mV) and the bias nodes were not the cause.

With each rbp at 150 um instead of 500 um (class-AB corner about 1.4 MHz instead of 0.4 MHz)
the fine stage's gain holds within 0.5 % from 0.1 us on in the testbench copy. The change was
not kept, because the settle bench at ss_cold then missed its row (ss_cold column below; that
corner gave 0.18 to 0.54 us before, and its waveforms were not examined).

======================  ==============  ========  ============  ============
bench                   figure          before,   150 um,       150 um,
                                        ff_hot    ff_hot        ss_cold
======================  ==============  ========  ============  ============
settle, 1.08 V          settle_down_us  2.34      1.48          1.05
settle, 1.08 V          settle_us       0.69      0.068         0.076
settle, 1.08 V          cm_down, mV     19.03     19.03         24.96
settle, 1.08 V          pg, mV          0.85      0.85          1.41
======================  ==============  ========  ============  ============

The bw bench at ss_hot with the 150 um resistors gave bw_min 11.50 MHz and bw_ratio 1.286.
At ff_hot the remaining tail is stage 1. Its output settles with a time constant of about 1 us
and is still 1.4 % off at 1 us, and the fine stage passes that on at 0 dB. The same class-AB
bias (rbp of 500 um on a larger cacp) sits in OTA_c, but its devices are fixed while its layout
is drawn, so it was not changed. A likely reading of the ss_cold figure is that the stage 1 tail
was partly cancelled there by the fine stage's own tail of opposite sign. The pm, noise and hd3
benches were not run on the change.

Corner crossings
----------------

make crossings ran the gain, settle and startup benches once at each crossing corner of
crossings/atrpga_crossings.toml (schematic with the drawn bank extracted, OTA_c schematic,
on the revision with xmb6 at W = 8 um, L = 4 um). Results, failures included:

=============  ==================  ==================================  =================
corner         gain (step error)   settle (up, down)                   startup, idd_off
=============  ==================  ==================================  =================
x_ss_cold      0.041 dB            0.081 us, 0.187 us                  4.93 us, 0.045 uA
x_ff_hot_low   0.543 dB, missed    0.693 us, 2.34 us (down missed)     3.34 us, 9.49 uA
x_ss_rc_low    0.156 dB            0.088 us, 0.169 us                  no value
x_ff_rc_high   0.059 dB            1.55 us (missed), 2.58 us (missed)  3.41 us, 10.7 uA
=============  ==================  ==================================  =================

At x_ff_hot_low (fast devices, 70 C, 1.08 V, low passives) the step error misses; the fast
corners' class-AB output stages and the low loop gain of OTA_c at ff_hot are the suspects, not
traced yet. At x_ff_rc_high both code changes settle slowly, the same tail as settle_time_down
at ff_hot. At x_ss_rc_low the startup post stopped because the bench's operating point drew
-0.035 mA from the supply, so no start-up figure was made. Each failing case is listed in
signoff/pending under its crossing key.


Extracted fingers and operating points at ss
--------------------------------------------

The .ci/run of the revision before this one did not finish within CI's two hours: the
sign-off of signoff/atrpga.toml was still running. Two causes were found on op-only decks of
the pm bench's wiring at code 14 (one ngspice each, beside other runs).

Magic's extraction writes every finger of a drawn transistor as its own instance: 840 in
atrpga_bank_c and 1273 in atrpga_ota_c, against 189 and 70 instance lines in their
schematics. The kit's fet models have rbodymod = 1 (internal body nodes for each device), so
the deck with the bank extracted had 13,930 equations. atrpga/merge_parallel.py now writes
each group of fingers that share all four nets, model and geometry as one instance with m (the
count) and the kit's mult (the same count, which scales the mismatch sigma as the average of
that many fingers does); make extracted runs it on Magic's netlist from signoff extract, and
both configurations simulate the merged netlist, which lvs matches to the schematic. The deck
fell to 5,680 equations; at tt its operating point took 714 instead of 751 iterations and
2.4 s instead of 5.0 s of analysis, with every printed node equal to seven digits.

At ss, Newton and ngspice's dynamic gmin stepping fail at about half the codes, and true gmin
and source stepping then take thousands of iterations: at ss_cold, code 14, the op-only deck
took 7,117 iterations (100 s); the gain bench at ss_cold on the merged netlists (bank and OTA_c
extracted, the rest schematic) went that way at
8 of its 16 operating points and took 4 min 19 s. An operating point from 20 us of transient
from the bias state (optran 0 0 0 200n 20u 0) took 820 to 940 iterations at tt, ss_cold and
ss_hot and never failed; the gain bench at ss_cold then took 1 min 56 s, and its gains moved
by at most 0.0025 dB (code 6) against the stepped operating point. The transient leaves slow
tails: the output common mode at ss_cold ended 7 uV from the stepped point with 200 ns steps
and 48 uV with 500 ns. At ff_hot (1.32 V) the same transient failed ('timestep too small') at
4 of the pm bench's operating points in a part, though the same point alone converged, and
dynamic gmin stepping finds every point at 1.2 and 1.32 V (604 iterations at ff_hot, code 3).
So the gain, bw, pm, noise and hd3 benches take the transient operating point only at 1.08 V,
the supply of the ss corners, and keep Newton with dynamic gmin stepping above it. The lvyield
bench judges DC figures (offset, output common mode) and keeps the stepped point. In the block
benches of signoff/atrpga_core.toml the transient point was wrong: the bank's group error
moved from 1.24 % to 2.40 % (cause not traced) and OTA_c's loop gain fell to 1.4 at ss_cold
(its 1 GH and 1 F loop break cannot settle in 20 us); those benches keep their former options. The cause of
the failing gmin steps at ss is not traced.

The first sign-off run with these options gave no noise figure at any corner: ngspice's noise
analysis refuses KLU ('Noise simulation is not (yet) supported with option KLU'), which had been
added to the noise bench with the transient operating point. The noise bench runs without KLU
again; hd3 keeps it.

With both changes and OTA_c extracted as well, .ci/run on a clean clone of commit 33f63e9 took
29 min 20 s on 8 cores, the sign-off of signoff/atrpga.toml included (every bench at every
corner, the pm bench in two parts a corner). A second clean-clone run, of d67e291, whose build
runs make -j, took 31 min 27 s: its spec check took 1535 s against 1330 s, the same benches;
one of eb233ca took 26 min 14 s (spec check 1244 s), with the same figures.

OTA_c extracted in the X rows: phase margin and bandwidth ratio
---------------------------------------------------------------

signoff/atrpga.toml now simulates atrpga_ota_c from its layout as well as atrpga_bank_c (the
merged Magic netlists above). The first full sign-off run of that configuration (this
revision before the change below) gave bw_min 12.05 MHz at ss_hot (met), bw_ratio 1.393 at
ff_hot (missed, limit 1.35; the schematic gave 1.30 at worst) and phase_margin 48.96 degrees at
ff_cold (missed, limit 55): the coarse signal loop at codes 12 to 14, crossing at 28 MHz. The
extracted wiring puts about 0.66 pF on each first-stage output (ap, an: the Miller node, which
runs from the cascodes to the output pMOS gates and the capacitor row), 0.36 pF on each
folding node and 0.2 pF on each input node.

Phase margin, attempt 1 of 3 (met). On the pm bench's deck at ff_cold, code 14, coarse signal
loop only (extracted, one ngspice each): 49.0 degrees as drawn; Miller capacitors of 32 um
instead of 28 um 56.0; the nulling resistor Rz of 2 um instead of 3 um 45.8, 4.5 um 53.6,
6 um 57.9, 8 um 62.5 (crossing 31.6 MHz); 6 um with 30 um capacitors 62.1. Rz is now 8 um
long (about 4 kOhm) in the schematic and the layout script. signoff sim pm at every corner
then gave at least 59.4 degrees (ff_cold, fine output common mode; coarse signal 59.8 there),
62.2 at tt, 60.5 at ss_cold and 63.9 at ss_hot, and the whole run below 58.6 at ff_hot.

Bandwidth ratio, attempt 1 of 3 (missed). The same change lowered every code's bandwidth by
about 12 % (less peaking). In the whole signoff run of this revision (OTA_c and the bank
extracted, 29 min 43 s): bw_min 10.51 MHz at ss_hot (code 14), and at ff_hot 17.29 MHz at
code 2 against 23.74 at code 9, a ratio of 1.373; phase_margin at least 58.6 degrees (ff_hot).
An earlier signoff sim bw at ff_hot with the transient operating point gave 24.50 MHz at code
9 and a ratio of 1.414, which is why the transient point is kept to 1.08 V. At ss_hot the bw
bench with the stepped operating point gave bw_min 10.47 MHz and a ratio of 1.294, against
10.51 and 1.292 with the transient point (signoff sim bw, one run each). The bandwidth falls
at coarse code 0 (codes 0 to 2) against the middle codes; with OTA_c as a schematic the ratio
was 1.30 at worst, so the drawn OTA_c's wiring is the likely cause, not traced yet to a node.

Bandwidth ratio, attempt 2 of 3 (met)
-------------------------------------

The fall at coarse code 0 is OTA_c's output stage. At coarse code 0 every group's feedback
resistor ends at X1, so OTA_c drives Rfb1 in parallel with Rin2, about 0.6 kOhm, while at code
12 it drives the base resistor and Rin2, about 3.9 kOhm. A testbench copy of the bw bench at
ff_hot (OTA_c and the bank extracted) that saves o1, x1 and OTA_c's first-stage outputs gave
stage 1 alone 23.8 MHz at code 0, 39.2 at code 3, 51.7 at code 6, 38.7 at code 9 and 26.9 at
code 12, against 30.5 MHz for stage 2 at fine code 0. In that run the output stage's gain (o1
over ap, at 100 kHz) was 1.00 at code 0 and 3.87 at code 12, while the first stage's gain
stayed at 146 to 164. The output pMOS gave gm 1.73 mS and the nMOS sink 1.56 mS at code 0, so
into 0.6 kOhm the stage cannot reach the gain of 4 that the plan asks for, and the Miller loop
loses about half of its gain-bandwidth at codes 0 to 2.

Trials on that testbench copy, whole-circuit -3 dB bandwidth at ff_hot (one ngspice each):

======================================================  =========  =========
change                                                  code 0     code 9
======================================================  =========  =========
as drawn                                                17.78 MHz  23.74 MHz
Cfb1 of 13.5 by 9 um instead of 9 by 9 um               17.75      22.73
wiring capacitance of ap and an left out                18.96      24.07
output pMOS and sink at 1.5 times their current         18.80      23.38
output pMOS 1.5 or 2 times as wide                      17.81      23.76
output sink twice as wide, same current                 17.96      23.64
pMOS loads at L = 2 um, same W/L                        18.05      23.47
the same, half their wiring, output sink twice as wide  18.33      23.22
======================================================  =========  =========

More output current works but costs 100 uA, and the supply row keeps 15 uA at tt. The pMOS
loads (W 1280, L 4) put their drain diffusion and about 0.4 pF of drain wiring on ap and an. At
L = 2 um the sign-off of signoff/atrpga_core.toml gave ota_c_loop_gain 55.5 at ff_hot (limit
60), so the loads are now W 960, L 3 (66.1 at ff_hot), and the output sink is W 64 at the same
9 Iu (gm/ID about 18). With OTA_c drawn and extracted again, signoff sim bw gave 1.33 at ff_hot
and bw_min 10.05 MHz at ss_hot, with the class-AB bias resistors of both op-amps at 150 um
(next section). The fine stage's plain output sink (below) raised both: 1.278 at ff_hot and
bw_min 11.46 MHz at ss_hot, and its 3 kOhm nulling resistor then took them to the figures of
the whole run at the end of this note.

Settling after the +16 to -12 dB change, attempt 2 of 3 (met)
--------------------------------------------------------------

The tail traced above ("Fine-stage tail after the +16 to -12 dB code change") is the class-AB
bias of both op-amps: a code change moves each output pMOS gate, the coupling capacitor copies
the step onto the nMOS gate, and the bias resistor returns it with its RC time constant, which
the first stage must follow from an input error. The settle bench at 1.08 V (signoff sim
settle, one run each) gave:

=============================================  ==============  ==============
OTA_c resistor, OTA_f output stage             ff_hot          ss_cold
=============================================  ==============  ==============
500 um, class AB with 500 um (before)          2.36 us         0.21 us
150 um, class AB with 150 um                   0.083 us        1.24 us
150 um, plain sink (class A)                   0.45 us         0.52 us
=============================================  ==============  ==============

At ss_cold with 150 um in OTA_f the output was 1.56 mV off 0.2 us after the change, decaying
with about 0.34 us, while o1 was only 0.18 mV off, so the fine stage carried most of the
tail. The band is 1 % of the final output, 86 uV at ss_cold, because the output falls from 222
mV to 8.6 mV. With 50 um in both op-amps a testbench copy settled in about 0.75 us (ss_cold)
and 0.55 us (ff_hot), but bw_min at ss_hot fell to 8.5 MHz. OTA_f's output stage is now a
plain current sink at vbo, without coupling capacitor or bias resistor. The largest signal
current of that stage, 0.1 V a side into the 6 kOhm feedback at 0 dB, is 17 uA against its 3
Iu. OTA_c keeps its class-AB stage, because it drives 0.6 kOhm at coarse code 0 (a testbench
copy with a plain sink in OTA_c gave 15.7 MHz at code 0 at ff_hot and 9.5 MHz at ss_hot), with
a 150 um bias resistor. What is left at 1.08 V is OTA_c's tail, 0.09 mV at 0.5 us at ss_cold.

The plain sink costs linearity. The hd3 bench at ss_hot gave -50.4 dBc with it, against -74.6
dBc with the class-AB stage and a 150 um resistor and -92.8 dBc with 500 um (testbench copies of
the hd3 run folder, one ngspice each). At 0.4 Vppd and +16 dB about 10 uA of
signal current flows into the fine feedback (0.1 V a side on about 9.5 kOhm), a third of the
sink's 3 Iu. A class-AB stage with a 60 um resistor lowered the bandwidth by 17 %
(8.8 MHz at code 14 at ss_hot in a testbench copy of the bw bench), and with 500 um in OTA_f and
150 um in OTA_c the settle bench copy at ff_hot was still 1.3 mV off 0.5 us after the change
(band 59 uV). A
higher quiescent current does not fit, because the supply row keeps 11 uA at tt. The stretch row
hd3 (at most -50 dBc) is met with 0.35 dB to spare.

Fine-stage nulling resistor
---------------------------

With the plain output sink, OTA_f's output stage has only the pMOS gm, and its output pole
came down: the pm bench at ff_cold gave 54.4 degrees in the fine output common-mode loop and
56.2 in the fine signal loop (fine code 2), against 59.4 and 64.7 before. On a copy of the pm
deck with only the fine loops at fine codes 0 to 2 (ff_cold), the nulling resistor of w 1, l 3
(1.5 kOhm) gave 54.4 and 56.2, l = 5 57.0 and 60.1, l = 6 58.2 and 62.0, l = 8 60.7 and 65.7.
The bw bench with l = 8 gave bw_min 9.75 MHz at ss_hot (missed), and a testbench copy of it
gave 11.1 MHz with l = 5 and 10.75 MHz with l = 6. The resistor is l = 6, about 3 kOhm. The pm
bench then gave 61.7 degrees at tt, 60.7 at ss_cold, 64.6 at ss_hot and 58.3 at ff_hot
(signoff sim pm, one run each; the ff_cold run of that set was stopped, see below).

Bank group-current error, fixed
-------------------------------
The coarse bank's group currents fell short of their count of M1 units by 1.24 % at ss_cold
and 0.40 to 0.63 % at the other corners (bank bench, extracted, signoff run
signoff/atrpga_core.toml), against the row bank_group_error of at most 1.0 %.

In a testbench copy of that bench at ss_cold that prints the bank's inner nodes, m1d sat at
0.537 V, the outputs at 0.575 V and the dummy loads at 0.532 V. A steering node sat at 0.664 V
while its group fed the output and at 0.646 V while it fed its dummy load, so the steering
switch dropped 89 to 114 mV and every group source had about 0.13 V less VDS than M1. With a
gds/ID of about 0.1 /V for the unit device that is 1.24 %. At tt the drop was 45 to 51 mV and
the error 0.54 %. The base and Rin2 leg units, which had no switch, were 0.19 to 0.32 % short,
because OTA_c holds the outputs 28 mV (tt) to 38 mV (ss_cold) above VDD/2 while R4 holds m1d at
VDD/2.

A lower steering drop was not pursued. At ss_cold the switch carries 1.5 uA/um at a VSG of
about 0.65 V against a threshold of 0.50 V (gm/ID 8.6 to 10.8 at L = 0.35 um, pfet_01v8_lvt
tables), near the edge of saturation, so its drop follows its current density and gate level.
In single-device runs at ss_cold group 1's switch dropped 89 mV, 54 mV at twice its width and
31 mV at four times. With the outputs' 38 mV on top, only about four times the width would
leave a clear margin to 1 %, and that is four times the gate load on every select line, which
would change the make-before-break timing.

Always-on switches
~~~~~~~~~~~~~~~~~~

M1, the base and the Rin2 leg now reach m1d and the outputs through always-on switches of the
steering switches' kind: pfet_01v8_lvt, L = 0.35 um, 6 um of width per unit, gate at the
select lines' low level and well on the source.

============  =========  ==========  ===================  ======
instance      drain      source      width                units
============  =========  ==========  ===================  ======
xon_m1        m1d        m1_drain    6 um, one finger     1
xon_fixedp    o1p        fixedp      84 um, 14 fingers    14
xon_fixedn    o1n        fixedn      84 um, 14 fingers    14
============  =========  ==========  ===================  ======

Every unit then sees the drop of an on group, and the dummy-load halves see the same drop as
M1, because the dummy loads and m1d both sit at VDD/2. The switches use 6 um fingers, not the
8 um of the steering pairs, because M1's switch carries one unit. In single-device runs at
ss_cold (one testbench, the unit current forced into the source, drain at 0.575 V, gate at
0 V) one unit on a 6 um finger put its source at 0.6647 V against 0.6641 V for group 1's
switch (four units on three 8 um fingers), while one unit on an 8 um finger gave 0.648 V. The
width per unit sets the drop, and the finger width does not.

The gate needs a low level inside the bank, so atrpga_bank_c has a new port vss after vdd.
spice/atrpga.spice and the benches that wire the bank (benches/bank_c.sp, benches/ota_c.sp,
benches/atrpga_bench_idd.spi and benches/atrpga_bench_pm.spi) tie it to ground. M1's switch
sits in the bank next to the steering pairs, so atrpga_rtoi is unchanged. R4 still holds m1d
at VDD/2, the loop still sets M1's current, and M1's own drain sits one switch drop higher.
The control logic, the drivers and the steering-node reservoirs are unchanged.

Layout
~~~~~~

The three switches sit in the middle of the switch row, between the two group 1 pairs, with
M1's switch at the centre of the row as M1 is at the centre of the array. Each has its own
well, tied to its source by a ring bar and a riser beside it, and their gates share a vss
trunk at the bottom of the channel. The base and leg tracks of each row, which carried o1p and
o1n, now carry fixedp and fixedn at the same ends of the row, and M1's track carries m1_drain.
The wider switch row pushes the buses to the right, so the cell measures 210.9 by 134.0 um
(28263 um2) instead of 177.9 by 129.5 um (23036 um2). The common centroid and the 16 dummies
are as before.

Most of the outputs' wiring is now behind the switches. Extracted capacitance of each net,
all couplings summed:

============  ==========  =========
net           before, fF  after, fF
============  ==========  =========
o1p           391         104
o1n           337         112
fixedp        (none)      403
fixedn        (none)      348
m1d           43.5        17.4
m1_drain      (none)      72.8
pg            1430        1467
tc0 to tc3    21 to 57    26 to 62
tcb0 to tcb3  20 to 55    26 to 63
============  ==========  =========

Each select line gained 5 to 8 fF of wiring, because the n half of the switch row moved right
by about 31 um. The steer_lead figures below did not move.

Results
~~~~~~~

Bank bench, bank and OTA_c extracted, from signoff run signoff/atrpga_core.toml before and
after the change (group error is the row's figure, the worst group against its units of M1):

=======  ===================  ===================  ====================  ====================
corner   group error before   group error after    base and leg before   base and leg after
=======  ===================  ===================  ====================  ====================
tt       0.543 %              0.175 %              -0.195 %              -0.178 %
ss_cold  1.243 %              0.192 %              -0.323 %              -0.191 %
ss_hot   0.630 %              0.072 %              -0.083 %              -0.071 %
ff_cold  0.427 %              0.167 %              -0.178 %              -0.169 %
ff_hot   0.395 %              0.169 %              -0.173 %              -0.173 %
=======  ===================  ===================  ====================  ====================

The dummy-load halves now match M1 within 0.005 %. What is left is the outputs' common mode
above VDD/2, which OTA_c sets, and it is common to the groups, the base and the leg. With
every block a schematic (signoff sim signoff/atrpga_core.toml bank --schematic) the row gives
0.156 % at tt and 0.158 % at ss_cold. In the same sign-off run DRC and LVS pass for both
cells, the fault bank_c_on_gate_select still fails LVS, and ota_c_loop_gain reads 183.7 (tt),
159.7 (ss_cold), 104.9 (ss_hot), 248.6 (ff_cold) and 71.8 (ff_hot), against 183.1, 157.9,
104.2, 248.1 and 71.9 before.

Whole IP, bank and OTA_c extracted, one run each of signoff sim signoff/atrpga.toml BENCH
--corner CORNER (with --at vdd=1.08 for the settle bench), before (the unchanged revision,
rebuilt and extracted in a copy) and after:

======================  ========  ===================  =========  =========
figure                  bench     corner               before     after
======================  ========  ===================  =========  =========
step_error, dB          gain      ss_cold              0.0285     0.0314
step_error, dB          gain      ff_hot               0.0635     0.0653
function, dB            function  ss_cold              1.392      1.393
function, dB            function  ff_hot               1.387      1.391
settle_time, us         settle    ss_cold, 1.08 V      0.0732     0.0736
settle_time, us         settle    ff_hot, 1.08 V       0.881      0.874
settle_cm, mV           settle    ss_cold, 1.08 V      14.19      14.13
settle_cm, mV           settle    ff_hot, 1.08 V       15.27      15.29
settle_time_down, us    settle    ss_cold, 1.08 V      0.211      0.197
settle_time_down, us    settle    ff_hot, 1.08 V       2.356      2.364
settle_cm_down, mV      settle    ss_cold, 1.08 V      24.60      25.03
settle_cm_down, mV      settle    ff_hot, 1.08 V       18.75      18.88
settle_pg, mV           settle    ss_cold, 1.08 V      1.738      1.669
settle_pg, mV           settle    ff_hot, 1.08 V       0.882      0.870
steer_lead, ns          settle    ss_cold, 1.08 V      8.969      8.969
steer_lead, ns          settle    ff_hot, 1.08 V       1.709      1.712
bw_min, MHz             bw        ss_hot               10.51      10.60
bw_ratio                bw        ss_hot               1.292      1.298
supply_current, mA      idd       tt                   3.1806     3.1850
======================  ========  ===================  =========  =========

Every gain moved by less than 0.007 dB. The worst step at ff_hot (code 11 to 12) is 0.0018 dB
longer, and coarse code 0 lost 0.005 to 0.007 dB at both corners, which was not traced.
settle_time_down at ff_hot still misses its row, as before. The supply current rose by 4.4 uA
(bank_c 1.6449 to 1.6499 mA at code 0, idd bench), because the 120 group units now carry what
their count of M1 units calls for. No bias branch was added, and the row keeps 15 uA.

The row's entry in signoff/pending is removed. The hunk of the fault patch
tests/faults/bank_c_on_gate_select.patch now names the line where the pair loop starts.

The other benches ran on this change only in the whole run at the end of this note.

Supply current with EN low, fixed
---------------------------------

With EN low the startup bench gave 11.07 uA at ff_hot against the idd_off row's 5 uA
(``signoff sim signoff/atrpga.toml startup --corner ff_hot``), 9.64 uA at x_ff_hot_low and
10.84 uA at x_ff_rc_high. An operating point of the same deck with EN held low at ff_hot (a
testbench copy of the startup deck, bank_c and OTA_c extracted) shows where the current goes:

=====================================  ==========  ==============================================
device                                 current     path from its drain
=====================================  ==========  ==============================================
R-to-I ladder switch (W 48, L 0.35)    3.20 uA     the ladder to vss
OTA_c output pMOS xm7p, xm7n           1.81 uA     o1p at 0.22 V, then the coarse base feedback
                                       each        to the source, and Rin2 and the fine base
                                                   shunt to vss
OTA_f output pMOS xm7p, xm7n           0.93 uA     outp at 0.095 V, then the fine base feedback
                                       each        and base shunt to vss
R-to-I tail switch (W 4, L 0.35)       0.36 uA,    the tail resistor into the error amplifier,
                                       1.17 uA     whose mirrors copy it into pg (0.51 uA
                                       with its    against the pg pull-up) and into the
                                       copies      pull-up diode (0.30 uA)
the rest                               about 1.2   mostly OTA_c's tail into its enable switch
                                       uA          (0.16 uA) and bank_c's units into the dummy
                                                   loads
=====================================  ==========  ==============================================

Every device in the table is a pfet_01v8_lvt at VGS = 0. An nfet_01v8_lvt at VGS = 0 leaks far
less at ff_hot (10 nA for an X1 sink of W = 1000 um, 0.5 nA at W = 32 um, L = 0.5 um), so a
node whose only DC paths are off nMOS devices rises to VDD and its pMOS lose their VDS.

The OTA outputs cannot rise, because the base switches of both resistor networks have their
gates at vdd. The coarse base feedback ties o1p to x1p, which the 2.5 kOhm source holds at
VDD/2, and the fine base shunt ties x2p to vss, so o1p sits at 0.22 V and outp at 0.095 V.
While the IP is disabled the source also drives 33 uA per side through the coarse base
feedback, Rin2 and the fine base shunt to vss.

Fix in the R-to-I converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both cut-off switches of the R-to-I converter now have L = 1 um, widened for the same
on-resistance. In single-device testbenches the ladder switch at W = 160 um drops 1.35 mV at
11 uA at tt (1.53 mV before) and 1.97 mV at ss_cold (2.10 mV), and leaks 0.063 uA at ff_hot
instead of 3.2 uA. The tail switch at W = 12 um has 1.66 kOhm at tt (1.77 kOhm before) and
2.46 kOhm at ss_cold (2.49 kOhm), and leaks 5 nA at ff_hot instead of 0.38 uA. Both are on
while EN is high, in bias paths.

The startup bench gives the following (``signoff sim signoff/atrpga.toml startup --corner C``,
and ``signoff sim crossings/atrpga_crossings.toml startup --corner C`` for the crossings). The
figures before come from the same run folders with the former R-to-I converter swapped back
into cells.spice, except at ff_hot, where the bench was run on the revision before.

=============  ==================  ==================  ================  ================
corner         idd_off, before     idd_off, after      startup, before   startup, after
=============  ==================  ==================  ================  ================
tt             0.118 uA            0.077 uA            3.42 us           3.43 us
ss_cold        0.046 uA            0.046 uA            5.74 us           5.76 us
ss_hot         0.160 uA            0.121 uA            4.96 us           4.98 us
ff_cold        0.252 uA            0.111 uA            2.44 us           2.44 us
ff_hot         11.07 uA            6.78 uA, missed     2.91 us           2.91 us
x_ff_hot_low   9.64 uA             6.06 uA, missed     3.42 us           3.44 us
x_ff_rc_high   10.84 uA            6.75 uA, missed     3.55 us           3.56 us
=============  ==================  ==================  ================  ================

The start-up times grow by 10 to 20 ns, all of it after the supply ramp, so the longer
switches most likely turn on later while the supply rises (not traced further). The supply
current at the startup bench's operating point is 3.1481 mA at tt (3.1475 mA before). The
gains of the gain bench moved by less than 1e-4 dB at every code, and the step error is
0.03431 dB at tt (0.03430 dB before) and 0.06348 dB at ff_hot (0.06346 dB). The settle bench at
ss_cold and 1.08 V gave the same figures within 0.2 %:

=====================  ===========  ===========
figure                 before       after
=====================  ===========  ===========
settle_us              0.07316      0.07318
cm_excursion_mv        14.19        14.18
settle_down_us         0.2109       0.2107
cm_excursion_down_mv   24.60        24.60
pg_excursion_mv        1.738        1.739
steer_lead_ns          8.969        8.969
=====================  ===========  ===========

What is left, and the fix that needs a port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot 5.5 uA of the 6.78 uA still come from the four output pMOS of OTA_c and OTA_f, so
the row cannot be met in the R-to-I converter alone. The output pMOS drains can only float up if the coarse
base feedback switches, the fine base shunt switches and the dummy loads are all opened while
EN is low. The dummy loads must open as well, because the wells of the steering switches sit on
the steering nodes, which the dummy loads hold near vss. With only the base switches opened,
o1p and outp rise to 0.64 V, where the wells' junctions clamp them, and the supply current is
still 5.19 uA at ff_hot. The networks have no enable port, and none of their code lines is high
at every code while EN is high (every tc line is low at codes 12 to 14, and both tf lines at
fine code 2), so atrpga_rnet_c and atrpga_rnet_f now have an ena port, wired in the top level
and in the bench copies that instantiate the networks.

The design now has these changes (first tried on a copy of the project):

- The base feedback switch of the coarse network and the eight base shunt switches of the fine
  network have their gates on ena.
- Every dummy-load string ends in switch units to vss, gated by ena, in proportion to its
  conductance (1, 2, 4 and 8 coarse units for dc1 to dc4, one fine unit for df1 and df2). The
  resistors were not shortened, so each string is 2.3 to 2.9 % higher while EN is high.

=============  ===========  =========  ====================================
corner         idd_off      startup    latest settling after EN rises
=============  ===========  =========  ====================================
ff_hot         0.485 uA     2.92 us    1.97 us
ss_cold        0.025 uA     5.76 us    4.81 us
x_ff_hot_low   0.448 uA     3.44 us    not read
x_ff_rc_high   0.484 uA     3.56 us    not read
=============  ===========  =========  ====================================

While EN is low, o1p, outp and the steering nodes then sit within 2 mV of VDD, and the source
delivers 45 nA. The largest part left is OTA_c's tail (pfet_01v8_lvt, W = 640 um, L = 2 um),
whose 0.16 uA flows to vss through its enable switch. With EN high the gain bench at tt gave
every printed digit as before, and the settle bench at ss_cold and 1.08 V gave 14.46 mV of
common-mode excursion (14.18 mV before) and 25.00 mV on the way down (24.60 mV), from the
higher dummy loads. The bank bench at ss_cold (``signoff sim signoff/atrpga_core.toml bank
--corner ss_cold``) gave a group error of 1.2405 %, against 1.2391 % with the R-to-I change alone
and 1.2403 % before it.
These figures come from the copy, before the bank's always-on switches and the op-amp changes
above. On this revision signoff sim startup gave idd_off 0.481 uA at ff_hot and 0.025 uA at
ss_cold, with start-up in 2.78 us and 5.69 us.


Whole run and crossings after these changes
-------------------------------------------

signoff run signoff/atrpga.toml of commit 2c67833 (bank and OTA_c extracted, spec check 1376 s
on 8 cores) met bw_ratio (1.298 at ff_hot, 1.21 to 1.28 elsewhere), bw_min (10.35 MHz at
ss_hot), phase_margin (58.2 degrees at ff_cold), settle_time_down (0.47 us at ff_hot, 1.08 V),
idd_off (0.48 uA at ff_hot) and the stretch row settle_time_fast (0.103 us at ss_hot, 1.08 V).
step_error rose to 0.097 dB at ss_hot (0.0635 dB at ff_hot before). noise (38.8 nV/rtHz at
ff_hot) and noise_stage2 (15.6 at ff_hot) did not move, and hd3 is -50.3 dBc at ss_hot (above).
signoff run signoff/atrpga_core.toml gave zero DRC errors, an LVS match for both cells, the
layout fault caught, bank_group_error at most 0.27 % (ff_hot) and ota_c_loop_gain at least 66.1
(ff_hot).

In the same run the pm bench at ff_cold took longer than at the other corners: its part with
codes 8 to 14 ran for 809 s (353 to 599 s for every other part, all ten running side by side
with the other benches). By the times of its raw files, each AC at code 9 took one to two
minutes, where each AC's operating point needed repeated dynamic gmin stepping. A run of the
bench at ff_cold alone before the bank change took 214 s for that part. The cause was not
traced.

make crossings on the same revision (gain, settle and startup at each crossing corner of
crossings/atrpga_crossings.toml):

=============  ==================  ==================================  =================
corner         gain (step error)   settle (up, down)                   startup, idd_off
=============  ==================  ==================================  =================
x_ss_cold      0.054 dB            0.098 us, 0.329 us                  4.90 us, 0.025 uA
x_ff_hot_low   0.393 dB, missed    0.070 us, 0.471 us                  3.32 us, 0.447 uA
x_ss_rc_low    0.188 dB            0.083 us, 0.246 us                  4.16 us, 0.023 uA
x_ff_rc_high   0.073 dB            0.145 us, 0.451 us                  3.40 us, 0.487 uA
=============  ==================  ==================================  =================

Every settle and startup case now meets its rows, and x_ss_rc_low gives a start-up figure. At
x_ss_rc_low the common-mode excursion after the +16 to -12 dB change is 47.5 mV against 50. At
x_ff_hot_low codes 0 to 2 sit 0.39 dB low against code 3, so the step error is at coarse code 0,
where OTA_c drives its heaviest load; that case stays in signoff/pending.

Run time of the benches
-----------------------

Clean-clone runs of .ci/run took 26 to 31 minutes on other machines (then pending as ci_time), and
37 min 16 s on this one for the commit that merged the logic's fingers (below), with the spec
check at 1787 s. Measurements, each one run of one bench at one corner in the sign-off's own
simulator mode (the kit's hsa mode, set ngbehavior=hsa), on the schematic with the bank and
OTA_c extracted, as the sign-off simulates them:

* Control logic. Its 105 kit standard cells held about 1280 kit transistor instances, each a
  subcircuit with a model that ngspice evaluates at every iteration. atrpga.ctrl_spice now writes
  each standard cell that the gate netlist uses as a subcircuit of its own, atrpga_ctrl_CELL,
  transcribed from the kit's sky130_fd_sc_hd__CELL with the parallel fingers (same gate, bulk,
  model and sizes between the same two nets) written once with m=N: about 300 instances. The
  supply leakage of every merged cell, input low and high, matched the kit's cell to 2.4e-5 in a
  scratch deck, and a pytest case compares every merged cell with the kit's cell under
  $PDK_ROOT, finger by finger. The startup bench at tt took 317 s before and 202 s after (same
  startup figure, 3.4147 us; idd_off 0.0457 and 0.0434 uA, a leakage read 8 to 10 us into a
  transient); the pm bench at tt went from 7 min 57 s wall and 15.0 CPU-minutes to 4 min 54 s
  and 8.6 CPU-minutes, with the same least margin, 61.7129 degrees. Each ngspice of the pm bench
  now holds 0.64 GB instead of 1.35 GB. A first reading put the gain in ngspice's subcircuit
  expansion (76 s to 23 s a run), but that was read in a scratch folder without the hsa mode;
  in that mode the expansion of the whole IP takes 5.1 s before and 3.2 s after.
* Sparse solver. function, settle, startup and idd ran with ngspice's default sparse solver.
  With KLU, function at ss_cold took 131 s instead of 187 s and settle at ss_cold (1.08 V) 165 s
  instead of 230 s, with every printed figure equal to six digits (startup at tt: 149 s against
  202 s, idd_off equal to 1e-6 uA). These benches now use KLU, as the AC benches did.
* lvyield operating point. Sample 1 spent about 95 s of its 104 s on two operating points, the
  one before its transient and the same one again before its AC run (15,224 iterations in all,
  under mismatch at 1.08 V), and 5.4 s on the transient. With the short transient from the
  bias state that the AC benches use at 1.08 V (benches/op_low_vdd.spi) it took 26 s (2,641
  iterations); its offset moved by 0.1 uV, its common-mode error by 1.2 uV and its gain by
  0.0004 dB.
* pm parts. In that run the sign-off started the benches in the order of the specification's
  rows, whatever their order in signoff/atrpga.toml, so the pm bench (phase_margin) began about
  17 minutes into the spec check, and its parts at ss_cold, the slowest corner, were the tail
  of the run. With 0.64 GB a process it now runs in three parts a corner.
* Operating points at 1.2 and 1.32 V. Each AC run's operating point first tried Newton from
  the initial guess, which failed in the runs read (tt, code 0; ff_cold, code 14), and then
  found the point by dynamic gmin stepping. With
  Newton skipped there (option noopiter in benches/op_low_vdd.spi), the pm bench's eight AC runs
  at tt, code 0 took 34.1 s instead of 39.1 s (573 instead of 674 iterations an operating point),
  and at ff_cold, code 14, 67.0 s instead of 75.3 s, with every saved loop vector equal to the
  last digit.
* Configurations and plot. make signoff runs signoff/atrpga.toml and signoff/atrpga_core.toml
  side by side, and the gain and bandwidth plot is drawn from the sign-off's own bw run at tt
  instead of a bw run of its own during make (76 s of the build).

Clean-clone runs of .ci/run on this machine (8 cores), in order: 37 min 16 s with the logic's
fingers merged (spec check 1787 s); 31 min 3 s with KLU, lvyield's operating point and pm in
three parts (spec check 1466 s, the planted fault's run 162 s, build and pytest about 175 s);
30 min 51 s with the configurations side by side (spec check 1524 s beside the core's checks,
fault 152 s); 28 min 19 s for c55dcfc, with Newton skipped at 1.2 and 1.32 V and the plot taken
from the sign-off's run (spec check 1478 s, fault 140 s), within the 30 minutes; a second run,
of ceac0a5 (documents only after c55dcfc), took 24 min 18 s (spec check 1245 s, fault 149 s). Every figure of
that run equals the run of 2c67833 to the README's digits except idd_off at tt (0.043 against
0.046 uA, a leakage read during a transient) and step_error at ss_hot (0.0967 against 0.0972 dB).
The pm bench's operating points remain the largest cost (about two fifths of the spec check's
simulation time, estimated from the times of the run folders); one operating point a code for
all its loops, through ngspice's S-parameter analysis with ports at each probe, would cut most
of it, and is not built.

Control logic in Icarus
-----------------------

The logic bench (benches/logic.py, run by make logic and by the sign-off's logic bench)
compiles two testbenches in Icarus against the RTL and against the yosys gate netlist
build/ctrl/atrpga_ctrl.v, each with the kit's cell models. The decode testbench applies every
code at both enable states, all 256 code changes with en high, an enable toggle at every code
and all 256 code changes with en low followed by enabling, and compares every output with a
reference decode written in the testbench from the gain rule (coarse group n, numbered 1 to 4 on
tc0 to tc3, is on while c <= 4 - n). It also counts a pair whose two outputs are not
complementary once settled, and any instant at which sel and sel_b of one pair are both high.
The reset testbench holds 160 copies of the logic, each starting with every input and net
unknown, and makes the inputs legal in one of five orders (en first, code first, both together,
the code bit by bit after en, en low first). It counts every output that is still x or z at least
64 ns after the last input moved.

The define FUNCTIONAL selects the kit's zero-delay cell models. UNIT_DELAY is read only in the
kit's flip-flop and latch cell models, which this logic does not use, and is set so that they
compile without a warning. With zero-delay models a change settles within one time step, so the
bench judges the decode and the power-up state, not the make-before-break timing, which the
settle bench's steer_lead row judges on transistors.

Each cross-coupled pair holds no state once its request is known. A request of 1 pulls sel_b
low through the off inverter and the sel_b gate, which lets sel rise, and a request of 0 pulls
sel low, which lets sel_b rise. The enable gate gives a request of 0 with en low whatever the
code, so no output stays unknown in any order. A scratch copy whose sel gate took sel_b's sense
in place of the request, so that the pair latched its power-up state, gave 1470 unknowns in the
reset testbench, and a pytest case keeps that check.

The bench also reads the transistor-level netlist that the analog benches simulate
($SIGNOFF_NETLIST) and counts every instance whose cell or nodes differ from those that
atrpga.ctrl_spice writes from the yosys netlist of the same run, and every transcribed kit cell
that differs. Results of make logic and of signoff sim signoff/atrpga.toml logic --corner tt on
this revision:

=================================  ===========================  ===========================
run                                RTL                          gate netlist
=================================  ===========================  ===========================
decode testbench, 1360 checks      0 mismatches, 0 overlaps     0 mismatches, 0 overlaps
reset testbench, 160 cases         0 unknowns, 0 mismatches     0 unknowns, 0 mismatches
netlist comparison, 105 instances  (not applicable)             0 differences
=================================  ===========================  ===========================

The sign-off figures were failures = 0 and unknowns = 0. The planted fault
ctrl_tc1_term_mask (tc1's term mask written 16'h00ff, so code 8 leaves group 2 off), applied to
a scratch copy and rebuilt with make ctrl, gave failures = 224 there: 102 mismatches in each
decode testbench (tc1 and tcb1 at the 51 enabled checks of code 8) and 10 in each reset
testbench.

Stock OpenROAD flow of the control logic
----------------------------------------

``flow/run_flow.py`` (``make flow``, and the sign-off bench flow) runs atrpga_ctrl through the
kit's stock flow for sky130hd, from the RTL in ``rtl/`` to the routed and filled block, with
two cores. It then times the routed block itself and compares its cells and nets with the
transistor-level control netlist that the analog benches simulate.

Every cell of the logic is a kit cell placed by hand, so the flow must keep them. A first run
with the stock settings kept synthesis's cells but left a buf_4 between each select driver
and its output pin (yosys insbuf on the pin's second name), and its floorplan step would
have removed or resized cells. The settings in ``flow/config.mk`` are these:

============================================ ================================================
setting                                      reason
============================================ ================================================
dont_touch on every instance and net         set before the floorplan's repair, so no cell is
                                             removed, resized or buffered
dont_touch lifted around the PDN step        global_connect skips dont_touch instances
                                             (ODB-0383) and left all 472 supply pins open
SYNTH_INSBUF = 0                             no buf_4 at the select outputs
DONT_BUFFER_PORTS = 1                        no port buffers
SKIP_CTS_REPAIR_TIMING = 1                   no hold repair on paths that have no real clock
SKIP_INCREMENTAL_REPAIR = 1                  no repair during global routing, for the same reason
conb_1 padded by one site before legalising  conb_1 beside some cells breaks npc.2
CORNERS = slow fast                          ss_n40C_1v28 and ff_n40C_1v95
============================================ ================================================

The slow library is the kit's lowest-supply slow one. The IP runs down to 1.08 V, below any
Liberty the kit ships, so this corner is faster than the real logic at its slowest, and the
settle bench at 1.08 V remains the judge of that case. The fast library is the kit's fastest,
so the hold check is the most pessimistic one the kit allows. Delays are derated by 5 %
(0.95 early, 1.05 late).

A virtual clock carries the budget. A code change must settle within 0.2 us (stretch), and
the settle bench measures 0.103 us worst with this logic at transistor level. Any delay the
flow adds goes straight into the settling, so the 97 ns left under the stretch limit is the
period, with zero input and output delays, buf_2 drivers at the inputs and 0.5 pF on every
output. A first budget of a tenth of that (10 ns) was missed at the slow corner: the path from
g1 to tfb1 took 17.6 ns there, 5.6 ns of it in a one-hot nor4_1 term, whose four-high p-stack
rises with a 5.7 ns slew at 1.28 V and -40 C.

Each steering pair is a combinational loop (sel, its nor3 sense, the partner's nand2, sel_b,
and back). OpenSTA cuts such a loop itself, at the nand2 B arc of sel_b_gate here, and
set_disable_timing does not move that cut. ``flow/sta.tcl`` therefore opens the B pins of one
nand2 of every pair in its own session, once for sel_gate and once for sel_b_gate, at each
corner, checks that STA cuts no loop of its own, and times all 14 outputs for setup and hold.
So both interlock paths (one pin falls, its sense trips, the partner rises) are timed whole.

Figures of ``signoff sim signoff/atrpga.toml flow --corner tt`` on commit dd0a390:

========================================== ===============================================
figure                                     value
========================================== ===============================================
violations (routing DRC, antenna, netlist) 0 (0, 0, 0)
slack_slow_ns                              1.600 (hold, en to ena); worst setup 76.58 ns
slack_fast_ns                              0.304 (hold, en to ena); worst setup 95.22 ns
critical path, slow corner                 g0 to tc0 through the sel_b_gate cut, 20.42 ns
cells                                      105 logic cells as in the SPICE, same instance
                                           names and nets, plus one conb_1 for the ties
run time                                   51 s wall, 50 s user, 10 s system
========================================== ===============================================

The one conb_1 drives every tied-low decoder input, where the SPICE ties them to vss, and the
comparison reads its outputs as the rails. Fill and tap cells are left out of it.
Model of the bandwidth
----------------------

The model (atrpga/model.py) computes each stage as an inverting amplifier whose X node holds
every conductance and capacitance that the block runs find there: Rin (with the 2.5 kOhm source
in stage 1), the feedback resistor with Cfb, the shunt groups, the sinks' output conductance, and
CX (pair gates, sinks and the network's own capacitance). Its closed-loop gain is
-A Gin / (Ytot + A Yfb), and the cascade's -3 dB bandwidth is found numerically on a grid from
100 kHz, as the bw bench finds it. A is each op-amp's gain at its real load, taken by voltage
injection between its gates and X with every loop closed (so the operating point is the one of
the bw bench), and fitted with the lowest-order rational function that holds within 2 % up to
200 MHz. The model bench (benches/model.py) runs those block runs at the corner, the network
copies on ideal bias, a noise run and a DC transfer, and the bw deck's .ac at every code beside
them, in four ngspice processes.

These attempts failed first, on `signoff sim signoff/atrpga.toml model --corner tt`:

* A 0 V probe in each X sink's drain, beside the 0 V gate sources, made dynamic gmin stepping
  fail at every operating point (about 7 s an AC run against 3.6 s). The sink probes are 1 Ohm
  resistors now, whose voltage is the sink's current.
* OTA_c's and OTA_f's gain fitted with three poles and one zero: bw_err_pct 28.5 %, the model
  20 to 28 % fast at every code. The fit was 15 to 20 % off near the loop crossing. The same
  equations with the simulated gain in place of the fit gave -2 to -5 %, so the fit was
  replaced by the rational fit above (bw_err_pct 4.5 %).
* On the planted-fault copy (OTA_f's Miller capacitors slipped) every fit order left a spare
  pole in the right half-plane above 2 GHz. The fit now also tries itself without roots beyond
  4 GHz, and must still hold within 2 %.
* A DC sweep point costs a whole gmin stepping (the AC benches' noopiter option), so two
  16-point transfers took about 35 s of the bench. Three steps a code fit the odd polynomial.
* At ss_cold, where the gain at +16 dB is highest, the DC transfer's last point fell short of the
  fit range and the bench exited without a figure. The fit now runs up to the first point past
  the input of 0.4 Vppd out.

The model reads 2 to 8 % low at every code and corner (table below). The cause is the load that
the op-amp sees in its injection run. There X follows the output (X = beta vo), so the feedback
network draws (vo - vx) Yfb from the output, while in the closed loop X is a virtual ground and
the network draws vo Yfb. A deck made from the bench's stage-1 deck at tt, code 6, with the input
driven instead of the gates, gave each op-amp's gain in the closed loop (-vo / vx): 3 to 6 %
lower than the injected gain at 1 to 20 MHz, and for OTA_f 2 to 14 % higher with 6 to 8 degrees
more lag at 30 to 50 MHz. With those gains the
same equations give 21.49 MHz against the transistors' 21.42 MHz (the injected gains give
20.57 MHz). Separating the op-amp's output impedance from its gain would take a second injection
(a current at the output) at every code, 8 more AC runs a corner, which is not built.

Model against the transistors, from `signoff sim signoff/atrpga.toml model --corner X --out
build/records/X` (make records), drawn stage extracted:

=========  ===========  =========  =======  ==============  ========  ======  =========
corner     bw_err_pct   at code    beta     beta pole, MHz  sink ro   CX1     Cfb1
                                   c = 4    c = 4           kOhm      pF      fF
=========  ===========  =========  =======  ==============  ========  ======  =========
tt         4.5          6          0.133    24.1            4.75      4.29    162
ss_cold    5.9          10         0.123    22.7            5.32      4.31    184
ss_hot     7.9          6          0.102    23.6            3.35      4.85    184
ff_cold    4.5          6          0.163    25.9            5.93      3.86    142
ff_hot     3.9          6          0.138    25.8            3.80      4.43    142
=========  ===========  =========  =======  ==============  ========  ======  =========

At ss_hot, code 6, the model gives 11.66 MHz and the transistors 12.66 MHz; at code 12, the
lowest, 9.92 and 10.35 MHz. The beta pole at c = 4 lies at 23 to 26 MHz at every corner, as
the design review read it, and CX1 is 3.9 to 4.9 pF with the network's own capacitance, above
the 2.8 pF counted earlier.

The bench at tt took 33.1 s of wall time and 71.8 s of CPU time (user and system, /usr/bin/time),
against 33.9 s and 34.5 s for `signoff sim signoff/atrpga.toml bw --corner tt`.

Model records
-------------

`make records` runs the model bench at every corner and then atrpga/records.py, which writes
build/records/hd3_levels.csv, noise_spectra.csv (10 kHz to 100 MHz, every code),
step_error_draws.csv and summary.txt. Every figure below is the model's, with parameters from
the block runs of `signoff sim signoff/atrpga.toml model --corner X`.

=========  ==========  ===========  ============================  ==================
corner     noise       HD3, c14     step error, 1000 draws (dB)   settling, c14
           nV/rtHz     0.4 Vppd     nominal, mean + 3 sigma, max  1 %, linear, ns
=========  ==========  ===========  ============================  ==================
tt         33.9        -44.4        0.040, 0.075, 0.083           56
ss_cold    30.8        -41.4        0.036, 0.070, 0.079           68
ss_hot     34.8        -36.0        0.079, 0.116, 0.122           68
ff_cold    34.2        -49.9        0.039, 0.074, 0.081           38
ff_hot     38.7        -39.0        0.052, 0.090, 0.107           56
=========  ==========  ===========  ============================  ==================

The noise agrees with the noise bench's figures (33.9 nV/rtHz at tt, 38.8 at ff_hot) because
the sinks' and op-amps' densities come from a .noise block run at code 14, 1 MHz; the op-amps
are taken as white, so the spectra below about 1 MHz omit their flicker noise. The step-error
draws vary every resistor path of both networks with the ratio sigma of the error budget
(0.05 dB at 3 sigma); the current arrays' mismatch moves offsets and not the gain, so it does not
enter them, and the finite loop gain comes from the block runs. No draw reached 0.25 dB.

Two figures of the records fail as model figures:

* HD3 at code 14 is 10 to 14 dB worse than the hd3 bench (-36.0 against -50.3 dBc at ss_hot).
  The model takes the closed-loop DC transfer and scales it by the fine stage's loop gain at DC
  and at 3 MHz; the transient at 1 MHz does not bear that out. The cause is not isolated.
* HD3 at code 0 comes out at -11 to +1 dBc at 0.2 to 0.4 Vppd at most corners, and nothing
  comparable was simulated. OTA_c's class-AB output holds its nMOS at its quiescent current
  below the 0.7 MHz corner of its gate coupling, so a DC transfer at code 0 (0.8 V of input for
  0.2 V out) runs it out of current, which a 1 MHz tone would not. The DC transfer does not
  represent code 0.

Saturation margin
-----------------

The saturation bench finds the operating point at codes 0 and 14 and reads VDS, VDSAT and the
drain current of every transistor of the IP from ngspice's device tables. A drawn cell is
simulated extracted, so its devices are named after the schematic devices on the same nets, and
a device whose terminals share one net is taken as a dummy. Switches and devices in triode are
listed in benches/triode.txt with their reasons, and an entry that matches nothing fails the
bench. The row judges the least VDS - VDSAT at 1.08, 1.2 and 1.32 V at every corner, because the
corners pair fast devices only with the high supply.

On the design as it stood (schematic OTA_f, rtoi and vref, drawn OTA_c and bank_c, `signoff sim
signoff/atrpga.toml saturation`), the least margins were:

===========  =======  ======================================================
corner       VDD, V   least margin, device
===========  =======  ======================================================
tt           1.2      +12.6 mV, OTA_f X2 sinks (xm15n)
tt           1.08     -24.8 mV, OTA_c vcn copy (xmb3)
ss_cold      1.08     -19.2 mV, OTA_c xmb3
ss_cold      1.32     +22.9 mV, OTA_c CMFB cascode (xm9c)
ss_hot       1.08     -18.7 mV, OTA_c xmb3
ff_cold      1.08     -34.5 mV, OTA_c xmb3
ff_hot       1.32     -1.8 mV, OTA_f X2 sinks
ff_hot       1.08     -33.3 mV, OTA_c xmb3; rtoi pair -13.9, vref pair -6.9, OTA_f X2 sinks -5.9
===========  =======  ======================================================

The pMOS pairs of the R-to-I converter and of the VDD/2 buffer leave saturation at fast devices
and 1.08 V, because their drains sit one nMOS VGS above ground while their sources sit one
pMOS VGS above vcmi, and at ff_hot the pMOS threshold falls further than the nMOS one. Their mirror
loads now run at L = 2 and twice the width (the same area, gm/ID 21 instead of 16 at tt), which
lowers VGS by about 50 mV. At ff_hot and 1.08 V the pairs keep +45.5 mV (rtoi) and +49.8 mV
(vref), and the VDD/2 buffer's loop gain rises from 18.5 to 31.3 dB because its pair no longer
sits in triode, with 84 degrees of margin at a 1.65 MHz crossing (the pm deck's reference loops
at code 14, ff_hot, 1.08 V, schematic). The R-to-I loop keeps 31.7 dB and 87 degrees.
Noise analysis, corrected
-------------------------

The noise bench at ff_hot (`signoff sim signoff/atrpga.toml noise --corner ff_hot`, OTA_c and
bank_c extracted, the circuit of commit 5a24afb) gives 38.75 nV/rtHz at +16 dB and 1 MHz, split
as follows (nV/rtHz, input-referred):

==============================  ======
contributor                     ff_hot
==============================  ======
X1 sinks and their resistors    31.8
OTA_c                           10.8
OTA_f                           10.6
X2 sinks and their resistors    9.8
source                          9.7
rnet_f                          5.9
Rfb1                            5.2
RA                              2.6
==============================  ======

The budget allows OTA_c 4 and stage 2 8 nV/rtHz. With those two at their budget and the sinks
as they are, the total would be 34.9, so OTA_c holds about seven times its noise power budget
and stage 2 (15.6) about four times. The X1 sinks alone do not set the floor, and the earlier
reading that the row is out of reach did not follow from these figures. The bench now also
lists each op-amp's own five largest devices, X sinks left out. At ff_hot OTA_c's are its pair
(3.94 each), its folding sinks (3.46 each) and a pMOS load (3.17), and OTA_f's are its pair
(4.04 each), its folding sinks (3.48 each) and a pMOS load (2.81).

`make floor` writes the page "Noise floor" from the model bench's runs at every corner (`make
records`, here run as `signoff sim signoff/atrpga.toml model --corner X --out build/records/X`
at commit e00cad2, circuit of 5a24afb) and the gm/ID tables. For each contributor it gives the
lowest figure that a change inside its own block reaches at its present current, with the
equation and the assumptions. Its conclusions, at ff_hot unless named:

* The X1 sinks' degeneration can grow by a factor of 1.62 if their output conductance is
  cancelled (bounded at ss_hot, where the device is left 2 UT). The sinks go from 31.8 to 28.1.
* Cancellation alone does most for OTA_c because it lowers OTA_c's noise gain. A noiseless
  -6 kOhm across X1p and X1n takes OTA_c from 10.9 to 6.0 in the model, as in the transistor
  experiment of the design review (R20), but the model's total falls only to 37.6 against that
  experiment's 36.4 (33.1 against 31.8 at tt). The difference is not traced.
* Inside the op-amps, a pair twice as wide and folding sinks degenerated down to their VDSAT at
  ss_hot lower OTA_c's gate-referred noise by only 0.5 dB (5.47 to 5.17 nV/rtHz) and OTA_f's by
  the same. Their pMOS loads, next in the lists above, are not in the floor.
* More degeneration of the X2 sinks raises OTA_f's noise gain by more than it saves, so its best
  factor is 1 (none added).
* With every lever at once the floor is 30.5 at tt, 27.8 at ss_cold, 31.1 at ss_hot, 30.9 at
  ff_cold and 34.8 at ff_hot. The row comes within reach at ff_hot only if the cancellation is
  noiseless and tracks the sinks to a quarter of their conductance over the corners.
* Rin1 cannot buy the rest: RA is only 0.2 kOhm of Rin1, so even with RA at zero ff_hot stays
  above 35 from the present design. A Rin2 that lowers the floor by 1 nV/rtHz costs 1.06 to
  1.48 mA, against 0.011 mA left at tt.

The model also prints the feedback factor's zero and the loop crossing at c = 4 beside its pole.
At the five corners the pole lies at 22.7 to 25.9 MHz and the zero at 66 to 120 MHz. The model's
crossing (loaded op-amp gain times beta) is 20.2 MHz at tt, 10.8 at ss_hot and 32.4 at ff_cold,
so the pole lies below the crossing only at ff_cold. The 28 to 32 MHz crossing given for c = 4
in the design review (R19) is not reproduced by the model, and the pm bench was not rerun to
settle it.
Output stages at the lowest code
--------------------------------

The hd3_low bench (benches/hd3_low.sp) drives code 0 (-12 dB) through the bench front for
0.4 Vppd differential at the output, at 100 kHz and at 1 MHz, and the rows hd3_low_100k and
hd3_low_1m hold each third harmonic to the specification's HD3 figure of -50 dBc at every corner.
Each tone is fitted over whole periods after the start has settled (2 to 12 us at 100 kHz with a
10 ns step, 2 to 4 us at 1 MHz with a 1 ns step); a fit from 5 to 25 us gave the same figures
within 0.05 dB.

Before the change (schematic, `signoff sim signoff/atrpga.toml hd3_low --schematic`, commit
087dfab), in dBc:

=========  =======  =======
corner     100 kHz  1 MHz
=========  =======  =======
tt         -36.9    -49.5
ss_cold    -46.5    -44.0
ss_hot     -25.8    -40.1
ff_cold    -38.7    -58.6
ff_hot     -25.7    -43.9
=========  =======  =======

At 100 kHz the distortion is OTA_c's (its output o1 carries -36.6 dBc at tt and -26.3 at
ff_hot). Below the corner of cacp and rbp its nMOS holds its quiescent current, so the pMOS
runs out of current at 0.1 Vp a side into Rfb1 and Rin2. At 1 MHz OTA_f, whose output sink is
class A, adds most of it (OTA_c alone gives -57.8 at tt).

Both op-amps now set the nMOS gate from a replica of the output pMOS. A replica of each output
pMOS (gate on ap) feeds an nMOS diode, whose mirror, twice as wide and degenerated by a
res_high_po, takes its current from the nMOS gate node. A pg copy feeds that node, and a small
replica of the output nMOS is its diode. The nMOS current therefore falls as the pMOS current
rises, at every frequency down to DC, and the quiescent current follows from the device ratios
and pg. The coupling capacitor is kept (and added in OTA_f), because above the diode's pole it
drives the nMOS gate with the pMOS gate's own swing, the most linear push-pull drive. No device
was added in the folding branch, so xm4's drain stays at ap.

The first cut (attempt 1 of 3, commit ed21c94) used a 1/16 replica of the nMOS with an
undegenerated mirror in OTA_c. The nMOS then switched off at the push peak and its gate fell to
0.12 V, which gave -50.5 dBc at 100 kHz but -31.9 at 1 MHz at tt (schematic). Degenerating the
mirror and shrinking the nMOS replica to 1/64, so that the capacitor takes over near 2 MHz,
brought OTA_c's own HD3 at 1 MHz to -77 dBc at tt in a scratch run.

Figures of the second version (schematic, `signoff sim ... --schematic`, commit ed21c94), dBc:

=========  =======  =======
corner     100 kHz  1 MHz
=========  =======  =======
tt         -72.7    -53.6
ss_cold    -54.0    -48.0
ss_hot     -62.9    -51.7
ff_hot     -53.9    -52.9
=========  =======  =======

ff_cold was not run. This version did not hold the other rows: supply_current at tt was
3.224 mA against 3.2 (otac 0.859 mA, up 8.9 uA, otaf 0.4066 mA, up 26 uA, idd bench), and
bw_min at ss_hot fell to 8.66 MHz at code 12, against 10.02 MHz for the unchanged design
(schematic, bw bench). With OTA_c's change alone bw_min at ss_hot is 10.14 MHz and bw_ratio
1.216 (1.221 unchanged), so the bandwidth was lost in OTA_f, and OTA_f is back at its class-A
sink. The settle bench at ff_hot, 1.08 V, with both op-amps changed gave settle_time 0.048 us,
settle_time_down 0.113 us, settle_cm 16.2 mV, settle_cm_down 17.2 mV and settle_pg 0.17 mV
(schematic), so the DC-coupled gate node leaves no tail after a code change.

OTA_f still needs class-AB control at a lower quiescent current, without the capacitor on ap,
before hd3_low_1m can hold, because its class-A sink limits HD3 at 1 MHz to about -50 dBc.
OTA_c's change costs 8.9 uA at tt, over the 5 uA allowed for this work, so its quiescent
current must also come down.
With OTA_c's change alone (commit 4a12440, schematic) hd3_low gives -59.1 dBc at 100 kHz and
-44.5 at 1 MHz at tt, and -59.4 and -39.4 at ss_cold. The 1 MHz figures are worse than the
unchanged design's (-49.5 and -44.0), so that row is open until OTA_f's output stage is class AB
as well, which gave -53.6 at tt with the first OTA_f version.
Cascode bias at fast devices and 1.08 V
---------------------------------------

Trace. With the landed design the gain bench found no operating point at ff_hot and 1.08 V:
under KLU the transient operating point stopped with a timestep too small at 13 of the 15
codes. The gain bench now uses the default solver. A scratch operating-point deck on the
default solver (schematic, ff_hot, 1.08 V, codes 0 and 14) showed the following in OTA_c:

* The vcn source xmb3 (a pg copy, W 20 L 2) at VDS 215 mV against VDSAT 231 mV (-15.5 mV).
  The gain bench gave -3.4 mV at ss_cold and -1.9 mV at ss_hot for it.
* The folding sinks xm3p/xm3n at VDS 218 mV against VDSAT 216 mV (+2.0 mV at code 0,
  +0.5 mV at code 14), their output resistance 4.9 kOhm against 9.1 kOhm at 1.32 V (OTA_c's
  open-loop bench, code 0). The folding level is Iu Rcn, a fixed fraction of VDD, while the
  sinks' VDSAT is highest at ff_hot (0.22 V, as at ss_hot).
* The pair (+100 mV), the cascodes xm4 (+494 mV), the loads xm5 (+100 mV) and the output
  pMOS xm7 (+480 mV) kept their margins.

OTA_c's open-loop bench at ff_hot, code 0, gave a loop gain of 42.3 at 1.08 V against 73.4 at
1.32 V (first stage 138 against 160). The function bench at ff_hot and 1.08 V gave 2.08 dB
(code 0 at -14.08 dB, 2.03 dB below nominal). OTA_f's X2 sinks xm15p/xm15n sat at VDS 73 mV
against VDSAT 77 mV there.

Fix. vcn now comes from a replica of the folding sink in series with a replica of the cascode.
The sink replica xm3r (nfet_01v8, L 4, gate on vbn, with xr3r for the degeneration) carries
2 Iu, the cascode replica's and the input-CMFB replica's, at 1.5 times the diode's width per
current, so it sits in its linear region and its drain follows the sinks' VDSAT and
degeneration drop over the corners. The resistor xrm above it adds the sinks' margin, and the
cascode replica xmb4 at the cascodes' density puts rcn, where xmrep's drain stays, at the
folding-node level. xm3r is meant to be in its linear region and shows a negative margin
(about -70 to -87 mV) in the headroom lines, so a saturation check must leave it out by name.
The source xmb3 is fed from its own pMOS diode xmb10 at an eighth of the pg density (VDSAT
0.07 to 0.11 V), which an nMOS copy xmb9 from vbn biases at Iu/8. A first cut with xm3r at
1.12 times the diode's width slid into saturation at ff_hot, 1.32 V, and lifted the folding
nodes to 0.53 V, leaving the pair 80 mV short of saturation (attempt 1 of 3). OTA_f's vcn
source keeps at least 5 mV of margin at every corner at 1.08 V and was left as it is. Each X2
sink of OTA_f is now W 600 um over a shorter resistor (about 26 mV), for a VDSAT below its VDS
at every corner.

Figures at commit 0ef56d3 (xrm of 15 um), all schematic, `signoff sim signoff/atrpga.toml
BENCH --corner CORNER --schematic`:

========================  ==========================  ===========================
figure                    before                      after
========================  ==========================  ===========================
function, ff_hot 1.08 V   2.08 dB                     1.75 dB
step error, ff_hot 1.08   no operating point          0.181 dB
step error, x_ff_hot_low  0.393 dB (extracted)        0.181 dB
step error, ss_hot        0.136 dB                    0.081 dB
OTA_c vcn source margin   -15.5 mV (ff_hot 1.08 V)    +65 mV (ff_hot 1.08 V)
OTA_c sink margin         +0.5 mV (ff_hot 1.08 V)     +35 to +84 mV, every corner
OTA_f X2 sink margin      -4.6 mV (ff_hot 1.08 V)     +8 mV (ff_hot 1.08 V), +17 mV
========================  ==========================  ===========================

The function row at 1.08 V gave 1.36 dB at ss_cold, 1.62 dB at ss_hot and 1.75 dB at ff_hot,
and the step error at 1.08 V 0.046 to 0.181 dB at every corner. settle at ff_hot and 1.08 V
gave 0.071 us up and 0.492 us down, with 17.7 mV of common-mode excursion, and startup 5.71 us
at ss_cold and 2.70 us at ff_hot.

Four figures are worse at that commit (attempt 2 of 3). OTA_c's loop gain at ff_hot (core
bench) fell to 56.8 against the row's 60 and 73.4 before, because the higher folding level at
1.32 V leaves the pair only 37 mV of margin. Noise at ff_hot rose from 38.60 to 38.99 nV/rtHz,
the supply current at tt from 3.1761 to 3.1917 mA, and bw_ratio from 1.221 to 1.272 at ss_hot
and from 1.213 to 1.270 at ff_hot, although bw_min at ss_hot rose from 10.02 to 10.71 MHz.

The margin resistor xrm sets the folding level, and with it the trade between the pair at
ff_hot and 1.32 V and the sinks at 1.08 V (attempt 3 of 3). Its drop follows Iu, so the level
rises with VDD. Schematic runs at ff_hot:

=========  ===================  =======================  ===========  ==============  ========
xrm        ota_c_loop_gain      step error, 1.08 V       noise        supply at tt    sinks,
                                                         (nV/rtHz)    (mA)            ss_hot
=========  ===================  =======================  ===========  ==============  ========
15 um      56.8                 0.181 dB                 38.99        3.1917          +35 mV
13 um      63.1                 0.216 dB                 38.80        3.1827          not run
10 um      70.4                 0.336 dB                 38.61        3.1636          +9 mV
landed     73.4                 no operating point       38.60        3.1761          +16 mV
=========  ===================  =======================  ===========  ==============  ========

13 um is kept (commit 4ab0da9): both rows are met and noise rises by 0.2 nV/rtHz, but the
supply current at tt is 6.6 uA above the landed design's, and at 13 um only the ff_hot runs
above were made. At 13 um and ff_hot the pair keeps 52 mV at 1.32 V and 68 mV at 1.08 V, and
the folding sinks 68 and 35 mV (gain bench, code 14). A margin that does not scale with VDD,
for example from a denser cascode replica, with xmrep held at the folding level on its own
node, is the next thing to try.

OTA_c redrawn, and the merged op-amp
------------------------------------

OTA_c carries both changes: the cascode bias from the folding-sink replica ("Cascode bias at
fast devices and 1.08 V") and the class-AB control to DC ("Output stages at the lowest code").
With both, the idd bench gave 3.203 mA at tt (schematic), over the 3.2 mA row, because the
bias cost 6.6 uA and the class-AB control 8.9 uA. The control's pg copy went from 7.5 to 7 um,
which sets the output quiescent current near 8 Iu instead of 8.5, and the idd bench then gave
3.184 mA (OTA_c 0.844 mA against 0.850 before both changes, OTA_f 0.3805, rtoi 0.0440).

The layout script draws the new devices in two more rows (the class-AB control and the bias
replica), the 40-finger cascode-bias source, and the new resistors (rb with xrb9 as eight
segments, the margin resistor, the replica's degeneration, the mirror's degeneration); the
AC-coupling resistors, vbo's bias and xrcn are gone. `signoff run signoff/atrpga_core.toml
--only drc,lvs` gave zero DRC errors in both decks and an LVS match for both cells. With the
redrawn OTA_c extracted the X rows read, per corner run of `signoff sim`: bw_min 11.24 MHz at
ss_hot (10.4 before), bw_ratio 1.291 at ss_hot and 1.337 at ff_hot (1.30 before, limit 1.35),
ota_c_loop_gain 144.7 at ff_hot, and phase margin 55.5 degrees at ff_cold, coarse signal loop
at codes 6 to 8 (58.2 before, limit 55). The lower output quiescent current and the class-AB
control's gate node both move OTA_c's second pole down, so codes 6 to 8, where the coarse loop
crosses near 54 MHz, now hold the least margin.

Operating points at 1.08 V without KLU
--------------------------------------

With the replica-biased op-amps the transient operating point at 1.08 V failed with KLU in the
gain bench at ff_hot (13 of 15 codes), the bw bench at ss_cold, the saturation bench at ff_hot,
and the settle bench's initial point at ss_cold and at every crossing. The same decks on the
default solver converge and give their figures (bw at ss_cold: 15.1 MHz, ratio 1.244; settle at
ss_cold, 1.08 V: 0.097 us, down 0.128 us). The clean-clone run of 3a26c4c then stopped the startup
bench's transient at EN's fall (25 us, timestep too small) at three corners with KLU; at tt the
default solver gives 3.41 us and 0.10 uA with EN low. Every bench of the IP now runs on the
default solver but idd (tt, 1.2 V); the drawn core's benches keep KLU.

Class-AB control of OTA_f without the coupling capacitor
--------------------------------------------------------

This is attempt 3 of 3 at the low-code HD3 rows. OTA_f's output nMOS takes its gate from a
DC replica control like OTA_c's, with no capacitor on ap and an, because the 0.29 pF of the first
version cost bw_min at ss_hot. A 1/27 replica of each output pMOS (W 5, L 0.5) feeds a diode
(W 1), whose mirror (W 3, degenerated by 5 um of res_high_po at W 0.35) takes its current from the
nMOS gate node. A pg copy (W 8, L 2, about 0.4 Iu) feeds that node, and a 1/12 replica of the
output nMOS (W 1) is its diode. The output nMOS keeps W 12 and the pMOS W 134. In an operating
point at tt the output stage carries 27.1 uA a side (about 2.4 Iu, against 37.5 uA for the
class-A sink), which pays for the control. The light degeneration and the wider mirror let the
nMOS take a larger share of the signal current. With a doubled mirror over 20 um, and a W 7 feed,
the quiescent current was 37.5 uA, idd_otaf_ma 0.3881 mA and hd3_c0_1m -47.7 dBc at ss_cold.

This netlist is not committed. Its schematic figures (hd3_low, idd and bw benches, commit
406d5fa with the OTA_f above) are in dBc:

=========  =======  =======
corner     100 kHz  1 MHz
=========  =======  =======
tt         -72.1    -53.9
ss_cold    -55.7    -48.9
ss_hot     -65.5    -51.2
ff_cold    -70.9    -60.7
ff_hot     -51.6    -51.2
=========  =======  =======

idd_otaf_ma at tt is 0.3742 mA (0.3805 class A) and supply_current 3.1967 mA. At ff_hot and
1.08 V the settle bench gave settle_time 0.059 us and settle_time_down 0.104 us, and the
saturation bench left OTA_f 5.3 mV (xmb3, unchanged bias), 14.1 mV at ss_cold. Noise at ff_hot
was 38.78 nV/rtHz against 38.77 for the class-A stage, and the hd3 bench (+16 dB) gave -67.0 dBc
at ss_hot against -51.1.

hd3_low_1m is still missed at ss_cold. OTA_c's own output o1 carries -53.3 dBc at 1 MHz at
ss_cold (a scratch deck with the 1 MHz tone alone), so OTA_f must add far less than that for the
row to hold. That scratch
deck gave -51.7 dBc at the output for the same netlist, 2.8 dB better than the bench, which runs
the 100 kHz tone first, so scratch figures at ss_cold cannot stand in for the bench.

The bandwidth at ss_hot rose at every code, more at the middle codes than at codes 12 to 14, which
OTA_c limits. bw_min rose from 10.88 to 11.12 MHz and bw_ratio from 1.262 to 1.316 (limit 1.35).
A larger Miller capacitor or zero resistor lowers every code together (bw bench, ss_hot):

=========================  ===========  =========
Miller C, zero R           bw_min MHz   bw_ratio
=========================  ===========  =========
class A (landed)           10.88        1.262
23 um, l=6                 11.12        1.316
23 um, l=7                 10.73        1.304
23 um, l=5                 11.56        1.329
24 um, l=6                 10.32        1.286
25 um, l=6                 9.58         1.231
26 um, l=5                 9.29         1.201
=========================  ===========  =========

No size holds both bw_min and the landed bw_ratio, so OTA_f stays class A. The next step is to
slow the middle codes without touching codes 12 to 14, and to find what sets OTA_f's share of the
HD3 at ss_cold, which a wider feed (W 8 with a doubled mirror) did not lower in the scratch deck.

Corner crossings with the new op-amps
-------------------------------------

`make crossings` on the merged design (OTA_c and bank_c extracted, OTA_f class A), with the
settle runs repeated on the default solver after KLU failed their initial point:

==============  ============  =============================================  ============
crossing        step error    settle, up / down, us; CM up / down, mV         startup, us
==============  ============  =============================================  ============
x_ss_cold       0.025         0.098 / 0.118; 24.0 / 39.6                     4.91
x_ff_hot_low    0.128         0.056 / 0.083; 17.0 / 23.0                     3.39
x_ss_rc_low     0.032         0.102 / 0.141; 30.5 / 50.45 (missed)           fails
x_ff_rc_high    0.071, 0.109  0.165 / 0.139; 24.4 / 18.8                     3.50
==============  ============  =============================================  ============

The step error at fast devices, 70 C and 1.08 V with low passives, 0.393 dB before, is now
0.128 dB, so the cascode bias that follows the folding sinks' VDSAT removed its cause. At slow
devices with low passives OTA_c's output common mode settles 49 mV below VDD/2 after the supply
ramp, which fails the startup bench's band and takes settle_cm_down to 50.45 mV. The schematic
meets that startup run (4.17 us, and the same with either op-amp change alone), so the drawn
OTA_c is involved. At that crossing the output CMFB's sense branch carries only 2.6 uA, because
its sense device sits in weak inversion at VDD/2, and the fold devices 3.1 uA, so the loop has
little authority over the folding error. This is not traced further and stays on the pending
list.

Whole run after the design repairs
----------------------------------

The clean-clone `.ci/run` of d78341d passed (rc 0) in 35 min 19 s wall and 252 CPU-minutes on
8 cores (spec check 1852 s, the IP's faults 215 s). `signoff run signoff/atrpga.toml` ended
SIGNOFF OPEN with noise, noise_stage2, hd3_low_100k and hd3_low_1m failing, all on the pending
list, and `signoff/atrpga_core.toml` ended SIGNOFF PASS. The run before it, of 3a26c4c, took 28
min 28 s and 194 CPU-minutes and failed on the startup bench's KLU stop at EN's fall. The CI time
is over its 30 minutes: the default solver in place of KLU, the 15 saturation runs, the hd3_low
runs and the 1.08 V rows added about 60 % of CPU time to the run of 88e3ca3 (95 CPU-minutes),
and the load reached 20 on 8 cores. It stays on the pending list.

Cascode-bias resistor of the drawn OTA_c
----------------------------------------

At the crossing x_ss_rc_low (slow devices, 0 C, 1.08 V, low passives) the extracted OTA_c held
its output common mode at 0.491 V after the supply ramp, outside the startup band, and
settle_cm_down read 50.45 mV. An operating point of the startup deck at full supply ends at the
same level, so no loop was settling slowly. Compared device by device, the extracted and
schematic netlists have the same sizes and connections, and only the CMFB branch carries
different currents (xm9 2.18 uA extracted against 3.67 uA). The cause is xrb9, which the layout
draws as eight strips of 18 um while the schematic held one piece of 144 um. The kit's
res_high_po adds a contact head to every strip, so the drawn resistor was about 6 % higher
(41.6 against 39.2 kOhm). The cascode-bias branch then carried 2 % less current, vcn and the
folding nodes sat 6 mV lower, and the folding sinks lost 1.3 uA, which the output CMFB (about
3 uA a side at that corner, its sense devices in weak inversion) cannot take up.

xrb9 is now eight strips of 17 um in both the layout and the schematic, within 0.2 % of the old
value. Extracted, at commit f2eb46a:

==============================  ======================  ======================
run                             before                  after
==============================  ======================  ======================
startup, x_ss_rc_low            o1 at 0.4915 V, missed  4.18 us, o1 at 0.5063 V
settle_cm_down, x_ss_rc_low     50.45 mV, missed        49.41 mV
startup, five corners           3.41 us at tt           2.39 to 5.70 us
bw_ratio, ff_hot                1.337                   1.3456
bw_min, ss_hot                  11.24 MHz               11.31 MHz
ota_c_loop_gain, ff_hot         144.7                   136.7
idd at tt                       3.180 mA                3.1836 mA
phase margin, ff_cold           55.5 deg                55.86 deg
==============================  ======================  ======================

The margins are thin. Over the passive corners the output CMFB's small authority still spreads
o1's common mode from 0.506 V (x_ss_rc_low) to 0.564 V (ss_cold), inside the band of 80 mV. A
CMFB whose pull current tracks Iu instead of the threshold at VDD/2 would remove that spread,
at the cost of rerunning the CMFB loop's margin, settling, noise and supply current.

Run time of the benches, again
------------------------------

One run of each bench at tt on this machine (`signoff sim signoff/atrpga.toml BENCH --corner tt`,
OTA_c and bank_c extracted, /usr/bin/time, main at f2be947) gave these CPU times, each bench's
runs at 1.2 V and, where a row asks for it, 1.08 V:

===========  =============  ==============================================================
bench        CPU seconds    what costs
===========  =============  ==============================================================
pm           556            120 operating points, one for each AC run
function     337            two transients of 22.55 us held to 5 ns steps
settle       213            9 us at 1 ns steps (1.08 V)
gain         212            15 operating points at each of two supplies
startup      176            60 us at 10 ns steps
model        158            the bw deck again and the block runs
hd3_low      118 to 147     two operating points and two transients (ff_hot)
hd3          112            one transient
bw           104            15 operating points with their sweeps
idd          77             15 operating points
saturation   67             two operating points with their device listings (1.2 V)
noise        37
===========  =============  ==============================================================

The steps of three transients were set by a fixed maximum, not by their truncation error. The
function bench now steps at 10 ns (a hundred steps a period of the 1 MHz tone): at tt its two
runs took 147 CPU seconds instead of 337, every code's gain moved by 0.002 dB and the row's
figure went from 0.2525 to 0.2503 dB. The startup bench steps at 20 ns: 82 s instead of 176,
startup 3.417 against 3.410 us and idd_off 0.106 against 0.105 uA. The 1 MHz tone of the
hd3_low bench steps at 2 ns, and its figure at tt moved from -43.237 to -43.234 dBc. The settle
bench stays at 1 ns, because at 2 ns the common-mode excursion of the +16 to -12 dB change read
29.4 instead of 24.0 mV (tt, 1.08 V). The lvyield bench reads the gain from a 1 mV step in its
own transient instead of an AC run, which found the operating point a second time; two samples
at ss_cold took 48.8 CPU seconds instead of 63.5, with the gain equal to 0.0002 dB and the
offset to 0.0001 mV.

The decks of operating points and AC runs alone (gain, bw, pm, saturation) use KLU at 1.2 and
1.32 V (benches/op_low_vdd.spi). The gain bench's run at tt then took 34 CPU seconds instead of
49, with every code's gain equal to 2e-10 dB, and the pm bench at tt, in two parts, 289 instead
of 363 CPU seconds. KLU is kept out of the transients and of .noise: at 1.32 V it stopped the
function bench's transient at the first code change (ff_hot) and the hd3_low bench's at its
initial point (tt). At 1.08 V every bench stays on the default solver.

The ss corners run at 1.08 V, so the function and step error rows at 1.08 V would run the same
deck a second time there; function_low_vdd and step_error_low_vdd are judged at tt, ff_cold and
ff_hot, and the function and step error rows judge the ss corners with the same limits.

The pm bench's operating points were also tried from nodesets written from each code's own
point (scratch decks at tt, code 0). Newton then converged in 49 iterations with every margin
equal to 1e-9 degree, but each operating point took 19.7 s instead of 2.3 s, because ngspice
clears a row over all 7077 equations for every nodeset in each iteration; a single nodeset file
for all codes sent 24 of 25 AC runs back to gmin stepping, KLU refuses nodesets, and an
S-parameter analysis with 16 ports did not finish its sweep within 5 minutes. None of these was
kept. Shortening the 20 us transient that finds the operating point at 1.08 V saved 6 % at 10 us
and 15 % at 5 us (gain bench, ss_cold) but moved the gains by up to 0.014 dB, so it stays.

Class-AB output stages at the lowest code, attempt 4
----------------------------------------------------

A trace of the hd3_low bench at ff_hot, 100 kHz, put the distortion in stage 2: OTA_c's output
o1 carried -57.6 dBc and the output -41.8 dBc, while OTA_f's inputs x2 swung 2.3 mV with a large
third harmonic, from the class-A sink and the low second-stage gain into about 6.8 kOhm at code
0. At ss_cold, 1 MHz, o1 itself carried -46.0 dBc (extracted; -48.1 with the schematic OTA_c).
Each op-amp was then reworked on its own branch, from the same bench at one corner at a time.

OTA_f keeps the DC replica control of attempt 3, with a wider mirror (W 4, degenerated by 3 um of
res_high_po at W 0.35), an 18:1 nMOS diode ratio, a W 10 pg feed and the output nMOS at W 18.
That sets the quiescent current near 2.8 Iu. Coupling capacitors of 30 by 30 um from ap and an to
the nMOS gates drive them with the pMOS gate's own swing above a few MHz. Without them
(attempt 3, extracted) bw_ratio at ss_hot read 1.38; a 1 pF capacitor from the gate node to vss
instead gave bw_ratio 1.25 but only 48.7 degrees in the fine signal loop at ff_cold, because the
control's pole and zero then sat below the crossing. With the coupling the fine loops keep 64.6
and 60.4 degrees at ff_cold. OTA_f costs 0.3917 mA at tt against 0.3805 for the class-A stage.

In OTA_c the DC replica path and the coupling capacitor handed over near 2 MHz, so at 1 MHz the
nMOS gate lagged ap by 22 degrees, and the replica path, with a gain of about 1.8 against the
capacitor's 0.8, nearly cut the output nMOS off at the push peak (4.5 uA, ss_cold). The control
now sits on its own nodes (gq8p, gq8n) and reaches each nMOS gate through about 50 kOhm of
res_high_po (xrgp, xrgn), which carries no DC current, and the coupling grows to two 27 um
plates a side (the kit draws no MIM above 30 um). The handover moves well below 1 MHz, and the
nMOS keeps over 11 uA at the push peak. A third plate reached -55.6 dBc at o1 (ss_cold) but
left the coarse loop 54.8 degrees at ff_cold. Without the replica path's gain at 3 to 10 MHz
codes 0 to 2 at ff_hot are 1 % slower; with OTA_c changed alone that took bw_ratio at ff_hot to
1.3598 unless the pg feed grew to 7.25 um, at 9.65 uA. With that feed and OTA_f class A, o1
carried -53.4 dBc at ss_cold and -57.6 to -66.7 dBc at the other corners (commit f64c9b3,
extracted). With OTA_f's class-AB stage the feed stays at 7 um.

The two together (commit e773cd1, OTA_c and bank_c extracted, `signoff sim` of each bench at
each corner named):

=====================================  ==========================================================
figure                                 result
=====================================  ==========================================================
hd3_low_100k, dBc                      -61.8 tt, -50.3 ss_cold, -61.6 ss_hot, -72.8 ff_cold,
                                       -57.8 ff_hot
hd3_low_1m, dBc                        -68.9 tt, -55.7 ss_cold, -60.2 ss_hot, -81.3 ff_cold,
                                       -60.3 ff_hot
bw_min, bw_ratio                       11.63 MHz and 1.312 at ss_hot, 15.44 and 1.247 at
                                       ss_cold, 18.42 and 1.336 at ff_hot
phase margin, ff_cold                  56.1 degrees
supply current, tt                     3.1947 mA
saturation                             3.05 mV at ff_hot, 1.32 V; 13.7 mV at ss_cold, 1.08 V
settle at ss_cold, 1.08 V              0.141 us up, 0.370 us down, 27.9 mV down, pg 1.47 mV
=====================================  ==========================================================

hd3_low_100k at ss_cold keeps 0.3 dB. With OTA_f's stage on the landed OTA_c it read -52.1 dBc
there, and with OTA_f's stage and OTA_c's version of three plates and a 7.25 um feed -52.1 as
well, so the version kept loses about 2 dB at 100 kHz at that corner; the cause is not traced. At ss_cold, 1 MHz, OTA_f's
own third harmonic partly cancels OTA_c's (o1 about -53 dBc, output -55.7).

`make crossings` on the same commit met every row at every crossing. At x_ss_rc_low the
step error is 0.045 dB, settling 0.088 and 0.235 us with 20.8 and 35.1 mV of common-mode
excursion, and startup 4.25 us; at x_ff_hot_low the step error is 0.079 dB.

Startup operating point
-----------------------

With OTA_f's class-AB control the startup bench's operating point, found by source stepping
alone, failed at ss_cold (pg at -0.05 V), although its transient started normally. The
operating point found as in the AC benches, a transient at 1.08 V, landed on the unbiased state
(1.3 uA) while the sources carried their ramps, and found the biased one (2.453 mA, pg 0.318 V)
with the sources at their DC values. The bench now finds the operating point with DC sources
and gives them their ramps with alter before the transient: startup 5.77 us at ss_cold, 3.41 us
at tt and 2.91 us at ff_hot (integration branch of the two op-amps, extracted).

Whole run with both class-AB stages, and its three failures
-----------------------------------------------------------

The clean-clone `.ci/run` of 938cd19 took 25 min 52 s wall and 170 CPU-minutes (user plus
system) on 8 cores, against 35 min 19 s and 252 CPU-minutes for d78341d, and failed on three
things that no single-corner run before it had shown:

* The drawn core's benches (signoff/atrpga_core.toml) found their operating point by Newton
  and source stepping alone. With the class-AB op-amps both fell through to ngspice's
  transient fallback: ota_c_loop_gain read 4.1 at ss_cold, where the fallback cannot settle
  the 1 GH loop break, and bank_group_error 1.45 % at ff_cold. With gmin stepping allowed
  after Newton they read 136.3 (least, ff_hot) and 0.16 % at most, and the fallback is no
  longer used. A first try with the IP benches' transient operating point at 1.08 V gave
  5.9 and 6.49 % (ss_hot), for the same reason.
* phase_margin at ss_cold: the fine stage's output CM loop kept 54.6 degrees at the fine code 0
  (crossing 3.05 MHz), because OTA_f's coupling capacitors load ap and an. Scratch runs of the
  pm deck at ss_cold, code 0, gave 56.0 degrees with the sense capacitors at 9 um, 57.5 at 11 um
  and 55.2 with the nulling resistor at l = 7. The sense capacitors are now 11 um; the pm bench
  then gave 57.5 degrees at ss_cold, 63.9 at ss_hot and 66.2 at ff_hot (signoff sim,
  extracted).
* model_bw at tt: the model found no op-amp fit within 2 %, because the fine op-amp's class-AB
  control adds a pole-zero pair (5 zeros and 6 poles fitted to 0.1 % with a right-half-plane
  pole, 2.2 % without it). The fit may now take six zeros and seven poles; the model bench at
  tt then gave model_bw 3.78 %.

Whole run after the class-AB stages
-----------------------------------

The clean-clone `.ci/run` of b6a6f50 passed (rc 0) in 25 min 19 s wall and 169 CPU-minutes on
8 cores (spec check 1263 s, the IP's faults 204 s). `signoff run signoff/atrpga.toml` ended
SIGNOFF OPEN with noise (38.9 nV/rtHz at ff_hot) and noise_stage2 (15.3 at ff_hot) failing,
both on the pending list, and `signoff run signoff/atrpga_core.toml` ended SIGNOFF PASS
(ota_c_loop_gain 136.3 at ff_hot, bank_group_error 0.16 % at most). In that run hd3_low_100k
is -50.3 dBc at ss_cold and -57.8 to -72.8 elsewhere, hd3_low_1m -55.7 to -81.3, bw_ratio
1.338 at ff_hot, bw_min 11.74 MHz at ss_hot, phase_margin 56.1 degrees at ff_cold, the least
saturation margin 1.7 mV (OTA_c's X1 sink xm15p, ff_hot, 1.2 V) and supply_current 3.195 mA.
The CI time is within its 30 minutes again, so it left the pending list.
`make crossings` on this circuit (commit 85b09d3, documents only after b6a6f50) met all 44 rows
at the four crossings; at x_ss_rc_low settle_cm_down is 34.7 mV and startup 4.25 us.

The model records and the noise floor were made from that run's model bench at each corner
(`python3 -m atrpga.records` and `python3 -m atrpga.floor` on copies of its run folders). The
model's HD3 at 0.4 Vppd reads -61.3 to -97.7 dBc at code 14 and -26.8 to -45.0 dBc at code 0,
against the transistors' -65.6 (hd3, ss_hot) and -50.3 to -81.3 (hd3_low), so model_hd3 stays
on the pending list. The floor of every contributor at ff_hot is 34.97 nV/rtHz, with the same
assumptions as before.

Bandwidth at fast devices against high passives
-----------------------------------------------

`make crossings` now runs the bw bench as well. At x_ff_rc_high (ff, 1.32 V, 70 C, res and cap
high) bw_min was 8.98 MHz at code 14, under the 10 MHz row, with OTA_c and bank_c extracted.
Cause: at fast devices and 70 C OTA_c's input pair has VDS 0.14 V and gm/gds about 5, so at the
folding node its own conductance took about half the signal current from the 4 Iu cascode
(the cascode's gm 0.64 mS against the pair's gds of 0.50 mS); the bias currents and the MIM capacitors at their high
corners add to it. At ss, 1.08 V, 70 C the same split is about 0.68.

Changes:

* OTA_c's tail from 32 to 28 pg units and its pMOS loads from 4 to 6 Iu, so the supply current
  stays; cascodes 6 Iu on 34 um; the cascode replica xmb4 at two thirds of their density, which
  sets the folding nodes about 15 mV lower (an estimate); xm9c at the cascodes' density.
* The loads at L = 2 and W 960 um: 1440 um at L = 3 put more drawn capacitance on ap and an;
  with the same shunt bw_ratio at ff_hot was 1.326 there against 1.288 at L = 2 (scratch run of
  the bw deck with the shunt cut to 24 units, and the bw bench, both extracted).
* A 24-unit (32.4k) differential shunt from x1p to x1n in the coarse network, which lowers beta
  most at the high codes and brings codes 9 to 11 down toward codes 0 to 2 at the fast corners.

The tail change left OTA_c's input common-mode replica (1 Iu on 68.75 um) at 1.14 times the pair's
current density, so X1's common mode sits a few mV above VDD/10 (an estimate; the source's DC
current fell from 0.356 to 0.349 mA at tt, idd bench). Every row holds with it, and the replica
was not redrawn. The model's step-error records (run of 185386b) put the finite loop gain's share at 0.027 to
0.050 dB (0.011 to 0.022 before), from the lower coarse loop gain; its worst step, mean plus 3
sigma, is 0.101 dB at ff_hot (0.075 before).

OTA_c is redrawn (DRC 0, LVS match). The clean-clone `.ci/run` of 87bfdc6 passed (rc 0) in 34 min
56 s wall and 192 CPU-minutes, with scratch simulations sharing the 8 cores for most of it (spec
check 1733 s, the IP's faults 309 s); `signoff run signoff/atrpga.toml` ended SIGNOFF OPEN with
noise and noise_stage2 failing, both pending, and signoff/atrpga_core.toml SIGNOFF PASS. In that
run (OTA_c and bank_c extracted) bw_min is 11.82 MHz at ss_hot, bw_ratio 1.288 at ff_hot,
phase_margin 57.6 degrees at ss_cold and 60.8 at ff_cold (56.1 before), supply_current 3.181 mA
at tt, the least saturation margin 6.7 mV (ff_cold, 1.08 V), noise 38.98 nV/rtHz at ff_hot
(38.88 before), hd3_low_100k -53.2 dBc at ff_hot and hd3_low_1m -55.9 dBc at ss_cold, step error
at 1.08 V 0.136 dB at ff_hot (0.077 before), ota_c_loop_gain 103.5 at ff_hot (136.3 before) and
model_bw 4.27 %.

`make crossings` on 87bfdc6 (gain, bw, settle and startup at the five crossings of
crossings/atrpga_crossings.toml, OTA_c and bank_c extracted) met 64 of 65 rows. At x_ff_rc_high
bw_min is 10.57 MHz (ratio 1.193). The one miss is the fifth crossing, added with this change:
ff, 1.08 V, 70 C with high passives (x_ff_rc_high_low) gives bw_min 8.37 MHz (6.94 on the
circuit before), because the bias currents follow VDD/10 over a res_high_po unit and are least
there. It is on the pending list, not yet mended.

Fine output CM loop at slow devices against low passives
--------------------------------------------------------

`make crossings` now runs the pm bench as well. At x_ss_rc_low (ss, 1.08 V, 0 C, res and cap low)
the fine stage's output common-mode loop kept 50.3 degrees at fine code 0 (crossing 3.69 MHz),
51.8 and 53.1 at fine codes 1 and 2, under the 55 of phase_margin (pm bench on 87bfdc6, OTA_c
and bank_c extracted); at ss_cold the same loop kept 57.6.

Cause, from scratch runs of the pm deck at that crossing, fine code 0: the loop's phase sits
near -130 degrees from 2 to 10 MHz, and three lags add at its crossing. By the device ratios the
class-AB control moves the output nMOS current at DC by about 2.3 times the pMOS current's
change, while above a few MHz the coupling capacitor gives the nMOS gate about 0.96 of ap's
swing, so the output stage's transconductance falls across a pole and zero near the crossing
(without the coupling capacitors the loop kept 59.4 degrees). The slow CM path, an integrator,
still lags at 3.7 MHz (a lag capacitor twice as large gave 56.5 degrees). The slow pair's 20 um2
of gate on scm divides the sensed common mode against the sense capacitors and adds its own lag
(the pair at W 5 alone gave 56.2). The low passives raise the bias
currents, so the crossing moves from 3.0 MHz (ss_cold) to 3.7 MHz, while these lags stay.

Tried in the same scratch runs and not kept (fine output CM loop at code 0 unless stated):

* The class-AB mirror at W 1.5 with a 5.6 um feed, which keeps the quiescent current: 59.5
  degrees, but bw_min at ss_hot fell to 10.22 MHz (11.82), and W 2 with a 6.5 um feed gave 56.6
  and 10.65 MHz (bw bench).
* No coupling capacitors: 59.4 degrees, but bw_ratio 1.43 at ff_hot (bw bench).
* 50k between the control and the nMOS gate, as in OTA_c: 50.2 degrees.
* Sense capacitors of 20 um with the trim resistors doubled: 59.1 degrees, but the fine signal
  loop fell to 54.0.
* The slow pair's tail at a quarter (L 2) with the pair at W 5: 60.5 degrees, but startup 9.39 us
  at ss_cold (startup bench).
* The slow pair at W 5, L 1 or W 10, L 0.5 with the trims below: 59.1 and 58.4 degrees, but the
  slow tail fell 23 and 12 mV into triode at ss_cold, 1.08 V (saturation bench).
* Trim sources at four times the width over four times the resistance: 58.7 degrees, and the fine
  signal loop 54.9 from their drain capacitance on fp and fn.

Change (attempt 1 of 3, which meets the row): the trim sources at twice the width (64 um) over
twice the source resistance (about 20k), which halves the slow path's gain and keeps its current
range and the tail's slew; the slow pair at W 20, L 0.5, half its gate area on scm at the same
W/L, so the tail keeps its VDS; the sense resistors at about 70k a side, which moves the sense
network's pole and zero above the crossing (an estimate). The scratch runs gave 56.4 degrees without the
sense resistor change and 58.1 with it.

The clean-clone `.ci/run` of 185386b passed (rc 0) in 29 min 18 s wall and 194 CPU-minutes on 8
cores (spec check 1396 s, the IP's faults 296 s): `signoff run signoff/atrpga.toml` ended SIGNOFF
OPEN with noise and noise_stage2 failing, both pending, and signoff/atrpga_core.toml SIGNOFF PASS.
In that run (OTA_c and bank_c extracted, OTA_f schematic) phase_margin is 63.1 degrees at ss_cold
(57.6 before) and 60.8 at ff_cold, the least; startup 6.19 us at ss_cold (5.77 before), from the
slower settling of the slow CM path; the least saturation margin 6.5 mV, the slow path's tail
xmct at ss_cold and 1.08 V (13.7 mV before); noise 38.97 nV/rtHz at ff_hot (38.98 before);
supply_current 3.182 mA; bw_min 11.79 MHz at ss_hot, bw_ratio 1.285 at ff_hot; hd3 -64.4 dBc at
ss_cold (-65.5 before); hd3_low_100k -53.2 dBc at ff_hot and hd3_low_1m -56.7 at ss_hot.

`make crossings` on 185386b (gain, bw, settle, startup and pm at the five crossings, OTA_c and
bank_c extracted) met 69 of 70 rows. At x_ss_rc_low phase_margin is 55.5 degrees, the fine
signal loop at code 2 (55.4 on 87bfdc6); the fine output CM loop keeps 58.1 and the coarse
input CM loop 56.7. bw_min is 10.55 MHz at x_ff_rc_high. The one miss is still bw_min at
x_ff_rc_high_low, 8.30 MHz, on the pending list.

Noise at ss_hot from the X1 shunt
---------------------------------

The 32.4k differential shunt across x1p and x1n ("Bandwidth at fast devices against high
passives") was on at every code. At +16 dB its thermal noise adds about 4 nV/rtHz,
input-referred, in power sum with the rest, and the noise row at ss_hot read 35.22 nV/rtHz in
the clean-clone run of 185386b, over the 35 of the row. The shunt is there for bw_ratio at the
fast corners, where codes 9 to 11 are the fastest and codes 0 to 2 the slowest.

Change: one switch unit of the coarse network at the shunt's middle, where its channel sits at
X1's common mode, gated by tc0, so the shunt is in at codes 0 to 11 and open at codes 12 to 14.
The shunt carries no DC current, so the switch moves no operating point at a code change. With
the shunt open there, codes 12 to 14 are not the fastest codes at any of the five corners (bw
bench below). This is attempt 1 of 3 at the row at ss_hot, and it meets it.

`signoff sim signoff/atrpga.toml noise` and `bw` at each corner on d926a3e (OTA_c and bank_c
extracted): noise 33.92 nV/rtHz at tt, 30.83 at ss_cold, 34.65 at ss_hot, 34.28 at ff_cold and
38.41 at ff_hot (38.97 before); bw_ratio 1.235 at tt, 1.231 at ss_cold, 1.187 at ss_hot, 1.283
at ff_cold and 1.285 at ff_hot, where codes 12 to 14 now give 26.3 MHz against 27.6 at code 10;
bw_min 12.60 MHz at ss_hot (11.79 before, then at code 14). Scratch runs of the pm deck at code
12 with the changed network: coarse signal loop 63.9 degrees at ff_cold and 61.2 at ss, 1.08 V,
0 C with low passives (65.4 there before); the coarse input CM loop keeps 56.7 there.

The clean-clone `.ci/run` of 036df3d passed (rc 0) in 52 min 0 s wall and 350 CPU-minutes on 8
cores (spec check 2535 s, the IP's faults 502 s; the same benches took 1396 and 296 s in the run
of 185386b, and why this run was slower was not looked into). `signoff run signoff/atrpga.toml`
ended SIGNOFF OPEN with noise (38.41 nV/rtHz at ff_hot, the one corner over 35; 34.65 at ss_hot)
and noise_stage2 failing, both pending, and signoff/atrpga_core.toml SIGNOFF PASS. In that run
bw_min is 12.60 MHz at ss_hot, bw_ratio 1.285 at ff_hot, phase_margin 60.8 degrees at ff_cold,
supply_current 3.182 mA at tt and the least saturation margin 6.5 mV, as before. The model's HD3
at code 14 and 0.4 Vppd reads -59.7 dBc at ss_hot against the hd3 bench's -64.5 (-66.7 against
-64.6 with the shunt in at code 14), a listed miss (model_hd3).

Bandwidth at fast devices, 1.08 V, 70 C against high passives
--------------------------------------------------------------

At x_ff_rc_high_low (ff, 1.08 V, 70 C, res and cap high) bw_min was 8.28 MHz at code 14 and 11
of the 15 codes were under the 10 MHz row (bw bench on aedd708, OTA_c and bank_c extracted). The
same supply, temperature and passives with slow devices (ss_hot) give 11.8 MHz, so the miss is
set by the fast devices, at the least bias current.

Cause, from operating points at code 14 (scratch deck from the bw bench's netlist) and the pm
bench at the crossing:

* The pairs' VDS: OTA_c's pair has 0.156 V against 0.339 at ss_hot, and its 212-finger part
  on each side 0.277 mS of gds against 0.121; OTA_f's pair 0.189 against 0.350 V, 0.092
  against 0.052 mS. Its conductance at the folding node takes signal current from the cascodes. OTA_c's
  folding level is 31 mV higher than at ss_hot (0.293 against 0.262 V): the sink replica xm3r,
  at 1.5 times the diode's width per current, is not deep in its linear region, and its drain
  rises 16 mV at fast devices while the sinks' VDSAT does not (0.192 against 0.194 V).
* The X sinks' output conductance, which lowers beta most at codes 12 to 14: 0.47 mS a side at
  X1 against 0.38 at ss_hot, 0.37 against 0.27 mS at X2. In weak inversion it grows as
  exp(-VDS/UT), and X1 and X2 sit 5 mV lower than at ss_hot (vcmi + 6 and - 3 mV), because the
  input CMFB's mirror sees 0.33 V on its diode and 0.62 V on its output at fast devices. An ideal
  element cancelling X1's part alone took code 14 to 15.7 MHz in a scratch run.
* The loops: the fine signal loop crosses at 9.5 to 9.8 MHz at every code with 72 degrees, the
  coarse signal loop at 9.5 MHz at codes 12 to 14 and 11.7 at codes 0 to 2 with 85 to 90
  (pm bench). At x_ss_rc_low (ss, 1.08 V, 0 C, low passives) the fine loop crosses at 22.6 MHz
  with 55.5 degrees at code 2. The crossing spans 2.35 times between the two: the bias currents
  follow VDD/10 over a res_high_po unit (OTA_c's folding sinks carry 1.31 times as much at
  x_ss_rc_low as here), gm/ID in weak inversion falls as 1/T (1.26 from 0 to 70 C), the MIM
  capacitors move with their corner, and the fast devices' losses above add.

Attempts, each in scratch runs of the bw deck at the crossing (AC at chosen codes, within 0.2 %
of the bw bench) and of the pm deck at single codes, OTA_c extracted, on the circuit of aedd708:

* Attempt 1 of 3, longer input pairs. Both pairs and their input-CM replicas at L 0.75 (W kept)
  gave 10.36 to 12.81 MHz at codes 0, 2, 6, 12 and 14. Their larger gate and source capacitance
  cost phase: at x_ss_rc_low the fine signal loop kept 54.9 and 53.3 degrees at codes 0 and 1
  and the coarse input CM loop 52.4 at code 12 (56.7 before); at ff_cold the coarse signal loop
  57.1 at code 6 (61.9). L 1 gave 11.3 to 14.2 MHz and 50.9 to 54.6 degrees at those loops.
  Not kept.
* Attempt 2 of 3, at the fast devices' losses: no shunt; OTA_c's sink replica at four times its
  width with xrm at 27.2 um (folding level 8 mV lower at the crossing, unchanged at ss_hot);
  OTA_f's level resistor at 36.9 um (15 mV lower); the input-CM replicas narrower (OTA_f's at
  45.8 um, OTA_c's at 12 of its 13 fingers), which put X2 8 mV and X1 11 mV above vcmi at the
  crossing (15.5 and 19 at x_ss_rc_low). bw_min 10.17 MHz at code 14 (codes 0 to 2 and 9 to 14
  run), but bw_ratio 1.369 at ff_hot, and at x_ss_rc_low the fine signal loop kept 54.7 degrees
  at code 2 and the coarse input CM loop 55.4 at code 12; the coarse signal loop 58.3 at
  ff_cold, code 8. Not kept.
* Attempt 3 of 3, the fine loop's compensation. OTA_f's Miller capacitors at 21 um with its
  zero resistors at 8 um, and no shunt, gave 9.60 to 10.31 MHz with 51.7 degrees at
  x_ss_rc_low, code 2; Cfb2 doubled with the Miller capacitors at 21 or 20 um gave 9.77 to 10.84 MHz at codes 0 and
  2 with 52.7 and 50.9 degrees. The zero resistors at 8 um or Cfb2 doubled alone gave 58.8 and
  59.2 degrees there, but 8.9 MHz at code 0. Not kept.

Each attempt that lifts the crossing at x_ff_rc_high_low lifts it at x_ss_rc_low as well, by
about 1 degree of margin there for 3 % of bandwidth here, or it speeds codes 9 to 11 at ff_hot.
The row is out of reach of sizing changes within the present bias: it stays on the pending list
with its best figure, 8.83 MHz at code 14 with the shunt open there (bw bench on d926a3e); codes
0 to 2 give 9.03 to 9.17. A bias for the op-amps that does not follow 1/R, or one that rises
with temperature, would narrow the spread; it was not tried.

`make crossings` on d926a3e (gain, bw, settle, startup and pm at the five crossings, OTA_c and
bank_c extracted) met 69 of 70 rows: phase_margin 55.46 degrees at x_ss_rc_low (fine signal loop,
55.5 before), bw_min 11.14 MHz at x_ff_rc_high (10.55 before) and bw_ratio 1.321 at x_ff_hot_low;
the one miss is bw_min 8.83 MHz at x_ff_rc_high_low.
