Design review
=============

The plan was reviewed once before design, by working concrete cases through it at the
worst corner, and a second time later on the same basis. Each finding below gives the
failing case, its severity, what was done about it, and the test or run that covers it.
A finding whose test belongs to a part that is not built yet names that part; the part
stands on the pending list (``signoff/pending``) until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A sine through 100 ohm and the sampling switch lags the source by 0.13 to
       0.18 ns, worth 2 to 3 LSB near each zero crossing, and a gain and offset fit
       cannot remove a time shift.
     - high
     - The converted sine is scored after a three-parameter fit at the known
       frequency (amplitude, phase, offset).
     - ``benches/convert.py``; ``tests/test_measure.py`` feeds an ideal sine
       delayed by 0.5 ns, which reads below 0.1 LSB.
   * - DR-2
     - At ss_cold a decision that resolves after CLKC falls leaves C3 on VCM while
       the register stores the stale Q, so the code ends 8 LSB off.
     - high
     - The capture latch in each overlap multiplexer takes the first RZ output while
       armed, takes Q/QB if still clear when CLKC falls, and the register stores
       D4..D1 from these latches.
     - ``overlap_thresholds`` and ``overlap_fallback`` (see R3-2 and R3-7). The model's
       count of unresolved decisions comes with the model.
   * - DR-3
     - With 5 x 5 um units the top-plate parasitic reaches 8 to 16% of 16 units at
       ff_hot, so the DAC no longer spans the +90% staircase level.
     - high
     - Units of 60 to 75 fF and a top-plate parasitic of at most 7% of 16 units,
       comparator input included.
     - ``comp_delay`` prints the comparator's input capacitance in precharge
       (``cin_ff``, 43.8 fF), ``cdac_dnl`` prints the drawn array's share
       (``cpar_top_ff``, 40 fF), and the staircase row at ff_hot. Together with the
       sampling switch they come to about 8 to 9% of 16 units, over the 7% budget,
       which stays listed; the +-90% staircase still fits.
   * - DR-4
     - At ss_cold the logic's clock-to-output leaves no room for the comparator
       clock delay, so D8 would be decided before the sampling switch opens.
     - high
     - SAMPLE and CEN come from falling-edge registers, SAMPLE ends half a clock
       before the first CLKC, and t_d is 0.4 to 0.6 ns at the slow corner.
     - ``convert`` prints the measured ``t_q_ns`` and ``t_d_ns``; the flow's port
       budgets come with the flow.
   * - DR-5
     - d_cosim's own output delay defaults to 1 ns, so D8 would be decided on a
       tracking input.
     - medium
     - The d_cosim delay is 1 ps, and the logic's clock-to-output is placed in the
       output bridges.
     - ``convert`` prints ``t_q_ns``.
   * - DR-6
     - A bridge capacitor 3% off gives 0.57 LSB of DNL at the sub-array boundary.
     - high
     - The bridge is sized within 1% of (16 Cu + C_par,LSB) / 15 with C_par,LSB
       extracted from the drawn array (50.6 fF, bridge 6.85 um square).
     - ``cdac_dnl`` on the extracted weights (``signoff/cdac.toml``). The dnl row
       under mismatch and the planted bridge fault come with the model.
   * - DR-7
     - Settling to 0.5 LSB at each decision moves thresholds by up to 0.5 LSB.
     - medium
     - Each decision sees at most 1/8 LSB of DAC settling error (tau of 0.32 ns for
       the MSB, 0.24 ns for the overlapped bits).
     - Own row ``dac_settle`` (``settle.dac_err_lsb``); the model's settling term
       comes with the model.
   * - DR-8
     - Timed from the block's CLK pin, the comparator delay includes its own clock
       driver and reads 0.4 to 0.6 ns too long.
     - medium
     - ``t_resolve_ns`` is timed from CLKC at the StrongARM, and t_d is printed as
       its own figure.
     - ``comp_delay``.
   * - DR-9
     - At ff_hot a bootstrapped gate rising while the top plate still holds the
       previous sample puts 1.5 to 1.7 V across the drain-side oxide.
     - medium
     - The bottom plates return to VCM only after the switch is on, and the gate
       rises over about two RC of the top-plate network.
     - ``settle`` prints ``vox_max_v`` with alternating full-scale samples.
   * - DR-10
     - With PHASE = 0 the boost capacitors never charge during reset, and the first
       DVALID flags a junk code.
     - low
     - SAMPLE, CEN, ARM and SEL are low in reset, and DVALID first rises for a
       conversion that began with a whole SAMPLE.
     - ``make logic-check`` (every PHASE); the Icarus reset row comes with the logic
       bench.
   * - DR-11
     - Whole-channel runs of 256 clocks and 90 offset runs put CI at 30 to 72 minutes
       on 8 cores.
     - medium
     - 16 conversions per whole-channel deck, the offset by bisection inside one run,
       only the needed nodes saved.
     - The CPU time of each bench in the CI log.
   * - DR-12
     - The 1.5 mV offset stretch needs about 14 um^2 per input device, which adds
       top-plate parasitic.
     - low
     - None; the stretch row stays printed and the trade-off is given in the
       datasheet.
     - ``comparator_offset_stretch`` (printed, not gating).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - At ss_cold a transmission gate at VCM = 0.54 V gets at most 0.54 V of gate
       drive. A 1 um gate measured 150 kohm there (1.0 kohm with its NMOS gate at
       VCM + VDD), and every sampling current flows through these switches.
     - high
     - The VCM switches are NMOS only, 1 um per unit, with a boosted gate (CMG) of
       about 1.5 VDD from a capacitor charged to VDD in each reference driver. The
       boost costs power: the eight drivers draw 46 uW at tt against a budget of
       25 uW for drivers and multiplexers, which stays open.
     - ``settle`` at ss_cold (sampling through the VCM switches) and the own row
       ``dac_settle`` (settling through them after the C7 step).
   * - R2-2
     - The register clears 1.25 ns after SAMPLE rises, so 3.5 ns remain, not 4.6 ns,
       and clearing a near-full-scale code kicks the top plates by about 230 LSB.
       A bench that steps only the input would pass a sampler that leaves 1.2 LSB.
     - high
     - The settle bench starts from a held near-full-scale code, clears it at its
       real time after SAMPLE rises, and takes the worse of both input polarities.
       The sampling budget is 3.5 ns.
     - ``settle`` (row ``settle``).
   * - R2-3
     - An input that the StrongARM has not resolved when CLKC falls leaves Q at its
       previous state, which shifts each threshold by up to that input and can
       narrow a code by twice it.
     - medium
     - The comparator is sized so that the largest unresolved input is a small
       fraction of an LSB at every corner, and the model is to carry this
       hysteresis.
     - Own row ``comparator_hysteresis`` (``comp_hysteresis.unresolved_mv``); the
       model's part comes with the model.

