wessar model: C7 and C3 steps at their next decision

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
Xvcm vrefp vrefn vcm vdda vdda 0 vcmgen

* timing: a mid-scale sample with both held codes cleared in it, then C7
* moved by its register output at t7 and C3 by the comparator's OP at t3
.param tup=0.3n
.param tr=50p
.param tclr=2.5n
.param t7=8n
.param t3=16n
.param on={vddd}
Vsp srcp 0 {vdd/2}
Vsn srcn 0 {vdd/2}
Rsp srcp vinp 100
Rsn srcn vinn 100
Vsample sample_src 0 pwl(0 0 1n 0 {1n+tr} {on} 6n {on} {6n+tr} 0)
Xbsample sample sample_src vddd 0 sg13g2_buf_4
Ve7 e7_src 0 pwl(0 0 {tup} {on} {tclr} {on} {tclr+tr} 0 {t7} 0 {t7+tr} {on})
Xbe7 e7 e7_src vddd 0 sg13g2_buf_4
Vre3 re3_src 0 pwl(0 0 {tup} {on} {tclr} {on} {tclr+tr} 0)
Xbre3 re3 re3_src vddd 0 sg13g2_buf_4
Vsel sel_src 0 pwl(0 0 {t3-1n} 0 {t3-1n+tr} {on})
Xbsel sel sel_src vddd 0 sg13g2_buf_1
Xbarm arm sel_src vddd 0 sg13g2_buf_1
Xbclkc clkc sel_src vddd 0 sg13g2_buf_2
Vop op_src 0 pwl(0 0 {t3} 0 {t3+tr} {on})
Xbop op op_src vddd 0 sg13g2_buf_1
Xbzero zero 0 vddd 0 sg13g2_buf_1

* sampler, array, the two drivers and C3's multiplexer
* Bits other than C7 and C3 stay at VCM through their switches, whose gates
* stand at the boosted level from a source.
Xbootp vinp topp sample vdda 0 bootstrap
Xbootn vinn topn sample vdda 0 bootstrap
Xdac topp topn vrefp vrefn vcm up7 upb7 dn7 dnb7 cmg7 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg
+ up3 upb3 dn3 dnb3 cmg3 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg vdda 0 cdac
Vcmg cmg 0 pwl(0 0 {tup} {1.5*vdd})
Xdrv7 e7 zero up7 upb7 dn7 dnb7 cmg7 vcm vdda 0 refdrv units=8
Xdrv3 e3 d3 up3 upb3 dn3 dnb3 cmg3 vcm vdda 0 refdrv units=8
Xmux3 op zero zero vddd clkc arm sample sel re3 zero e3 d3 le3 ld3 vdda 0 ovmux
Xcmp topp topn 0 0 q qb cop con cclkc vdda 0 comparator

* loads as in the channel
Xlle3 le3_l le3 vddd 0 sg13g2_buf_1
Xlld3 ld3_l ld3 vddd 0 sg13g2_buf_1
Xwe3 e3 0 cparasitic c=2f
Xwd3 d3 0 cparasitic c=2f

* clock-to-output and comparator clock delay on one clock edge
.param tprobe=3n
.include $ROOT/benches/timing_probe.sp

.control
save v(topp) v(topn) v(e7) v(op) v(half) v(vddd) v(pclk) v(pq) v(pclkc)
* Put the analog truncation tolerance back, which the probe's XSPICE bridges
* lower to 1 for the whole circuit.
set xtrtol=7
tran 10p 24n 0 20p uic
let h = v(half)[0]
let lsb = 4*h/512
let hd = v(vddd)[length(v(vddd)) - 1] / 2
let vdt = v(topp) - v(topn)

* windows: T + t_d - t_q from E7, and T - 1.0 ns from OP
meas tran tpclk when v(pclk)=$&hd rise=1 td=2n
meas tran tpq when v(pq)=$&hd rise=1 td=$&tpclk
meas tran tpclkc when v(pclkc)=$&h rise=1 td=$&tpclk
meas tran tstep7 when v(e7)=$&hd rise=last
meas tran tstep3 when v(op)=$&hd rise=1
let w7 = 2.5n + (tpclkc - tpclk) - (tpq - tpclk)
let r7 = tstep7 + w7
let s7 = tstep7 + 7n
let b7 = tstep7 - 0.2n
let r3 = tstep3 + 1.5n
let s3 = tstep3 + 7n
let b3 = tstep3 - 0.2n
meas tran v7b find vdt at=$&b7
meas tran v7r find vdt at=$&r7
meas tran v7s find vdt at=$&s7
meas tran v3b find vdt at=$&b3
meas tran v3r find vdt at=$&r3
meas tran v3s find vdt at=$&s3
let residual7 = abs(v7r - v7s) / abs(v7s - v7b)
let residual3 = abs(v3r - v3s) / abs(v3s - v3b)
let step7_lsb = abs(v7s - v7b) / lsb
let step3_lsb = abs(v3s - v3b) / lsb
let window7_ns = w7 * 1e9
echo "window7_ns = $&window7_ns"
echo "step7_lsb = $&step7_lsb"
echo "step3_lsb = $&step3_lsb"
echo "residual7 = $&residual7"
echo "residual3 = $&residual3"
.endc

.end
