Design failures
===============

Each entry gives a failure met while the channel was built, its cause and its fix. The
figures come from schematic runs of the block's own bench unless an entry says otherwise.

Channel and logic
-----------------

First conversion with weak VCM switches
   In the first whole-channel run the VCM switch gates sat at 1.15 V through the first
   conversion, and neighbouring bottom plates were kicked by 0.4 V when C7 moved. The
   reference drivers boost CMG only when E falls, and E never rose during reset. The SAR
   register now holds every E high in reset, so the first clear boosts every CMG before
   the first conversion.

Logic outputs above bit 31 read back wrong
   With one 36-bit output vector, SAMPLE copied DOUT[2] and CEN never toggled. The d_cosim
   shim of ngspice 45 tests output bits with a 32-bit shift. The co-simulation wrapper
   now has two 18-bit output vectors.

Whole-channel run far too slow
   A ``tran 10p`` line limits the step to 10 ps, and the channel took about 37 ms a time
   point. The whole-channel benches now give a 50 ps step and relax reltol to 1e-3, which
   halves the time points. A 16-conversion run still takes about 35 CPU minutes at tt.

Channel operating point failed at ss_cold
   At ss_cold the whole channel's operating point failed (timestep too small in the
   transient fallback), as the sampler's alone did at -40 C. The channel benches now start
   from zero (``uic``) with the supplies ramped during reset.

Staircase levels ramped instead of stepping
   The first staircase source listed only the new level at each change, so ngspice ramped
   linearly from one level to the next over a whole conversion, and every code read about
   24 codes high (22 LSB after the endpoint fit at tt and ff_hot). Each change now holds
   the old level up to the step.

First conversion after reset off at ss_cold
   At ss_cold the first conversion after reset read about 2 LSB high, in the convert
   bench (residual 1.79 LSB, every later one within 0.61 LSB) and in the staircase, where
   it tilted the endpoint line to 2.53 LSB. The channel benches preset VCM to VDD/2 under
   ``uic`` while the references ramped from zero, so the split decoupling lifted VCM
   towards VDD: 0.773 V at 10 ns and 0.602 V at 40 ns against 0.54 V, and it drifted by
   about 10 mV/ns through the first conversion. The benches now start with every node at
   zero, as the supply ramp leaves it, and hold RST_N for the start-up time of 300 ns.

VCM started 12 to 56 mV low after a supply step
   With every node starting at zero, the split decoupling put VCM 12 mV (ss_cold) to
   18 mV (ff_hot) below the references' midpoint on the schematic, because the node's own
   load to ground (switch junctions, wire) sits on the lower side. The 100 kohm divider
   takes 60 to 90 ns a time constant to remove it. A 7.4% larger upper capacitor brought
   that within 3.2 mV, but the drawn array added about 0.65 pF on VCM (its shield planes),
   and VCM then started 23 to 56 mV low, so a start-up time of 100 ns was missed
   (``startup``, 102 ns at tt and ss_cold). An upper capacitor of 1.228 pF left VCM within
   7 mV at tt and ss_cold, but settle then read 0.562 LSB at ss_cold, -40 C, against 0.469
   LSB (not traced), so the capacitor stays at 1.074 pF and the start-up time is 300 ns.

Register took an overlap latch before it was final
   At ss_cold a level 0.2 mV above the negative D3 threshold read 241 for 248. Traced in
   the waveforms from the evaluation edge: CLKC rose at 0.56 ns and fell at 1.70 ns with
   OP and ON low, a runt on ON as CLKC fell half-flipped the SR latch, the fallback
   started at 1.82 ns, and LE2/LD2 rose at 2.84 ns, 0.34 ns after the register had taken
   them at 2.50 ns. C2 had moved as for a one while the register stored a zero, and when
   SEL2 fell the register's zero returned C2 to VCM during D1's evaluation. The register
   now takes each latch one clock later (5.0 ns after its evaluation edge), SEL is held
   through that clock, and DOUT takes D1 from LD0.

Threshold levels placed with the typical gain
   The first threshold case placed its levels with the DAC gain fitted at tt (0.943),
   while the ss_cold front end attenuates to 0.951, so its levels sat about 0.25 mV off
   and at ff_hot both levels of every pair read one code. ``overlap_thresholds`` now finds
   each threshold with a search on the corner's own front end.

