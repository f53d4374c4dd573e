* Common-mode reference divider

.subckt vcmgen VREFP VREFN VCM

* divider
XRU VREFP VCM VREFN rppd w=0.5u l=19u b=4 $ 50 kohm: 100 kohm in all, 14 uW at 1.2 V
XRD VCM VREFN VREFN rppd w=0.5u l=19u b=4 $ 50 kohm, same shape as RU so the ratio holds at every corner

* decoupling, split between the references so VCM follows their midpoint
* The upper half is larger by the schematic's own load on VCM (switch
* junctions, wire). The drawn array adds about 0.65 pF more on VCM (its shield
* planes), so VCM still starts 23 to 56 mV low after a supply step and the
* start-up time covers it. A larger upper half (1.228 pF) balanced it better
* but cost settle 0.09 LSB at ss_cold, -40 C, which left no margin.
XCU VREFP VCM cap_cmim w=26.74u l=26.74u $ 1.074 pF: 1 pF and the schematic's extra load on VCM
XCD VCM VREFN cap_cmim w=25.8u l=25.8u $ 1 pF
Xw1 VCM VREFN cparasitic c=20f

.ends vcmgen
