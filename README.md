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

Every figure below comes from one `signoff run signoff/atrpga.toml` of this revision, on
the schematic: kit transistors, resistors and capacitors, junction areas and estimated wire
loads, with the control logic as the kit's cells at transistor level. The tt column is the
typical corner (1.2 V, 27 C); the worst column is taken over tt, ss_cold, ss_hot, ff_cold
and ff_hot (settle rows at 1.08 V). The limits are the specification's, and noise_stage2 is
the project's own row. A pending row is not met at every corner yet, and `signoff/pending`
gives its figure and cause. The run took 26 minutes on 8 cores.

![Gain and -3 dB bandwidth of every code, schematic, tt](doc/gain_bw_tt.png)

The plot is made by `make` (bw bench at tt, `atrpga/demo.py`).

| row | limit | tt | worst over the corners | bench | netlist | status |
|---|---|---|---|---|---|---|
| function_typical | at most 0.5 dB | 0.24 | 0.24 at tt | function | schematic | met |
| function | at most 2 dB | 0.24 | 3.89 at ff_hot | function | schematic | pending |
| step_error | at most 0.25 dB | 0.0698 | 0.402 at ff_hot | gain | schematic | pending |
| settle_time | at most 1 us | 0.0697 | 0.93 at ff_hot (1.08 V) | settle | schematic | met |
| settle_cm | at most 50 mV | 19.4 | 19.4 at tt (1.08 V) | settle | schematic | met |
| lv_yield | at least 0.95 | (ss_cold only) | 0.5 at ss_cold (40 samples) | lvyield | schematic | pending |
| noise | at most 35 nV/rtHz | 55.3 | 69.2 at ff_hot | noise | schematic | pending |
| supply_current | at most 3.2 mA | 3.06 | 3.06 at tt | idd | schematic | met |
| bw_min | at least 10 MHz | 14.7 | 6.86 at ff_hot | bw | schematic | pending |
| bw_ratio | at most 1.35 | 1.26 | 1.33 at ff_cold | bw | schematic | met |
| phase_margin | at least 55 deg | 70.2 | 66.1 at ff_cold | pm | schematic | met |
| startup | at most 10 us | 1.51 | 10.2 at ff_hot | startup | schematic | pending |
| model_bw | at most 10 % | - | not measured | model | - | pending |
| logic_bench | at most 0 | - | not measured | logic | - | pending |
| logic_reset | at most 0 | - | not measured | logic | - | pending |
| flow_violations | at most 0 | - | not measured | flow | - | pending |
| flow_slack_slow | at least 0 ns | - | not measured | flow | - | pending |
| flow_slack_fast | at least 0 ns | - | not measured | flow | - | pending |
| hd3 | at most -50 dBc | (slow corners only) | -88.6 at ss_hot | hd3 | schematic | stretch, met |
| settle_time_fast | at most 0.2 us | 0.0697 | 0.93 at ff_hot (1.08 V) | settle | schematic | stretch, missed |
| noise_stage2 | at most 8 nV/rtHz | 20.8 | 34.1 at ff_hot | noise | schematic | pending |

## Use

You need the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, yosys with read_slang, Python 3
with the packages in `requirements.txt`, and the `signoff` command, the project's sign-off
tool. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure
is on the pending list.

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, synthesises the control logic to its transistor-level netlist, and runs the typical-corner gain and bandwidth of every code (`build/demo/gain_bw_tt.png`) |
| `make test` | runs the pytest tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`.ci/run` installs what these use and calls both.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | from a 2.5 kOhm source per side at VDD/2 common mode |
| outp, outn | output | 1 pF per side; common mode VDD/2 |
| g3..g0 | input | gain code 0 to 14, gain = -12 + 2 g dB; 15 acts as 14; static, from sky130_fd_sc_hd buffers |
| en | input | 1 runs; 0 turns every bias off and steers every group to its dummy |

Gain is counted from the source's open-circuit voltage. The coarse code is c = g div 3 and the
fine code f = g mod 3.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top `atrpga.spice`; `atrpga_ctrl.spice` is generated from `rtl/` |
| `rtl/` | the control logic in SystemVerilog and its yosys script |
| `benches/` | one ngspice deck a specification row |
| `atrpga/` | gm/ID tables, raw-file reading, measurements, bench post-processing, the control-logic netlister |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their cases, and the planted faults |
| `doc/` | datasheet notes, design review and design notes |
