* Comparator resolve time, clock delay and input capacitance

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vhalf half 0 {vdd/2}

* differential input through 100 ohm per side: -20 mV, +2 mV, +20 mV, -2 mV
Vcm cm 0 {vdd/2}
Vinp inp_src cm pwl(0 -10m 4.6n -10m 4.65n 1m 7.1n 1m 7.15n 10m 9.6n 10m 9.65n -1m) ac 1
Vinn inn_src cm pwl(0 10m 4.6n 10m 4.65n -1m 7.1n -1m 7.15n -10m 9.6n -10m 9.65n 1m)
Rinp inp_src inp 100
Rinn inn_src inn 100

* clock and enables through kit buffers
Vclk clk_src 0 pulse(0 {vddd} 2.5n 50p 50p 1.2n 2.5n)
Xbclk clk clk_src vddd 0 sg13g2_buf_4
Xbcen cen vddd vddd 0 sg13g2_buf_1
Vclr clr_src 0 pwl(0 {vddd} 1n {vddd} 1.05n 0)
Xbclr clr clr_src vddd 0 sg13g2_buf_1
Varm0 arm0_src 0 pwl(0 0 5.3n 0 5.35n {vddd} 7.8n {vddd} 7.85n 0)
Xbarm0 arm0 arm0_src vddd 0 sg13g2_buf_1
Varm1 arm1_src 0 pwl(0 0 10.3n 0 10.35n {vddd} 12.8n {vddd} 12.85n 0)
Xbarm1 arm1 arm1_src vddd 0 sg13g2_buf_1
Xbzero zero 0 vddd 0 sg13g2_buf_1

* device under test
Xdut inp inn clk cen q qb op on clkc vdd 0 comparator

* four overlap multiplexers, one armed for each timed pulse as in the channel
Xmux0 op on q qb clkc arm0 clr arm0 zero zero e0 d0 le0 ld0 vdd 0 ovmux
Xmux1 op on q qb clkc arm1 clr arm1 zero zero e1 d1 le1 ld1 vdd 0 ovmux
Xmux2 op on q qb clkc zero clr zero zero zero e2 d2 le2 ld2 vdd 0 ovmux
Xmux3 op on q qb clkc zero clr zero zero zero e3 d3 le3 ld3 vdd 0 ovmux

* loads: refdrv inputs, logic inputs, wires between blocks
Xle0 e0_l e0 vdd 0 sg13g2_inv_1
Xle0b e0_m e0 vdd 0 sg13g2_inv_1
Xld0 d0_l d0 vdd 0 sg13g2_inv_1
Xld0b d0_m d0 vdd 0 sg13g2_inv_1
Xle1 e1_l e1 vdd 0 sg13g2_inv_1
Xle1b e1_m e1 vdd 0 sg13g2_inv_1
Xld1 d1_l d1 vdd 0 sg13g2_inv_1
Xld1b d1_m d1 vdd 0 sg13g2_inv_1
Xle2 e2_l e2 vdd 0 sg13g2_inv_1
Xld2 d2_l d2 vdd 0 sg13g2_inv_1
Xle3 e3_l e3 vdd 0 sg13g2_inv_1
Xld3 d3_l d3 vdd 0 sg13g2_inv_1
Xlq q_l q vddd 0 sg13g2_buf_4
Xlle0 le0_l le0 vddd 0 sg13g2_buf_1
Xlld0 ld0_l ld0 vddd 0 sg13g2_buf_1
Xlle1 le1_l le1 vddd 0 sg13g2_buf_1
Xlld1 ld1_l ld1 vddd 0 sg13g2_buf_1
Xlle2 le2_l le2 vddd 0 sg13g2_buf_1
Xlld2 ld2_l ld2 vddd 0 sg13g2_buf_1
Xlle3 le3_l le3 vddd 0 sg13g2_buf_1
Xlld3 ld3_l ld3 vddd 0 sg13g2_buf_1
Xwop op 0 cparasitic c=5f
Xwon on 0 cparasitic c=5f
Xwq q 0 cparasitic c=5f
Xwqb qb 0 cparasitic c=5f
Xwclkc clkc 0 cparasitic c=5f

* KLU solver
.option klu

.control
save v(clk) v(clkc) v(q) v(half) v(op) v(on) v(e0) v(e1) i(vinp)

* input capacitance in precharge
ac lin 1 10meg 10meg
let cin = abs(imag(i(vinp))) / (2 * pi * 10e6)
let cin_ff = cin * 1e15
echo "cin_ff = $&cin_ff"

* four evaluations: set, +2 mV, set, -2 mV
* A step of up to 10 ps moved the resolve time by 3.2 ps at most.
tran 5p 13.5n 0 10p
let h = v(half)[0]
meas tran tclk2 when v(clk)=$&h rise=2
meas tran tc2 when v(clkc)=$&h rise=2
meas tran tc4 when v(clkc)=$&h rise=4

* force Q across at 2.4 ns after each pulse
* A decision that is not made within its own pulse then reads as 2.4 ns, and
* so does one whose set pulse before it failed. The measures never fail, and
* an unresolved comparator fails the row.
meas tran qpre2 find v(q) at=$&tc2
meas tran qpre4 find v(q) at=$&tc4
let vq = v(half)[0] * 2
let after2 = time gt tc2
let after4 = time gt tc4
let late2 = time gt (tc2 + 2.4e-9)
let late4 = time gt (tc4 + 2.4e-9)
let qrise = after2 * v(q) * (qpre2 lt h) + vq * late2
let qfall = vq * (1 - after4) + after4 * (v(q) * (qpre4 gt h) + vq * (qpre4 le h)) - vq * late4
meas tran tqr when qrise=$&h rise=1 td=$&tc2
meas tran tqf when qfall=$&h fall=1 td=$&tc4

let t_rise = (tqr - tc2) * 1e9
let t_fall = (tqf - tc4) * 1e9
let t_resolve_ns = max(t_rise, t_fall)
let t_d_ns = (tc2 - tclk2) * 1e9
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_d_ns = $&t_d_ns"
.endc

.end
