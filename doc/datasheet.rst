atrpga datasheet
================

atrpga is a fully differential programmable-gain amplifier for the I channel of a low-power
receive baseband, on SKY130 with 1.8 V devices. It runs from one 1.08 to 1.32 V supply over
0 to 70 C and gives -12 to +16 dB in 2 dB steps, with a -3 dB bandwidth of 10 MHz or more at
every code, except with fast devices at 1.08 V and 70 C against high-corner resistors and
capacitors, where it falls to 8.8 MHz (``make crossings`` on d926a3e, extracted; Open rows). It
drives the 1 pF capacitor DAC of a following SAR converter directly.

Two switched-current-resistor (SCR) stages are placed in cascade, after the SCR
programmable-gain amplifier of Mak, U and Martins, "Experimental 1-V flexible-IF CMOS
analogue-baseband chain for IEEE 802.11a/b/g WLAN receivers" (IET Circuits, Devices and
Systems, 2007), Section 5.2. At every code the shunt resistor of each stage is chosen so that
the input resistance in parallel with it equals a quarter of the feedback resistance, so each
feedback factor stays at 0.2 and the bandwidth stays nearly constant. Each switched feedback
resistor has its own current source, which holds every virtual ground at VDD/10 and every
output common mode at VDD/2. A code change therefore moves no operating point, and the group
currents are steered to a dummy load, never cut.

Block diagram
-------------

::

                coarse stage (-12 to +12 dB)                  fine stage (0 to +4 dB)
   inp -2.5k- RA -+- x1p -[ota_c]- o1p -+- Rin2 -+- x2p -[ota_f]- outp -|| 1 pF
   inn -2.5k- RA -+- x1n -[     ]- o1n -+- Rin2 -+- x2n -[     ]- outn -|| 1 pF
                  |  Rfb1 base + Cfb1, groups 1..4 (rnet_c)         |  Rfb2, Rx2 base + Cfb2, groups 1..2 (rnet_f)
                  |  X1 sinks with input CMFB (ota_c)               |  X2 sinks (ota_f)
                  |  group sources steered to o1 or a dummy (bank_c) |  fine sources (bank_f)
   rtoi: vcmi = VDD/10 and the pg mirror line      vref: vcmo = VDD/2
   ctrl: g[3:0], en -> tc[3:0], tf[1:0], both polarities, enables (sky130_fd_sc_hd cells)

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - block
     - function
     - supply current at tt
   * - atrpga_rnet_c, atrpga_bank_c, atrpga_ota_c
     - coarse stage: input resistor RA, feedback and shunt groups, steered group currents,
       two-stage Miller op-amp with the X1 sinks (drawn)
     - bank 1.652 mA, op-amp 0.830 mA
   * - atrpga_rnet_f, atrpga_bank_f, atrpga_ota_f
     - fine stage: Rin2, feedback and shunt groups, steered currents, op-amp with the X2 sinks
     - bank 0.220 mA, op-amp 0.392 mA
   * - atrpga_rtoi, atrpga_vref
     - VDD/10 reference and the mirror line pg, VDD/2 buffer
     - 0.044 mA each
   * - atrpga_ctrl
     - gain decode and make-before-break select drivers in kit standard cells
     - leakage only

The block currents are the idd bench's shares at tt, code 12, in the clean-clone run of
036df3d (extracted). The total is 3.182 mA at code 12, the largest over the codes.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for the analog blocks and the logic
   * - inp, inn
     - input
     - from a 2.5 kOhm source per side at a common mode of VDD/2
   * - outp, outn
     - output
     - 1 pF (cap_mim_m3_1) per side, common mode VDD/2
   * - g3, g2, g1, g0
     - input
     - gain code 0 to 14, gain = -12 + 2 g dB; code 15 acts as 14; static levels from
       sky130_fd_sc_hd buffers on VDD
   * - en
     - input
     - 1 runs the IP; 0 turns every bias off and steers every group to its dummy load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - quantity
     - value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - 0 to 70 C
   * - source
     - 2.5 kOhm per side, common mode VDD/2
   * - load
     - 1 pF per side
   * - DC current drawn from the source's common mode
     - 0.349 mA at tt, 0.3491 to 0.3492 mA over the codes (idd bench, run of 036df3d). The input resistors carry the
       current from VDD/2 down to the virtual grounds at VDD/10, so the driver of inp and inn
       must source it.
   * - supply current with EN low
     - 5 uA or less (project row idd_off)

Gain is counted from the source's open-circuit voltage. The coarse code is c = g div 3
(-12 + 6 c dB) and the fine code is f = g mod 3 (2 f dB). Code steps are exact ratios of
poly resistors, while the absolute gain follows the poly against the external 2.5 kOhm
source and moves by about +1.1 and -1.3 dB across the resistor corners (function row).

You can change the code at any time. The new groups take their current before the old ones
release it, and the output settles to 1 % of its final value within the settling rows below.

Performance
-----------

Every row below is a limit of the specification or a row of the project's own (noise_stage2,
settle_time_down, settle_cm_down, settle_pg, steer_lead, idd_off, function_low_vdd,
step_error_low_vdd, saturation, hd3_low_100k, hd3_low_1m, bank_group_error, ota_c_loop_gain). The tt column is the typical corner (1.2 V, 27 C, unless a condition is
given). The worst column is taken over tt, ss_cold (1.08 V, 0 C, slow devices, high
resistors and capacitors), ss_hot (1.08 V, 70 C), ff_cold (1.32 V, 0 C, fast devices, low
resistors and capacitors) and ff_hot (1.32 V, 70 C). A source of "extracted" means the drawn
coarse core (atrpga_bank_c and atrpga_ota_c) was simulated from Magic's extraction of its
layout (capacitance only) and every other block as schematic transistors with junction areas
and estimated wire loads, the control logic as the kit's cells at transistor level. "model
against extracted" compares the model with such a run.

