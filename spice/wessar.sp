* wessar channel

.subckt wessar VINP VINN VDDA VSSA VREFP VREFN VDDD VSSD CLK RST_N PHASE2 PHASE1 PHASE0 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* sampling switches
Xbootp VINP TOPP SAMPLE VDDA VSSA bootstrap
Xbootn VINN TOPN SAMPLE VDDA VSSA bootstrap

* split array and its switches
Xdac TOPP TOPN VREFP VREFN VCM UP7 UPB7 DN7 DNB7 CMG7 UP6 UPB6 DN6 DNB6 CMG6 UP5 UPB5 DN5 DNB5 CMG5 UP4 UPB4 DN4 DNB4 CMG4 UP3 UPB3 DN3 DNB3 CMG3 UP2 UPB2 DN2 DNB2 CMG2 UP1 UPB1 DN1 DNB1 CMG1 UP0 UPB0 DN0 DNB0 CMG0 VDDA VSSA cdac
Xvcm VREFP VREFN VCM RST_N VDDA VSSA vcmgen

* reference decoupling, 4 x 2.5 pF
Xdec0 VREFP VREFN cap_cmim w=40u l=42u
Xdec1 VREFP VREFN cap_cmim w=40u l=42u
Xdec2 VREFP VREFN cap_cmim w=40u l=42u
Xdec3 VREFP VREFN cap_cmim w=40u l=42u

* comparator and its clock driver
Xcmp TOPP TOPN CLK CEN Q QB OP ON CLKC VDDA VSSA comparator

* overlap multiplexers of C3..C0
Xmux3 OP ON Q QB CLKC ARM3 SAMPLE SEL3 RE3 RD3 E3 D3 LE3 LD3 VDDA VSSA ovmux
Xmux2 OP ON Q QB CLKC ARM2 SAMPLE SEL2 RE2 RD2 E2 D2 LE2 LD2 VDDA VSSA ovmux
Xmux1 OP ON Q QB CLKC ARM1 SAMPLE SEL1 RE1 RD1 E1 D1 LE1 LD1 VDDA VSSA ovmux
Xmux0 OP ON Q QB CLKC ARM0 SAMPLE SEL0 RE0 RD0 E0 D0 LE0 LD0 VDDA VSSA ovmux

* reference switch drivers
Xdrv7 E7 D7 UP7 UPB7 DN7 DNB7 CMG7 VCM VDDA VSSA refdrv units=8
Xdrv6 E6 D6 UP6 UPB6 DN6 DNB6 CMG6 VCM VDDA VSSA refdrv units=4
Xdrv5 E5 D5 UP5 UPB5 DN5 DNB5 CMG5 VCM VDDA VSSA refdrv units=2
Xdrv4 E4 D4 UP4 UPB4 DN4 DNB4 CMG4 VCM VDDA VSSA refdrv units=1
Xdrv3 E3 D3 UP3 UPB3 DN3 DNB3 CMG3 VCM VDDA VSSA refdrv units=8
Xdrv2 E2 D2 UP2 UPB2 DN2 DNB2 CMG2 VCM VDDA VSSA refdrv units=4
Xdrv1 E1 D1 UP1 UPB1 DN1 DNB1 CMG1 VCM VDDA VSSA refdrv units=2
Xdrv0 E0 D0 UP0 UPB0 DN0 DNB0 CMG0 VCM VDDA VSSA refdrv units=1

* estimated wire loads between blocks
Xwsample SAMPLE VSSA cparasitic c=8f
Xwcen CEN VSSA cparasitic c=3f
Xwclkc CLKC VSSA cparasitic c=6f
Xwq Q VSSA cparasitic c=4f
Xwqb QB VSSA cparasitic c=2f
Xwop OP VSSA cparasitic c=5f
Xwon ON VSSA cparasitic c=5f
Xwe0 E0 VSSA cparasitic c=2f
Xwd0 D0 VSSA cparasitic c=2f
Xwe1 E1 VSSA cparasitic c=2f
Xwd1 D1 VSSA cparasitic c=2f
Xwe2 E2 VSSA cparasitic c=2f
Xwd2 D2 VSSA cparasitic c=2f
Xwe3 E3 VSSA cparasitic c=2f
Xwd3 D3 VSSA cparasitic c=2f
Xwe4 E4 VSSA cparasitic c=2f
Xwd4 D4 VSSA cparasitic c=2f
Xwe5 E5 VSSA cparasitic c=2f
Xwd5 D5 VSSA cparasitic c=2f
Xwe6 E6 VSSA cparasitic c=2f
Xwd6 D6 VSSA cparasitic c=2f
Xwe7 E7 VSSA cparasitic c=2f
Xwd7 D7 VSSA cparasitic c=2f

