* Comparator input-referred offset by bisection

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* differential input through 100 ohm per side, set by the search
Vcm cm 0 {vdd/2}
Vinp inp_src cm 0
Einn inn_src cm inp_src cm -1
Rinp inp_src inp 100
Rinn inn_src inn 100

* one long clock pulse per comparison, through kit buffers
Vclk clk_src 0 pulse(0 {vddd} 0.1n 50p 50p 5n 10n)
Xbclk clk clk_src vddd 0 sg13g2_buf_4
Xbcen cen vddd vddd 0 sg13g2_buf_1

* device under test
Xdut inp inn clk cen q qb op on clkc vdd 0 comparator

* loads: logic input, four ovmux inputs and wires as lumped estimates
Xlq q_l q vddd 0 sg13g2_buf_4
Xwop op 0 cparasitic c=12f
Xwon on 0 cparasitic c=12f
Xwq q 0 cparasitic c=12f
Xwqb qb 0 cparasitic c=12f
Xwclkc clkc 0 cparasitic c=15f

.control
save v(op) v(on)

* bisect the differential input between -20 mV and +20 mV in 12 steps
let lo = -20e-3
let hi = 20e-3
repeat 12
  let half_input = (lo + hi) / 4
  alter vinp = half_input
  tran 5p 2.4n 0 20p
  let last = length(v(op)) - 1
  let decision = v(op)[last] - v(on)[last]
  if decision > 0
    let hi = (lo + hi) / 2
  else
    let lo = (lo + hi) / 2
  end
  destroy
end
let vos_mv = (lo + hi) / 2 * 1000
echo "vos_mv = $&vos_mv"
.endc

.end