Threshold search without the comparator's kickback (open)
   Each evaluation kicks the floating top plates against its own decision, by 0.27 mV
   after a one on a residue of 0.02 mV and up to 2.4 mV on large residues, which a static
   search of the array ignores (7 pairs reading one code at ss_cold). The search now runs
   as a forced conversion with the comparator clocked (5 pairs at ss_cold, 6 at ff_hot).
   The channel's D2 and D1 thresholds still sit over 0.2 mV nearer mid-scale than the
   search places them, so ``overlap_thresholds`` stays open.

Both RZ outputs rise on small inputs at tt and ff_hot (open)
   For inputs below about 1.2 mV at tt both latch nodes sag to about 0.47 V, and OP and ON
   both cross mid-rail about 0.47 ns after CLKC rises. At ff_hot both reach the rail.
   The capture latch's lockout then takes whichever rises first, and ``overlap_fallback``
   reads 0 mismatches at every corner, but at these corners no input reaches the
   fallback.

Vectors lost in the ngspice control language
   In a ``let`` of a control block, ``>`` redirects output, so a comparison must be
   written ``gt``. A vector first created after a ``tran`` belongs to that plot and is
   lost with ``destroy``, so it must be created before the first ``tran``.

Sourced ngspice script ignored
   A file read by ``source`` inside ``.control`` lost its first line and ran nothing,
   because ngspice reads that line as a title. The code reader now has a title line and
   its own ``.control`` block.

Sampling network and array
--------------------------

VCM sagged under the boosted gates
   The first CMG driver was bootstrapped on VCM, so every conversion drew the gate charge
   from the 100 kohm divider. VCM dropped by about 0.1 V, and settle read 7.6 LSB at
   ss_cold. CMG is now charged from VDD and stacked on VDD, with its capacitor three times
   its load, which gives about 1.5 VDD.

CMG never rose at ss_cold
   The NMOS pulling the pass gate's hold node to VCM had only VDD - VCM of drive. A short
   pulse now pulls the node to VSS while the capacitor top is still at VDD, and a
   0.5 um long device then rests it at VCM.

Boost lost and devices overstressed
   The boost capacitor's top lifted before the pass PMOS conducted, which reached about
   2.08 V at ff_hot. The lift is delayed by a skewed inverter, and its drive is scaled with
   the bit's weight. A diode clamp tried first loaded VCM and was removed.

Bit-0 VCM switch at 1.63 V
   Small bits' CMG rose while the plate still sat at VREFN. The lift device is now sized
   with the bit's weight, which brought the worst to 1.51 V.

Bootstrap bottom plate below VSS
   Released too early, the boost capacitor's bottom plate was pulled 0.3 V below VSS,
   which put 1.645 V across one device at ff_hot. Its reset is released two gate delays
   later (1.45 V).

Bootstrap gate drive only 0.7 VDD
   The gate node with the PMOS wells carries about 60 fF, not the 24 fF of the switch gate,
   so R_on reached 95 to 301 ohm at tt. The boost capacitor went from 137 fF to 296 fF
   (67 to 103 ohm).

Operating point of the sampler failed at -40 C
   gmin and source stepping both ended in NaN. The settle bench starts from zero with
   ramped supplies (``uic``).

Drawn array
-----------

Top-plate parasitic of 115 fF
   The first drawing ran each top plate in a 2 um TopMetal1 ring over the Metal5 plane
   tied to VCM, which extracted 115 fF per side against 17 fF estimated on the schematic.
   The top plate now runs on TopMetal2 along two rows with one link and no ring, which
   gives 40 fF (3.9% of 16 units at tt, ``signoff run signoff/cdac.toml``).

DNL of 0.55 LSB on the first extraction
   The bridge was sized for the estimated 5 fF on the LSB node, while 50.6 fF was
   extracted, and the C7 and C5 bottom-plate tracks ran under the bridge's bottom plate,
   which is the top plate, so each of those bits was about 0.2 LSB heavy. The tracks now
   step aside beside the bridge, and the bridge is 6.85 um square, within 1% of
   (16 Cu + C_par,LSB) / 15. ``cdac_dnl`` reads 0.134 / 0.172 / 0.088 LSB at tt /
   ss_cold / ff_hot.

