* Common-mode reference divider

.subckt vcmgen VREFP VREFN VCM

* divider
XRU VREFP VCM VREFN rppd w=0.5u l=19u b=4 $ 50 kohm: 100 kohm in all, 14 uW at 1.2 V
XRD VCM VREFN VREFN rppd w=0.5u l=19u b=4 $ 50 kohm, same shape as RU so the ratio holds at every corner

* decoupling, split between the references so VCM follows their midpoint
* The upper half is larger by the node's own load to ground (switch junctions,
* wire), about 6.5 to 8% on a supply step, so VCM starts at the midpoint after the
* supplies come up instead of 12 to 18 mV low, which the divider would take
* over 150 ns to remove.
XCU VREFP VCM cap_cmim w=26.74u l=26.74u $ 1.074 pF: 1 pF and the lower side's extra load
XCD VCM VREFN cap_cmim w=25.8u l=25.8u $ 1 pF
Xw1 VCM VREFN cparasitic c=20f

.ends vcmgen
