* Split capacitor DAC, VCM-based switching

.subckt cdac TOPP TOPN VREFP VREFN VCM UP7 UPB7 DN7 DNB7 CMG7 UP6 UPB6 DN6 DNB6 CMG6 UP5 UPB5 DN5 DNB5 CMG5 UP4 UPB4 DN4 DNB4 CMG4 UP3 UPB3 DN3 DNB3 CMG3 UP2 UPB2 DN2 DNB2 CMG2 UP1 UPB1 DN1 DNB1 CMG1 UP0 UPB0 DN0 DNB0 CMG0 VDD VSS

* Unit: 6.5 x 6.5 um cap_cmim, Cu = 64.42 fF at tt, so 16 Cu = 1030.6 fF.
* Bridge, from the extracted layout at tt: C_par,LSB = 50.6 fF (31.3 fF to
* VCM, 6.7 fF to VSS, 12.4 fF to the LSB bottom plates), so
* Cb = (16 Cu + C_par,LSB) / 15 = (1030.6 + 50.6) / 15 = 72.08 fF.
* Drawn 6.85 x 6.85 um: 71.48 fF, plus 0.63 fF of direct TOP to LSB
* coupling, is 72.11 fF (+0.04%). The bridge's bottom plate (MINUS) faces
* TOP, where its larger parasitic only costs gain. Wire loads come from the
* extracted layout.
* Dummy units have both plates on VCM, so LVS drops them and they are not
* listed here.

* P-side bridge
XCBP LSBP TOPP cap_cmim w=6.85u l=6.85u $ 71.48 fF: with 0.63 fF of coupling, 72.11 fF against 72.08 fF

* P-side terminating unit
XCPT LSBP VCM cap_cmim w=6.5u l=6.5u $ unit, 64 fF

* P-side C7, 8 units
XCP7_0 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_1 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_2 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_3 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_4 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_5 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_6 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP7_7 TOPP BP7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP7P BP7 UPB7 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: the same R*C for every bit
XMP7N BP7 DN7 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 um a unit: about the PMOS resistance
XMP7C BP7 CMG7 VCM VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C6, 4 units
XCP6_0 TOPP BP6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP6_1 TOPP BP6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP6_2 TOPP BP6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP6_3 TOPP BP6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP6P BP6 UPB6 VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: the same R*C for every bit
XMP6N BP6 DN6 VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um a unit: about the PMOS resistance
XMP6C BP6 CMG6 VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C5, 2 units
XCP5_0 TOPP BP5 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP5_1 TOPP BP5 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP5P BP5 UPB5 VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: the same R*C for every bit
XMP5N BP5 DN5 VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um a unit: about the PMOS resistance
XMP5C BP5 CMG5 VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C4, 1 unit
XCP4_0 TOPP BP4 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP4P BP4 UPB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: the same R*C for every bit
XMP4N BP4 DN4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um a unit: about the PMOS resistance
XMP4C BP4 CMG4 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C3, 8 units
XCP3_0 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_1 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_2 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_3 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_4 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_5 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_6 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP3_7 LSBP BP3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP3P BP3 UPB3 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: the same R*C for every bit
XMP3N BP3 DN3 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 um a unit: about the PMOS resistance
XMP3C BP3 CMG3 VCM VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C2, 4 units
XCP2_0 LSBP BP2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP2_1 LSBP BP2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP2_2 LSBP BP2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP2_3 LSBP BP2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP2P BP2 UPB2 VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: the same R*C for every bit
XMP2N BP2 DN2 VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um a unit: about the PMOS resistance
XMP2C BP2 CMG2 VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C1, 2 units
XCP1_0 LSBP BP1 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCP1_1 LSBP BP1 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP1P BP1 UPB1 VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: the same R*C for every bit
XMP1N BP1 DN1 VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um a unit: about the PMOS resistance
XMP1C BP1 CMG1 VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* P-side C0, 1 unit
XCP0_0 LSBP BP0 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMP0P BP0 UPB0 VREFP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: the same R*C for every bit
XMP0N BP0 DN0 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um a unit: about the PMOS resistance
XMP0C BP0 CMG0 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side bridge
XCBN LSBN TOPN cap_cmim w=6.85u l=6.85u $ 71.48 fF: with 0.63 fF of coupling, 72.11 fF against 72.08 fF

* N-side terminating unit
XCNT LSBN VCM cap_cmim w=6.5u l=6.5u $ unit, 64 fF

* N-side C7, 8 units
XCN7_0 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_1 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_2 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_3 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_4 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_5 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_6 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN7_7 TOPN BN7 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN7P BN7 DNB7 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: the same R*C for every bit
XMN7N BN7 UP7 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 um a unit: about the PMOS resistance
XMN7C BN7 CMG7 VCM VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C6, 4 units
XCN6_0 TOPN BN6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN6_1 TOPN BN6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN6_2 TOPN BN6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN6_3 TOPN BN6 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN6P BN6 DNB6 VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: the same R*C for every bit
XMN6N BN6 UP6 VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um a unit: about the PMOS resistance
XMN6C BN6 CMG6 VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C5, 2 units
XCN5_0 TOPN BN5 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN5_1 TOPN BN5 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN5P BN5 DNB5 VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: the same R*C for every bit
XMN5N BN5 UP5 VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um a unit: about the PMOS resistance
XMN5C BN5 CMG5 VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C4, 1 unit
XCN4_0 TOPN BN4 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN4P BN4 DNB4 VREFP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: the same R*C for every bit
XMN4N BN4 UP4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um a unit: about the PMOS resistance
XMN4C BN4 CMG4 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C3, 8 units
XCN3_0 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_1 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_2 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_3 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_4 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_5 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_6 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN3_7 LSBN BN3 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN3P BN3 DNB3 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: the same R*C for every bit
XMN3N BN3 UP3 VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 0.5 um a unit: about the PMOS resistance
XMN3C BN3 CMG3 VCM VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C2, 4 units
XCN2_0 LSBN BN2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN2_1 LSBN BN2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN2_2 LSBN BN2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN2_3 LSBN BN2 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN2P BN2 DNB2 VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: the same R*C for every bit
XMN2N BN2 UP2 VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.5 um a unit: about the PMOS resistance
XMN2C BN2 CMG2 VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C1, 2 units
XCN1_0 LSBN BN1 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XCN1_1 LSBN BN1 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN1P BN1 DNB1 VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: the same R*C for every bit
XMN1N BN1 UP1 VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 um a unit: about the PMOS resistance
XMN1C BN1 CMG1 VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

* N-side C0, 1 unit
XCN0_0 LSBN BN0 cap_cmim w=6.5u l=6.5u $ unit, 64 fF
XMN0P BN0 DNB0 VREFP VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: the same R*C for every bit
XMN0N BN0 UP0 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 um a unit: about the PMOS resistance
XMN0C BN0 CMG0 VCM VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 um a unit: boosted gate, about 1 kohm a unit at ss_cold

.ends cdac
