# wessar

wessar is a 9-bit, 25 MS/s SAR ADC channel for IHP SG13G2 (sg13_lv devices, cap_cmim
capacitors). It is meant to sit eight times behind the track-and-hold of a short-reach
optical-link receiver, where its codes drive equalizer adaptation. Its main figure is 50 dB
SNDR near Nyquist from a 1.2 V supply.

The channel uses overlapped SAR conversion steps. The comparator presets each of the last
four capacitors within the clock in which the bit before it resolves, through a capture
latch and a transmission-gate multiplexer per bit, so each of the last five decisions
takes one clock instead of two. The array is a VCM-based split capacitor DAC of 4+4 bits
with a bridge capacitor, 31 cap_cmim units per side.

## Block diagram

```
 VINP --[bootstrap]--+ TOPP --------------+---> [comparator] --Q/QB---------> logic: SAR register
 VINN --[bootstrap]--+ TOPN ------------+ |     StrongARM, SR latch --OP/ON--+
                     |                  | |     clock driver (CLK AND CEN)    | CLKC
          +----------+------------------+-+---------+                         v
          | cdac: per side 4+4 split array, bridge,  |<== refdrv x4 <== E/D C7..C4 (register)
 VCM ---->| 31 units switched to VREFP, VCM, VREFN   |<== refdrv x4 <== [ovmux] x4 <== OP/ON, Q/QB, CLKC,
 [vcmgen] +------------------------------------------+                  |          ARM, SEL, E/D C3..C0
                                                                        +--> LE/LD --> SAR register (D4..D1)
 CLK --> logic (SystemVerilog, co-simulated): phase generator, SAR register, output register
         --> SAMPLE, CEN, ARM[3:0], SEL[3:0], E[7:0], D[7:0], DOUT[8:0], DVALID
```

## Results

The table below is written by `make datasheet` from the last sign-off run, so it is never
copied by hand. Transistor rows simulate the extracted cdac with every other block from its
schematic, model rows take their weights from the extracted cdac under mismatch, and the
datasheet (`doc/datasheet.rst`) gives the timing, the noise estimates and the curves. Rows
that are not met stand in `signoff/pending` with their figures.

<!-- results: written by make datasheet -->

Written by `make datasheet` from the sign-off run of 2026-12-21 21:39 UTC (`signoff run` on each configuration, as `make test` runs it).

Configuration `wessar`, verdict PASS:

| row | limit | figures | source | status |
|---|---|---|---|---|
| function_typical | at most 2 LSB | tt 0.3853 | transistors, extracted cdac | pass |
| function | at most 2 LSB | tt 0.3853; ss_cold 0.5405; ff_hot 0.3697 | transistors, extracted cdac | pass |
| staircase | at most 2 LSB | tt 0.6667; ss_cold 0.8; ff_hot 0.6 | transistors, extracted cdac | pass |
| settle | at most 0.5 LSB | tt temp=-40 0.00448; tt temp=27 0.00448; tt temp=85 0.00128; ss_cold temp=-40 0.4699; ss_cold temp=27 0.3488; ss_cold temp=85 0.3431; ff_hot temp=-40 0.003879; ff_hot temp=27 0.002521; ff_hot temp=85 0.003297 | transistors, extracted cdac | pass |
| comparator_delay | at most 1.2 ns | tt temp=-40 0.6579; tt temp=27 0.6784; tt temp=85 0.7118; ss_cold temp=-40 1.11; ss_cold temp=27 1.115; ss_cold temp=85 1.126; ff_hot temp=-40 0.4411; ff_hot temp=27 0.4826; ff_hot temp=85 0.6077 | schematic | pass |
| comparator_offset | sigma at most 2.5 mV | tt, sigma of 30 samples 1.868; ss_cold, sigma of 30 samples 1.52; ff_hot, sigma of 30 samples 2.263 | schematic | pass |
| comparator_offset_stretch | sigma at most 1.5 mV | tt, sigma of 30 samples 1.868; ss_cold, sigma of 30 samples 1.52; ff_hot, sigma of 30 samples 2.263 | schematic | stretch |
| dnl | at most 0.5 LSB | tt 0.2188 (worst of 10 samples); ss_cold 0.2917 (worst of 10 samples); ff_hot 0.209 (worst of 10 samples) | model, extracted weights | pass |
| inl | at most 1 LSB | tt 0.3064 (worst of 10 samples); ss_cold 0.3385 (worst of 10 samples); ff_hot 0.2486 (worst of 10 samples) | model, extracted weights | pass |
| sndr | at least 50 dB | tt 55.06 (worst of 10 samples); ss_cold 54.8 (worst of 10 samples); ff_hot 55.26 (worst of 10 samples) | model, extracted weights | pass |
| sfdr_stretch | at least 60 dB | tt 70.12 (worst of 10 samples); ss_cold 70.08 (worst of 10 samples); ff_hot 71.37 (worst of 10 samples) | model, extracted weights | stretch |
| power | at most 0.3 mW | tt 0.2463 | transistors, extracted cdac | pass |
| agreement | at most 1 LSB | tt 1; ss_cold 1; ff_hot 1 | model against extracted | pass |
| logic_bench | at most 0 failures | tt 0 | RTL and model (Verilator) | pass |
| logic_reset | at most 0 outputs | tt 0 | RTL (Icarus) | pass |
| flow_routed | at most 0 violations | tt 0 | routed logic | pass |
| flow_setup_slack | at least 0 ns | tt 0.0775 | routed logic | pass |
| flow_hold_slack | at least 0 ns | tt 0.0868 | routed logic | pass |
| overlap_thresholds | at most 0 | ss_cold 0 | transistors, extracted cdac | pass |
| start_up | at most 80 ns | tt 18.42; ss_cold 22.83; ff_hot 15.29 | transistors, extracted cdac | pass |
| reset_cut | at most 0 errors | tt 0; ss_cold 0; ff_hot 0 | transistors, extracted cdac | pass |
| overlap_fallback | at most 0 | tt 0; ss_cold 0; ff_hot 0 | schematic | pass |
| overlap_fallback_seen | at least 4 | ss_cold 4 | schematic | pass |
| dac_settle | at most 0.125 LSB | tt temp=-40 0.0001067; tt temp=27 0.0001067; tt temp=85 6.4e-05; ss_cold temp=-40 0.003247; ss_cold temp=27 0.006661; ss_cold temp=85 0.006447; ff_hot temp=-40 1.939e-05; ff_hot temp=27 5.818e-05; ff_hot temp=85 0.0002715 | transistors, extracted cdac | pass |
| oxide | at most 1.65 V | tt temp=-40 1.416; tt temp=27 1.415; tt temp=85 1.412; ss_cold temp=-40 1.355; ss_cold temp=27 1.323; ss_cold temp=85 1.294; ff_hot temp=-40 1.534; ff_hot temp=27 1.529; ff_hot temp=85 1.532 | transistors, extracted cdac | pass |
| overlap_settle | at most 0.125 LSB | tt 0.0212; ss_cold 0.0071; ff_hot 0.028 | transistors, extracted cdac | pass |
| comparator_hysteresis | at most 0.2 mV | tt 0.003; ss_cold 0.1; ff_hot 0.003 | schematic | pass |