DRC errors on the first run
   TopMetal1 shield segments were too narrow where they met (TM1.a), a sized Metal5
   region had bevelled corners off the grid, and the middle pads of the via stacks were
   under the Metal3 minimum area. The segments now run through the crossing square, the
   keep-outs are drawn as boxes, and the pads are 0.4 um.

Bridge formula and DNL optimum 0.75% apart
   The LSB units carry about 0.25 fF more fringe to their bottom plates than the MSB
   units, from the TopMetal1 joins over their plate edges, so the bridge that the
   formula gives is not the one with the least DNL. The bridge is kept within 1% of the
   formula, which leaves 0.028 LSB of margin to the cdac's own DNL row at ss_cold.

Comparator and overlap multiplexer
----------------------------------

Hysteresis from the SR latch load
   Driven straight from the latch nodes, the NAND SR latch loaded them unevenly with its
   held state, and +2 mV after -20 mV was decided wrong. The SR latch is now fed through
   the OP/ON inverters.

Latch too slow at ss_cold
   Minimum-length latch NMOS were weak near 0.5 V (1.10 ns). They are now 0.3 um long,
   which gives about 4.6 times the current per um at 0.54 V.

Offset from the latch
   Offset sigma was 4.4 mV on four samples, mostly from the latch NMOS. A larger latch and
   a 14 um^2 input pair brought tt to 2.24 mV over 30 samples. With minimum-length latch
   PMOS, the kit's length mismatch gave 3.49 mV at ff_hot, and 0.3 um brought it to
   2.75 mV, still over the limit. Doubling the latch NMOS width left precharge incomplete,
   and with larger precharge devices ss_cold reached 1.43 ns, so that change was
   reverted. The pair then went from 2 x 10/0.7 um to 2 x 15/0.5 um a side and the tail
   from 4 um to 2.5 um, so the pair works at a higher gm/ID and builds more differential
   voltage before the latch fires: 1.86 / 1.52 / 2.25 mV at tt / ss_cold / ff_hot over
   30 samples, with the worst resolve time 1.13 ns at ss_cold, 85 C. A weaker tail alone
   (2 um) had taken ss_cold to 1.24 ns, and the shorter pair bought the speed back.

Memory in the pair drains
   Left without precharge, the pair drains kept part of the last decision, over 1 mV of
   hysteresis at tt. They are precharged again.

Latch outputs sagging at ss_cold, 85 C
   Long latch NMOS and high-trip output inverters let both latch nodes sag to 0.45 V, so
   OP and ON both rose and Q fell only at precharge (1.56 ns). The latch NMOS are 0.3 um
   long and the inverters balanced.

Capture-latch fallback too weak
   The four-high set stack lost to the keeper at ss_cold. A NOR3 now computes the fallback
   so that the stack is three high, CLR-driven pull-ups restore the set nodes, and the
   stacks are wider.

Unresolved decision voided the delay bench
   When the comparator did not resolve, the delay measure failed and the run was void, so
   a slow design could not be caught. The bench forces Q across at 2.4 ns and reports
   2.4 ns for a decision not made within its pulse.

Overlap path too slow at ss_cold
   The multiplexer and the reference driver took 0.33 ns and 1.04 ns from OP to the
   bottom plate of C3 at ss_cold, because the driver turned CMG off through the whole
   break-before-make chain before the references could move, and C3 kept 0.39 LSB of
   error at the next evaluation. E now starts the CMG discharge straight away through a
   cascode pull-down, the references are released through three stages, and the decode
   gates scale with the bit's weight. The path takes 0.88 ns and ``overlap_settle`` reads
   0.020 LSB at ss_cold, still above the plan's 0.4 ns for multiplexer and driver.

Sampling window lost to the new driver
   With the faster driver, settle read 0.93 LSB at ss_cold, -40 C, because the clear waited
   for the NMOS switch gates and started two stages later. The CMG request now reads the
   enable of the NOR pair, and the clear-path devices are wider (0.27 LSB).