Review of the first landing
---------------------------

The first transistor build was read block by block, a whole-channel run at ss_cold was read
as waveforms, and the revised plan was worked through again by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The channel benches preset VCM to VDD/2 under ``uic`` while the references
       ramped from zero, so VCM sat at 0.773 V at 10 ns and 0.602 V at 40 ns against
       0.54 V at ss_cold, and the first conversion read 1.8 to 2.5 LSB off.
     - high
     - Every channel bench starts with every node at zero as the supply ramp leaves
       it, and holds RST_N for the start-up time, in which VCM settles from a supply
       step to within 2 mV of the references' midpoint (300 ns then, 80 ns since the
       precharge of R4-9).
     - Own rows ``start_up`` (``startup.t_start_ns``) and ``reset_cut``
       (``startup.reset_errors``: a reset in the third conversion raises no DVALID
       for it, and the next whole conversion reads within 1 LSB).
   * - R3-2
     - ``make dr2`` at ss_cold read 241 for 248 at 0.2 mV above the negative D3
       threshold. CLKC falls 1.69 ns after the clock edge, the fallback starts only
       then, and the register took the latch at the next edge.
     - high
     - The register takes each capture latch at the end of the clock after its
       evaluation clock, SEL[j] stays high in clocks 13-j to 15-j, and the output
       register takes D1 from LD0. A waveform trace of the failing level showed the
       latch final 2.84 ns after the evaluation edge, 0.34 ns after the register had
       taken it, while C2 had moved as for a one.
     - ``make logic-check`` (the testbench drives LE/LD unknown until 0.2 ns into the
       next clock), the planted fault ``early_latch_strobe``, and the own row
       ``overlap_thresholds`` at ss_cold (``make overlap`` adds ff_hot). Every code of
       that case now reads within 1 LSB, but five of its eight pairs read one code, so
       the row stays open (listed in ``signoff/pending``).
   * - R3-3
     - The output bridges put 0.25 ns x (1.2/vddd)^8 of clock-to-output on the logic,
       a law with no process or temperature term, while 1.02 ns was measured at the
       pin at ss_cold.
     - medium
     - The bridges take the routed logic's clock-to-output from the stock flow's
       timing at its slow, typical and fast Liberty corners (0.62, 0.39 and 0.26 ns on
       E, flop straight to the pin), in one place (``spice/logic_timing.sp``) that every
       bench modelling the logic's pins includes.
     - ``make flow`` (the ``flow`` bench) prints the clock-to-output of every output
       group at each corner. ``convert`` and ``settle`` print the measured
       ``t_q_ns`` at the analog pins.
   * - R3-4
     - At ss_cold a decision at the design target plus the multiplexer (0.26 ns) and
       the driver (0.8 ns) moves C3 0.44 ns before the next evaluation, which leaves
       about twice the 1/8 LSB budget.
     - high
     - E starts the CMG discharge at once through a cascode pull-down, the references
       are released through three stages, and the decode scales with the bit's
       weight. Multiplexer and driver take 0.88 ns at ss_cold, still over the plan's
       0.4 ns, which stays listed.
     - Own row ``overlap_settle``: C3 moved by OP through the real multiplexer and
       driver, error at the next evaluation for a decision at the design target.
   * - R3-5
     - The boosted VCM switch gates and the sampler's gate were measured only while
       designing, and ``vox_max_v`` had no row.
     - medium
     - Own row ``oxide`` on the settle bench, at most 1.65 V.
     - ``oxide`` (``settle.vox_max_v``) at -40, 27 and 85 C at every corner.
   * - R3-6
     - The settle bench timed the C7 step 2.2 ns after E7, while the window from E7
       at the driver to the next evaluation is T + t_d - t_q, 2.0 ns at ss_cold.
     - medium
     - The settle bench measures t_q (through the channel's clock buffers, the
       logic's output bridge and a kit buffer) and t_d (through a second comparator's
       clock driver) on one clock edge, and reads the C7 step T + t_d - t_q after E7
       reaches its driver.
     - Own row ``dac_settle``; the bench prints ``dac_window_ns``.
   * - R3-7
     - Levels 0.2 mV from a threshold are resolved before CLKC falls, so they never
       reach the fallback, and D1 was not tested.
     - medium
     - A short bench of the comparator, four multiplexers, the drivers of C3..C0 and
       the co-simulated logic finds the input that balances the comparator and the
       one that resolves just as CLKC falls, places each at D4..D1, and compares what
       moved each capacitor with what the register and DOUT stored. At tt and ff_hot
       both RZ outputs rise on such small inputs, so the capture latch's lockout picks
       one and no input reaches the fallback there. A threshold search at ss_cold later
       met a decision finishing in the comparator's reset that fought a fallback already
       started on the old Q and left the latch half set (see the design failures); each
       multiplexer now starts its fallback 0.3 to 0.5 ns after CLKC falls.
     - Own rows ``overlap_fallback`` (0 mismatches at every corner) and
       ``overlap_fallback_seen`` (all four fallbacks taken at ss_cold);
       ``overlap_thresholds`` includes D1.
   * - R3-8
     - At the clear, a VCM switch whose plate sits at VREFN turns on with its gate at
       the boosted level, up to 1.98 V gate to drain at ff_hot.
     - medium
     - The CMG lift is slowed in proportion to the bit's load, so CMG passes
       1.65 V above a rail plate only after the plate has left the rail.
     - ``oxide`` checks every VCM switch gate to source and to drain on both sides,
       and every device of each boost circuit, while held codes of both polarities are
       cleared through the real drivers.
   * - R3-9
     - SAMPLE falls t_q after the falling edge of clock 1, so the first evaluation
       comes T/2 + t_d - t_q after it, 0.79 ns at ss_cold, not 1.0 ns.
     - low
     - The budget counts t_q. The sampling switch is off before the first
       evaluation, so only margin is lost.
     - ``convert`` prints ``t_first_eval_ns``, from SAMPLE falling at the sampler to
       the first CLKC at the StrongARM.
   * - R3-10
     - Bit errors of +0.25, -0.25 and -0.25 LSB on C6, C5 and C4, each inside a
       per-bit limit of 0.25 LSB, give 0.75 LSB of DNL at one transition.
     - low
     - The cdac's own row bounds the DNL computed from the extracted weights.
     - ``cdac_dnl`` in ``signoff/cdac.toml`` (at most 0.2 LSB at every corner).

