..
   Written by benches/cpu_time.py rst from final_cpu.csv. Edit the generator, not this file.

CPU time of .ci/run of ae06d1f on 2026-12-21, 8 cores, with no other simulation running, one ngspice thread a run:

.. list-table::
   :header-rows: 1

   * - configuration
     - bench
     - runs
     - CPU-minutes a run
     - CPU-minutes
   * - wessar
     - overlap_thresholds
     - 1
     - 36.97
     - 37.0
   * - wessar
     - convert
     - 3
     - 11.36 to 13.19
     - 36.7
   * - wessar
     - staircase
     - 3
     - 10.11 to 11.70
     - 32.7
   * - wessar
     - settle
     - 9
     - 1.45 to 1.60
     - 13.6
   * - wessar
     - overlap_fallback
     - 3
     - 3.81 to 3.95
     - 11.6
   * - wessar
     - model
     - 30
     - 0.33 to 0.46
     - 11.5
   * - wessar
     - startup
     - 3
     - 3.03 to 3.53
     - 9.8
   * - wessar
     - fault bridge_one_unit: model
     - 30
     - 0.31 to 0.35
     - 9.8
   * - wessar
     - comp_offset
     - 90
     - 0.04 to 0.09
     - 4.8
   * - wessar
     - comp_hysteresis
     - 3
     - 0.46 to 0.56
     - 1.6
   * - wessar
     - comp_delay
     - 9
     - 0.14 to 0.19
     - 1.5
   * - wessar
     - fault comparator_tail: comp_delay
     - 9
     - 0.14 to 0.17
     - 1.3
   * - wessar
     - overlap_settle
     - 3
     - 0.35 to 0.44
     - 1.2
   * - cdac
     - cdac_dnl
     - 3
     - 0.24 to 0.24
     - 0.7
   * - cdac
     - drc
     - 1
     - 0.18
     - 0.2
   * - outside the sign-off folder
     - Vtb_model
     - 
     - 
     - 1.4
   * - outside the sign-off folder
     - openroad
     - 
     - 
     - 0.7
   * - outside the sign-off folder
     - klayout
     - 
     - 
     - 0.2
   * - total
     - 
     - 
     - 
     - 176.3
