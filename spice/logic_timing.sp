* Logic pin timing

* bridges into and out of the co-simulated logic
* Each output bridge ramps over twice the logic's clock-to-output, so the
* output crosses mid-rail about tq_logic after its clock edge (0.25 ns at 1.2 V).
.param tq_logic={0.25n*pow(1.2/vddd, 8)}
.model logic_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise={2*tq_logic} t_fall={2*tq_logic})