.include $ROOT/spice/logic_timing.sp

* logic inputs, each loaded by the port buffer of the routed logic (buf_4 on Q)
Xinrst_n RST_N_buf RST_N VDDD VSSD sg13g2_buf_1
Xinphase2 PHASE2_buf PHASE2 VDDD VSSD sg13g2_buf_1
Xinphase1 PHASE1_buf PHASE1 VDDD VSSD sg13g2_buf_1
Xinphase0 PHASE0_buf PHASE0 VDDD VSSD sg13g2_buf_1
Xinclk CLK_buf CLK VDDD VSSD sg13g2_buf_1
Xinq Q_buf Q VDDD VSSD sg13g2_buf_4
Xinle3 LE3_buf LE3 VDDD VSSD sg13g2_buf_1
Xinle2 LE2_buf LE2 VDDD VSSD sg13g2_buf_1
Xinle1 LE1_buf LE1 VDDD VSSD sg13g2_buf_1
Xinle0 LE0_buf LE0 VDDD VSSD sg13g2_buf_1
Xinld3 LD3_buf LD3 VDDD VSSD sg13g2_buf_1
Xinld2 LD2_buf LD2 VDDD VSSD sg13g2_buf_1
Xinld1 LD1_buf LD1 VDDD VSSD sg13g2_buf_1
Xinld0 LD0_buf LD0 VDDD VSSD sg13g2_buf_1
Ainputs [RST_N_buf PHASE2_buf PHASE1_buf PHASE0_buf CLK_buf Q_buf LE3_buf LE2_buf LE1_buf LE0_buf LD3_buf LD2_buf LD1_buf LD0_buf] [RST_N_dig PHASE2_dig PHASE1_dig PHASE0_dig CLK_dig Q_dig LE3_dig LE2_dig LE1_dig LE0_dig LD3_dig LD2_dig LD1_dig LD0_dig] logic_in

* co-simulated logic
* The model's own output delay is cut to 1 ps, because the clock-to-output of
* the synthesised logic is put in the output bridges instead.
Alogic [RST_N_dig PHASE2_dig PHASE1_dig PHASE0_dig CLK_dig Q_dig LE3_dig LE2_dig LE1_dig LE0_dig LD3_dig LD2_dig LD1_dig LD0_dig] [SAMPLE_dig CEN_dig ARM3_dig ARM2_dig ARM1_dig ARM0_dig SEL3_dig SEL2_dig SEL1_dig SEL0_dig E7_dig E6_dig E5_dig E4_dig RE3_dig RE2_dig RE1_dig RE0_dig D7_dig D6_dig D5_dig D4_dig RD3_dig RD2_dig RD1_dig RD0_dig DOUT8_dig DOUT7_dig DOUT6_dig DOUT5_dig DOUT4_dig DOUT3_dig DOUT2_dig DOUT1_dig DOUT0_dig DVALID_dig] wessar_logic_cosim
.model wessar_logic_cosim d_cosim(simulation="$ROOT/build/logic/wessar_cosim.so" delay=1p)

