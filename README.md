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

Every figure below is from the schematic (transistors, kit resistors and capacitors, junction
areas, estimated wire loads) at tt, 1.2 V, 27 C, in the `signoff run signoff/atrpga.toml` of
this revision, unless the row names another corner. The limits are the specification's.
Rows marked pending are not met at every corner yet; `signoff/pending` gives the figure and
the reason for each.

RESULTS_TABLE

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
