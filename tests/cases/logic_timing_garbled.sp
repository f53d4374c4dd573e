* Logic pin timing with its clock-to-output given as a plain number

.param tq_logic=0.25n
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise={2*tq_logic} t_fall={2*tq_logic})
