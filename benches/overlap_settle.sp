wessar overlap settle: C3 moved by the comparator through its multiplexer and driver

* supplies and references, ramped up from zero
Vdda vdda 0 pwl(0 0 {tup} {vdd})
Vddd vddd 0 pwl(0 0 {tup} {vddd})
Vhalf half 0 {vdd/2}
Vrp refp_src 0 pwl(0 0 {tup} {vdd})
Vrn refn_src 0 0
Rrp refp_src vrefp 5
Rrn refn_src vrefn 5
Xdec0 vrefp vrefn cap_cmim w=40u l=42u
Xdec1 vrefp vrefn cap_cmim w=40u l=42u
Xdec2 vrefp vrefn cap_cmim w=40u l=42u
Xdec3 vrefp vrefn cap_cmim w=40u l=42u

* The run starts from zero with the supplies ramped (uic), because the
* sampler's operating point does not converge at -40 C.
* timing: CLK rises at tclk0 + k T. A first SAMPLE pulse warms the
* sampler up and the register clears every bit within it. The second
* SAMPLE falls with CLK at tfall, and the one enabled clock edge after it
* is the evaluation that arms C3's multiplexer.
.param tup=0.3n
.param tr=50p
.param period=2.5n
.param tclk0=0.25n
.param tclear=2.5n
.param tfall={tclk0+5.5*period}
.param tedge={tclk0+6*period}
.param on={vddd}

* input: +2 mV differential at mid-scale through 100 ohm per side
Vsp srcp 0 {vdd/2+1m}
Vsn srcn 0 {vdd/2-1m}
Rsp srcp vinp 100
Rsn srcn vinn 100

* clock, and the logic outputs through kit buffers
Vclk clk_src 0 pulse(0 {vddd} {tclk0} {tr} {tr} {period/2-tr} {period})
Xbclk clk clk_src vddd 0 sg13g2_buf_4
Vsample sample_src 0 pwl(0 0 1n 0 {1n+tr} {on} 5n {on} {5n+tr} 0 {tfall-2*period} 0 {tfall-2*period+tr} {on} {tfall} {on} {tfall+tr} 0)
Xbsample sample sample_src vddd 0 sg13g2_buf_4
Vcen cen_src 0 pwl(0 0 {tfall} 0 {tfall+tr} {on} {tfall+period} {on} {tfall+period+tr} 0)
Xbcen cen cen_src vddd 0 sg13g2_buf_2
Varm arm_src 0 pwl(0 0 {tedge} 0 {tedge+tr} {on} {tedge+period} {on} {tedge+period+tr} 0)
Xbarm arm3 arm_src vddd 0 sg13g2_buf_1
Vsel sel_src 0 pwl(0 0 {tedge} 0 {tedge+tr} {on})
Xbsel sel3 sel_src vddd 0 sg13g2_buf_1
Venable e_src 0 pwl(0 0 {tup} {on} {tclear} {on} {tclear+tr} 0)
Xbe7 e7 e_src vddd 0 sg13g2_buf_1
Xbe6 e6 e_src vddd 0 sg13g2_buf_1
Xbe5 e5 e_src vddd 0 sg13g2_buf_1
Xbe4 e4 e_src vddd 0 sg13g2_buf_1
Xbre3 re3 e_src vddd 0 sg13g2_buf_1
Xbre2 re2 e_src vddd 0 sg13g2_buf_1
Xbre1 re1 e_src vddd 0 sg13g2_buf_1
Xbre0 re0 e_src vddd 0 sg13g2_buf_1
Xbzero zero 0 vddd 0 sg13g2_buf_1

