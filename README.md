# atrpga

atrpga is a fully differential programmable-gain amplifier IP for the I channel of a
low-power receive baseband, on SKY130 with 1.8 V devices. It runs from one 1.08 to 1.32 V
supply over 0 to 70 C and gives -12 to +16 dB in 2 dB steps. Two switched-current-resistor
(SCR) stages in cascade keep each feedback factor at 0.2, so the bandwidth stays nearly
constant over the codes, and every switched resistor brings its own steered current source,
so a code change moves no operating point. The technique follows the SCR programmable-gain
amplifier of Mak, U and Martins, "Experimental 1-V flexible-IF CMOS analogue-baseband chain
for IEEE 802.11a/b/g WLAN receivers" (IET Circuits, Devices and Systems, 2007), Section 5.2.

```
              coarse stage (-12 to +12 dB)                  fine stage (0 to +4 dB)
 inp -2.5k- RA -+- x1p -[ota_c]- o1p -+- Rin2 -+- x2p -[ota_f]- outp -|| 1 pF
 inn -2.5k- RA -+- x1n -[     ]- o1n -+- Rin2 -+- x2n -[     ]- outn -|| 1 pF
                |  Rfb1 base + Cfb1, groups 1..4 (rnet_c)         |  Rfb2, Rx2 base + Cfb2, groups 1..2 (rnet_f)
                |  X1 sinks with input CMFB (ota_c)               |  X2 sinks (ota_f)
                |  group sources steered to o1 or a dummy (bank_c) |  fine sources (bank_f)
 rtoi: vcmi = VDD/10 and the pg mirror line      vref: vcmo = VDD/2
 ctrl: g[3:0], en -> tc[3:0], tf[1:0], both polarities, enables (sky130_fd_sc_hd cells)
```

## Results

`doc/datasheet.rst` gives every row with its limit, its typical and worst-corner figure, the
run that made it and whether it comes from the model, the extracted core or the logic's own
benches, with the error budget, the noise floor of every contributor and the main curves. Its
figure tables are written by `atrpga/datasheet.py` from the sign-off values of the clean-clone
`.ci/run` of commit 036df3d, which passed (rc 0) in 52 min 0 s wall and 350 CPU-minutes (user plus
system) on this machine's 8 cores, with the spec check at 2535 s and the three planted faults of
the IP at 502 s. In that run `signoff run
signoff/atrpga.toml` ended SIGNOFF OPEN, noise and noise_stage2 failing and both on the pending
list, and `signoff run signoff/atrpga_core.toml` ended SIGNOFF PASS (zero DRC errors in the
KLayout and Magic decks for the drawn bank and OTA_c, an LVS match for both, the planted layout
fault caught).

