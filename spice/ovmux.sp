* Overlap multiplexer with capture latch

.subckt ovmux OP ON Q QB CLKC ARM CLR SEL RE RD E D LE LD VDD VSS

* local clear complement
XMC1 clrn CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMC2 clrn CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum

* note an armed CLKC pulse
XMH1 hn CLKC hs VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ set stack, beats the weak pull-up
XMH2 hs ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ set stack, beats the weak pull-up
XMH3 h CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, beats the weak pull-up
XMH8 hn clrn VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, pulls the other side up
XMH4 h hn VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMH5 h hn VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMH6 hn h VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMH7 hn h VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper

* wait out the comparator's reset
* A decision still regenerating when CLKC falls finishes in the comparator's
* reset, and at ss_cold it set Q up to 0.45 ns after CLKC fell. A fallback that
* had already read the old Q fought the late OP and left the latch half set, so
* the fallback starts from ckd, whose falling edge comes 0.5 ns after CLKC's.
XMK1 ckb CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ fast: the fallback stops as CLKC rises
XMK2 ckb CLKC VDD VDD sg13_lv_pmos w=0.3u l=0.7u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: ckd falls 0.50 ns after CLKC at ss_cold -40 C, 0.31 ns at ff_hot (the two inverters alone, 6 fF load)
XMK3 ckd ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives four NOR inputs
XMK4 ckd ckb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four NOR inputs

* fall back to Q or QB once ckd falls unresolved
XMT1 takeq hn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and QB
XMT2 takeq ckd VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and QB
XMT3 takeq QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and QB
XMT4 takeq QB tq1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback
XMT5 tq1 ckd tq2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback
XMT6 tq2 hn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback
XMT7 takeqb hn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and Q
XMT8 takeqb ckd VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and Q
XMT9 takeqb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: NOR of hn, ckd and Q
XMT10 takeqb Q tb1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback
XMT11 tb1 ckd tb2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback
XMT12 tb2 hn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-high pull-up, widened for a fast fallback

* capture a one (OP first, or Q on fallback)
XMA1 an OP ax VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast set on the timed OP path
XMA2 an takeq ax VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fallback set, same stack height as OP
XMA4 ax bn ay VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lockout once a zero is captured
XMA5 ay ARM VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ armed for its own clock only
XMA6 a CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, beats the weak pull-up
XMA11 an clrn VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, the keeper alone is too weak at ss_cold
XMA7 a an VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMA8 a an VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMA9 an a VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weakest keeper, the set stack must win at ss_cold
XMA10 an a VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper

* capture a zero (ON first, or QB on fallback)
XMB1 bn ON bx VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast set on the timed ON path
XMB2 bn takeqb bx VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fallback set, same stack height as ON
XMB4 bx an by VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ lockout once a one is captured
XMB5 by ARM VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ armed for its own clock only
XMB6 b CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, beats the weak pull-up
XMB11 bn clrn VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clear, the keeper alone is too weak at ss_cold
XMB7 b bn VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMB8 b bn VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMB9 bn b VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weakest keeper, the set stack must win at ss_cold
XMB10 bn b VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
Xw1 an VSS cparasitic c=1f
Xw2 bn VSS cparasitic c=1f

* latch outputs
XME1 LE an le1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives a gate and the logic
XME2 le1 bn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, drives a gate and the logic
XME3 LE an VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rising edge is the timed one, into the discharge gate
XME4 LE bn VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ rising edge is the timed one, into the discharge gate
XME5 LD an VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a gate and the logic
XME6 LD an VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rising edge is the timed one

* select latch or register
XMS1 seln SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ local select complement
XMS2 seln SEL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ local select complement
XMS3 LE SEL E VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate into one refdrv, timed
XMS4 LE seln E VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pass gate into one refdrv, timed
XMS5 RE seln E VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate into one refdrv
XMS6 RE SEL E VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate into one refdrv
XMS7 LD SEL D VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate into one refdrv
XMS8 LD seln D VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate into one refdrv
XMS9 RD seln D VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate into one refdrv
XMS10 RD SEL D VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate into one refdrv
Xw3 E VSS cparasitic c=2f
Xw4 D VSS cparasitic c=2f

.ends ovmux
