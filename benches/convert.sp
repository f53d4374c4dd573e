wessar convert: near-Nyquist sine through the whole channel
.include $ROOT/benches/channel_fixture.sp
.include $ROOT/benches/channel_reset.sp
.csparam trelease={trelease}

* -1 dBFS at 25 MHz * 7/16 through 100 ohm per side
.param fin=10.9375meg
.param amp={0.5*vdd*pow(10, -1/20)}
Vsigp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
Vsign srcn 0 sin({vdd/2} {-amp} {fin} 0 0 0)
Rsp srcp vinp 100
Rsn srcn vinn 100

* Loosen reltol for the whole channel: 1e-3 halves its time points against the
* block benches' 1e-4, which it needs to stay within CI's time. KLU factors the
* channel's matrix in about a third of the default solver's time. Keep trtol
* where the logic's XSPICE devices put it (1): a looser one moves the sampling
* edge by a few picoseconds, which the sine's slope turns into held samples
* more than 0.1 LSB off.
.option reltol=1e-3 klu

.control
save vdda#branch vrefp#branch v(half) v(halfd) v(clk) v(dvalid)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.arm3) v(xdut.clkc) v(xdut.sample)
let tstop = trelease + 650.5n
tran 50p $&tstop uic
let h = v(half)[0]
let vsup = 2*h
let conversions = 16
source $ROOT/benches/read_codes.ngs

* power over fourteen whole conversions
meas tran tfirst when v(dvalid)=$&hd rise=2
meas tran tlast when v(dvalid)=$&hd rise=16
meas tran idda avg vdda#branch from=$&tfirst to=$&tlast
meas tran irefp avg vrefp#branch from=$&tfirst to=$&tlast
let p = -(idda + irefp)*vsup*1e3
echo "p_analog_mw = $&p"

* clock-to-output at the pin, and clock to CLKC
meas tran tarm when v(xdut.arm3)=$&hd rise=1
let tsearch = tarm - 1.25n
meas tran tclk when v(clk)=$&hd rise=1 td=$&tsearch
let tq = (tarm - tclk)*1e9
echo "t_q_ns = $&tq"
meas tran tclkc when v(xdut.clkc)=$&h rise=1
let tsearch = tclkc - 1.25n
meas tran tclk2 when v(clk)=$&hd rise=1 td=$&tsearch
let td = (tclkc - tclk2)*1e9
echo "t_d_ns = $&td"
meas tran tclkcfall when v(xdut.clkc)=$&h fall=1 td=$&tclkc
let clkc_high = (tclkcfall - tclkc)*1e9
echo "clkc_high_ns = $&clkc_high"

* SAMPLE falling at the sampler to the first evaluation
meas tran tsfall when v(xdut.sample)=$&hd fall=1
meas tran tfirsteval when v(xdut.clkc)=$&h rise=1 td=$&tsfall
let tfe = (tfirsteval - tsfall)*1e9
echo "t_first_eval_ns = $&tfe"
.endc
.end