Review of the second landing
----------------------------

The second landing was read for the cost of its verification, with a whole-channel deck at
ss_cold over the reset and two conversions run at four simulator settings, and the plan of
the second phase was worked through once more.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - CI of f182613 took 6267 s on 8 cores, and the sign-off spent about 470
       CPU-minutes, about 4 hours on a 2-core machine against CI's 120 minutes.
     - high
     - A budget of 240 CPU-minutes for ``make test`` (aiming at 200), 30 minutes on 8
       cores and 20 minutes for any one ngspice run. ``make cost`` records the CPU time
       of every simulation while the tests run. The sine and the threshold bench's
       levels are converted in two decks at once, each led by the conversion before its
       share.
     - ``make cost`` and the datasheet's verification cost section, which names the run
       it comes from. The ``.ci/run`` of ae06d1f took 176.3 CPU-minutes and 39.4
       minutes, so the CPU budget is met and the wall time stays open
       (``verification_budget`` in ``signoff/pending``).
   * - R4-2
     - Every channel log reads "Reducing trtol to 1 for xspice 'A' devices": the
       co-simulated logic sets the analog truncation tolerance of the whole circuit,
       and the 300 ns reset cost as many time points a nanosecond as the conversions.
     - medium
     - Settings chosen deck by deck by comparison (R4-10): xtrtol=5 and KLU on the
       staircase and startup decks, KLU on the convert deck with trtol 1 only in a
       4 ns window around each sampling edge and xtrtol=5 elsewhere (36 to 39% fewer
       iterations), xtrtol=7 on settle, and the reset cut to 80 ns (R4-9).
       Trapezoidal integration, looser trtol throughout and a 200 ps step limit on the
       convert deck were tried and refused.
     - The datasheet's simulator settings section, with each comparison.
   * - R4-3
     - ``make overlap`` at ff_hot: four pairs read one code. The search's first
       conversion and its repeat differed by 0.39 to 0.58 mV at ff_hot.
     - medium
     - Traced: after a reset the top plates start about 0.6 V from the input, so the
       boosted switches' gate drive and turn-off charge differ by side in the first
       conversion only (0.10 LSB). The search leads every deck with the conversion
       before it in the channel, converts in ascending order, and runs its decision
       decks at the channel's trtol of 1, because at ff_hot the capture latch takes
       the earlier of two rising RZ outputs.
     - ``overlap_thresholds`` at ss_cold in CI, and ``make overlap`` at ff_hot
       (design failures, "First conversion after reset held 0.5 mV off at ff_hot").
   * - R4-4
     - The crossed-corner table predated the routed logic's clock-to-output, and read
       dac_settle at 0.120 of 0.125 LSB with slow devices and fast passives.
     - medium
     - Re-run on commit d81f214: 0.142 LSB, missed. Traced to 18.2 fF between the C7
       and C6 gate lines on Metal3. Wider spacing mended the crossing but broke the
       settle row at ss_cold, -40 C, so the miss is listed as pending.
     - ``make crossed``; ``crossed_dac_settle`` in ``signoff/pending``.
   * - R4-5
     - The deck helpers lived in the staircase bench, which imported the model bench,
       so the model, the block parameters and the threshold search hung on each other.
     - low
     - ``benches/deck_run.py`` and ``benches/channel_levels.py`` hold the helpers, and
       every command bench imports them.
     - The command benches' tests (``make test-measure``).
   * - R4-6
     - With the reset cut, xtrtol and a 25-minute search, the estimate still came to
       about 266 CPU-minutes.
     - medium
     - The model's block simulations cut to about half their time (step limits,
       xtrtol=7 and gmin stepping, each checked against the parameters it reads),
       settle at xtrtol=7 with fewer saved nodes, and the threshold bench listed first
       among the own rows, which the sign-off starts after the specification's rows.
     - ``make cost``, whose total stands in the datasheet: model and settle came to 59
       CPU-minutes with the bridge fault, the whole-channel runs to 231.
   * - R4-7
     - A one-row ABBA input pair with shared diffusions would give dp two drain strips
       and dn one, about 15% more capacitance and an offset near 4 mV.
     - high
     - The comparator's layout must be mirror-symmetric with a two-row cross quad.
     - The comparator's layout and its own row comparator_systematic, not built yet.
   * - R4-8
     - If each interleaved channel sampled the line itself, its sampler at 99 MHz would
       limit SNDR near 40 dB by the first-order law.
     - medium
     - Where sampling happens is decided before the interleaving work, and the
       sampler's distortion is measured from a spectrum.
     - The samplers' layout and own row sampler_thd, not built yet.
   * - R4-9
     - The startup bench read VCM only before release, where a large precharge switch
       would hide 2.4 mV of release error that takes about 69 ns to recover.
     - high
     - Small precharge switches released slowly with matched legs, and the bench reads
       VCM from the release until the first SAMPLE.
     - Own rows ``start_up`` (at most 80 ns) and ``reset_cut``.
   * - R4-10
     - A setting accepted at 0.15 LSB could move a threshold by 0.47 mV and flip about
       two staircase codes.
     - high
     - A setting is kept only where every residue before a decision moves by at most
       0.1 LSB on a channel deck and 0.05 mV on the threshold and fallback decks, with
       every code unchanged.
     - ``benches/residues.py`` and its tests; the comparisons in the datasheet.

The comparisons that R4-10 asks for turned up one more case on the threshold bench's
channel decks (datasheet, Threshold bench). A reltol of 0.999e-3 instead of 1e-3, a change
that should move nothing, moved residues under 3 mV by up to 0.17 mV at ss_cold, and
residues still settling after a near-threshold decision by up to 2 mV. So the 0.05 mV bar
lies below these decks' own numerical spread, no setting can be shown to meet it there,
and the row's 0.2 mV placement is only about 1.2 times that spread. Every code stayed the
same in each comparison. The decks keep their settings; how far the row's codes depend on
the spread has not been measured beyond these runs and stays open.
