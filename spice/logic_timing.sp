* Logic pin timing

* bridges into and out of the co-simulated logic
* Each output bridge ramps over twice the logic's clock-to-output, so the
* output crosses mid-rail about tq_logic after its clock edge. tq_logic is the
* latest path of the routed logic up to its output buffer (clock tree, flop and
* the inverter behind E's flop) at the flow's slow, typical and fast Liberty
* corners: 0.59, 0.37 and 0.25 ns. The output buffer itself is the kit cell
* that each bridge drives. The corners differ in vddd, which picks the figure.
.param tq_logic={vddd < 1.14 ? 0.59n : (vddd > 1.26 ? 0.25n : 0.37n)}
.model logic_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise={2*tq_logic} t_fall={2*tq_logic})
