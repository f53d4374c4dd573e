wessar model: tracking of a full-scale step through the sampler

* supplies and references, ramped up from zero
Vdda vdda 0 pwl(0 0 {tup} {vdd})
Vddd vddd 0 pwl(0 0 {tup} {vddd})
Vhalf half 0 {vdd/2}
Vrp vrefp 0 pwl(0 0 {tup} {vdd})
Vrn vrefn 0 0
Vcm vcm 0 pwl(0 0 {tup} {vdd/2})

* timing: a warm-up sample at -90%, then +90% sampled for 5 ns, then for 25 ns
.param tup=0.3n
.param tr=50p
.param ta=7n
.param tb=15n
.param lo={0.05*vdd}
.param hi={0.95*vdd}
.param on={vddd}
Vsp srcp 0 pwl(0 0 {tup} {lo} {ta} {lo} {ta+tr} {hi})
Vsn srcn 0 pwl(0 0 {tup} {hi} {ta} {hi} {ta+tr} {lo})
Rsp srcp vinp 100
Rsn srcn vinn 100
Vsample sample_src 0 pwl(0 0 1n 0 {1n+tr} {on} 5n {on} {5n+tr} 0 {ta} 0 {ta+tr} {on} {ta+5n} {on} {ta+5n+tr} 0
+ {tb} 0 {tb+tr} {on} {tb+25n} {on} {tb+25n+tr} 0)
Xbsample sample sample_src vddd 0 sg13g2_buf_4

* sampler and array, every bottom plate held at VCM
* The VCM switches' gates stand at their boosted level from a source, because
* only the top plates move in this bench.
Xbootp vinp topp sample vdda 0 bootstrap
Xbootn vinn topn sample vdda 0 bootstrap
Xdac topp topn vrefp vrefn vcm 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg
+ 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg 0 vdda 0 vdda cmg vdda 0 cdac
Vcmg cmg 0 pwl(0 0 {tup} {1.5*vdd})
Xcmp topp topn 0 0 q qb op on clkc vdda 0 comparator

.control
save v(topp) v(topn) v(sample) v(half)
tran 10p 41n 0 50p uic
let h = v(half)[0]
let lsb = 4*h/512
let vdt = v(topp) - v(topn)
meas tran tfa when v(sample)=$&h fall=2
meas tran tfb when v(sample)=$&h fall=3
let tha = tfa + 0.3n
let thb = tfb + 0.3n
meas tran va find vdt at=$&tha
meas tran vb find vdt at=$&thb
let track_err_lsb = abs(va - vb) / lsb
let step_lsb = abs(vb) / lsb * 2
let gain = vb / (1.8 * h)
echo "gain = $&gain"
echo "track_err_lsb = $&track_err_lsb"
echo "step_lsb = $&step_lsb"
.endc

.end
