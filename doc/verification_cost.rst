..
   Written by benches/cpu_time.py rst from final_cpu.csv. Edit the generator, not this file.

CPU time of .ci/run of 7c587e4 on 2026-12-21, 8 cores, beside two other ngspice runs, one ngspice thread a run:

.. list-table::
   :header-rows: 1

   * - configuration
     - bench
     - runs
     - CPU-minutes a run
     - CPU-minutes
   * - wessar
     - convert
     - 3
     - 31.75 to 35.36
     - 101.7
   * - wessar
     - overlap_thresholds
     - 1
     - 58.81
     - 58.8
   * - wessar
     - staircase
     - 3
     - 16.95 to 19.40
     - 54.5
   * - wessar
     - settle
     - 9
     - 2.26 to 3.23
     - 25.4
   * - wessar
     - fault bridge_one_unit: model
     - 30
     - 0.52 to 0.79
     - 19.1
   * - wessar
     - overlap_fallback
     - 3
     - 6.07 to 6.17
     - 18.3
   * - wessar
     - startup
     - 3
     - 4.94 to 5.86
     - 16.1
   * - wessar
     - model
     - 30
     - 0.41 to 0.53
     - 14.4
   * - wessar
     - comp_offset
     - 90
     - 0.06 to 0.10
     - 7.2
   * - wessar
     - fault comparator_tail: comp_delay
     - 9
     - 0.35 to 0.54
     - 4.2
   * - wessar
     - comp_delay
     - 9
     - 0.38 to 0.51
     - 4.0
   * - wessar
     - overlap_settle
     - 3
     - 0.99 to 1.22
     - 3.3
   * - wessar
     - comp_hysteresis
     - 3
     - 0.75 to 0.82
     - 2.4
   * - cdac
     - cdac_dnl
     - 3
     - 0.38 to 0.41
     - 1.2
   * - cdac
     - drc
     - 1
     - 0.31
     - 0.3
   * - outside the sign-off folder
     - Vtb_model
     - 
     - 
     - 2.1
   * - outside the sign-off folder
     - openroad
     - 
     - 
     - 1.1
   * - outside the sign-off folder
     - klayout
     - 
     - 
     - 0.4
   * - total
     - 
     - 
     - 
     - 334.5
