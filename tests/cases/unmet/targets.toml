# tests/test_unmet.py: one target of each kind, set against figures the test writes beside it
[[report]]
file = "docs/cost.json"
measured = ["."]
written = ["docs/cost.md"]

[[report]]
file = "docs/pvt45.json"
measured = ["cells"]

[[report]]
file = "docs/cml2c_study.json"
measured = ["cells"]

[[report]]
file = "docs/offset.md"
measured = ["cells"]
[[target]]
id = "part"
kind = "part"
what = "uxel_part, a promised cell not built yet"
cell = "uxel_part"
report = "docs/part.md"

[[target]]
id = "check"
kind = "check"
what = "a check the library owes"
by = "tests/test_owed.py"

[[target]]
id = "offset"
kind = "offset"
what = "the receiver's offset on a converter's input pair"
report = "docs/offset.md"
stage = "uxel_cml2c_"

[[target]]
id = "pvt45"
kind = "pvt45"
what = "{cell} corners passing of the 45"
report = "docs/pvt45.json"
cells = ["uxel_cml2c_1"]
of = "passing"
min = 45
unit = "corners"
input_mv = 300
rate_gbps = 5
load_ff = 20

[[target]]
id = "tt_delay"
kind = "pvt45"
what = "{cell} worst output delay at tt 1.20 V 25 C"
report = "docs/pvt45.json"
cells = ["uxel_cml2c_1"]
of = "worst_delay_ps"
corner = "tt 1.20 V 25 C"
max = 160
digits = 1
unit = "ps"
input_mv = 300
rate_gbps = 5
load_ff = 20

[[target]]
id = "cpu"
kind = "cost"
what = "CI CPU per cell"
report = "docs/cost.json"
of = "cpu_per_cell_s"
max = 90
unit = "CPU-s"

[[target]]
id = "wall"
kind = "cost"
what = "CI wall time on 2 cores"
report = "docs/cost.json"
of = "wall_s"
cores = 2
max = 1800
unit = "s"

[[target]]
id = "fe_corners"
kind = "study"
what = "the study's winner: corners passing at S = 150 mV, caps x1.5"
report = "docs/cml2c_study.json"
of = "passing"
caps = 1.5
input_mv = 150
min = 45
unit = "corners"

[[target]]
id = "fe_delay"
kind = "study"
what = "the study's winner: tt delay at S = 300 mV, caps x1.5"
report = "docs/cml2c_study.json"
of = "delay_ps"
caps = 1.5
input_mv = 300
max = 130
digits = 1
unit = "ps"

[[target]]
id = "fe_current"
kind = "study"
what = "the study's winner: tt current at S = 300 mV, caps x1.5"
report = "docs/cml2c_study.json"
of = "current_ua"
caps = 1.5
input_mv = 300
max = 400
digits = 1
unit = "uA"

[[target]]
id = "fe_area"
kind = "study"
what = "the study's winner: area estimate"
report = "docs/cml2c_study.json"
of = "area_um2"
max = 200
digits = 1
unit = "um2"

[[target]]
id = "alone"
kind = "drc"
what = "uxel_cmlbuf_1 alone: pSD.k"
cell = "uxel_cmlbuf_1"
rules = ["pSD.k"]
