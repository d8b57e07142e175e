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

Every figure below comes from the `signoff run signoff/atrpga.toml` of a clean-clone `.ci/run`
of commit c55dcfc (the circuits, benches and layouts of this revision; the commits after it
change only documents, comments in the benches and the pending list). The circuits are
simulated as schematics (kit transistors, resistors and capacitors, junction areas and estimated wire loads), with the
control logic as the kit's cells at transistor level, and the two drawn cells, the coarse
current bank (atrpga_bank_c) and the coarse op-amp (atrpga_ota_c), extracted from their layouts
(capacitance only, Magic's netlist with parallel fingers merged). The tt column is the typical
corner (1.2 V, 27 C); the worst column is taken over tt, ss_cold, ss_hot, ff_cold and ff_hot
(settle rows at 1.08 V). The limits are the specification's; noise_stage2, settle_time_down,
settle_cm_down, settle_pg, steer_lead and idd_off are the project's own rows. A pending row is
not met at every corner yet, and `signoff/pending` gives its figure and cause.

| row | limit | tt | worst over the corners | bench | status |
|---|---|---|---|---|---|
| function_typical | at most 0.5 dB | 0.193 | 0.193 at tt | function | met |
| function | at most 2 dB | 0.193 | 1.64 at ff_hot | function | met |
| step_error | at most 0.25 dB | 0.0453 | 0.0967 at ss_hot | gain | met |
| settle_time | at most 1 us | 0.0768 | 0.103 at ss_hot (1.08 V) | settle | met |
| settle_cm | at most 50 mV | 16.9 | 19.7 at ff_cold (1.08 V) | settle | met |
| lv_yield | at least 0.95 | (ss_cold only) | 1 at ss_cold, mean of 40 samples | lvyield | met |
| noise | at most 35 nV/rtHz | 33.9 | 38.8 at ff_hot | noise | pending |
| supply_current | at most 3.2 mA | 3.19 | 3.19 at tt | idd | met |
| bw_min | at least 10 MHz | 18.5 | 10.35 at ss_hot | bw | met |
| bw_ratio | at most 1.35 | 1.23 | 1.30 at ff_hot | bw | met |
| phase_margin | at least 55 deg | 61.7 | 58.2 at ff_cold | pm | met |
| startup | at most 10 us | 3.41 | 5.69 at ss_cold | startup | met |
| model_bw | at most 10 % | - | not measured | model | pending |
| logic_bench | at most 0 | - | not measured | logic | pending |
| logic_reset | at most 0 | - | not measured | logic | pending |
| flow_violations | at most 0 | - | not measured | flow | pending |
| flow_slack_slow | at least 0 ns | - | not measured | flow | pending |
| flow_slack_fast | at least 0 ns | - | not measured | flow | pending |
| noise_stage2 | at most 8 nV/rtHz | 12.6 | 15.6 at ff_hot | noise | pending |
| settle_time_down | at most 1 us | 0.320 | 0.471 at ff_hot (1.08 V) | settle | met |
| settle_cm_down | at most 50 mV | 24.3 | 32.8 at ss_cold (1.08 V) | settle | met |
| settle_pg | at most 6.5 mV | 1.30 | 1.49 at ss_cold (1.08 V) | settle | met |
| steer_lead | at least 0 ns | 3.65 | 1.71 at ff_hot (1.08 V) | settle | met |
| idd_off | at most 5 uA | 0.043 | 0.48 at ff_hot | startup | met |
| hd3 | at most -50 dBc | (slow corners only) | -50.3 at ss_hot | hd3 | stretch, met |
| settle_time_fast | at most 0.2 us | 0.0768 | 0.103 at ss_hot (1.08 V) | settle | stretch, met |

HD3 lost most of its margin (-93.8 dBc at ss_hot before) when the fine op-amp's output stage
became a plain current sink, which the bandwidth and the code-change settling called for
(doc/design_notes.rst, "Settling after the +16 to -12 dB change").

![Gain and -3 dB bandwidth of every code, tt, bank and OTA_c extracted](doc/gain_bw_tt.png)

The plot is made by `make test` from the sign-off's bw run at tt, or by `make demo` from a run
of its own (`atrpga/demo.py`).

The drawn coarse core, checked alone by `signoff run signoff/atrpga_core.toml` (kind analog) on
the same commit, ends in SIGNOFF PASS: zero DRC errors in the KLayout and Magic decks for both
cells, an LVS match in netgen for both, and the planted layout fault caught by LVS. OTA_c's
loop gain at its real load (the project's row, at least 60) is 66.1 at worst (ff_hot), and the
bank's worst group-current error (the project's row, at most 1.0 %) is 0.27 % at worst
(ff_hot).

![The drawn coarse current bank](doc/bank_c_layout.png)

![The drawn coarse op-amp, OTA_c](doc/ota_c_layout.png)

The pictures are written by `make pictures` (`layout/plot_layout.py`).

That `.ci/run` took 28 min 19 s on this machine's 8 cores (its spec check 1478 s, the planted
fault's run 140 s), and a second clean-clone run, of ceac0a5 (documents only after c55dcfc),
took 24 min 18 s there (spec check 1245 s): within the 30 minutes that CI aims at in both. The
run of the commit before the last bench and build changes took 30 min 51 s there. Clean-clone
runs of older commits took 26 to 31 minutes on other machines, and 37 min 16 s on this one, so
the time varies from run to run and machine to machine, and the margin was 1.7 to 5.7 minutes
in these two runs (doc/design_notes.rst, "Run time of the benches"). The two drawn cells are simulated from Magic's extraction with each transistor's
parallel fingers merged (2,087 fingers as 156 devices), the control logic's kit cells with
their parallel fingers merged, and the AC, noise, hd3 and lvyield benches find their operating
points at 1.08 V by a short transient, where Newton and gmin stepping failed at some codes or
took thousands of iterations (doc/design_notes.rst).

## Use

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, yosys with read_slang, Magic,
netgen and KLayout, Python 3 with the packages in `requirements.txt`, and the `signoff`
command, the project's sign-off tool. Only a run that ends in `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failure is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, the control logic's transistor-level netlist, the layouts of the coarse bank and OTA_c and their extracted netlists |
| `make demo` | runs the bw bench at tt and plots the gain and bandwidth of every code (`build/demo/gain_bw_tt.png`) |
| `make layout` | draws the coarse current bank and OTA_c into `build/layout/atrpga_bank_c.gds` and `build/layout/atrpga_ota_c.gds` |
| `make extracted` | extracts both drawn cells with `signoff extract` (Magic) and merges each transistor's parallel fingers into one instance (`atrpga/merge_parallel.py`), giving the netlists that every bench simulates (`build/extracted/*_merged.spice`) |
| `make test` | runs the pytest tests, then `signoff run` on every configuration in `signoff/` side by side, plots the gain and bandwidth of every code from the sign-off's bw run at tt (`build/demo/gain_bw_tt.png`), then prints `signoff/pending` |
| `make crossings` | outside CI: the gain, settle and startup benches at the corner crossings of `crossings/atrpga_crossings.toml`, failures kept in `build/crossings/` |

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
| `benches/` | one ngspice deck a specification row |
| `atrpga/` | gm/ID tables, raw-file reading, measurements, bench post-processing, the control-logic netlister, the merging of extracted fingers |
| `signoff/` | the IP's sign-off configuration, the drawn coarse core's own configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | design review, design notes and the plots |
