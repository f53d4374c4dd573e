wessar datasheet
================

wessar is a 9-bit, 25 MS/s SAR ADC channel for IHP SG13G2. It samples a differential input
on the top plates of a VCM-based split capacitor array through two bootstrapped switches,
resolves the four MSBs in two clocks each and overlaps the last five decisions, one clock
each. The cdac is drawn and every bench that holds it simulates the extracted array. The
other analog blocks are simulated from their schematics with estimated wire loads, and the
logic is co-simulated from its RTL. Linearity and noise come from a behavioural model whose
parameters are simulated at each corner and mismatch sample. Every figure names the run
that made it and whether it comes from the model, the schematic or the extracted layout.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VINP, VINN
     - in
     - differential input, common mode VDD/2, full scale 2 VDD peak-to-peak, for a
       source of 100 ohm per side
   * - VDDA, VSSA
     - supply
     - analog supply, 1.08 to 1.32 V
   * - VREFP, VREFN
     - in
     - references, tied to VDDA and VSSA on their own routing
   * - VDDD, VSSD
     - supply
     - logic supply
   * - CLK
     - in
     - 400 MHz, 16 clocks a conversion
   * - RST_N
     - in
     - asynchronous reset, released synchronously inside
   * - PHASE[2:0]
     - in
     - the counter starts at 2 PHASE after reset, so eight channels can run two
       clocks apart
   * - DOUT[8:0], DVALID
     - out
     - offset-binary code, and DVALID high for one clock when DOUT changes

Timing
------

Clock k starts at the rising edge k of CLK (T = 2.5 ns).

.. list-table::
   :header-rows: 1

   * - clocks
     - what happens
   * - falling edge of 15 to falling edge of 1
     - SAMPLE high, the bootstrapped switches track
   * - rising edge of 0
     - the register clears, every bottom plate returns to VCM
   * - 2, 4, 6, 8
     - the comparator decides D8, D7, D6, D5, and the register moves C7..C4 at the
       next edge
   * - 10 to 13
     - the comparator decides D4..D1, and each capture latch moves C3..C0 within the
       same clock, through its multiplexer (SEL[j] high in clocks 13-j to 15-j)
   * - 11 to 14
     - the register takes each capture latch at the edge that ends the clock after
       its decision, when the latch is final even after a fallback
   * - 14
     - the comparator decides D0
   * - rising edge of 15
     - DOUT loads D8..D2 from the register, D1 from its capture latch and D0 from the
       comparator, DVALID rises

The sixteen clocks are spent as follows: two for sampling, two for each of the four MSBs
(the comparator decides in the first, the register moves the capacitor at its end and the
array settles through the second), and six for the five overlapped bits, one each plus the
clock in which the register takes the last capture latch. The budget of each step is set by
these delays, measured at each corner in the sign-off run (see Results for the figures):

.. list-table::
   :header-rows: 1

   * - delay
     - from, to
     - what it limits
   * - t_q
     - CLK at the logic's pin to E, D, SEL, ARM, SAMPLE and CEN at the analog blocks
     - the MSB capacitor settles over T + t_d - t_q (row ``dac_settle``)
   * - t_d
     - CLK to CLKC at the StrongARM
     - the first evaluation after SAMPLE falls, and every decision time
   * - CLKC high
     - the comparator's evaluation window
     - an input still unresolved when CLKC falls keeps the previous decision
       (row ``comparator_hysteresis``); each capture latch starts that fallback about
       0.3 to 0.5 ns after CLKC falls (a deck of its delay inverters alone), once a
       decision still finishing in the comparator's reset has set Q
   * - resolve
     - CLKC to the SR latch output for 2 mV (row ``comparator_delay``)
     - the overlapped capacitor moves after t_d plus resolve, multiplexer and driver
       (row ``overlap_settle``)

The logic's t_q comes from its routed layout (``make flow``). The registers drive the
analog pins directly, and the stock OpenROAD flow of the kit times the latest of them (E,
clock tree and flop) at its slow, typical and fast Liberty corners as 0.62, 0.39 and
0.26 ns. The channel's output bridges carry those figures at ss_cold, tt and ff_hot ahead
of a kit buffer that stands for the flop's output stage, so the t_q measured at the analog
pins in the benches is longer than the flow's and the channel is timed with margin.

In reset SAMPLE, CEN, ARM and SEL are low and every E is high, so the boost capacitors of
the sampling switches and of the VCM switch gates are charged before the first
conversion. DVALID first rises for a conversion that began with a whole SAMPLE.

Start-up
--------

After the supplies are up you must hold RST_N low for at least 80 ns. While RST_N is low, a
precharge divider in vcmgen drives VCM to the references' midpoint. It has 2 kohm a leg,
1/25 of the main divider in the same rppd shape, and reaches VCM through a complementary
switch pair, which gives a time constant of 4 to 8 ns over the corners. In the same time
every boost capacitor charges to 99% of the supply. The precharge draws about 0.3 mA from
VDDA and VREFP, in reset only.

When RST_N rises, the pair turns off on two mirrored RC edges, so the channel charge and
gate overlap of its PMOS cancel those of its NMOS, and the precharge current is cut a few
nanoseconds later. From then on the main divider alone holds VCM, with a time constant of
about 69 ns, so VCM must already be right at release and stay right.

The ``startup`` bench steps the supplies from zero and measures the start-up time t_start:
the time after the supply step until VCM is within 2 mV of the references' midpoint and
every boost capacitor is charged to 99%. The release is part of it, because the bench
also watches VCM from the release of RST_N until the first SAMPLE begins, and an error over
2 mV in that window extends t_start to its end. t_start must not exceed 80 ns (row
``start_up``), and every channel bench releases RST_N 82.5 ns after the start of its supply
ramp, 1.5 ns after a clock edge. The figures below come from ``signoff sim`` of the
``startup`` bench in the ``.ci/run`` of commit ae06d1f, with the blocks from their
schematics and the extracted cdac.

.. list-table::
   :header-rows: 1

   * - corner
     - t_start (ns)
     - VCM at release (mV)
     - largest VCM error from release to the first SAMPLE (mV)
     - reset current, VDDA and VREFP (mA)
     - VCM at the end of the first SAMPLE (mV)
   * - tt
     - 18.4
     - -0.09
     - 0.37
     - 0.311
     - +29.3
   * - ss_cold
     - 22.8
     - -0.08
     - 0.42
     - 0.257
     - +18.1
   * - ff_hot
     - 15.3
     - +0.19
     - 0.63
     - 0.376
     - +37.5

The window ends as the first SAMPLE begins because the clear in every SAMPLE moves VCM
through the boosted VCM switches, and the main divider does not remove that within a
conversion. The last column shows it for the first conversion. Later conversions sample
with VCM about as far above the midpoint: 26.5 mV at tt and 22 to 23 mV at ss_cold in the
second and third SAMPLE, in a run of the same deck that saved VCM. In VCM-based switching
such an error moves only the common mode of the array.

