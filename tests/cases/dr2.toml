# DC levels at the D4 and D3 thresholds, run by make dr2 at ss_cold
include = "signoff/wessar.toml"

[[bench]]
name = "dr2"
command = "python3 tests/cases/dr2_thresholds.py"
cell = ["bootstrap", "cdac", "comparator", "ovmux", "refdrv", "vcmgen"]
minutes = 60