Driver power up by 22%
   The faster decode sized for C7 sat on every bit, and the eight drivers drew 56.6 uW at
   tt. Scaling the decode with the bit's weight brought them to 51.6 uW, 14% above the
   old driver.

Model off by two codes at the staircase ends
   With weights, offset and settling from the block simulations, the model read codes 2
   and 508 where the transistors read 4 and 507 at the ends of the tt staircase. The
   sampler passes the input at a gain of 0.994 (the bootstrapped switch's charge at
   turn-off), which the model did not hold. The model now takes the sampler's gain from
   a full-scale step at each corner, and every code of the tt staircase agrees within one.

Model parameters took six minutes a run
   The first extraction ran the settle and overlap_settle decks and the full hysteresis
   deck for each mismatch sample, 5.8 CPU-minutes at tt. The model bench now runs short
   decks of its own for the sampler, the C7 and C3 steps and five hysteresis levels,
   about one minute at tt.

Hysteresis read 0.3 mV under mismatch
   The hysteresis levels were placed about zero, so with an offset of -1.2 mV both signs
   of a small level fell on one side of the threshold and read as unresolved. The levels
   are now placed about the offset that the bisection found.

Noise of the sensing resistors read as comparator noise
   The comparator's noise deck held the pair drains through 1 ohm resistors, whose own
   current noise made 2 mV of input noise. The resistors are noiseless now (110 uV at tt).

Noise draws repeated in the model
   Verilator 5.046 moved each noise generator's state into the process that draws from
   it, so the stream restarted at every draw and kT/C had no effect. The model is built
   with -fno-localize, and a test catches a build without it.

Model sampler time rounded
   Verilator 5.046 rounds $realtime to whole nanoseconds inside a product, which moved
   the tracked value. The time is copied to a variable first.

Early strobe passed the model
   With the capture latch final as soon as CLKC fell, the logic bench around the model
   missed the planted early strobe. The model's fallback now becomes final 1.15 ns after
   CLKC falls, as in the ss_cold trace of the transistor channel.

Logic clock-to-output of 0.96 ns after the flow
   A two-level clock tree (0.43 ns) plus the flop, an inverter and the output buffer put
   E 0.96 ns after CLK at the slow corner. The tree's root buffer is removed after clock
   tree synthesis, so CLK drives at most eight buf_8 leaves, and E leaves after 0.71 ns.

Input setup missed once the tree was shorter
   The capture clock arrived earlier and the comparator inputs missed setup by 0.25 ns.
   LE and LD are taken two clocks after their evaluation, as the register does, and Q is
   budgeted at 2.0 ns because it can only change while CLKC is high. The slow corner still
   missed by 0.020 ns after six attempts on constraints and floorplan.

Setup closed by the register's structure
   Q reached the D8..D5 registers through the strobe decoder, and E left its set flop
   through an inverter and an output buffer. The strobes are now registered one clock
   early, the set flops store E's complement and drive the pin from Q_N, and the outputs
   have no port buffer (a Q_N output behind a port buffer gained nothing). Setup slack is
   +0.078 ns at the slow corner, and hold slack +0.087 ns at the fast one with a hold
   margin of 0.1 ns, because the registered strobes gave PHASE a short path.

Threshold search with memory and a gain of 4.4
   On the drawn array the overlap threshold search read the same D4 conversion as +5.1 mV
   and -8.5 mV in two segments. The forced sequence left the lower capacitors cleared
   between conversions, and the drawn array couples each VCM gate track to its neighbours
   (2.8 to 18.2 fF), so a gate boosted beside a static neighbour shared its charge and
   rose to 1.29 V instead of 1.54 V. C4's plate was then still moving when sampling ended.
   Every capacitor now moves in every search conversion, so all eight gates boost together
   as in the channel.

Threshold pairs reading one code
   Placed from the residue at the comparator clock and the static offset, 6 of 8 pairs at
   ss_cold and every pair at ff_hot read one code: the channel decides 0.15 to 0.45 mV
   nearer mid-scale, because the comparator kicks the floating top plates as it starts to
   evaluate and the overlapped residue is still settling. Each threshold is now bracketed
   to 0.1 mV on the capture latch's own decision through the channel's multiplexers, and
   the 16 levels read 16 different codes, each the ideal one, at ss_cold.