A reset asserted later cuts the conversion under way, raises no DVALID for it, and the next
whole conversion is right (row ``reset_cut``). It turns the precharge on again: its current
switch closes first and the pair follows about 1.5 ns later, once the divider's midpoint has
returned from VREFP, so VCM is not pulled towards VREFP.

Results
-------

The tables below are written by ``make datasheet`` from the last ``signoff run`` of
``signoff/wessar.toml`` and ``signoff/cdac.toml``, as ``make test`` runs them in
``.ci/run`` on a clean clone. The source column says where each figure comes from.
Transistor rows hold the extracted cdac with every other block from its schematic. Model
rows take each side's bit weights and top-plate capacitance from the extracted cdac under
that sample's mismatch. A row that is not met stands in ``signoff/pending`` with its
figure and reason.

.. include:: results.rst

The own row ``overlap_thresholds`` converts DC levels 0.2 mV either side of the D4 to D1
thresholds through the whole channel, after a search has placed each threshold to 0.1 mV on
the capture latches' own decisions in the channel's front end. The search converts the
thresholds in ascending order, as the channel run does, and leads every deck with one
conversion that stands for the one before it in the channel, because the first conversion
after a reset is held 0.10 LSB off at ff_hot (see the design failures). Its decision decks
run at the channel's trtol of 1, because at ff_hot the capture latch takes the earlier of
two rising RZ outputs and the decision follows the time step. At ss_cold, the row's corner,
every one of the 16 codes was the ideal one in the ``.ci/run`` of commit ae06d1f (schematic
blocks with the extracted cdac), with each threshold 0.2 to 0.5 mV nearer mid-scale than
the level at which its residue is zero. ``make overlap`` runs the bench at ff_hot too. There
the thresholds sit 1.26 to 1.48 mV nearer mid-scale than their residue-zero levels on
the negative side and 0.08 to 0.35 mV on the positive side, and a run of the bench on commit
1b4e4d5 (``signoff sim`` at ff_hot, as ``make overlap`` runs it) read every one of the 16
codes right, with each pair reading two codes. It took 142 CPU-minutes in 77 minutes of
wall time, 109 of them in a search of six rounds.

The noise figures are estimates. ngspice has no periodic noise analysis and its devices
are silent in a transient, so the model draws a sampled noise whose rms value is the
integrated output noise of a top plate in ``.noise`` (the sampling path and the bottom-plate
switches, 1 kHz to 10 THz, about twice kT/C of the top plate), and a comparator noise that
is the input pair's noise density in ``.noise`` at its integrating operating point over
the bandwidth 1/(2 t_int) of its integration time.

.. figure:: model_spectrum.png

   Spectrum of the -1 dBFS tone at 10.93 MHz, 4096 samples, from the model at the corner
   and seed with the lowest SNDR in the sign-off run.

.. figure:: model_linearity.png

   Code-density DNL and INL from the model (65536 samples of a sine 0.5 dB over full
   scale) at the corner and seed with the largest DNL in the sign-off run.

.. figure:: staircase_model.png

   The 16-level staircase on transistors less the same levels through the model at each
   corner (row ``agreement``, at most 1 code).

.. figure:: offset_histogram.png

   Comparator offset over the 30 fixed-seed mismatch samples of each corner
   (``comp_offset``, schematic).

.. figure:: typical.png

   Codes of the -1 dBFS tone at 10.94 MHz against the fitted input, tt, 27 C (the convert
   bench, schematic blocks with the extracted cdac; ``make typical`` runs the same bench).

Crossed corners
---------------

The rows hold at the three corners of the specification. Each block's shortest bench was
also run once at the crossings that the supply and temperature ranges allow, with slow
devices against fast passives and the reverse, each at its own temperature (``make
crossed`` on commit d81f214, schematic blocks with the extracted cdac, the routed logic's
clock-to-output in the channel).

.. list-table::
   :header-rows: 1

   * - corner
     - settle (LSB)
     - dac_settle (LSB)
     - oxide (V)
     - comparator_delay (ns)
     - comparator_hysteresis (mV)
     - overlap_settle (LSB)
   * - ss, 1.32 V, -40 C, passives wcs
     - 0.005
     - 0.0001
     - 1.614
     - 0.638
     - 0.003
     - 0.017
   * - ff, 1.08 V, 85 C, passives bcs
     - 0.002
     - 0.0001
     - 1.259
     - 0.788
     - 0.003
     - 0.025
   * - ss, 1.08 V, -40 C, passives bcs
     - 0.174
     - 0.142 (missed)
     - 1.339
     - 1.095
     - 0.1
     - 0.025
   * - ff, 1.32 V, 85 C, passives wcs
     - 0.0004
     - 0.0002
     - 1.593
     - 0.606
     - 0.003
     - 0.024
   * - limit
     - 0.5
     - 0.125
     - 1.65
     - 1.2
     - 0.2
     - 0.125

One row is missed at one crossing. With slow devices and fast passives the C7 step
leaves 0.142 LSB at the next evaluation, over the 0.125 LSB of dac_settle, because the
falling C7 gate pulls the boosted C6 gate down by 0.21 V through the 18.2 fF between their
Metal3 lines, and the fast passives have left that gate at 1.50 V instead of 1.58 V. Moving
the lines apart mended this crossing but took the settle row at ss_cold, -40 C, past its
limit (see the design failures), so the miss stays listed as pending. The gate oxide at the
slow corner with the high supply comes close (1.614 V of 1.65 V).

Verification cost
-----------------

Every ngspice run takes one thread. ``make cost`` runs ``make test`` while it records the
CPU time of every process started below it, read from /proc, and writes the table below
(``doc/verification_cost.rst``) with the run it comes from. The budget is 240 CPU-minutes
for ``make test``, aiming at 200, 30 minutes of wall time on 8 cores, and 20 minutes for
any one ngspice run.

.. include:: verification_cost.rst

