* Logic pin timing

* bridges into and out of the co-simulated logic
* Each output bridge ramps over twice the logic's clock-to-output, so the
* output crosses mid-rail about tq_logic after its clock edge. tq_logic is the
* latest output of the routed logic (E, clock tree and flop, no buffer behind
* it) at the flow's slow, typical and fast Liberty corners: 0.62, 0.39 and
* 0.26 ns. The kit buffer that each bridge drives stands for the flop's output
* stage, so the pins see the output stage twice. The corners differ in vddd,
* which picks the figure.
.param tq_logic={vddd < 1.14 ? 0.62n : (vddd > 1.26 ? 0.26n : 0.39n)}
.model logic_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise={2*tq_logic} t_fall={2*tq_logic})