Capture latch left half set by a late decision
   Traced in the waveforms of a threshold search conversion at ss_cold (-40 C), where the
   search read a capture latch at 0.40 V two clocks after its decision. The residue was
   near zero, the comparator had not resolved when CLKC fell, and it went on regenerating
   into its reset: OP rose to 0.79 V after CLKC fell and set Q 0.4 ns later. The fallback
   had already read the old Q and pulled the zero side of the latch to 0.40 V while the
   late OP pulled the one side to 0.69 V; each side's lockout then held the other back and
   the latch stayed between the rails for over 3 ns, with its multiplexer driving C2 from a
   level of about 0.5 V. Tried first and dropped: OP and ON gated with CLKC's complement in
   the comparator. A series gate in the pull-up left a floating node that kicked the latch
   nodes with the last decision (the search's thresholds at ff_hot moved 2.4 mV towards
   mid-scale); a pull-down in its place cut every decision still regenerating at CLKC's
   fall, so an input of 0.5 mV after a decision of the other sign was left unresolved at
   ss_cold (-40 C), against 0.12 mV before and the 0.2 mV of comparator_hysteresis. The
   fallback now starts from a copy of CLKC whose falling edge each multiplexer delays,
   past the end of a late decision: 0.50 ns at ss_cold (-40 C) and 0.31 ns at ff_hot (85 C)
   in a deck of the two inverters alone with 6 fF of load, not measured inside the
   multiplexer. The
   same conversion then took the late decision cleanly: the fallback read the new Q and
   completed the half-set side, and the latch was final 0.8 ns after CLKC fell.
   comparator_delay reads 1.126 ns and comparator_hysteresis 0.1 mV at ss_cold
   (signoff sim comp_delay comp_hysteresis --corner ss_cold). The four delay stages, the
   only circuit change between the two sign-off runs, raised the power at tt from 0.236
   to 0.248 mW; most of it is likely the short-circuit current of the slow edge into the
   second inverter, which was not measured on its own.

Start-up
--------

Precharge switches at the references
   The first sketch of the precharge put a PMOS to VREFP and an NMOS to VREFN in its two
   legs. The on-resistance of a PMOS per micron is 2.73 times an NMOS's at tt, 2.82 at
   ss_cold and 2.11 at ff_hot (single devices at their operating point), so legs matched
   within 12 ohm over the corners would have needed switches of tens of microns, whose
   leg nodes swing from the references to VCM at release and share their junction charge
   with it. One wide NMOS now cuts the divider's current, an rppd of its on-resistance sits
   in the other leg, and a separate pair connects the divider's midpoint to VCM. That pair
   carries no current once VCM has settled, so its resistance sets only the time constant.

One NMOS to VCM
   An NMOS of 8/0.5 um alone between the precharge divider and VCM moved VCM by -3.7 mV at
   tt and -5.5 mV at ff_hot when it turned off, almost the same for gate ramps of 1 ns and
   8 ns (vcmgen alone with 0.65 pF on VCM and ideal gate ramps). A PMOS of 10.5/0.5 um in
   parallel, released on the mirrored edge of an RC of the same rppd and MIM, cancels its
   charge: -0.4 to +0.3 mV at the three corners in the same deck.

Reset asserted in mid-run
   With the pair and the current switch driven from RST_N together, a reset asserted in
   mid-run connected the divider to VCM while its midpoint still sat at VREFP. VCM rose by
   19 to 21 mV and was still 5 to 15 mV off when RST_N rose 7 ns later. The current switch
   now turns on at once and the pair about 1.5 ns later, through an RC delay. Its output
   first drove the pair's RC edges through one inverter and a second one in series, and the
   slow RC edge put them far enough apart that VCM peaked at +1.75 mV at tt and +2.6 mV at
   ff_hot at release. Two inverters now square the delayed edge first.

Start-up window over the first SAMPLE
   Watched until the end of the first SAMPLE, the start-up read 95.2 ns at tt and 95.8 ns at
   ss_cold in the channel although the precharge's release moved VCM by under 0.5 mV. The
   clear in the first SAMPLE kicks VCM through the boosted VCM switches, to 28.9 mV above
   the midpoint at tt and 17.8 mV at ss_cold when sampling ends, and every later
   conversion does the same: 26.5 mV at tt and 21.8 to 23.0 mV at ss_cold at the end of the
   second and third SAMPLE, before the reset cut (the startup deck saving VCM). This is
   the channel's VCM in operation, not a start-up error, so the window now ends as the
   first SAMPLE begins, when the precharge is off.

