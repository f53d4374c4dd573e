* Comparator hysteresis: smallest input resolved from either held state

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vhalf half 0 {vdd/2}

* differential input through 100 ohm per side
* Each level takes four evaluations: +10 mV, -level, -10 mV, +level.
* Levels are 1, 0.3, 0.1, 0.03, 0.01, 0.003 and 0.001 mV.
Vcm cm 0 {vdd/2}
Vinp inp_src cm pwl(
+ 0n 5000u 4.55n 5000u 4.57n -500u 7.05n -500u 7.07n -5000u 9.55n -5000u 9.57n 500u
+ 12.05n 500u 12.07n 5000u 14.55n 5000u 14.57n -150u 17.05n -150u 17.07n -5000u
+ 19.55n -5000u 19.57n 150u 22.05n 150u 22.07n 5000u 24.55n 5000u 24.57n -50u
+ 27.05n -50u 27.07n -5000u 29.55n -5000u 29.57n 50u 32.05n 50u 32.07n 5000u
+ 34.55n 5000u 34.57n -15u 37.05n -15u 37.07n -5000u 39.55n -5000u 39.57n 15u
+ 42.05n 15u 42.07n 5000u 44.55n 5000u 44.57n -5u 47.05n -5u 47.07n -5000u
+ 49.55n -5000u 49.57n 5u 52.05n 5u 52.07n 5000u 54.55n 5000u 54.57n -1.5u
+ 57.05n -1.5u 57.07n -5000u 59.55n -5000u 59.57n 1.5u 62.05n 1.5u 62.07n 5000u
+ 64.55n 5000u 64.57n -0.5u 67.05n -0.5u 67.07n -5000u 69.55n -5000u 69.57n 0.5u)
Einn inn_src cm inp_src cm -1
Rinp inp_src inp 100
Rinn inn_src inn 100

* clock and enables through kit buffers
Vclk clk_src 0 pulse(0 {vddd} 2.5n 50p 50p 1.2n 2.5n)
Xbclk clk clk_src vddd 0 sg13g2_buf_4
Xbcen cen vddd vddd 0 sg13g2_buf_1
Vclr clr_src 0 pwl(0 {vddd} 1n {vddd} 1.05n 0)
Xbclr clr clr_src vddd 0 sg13g2_buf_1
Xbzero zero 0 vddd 0 sg13g2_buf_1

* device under test
Xdut inp inn clk cen q qb op on clkc vdd 0 comparator

* four overlap multiplexers, not armed
Xmux0 op on q qb clkc zero clr zero zero zero e0 d0 le0 ld0 vdd 0 ovmux
Xmux1 op on q qb clkc zero clr zero zero zero e1 d1 le1 ld1 vdd 0 ovmux
Xmux2 op on q qb clkc zero clr zero zero zero e2 d2 le2 ld2 vdd 0 ovmux
Xmux3 op on q qb clkc zero clr zero zero zero e3 d3 le3 ld3 vdd 0 ovmux

* loads: logic input and wires between blocks
Xlq q_l q vddd 0 sg13g2_buf_4
Xwop op 0 cparasitic c=5f
Xwon on 0 cparasitic c=5f
Xwq q 0 cparasitic c=5f
Xwqb qb 0 cparasitic c=5f
Xwclkc clkc 0 cparasitic c=5f

* KLU solver
.option klu

.control
save v(q) v(half)
* A step of up to 20 ps left every read of Q on its side.
tran 10p 72.5n 0 20p
let h = v(half)[0]
let levels = vector(7)
let levels[0] = 1
let levels[1] = 0.3
let levels[2] = 0.1
let levels[3] = 0.03
let levels[4] = 0.01
let levels[5] = 0.003
let levels[6] = 0.001

* read Q just before each next clock edge
* A level is unresolved when Q keeps the state that the 10 mV evaluation before it set.
* A failed 10 mV evaluation counts as unresolved at 10 mV.
let unresolved = 0
let k = 0
repeat 7
  let base = 4 * k
  let t1 = (2.5 + 2.5 * base + 2.4) * 1e-9
  let t2 = t1 + 2.5e-9
  let t3 = t1 + 5e-9
  let t4 = t1 + 7.5e-9
  meas tran q1 find v(q) at=$&t1
  meas tran q2 find v(q) at=$&t2
  meas tran q3 find v(q) at=$&t3
  meas tran q4 find v(q) at=$&t4
  let lev = levels[k]
  if q1 < h
    let unresolved = max(unresolved, 10)
  end
  if q3 > h
    let unresolved = max(unresolved, 10)
  end
  if q2 > h
    let unresolved = max(unresolved, lev)
  end
  if q4 < h
    let unresolved = max(unresolved, lev)
  end
  let k = k + 1
end
let unresolved_mv = unresolved
echo "unresolved_mv = $&unresolved_mv"
.endc

.end
