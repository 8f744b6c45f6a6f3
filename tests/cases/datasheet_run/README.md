# datasheet_run: a tiny signoff run folder for tests/test_datasheet.py

Self-made, not a signoff output. report.json and spec/values.csv hold two
rows of signoff/appifm.toml: ota_gm0_slow, met at 10 nS, and comp_energy,
unmet at 218.7 fJ (limit 200 fJ); every other row has no value, so the
datasheet lists it as not run in this folder. pending stands in for
signoff/pending. spec/ota_dc/tt_fast_0/ota_dc.dat is the transfer

    iout = G0 vid (1 - vid^2 / (3 V^2)),  G0 = 10 nS, V = 0.6 V,

so gm = G0 (1 - (vid / V)^2): 10 nS at zero input and 9.375 nS at
+-150 mV; vid runs from -0.3 to 0.3 V in 4 mV steps. cells.spice heads
ifm_ota as extracted by Magic, beside the schematic of ifm_delay and a kit
cell, as signoff writes it. datasheet_garbled is the same run with one
number of values.csv spoiled.
