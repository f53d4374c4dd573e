wessar startup: start-up time, then a reset that cuts a conversion
.include $ROOT/benches/channel_fixture.sp
.csparam trelease={trelease}
.csparam tup={tup}

* DC input at +37% of full scale through 100 ohm per side
.param level={0.37*vdd}
Vsigp srcp 0 {vdd/2 + level/2}
Vsign srcn 0 {vdd/2 - level/2}
Rsp srcp vinp 100
Rsn srcn vinn 100

* RST_N: released after t_start, asserted again in the overlapped bits of the
* third conversion and released three clocks later at the usual point of the clock
.param tcut={trelease + 7.9n + 80n + 30n}
.param trestart={trelease + 125n}
.csparam trestart={trestart}
Vrst rst_n 0 pwl(0 0 {trelease-0.1n} 0 {trelease} {vddd} {tcut} {vddd} {tcut+0.1n} 0
+ {trestart-0.1n} 0 {trestart} {vddd})

.option reltol=1e-3

.control
save v(half) v(halfd) v(vdda) v(vrefp) v(vrefn) v(xdut.vcm) v(xdut.sample) v(dvalid)
+ vdda#branch vrefp#branch
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.xbootp.ctop) v(xdut.xbootn.ctop)
+ v(xdut.xdrv7.ctop) v(xdut.xdrv6.ctop) v(xdut.xdrv5.ctop) v(xdut.xdrv4.ctop)
+ v(xdut.xdrv3.ctop) v(xdut.xdrv2.ctop) v(xdut.xdrv1.ctop) v(xdut.xdrv0.ctop)
let tstop = trestart + 50n
tran 50p $&tstop uic
let h = v(half)[0]
let hd = v(halfd)[0]
let vsup = 2*h

* find the first SAMPLE after release
let tsample = 0
let tsampled = 0
meas tran tsample when v(xdut.sample)=$&hd rise=1 td=$&trelease
meas tran tsampled when v(xdut.sample)=$&hd fall=1 td=$&trelease

* last time that VCM or a boost capacitor was not yet ready
* In reset VCM must sit within 2 mV of the references' midpoint, and every
* boost capacitor within 1% of the supply. VCM must then stay within 2 mV from
* the release until the first SAMPLE begins, or the start-up lasts until it
* does. The window ends there because the clear in every SAMPLE kicks VCM by
* 15 mV or more through the boosted VCM switches.
let vcmerr = abs(v(xdut.vcm) - (v(vrefp) + v(vrefn))/2)
let inreset = time lt trelease
let inwindow = (time ge trelease) * (time le tsample)
let late = vecmax(time * inreset * (vcmerr gt 2m))
let late = max(late, vecmax(time * inwindow * (vcmerr gt 2m)))
foreach node xbootp xbootn xdrv7 xdrv6 xdrv5 xdrv4 xdrv3 xdrv2 xdrv1 xdrv0
  let low = v(xdut.{$node}.ctop) lt 0.99*vsup
  let late = max(late, vecmax(time * inreset * low))
end
let t_start_ns = (late - tup)*1e9
let vcm_after_release_mv = vecmax(vcmerr * inwindow)*1e3
meas tran vcm_release find v(xdut.vcm) at=$&trelease
meas tran vrefp_release find v(vrefp) at=$&trelease
let vcm_error_mv = (vcm_release - vrefp_release/2)*1e3
meas tran vcm_sampled find v(xdut.vcm) at=$&tsampled
meas tran vrefp_sampled find v(vrefp) at=$&tsampled
let vcm_sampled_mv = (vcm_sampled - vrefp_sampled/2)*1e3

* reset current from VDDA and VREFP over the last two clocks of reset
let tfrom = trelease - 5.2n
let tto = trelease - 0.2n
meas tran idda_reset avg vdda#branch from=$&tfrom to=$&tto
meas tran irefp_reset avg vrefp#branch from=$&tfrom to=$&tto
let i_reset_ma = -(idda_reset + irefp_reset)*1e3

* codes at each DVALID: two conversions, the cut one, then one whole
let conversions = 3
source $ROOT/benches/read_codes.ngs

* count DVALID pulses and find the last one
* The count is rounded, because the mean that it comes from carries rounding error.
let above = v(dvalid) gt hd
let n = length(above)
let rising = above[1,n-1] * (1 - above[0,n-2])
let pulses = floor(mean(rising) * (n - 1) + 0.5)
meas tran tlast when v(dvalid)=$&hd rise=3

* count errors
* A pulse too many or too few, a pulse for the cut conversion, and a first
* conversion after start-up or after the reset more than 1 LSB from the second.
let reset_errors = abs(pulses - 3)
if tlast < trestart
  let reset_errors = reset_errors + 1
end
if abs(codes[0] - codes[1]) > 1
  let reset_errors = reset_errors + 1
end
if abs(codes[2] - codes[1]) > 1
  let reset_errors = reset_errors + 1
end
echo "vcm_error_mv = $&vcm_error_mv"
echo "i_reset_ma = $&i_reset_ma"
if tsample > trelease
  echo "vcm_after_release_mv = $&vcm_after_release_mv"
  echo "t_start_ns = $&t_start_ns"
else
  echo "no SAMPLE after the release of RST_N, so the start-up time is not known"
end
if tsampled > tsample
  echo "vcm_sampled_mv = $&vcm_sampled_mv"
end
echo "dvalid_pulses = $&pulses"
echo "reset_errors = $&reset_errors"
.endc
.end
