wessar settle: full-scale step through the sampler, and the C7 step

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
* operating point of the whole sampler does not converge at -40 C.
* timing: W warms the array up, A to C alternate full scale, D samples
* mid-scale and then moves C7 as the register does 1.5 clocks after SAMPLE
* falls. tsamp is 5 ns for the real window and 25 ns for the settled one.
* A and B clear held codes of both polarities, so every VCM switch turns on
* once with its plate at VREFP and once at VREFN on each side.
.param tsamp=5n
.param tup=0.3n
.param tr=50p
.param tclr=1.55n
.param tw=1n
.param ta=7.5n
.param tb={ta+tsamp+3n}
.param tc={tb+tsamp+3n}
.param td={tc+tsamp+3n}
.param te7={td+tsamp+4n}
.param lo={0.05*vdd}
.param hi={0.95*vdd}
.param mid={0.5*vdd}
.param on={vddd}

* input: -90%, +90%, -90%, +90%, mid-scale, stepped as SAMPLE rises
Vsp srcp 0 pwl(0 0 {tup} {lo} {ta} {lo} {ta+tr} {hi} {tb} {hi} {tb+tr} {lo} {tc} {lo} {tc+tr} {hi} {td} {hi} {td+tr} {mid})
Vsn srcn 0 pwl(0 0 {tup} {hi} {ta} {hi} {ta+tr} {lo} {tb} {lo} {tb+tr} {hi} {tc} {hi} {tc+tr} {lo} {td} {lo} {td+tr} {mid})
Rsp srcp vinp 100
Rsn srcn vinn 100

* SAMPLE
Vsample sample_src 0 pwl(0 0 {tw} 0 {tw+tr} {on} {tw+4n} {on} {tw+4n+tr} 0
+ {ta} 0 {ta+tr} {on} {ta+tsamp} {on} {ta+tsamp+tr} 0
+ {tb} 0 {tb+tr} {on} {tb+tsamp} {on} {tb+tsamp+tr} 0
+ {tc} 0 {tc+tr} {on} {tc+tsamp} {on} {tc+tsamp+tr} 0
+ {td} 0 {td+tr} {on} {td+tsamp} {on} {td+tsamp+tr} 0)
Xbsample sample sample_src vddd 0 sg13g2_buf_4

* register: cleared after each SAMPLE rise, reloaded with the held code
Venable e_src 0 pwl(0 0 {tup} {on} {tw+tclr} {on} {tw+tclr+tr} 0 {tw+5n} 0 {tw+5n+tr} {on}
+ {ta+tclr} {on} {ta+tclr+tr} 0 {ta+tsamp+1n} 0 {ta+tsamp+1n+tr} {on}
+ {tb+tclr} {on} {tb+tclr+tr} 0 {tb+tsamp+1n} 0 {tb+tsamp+1n+tr} {on}
+ {tc+tclr} {on} {tc+tclr+tr} 0 {tc+tsamp+1n} 0 {tc+tsamp+1n+tr} {on}
+ {td+tclr} {on} {td+tclr+tr} 0)
Venable7 e7_src 0 pwl(0 0 {tup} {on} {tw+tclr} {on} {tw+tclr+tr} 0 {tw+5n} 0 {tw+5n+tr} {on}
+ {ta+tclr} {on} {ta+tclr+tr} 0 {ta+tsamp+1n} 0 {ta+tsamp+1n+tr} {on}
+ {tb+tclr} {on} {tb+tclr+tr} 0 {tb+tsamp+1n} 0 {tb+tsamp+1n+tr} {on}
+ {tc+tclr} {on} {tc+tclr+tr} 0 {tc+tsamp+1n} 0 {tc+tsamp+1n+tr} {on}
+ {td+tclr} {on} {td+tclr+tr} 0 {te7} 0 {te7+tr} {on})

* held codes: D = 11110011 after a +90% sample, 00001100 after -90%
Vdhigh dh_src 0 pwl(0 0 {tup} {on} {tw+4.5n} {on} {tw+4.5n+tr} 0
+ {ta+tsamp+0.5n} 0 {ta+tsamp+0.5n+tr} {on} {tb+tsamp+0.5n} {on} {tb+tsamp+0.5n+tr} 0
+ {tc+tsamp+0.5n} 0 {tc+tsamp+0.5n+tr} {on})
Vdlow dl_src 0 pwl(0 0 {tw+4.5n} 0 {tw+4.5n+tr} {on}
+ {ta+tsamp+0.5n} {on} {ta+tsamp+0.5n+tr} 0 {tb+tsamp+0.5n} 0 {tb+tsamp+0.5n+tr} {on}
+ {tc+tsamp+0.5n} {on} {tc+tsamp+0.5n+tr} 0)
Vd7 d7_src 0 pwl(0 0 {tup} {on} {tw+4.5n} {on} {tw+4.5n+tr} 0
+ {ta+tsamp+0.5n} 0 {ta+tsamp+0.5n+tr} {on} {tb+tsamp+0.5n} {on} {tb+tsamp+0.5n+tr} 0
+ {tc+tsamp+0.5n} 0 {tc+tsamp+0.5n+tr} {on} {td+tclr+0.5n} {on} {td+tclr+0.5n+tr} 0)