Every binding row of the specification is met at every corner but noise (38.4 nV/rtHz at ff_hot
against 35, 33.9 at tt). The project's own rows add function and step error at 1.08 V at every
corner (worst 1.87 dB at ss_hot and 0.139 dB at ff_hot, the ss corners running at 1.08 V in
the function and step error rows' own runs), VDS - VDSAT of every transistor meant to be saturated at
codes 0 and 14 and at 1.08, 1.2 and 1.32 V at every corner (least margin 6.5 mV, OTA_f's slow
common-mode tail at ss_cold, 1.08 V), and HD3 at code 0 with 0.4 Vppd out, met at every corner
with class-AB output stages in both op-amps (worst -53.2 dBc at 100 kHz, ff_hot, and -56.7 dBc at
1 MHz, ss_hot).
noise_stage2 is open, and the model's HD3 does not agree with the transistors.
`make crossings` on d926a3e (outside CI, OTA_c and bank_c extracted) meets 69 of its 70 rows at the
five corner crossings, with
phase_margin 55.5 degrees at slow devices, 1.08 V, 0 C against low passives (the fine signal loop;
the fine output common-mode loop keeps 58.0) and bw_min 11.14 MHz at fast devices, 1.32 V, 70 C
against high passives; at 1.08 V there bw_min is 8.83 MHz, which is on the pending list after
three recorded attempts.
`signoff/pending` gives each figure and its cause. The model's -3 dB bandwidth agrees with the
transistors within 4.3 % at every code and corner (model_bw), the
control logic passes its Icarus bench and reset test, and the stock OpenROAD flow routes it with
no violation and positive slack at the slow and fast Liberty corners.

![Gain and -3 dB bandwidth of every code, tt, bank and OTA_c extracted](doc/gain_bw_tt.png)

![The drawn coarse current bank](doc/bank_c_layout.png)

![The drawn coarse op-amp, OTA_c](doc/ota_c_layout.png)

The curves come from the sign-off's own runs at tt (`make plot`, copied into doc/ by `make
datasheet-plots`), and the layout pictures from `make pictures` (`layout/plot_layout.py`).
Clean-clone runs of earlier commits, with fewer benches, took 9 to 37 minutes on this machine,
so the wall time varies widely from run to run; judge a change's cost by its CPU time as well
(doc/design_notes.rst, "Run time of the benches").

## Use

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, yosys with read_slang, Magic,
netgen, KLayout, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the `signoff`
command, the project's sign-off tool. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, the control logic's transistor-level netlist, the layouts of the coarse bank and OTA_c and their extracted netlists |
| `make demo` | runs the bw bench at tt and plots the gain and bandwidth of every code (`build/demo/gain_bw_tt.png`) |
| `make layout` | draws the coarse current bank and OTA_c into `build/layout/atrpga_bank_c.gds` and `build/layout/atrpga_ota_c.gds` |
| `make extracted` | extracts both drawn cells with `signoff extract` (Magic) and merges each transistor's parallel fingers into one instance (`atrpga/merge_parallel.py`), giving the netlists that every bench simulates (`build/extracted/*_merged.spice`) |
| `make test` | runs the pytest tests, then `signoff run` on every configuration in `signoff/` side by side, plots the gain and bandwidth of every code from the sign-off's bw run at tt (`build/demo/gain_bw_tt.png`), then prints `signoff/pending` |
| `make logic` | runs the control logic's Icarus testbenches (decode and reset, RTL and gate netlist) and compares the gate netlist with the transistor-level SPICE (`benches/logic.py`) |
| `make flow` | takes the control logic through the kit's stock OpenROAD flow (sky130hd), times it at the slow and fast Liberty corners and compares the routed cells with the SPICE (`flow/run_flow.py`) |
| `make records` | outside CI: the model bench at every corner, then the model's long records (HD3 against output level, noise spectra of every code, step error over 1000 mismatch draws) in `build/records/` (`atrpga/records.py`) |
| `make datasheet-plots` | after `make test`: copies the datasheet's curves from the sign-off's runs at tt into `doc/` |
| `make crossings` | outside CI: the gain, bw, settle, startup and pm benches at the corner crossings of `crossings/atrpga_crossings.toml`, failures kept in `build/crossings/` |
| `make floor` | outside CI, after `make records`: the noise floor of every contributor at its present current, from the model, written to `doc/noise_floor.rst` (`atrpga/floor.py`) |

`.ci/run` installs what these use, calls `make` and `make test`, and prints its wall time.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | from a 2.5 kOhm source per side at VDD/2 common mode; the IP draws 0.355 mA of DC from the source's common mode at tt, the same at every code (idd bench) |
| outp, outn | output | 1 pF per side; common mode VDD/2 |
| g3..g0 | input | gain code 0 to 14, gain = -12 + 2 g dB; 15 acts as 14; static, from sky130_fd_sc_hd buffers |
| en | input | 1 runs; 0 turns every bias off and steers every group to its dummy |

Gain is counted from the source's open-circuit voltage. The coarse code is c = g div 3 and the
fine code f = g mod 3.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `atrpga.spice`; `atrpga_ctrl.spice` is generated from `rtl/` |
| `rtl/` | the control logic in SystemVerilog, written in the kit's cells so that every select line passes the same gates, and its yosys script |
| `layout/` | the gdstk script that draws the coarse current bank and OTA_c from the kit's device cells |
| `crossings/` | the corner crossings, outside CI |
| `benches/` | one ngspice deck a specification row, the list of transistors meant to be in triode (`triode.txt`), the model bench (`model.py`) and the control logic's Icarus testbenches (`logic/`, run by `logic.py`) |
| `flow/` | the stock OpenROAD flow's configuration, constraints and timing script for the control logic, and its runner |
| `atrpga/` | the model (`model.py`) and its records, gm/ID tables, raw-file reading, measurements, bench post-processing, the control-logic netlister, the merging of extracted fingers |
| `signoff/` | the IP's sign-off configuration, the drawn coarse core's own configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | the datasheet, design review, design notes and the plots |