* logic outputs, each through a kit buffer
* E and D drive the reference drivers, whose E input carries the CMG discharge
* device, so they get stronger buffers. E's falling edge starts the clear of
* the array, which the sampling window waits for.
Aoutputs [SAMPLE_dig CEN_dig ARM3_dig ARM2_dig ARM1_dig ARM0_dig SEL3_dig SEL2_dig SEL1_dig SEL0_dig E7_dig E6_dig E5_dig E4_dig RE3_dig RE2_dig RE1_dig RE0_dig D7_dig D6_dig D5_dig D4_dig RD3_dig RD2_dig RD1_dig RD0_dig DOUT8_dig DOUT7_dig DOUT6_dig DOUT5_dig DOUT4_dig DOUT3_dig DOUT2_dig DOUT1_dig DOUT0_dig DVALID_dig] [SAMPLE_ramp CEN_ramp ARM3_ramp ARM2_ramp ARM1_ramp ARM0_ramp SEL3_ramp SEL2_ramp SEL1_ramp SEL0_ramp E7_ramp E6_ramp E5_ramp E4_ramp RE3_ramp RE2_ramp RE1_ramp RE0_ramp D7_ramp D6_ramp D5_ramp D4_ramp RD3_ramp RD2_ramp RD1_ramp RD0_ramp DOUT8_ramp DOUT7_ramp DOUT6_ramp DOUT5_ramp DOUT4_ramp DOUT3_ramp DOUT2_ramp DOUT1_ramp DOUT0_ramp DVALID_ramp] logic_out
Xoutsample SAMPLE SAMPLE_ramp VDDD VSSD sg13g2_buf_4
Xoutcen CEN CEN_ramp VDDD VSSD sg13g2_buf_2
Xoutarm3 ARM3 ARM3_ramp VDDD VSSD sg13g2_buf_1
Xoutarm2 ARM2 ARM2_ramp VDDD VSSD sg13g2_buf_1
Xoutarm1 ARM1 ARM1_ramp VDDD VSSD sg13g2_buf_1
Xoutarm0 ARM0 ARM0_ramp VDDD VSSD sg13g2_buf_1
Xoutsel3 SEL3 SEL3_ramp VDDD VSSD sg13g2_buf_1
Xoutsel2 SEL2 SEL2_ramp VDDD VSSD sg13g2_buf_1
Xoutsel1 SEL1 SEL1_ramp VDDD VSSD sg13g2_buf_1
Xoutsel0 SEL0 SEL0_ramp VDDD VSSD sg13g2_buf_1
Xoute7 E7 E7_ramp VDDD VSSD sg13g2_buf_4
Xoute6 E6 E6_ramp VDDD VSSD sg13g2_buf_4
Xoute5 E5 E5_ramp VDDD VSSD sg13g2_buf_4
Xoute4 E4 E4_ramp VDDD VSSD sg13g2_buf_4
Xoutre3 RE3 RE3_ramp VDDD VSSD sg13g2_buf_4
Xoutre2 RE2 RE2_ramp VDDD VSSD sg13g2_buf_4
Xoutre1 RE1 RE1_ramp VDDD VSSD sg13g2_buf_4
Xoutre0 RE0 RE0_ramp VDDD VSSD sg13g2_buf_4
Xoutd7 D7 D7_ramp VDDD VSSD sg13g2_buf_2
Xoutd6 D6 D6_ramp VDDD VSSD sg13g2_buf_2
Xoutd5 D5 D5_ramp VDDD VSSD sg13g2_buf_2
Xoutd4 D4 D4_ramp VDDD VSSD sg13g2_buf_2
Xoutrd3 RD3 RD3_ramp VDDD VSSD sg13g2_buf_2
Xoutrd2 RD2 RD2_ramp VDDD VSSD sg13g2_buf_2
Xoutrd1 RD1 RD1_ramp VDDD VSSD sg13g2_buf_2
Xoutrd0 RD0 RD0_ramp VDDD VSSD sg13g2_buf_2
Xoutdout8 DOUT8 DOUT8_ramp VDDD VSSD sg13g2_buf_1
Xoutdout7 DOUT7 DOUT7_ramp VDDD VSSD sg13g2_buf_1
Xoutdout6 DOUT6 DOUT6_ramp VDDD VSSD sg13g2_buf_1
Xoutdout5 DOUT5 DOUT5_ramp VDDD VSSD sg13g2_buf_1
Xoutdout4 DOUT4 DOUT4_ramp VDDD VSSD sg13g2_buf_1
Xoutdout3 DOUT3 DOUT3_ramp VDDD VSSD sg13g2_buf_1
Xoutdout2 DOUT2 DOUT2_ramp VDDD VSSD sg13g2_buf_1
Xoutdout1 DOUT1 DOUT1_ramp VDDD VSSD sg13g2_buf_1
Xoutdout0 DOUT0 DOUT0_ramp VDDD VSSD sg13g2_buf_1
Xoutdvalid DVALID DVALID_ramp VDDD VSSD sg13g2_buf_1

.ends wessar
