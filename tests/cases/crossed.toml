# Crossed corners, run once outside CI by make crossed
include = "signoff/wessar.toml"

# slow and cold at the high supply
[[corner]]
name = "ss_cold_hv"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddd = 1.32 }

# fast and hot at the low supply
[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vddd = 1.08 }

# slow devices with fast passives
[[corner]]
name = "ss_passive_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vddd = 1.08 }

# fast devices with slow passives
[[corner]]
name = "ff_passive_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vddd = 1.32 }
