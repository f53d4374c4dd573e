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
``startup`` bench at each corner, with the blocks from their schematics and the extracted
cdac.

.. list-table::
   :header-rows: 1

   * - corner
     - t_start (ns)
     - VCM at release (mV)
     - largest VCM error from release to the first SAMPLE (mV)
     - reset current, VDDA and VREFP (mA)
     - VCM at the end of the first SAMPLE (mV)
   * - tt
     - 18.5
     - -0.09
     - 0.36
     - 0.311
     - +28.9
   * - ss_cold
     - 22.8
     - -0.08
     - 0.43
     - 0.257
     - +17.8
   * - ff_hot
     - 15.2
     - +0.19
     - 0.64
     - 0.376
     - +37.2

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
the capture latches' own decisions in the channel's front end. At ss_cold, its row's
corner, every one of the 16 codes was the ideal one, so each pair read two codes
(``signoff sim``, schematic blocks with the extracted cdac, 77 CPU-minutes). ``make overlap``
runs it at ff_hot too, where every code was within 1 LSB of the ideal one but four pairs
(D4+, D3-, D2- and D1-) read one code, the upper level one code low (103 CPU-minutes).
There the channel decides those thresholds more than 0.2 mV away from where the search
places them. Not traced: a 6-level channel run in which each negative level followed a
conversion of the positive side still read one code low, and the first conversion after
start-up at the D3- level read the right code, so a state that builds up over conversions
at ff_hot is the first suspect.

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
crossed``, schematic blocks with the extracted cdac). These runs were made while the
logic's clock-to-output still followed a supply law in the output bridges, 0.25 ns at
1.2 V scaled with the eighth power of 1.2 V over the logic supply, before the routed
logic's figures replaced it.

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
     - 0.004
     - 0.00002
     - 1.615
     - 0.639
     - 0.003
     - 0.017
   * - ff, 1.08 V, 85 C, passives bcs
     - 0.003
     - 0.0003
     - 1.259
     - 0.786
     - 0.003
     - 0.025
   * - ss, 1.08 V, -40 C, passives bcs
     - 0.174
     - 0.120
     - 1.342
     - 1.096
     - 0.1
     - 0.025
   * - ff, 1.32 V, 85 C, passives wcs
     - 0.002
     - 0.0003
     - 1.593
     - 0.604
     - 0.003
     - 0.024
   * - limit
     - 0.5
     - 0.125
     - 1.65
     - 1.2
     - 0.2
     - 0.125

Every row holds at every crossing. Two come close: the gate oxide at the slow corner with
the high supply (1.615 V of 1.65 V), and the C7 step with slow devices and fast passives
(0.120 LSB of 0.125 LSB). With the reference driver used before the overlap path was
shortened, the same crossing read 0.001 LSB, so the faster driver spent that margin. Its
cause within the driver has not been traced.

Verification cost
-----------------

Each bench runs one ngspice thread a run. The CPU times below were measured with
``signoff sim`` on one core each, on the design as signed off here.

.. list-table::
   :header-rows: 1

   * - bench
     - runs in ``make test``
     - CPU time a run
   * - convert (whole channel, 16 conversions)
     - 3
     - 30 to 35 min
   * - staircase (whole channel, 16 levels, then the model)
     - 3
     - 30 to 37 min, and about 1 min for the model
   * - overlap_thresholds (front-end search, then 16 levels)
     - 1
     - about 77 min on three workers (48 min of wall time)
   * - startup (whole channel, reset and 3 conversions)
     - 3
     - 13 to 14 min
   * - overlap_fallback (comparator, multiplexers, drivers, logic)
     - 3
     - 5.6 to 6.9 min
   * - settle
     - 9
     - about 3.8 min
   * - overlap_settle
     - 3
     - about 1.3 min
   * - comp_delay
     - 9, and 9 for the planted fault
     - about 30 s
   * - comp_hysteresis
     - 3
     - 40 to 55 s
   * - comp_offset
     - 90 samples
     - about 7 s a sample
   * - cdac_dnl (``signoff/cdac.toml``)
     - 3
     - about 22 s
   * - model (block simulations, then the model)
     - 30 samples, and 30 for the planted bridge fault
     - about 1 min at tt
   * - logic (Verilator around the model, Icarus)
     - 1, and 1 for the planted logic fault
     - about 10 s
   * - flow (stock OpenROAD flow of the logic)
     - 1
     - about 3.3 min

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