The run in that table, the ``.ci/run`` of commit ae06d1f on a clean clone with no other
simulation on the machine, took 176.3 CPU-minutes and 2362 s (39.4 minutes) of wall time
on 8 cores. It meets the CPU budget and its aim, and misses the wall time. Its longest
ngspice run took 11.4 CPU-minutes (the staircase at ff_hot). The ``.ci/run`` of commit
7c587e4 took 334.5 CPU-minutes and 77.8 minutes, beside two more ngspice runs, so 11 to 13
simulations shared the 8 cores for most of it. That load alone makes a run cost more: the
staircase, whose settings did not change between the two runs, took 17.0 to 19.4
CPU-minutes a run then and 10.1 to 11.7 now. The iterations are the measure that the load
does not move, and the sampling windows of the convert deck cut them by 36 to 39%. The
record of ``make test`` on commit f182613, made on a machine running other simulations,
read 441.8 CPU-minutes below the sign-off folder with four whole-channel runs cut short by
time-outs.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU-minutes a run, f182613
     - CPU-minutes a run, 7c587e4 (loaded)
     - CPU-minutes a run, ae06d1f
     - what changed
   * - convert (3 runs)
     - 30 to 35
     - 31.8 to 35.4
     - 11.4 to 13.2
     - reset of 80 ns, KLU, two decks at once, then trtol 1 only around the sampling edges
   * - staircase (3)
     - 30 to 37
     - 17.0 to 19.4
     - 10.1 to 11.7
     - reset of 80 ns, xtrtol=5 and KLU
   * - overlap_thresholds (1, ss_cold)
     - about 77
     - 58.8
     - 37.0
     - search 16.0 and channel levels in two decks 21.0
   * - startup (3)
     - 13 to 14
     - 4.9 to 5.9
     - 3.0 to 3.5
     - reset of 80 ns, xtrtol=5 and KLU
   * - settle (9)
     - about 3.8
     - 2.3 to 3.2
     - 1.45 to 1.60
     - xtrtol=7, fewer saved nodes, then KLU and shorter runs
   * - model (30 samples, and 30 for the bridge fault)
     - about 1
     - 0.41 to 0.53, fault 0.52 to 0.79
     - 0.33 to 0.46, fault 0.31 to 0.35
     - step limits, xtrtol=7 and gmin stepping by deck, then early stops and KLU
   * - overlap_fallback (3)
     - 5.6 to 6.9
     - 6.1 to 6.2
     - 3.8 to 4.0
     - KLU and a shorter run on the co-simulated deck
   * - comp_offset (90 samples)
     - about 0.12
     - 0.06 to 0.10
     - 0.04 to 0.09
     - none

One whole convert deck at ss_cold with the 80 ns reset took 57 139 time points and 208 538
iterations, and its two halves 66 230 time points and 240 038 iterations together (the
comparison in the simulator settings below), 148 446 with the sampling windows. The
sign-off starts the benches of the specification's rows first and the project's own rows
after them, and runs the faults last. In the run above the specification's rows kept all
8 cores busy for their 101.6 CPU-minutes, and the own rows started 13.5 minutes in. The
threshold bench's residue deck, decision round and channel decks then ran one after the
other until 33.6 minutes (2.2, 7.2 and 10.7 minutes), while the other own rows were done by
18 minutes and most cores stood idle. The faults took the last 5.8 minutes, the bridge
fault's 30 model runs two at a time.

One run of the threshold bench at ss_cold (``signoff sim`` on commit ae06d1f with the
bench changed) tried four decks at a time instead of two, for the decision round and for
the channel levels. The four channel decks took 6.6 minutes instead of 10.7, for 26.3
CPU-minutes instead of 21.0. Cut four ways, the decision round led D2- from another
conversion, its first probes no longer held the threshold, and the search took three
more rounds, 12.5 minutes and 23.9 CPU-minutes instead of 9.4 and 16.0. Every code was
still the ideal one. The chain took 19.1 minutes instead of 20.1, so the change was not
taken. Four channel decks behind the present search would shorten the chain to about 16
minutes and the wall time to about 35 minutes, still over the 30 minutes.

Simulator settings
~~~~~~~~~~~~~~~~~~

