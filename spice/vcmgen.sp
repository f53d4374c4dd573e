* Common-mode reference divider

.subckt vcmgen VREFP VREFN VCM

* divider
XRU VREFP VCM VREFN rppd w=0.5u l=19u b=4 $ 50 kohm: 100 kohm in all, 14 uW at 1.2 V
XRD VCM VREFN VREFN rppd w=0.5u l=19u b=4 $ 50 kohm, same shape as RU so the ratio holds at every corner

* decoupling, split between the references so VCM follows their midpoint
* The upper half is larger by the node's own load to ground, mostly the drawn
* array's shield planes tied to VCM (about 0.65 pF extracted, a third of it to
* VSS). After a supply step VCM then starts within 7 mV of the midpoint at tt
* and ss_cold and 30 mV low at ff_hot, instead of 23 to 56 mV low. The load is
* wiring and junctions while the split is MIM, so no one size balances every
* corner, and the start-up time covers the rest.
XCU VREFP VCM cap_cmim w=28.59u l=28.59u $ 1.228 pF: 1 pF and the lower side's extra load
XCD VCM VREFN cap_cmim w=25.8u l=25.8u $ 1 pF
Xw1 VCM VREFN cparasitic c=20f

.ends vcmgen
