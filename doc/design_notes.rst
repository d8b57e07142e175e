Design notes
============

Each entry is a design failure met while building the first cut: what was seen, its
cause, and the fix. Figures are from schematic simulations at tt unless stated.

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