Crossed corners
---------------

C7 step slowed by its neighbour's gate at slow devices with fast passives
   With slow devices, fast passives, 1.08 V and -40 C, the C7 step read 0.149 LSB at the
   next evaluation (settle bench, crossed corner of ``make crossed``), over the 0.125 LSB
   of dac_settle, against 0.003 to 0.006 LSB at ss_cold, and 0.142 LSB once the settle
   deck took xtrtol=7 (``make crossed`` on commit d81f214). Traced in the bench's waveforms:
   when C7 moves, its boosted gate CMG7 falls by about 1.5 V and pulls the still-boosted
   CMG6 down by 0.21 V through the 18.2 fF between their Metal3 lines in the drawn array.
   Fast passives give the drivers' boost capacitors less charge, so CMG6 starts at 1.50 V
   instead of 1.58 V, and after the sag its VCM switch is near its threshold. The bottom
   plate of C6 on the side that the top plate kicked upwards then still sat 5.4 mV from VCM
   at the evaluation. Tried: the CMG lines 1.2 um apart below the gate ports, which cut the
   coupling to 5.7 fF and the crossed C7 step to 0.0008 LSB. It was not kept, because the
   same coupling lifts each gate when its neighbour boosts after it in the clear, and
   without it the full-scale step at ss_cold (-40 C) read 0.564 LSB against the 0.5 LSB of
   the settle row (0.470 before). Larger boost capacitors would restore the lift but take
   the VCM switches' gate oxide at fast devices, slow passives and 1.32 V past 1.65 V. The
   lines stay 0.4 um apart and the crossed corner stays listed as missed.

Verification
------------

These entries come from runs of the channel, fallback and settle decks of commit b5f410a,
schematic blocks with the extracted cdac, changed only in their simulator settings.

Simulator setting passed on three conversions and failed on sixteen
   With xtrtol=3 the convert deck's reset and three conversions moved no residue by more
   than 0.33 mV at ss_cold, but the whole deck moved the tenth conversion's held sample
   by 0.58 mV and its code from 336 to 335. A looser trtol moves the clock and SAMPLE
   edges by 4 to 12 ps, and the sine's slope of up to 66 mV/ns turns that into the held
   sample. The convert deck keeps trtol at 1 and takes only KLU, and a setting for a deck
   with a moving input is judged on the whole deck.

Residue read inside the comparator's kickback
   At ff_hot the staircase with xtrtol=7 moved a residue by 1.08 mV (0.21 LSB), read as
   CLKC crosses mid-rail. The comparator starts to kick the top plates within 20 ps of
   that crossing, and the coarser time points of the trial run interpolated across the
   start of the kick. Read at a tenth of the supply, the same runs differ by 0.089 LSB.
   The staircase takes xtrtol=5 (0.050 LSB at mid-rail, ff_hot).

Step limits that moved the settle figure without order
   On the settle deck at ss_cold, -40 C, step limits of 20, 25 and 50 ps moved the
   sampling error by +0.022, +0.018 and +0.006 LSB with xtrtol=7, and 50 ps alone by
   -0.013 LSB, against a bar of 0.0075 LSB (32 uV on a difference of two held values
   about 2 mV apart). Settle keeps its 10 ps limit and takes xtrtol=7 alone
   (-0.0006 LSB).

Bisection edge moved by the step limit at ff_hot
   A 50 ps step limit halved the fallback bench's bisection at ss_cold and moved its
   inputs by at most 3.4 uV there, but at ff_hot it moved the edge input by 254 uV and two
   edge evaluations fired both outputs instead of one. The bisection keeps its 5 ps limit.