* register outputs through kit buffers, as at the channel's pins
Xbe7 e7 e7_src vddd 0 sg13g2_buf_4
Xbe6 e6 e_src vddd 0 sg13g2_buf_4
Xbe5 e5 e_src vddd 0 sg13g2_buf_4
Xbe4 e4 e_src vddd 0 sg13g2_buf_4
Xbe3 e3 e_src vddd 0 sg13g2_buf_4
Xbe2 e2 e_src vddd 0 sg13g2_buf_4
Xbe1 e1 e_src vddd 0 sg13g2_buf_4
Xbe0 e0 e_src vddd 0 sg13g2_buf_4
Xbd7 d7 d7_src vddd 0 sg13g2_buf_2
Xbd6 d6 dh_src vddd 0 sg13g2_buf_2
Xbd5 d5 dh_src vddd 0 sg13g2_buf_2
Xbd4 d4 dh_src vddd 0 sg13g2_buf_2
Xbd3 d3 dl_src vddd 0 sg13g2_buf_2
Xbd2 d2 dl_src vddd 0 sg13g2_buf_2
Xbd1 d1 dh_src vddd 0 sg13g2_buf_2
Xbd0 d0 dh_src vddd 0 sg13g2_buf_2

* sampler, array, drivers, common mode
Xbootp vinp topp sample vdda 0 bootstrap
Xbootn vinn topn sample vdda 0 bootstrap
Xdac topp topn vrefp vrefn vcm up7 upb7 dn7 dnb7 cmg7 up6 upb6 dn6 dnb6 cmg6
+ up5 upb5 dn5 dnb5 cmg5 up4 upb4 dn4 dnb4 cmg4 up3 upb3 dn3 dnb3 cmg3
+ up2 upb2 dn2 dnb2 cmg2 up1 upb1 dn1 dnb1 cmg1 up0 upb0 dn0 dnb0 cmg0 vdda 0 cdac
Xdrv7 e7 d7 up7 upb7 dn7 dnb7 cmg7 vcm vdda 0 refdrv units=8
Xdrv6 e6 d6 up6 upb6 dn6 dnb6 cmg6 vcm vdda 0 refdrv units=4
Xdrv5 e5 d5 up5 upb5 dn5 dnb5 cmg5 vcm vdda 0 refdrv units=2
Xdrv4 e4 d4 up4 upb4 dn4 dnb4 cmg4 vcm vdda 0 refdrv units=1
Xdrv3 e3 d3 up3 upb3 dn3 dnb3 cmg3 vcm vdda 0 refdrv units=8
Xdrv2 e2 d2 up2 upb2 dn2 dnb2 cmg2 vcm vdda 0 refdrv units=4
Xdrv1 e1 d1 up1 upb1 dn1 dnb1 cmg1 vcm vdda 0 refdrv units=2
Xdrv0 e0 d0 up0 upb0 dn0 dnb0 cmg0 vcm vdda 0 refdrv units=1
Xvcm vrefp vrefn vcm vdda vdda 0 vcmgen

* comparator input as the top-plate load, held in precharge
Xcmp topp topn 0 0 q qb op on clkc vdda 0 comparator

* clock-to-output and comparator clock delay, timed from one clock edge
* The C7 step must settle from E7 at its driver to the next evaluation, which
* comes T + t_d - t_q later. Both delays are measured here on a clock edge
* through the channel's clock buffers, the logic's output bridge and a kit
* buffer, and a second comparator whose inputs sit at mid-scale.
.param tprobe=3n
.include $ROOT/benches/timing_probe.sp

* KLU solver
.option klu

