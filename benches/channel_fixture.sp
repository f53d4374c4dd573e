* wessar channel fixture
.include $ROOT/spice/wessar.sp

* supplies ramped from zero, references on their own routing
* The channel's operating point does not converge at -40 C, so every run starts
* from zero (uic) with every node at zero, as the ramp leaves it, and the
* supplies come up while RST_N is held low.
.param tup=0.3n
Vdda vdda 0 pwl(0 0 {tup} {vdd})
Vrefp vrefp_src 0 pwl(0 0 {tup} {vdd})
Rrefp vrefp_src vrefp 0.5
Vrefn vrefn 0 0
Vddd vddd 0 pwl(0 0 {tup} {vddd})
Vhalf half 0 {vdd/2}
Vhalfd halfd 0 {vddd/2}

* start-up
* RST_N is held for the start-up time t_start after the supplies are up, and
* released 0.6 of a clock after a rising edge, as in every channel bench.
.param tstart=80n
.param trelease=82.5n

* 400 MHz clock through a real driver
Vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 1.2n 2.5n)
Xck1 clk_buf clk_src vddd 0 sg13g2_buf_2
Xck2 clk clk_buf vddd 0 sg13g2_buf_8

* PHASE = 7 starts the counter at 14
Vph2 phase2 0 {vddd}
Vph1 phase1 0 {vddd}
Vph0 phase0 0 {vddd}

Xdut vinp vinn vdda 0 vrefp vrefn vddd 0 clk rst_n phase2 phase1 phase0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid wessar

* output pins into a kit buffer each
Xld8 ld8 dout8 vddd 0 sg13g2_buf_1
Xld7 ld7 dout7 vddd 0 sg13g2_buf_1
Xld6 ld6 dout6 vddd 0 sg13g2_buf_1
Xld5 ld5 dout5 vddd 0 sg13g2_buf_1
Xld4 ld4 dout4 vddd 0 sg13g2_buf_1
Xld3 ld3 dout3 vddd 0 sg13g2_buf_1
Xld2 ld2 dout2 vddd 0 sg13g2_buf_1
Xld1 ld1 dout1 vddd 0 sg13g2_buf_1
Xld0 ld0 dout0 vddd 0 sg13g2_buf_1
Xldv ldv dvalid vddd 0 sg13g2_buf_1
