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

Every figure below comes from one `signoff run` of `signoff/wessar.toml` and
`signoff/cdac.toml`, as `make test` runs them in `.ci/run` on a clean clone. The cdac is
drawn and every bench that holds it simulates the extracted array (source `layout`);
every other block is simulated from its schematic with estimated wire loads. The
behavioural model, the logic's bench and its flow are not built yet. Rows that are not
met are listed in `signoff/pending` with their figures.

| row | limit | figure | where | run |
|---|---|---|---|---|
| function_typical | at most 2 LSB | 0.41 LSB | tt | CI |
| function | at most 2 LSB | 0.41 / 0.52 / 0.47 LSB | tt / ss_cold / ff_hot | CI |
| staircase | at most 2 LSB | 0.67 / 0.80 / 0.60 LSB | tt / ss_cold / ff_hot | CI |
| settle | at most 0.5 LSB | 0.469 LSB | ss_cold, -40 C (worst of 9) | CI |
| comparator_delay | at most 1.2 ns | 1.129 ns | ss_cold, 85 C (worst of 9) | CI |
| comparator_offset | sigma at most 2.5 mV | 1.86 / 1.52 / 2.25 mV | tt / ss_cold / ff_hot, 30 samples | CI |
| comparator_offset_stretch | sigma at most 1.5 mV | 2.25 mV, missed (stretch) | ff_hot | CI |
| power | at most 0.3 mW | 0.235 mW | tt | CI |
| dac_settle (own) | at most 0.125 LSB | 0.0046 LSB | ss_cold, 85 C (worst of 9) | CI |
| oxide (own) | at most 1.65 V | 1.537 V | ff_hot, -40 C (worst of 9) | CI |
| start_up (own) | at most 300 ns | 221 / 219 / 261 ns | tt / ss_cold / ff_hot | CI |
| reset_cut (own) | 0 errors | 0 / 0 / 0 | tt / ss_cold / ff_hot | CI |
| overlap_settle (own) | at most 0.125 LSB | 0.021 / 0.008 / 0.028 LSB | tt / ss_cold / ff_hot | CI |
| comparator_hysteresis (own) | at most 0.2 mV | 0.003 / 0.1 / 0.003 mV | tt / ss_cold / ff_hot | CI |
| overlap_fallback (own) | 0 mismatches | 0 / 0 / 0 | tt / ss_cold / ff_hot | signoff sim overlap_fallback |
| overlap_fallback_seen (own) | at least 4 | 4 | ss_cold | signoff sim overlap_fallback |
| overlap_thresholds (own) | 0 misses | not measured, listed | ss_cold | the front-end search stops (see signoff/pending) |
| cdac_dnl (own, cdac.toml) | at most 0.2 LSB | 0.134 / 0.172 / 0.088 LSB | tt / ss_cold / ff_hot | CI, extracted |

The model rows (dnl, inl, sndr, sfdr_stretch, agreement), the logic rows (logic_bench,
logic_reset) and the flow rows (flow_routed, flow_setup_slack, flow_hold_slack) are not
built yet and stand in `signoff/pending`.

Timing measured in the convert bench (CI, schematic blocks with the extracted cdac): the logic's clock-to-output at the pin t_q is 0.44 ns at tt and 1.02 ns at ss_cold, the clock to CLKC at the StrongARM t_d is 0.40 and 0.55 ns, and the first evaluation follows SAMPLE's fall at the sampler by 1.17 and 0.73 ns. The comparator's input capacitance in precharge is 43.8 fF per side (comp_delay).

In the run column, CI is the `signoff run` in `.ci/run` on a clean clone of the commit that changed the VCM decoupling back to 1.074 pF.

## Start-up

Hold RST_N low for at least 300 ns after the supplies are up. VCM then sits within 2 mV
of the references' midpoint and every boost capacitor is charged. The `startup` bench
measures this time at every corner and cuts a conversion with a reset.

## Use

You need ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, KLayout with its
Python module, Python 3 with numpy, pytest and matplotlib, the IHP SG13G2 PDK under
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
| `make test` | builds the logic from source, runs the logic and measurement tests, then `signoff run` on each configuration in `signoff/` and prints the open items |

`signoff` is the project's sign-off tool. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list (`signoff/pending`).

## Layout of the project

| folder | holds |
|---|---|
| spice/ | one block a file, `spice/wessar.sp` the channel |
| layout/ | the klayout.db script that draws the cdac |
| rtl/ | the logic, one module a file, its co-simulation wrapper and its testbench |
| benches/ | one ngspice deck per row, the command benches and the measurement code |
| signoff/ | `wessar.toml` (the channel), `cdac.toml` (the drawn cdac), the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design failures and plots |
| tests/ | own test inputs (cases), planted faults and unit tests |
