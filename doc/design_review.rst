Design review
=============

The plan was reviewed against the specification before design work started, by hand
arithmetic on the kit's model cards; nothing was simulated for the review itself. A second
reading of the plan later added case S1, and a reading of the first cut (netlists, benches,
measurement code and notes, with a device-level noise check of the sinks) added R9 to R15. A
reading of the design with every corner closed and the coarse core drawn (netlists, benches,
measurement code, notes and the logs of a whole clean-clone sign-off run, with three decks of
its own for R17) added R16 to R20, runs of the bw and pm benches at the corner crossings added R21 and R22, and noise and bw
runs after those changes added R23 and R24.
Each finding below is a failing case that the plan
was changed for, with the bench or run of this project that covers it. A bench named here
runs at every corner of ``signoff/atrpga.toml`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The X1 sinks have only VDD/10 across them (3.65 UT at ss_hot), so they run in weak
       inversion with noise near 2qI. At code 14 they alone give 30 to 34 nV/rtHz at the
       input, and the total reached 36 to 41 nV/rtHz against 35.
     - fails noise
     - RA cut to 0.2 kOhm; sinks budgeted at 0.8 to 1.0 times 2qI with a stage-1 floor per
       corner; OTA_c and stage 2 given their own small shares.
     - noise bench, which prints the contributions of the sinks, the source, RA, Rfb1,
       both OTAs and stage 2
   * - R2
     - The sinks' output resistance (about 13 kOhm at tt, 6.6 kOhm at ss_hot) shunts X1,
       so beta at c = 4 falls to 0.13 to 0.17 while c = 0 stays near 0.2. Code 14 then
       reaches only 8 MHz and the bandwidth spread grows to 1.5.
     - fails bw_min
     - Sink resistance counted in beta; OTA_c sized for the lower beta; a remedy at X1
       chosen by simulation (see the design notes).
     - bw and pm benches
   * - R3
     - At gm/ID 22 to 30 a sink of 300 um2 has 3.2 to 4.8 mV offset, so the total sigma
       of 3.9 to 4.8 mV loses 3 or more of 40 samples.
     - risks lv_yield
     - Each X1 sink at least 1500 um2, with long L.
     - lvyield bench, 40 samples at ss_cold
   * - R4
     - The pair, sinks and switches put about 1 pF on each X node. At c = 4 X1 sees about
       2 kOhm, a feedback pole at 70 to 85 MHz that costs up to 25 degrees of margin at
       codes 12 to 14.
     - fails phase_margin
     - A fixed Cfb = CX/4 across each base feedback resistor keeps beta flat with
       frequency at every code; its pole is counted in the bandwidth budget.
     - pm and bw benches
   * - R5
     - A class-A second stage needs 0.6 to 1.0 mA per OTA_c to hold a gain of 5 into about
       650 Ohm, which breaks the supply budget.
     - risks supply_current
     - Class-AB output stage, OTA_c budgeted at 0.8 mA, second-stage gain of at least 4.
     - idd bench (tt, every code); bw bench
   * - R6
     - Switching -12 to +16 dB by cutting sources removes about 1200 of 1450 uA from the pg
       mirror line. pg droops, about 60 uA per side goes missing at OUT1, and the output
       common mode leaves its 50 mV window.
     - fails settle_cm
     - Group currents are steered between the output and a dummy load at VDD/2, never cut,
       so supply current and mirror drain voltages do not depend on the code.
     - settle bench, which prints pg's excursion with the output common-mode excursion
   * - R7
     - At ff_hot the pfet_01v8_lvt pair's drains must stay below about 0.41 V, while an nMOS
       second-stage gate needs more, so the pair would sit in triode.
     - risks step_error, phase_margin
     - Folded first stage with pair drains at or below 0.3 V; tail keeps 0.45 V at ss_cold.
     - saturation bench (VDS - VDSAT of every device meant to be saturated, codes 0 and 14,
       1.08 to 1.32 V at every corner); step_error and pm rows
   * - R8
     - X1's common-mode resistance is 15 times higher at c = 4 than at c = 0, so an input
       CMFB set for c = 0 crosses near the X pole at c = 4.
     - risks phase_margin, settle_cm
     - Input CMFB compensated at c = 4; steering keeps X's DC fixed across codes.
     - pm bench, input common-mode loop at every code
   * - S1
     - Stage 2's own sinks were not in the noise budget. With Rin2 = 6 kOhm two 100 uA sinks
       at 2qI give about 13.5 nV/rtHz at the input at code 14, which with the stage-1 floor
       already exceeds 35 nV/rtHz. Cutting Rin2 to 2.1 kOhm to reach 8 nV/rtHz would cost
       about 0.6 mA.
     - fails noise
     - Rin2 chosen with the current split before sizing bank_c: Rin2 = 4.32 kOhm
       (0.4 Ru, so the Rin2 leg is exactly 10 unit currents), about 10 nV/rtHz referred
       for 0.13 mA more supply current. Stage 2's sinks and resistors are in the noise
       budget.
     - noise bench (stage-2 contribution printed); idd bench
   * - R9
     - The first-cut X1 sinks (nfet_01v8, W 1000 um, L 1.5 um) make 2.2 times 2qI in the
       kit's holistic noise model, so at code 14 and tt they alone give 47.7 nV/rtHz at the
       input.
     - fails noise
     - nfet_01v8_lvt sinks over res_high_po source degeneration at X1 and X2, with their
       output resistance and gate-drain capacitance counted in beta and CX; noise attempts 2
       and 3 recorded in the design notes.
     - noise bench at every corner, which groups each sink with its degeneration resistor
       and prints the largest device contributions of each OTA
   * - R10
     - The startup figure compared each node with its own final value, so a circuit that
       never starts read 0 us; the ramp was timed from its end, EN low was not judged, and
       the settle figure read 0 us when the code never reached the banks.
     - the startup and settle rows could not fail on a dead circuit
     - Final values judged against fixed bands (vcmi, X nodes, vcmo, output common modes,
       supply current), a 1 us supply ramp timed from its start, the EN-low current judged
       (idd_off), and the settle levels checked before and after each code change.
     - startup and settle benches at every corner; pytest cases with a dead, a latched and
       a non-restarting circuit's waveforms
   * - R11
     - The phase margin was read with no check of the loop's sign, so
       T = -1000/((1 + jf/1k)(1 + jf/10M)) read 264 degrees and passed.
     - a wrong-sign loop passed phase_margin
     - The measurement fails unless the return ratio's phase at the sweep's start is within
       90 degrees of zero.
     - pytest case with a negative loop gain; pm bench
   * - R12
     - The pm bench made 124 AC runs a corner, each solving the operating point again, 10 to
       15 minutes a corner, so CI would pass 30 minutes once the drawn stage and the later
       benches are added.
     - CI time
     - The AC benches go straight to source stepping, the pm bench runs in three parts side
       by side, and the lvyield transient is 1.5 us; the CI time is printed by .ci/run.
     - .ci/run wall time, recorded in the README
   * - R13
     - tc and tcb came from two separately timed paths; at ss_hot both steering switches of
       group 4 were off for about 1 ns and the steering node rose about 0.3 V. No bench
       turned a coarse group on, and pg's excursion was printed but not judged.
     - risks settle_cm and settle_time at the slow corners
     - Make-before-break by construction in the logic's output stage (a pin rises only once
       its partner is low); the +16 to -12 dB code change as rows of the project's own;
       pg's excursion and the steering lead judged.
     - settle bench, both directions (settle_time_down, settle_cm_down, settle_pg,
       steer_lead)
   * - R14
     - 3.06 mA against 3.2 mA left 0.14 mA for the corner fixes, and the 0.355 mA that the IP
       draws from the source's common mode was stated nowhere.
     - risks supply_current
     - The idd bench prints each block's share of the supply current and the source's DC
       current; every fix states its cost in the design notes.
     - idd bench (tt)
   * - R15
     - The yosys script fixed the kit's Liberty path and held the output drivers as a module
       inside the script, so a clone on another machine did not build.
     - a clean clone does not build
     - The Liberty path comes from $PDK_ROOT through the Makefile, and the drivers are
       SystemVerilog in rtl/.
     - .ci/run on a clean clone
   * - R16
     - Fast devices at 70 C and 1.08 V: OTA_c's vcn came from a pg copy (xmb3) with too little
       VDS, and the folding level was a fixed fraction of VDD, so at ff_hot and 1.08 V the
       folding sinks sat at their VDSAT and OTA_c's loop gain at c = 0 fell from about 23 to 9.
       Code 0 read 2.13 dB low in the settle run, no row judged that operating point, and the
       crossing with low passives gave 0.393 dB of step error.
     - fails function and step_error at 1.08 V with fast devices
     - vcn and the folding level from a replica of the folding sink with its degeneration,
       kept in its linear region so its drain follows the sinks' VDSAT, plus a margin
       resistor, fed by a low-VDSAT pMOS source; function and step_error judged at 1.08 V at
       every corner as rows of the project's own.
     - function and gain benches at 1.08 V, every corner (function_low_vdd and
       step_error_low_vdd at tt, ff_cold and ff_hot; function and step_error at the ss
       corners, which run at 1.08 V); saturation bench; make crossings
   * - R17
     - Below about 0.7 MHz OTA_c's class-AB nMOS held its quiescent current, because its gate
       followed the pMOS gate only through a capacitor, and OTA_f's output was class A. At
       code 0 with 0.4 Vppd out a deck of the reading gave HD3 of -40.1 dBc at 100 kHz, tt,
       and no bench looked at low codes at full scale.
     - a converter behind the IP sees -40 dBc at the codes meant for large inputs
     - Both op-amps: a replica of each output pMOS steers current out of a control node
       whose diode is a replica of the output nMOS, so the push-pull action holds down to DC,
       and a coupling capacitor from the pMOS gate drives the nMOS gate above the control's
       pole; OTA_c reaches its nMOS gate from the control node through about 50 kOhm so that
       the capacitor takes over below 1 MHz. The quiescent currents are set by device ratios
       inside the supply row. HD3 at code 0, 0.4 Vppd, 100 kHz and 1 MHz, judged at every
       corner.
     - hd3_low bench, every corner (hd3_low_100k, hd3_low_1m); hd3 bench at +16 dB;
       idd bench
   * - R18
     - The gain bench printed VDS - VDSAT of the OTA devices at code 14 (-19 mV at the ss
       corners, -1 mV at ff_hot) and no row read it; the banks, rtoi, vref and code 0 were
       never looked at.
     - a device leaves saturation at a corner and nothing fails
     - A saturation bench and row of the project's own over every block at codes 0 and 14,
       at 1.08, 1.2 and 1.32 V with each corner's devices; switches and triode devices listed
       in benches/triode.txt with their reasons. It found the pMOS pairs of rtoi and vref in
       triode at ff_hot and 1.08 V, fixed by lower-VGS mirror loads.
     - saturation bench, every corner at three supplies (saturation)
   * - R19
     - The Cfb comments of rnet_c's n side and of rnet_f gave false values and an instruction
       that was never carried out; the beta pole at c = 4 that Cfb1 leaves under the loop
       crossing was no design figure.
     - a designer following the comment sizes the capacitor wrongly and loses bandwidth
     - Comments give the chosen values and their reasons; the model prints the beta pole,
       its zero and the loop crossing at c = 4.
     - reading; model bench (beta_pole_mhz_c4)
   * - R20
     - The pending analysis of the noise row named the X1 sinks as the floor, while the
       op-amps and stage 2 held about four times their noise budget, and the noise bench's
       top-five lists showed the X sinks rather than each op-amp's own devices.
     - the noise row could not stand as out of reach on that analysis
     - The analysis corrected in the pending list and the design notes; the noise bench lists
       each op-amp's own five largest devices; the floor of every contributor at its present
       current, and the supply a lower figure would cost, computed from the model.
     - noise bench; make floor (doc/noise_floor.rst)
   * - R21
     - At ff, 1.32 V, 70 C, high passives, bw_min was 8.98 MHz: OTA_c's pair (VDS 0.14 V)
       lost half its signal current at the folding node.
     - fails bw_min
     - Cascodes and loads 6 Iu, tail 28 units, 32.4k X1 shunt.
     - make crossings, bw bench
   * - R22
     - At ss, 1.08 V, 0 C, low passives, the fine output CM loop kept 50.3 degrees; the slow CM
       path and scm's capacitance lagged at its crossing.
     - fails phase_margin
     - Slow-path gain and slow-pair gate halved; sense resistors 70k.
     - make crossings, pm bench
   * - R23
     - The X1 shunt's thermal noise took the noise row at ss_hot to 35.2 nV/rtHz.
     - fails noise
     - Shunt opened by tc0 at codes 12 to 14.
     - noise and bw benches
   * - R24
     - At ff, 1.08 V, 70 C, high passives, bw_min 8.3 MHz; lifting it cost margin at ss, 0 C, low passives.
     - fails bw_min
     - Three attempts recorded; pending.
     - make crossings, bw and pm benches
