* Reference switch driver with boosted VCM gate

.subckt refdrv E D UP UPB DN DNB CMG VCM VDD VSS units=1

* direction complement
XMI1 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: one gate load
XMI2 db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS

* enable the references once CMG is released
XMK7 refenb E kn VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down, drives both NOR gates
XMK8 kn cmidle VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down, drives both NOR gates
XMK9 refenb E VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast rise: releases the references first
XMK10 refenb cmidle VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up

* decode the direction
XMU1 xup refenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of refenb and D
XMU2 xup D VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of refenb and D
XMU3 xup refenb up1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pull-up, drives the UPB stage
XMU4 up1 D VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pull-up, drives the UPB stage
XMV1 xdn refenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of refenb and db
XMV2 xdn db VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of refenb and db
XMV3 xdn refenb dn1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pull-up, drives the DNB stage
XMV4 dn1 db VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pull-up, drives the DNB stage

* drive the reference switches (C7 load: 8 um PMOS, 4 um NMOS)
XMO1 UPB xup VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 8 um PMOS gate and the UP stage
XMO2 UPB xup VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turn-off edge of the PMOS switch
XMO3 UP UPB VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 4 um NMOS gate
XMO4 UP UPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ turn-on edge of the NMOS switch
XMO5 DNB xdn VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 8 um PMOS gate and the DN stage
XMO6 DNB xdn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ turn-off edge of the PMOS switch
XMO7 DN DNB VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 4 um NMOS gate
XMO8 DN DNB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ turn-on edge of the NMOS switch
Xw1 UP VSS cparasitic c=3f
Xw2 UPB VSS cparasitic c=3f
Xw3 DN VSS cparasitic c=3f
Xw4 DNB VSS cparasitic c=3f

* request CMG once both directions are released
* cmon reads xup and xdn, two stages ahead of the switch gates. The hold
* pull-down, the charge sharing and the CMG rise add more than two stages,
* so the reference switches are off before the VCM switch conducts.
XMQ1 cmon E VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NOR3: E, xup, xdn
XMQ2 cmon xup VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NOR3: E, xup, xdn
XMQ3 cmon xdn VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NOR3: E, xup, xdn
XMQ4 cmon E q1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up of three
XMQ5 q1 xup q2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up of three
XMQ6 q2 xdn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up of three

* order the boost: hold drops before cbot rises, cbot falls before hold rises
XMK1 k1 cmon VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: slow fall delays cbot until CMG is shared
XMK2 k1 cmon VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast rise: short turn-off path
XMK3 late k1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: delay stage
XMK4 late k1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum: delay stage
XMN1 cmidle cmon VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NOR of cmon and late
XMN2 cmidle late VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ NOR of cmon and late
XMN3 cmidle cmon n1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pull-up, drives the discharge gate
XMN4 n1 late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ series pull-up, drives the discharge gate
XMA1 cbn cmon an VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND of cmon and late
XMA2 an late VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND of cmon and late
XMA3 cbn cmon VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND of cmon and late
XMA4 cbn late VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND of cmon and late

* boosted VCM gate
* The capacitor is charged to VDD and then stacked on VDD, so CMG settles at
* 2 VDD Cb / (Cb + Cl). Cb = 3 Cl puts it at 1.5 VDD = VCM + VDD. Taking the
* charge from VDD keeps the divider unloaded. Drawn from VCM instead, the gate
* charge would sag it by an estimated 80 mV at 25 MS/s. units must be the bit's
* weight in unit capacitors (8, 4, 2, 1): a driver sized for fewer units than
* it drives leaves CMG low, and one sized for more overstresses the VCM switch.
XCB ctop cbot cap_cmim w={sqrt((12*units+30)/1.5)*1u} l={sqrt((12*units+30)/1.5)*1u} $ Cb = 3 Cl: Cl is 4 fF a unit of VCM gate plus 10 fF of wire and own devices
Xw5 ctop VSS cparasitic c=2f
Xw6 CMG VSS cparasitic c=4f

* charge the capacitor while the references are on
XMC1 cbot cbn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate to VSS before hold rises
XMC2 ctop CMG VDD ctop sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharges the capacitor within one clock
XMC3 cbot cbn VDD VDD sg13_lv_pmos w={0.25u+0.1u*units} l=0.13u as={(0.25u+0.1u*units)*0.34u} ad={(0.25u+0.1u*units)*0.34u} ps={2*(0.25u+0.1u*units+0.34u)} pd={2*(0.25u+0.1u*units+0.34u)} $ slow lift scaled to the load: CMG passes 1.65 V above a rail plate only after the plate has left it

* connect the capacitor to CMG
* hold is pulled to VSS only while ctop is still at VDD, then rests at VCM,
* so MT1 sees at most VDD across its oxide once ctop is lifted.
XMT1 CMG hold ctop ctop sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shares the charge with CMG in a few gate delays
XMH1 hold cmon hx VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start pulse: cmon and not yet late
XMH2 hx k1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ start pulse: cmon and not yet late
XMT3 hold late VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rests hold at VCM, L = 0.5 um for its lower threshold
XMT5 hold cmon VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns MT1 off at once, CMG then keeps its charge until MD1 and MD2 take it

* discharge CMG
XMD1 CMG VDD mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode: keeps VGD of MD2 within VDD
XMD2 mid cmidle VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ CMG off before the references turn on

.ends refdrv
