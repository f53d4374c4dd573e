* Bootstrapped sampling switch

.subckt bootstrap VIN VOUT SAMPLE VDD VSS

* local complement of SAMPLE
XMI1 sampleb SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives two small gates only
XMI2 sampleb SAMPLE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* delayed complement for the bottom-plate reset
* MC1 lets go of cbot only after the gate has taken its first share of the
* boost charge. Released earlier, cbot floats and is pulled about 0.3 V below
* VSS, which puts 1.65 V across MT3 at ff_hot.
XMI3 sampled1 sampleb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum: delay stage
XMI4 sampled1 sampleb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum: delay stage
XMI5 sampled sampled1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long: slow fall sets the delay
XMI6 sampled sampled1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast rise: prompt reset in hold

* sampling switch
XMS VIN gate VOUT VSS sg13_lv_nmos w=12u l=0.13u as=2.04p ad=4.08p ps=12.68u pd=24.68u $ 12 um: R_on near 100 ohm at ss_cold, drain shared by two fingers to cut C_par,TOP

* boost capacitor
XCB ctop cbot cap_cmim w=14u l=14u $ 296 fF: 12x the switch gate, because the gate node with its wells carries about 60 fF in all
Xw1 ctop VSS cparasitic c=3f
Xw2 gate VSS cparasitic c=2f

* charge the capacitor in hold
XMC1 cbot sampled VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the bottom plate to VSS within the hold phase
XMC2 ctop gate VDD ctop sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ tops up the charge lost in track, well on the boosted plate

* place the capacitor across gate and source in track
* MT1 is kept small so that the gate rises over about two top-plate time
* constants, which keeps the drain-side oxide inside its rating at turn-on.
XMT1 gate hold ctop ctop sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ sets the gate rise
XMT2 cbot gate VIN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ follows the input under the boosted gate
XMT3 hold SAMPLE cbot VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts MT1 before the gate is up
XMT4 hold gate cbot VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps MT1 at VGS = VDD at high inputs
XMT5 hold SAMPLE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ turns MT1 off in hold, from VDD only

* discharge the gate in hold
XMD1 gate VDD mid VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode: no device sees the boosted gate across its oxide
XMD2 mid sampleb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fast turn-off at the end of track

.ends bootstrap