Fallback bench on the supply law's clock-to-output
   The fallback deck ramped its logic outputs over twice 0.25 ns scaled with the eighth
   power of 1.2 V over the logic supply (0.58, 0.25 and 0.12 ns at ss_cold, tt and
   ff_hot), while every channel deck took the routed logic's 0.62, 0.39 and 0.26 ns. The
   deck now includes the channel's logic timing. Runs of the fallback bench with it
   (``signoff sim`` on commits d81f214 and 467a952) read 0 mismatches at tt, ss_cold and
   ff_hot and four fallbacks at ss_cold. At tt and ff_hot the band inputs fire both RZ
   outputs under either timing, which is why ``overlap_fallback_seen`` is held at ss_cold
   only.

Threshold search
----------------

First conversion after reset held 0.5 mV off at ff_hot
   The threshold search read the first conversion of each deck 0.39 to 0.58 mV away from
   its repeat at ff_hot (0.07 to 0.09 mV at ss_cold), and a one-conversion channel run at
   the D3- +0.2 mV level read 248 where the same level read 247 inside a sequence. Traced
   in the search deck at ff_hot, with the D3- level converted four times after a 300 ns
   reset that held the array on VCM: the input was tracked to within 1 µV in every
   conversion, and the held value of the first parted from the others by 0.54 mV as the
   switches turned off (0.10 LSB), and by 0.57 mV with VCM from an ideal source. Each
   sampler's boost capacitor is charged to VDD in hold and gives up a share of its
   charge when the switch turns on, and that share depends on where the top plate sits
   then. After the reset the top plates started 0.61 V above the input on the P side and
   0.62 V below it on the N side, so the boosted gate-source voltage ended 14 mV low on
   one side and 15 mV high on the other, and the charge the two switches released at
   turn-off differed by the 0.54 mV. Within a sequence the top plates end each
   conversion near the common mode with a residue under 1 LSB: the second to fourth
   conversions agreed within 1 µV, a level of another overlapped threshold before a
   conversion moved its residue by at most 0.01 mV at ff_hot and 0.09 mV at ss_cold, and
   levels of ±480 mV moved it by 0.07 to 0.18 mV. Only the first conversion after reset
   is affected, which the reset_cut row holds to 1 LSB, so the circuit is unchanged.
   ``overlap_thresholds`` now leads every search deck and its channel run with one
   conversion that stands for the pair converted before, and converts the pairs in
   ascending order, so each level follows a conversion at most 31 mV away.

Threshold search at a coarser time step than the channel
   At ff_hot four pairs read one code, the upper level one code low, with every code
   within 1 LSB. The channel deck runs at trtol=1, because ngspice lowers it for the whole
   circuit when XSPICE devices are present, and the search deck has none and ran at
   trtol=7. For these small inputs at ff_hot both RZ outputs rise, and the capture latch
   takes the one that rises first, 5 to 20 ps apart over residues of 1.1 to 1.9 mV, so
   the decision follows the time step. The residues before the D3- decision agreed
   within 0.01 mV, but the latch took the code above from a residue of 1.01 mV at
   trtol=7, from 1.49 mV at trtol=1 (code below up to 1.29 mV) and from 1.38 mV in the
   channel deck (code below up to 1.19 mV). The decision probes now run at trtol=1, at
   70 to 100 CPU-seconds a segment against about 50 for a residue segment at trtol=7
   (runs of the threshold bench at ss_cold and ff_hot on commit 4beaaf7).

Threshold search led astray by shifts learned from other thresholds
   A search at ff_hot was stopped in its fourth round with D4 of both signs still on one
   side of every probe. Each round guessed a threshold's shift from its mirror threshold
   once that was bracketed, else from the median error of the bracketed thresholds of
   the same sign. At ff_hot the shifts neither mirror nor agree within a sign. D2+ and
   D3+ were bracketed 0.2 and 0.1 mV toward mid-scale from their residue-zero levels and
   D1+ 0.35 to 0.65 mV, while D1- to D4- still read the code below 0.65 to 0.95 mV toward
   mid-scale, and D4+ read the code below 0.05 mV toward mid-scale and the code above
   0.85 mV beyond its residue-zero level. The open thresholds stepped 0.1, 0.3 and
   0.9 mV a round from these guesses. The search now keeps only the first guess, looks
   for a threshold outside its first probes 0.4 and 1.2 mV beyond the known side, and
   splits a bracket into parts of 0.1 mV with up to two probes a round.