Configuration `cdac`, verdict PASS:

| row | limit | figures | source | status |
|---|---|---|---|---|
| cdac_dnl | at most 0.2 LSB | tt 0.1341; ss_cold 0.172; ff_hot 0.0882 | extracted layout | pass |

<!-- end of results -->

## Start-up

Hold RST_N low for at least 80 ns after the supplies are up. In that time a precharge
divider in vcmgen brings VCM within 2 mV of the references' midpoint, drawing about 0.3 mA
from VDDA and VREFP in reset only, and every boost capacitor charges. The precharge lets go
of VCM without moving it by more than 1 mV before the first SAMPLE. The `startup` bench
measures this time with the release included, 15.3 to 22.8 ns over the corners
(the `.ci/run` of commit ae06d1f, schematic blocks with the extracted cdac), and
cuts a conversion with a reset.

## Use

You need ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`$FLOW_HOME`), KLayout with its Python module, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`. `.ci/run` installs the Python and system
packages.

| command | what it does |
|---|---|
| `make typical` | converts the near-Nyquist sine through the whole channel at 27 C (tt), prints the codes and writes `doc/typical.png` |
| `make layout` | draws the cdac with its switches (`build/layout/cdac.gds`) and writes `doc/cdac_layout.png` |
| `make extract` | converts the DC staircase at tt with the extracted cdac |
| `make corners` | runs the transistor rows at tt, ss_cold and ff_hot, without mismatch |
| `make mismatch` | runs the comparator offset rows with their 30 mismatch samples at every corner |
| `make overlap` | converts DC levels either side of the overlapped thresholds at ss_cold and ff_hot |
| `make crossed` | runs each block's shortest bench once at the crossed corners (`tests/cases/crossed.toml`) |
| `make model` | runs the behavioural model with its block simulations at every corner and mismatch sample, printing DNL, INL, SNDR and SFDR |
| `make logic` | runs the logic testbench around the model (Verilator) and the reset test (Icarus) |
| `make flow` | runs the logic through the kit's stock OpenROAD flow and prints violations, slack and the clock-to-output of each output |
| `make datasheet` | writes the datasheet's tables and plots and the results above from the last sign-off run in `build/signoff` |
| `make test` | builds the logic from source, runs the logic and measurement tests, then `signoff run` on each configuration in `signoff/` and prints the open items |
| `make cost` | runs `make test` while it records the CPU time of every simulation, prints the wall time and writes the table `doc/verification_cost.rst` |

`signoff` is the project's sign-off tool. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list (`signoff/pending`).

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one block a file, `spice/wessar.sp` the channel |
| layout/ | the klayout.db script that draws the cdac |
| rtl/ | the logic, one module a file, its co-simulation wrapper and its testbench |
| model/ | the real-number SystemVerilog model of the channel, its runs, the numpy analysis and the logic testbench around it |
| flow/ | the stock flow's configuration, constraints and the script that runs it |
| benches/ | one ngspice deck per row, the command benches and the measurement code |
| signoff/ | `wessar.toml` (the channel), `cdac.toml` (the drawn cdac), the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design failures and plots |
| tests/ | own test inputs (cases), planted faults and unit tests |
