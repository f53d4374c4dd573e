* Common-mode reference divider

.subckt vcmgen VREFP VREFN VCM

* divider
XRU VREFP VCM VREFN rppd w=0.5u l=19u b=4 $ 50 kohm: 100 kohm in all, 14 uW at 1.2 V
XRD VCM VREFN VREFN rppd w=0.5u l=19u b=4 $ 50 kohm, same shape as RU so the ratio holds at every corner

* decoupling, split between the references so VCM follows their midpoint
XCU VREFP VCM cap_cmim w=25.8u l=25.8u $ 1 pF
XCD VCM VREFN cap_cmim w=25.8u l=25.8u $ 1 pF
Xw1 VCM VREFN cparasitic c=20f

.ends vcmgen