.. include:: datasheet_figures.rst

The model's own figures (bandwidth per code, noise per contributor, offset, settling and the
c = 4 beta pole at 24 to 30 MHz) are in the design notes, "Model of the bandwidth" and "Model
records".

Outside CI, ``make crossings`` runs the gain, bw, settle, startup and pm benches at five corner
crossings that the sign-off corners do not pair (crossings/atrpga_crossings.toml). On d926a3e, with
OTA_c and bank_c extracted, it met 69 of 70 rows: phase_margin is 55.5 degrees at slow devices, 1.08 V, 0 C against low
passives (the fine signal loop; the fine output common-mode loop 58.0), and bw_min 11.14 MHz at fast devices, 1.32 V,
70 C against high passives. The one miss, bw_min at 1.08 V there (8.83 MHz), is under Open rows.

Error budget
------------

The step error of each 2 dB step is held to 0.25 dB. Three causes share it, and the model
(atrpga/model.py, with parameters from the block runs of the model bench at each corner,
``make records``) splits it as follows:

* Resistor mismatch. Each step is a ratio of poly resistors of one array. The records draw
  every resistor path of both networks 1000 times (fixed seed) with the ratio sigma of the
  budget, and the share is the mean plus 3 sigma of the worst step less the nominal figure.
* Current mismatch. An SCR source's error current flows into the op-amp's output stage, not
  into X, so it moves the gain only through the loop gain it changes. OTA_c's class-AB output
  carries about 8 unit currents (90 uA at tt), and at a loop gain of 60 a group current error of
  2.1 % moves the step by 0.02 dB. The drawn bank's worst group error is the bank_group_error
  row (signoff/atrpga_core.toml, extracted), so this share is that row's figure scaled by
  0.02 dB / 2.1 %. This is an estimate from the extracted run and hand arithmetic, not a
  model figure.
* Finite loop gain. The nominal step error of the model less the step error that the same
  networks give with op-amps of 10,000 times the loaded gain. The rest of the nominal figure
  is the networks themselves (the 0.02 dB rounding of the coarse 6.02 dB steps and the switch
  resistances).

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - corner
     - resistor mismatch (dB)
     - current mismatch (dB)
     - finite loop gain (dB)
     - networks alone (dB)
     - model, mean + 3 sigma (dB)
   * - tt
     - 0.037
     - 0.0015
     - 0.032
     - 0.019
     - 0.088
   * - ss_cold
     - 0.036
     - 0.0013
     - 0.035
     - 0.013
     - 0.084
   * - ss_hot
     - 0.037
     - 0.0010
     - 0.050
     - 0.011
     - 0.099
   * - ff_cold
     - 0.036
     - 0.0015
     - 0.027
     - 0.023
     - 0.086
   * - ff_hot
     - 0.037
     - 0.0016
     - 0.044
     - 0.021
     - 0.101

The shares are worst steps taken one cause at a time, so they do not add exactly to the last
column, which draws the resistors with the model's loop gain in place. The model's figures
come from the block runs of the model bench in the clean-clone run of 036df3d (``python3 -m
atrpga.records`` on those runs, as ``make records`` does on runs of its own), the circuit of
every other figure here, and so does the noise floor below. The transistors' own step error is the step_error row
above (gain bench, extracted).

Curves
------

.. figure:: gain_bw_tt.png

   Gain and -3 dB bandwidth of every code at tt, 1.2 V, 27 C (bw bench of the sign-off run,
   extracted).

.. figure:: noise_tt.png

   Input-referred noise density at +16 dB, source included, at tt (noise bench of the
   sign-off run, extracted).

.. figure:: settle_tt.png

   Both code changes, -12 to +16 dB and back, with 30 mV DC at the input, at tt and 1.08 V
   (settle bench of the sign-off run, extracted).

.. figure:: bank_c_layout.png

   The drawn coarse current bank, atrpga_bank_c.

.. figure:: ota_c_layout.png

   The drawn coarse op-amp, atrpga_ota_c.

Open rows
---------

These items are on the pending list (``signoff/pending``) and are not met:

* noise. 38.4 nV/rtHz at ff_hot against 35, the one corner that misses (33.9 at tt). Three recorded attempts did not reach
  it (design notes, "Noise, attempt 3 of 3"). The op-amps and stage 2 hold several times their
  share, and the floor of every contributor is given below.
* noise_stage2, the project's own share of the noise for stage 2. 12.6 nV/rtHz at tt and 15.3
  at ff_hot against 8.
* The model's HD3. It reads -59.7 dBc at ss_hot, code 14, against the hd3 bench's -64.5, and
  -21.1 to -39.7 dBc at code 0 against the hd3_low bench's -53.2 to -68.7 at 100 kHz, so use the
  hd3 rows, not the model, for distortion.
* bw_min at the corner crossing of fast devices, 1.08 V and 70 C against high passives
  (``make crossings`` on d926a3e, outside CI, extracted): 8.83 MHz at code 14 against 10, and 11
  of the 15 codes under 10 MHz. Three recorded attempts reached 10 MHz there only by taking the
  phase margin at slow devices, 1.08 V, 0 C against low passives under 55 degrees or bw_ratio at
  ff_hot over 1.35 (design notes, "Bandwidth at fast devices, 1.08 V, 70 C against high
  passives").

.. include:: noise_floor.rst
