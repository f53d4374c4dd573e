* Common-mode reference divider

.subckt vcmgen VREFP VREFN VCM RST_N VDD VSS

* divider
XRU VREFP VCM VREFN rppd w=0.5u l=19u b=4 $ 50 kohm: 100 kohm in all, 14 uW at 1.2 V
XRD VCM VREFN VREFN rppd w=0.5u l=19u b=4 $ 50 kohm, same shape as RU so the ratio holds at every corner

* decoupling, split between the references so VCM follows their midpoint
* The upper half is larger by the schematic's own load on VCM (switch
* junctions, wire). The drawn array adds about 0.65 pF more on VCM (its shield
* planes), so VCM starts 23 to 56 mV low after a supply step and the
* precharge below removes it. A larger upper half (1.228 pF) balanced it better
* but cost settle 0.09 LSB at ss_cold, -40 C, which left no margin.
XCU VREFP VCM cap_cmim w=26.74u l=26.74u $ 1.074 pF: 1 pF and the schematic's extra load on VCM
XCD VCM VREFN cap_cmim w=25.8u l=25.8u $ 1 pF
Xw1 VCM VREFN cparasitic c=20f

* precharge divider, on while RST_N is low
* MRN cuts its current after release, and RPC puts the same resistance in the
* upper leg, so px sits within 0.3 mV of the midpoint at every corner.
XRPU VREFP pc VREFN rppd w=0.5u l=19u b=4 m=25 $ 2 kohm: 1/25 of RU in RU's own shape, so the two dividers track
XRPC pc px VREFN rppd w=20u l=0.85u b=0 $ 13 to 16 ohm: MRN's on-resistance, in the legs' material
XRPD px pb VREFN rppd w=0.5u l=19u b=4 m=25 $ 2 kohm, as RPU
XMRN pb gn VREFN VSS sg13_lv_nmos w=40u l=0.13u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide: 14 to 15 ohm over the corners, within 1.6 ohm of RPC

* connect px to VCM
* A complementary pair on mirrored edges: as both turn off, the PMOS's channel
* charge and gate overlap cancel the NMOS's, so release moves VCM by well
* under 1 mV. px carries no current in the end, so their resistance sets only
* the time constant, 4 to 8 ns with the 1 kohm of the divider.
XMXN VCM gm px VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 kohm at ss_cold, where only the NMOS conducts at mid-rail; 0.5 um for its lower threshold
XMXP VCM gp px VDD sg13_lv_pmos w=10.5u l=0.5u as=3.57p ad=3.57p ps=21.68u pd=21.68u $ sized to cancel the NMOS's charge at release, not to conduct

* delay the pair's drive by about 1.5 ns
* On a reset asserted in mid-run px still sits at VREFP, so MRN must pull it
* back to the midpoint before the pair connects it to VCM.
XMD1N a0 RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 1 kohm against RDL
XMD1P a0 RST_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XRDL a0 dl VSS rppd w=0.5u l=19u b=0 $ 10 kohm, one segment of RU
XCDL dl VSS cap_cmim w=11.55u l=11.55u $ 200 fF: 2 ns with RDL, about 1.5 ns to the trip of MD2
XMD2N s1 dl VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares the slow edge of dl
XMD2P s1 dl VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMD3N s2 s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ squares it again, so a and b switch within one gate delay
XMD3P s2 s1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMD4N b s2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 1 kohm against RGP
XMD4P b s2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMD5N a b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ under 1 kohm against RGM
XMD5P a b VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* mirrored RC edges, about 1.5 ns
XRGM a gm VSS rppd w=0.5u l=19u b=0 $ 10 kohm, one segment of RU
XRGP b gp VSS rppd w=0.5u l=19u b=0 $ as RGM, so both edges track at every corner
XCGM gm VSS cap_cmim w=8.165u l=8.165u $ 100 fF, about twice the gate it drives
XCGP gp VDD cap_cmim w=8.165u l=8.165u $ 100 fF, to VDD so that gp rises with VDD and the PMOS stays off at power-up when RST_N is high

* drive MRN: on as soon as RST_N falls, off once the PMOS is off
* px rises to VREFP when MRN opens, which would turn the PMOS back on while
* gp is still low, so the NAND's long pull-down trips late on the rising gp.
XMN1P gn RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns MRN on as soon as RST_N falls
XMN2P gn gp VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong: holds MRN on until gp is near VDD
XMN1N gn gp nn VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: trips late on the rising gp
XMN2N nn RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series with MN1N

.ends vcmgen
