* Reference switch driver with boosted VCM gate

.subckt refdrv E D UP UPB DN DNB CMG VCM VDD VSS units=1

* direction and enable complements
XMI1 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: one gate load
XMI2 db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice the NMOS
XMI3 eb E VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast fall starts the reference release
XMI4 eb E VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ starts the clear

* release the references once CMG is off
* The NOR waits for eb and for cmon, so the references are never enabled
* while the boost sequence still holds CMG up.
XMK7 en eb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall: the clear turns the references off first
XMK8 en cmon VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NOR of eb and cmon
XMK9 en eb k2 VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ series pull-up into both NAND gates
XMK10 k2 cmon VDD VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ series pull-up into both NAND gates

* decode the direction and drive the reference switches
* The gates scale with units like the switches they drive (8 um PMOS and
* 4 um NMOS at 8 units), which keeps the small bits' switching power down.
XMU1 UPB en u1 VSS sg13_lv_nmos w={0.75u+0.28u*units} l=0.13u as={(0.75u+0.28u*units)*0.34u} ad={(0.75u+0.28u*units)*0.34u} ps={2*(0.75u+0.28u*units)+0.68u} pd={2*(0.75u+0.28u*units)+0.68u} $ NAND of en and db: series pull-down turns the 8 um PMOS on
XMU2 u1 db VSS VSS sg13_lv_nmos w={0.75u+0.28u*units} l=0.13u as={(0.75u+0.28u*units)*0.34u} ad={(0.75u+0.28u*units)*0.34u} ps={2*(0.75u+0.28u*units)+0.68u} pd={2*(0.75u+0.28u*units)+0.68u} $ NAND of en and db
XMU3 UPB en VDD VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ turn-off edge of the PMOS switch
XMU4 UPB db VDD VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ NAND of en and db
XMO3 UP UPB VSS VSS sg13_lv_nmos w={0.5u+0.125u*units} l=0.13u as={(0.5u+0.125u*units)*0.34u} ad={(0.5u+0.125u*units)*0.34u} ps={2*(0.5u+0.125u*units)+0.68u} pd={2*(0.5u+0.125u*units)+0.68u} $ 4 um NMOS gate, fast fall lets the clear start
XMO4 UP UPB VDD VDD sg13_lv_pmos w={0.6u+0.3u*units} l=0.13u as={(0.6u+0.3u*units)*0.34u} ad={(0.6u+0.3u*units)*0.34u} ps={2*(0.6u+0.3u*units)+0.68u} pd={2*(0.6u+0.3u*units)+0.68u} $ turn-on edge of the NMOS switch
XMV1 DNB en v1 VSS sg13_lv_nmos w={0.75u+0.28u*units} l=0.13u as={(0.75u+0.28u*units)*0.34u} ad={(0.75u+0.28u*units)*0.34u} ps={2*(0.75u+0.28u*units)+0.68u} pd={2*(0.75u+0.28u*units)+0.68u} $ NAND of en and D: series pull-down turns the 8 um PMOS on
XMV2 v1 D VSS VSS sg13_lv_nmos w={0.75u+0.28u*units} l=0.13u as={(0.75u+0.28u*units)*0.34u} ad={(0.75u+0.28u*units)*0.34u} ps={2*(0.75u+0.28u*units)+0.68u} pd={2*(0.75u+0.28u*units)+0.68u} $ NAND of en and D
XMV3 DNB en VDD VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ turn-off edge of the PMOS switch
XMV4 DNB D VDD VDD sg13_lv_pmos w={0.5u+0.19u*units} l=0.13u as={(0.5u+0.19u*units)*0.34u} ad={(0.5u+0.19u*units)*0.34u} ps={2*(0.5u+0.19u*units)+0.68u} pd={2*(0.5u+0.19u*units)+0.68u} $ NAND of en and D
XMO7 DN DNB VSS VSS sg13_lv_nmos w={0.5u+0.125u*units} l=0.13u as={(0.5u+0.125u*units)*0.34u} ad={(0.5u+0.125u*units)*0.34u} ps={2*(0.5u+0.125u*units)+0.68u} pd={2*(0.5u+0.125u*units)+0.68u} $ 4 um NMOS gate, fast fall lets the clear start
XMO8 DN DNB VDD VDD sg13_lv_pmos w={0.6u+0.3u*units} l=0.13u as={(0.6u+0.3u*units)*0.34u} ad={(0.6u+0.3u*units)*0.34u} ps={2*(0.6u+0.3u*units)+0.68u} pd={2*(0.6u+0.3u*units)+0.68u} $ turn-on edge of the NMOS switch
Xw1 UP VSS cparasitic c=3f
Xw2 UPB VSS cparasitic c=3f
Xw3 DN VSS cparasitic c=3f
Xw4 DNB VSS cparasitic c=3f

* request CMG once the references are released
* cmon and en form a NOR pair, so one can rise only after the other has
* fallen. cmon reads en, one stage ahead of the switch gates, and the hold
* pull-down, the charge sharing and the CMG rise add more than two stages.
XMQ1 cmon E VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast fall: en waits for it
XMQ2 cmon en VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NOR of E and en
XMQ4 cmon E q1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up, starts the clear
XMQ5 q1 en VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up, starts the clear

* order the boost: hold drops before cbot rises, cbot falls before hold rises
XMK1 k1 cmon VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: slow fall delays cbot until CMG is shared
XMK2 k1 cmon VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast rise: short turn-off path
XMK3 late k1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: delay stage
XMK4 late k1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum: delay stage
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
* E drives the discharge straight away, so CMG falls while eb, en and the
* NAND gates take their three stages to turn a reference switch on.
XMD1 CMG VDD mid VSS sg13_lv_nmos w={0.4u+0.4u*units} l=0.13u as={(0.4u+0.4u*units)*0.34u} ad={(0.4u+0.4u*units)*0.34u} ps={2*(0.4u+0.4u*units+0.34u)} pd={2*(0.4u+0.4u*units+0.34u)} $ cascode: keeps VGD of MD2 within VDD, scaled to the load
XMD2 mid E VSS VSS sg13_lv_nmos w={0.4u+0.4u*units} l=0.13u as={(0.4u+0.4u*units)*0.34u} ad={(0.4u+0.4u*units)*0.34u} ps={2*(0.4u+0.4u*units+0.34u)} pd={2*(0.4u+0.4u*units+0.34u)} $ CMG off within about two gate delays, scaled to the load

.ends refdrv