.control
save v(topp) v(topn) v(sample) v(e7) v(half) v(vinp) v(vinn) v(vdda) v(vddd) v(vcm)
+ v(pclk) v(pq) v(pclkc) v(e6) v(e5) v(e4) v(e3) v(e2) v(e1) v(e0)
+ v(cmg7) v(cmg6) v(cmg5) v(cmg4) v(cmg3) v(cmg2) v(cmg1) v(cmg0)
+ v(xdac.bp7) v(xdac.bp6) v(xdac.bp5) v(xdac.bp4) v(xdac.bp3) v(xdac.bp2) v(xdac.bp1) v(xdac.bp0)
+ v(xdac.bn7) v(xdac.bn6) v(xdac.bn5) v(xdac.bn4) v(xdac.bn3) v(xdac.bn2) v(xdac.bn1) v(xdac.bn0)
+ v(xdrv7.ctop) v(xdrv7.hold) v(xdrv7.cmon) v(xdrv7.hx) v(xdrv7.late) v(xdrv7.mid) v(xdrv7.cbot) v(xdrv7.cbn) v(xdrv7.k1)
+ v(xdrv6.ctop) v(xdrv6.hold) v(xdrv6.cmon) v(xdrv6.hx) v(xdrv6.late) v(xdrv6.mid) v(xdrv6.cbot) v(xdrv6.cbn) v(xdrv6.k1)
+ v(xdrv5.ctop) v(xdrv5.hold) v(xdrv5.cmon) v(xdrv5.hx) v(xdrv5.late) v(xdrv5.mid) v(xdrv5.cbot) v(xdrv5.cbn) v(xdrv5.k1)
+ v(xdrv4.ctop) v(xdrv4.hold) v(xdrv4.cmon) v(xdrv4.hx) v(xdrv4.late) v(xdrv4.mid) v(xdrv4.cbot) v(xdrv4.cbn) v(xdrv4.k1)
+ v(xdrv3.ctop) v(xdrv3.hold) v(xdrv3.cmon) v(xdrv3.hx) v(xdrv3.late) v(xdrv3.mid) v(xdrv3.cbot) v(xdrv3.cbn) v(xdrv3.k1)
+ v(xdrv2.ctop) v(xdrv2.hold) v(xdrv2.cmon) v(xdrv2.hx) v(xdrv2.late) v(xdrv2.mid) v(xdrv2.cbot) v(xdrv2.cbn) v(xdrv2.k1)
+ v(xdrv1.ctop) v(xdrv1.hold) v(xdrv1.cmon) v(xdrv1.hx) v(xdrv1.late) v(xdrv1.mid) v(xdrv1.cbot) v(xdrv1.cbn) v(xdrv1.k1)
+ v(xdrv0.ctop) v(xdrv0.hold) v(xdrv0.cmon) v(xdrv0.hx) v(xdrv0.late) v(xdrv0.mid) v(xdrv0.cbot) v(xdrv0.cbn) v(xdrv0.k1)
+ v(xbootp.gate) v(xbootp.ctop) v(xbootp.cbot) v(xbootp.hold) v(xbootp.mid) v(xbootp.sampleb) v(xbootp.sampled)
+ v(xbootn.gate) v(xbootn.ctop) v(xbootn.cbot) v(xbootn.hold) v(xbootn.mid) v(xbootn.sampleb) v(xbootn.sampled)

* real sampling window
* The timing probe's XSPICE bridges make ngspice lower trtol to 1 for the
* whole circuit. Put the analog default back for both runs.
* The run ends about 1.4 ns after the C7 step's settled value is read.
set xtrtol=7
tran 10p 50n uic
let h = v(half)[0]
set hv = "$&h"
let lsb = 4*h/512
let vdt = v(topp) - v(topn)
meas tran tfa when v(sample)=$hv fall=2
meas tran tfb when v(sample)=$hv fall=3
let tha = tfa + 0.3n
let thb = tfb + 0.3n
meas tran va1 find vdt at=$&tha
meas tran vb1 find vdt at=$&thb

* clock-to-output and clock delay on the probe edge
let hd = v(vddd)[length(v(vddd)) - 1] / 2
* The search starts after the supply ramp, whose edge the buffers pass on.
meas tran tpclk when v(pclk)=$&hd rise=1 td=2n
meas tran tpq when v(pq)=$&hd rise=1 td=$&tpclk
meas tran tpclkc when v(pclkc)=$hv rise=1 td=$&tpclk
let t_q = tpq - tpclk
let t_d = tpclkc - tpclk
let window = 2.5n + t_d - t_q