* sampler, array, comparator, multiplexers, drivers, common mode
Xbootp vinp topp sample vdda 0 bootstrap
Xbootn vinn topn sample vdda 0 bootstrap
Xdac topp topn vrefp vrefn vcm up7 upb7 dn7 dnb7 cmg7 up6 upb6 dn6 dnb6 cmg6
+ up5 upb5 dn5 dnb5 cmg5 up4 upb4 dn4 dnb4 cmg4 up3 upb3 dn3 dnb3 cmg3
+ up2 upb2 dn2 dnb2 cmg2 up1 upb1 dn1 dnb1 cmg1 up0 upb0 dn0 dnb0 cmg0 vdda 0 cdac
Xvcm vrefp vrefn vcm vdda vdda 0 vcmgen
Xcmp topp topn clk cen q qb op on clkc vdda 0 comparator
Xmux3 op on q qb clkc arm3 sample sel3 re3 zero e3 d3 le3 ld3 vdda 0 ovmux
Xmux2 op on q qb clkc zero sample zero re2 zero e2 d2 le2 ld2 vdda 0 ovmux
Xmux1 op on q qb clkc zero sample zero re1 zero e1 d1 le1 ld1 vdda 0 ovmux
Xmux0 op on q qb clkc zero sample zero re0 zero e0 d0 le0 ld0 vdda 0 ovmux
Xdrv7 e7 zero up7 upb7 dn7 dnb7 cmg7 vcm vdda 0 refdrv units=8
Xdrv6 e6 zero up6 upb6 dn6 dnb6 cmg6 vcm vdda 0 refdrv units=4
Xdrv5 e5 zero up5 upb5 dn5 dnb5 cmg5 vcm vdda 0 refdrv units=2
Xdrv4 e4 zero up4 upb4 dn4 dnb4 cmg4 vcm vdda 0 refdrv units=1
Xdrv3 e3 d3 up3 upb3 dn3 dnb3 cmg3 vcm vdda 0 refdrv units=8
Xdrv2 e2 d2 up2 upb2 dn2 dnb2 cmg2 vcm vdda 0 refdrv units=4
Xdrv1 e1 d1 up1 upb1 dn1 dnb1 cmg1 vcm vdda 0 refdrv units=2
Xdrv0 e0 d0 up0 upb0 dn0 dnb0 cmg0 vcm vdda 0 refdrv units=1

* logic inputs and wires between blocks, as in the channel
Xlq q_l q vddd 0 sg13g2_buf_4
Xlle3 le3_l le3 vddd 0 sg13g2_buf_1
Xlld3 ld3_l ld3 vddd 0 sg13g2_buf_1
Xlle2 le2_l le2 vddd 0 sg13g2_buf_1
Xlld2 ld2_l ld2 vddd 0 sg13g2_buf_1
Xlle1 le1_l le1 vddd 0 sg13g2_buf_1
Xlld1 ld1_l ld1 vddd 0 sg13g2_buf_1
Xlle0 le0_l le0 vddd 0 sg13g2_buf_1
Xlld0 ld0_l ld0 vddd 0 sg13g2_buf_1
Xwsample sample 0 cparasitic c=8f
Xwcen cen 0 cparasitic c=3f
Xwclkc clkc 0 cparasitic c=6f
Xwq q 0 cparasitic c=4f
Xwqb qb 0 cparasitic c=2f
Xwop op 0 cparasitic c=5f
Xwon on 0 cparasitic c=5f
Xwe3 e3 0 cparasitic c=2f
Xwd3 d3 0 cparasitic c=2f
Xwe2 e2 0 cparasitic c=2f
Xwd2 d2 0 cparasitic c=2f
Xwe1 e1 0 cparasitic c=2f
Xwd1 d1 0 cparasitic c=2f
Xwe0 e0 0 cparasitic c=2f
Xwd0 d0 0 cparasitic c=2f

* KLU solver
.option klu

.control
save v(clk) v(clkc) v(op) v(e3) v(topp) v(topn) v(xdac.bp3) v(xdac.bn3) v(half)
* A step of up to 50 ps moved the error by less than 0.001 LSB.
tran 10p 28n 0 50p uic

* write the waveforms that the post script reads
let top = v(topp) - v(topn)
let plate = v(xdac.bp3) - v(xdac.bn3)
let vdd_run = 2 * v(half)
set wr_singlescale
set wr_vecnames
wrdata overlap_settle.txt v(clk) v(clkc) v(op) v(e3) plate top vdd_run
.endc

.end