Every deck runs with the configuration's reltol of 1e-4 and gear integration, and the
whole-channel decks relax reltol to 1e-3. Two more settings decide most of a deck's
cost. Once a circuit holds an XSPICE device (the co-simulated logic, or the bridges of the
timing probe that ``settle`` and the model's step deck include), ngspice lowers trtol
from 7 to 1 for the whole circuit, and ``set xtrtol=N`` in ``.control`` before the
``tran`` line sets it to N instead. ``tran TSTEP`` also limits the internal step to TSTEP
unless the line gives a step limit of its own.

A setting is taken only after a run with it has been compared with a run at the settings
before, on the same deck. On a channel deck every residue before a decision (the
differential top-plate voltage as CLKC crosses mid-rail, at every evaluation of the run)
must move by at most 0.1 LSB of that corner, on the fallback deck by at most 0.05 mV,
and every code must stay the same. The comparison is made at ss_cold, where the LSB is
smallest and settling slowest, and confirmed at ff_hot. To repeat it, write CLKC, the top
plates, DVALID and DOUT with ``wrdata`` in both runs and compare the two tables:

.. code-block:: sh

   python3 benches/residues.py reference.txt trial.txt --vdd 1.08 --limit-lsb 0.1

The settle bench takes a setting only where each of its figures moves by at most a
quarter of its row's margin at the row's worst corner, and the model's decks only where
each parameter stays within the bar given below. Unless a line says otherwise, every run
in this section is ngspice on a deck that ``signoff sim`` or a command bench wrote for
commit b5f410a, with schematic blocks and the extracted cdac, changed only in its settings
and its saved nodes, on one thread of a machine shared with other runs. An iteration cost
up to 60% more in one run than in another with the machine's load, so the iterations are
the firmer measure of cost.

Settings by deck
^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - deck
     - settings
     - CPU-s before and after, at the corner measured
   * - convert
     - reltol 1e-3, KLU, in two decks at once, trtol 1 around each sampling edge and xtrtol=5 elsewhere
     - 2087 to 1841 (ss_cold, whole deck; iterations unchanged), then 15% more for the split, then 38% fewer iterations with the windows
   * - staircase (``benches/channel_settings.sp``)
     - reltol 1e-3, xtrtol=5, KLU
     - 2124 to 1002 (ss_cold, whole deck; 253 731 to 148 205 iterations)
   * - startup (``benches/channel_settings.sp``)
     - reltol 1e-3, xtrtol=5, KLU
     - 713 to 448 (ss_cold, ngspice's analysis time; 67 077 to 39 607 iterations)
   * - level decks of the threshold search
     - reltol 1e-3; KLU and windows compared and refused (Threshold bench, below)
     - unchanged
   * - overlap_fallback
     - KLU and a run 2.5 ns shorter on the co-simulated deck (Block benches, below)
     - 343 (ss_cold, both decks) before; 35 741 to 35 235 iterations
   * - settle
     - xtrtol=7, then KLU and shorter runs (Block benches, below)
     - 172 to 107 (ss_cold, -40 C; 42 013 to 32 159 iterations), then 32 279 to 31 641
   * - model block simulations
     - step limits, xtrtol=7 and gmin stepping by deck, then early stops and KLU, below
     - 46.0 to 23.1 (tt), 39.1 to 20.9 (ss_cold), without the model itself

Channel decks
^^^^^^^^^^^^^

The short decks hold the reset and three conversions (437.5 ns, 27 evaluations). At the
settings before, their 27 residues and three codes equal those of the first three
conversions of the whole decks, so they stand in for the whole decks in the sweeps. The
LSB is 4.22 mV at ss_cold and 5.16 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - setting
     - CPU-s
     - time points
     - iterations
     - largest residue move
     - codes
   * - convert, short
     - ss_cold
     - settings before: reltol 1e-3, trtol 1, step at most 50 ps
     - 793
     - 29 037
     - 99 553
     -
     -
   * -
     -
     - reltol 0.999e-3, a change that should move nothing
     - 821
     - 29 167
     - 99 777
     - 0.042 mV (0.010 LSB)
     - equal
   * -
     -
     - xtrtol=2
     - 651
     - 22 137
     - 77 483
     - 0.189 mV (0.045 LSB)
     - equal
   * -
     -
     - xtrtol=3
     - 514
     - 18 854
     - 66 493
     - 0.334 mV (0.079 LSB)
     - equal
   * -
     -
     - xtrtol=5, on two conversions (390 ns; 712 s, 25 222 points, 85 490 iterations before)
     - 478
     - 14 454
     - 50 006
     - 62 mV: a D4 decision reversed
     - equal (one code)
   * -
     -
     - step at most 250 ps
     - 727
     - 25 215
     - 90 643
     - 0.386 mV (0.092 LSB)
     - equal
   * -
     -
     - vntol 1e-5, abstol 1e-10
     - 735
     - 29 047
     - 97 137
     - 0.234 mV (0.055 LSB)
     - equal
   * -
     -
     - KLU
     - 604
     - 29 072
     - 99 687
     - 0.167 mV (0.040 LSB)
     - equal
   * -
     -
     - KLU, step at most 100 ps
     - 678
     - 26 404
     - 93 694
     - 0.492 mV (0.117 LSB)
     - equal
   * - convert, whole
     - ss_cold
     - settings before
     - 2087
     - 70 917
     - 253 848
     -
     -
   * -
     -
     - xtrtol=2
     - 1583
     - 53 172
     - 196 963
     - 0.757 mV (0.179 LSB)
     - equal
   * -
     -
     - xtrtol=3
     - 1332
     - 45 241
     - 170 711
     - 58 mV: conversion 10 read 335, not 336
     - differ
   * -
     -
     - KLU
     - 1841
     - 70 911
     - 253 877
     - 0.236 mV (0.056 LSB)
     - equal
   * - convert, short
     - ff_hot
     - settings before
     - 699
     - 29 550
     - 96 761
     -
     -
   * -
     -
     - KLU
     - 672
     - 29 551
     - 96 764
     - below 0.1 uV
     - equal
   * - staircase, short
     - ss_cold
     - settings before
     - 775
     - 29 054
     - 99 697
     -
     -
   * -
     -
     - xtrtol=5
     - 463
     - 16 494
     - 58 304
     - 0.133 mV (0.032 LSB)
     - equal
   * -
     -
     - xtrtol=7
     - 341
     - 15 101
     - 54 342
     - 0.147 mV (0.035 LSB)
     - equal
   * - staircase, whole
     - ss_cold
     - settings before
     - 2124
     - 70 834
     - 253 731
     -
     -
   * -
     -
     - xtrtol=5
     - 987
     - 38 655
     - 148 205
     - 0.285 mV (0.068 LSB)
     - equal
   * -
     -
     - xtrtol=5, KLU
     - 1002
     - 38 655
     - 148 205
     - 0.285 mV (0.068 LSB)
     - equal
   * -
     -
     - xtrtol=7
     - 1232
     - 35 216
     - 137 540
     - 0.188 mV (0.045 LSB)
     - equal
   * - staircase, short
     - ff_hot
     - settings before
     - 804
     - 29 509
     - 96 719
     -
     -
   * -
     -
     - xtrtol=3
     - 650
     - 20 611
     - 68 589
     - 0.146 mV (0.028 LSB)
     - equal
   * -
     -
     - xtrtol=5
     - 539
     - 18 712
     - 63 460
     - 0.256 mV (0.050 LSB)
     - equal
   * -
     -
     - xtrtol=5, KLU
     - 496
     - 18 712
     - 63 460
     - 0.256 mV (0.050 LSB)
     - equal
   * -
     -
     - xtrtol=7
     - 452
     - 16 111
     - 54 133
     - 1.078 mV (0.209 LSB)
     - equal
   * - convert, short, 80 ns reset
     - ss_cold
     - settings before: reltol 1e-3, KLU, gear
     - 637
     - 18 679
     - 66 828
     -
     -
   * -
     -
     - trapezoidal integration
     - 523
     - 13 163
     - 48 759
     - 0.498 mV (0.118 LSB)
     - one differs (445, 444)
   * - startup, whole
     - ss_cold
     - settings before: reltol 1e-3
     - 713
     - 18 788
     - 67 077
     -
     -
   * -
     -
     - xtrtol=5, KLU
     - 448
     - 10 360
     - 39 607
     - 0.108 mV (0.026 LSB), see below
     - equal
   * - startup, whole
     - ff_hot
     - settings before: reltol 1e-3
     - 753
     - 21 059
     - 72 684
     -
     -
   * -
     -
     - xtrtol=5, KLU
     - 498
     - 12 305
     - 45 466
     - 0.317 mV (0.061 LSB)
     - equal

The convert deck takes KLU, which factors its matrix in about a third of the time and
leaves the iterations as they were (factor and solve took 87 instead of 238 s of the whole
run). A looser trtol moves the clock and SAMPLE edges by 4 to 12 ps, and the sine's slope,
up to 66 mV/ns at ss_cold, turns that into held samples: xtrtol=3 passed on the short deck
and failed on the whole one. Once SAMPLE has fallen, the held charge no longer follows the
input, and the decisions see a still residue, as in the staircase. So the deck runs at
trtol 1 only in a window around each sampling edge and at xtrtol=5 elsewhere. The window
opens 1.25 ns before the falling clock edge that ends the sampling phase (12.275 ns after
RST_N is released, then every 40 ns) and closes 2.75 ns after it. The transient stops at
each window edge, and ``set xtrtol``, ``delete all`` and ``resume`` change the setting,
which ngspice confirms at each resume. The deck prints where SAMPLE crossed mid-rail in each
window, and the bench fails unless that lies at least 1.25 ns after the window opens and
1 ns before it closes. It lay at 0.64 of the window at ss_cold and at 0.44 at ff_hot.

The windows were compared with trtol 1 throughout on the same decks. The decks are those
that ``signoff sim`` wrote for commit e0ce716 with the windows added, run by ngspice on a
machine running six to ten simulations on eight cores. The residues are read as CLKC
crosses mid-rail and, before the comparator's kickback, as it crosses a tenth of the
supply.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - CPU-s, trtol 1 and windows
     - iterations, trtol 1 and windows
     - largest residue move, at mid-rail and at a tenth
     - codes
   * - convert, samples 1 to 8
     - ss_cold
     - 923 and 605
     - 113 883 and 70 394
     - 0.058 and 0.059 LSB
     - equal
   * - convert, samples 8 to 16
     - ss_cold
     - 1023 and 630
     - 126 155 and 78 052
     - 0.049 and 0.057 LSB
     - equal
   * - convert, samples 1 to 4
     - ff_hot
     - 607 and 346
     - 72 352 and 46 673
     - 0.138 and 0.013 LSB
     - equal

The one move above 0.1 LSB at ff_hot is read at mid-rail, 20 ps into the kickback of the
third evaluation of conversion 3, which the step control shifts by a few picoseconds. Before
the kickback that residue moved by 0.013 LSB, and the staircase was taken on the same
reading. The whole bench with the windows read the same 16 codes as the sign-off run of
e85a959 at every corner, so the same function figures (0.3853, 0.5405 and 0.3697 LSB at tt,
ss_cold and ff_hot). At tt the analog power moved from 0.24599 to 0.24629 mW and the
logic's clock-to-output from 0.6119 to 0.6098 ns. Its two decks took 36 to 39% fewer
iterations than in that run at every corner.

Two more settings were tried with the windows on the short deck at ss_cold (four
conversions, 40 869 iterations). A step limit of 200 ps instead of 50 ps saved 5.5% of the
iterations but moved a residue read at mid-rail by 0.116 LSB, and xtrtol=10 during the
reset saved 3.7% with every residue within 0.042 LSB. Neither was taken: the first fails
the bar, and the second is not worth another stop in every channel deck.

The staircase holds each input level still while SAMPLE falls. It takes xtrtol=5 and KLU
(``benches/channel_settings.sp``), and KLU left every residue of the xtrtol=5 runs as it
was. At xtrtol=7 and ff_hot the comparator's kickback, which starts within 20 ps of CLKC
crossing mid-rail, put a residue read at mid-rail 1.08 mV off. Read as CLKC crosses a
tenth of the supply, before the kickback, the same two runs differ by at most 0.089 LSB.

The startup deck holds its input still, as the staircase does, and takes the same file of
settings. The rows above for the convert deck with the 80 ns reset, trapezoidal
integration and the startup deck are ngspice's own analysis times on a deck that
``signoff sim`` wrote for commit d81f214, on a machine running eleven simulations on eight
cores, so their iterations are the measure of cost. In the startup deck one evaluation moved
by 1.8 LSB at ss_cold: it comes 1.35 ns after RST_N falls in the third conversion, which
the reset cuts and whose decisions reach no code. Every other residue moved by at most
0.026 LSB at ss_cold and 0.061 LSB at ff_hot, the three codes stayed, and the start-up time
moved from 22.832 to 22.828 ns at ss_cold and from 15.211 to 15.285 ns at ff_hot.
Trapezoidal integration moved a residue of the convert deck by 0.118 LSB and turned one
code, so every deck keeps gear integration.

The convert bench runs its sixteen samples in two decks at once, so that no ngspice run
takes more than 20 minutes. The first deck converts samples 1 to 8 after the reset. The
second starts from its own reset with the sine's phase advanced by seven sample periods
(22.5 degrees), converts sample 8 to give sample 9 the conversion before it, and keeps
samples 9 to 16. Power is averaged over conversions 3 to 16 as before, each deck's share
weighted by the time it spans. Against one deck of all sixteen samples at ss_cold
(``signoff sim`` on commit d81f214 with the 80 ns reset), the first deck's residues are
identical, and those of samples 9 to 16 moved by at most 0.079 LSB in sample 9 and 0.013
LSB after it. One code differs: sample 12 read 66 instead of 67. Its last decision starts
from a residue of +0.43 LSB, which the comparator's kickback carries through zero during
the evaluation, and that residue moved by 0.008 LSB, the size of the change that a reltol
of 0.999e-3 makes. The function figure read 0.5405 LSB split and 0.6030 LSB whole. The two
decks took 240 038 iterations against 208 538, so the split costs about 15% more CPU time
and halves the wall time (1994 CPU-s in 1075 s, on a machine running five simulations).

One whole-channel run at the settings before (convert, ss_cold, 958 ns) took 70 917 time
points, 51 794 of them accepted and 18 767 rejected, and 253 848 iterations in 2087 CPU-s.
Of the 2419 s of analysis that ngspice's own timers counted on the shared machine, loading
the matrix, which is mostly device evaluation, took 2104 s, factoring it 186 s and solving
it 52 s.

Fallback deck
^^^^^^^^^^^^^

The fallback bench runs two decks: a bisection of the balanced and the edge inputs on the
comparator and four multiplexers (no XSPICE device, step at most 5 ps), then the
co-simulated deck. Its residues are the comparator's differential input as CLKC crosses
mid-rail. No setting that was tried both passed and saved more than 2%, so both decks
keep their settings.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - setting
     - CPU-s
     - iterations
     - result
   * - bisection
     - ss_cold
     - settings before
     - 168
     -
     - balanced at 97.534 uV, edge at 168.186 uV
   * -
     -
     - step at most 20 ps
     - 100
     -
     - balance unchanged, edge 4.6 uV lower
   * -
     -
     - step at most 50 ps
     - 81
     -
     - balance 3.4 uV lower, edge 0.2 uV lower, every decision of the co-simulated
       deck unchanged
   * - bisection
     - ff_hot
     - settings before
     - 140
     -
     - balanced at 33.569 uV, edge at 2213.18 uV
   * -
     -
     - step at most 10 ps
     - 135
     -
     - edge 47 uV lower
   * -
     -
     - step at most 20 ps
     - 105
     -
     - edge 187 uV lower: fails
   * -
     -
     - step at most 50 ps
     - 84
     -
     - edge 254 uV lower, two edge evaluations fired both outputs instead of one: fails
   * - co-simulated
     - ss_cold
     - settings before
     - 185
     - 36 271
     -
   * -
     -
     - xtrtol=3
     - 113
     - 25 184
     - residues within 0.012 mV, but one balanced residue was stored as 0 instead of 1:
       fails
   * -
     -
     - xtrtol=7
     - 92
     - 19 317
     - residues within 0.034 mV, two balanced residues stored the other way: fails
   * -
     -
     - step at most 250 ps
     - 184
     - 35 478
     - residues within 0.002 mV, every decision unchanged, 2% fewer iterations: not
       worth taking

Settle
^^^^^^

The settle deck holds the timing probe's bridges, so its trtol was 1. Each figure may move
by a quarter of its row's margin at the row's worst corner: 0.0075 LSB for ``settle``
(0.470 at ss_cold, -40 C), 0.030 LSB for ``dac_settle`` (0.006 at ss_cold, 85 C) and
0.028 V for ``oxide`` (1.538 V at ff_hot, 85 C).

.. list-table::
   :header-rows: 1

   * - corner
     - setting
     - CPU-s
     - iterations
     - settle (LSB)
     - dac_settle (LSB)
     - oxide (V)
   * - ss_cold, -40 C
     - settings before: trtol 1, step at most 10 ps
     - 172
     - 42 013
     - 0.47021
     - 0.0028919
     - 1.35454
   * -
     - xtrtol=7
     - 107
     - 32 159
     - 0.46959
     - 0.0029156
     - 1.35463
   * -
     - step at most 50 ps
     - 103
     - 28 523
     - 0.45689
     - 0.0026074
     - 1.35463
   * -
     - xtrtol=7, step at most 20 ps
     - 94
     -
     - 0.49176
     - 0.0016830
     - 1.34789
   * -
     - xtrtol=7, step at most 25 ps
     - 100
     -
     - 0.48820
     - 0.0015882
     - 1.34874
   * -
     - xtrtol=7, step at most 50 ps
     - 57
     -
     - 0.47576
     - 0.0014696
     - 1.34873
   * - ff_hot, 85 C
     - settings before
     - 133
     - 42 926
     - 0.0034909
     - 0.00036848
     - 1.53778
   * -
     - xtrtol=7
     - 142
     - 32 766
     - 0.0029091
     - 0.00036848
     - 1.53193
   * -
     - xtrtol=7, step at most 20 ps
     - 82
     -
     - 0.0025212
     - 0.00036848
     - 1.53166
   * -
     - xtrtol=7, step at most 50 ps
     - 55
     -
     - 0.0029091
     - 0.00036848
     - 1.53155

Settle takes xtrtol=7 and keeps its 10 ps step limit. The step limits moved the settle
figure by up to 0.022 LSB in no order with the limit, so the one that passed at ss_cold
was not taken. The runs before and with xtrtol=7 were repeated one after the other on a
quieter machine for their CPU times. Even so, an iteration cost 2.5 to 4.0 ms from run to
run, so the xtrtol=7 run at ff_hot took longer with 24% fewer iterations. The committed
deck read the same figures (``signoff sim``, ss_cold at -40 C and ff_hot at 85 C).

Model block simulations
^^^^^^^^^^^^^^^^^^^^^^^

The model's figures do not make a fine bar for a setting. The code-density test counts
about 77 samples in a code near mid-scale, so one sample more or fewer moves DNL by about
0.013 LSB, and with the noise draws a change of 0.14% in the sampler's time constant alone
moved INL by 0.014 LSB (ss_cold, mismatch sample 3). Each parameter therefore gets a bar
from its first-order effect on the codes, 0.01 LSB, and the figures are shown beside it.

.. list-table::
   :header-rows: 1

   * - parameter
     - bar
     - largest move seen
   * - C7 and C3 settling residuals
     - residual times step at most 0.01 LSB
     - 0.0007 LSB (C3, ss_cold, sample 3)
   * - sampler time constant
     - tracking error of the full-scale step at most 0.01 LSB
     - 0.0015 LSB (ss_cold, sample 3), 0.15% of the time constant
   * - sampler gain
     - at most 4e-5 (0.01 LSB at full scale)
     - 3.4e-5 (ss_cold)
   * - top-plate capacitance (the sampler load)
     - at most 4e-5 of it
     - 1.6e-5 (ss_cold)
   * - comparator offset
     - at most 0.04 mV (0.01 LSB at ss_cold)
     - 0.0195 mV (tt, sample 3): two steps of the bisection
   * - comparator hysteresis
     - the same level
     - the same level at every run
   * - bit weights
     - as the top-plate capacitance
     - 1.7e-6 of a weight (ss_cold), from the operating point's start
   * - sampled noise
     - none set, it follows the sampler load
     - 4e-5 of it (ss_cold)
   * - noise density, integration window
     - decks unchanged
     - unchanged

The comparisons ran the decks of commit b5f410a and the new decks through the model's block
extraction at tt and ss_cold, without mismatch and with mismatch sample 3:

.. list-table::
   :header-rows: 1

   * - corner
     - DNL (LSB)
     - INL (LSB)
     - SNDR (dB)
     - SFDR (dB)
   * - tt
     - 0.1588 to 0.1567
     - 0.1943 to 0.1943
     - 55.284 to 55.259
     - 74.59 to 74.64
   * - ss_cold
     - 0.2009 to 0.2008
     - 0.2716 to 0.2774
     - 55.103 to 55.102
     - 75.62 to 75.31
   * - tt, sample 3
     - 0.2054 to 0.1956
     - 0.2505 to 0.2505
     - 55.235 to 55.220
     - 70.30 to 70.13
   * - ss_cold, sample 3
     - 0.2663 to 0.2917
     - 0.2921 to 0.3043
     - 54.997 to 55.010
     - 70.09 to 69.99

Each deck's CPU time before and after, the two sets of decks run side by side at each
corner without mismatch:

.. list-table::
   :header-rows: 1

   * - deck
     - change
     - tt (s)
     - ss_cold (s)
   * - C7 and C3 steps
     - xtrtol=7, step at most 20 ps
     - 18.1 to 9.3
     - 16.1 to 8.7
   * - sampler tracking
     - step at most 50 ps
     - 9.0 to 2.3
     - 7.3 to 2.2
   * - offset (``comp_offset.sp``)
     - step at most 20 ps
     - 6.8 to 3.0
     - 5.4 to 2.5
   * - sampler load
     - step at most 50 ps, saves only the source current
     - 1.2 to 0.3
     - 1.2 to 0.3
   * - bit weights
     - gmin stepping first, saves only the top plates
     - 2.7 to 1.6
     - 2.3 to 1.4
   * - hysteresis, noise density, integration window, sampled noise
     - none (the window deck saves only what it reads)
     - 8.2 to 6.6
     - 6.8 to 5.8
   * - all block simulations
     -
     - 46.0 to 23.1
     - 39.1 to 20.9
   * - the model itself
     - none
     - 2.0 to 1.6
     - 1.9 to 1.6

The unchanged decks' times show how much the machine's load moved the figures.

A whole model run (``signoff sim ... model --samples 0``) took 67.5 CPU-s at tt before,
and 31.7 s at tt and 30.4 s at ss_cold after, each on a busier machine than the pairs
above. The hysteresis deck kept its 10 ps limit, because at 50 ps it read the next level
down at tt. The offset deck is also the ``comparator_offset`` row's. Over five mismatch
samples at tt and at ss_cold its offset moved by at most two steps of its bisection
(19.5 uV).

The model converts the staircase's 16 levels to the same codes with either set of
parameters at tt and ss_cold, so the ``agreement`` row reads as before. The committed
staircase bench at ss_cold, with xtrtol=5 and before KLU was added, read the sign-off
run's codes, 0.8 LSB for ``staircase`` and 1 LSB for ``agreement`` (``signoff sim``,
1005 CPU-s with the model).

A later round made the block simulations cheaper without moving any figure of the model.
Each change keeps the waveform up to the point where the deck reads its figure, or starts
the same operating point in fewer iterations, so every parameter is the same to the six
digits that the decks print (the bit weights to within 1.6e-6 of a weight) and the model
converts the same codes. The bar is that strict because the model's codes follow any move
of a parameter through its noise draws. A 100 ps step limit on the sampler deck moved the
time constant by 0.12% and DNL by 0.014 LSB (tt, mismatch sample 1), and a 35 ps limit on
the steps deck moved the C3 residual by 0.7% and SFDR by 0.10 dB (ss_cold, sample 1), so
neither deck took a step limit. Iterations of the changed decks, from ngspice's rusage on
the decks of mismatch sample 1 before and after:

.. list-table::
   :header-rows: 1

   * - deck
     - change
     - tt
     - ss_cold
     - ff_hot
   * - offset (``comp_offset.sp``)
     - gmin stepping first, stops each comparison once OP and ON have split
     - 11 916 to 8600
     - 10 933 to 8244
     - 10 997 to 7273
   * - bit weights
     - gmin steps of 100 instead of 10
     - 3387 to 3009
     - 3607 to 3030
     - 1334 to 1071
   * - integration window
     - stops once the pair drains cross
     - 1710 to 1107
     - 1692 to 1260
     - 1589 to 921
   * - C7 and C3 steps
     - KLU
     - 5170, factor and solve 0.84 to 0.75 s
     - 4866, 0.75 to 0.57 s
     - 5216, 1.26 to 0.88 s

Once OP and ON are within a fifth of the rails the latch holds its decision until the
clock falls, so the offset search reads the same decisions earlier. KLU stalls the weights
deck's operating points (412 CPU-s and a failed run at tt). The hysteresis deck keeps all
its levels and its 10 ps step limit: with 50 ps it read 0.003 mV instead of 0.01 mV at tt
and 0.03 mV instead of 0.1 mV at ss_cold (both without mismatch). With these changes and a
hysteresis deck that stopped after its first missed level, the whole bench read the same
dnl, inl, sndr and sfdr before and after at tt, ss_cold and ff_hot with mismatch samples 1
and 2, and at tt and ss_cold without mismatch (``signoff sim ... model --samples 2 -j 1``
on commits e0ce716 and 33a14ef, schematic blocks and the extracted cdac). That stop was
not kept, because it leaves out the later levels' checks. Under the bridge fault the bench
read the same DNL before and after, 1.370 and 1.407 LSB for the two samples, against the
row's 0.5 LSB. The bench's CPU time as committed is in the table at the top of this
section.

Block benches
^^^^^^^^^^^^^

The block benches and the fallback decks were compared again deck by deck at ss_cold, on
decks that ``signoff sim`` and the fallback bench wrote for commit e0ce716 (schematic
blocks, and the extracted cdac where a deck holds the array), with ``rusage all`` after
each ``tran``. A printed figure
may move by at most 1% of its row's margin and a residue of the fallback deck by at most
0.05 mV. Every change below was then run through ``signoff sim`` at tt, ss_cold and ff_hot
(settle at tt 27 C, ss_cold -40 C and 27 C and ff_hot -40 C, comp_delay at tt 27 C, ss_cold
85 C and ff_hot 27 C), and every figure stayed within its bar against the last sign-off run.
The machine ran other simulations throughout, so the iterations are given as the
measure of cost. KLU leaves them as they are and shows in ngspice's factor and solve
times.

.. list-table::
   :header-rows: 1

   * - deck
     - setting
     - iterations, before and after
     - figures before and after
     - taken
   * - settle, -40 C
     - KLU, runs end at 50 ns and 61.5 ns instead of 52 ns and 62 ns
     - 32 279 to 31 641 (factor and solve 12.5 s to 5.7 s)
     - equal in six digits (0.469926 LSB, 0.00324741 LSB, 1.35463 V)
     - yes
   * -
     - the settled run with steps of up to 50 ps
     - 16 053 to 7 367 in that run
     - settle 0.469926 to 0.454637 LSB
     - no
   * - overlap_settle
     - KLU, steps of up to 50 ps
     - 8 351 to 5 566
     - 0.0075564 to 0.0070646 LSB (ff_hot 0.0281588 to 0.0279637)
     - yes
   * - comp_hysteresis
     - KLU, steps of up to 20 ps
     - 25 916 to 20 263
     - 0.1 mV, every read of Q on the same side
     - yes
   * - comp_delay, 85 C
     - KLU, steps of up to 10 ps
     - 8 176 to 4 607
     - 1.12631 ns equal (ff_hot 27 C 0.48578 to 0.48259 ns), t_d 0.6007 to 0.6017 ns
     - yes
   * -
     - KLU, steps of up to 20 ps
     - 8 176 to 3 536
     - 1.12631 to 1.12578 ns
     - no, 10 ps costs little more
   * - fallback, co-simulated
     - KLU, run ends at 137 ns instead of 139.5 ns
     - 35 741 to 35 235 (factor and solve 9.8 s to 7.2 s)
     - residues within 0.00065 mV, every decision unchanged
     - yes
   * - fallback, bisection
     - KLU
     - 83 658 with KLU
     - balanced 97.534 to 100.220 uV, edge 168.186 to 168.528 uV
     - no
   * - startup
     - steps of up to 250 ps
     - 39 607 to 36 565
     - one residue 0.154 LSB, in the conversion the reset cuts, the others within 0.056
       LSB, codes equal, start-up 22.828 to 22.635 ns
     - no

The fallback check now fails a run that ends before its last code is read. KLU changes
the balanced input of the bisection by 11 of its steps, so the comparator's balance point
follows the solver's rounding, and that deck keeps its settings. The startup deck keeps
its settings, because its last code is read 1.5 ns before the run ends and a larger
step moved one residue past 0.1 LSB. The offset deck is shared with the model's block
simulations and was not changed.

Threshold bench
^^^^^^^^^^^^^^^

The threshold bench converts its 16 levels in two channel decks of nine conversions each
(a leading conversion and eight levels) at reltol 1e-3, trtol 1 and the default sparse
solver. Both decks that ``signoff sim`` wrote for commit e0ce716 were compared at
ss_cold on the levels that the search placed (thresholds at 6.8351, 14.7483, 30.4483 and
61.8454 mV of either sign), with schematic blocks and the extracted cdac, each run changed
only in its settings and its saved nodes. The bar is 0.05 mV at every residue before a decision, with every code
equal. The largest moves over both decks were:

.. list-table::
   :header-rows: 1

   * - setting
     - iterations, deck 0 and 1
     - CPU-s, deck 0 and 1
     - largest residue move
     - largest move of a residue under 3 mV
     - codes
   * - settings before
     - 125 497, 125 104
     - 1110, 1140
     -
     -
     -
   * - reltol 0.999e-3, a change that should move nothing
     - 125 634, 125 077
     - 584, 582
     - 1.976 mV
     - 0.167 mV
     - equal
   * - KLU
     - 125 557, 125 301
     - 882, 872
     - 0.957 mV
     - 0.125 mV
     - equal
   * - KLU, xtrtol=5 outside windows of trtol 1
     - 93 322, 92 945
     - 464, 451
     - 1.197 mV
     - 0.306 mV
     - equal

Every setting fails, so the decks keep their settings. The largest moves come on a
residue read 2.5 ns after a decision taken within 1 mV of its threshold, while the
capacitor that the decision moved is still settling. Because even the reltol change
moves residues under 3 mV by up to 0.17 mV, the 0.05 mV bar lies below the spread of
these runs, and no setting can be shown to meet it on these decks. KLU leaves the
iterations as they were and saves only the factoring (22 s of solve time against 9 s),
about 1% of a deck. The windows keep trtol 1 from 1.25 ns before to 2.75 ns after each
sampling edge and from 1.98 ns before the CLKC edge of D4 to 0.73 ns before that of D0.
They save 26% of the iterations, but the residues of D8 to D5 between the windows move
by up to 0.13 mV in most conversions and by 0.28 mV once, against at most 0.012 mV for
the reltol change and KLU.

The settings-before runs ran inside the bench on a machine busy with other simulations,
the reltol and window runs beside no other run, so the iterations are the measure of cost. The
whole bench took 65.6 CPU-minutes and 35.0 minutes (search 28.1 CPU-minutes in 15.9
minutes, channel decks 18.5 and 19.0 CPU-minutes in 19.1 minutes) and read 0 misses.
Split three ways, each deck would hold its own reset (17% of a deck's time points) and
one more leading conversion, so the channel run would take about 13% more CPU time for a
longest deck about 18% shorter, about 3.5 minutes of the bench's wall time. The bench
keeps two decks.

Design notes
------------

The cdac is drawn (``make layout``) and every bench that holds it simulates the extracted
array. Per side, the 31 units sit in a common-centroid grid of 7 by 5 inside a ring of
dummy units tied to VCM, with the terminating unit and the bridge beside the LSB units and
the switches in a row below. The bottom plates run on Metal4 under a Metal5 plane tied to
VCM, the top plate runs on TopMetal2, and the two sides are mirrored. The array measures
244 by 126 um.

.. figure:: cdac_layout.png

   The drawn cdac with its switches (``make layout``).

The DAC steps reach the top plates attenuated by the top-plate parasitic and by the one
unit that the LSB sub-array presents through the bridge. The drawn array puts 40 fF on
each top plate (3.9% of 16 units at tt) and 50.6 fF on each LSB node, and the bridge is
6.85 um square, within 1% of (16 Cu + C_par,LSB) / 15 (``signoff run signoff/cdac.toml``,
``cdac_dnl``). With the comparator's 43.8 fF of input capacitance and the sampling switch,
the top-plate parasitic is about 8 to 9% of 16 units, so the array spans about 92% of full
scale. That still covers the -1 dBFS tone and the +-90% staircase, but misses the plan's
93%.

The comparator's input pair is 2 x 15/0.5 um per side with a 2.5 um tail, so the pair
works at a high gm/ID and builds more differential voltage before the latch fires. Its
offset sigma is 1.86 / 1.52 / 2.25 mV at tt / ss_cold / ff_hot over 30 samples
(``make mismatch``, schematic), within the specification, and the 1.5 mV stretch is missed.
The price is 43.8 fF of input capacitance and a resolve time of up to 1.13 ns at
ss_cold, 85 C, over the plan's design target of 1.0 ns and inside the 1.2 ns row.

Open budgets of the plan, measured on the block benches: the comparator with its clock
driver draws about 120 uW at tt (budget 100 uW), the eight reference drivers 51.6 uW
(budget 25 uW with the multiplexers), the sampling switch's resistance varies by about
20% over the input range (budget 15%), and the multiplexer and driver take 0.33 and
0.55 ns from OP to the bottom plate at ss_cold (budget 0.4 ns together). The overlapped
capacitor still settles to 0.020 LSB at the next evaluation (``overlap_settle``).

The logic is routed by the kit's stock OpenROAD flow (``make flow``) with a 5% derate at
its slow and fast Liberty corners. The SAR register's strobes are registered one clock
early, so the comparator's Q reaches each of D8..D5 through one AND-OR gate and an
inverter, and the registers that hold E at one in reset store its complement and drive the
pin from their inverting output. Only the inputs are buffered. Q is budgeted to arrive
2.0 ns after CLK (it can only change while CLKC is high), LE and LD 2.2 ns after CLK two
clocks before the register takes them, and every output to reach its pin within 0.7 ns.

Behavioural model
-----------------

The model in ``model/`` is real-number SystemVerilog under Verilator around the unchanged
RTL. Each sampler tracks its input with a one-pole time constant and a gain while SAMPLE is
high and holds it with a noise draw when SAMPLE falls. Each side's top plate moves by
C_j / C_total times each bottom-plate step, where C_j is the bit's capacitance as seen at
the top plate (bridge included) and C_total holds the top-plate parasitic, the comparator's
input and the sampler's load. The first decision after a capacitor moves sees the bit's
settling residual still missing. The comparator decides on the differential top-plate
voltage against its offset with a noise draw, and an input inside its unresolved band keeps
the previous decision. Each capture latch takes the first comparator output while armed and
falls back to Q/QB after CLKC falls, so the register stores what moved the capacitors.

The ``model`` bench simulates the blocks at its corner and mismatch sample before every run:

.. list-table::
   :header-rows: 1

   * - parameter
     - simulation
   * - C_j and C_total per side
     - AC transfer from each bit's reference to both top plates, extracted cdac with the
       comparator, under the sample's mismatch, and the sampler's load from a small step
   * - sampler gain and time constant
     - a full-scale step sampled for 5 ns and for 25 ns
   * - comparator offset
     - bisection on the input, as ``comp_offset``
   * - unresolved band
     - four evaluations at each of five levels about the offset
   * - settling residuals
     - C7 moved by its driver, read T + t_d - t_q later, and C3 moved by OP through its
       multiplexer and driver, read 1.5 ns after OP
   * - noise
     - ``.noise`` as described under Results

The staircase bench then converts its 16 levels through the model with its own corner's
parameters and prints the largest code difference (row ``agreement``).
