..
   Written by doc/datasheet.py (make datasheet) from the sign-off run of 2026-12-21 21:39 UTC,
   build/signoff/*/spec/values.csv and report.json. Edit the generator, not this file.

Configuration ``wessar`` (verdict PASS)

.. list-table::
   :header-rows: 1
   :widths: 18 16 36 18 12

   * - row
     - limit
     - figures
     - source
     - status
   * - function_typical
     - at most 2 LSB
     - tt 0.3853
     - transistors, extracted cdac
     - pass
   * - function
     - at most 2 LSB
     - tt 0.3853; ss_cold 0.5405; ff_hot 0.3697
     - transistors, extracted cdac
     - pass
   * - staircase
     - at most 2 LSB
     - tt 0.6667; ss_cold 0.8; ff_hot 0.6
     - transistors, extracted cdac
     - pass
   * - settle
     - at most 0.5 LSB
     - tt temp=-40 0.00448; tt temp=27 0.00448; tt temp=85 0.00128; ss_cold temp=-40 0.4699; ss_cold temp=27 0.3488; ss_cold temp=85 0.3431; ff_hot temp=-40 0.003879; ff_hot temp=27 0.002521; ff_hot temp=85 0.003297
     - transistors, extracted cdac
     - pass
   * - comparator_delay
     - at most 1.2 ns
     - tt temp=-40 0.6579; tt temp=27 0.6784; tt temp=85 0.7118; ss_cold temp=-40 1.11; ss_cold temp=27 1.115; ss_cold temp=85 1.126; ff_hot temp=-40 0.4411; ff_hot temp=27 0.4826; ff_hot temp=85 0.6077
     - schematic
     - pass
   * - comparator_offset
     - sigma at most 2.5 mV
     - tt, sigma of 30 samples 1.868; ss_cold, sigma of 30 samples 1.52; ff_hot, sigma of 30 samples 2.263
     - schematic
     - pass
   * - comparator_offset_stretch
     - sigma at most 1.5 mV
     - tt, sigma of 30 samples 1.868; ss_cold, sigma of 30 samples 1.52; ff_hot, sigma of 30 samples 2.263
     - schematic
     - stretch, gates nothing
   * - dnl
     - at most 0.5 LSB
     - tt 0.2188 (worst of 10 samples); ss_cold 0.2917 (worst of 10 samples); ff_hot 0.209 (worst of 10 samples)
     - model, extracted weights
     - pass
   * - inl
     - at most 1 LSB
     - tt 0.3064 (worst of 10 samples); ss_cold 0.3385 (worst of 10 samples); ff_hot 0.2486 (worst of 10 samples)
     - model, extracted weights
     - pass
   * - sndr
     - at least 50 dB
     - tt 55.06 (worst of 10 samples); ss_cold 54.8 (worst of 10 samples); ff_hot 55.26 (worst of 10 samples)
     - model, extracted weights
     - pass
   * - sfdr_stretch
     - at least 60 dB
     - tt 70.12 (worst of 10 samples); ss_cold 70.08 (worst of 10 samples); ff_hot 71.37 (worst of 10 samples)
     - model, extracted weights
     - stretch, gates nothing
   * - power
     - at most 0.3 mW
     - tt 0.2463
     - transistors, extracted cdac
     - pass
   * - agreement
     - at most 1 LSB
     - tt 1; ss_cold 1; ff_hot 1
     - model against extracted
     - pass
   * - logic_bench
     - at most 0 failures
     - tt 0
     - RTL and model (Verilator)
     - pass
   * - logic_reset
     - at most 0 outputs
     - tt 0
     - RTL (Icarus)
     - pass
   * - flow_routed
     - at most 0 violations
     - tt 0
     - routed logic
     - pass
   * - flow_setup_slack
     - at least 0 ns
     - tt 0.0775
     - routed logic
     - pass
   * - flow_hold_slack
     - at least 0 ns
     - tt 0.0868
     - routed logic
     - pass
   * - overlap_thresholds
     - at most 0
     - ss_cold 0
     - transistors, extracted cdac
     - pass
   * - start_up
     - at most 80 ns
     - tt 18.42; ss_cold 22.83; ff_hot 15.29
     - transistors, extracted cdac
     - pass
   * - reset_cut
     - at most 0 errors
     - tt 0; ss_cold 0; ff_hot 0
     - transistors, extracted cdac
     - pass
   * - overlap_fallback
     - at most 0
     - tt 0; ss_cold 0; ff_hot 0
     - schematic
     - pass
   * - overlap_fallback_seen
     - at least 4
     - ss_cold 4
     - schematic
     - pass
   * - dac_settle
     - at most 0.125 LSB
     - tt temp=-40 0.0001067; tt temp=27 0.0001067; tt temp=85 6.4e-05; ss_cold temp=-40 0.003247; ss_cold temp=27 0.006661; ss_cold temp=85 0.006447; ff_hot temp=-40 1.939e-05; ff_hot temp=27 5.818e-05; ff_hot temp=85 0.0002715
     - transistors, extracted cdac
     - pass
   * - oxide
     - at most 1.65 V
     - tt temp=-40 1.416; tt temp=27 1.415; tt temp=85 1.412; ss_cold temp=-40 1.355; ss_cold temp=27 1.323; ss_cold temp=85 1.294; ff_hot temp=-40 1.534; ff_hot temp=27 1.529; ff_hot temp=85 1.532
     - transistors, extracted cdac
     - pass
   * - overlap_settle
     - at most 0.125 LSB
     - tt 0.0212; ss_cold 0.0071; ff_hot 0.028
     - transistors, extracted cdac
     - pass
   * - comparator_hysteresis
     - at most 0.2 mV
     - tt 0.003; ss_cold 0.1; ff_hot 0.003
     - schematic
     - pass

Configuration ``cdac`` (verdict PASS)

.. list-table::
   :header-rows: 1
   :widths: 18 16 36 18 12

   * - row
     - limit
     - figures
     - source
     - status
   * - cdac_dnl
     - at most 0.2 LSB
     - tt 0.1341; ss_cold 0.172; ff_hot 0.0882
     - extracted layout
     - pass

Timing at each corner (whole channel in the convert bench, comparator in comp_delay)

.. list-table::
   :header-rows: 1

   * - corner
     - t_q (ns)
     - t_d (ns)
     - CLKC high (ns)
     - SAMPLE fall to first CLKC (ns)
     - resolve, 2 mV (ns)
     - decision after CLK (ns)
   * - tt, 27 C
     - 0.61
     - 0.39
     - 1.14
     - 0.99
     - 0.68
     - 1.07
   * - ss_cold, -40 C
     - 1.06
     - 0.55
     - 1.15
     - 0.67
     - 1.11
     - 1.66
   * - ff_hot, 85 C
     - 0.41
     - 0.31
     - 1.14
     - 1.15
     - 0.61
     - 0.92

Noise estimates from .noise (model bench, first sample of each corner)

.. list-table::
   :header-rows: 1

   * - corner
     - quantization
     - sampled, differential
     - comparator
     - total
     - SNR (dB, full-scale sine)
   * - tt
     - 0.289
     - 0.038
     - 0.024
     - 0.292
     - 55.8
   * - ss_cold
     - 0.289
     - 0.037
     - 0.020
     - 0.292
     - 55.9
   * - ff_hot
     - 0.289
     - 0.038
     - 0.026
     - 0.292
     - 55.8