* C7 step after a mid-scale sample, read at the next evaluation
meas tran tstep when v(e7)=$&hd rise=last
let tres = tstep + window
let tend = tstep + 8n
meas tran vres find vdt at=$&tres
meas tran vend find vdt at=$&tend
let dac = abs(vres - vend)/lsb
set dac = "$&dac"
let t_q_ns = t_q * 1e9
let t_d_ns = t_d * 1e9
let window_ns = window * 1e9
set tqns = "$&t_q_ns"
set tdns = "$&t_d_ns"
set windowns = "$&window_ns"
set lsb = "$&lsb"
set va1 = "$&va1"
set vb1 = "$&vb1"

* largest gate-oxide voltage of either sampler
let vox = 0
foreach side p n
  let vg = v(xboot{$side}.gate)
  let vt = v(xboot{$side}.ctop)
  let vb = v(xboot{$side}.cbot)
  let vh = v(xboot{$side}.hold)
  let vm = v(xboot{$side}.mid)
  let vsb = v(xboot{$side}.sampleb)
  let vsd = v(xboot{$side}.sampled)
  let vi = v(vin{$side})
  let vo = v(top{$side})
  let vs = v(sample)
  let vd = v(vdda)
  let x = vecmax(abs(vg - vi))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vg - vo))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vg - vt))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vg - vd))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vg - vb))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vg - vh))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vh - vt))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vd - vm))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vd - vg))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vs - vh))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vs - vb))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vs - vd))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vsb - vb))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vsb - vm))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vs - vsb))
  let vox = vox + (x - vox)*(x gt vox)
  let x = vecmax(abs(vsd - vb))
  let vox = vox + (x - vox)*(x gt vox)
end

* largest gate-oxide voltage of the boosted VCM switches
* Each switch is checked gate to source and gate to drain on both sides, which
* includes the clear of a held code, when CMG rises with the plate at a rail.
let voxvcm = 0
foreach k 0 1 2 3 4 5 6 7
  let vg = v(cmg{$k})
  let x = max(abs(vg - v(vcm)), max(abs(vg - v(xdac.bp{$k})), abs(vg - v(xdac.bn{$k}))))
  let voxvcm = max(voxvcm, vecmax(x))
end

* and of every device of the boost circuit in each reference driver
let voxdrv = 0
foreach k 0 1 2 3 4 5 6 7
  let vg = v(cmg{$k})
  let vt = v(xdrv{$k}.ctop)
  let vh = v(xdrv{$k}.hold)
  let vc = v(xdrv{$k}.cmon)
  let vl = v(xdrv{$k}.late)
  let vm = v(xdrv{$k}.mid)
  let vn = v(xdrv{$k}.cbn)
  let x = max(abs(vg - vt), abs(vg - v(vdda)))
  let x = max(x, max(abs(vh - vg), abs(vh - vt)))
  let x = max(x, max(abs(vc - vh), abs(vc - v(vdda))))
  let x = max(x, max(abs(vc - v(xdrv{$k}.hx)), abs(v(xdrv{$k}.k1) - v(xdrv{$k}.hx))))
  let x = max(x, max(abs(vl - vh), abs(vl - v(vcm))))
  let x = max(x, max(abs(v(vdda) - vg), abs(v(vdda) - vm)))
  let x = max(x, abs(v(e{$k}) - vm))
  let x = max(x, max(abs(vn - v(xdrv{$k}.cbot)), abs(vn - v(vdda))))
  let voxdrv = max(voxdrv, vecmax(x))
end
let voxall = max(vox, max(voxvcm, voxdrv))
set vox = "$&vox"
set voxvcm = "$&voxvcm"
set voxdrv = "$&voxdrv"
set voxall = "$&voxall"

* settled reference: the same edges with a 25 ns window
alterparam tsamp=25n
reset
delete all
save v(topp) v(topn) v(sample)
* The run ends about 0.6 ns after the last hold value is read.
tran 10p 61.5n uic
let vdt = v(topp) - v(topn)
meas tran tfa when v(sample)=$hv fall=2
meas tran tfb when v(sample)=$hv fall=3
let tha = tfa + 0.3n
let thb = tfb + 0.3n
meas tran va2 find vdt at=$&tha
meas tran vb2 find vdt at=$&thb

let erra = abs($va1 - va2)/$lsb
let errb = abs($vb1 - vb2)/$lsb
let err = erra + (errb - erra)*(errb gt erra)
echo "err_lsb = $&err"
echo "vox_sampler_v = $vox"
echo "vox_vcm_switch_v = $voxvcm"
echo "vox_refdrv_v = $voxdrv"
echo "vox_max_v = $voxall"
echo "t_q_ns = $tqns"
echo "t_d_ns = $tdns"
echo "dac_window_ns = $windowns"
echo "dac_err_lsb = $dac"
.endc
.end
