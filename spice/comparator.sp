* StrongARM comparator

.subckt comparator INP INN CLK CEN Q QB OP ON CLKC VDD VSS

* gate the clock with CEN
XMA1 clkn CLK na VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small: CLK toggles every cycle
XMA2 na CEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ series with MA1
XMA3 clkn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small: CLK toggles every cycle
XMA4 clkn CEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parallel with MA3

* delay the rising edge
* The long devices slow only the edge that starts evaluation, so t_d stays in
* 0.4 to 0.6 ns at ss_cold while the falling edge stays fast.
XMD1 d1 clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMD2 d1 clkn VDD VDD sg13_lv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: sets the rising delay
XMD3 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: sets the rising delay
XMD4 d2 d1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum
XMD5 d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum
XMD6 d3 d2 VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long: trims t_d
XMD7 d4 d3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ taper to the final stage
XMD8 d4 d3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ taper to the final stage

* drive CLKC
XMD9 CLKC d4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail, precharge and four ovmux gates
XMD10 CLKC d4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sharp rise starts evaluation
Xw1 CLKC VSS cparasitic c=4f

* tail and input pair
XM0 tail CLKC VSS VSS sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ limits the pair current at ff_hot, so the pair integrates longer before the latch fires
XM1 dp INP tail VSS sg13_lv_nmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ half of 15 um2, wide and 0.5 um long for gm/ID at ff_hot
XM1b dp INP tail VSS sg13_lv_nmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ second half of M1
XM2 dn INN tail VSS sg13_lv_nmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ half of 15 um2, wide and 0.5 um long for gm/ID at ff_hot
XM2b dn INN tail VSS sg13_lv_nmos w=15u l=0.5u as=5.1p ad=5.1p ps=30.68u pd=30.68u $ second half of M2

* regenerative latch
XM3 xp xn dp VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.4 um2 for offset, L=0.3 for most current per fF near 0.5 V
XM4 xn xp dn VSS sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2.4 um2 for offset, L=0.3 for most current per fF near 0.5 V
XM5 xp xn VDD VDD sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L=0.3: a 2 nm length error at min L is a 1.5% current error
XM6 xn xp VDD VDD sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ L=0.3: a 2 nm length error at min L is a 1.5% current error
Xw2 xp VSS cparasitic c=1f
Xw3 xn VSS cparasitic c=1f

* precharge
* The pair drains are precharged too. Left to settle at VDD - Vth through M3
* and M4 they keep part of the last decision, which showed up as hysteresis.
XM7 xp CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets xp within half a clock
XM8 xn CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets xn within half a clock
XM9 dp CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the last decision from dp
XM10 dn CLKC VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the last decision from dn

* RZ outputs
XM11 OP xp VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced trip point
XM12 OP xp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced trip point, drives four ovmux and wire
XM13 ON xn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ balanced trip point
XM14 ON xn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced trip point, drives four ovmux and wire

* buffer the latch inputs
* The SR latch is fed from OP and ON, never from xp and xn, because its held
* state loads its two inputs unevenly and that showed up as hysteresis.
XM15 sn OP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low trip point, fast fall sets the latch
XM16 sn OP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low trip point, fast fall sets the latch
XM17 rn ON VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ low trip point, fast fall sets the latch
XM18 rn ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ low trip point, fast fall sets the latch

* NAND SR latch
XM19 Q sn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ timed rise into logic input and four ovmux
XM20 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold pull-up
XM21 Q sn sq VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, timed fall
XM22 sq QB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, timed fall
XM23 QB rn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ timed rise into four ovmux
XM24 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold pull-up
XM25 QB rn sqb VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, timed fall
XM26 sqb Q VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, timed fall

.ends comparator
