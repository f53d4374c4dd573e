wessar logic co-simulation smoke test

* Stimulus
Vdd vdd 0 1.2
Vclk clk_a 0 pulse(0 1.2 1.25n 50p 50p 1.2n 2.5n)
Vrst rst_a 0 pwl(0 0 11n 0 11.05n 1.2)
Vq q_a 0 pulse(0 1.2 3n 50p 50p 7.4n 17.3n)
Vld ld_a 0 pulse(0 1.2 5n 50p 50p 4.4n 11.1n)
Vlo lo_a 0 0

* Bridges into the logic
.model to_digital adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
Aclk [clk_a rst_a q_a ld_a vdd lo_a] [clk rst_n q ld le lo] to_digital

* Logic under test with PHASE = 0
.model logic d_cosim simulation="build/logic/wessar_cosim.so" delay=1e-12
Alogic [rst_n lo lo lo clk q le le le le ld lo ld lo]
+ [sample cen arm3 arm2 arm1 arm0 sel3 sel2 sel1 sel0
+  e7 e6 e5 e4 e3 e2 e1 e0 d7 d6 d5 d4 d3 d2 d1 d0
+  dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] logic

* Bridges out of the logic
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
Aout [sample cen dvalid arm3 arm2 arm1 sel0] [sample_a cen_a dvalid_a arm3_a arm2_a arm1_a sel0_a] to_analog
Rl1 sample_a 0 1meg
Rl2 cen_a 0 1meg
Rl3 dvalid_a 0 1meg
Rl4 arm3_a 0 1meg
Rl5 arm2_a 0 1meg
Rl6 arm1_a 0 1meg
Rl7 sel0_a 0 1meg

.control
set noaskquit
save sample_a cen_a dvalid_a arm3_a arm2_a arm1_a sel0_a
tran 10p 180n

* Preset every figure so that a failed measure cannot pass
let t_cut_rise = -1
let t_cut_fall = -1
let t_sample_rise = -1
let t_sample_fall = -1
let t_sample_next = -1
let t_dvalid_rise = -1
let t_dvalid_fall = -1
let t_dvalid_next = -1
let t_arm3 = -1
let t_arm2 = -1
let t_arm1 = -1
let t_sel0_fall = -1
let t_sel0_rise = -1
let t_cen_rise = -1
let t_cen_fall = -1

* Measure the conversion cut by reset and the first whole one
meas tran t_cut_rise when v(sample_a)=0.6 rise=1
meas tran t_cut_fall when v(sample_a)=0.6 fall=1
meas tran t_sample_rise when v(sample_a)=0.6 rise=2
meas tran t_sample_fall when v(sample_a)=0.6 fall=2
meas tran t_sample_next when v(sample_a)=0.6 rise=3
meas tran t_dvalid_rise when v(dvalid_a)=0.6 rise=1
meas tran t_dvalid_fall when v(dvalid_a)=0.6 fall=1
meas tran t_dvalid_next when v(dvalid_a)=0.6 rise=2
meas tran t_arm3 when v(arm3_a)=0.6 rise=2
meas tran t_arm2 when v(arm2_a)=0.6 rise=2
meas tran t_arm1 when v(arm1_a)=0.6 rise=2
meas tran t_sel0_rise when v(sel0_a)=0.6 rise=2
meas tran t_sel0_fall when v(sel0_a)=0.6 fall=2
meas tran t_cen_rise when v(cen_a)=0.6 rise=10
meas tran t_cen_fall when v(cen_a)=0.6 fall=10

* Compare with the timing in ns
let cut_width = (t_cut_fall - t_cut_rise) * 1e9
let sample_width = (t_sample_fall - t_sample_rise) * 1e9
let frame = (t_sample_next - t_sample_rise) * 1e9
let dvalid_width = (t_dvalid_fall - t_dvalid_rise) * 1e9
let dvalid_period = (t_dvalid_next - t_dvalid_rise) * 1e9
let dvalid_ahead = (t_sample_next - t_dvalid_rise) * 1e9
let arm3_lag = (t_arm3 - t_sample_rise) * 1e9
let arm_step = (t_arm2 - t_arm3) * 1e9
let arm_step2 = (t_arm1 - t_arm2) * 1e9
let sel0_end = (t_sel0_fall - t_sample_rise) * 1e9
let sel0_width = (t_sel0_fall - t_sel0_rise) * 1e9
let cen_long = (t_cen_fall - t_cen_rise) * 1e9
echo "cut sample high $&cut_width ns, first whole sample high $&sample_width ns"
echo "frame $&frame ns, dvalid high $&dvalid_width ns every $&dvalid_period ns"
echo "dvalid rises $&dvalid_ahead ns before the next sample"
echo "arm3 rises $&arm3_lag ns after sample, arm2 and arm1 follow by $&arm_step and $&arm_step2 ns"
echo "sel0 falls $&sel0_end ns after sample, high $&sel0_width ns"
echo "cen held $&cen_long ns over clocks 10 to 14"

* Count the checks that pass, so that a failed expression cannot pass
let good = 0
let good = good + (abs(cut_width - 2.5) lt 0.1)
let good = good + (abs(sample_width - 5) lt 0.1)
let good = good + (abs(frame - 40) lt 0.1)
let good = good + (abs(dvalid_width - 2.5) lt 0.1)
let good = good + (abs(dvalid_period - 40) lt 0.1)
let good = good + (abs(dvalid_ahead - 1.25) lt 0.1)
let good = good + (t_dvalid_rise gt t_sample_rise)
let good = good + (abs(arm3_lag - 26.25) lt 0.1)
let good = good + (abs(arm_step - 2.5) lt 0.1)
let good = good + (abs(arm_step2 - 2.5) lt 0.1)
let good = good + (abs(sel0_end - 41.25) lt 0.1)
let good = good + (abs(sel0_width - 7.5) lt 0.1)
let good = good + (abs(cen_long - 12.5) lt 0.1)
echo "$&good of 13 checks passed"
if good = 13
  echo "cosim smoke passed"
  quit 0
end
echo "cosim smoke failed"
quit 1
.endc

.end
