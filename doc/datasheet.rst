wessar datasheet
================

wessar is a 9-bit, 25 MS/s SAR ADC channel for IHP SG13G2. It samples a differential input
on the top plates of a VCM-based split capacitor array through two bootstrapped switches,
resolves the four MSBs in two clocks each and overlaps the last five decisions, one clock
each. Every figure on this page comes from schematic simulation with estimated wire loads
and names the run that made it. Nothing is drawn or extracted yet, and the behavioural
model is not built yet.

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

In reset SAMPLE, CEN, ARM and SEL are low and every E is high, so the boost capacitors of
the sampling switches and of the VCM switch gates are charged before the first
conversion. DVALID first rises for a conversion that began with a whole SAMPLE.

Start-up
--------

After the supplies are up you must hold RST_N low for the start-up time t_start of
300 ns. In that time VCM settles to within 2 mV of the references' midpoint through the
divider and its split decoupling, and every boost capacitor charges to 99% of the supply.
The ``startup`` bench steps the supplies from zero and measures the time itself, which
must not exceed 300 ns (row ``start_up``). A reset asserted later cuts the conversion under
way, raises no DVALID for it, and the next whole conversion is right (row ``reset_cut``).

Results
-------

Every figure comes from one ``signoff run`` of ``signoff/wessar.toml`` and
``signoff/cdac.toml``, as ``make test`` runs them. Figures marked layout come from benches
that simulate the extracted cdac, with every other block from its schematic. The behavioural
model, the logic's bench and its flow are not built yet, so the model, logic and flow rows
of the specification stand open in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - where
     - run
   * - function_typical
     - at most 2 LSB
     - 0.41 LSB
     - tt
     - CI
   * - function
     - at most 2 LSB
     - 0.41 / 0.52 / 0.47 LSB
     - tt / ss_cold / ff_hot
     - CI
   * - staircase
     - at most 2 LSB
     - 0.67 / 0.80 / 0.60 LSB
     - tt / ss_cold / ff_hot
     - CI
   * - settle
     - at most 0.5 LSB
     - 0.469 LSB
     - ss_cold, -40 C (worst of 9)
     - CI
   * - comparator_delay
     - at most 1.2 ns
     - 1.129 ns
     - ss_cold, 85 C (worst of 9)
     - CI
   * - comparator_offset
     - sigma at most 2.5 mV
     - 1.86 / 1.52 / 2.25 mV
     - tt / ss_cold / ff_hot, 30 samples
     - CI
   * - comparator_offset_stretch
     - sigma at most 1.5 mV
     - 2.25 mV, missed (stretch)
     - ff_hot
     - CI
   * - power
     - at most 0.3 mW
     - 0.235 mW
     - tt
     - CI
   * - dac_settle (own)
     - at most 0.125 LSB
     - 0.0046 LSB
     - ss_cold, 85 C (worst of 9)
     - CI
   * - oxide (own)
     - at most 1.65 V
     - 1.537 V
     - ff_hot, -40 C (worst of 9)
     - CI
   * - start_up (own)
     - at most 300 ns
     - 221 / 219 / 261 ns
     - tt / ss_cold / ff_hot
     - CI
   * - reset_cut (own)
     - 0 errors
     - 0 / 0 / 0
     - tt / ss_cold / ff_hot
     - CI
   * - overlap_settle (own)
     - at most 0.125 LSB
     - 0.021 / 0.008 / 0.028 LSB
     - tt / ss_cold / ff_hot
     - CI
   * - comparator_hysteresis (own)
     - at most 0.2 mV
     - 0.003 / 0.1 / 0.003 mV
     - tt / ss_cold / ff_hot
     - CI
   * - overlap_fallback (own)
     - 0 mismatches
     - 0 / 0 / 0
     - tt / ss_cold / ff_hot
     - signoff sim overlap_fallback
   * - overlap_fallback_seen (own)
     - at least 4
     - 4
     - ss_cold
     - signoff sim overlap_fallback
   * - overlap_thresholds (own)
     - 0 misses
     - not measured, listed
     - ss_cold
     - the front-end search stops (see signoff/pending)
   * - cdac_dnl (own, cdac.toml)
     - at most 0.2 LSB
     - 0.134 / 0.172 / 0.088 LSB
     - tt / ss_cold / ff_hot
     - CI, extracted


Timing measured in the convert bench (CI, schematic blocks with the extracted cdac): the logic's clock-to-output at the pin t_q is 0.44 ns at tt and 1.02 ns at ss_cold, the clock to CLKC at the StrongARM t_d is 0.40 and 0.55 ns, and the first evaluation follows SAMPLE's fall at the sampler by 1.17 and 0.73 ns. The comparator's input capacitance in precharge is 43.8 fF per side (comp_delay).

In the run column, CI is the ``signoff run`` in ``.ci/run`` on a clean clone of the commit that changed the VCM decoupling back to 1.074 pF.

.. figure:: typical.png

   Codes of the -1 dBFS tone at 10.94 MHz against the fitted input, tt, 27 C (the convert
   bench of the CI run, schematic blocks with the extracted cdac; ``make typical`` runs the
   same bench).

Crossed corners
---------------

The rows hold at the three corners of the specification. Each block's shortest bench was
also run once at the crossings that the supply and temperature ranges allow, with slow
devices against fast passives and the reverse, each at its own temperature (``make
crossed``, schematic blocks with the extracted cdac).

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
   * - staircase (whole channel, 16 levels)
     - 3
     - 30 to 37 min
   * - overlap_thresholds (front-end search, then 16 levels)
     - 1
     - 4 min when the search stops, about 37 min through the channel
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

The logic's clock-to-output is modelled in the output bridges as 0.25 ns at 1.2 V,
scaled with the eighth power of 1.2 V over the logic supply, ahead of a kit buffer. At
ss_cold this gives about 1.0 ns at the pin, more than the 0.7 ns that the stock flow is
to meet. The settle bench measures this t_q and the comparator's clock delay t_d, and
times the C7 step over T + t_d - t_q from E7 at its driver.
