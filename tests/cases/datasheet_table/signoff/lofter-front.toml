# Test configuration of tests/test_datasheet_table.py (typed in): lofter_front alone, in the form of the
# project's signoff/lofter-front.toml.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "front_swing_40dbm"
about = "own row: detector swing of the extracted lofter_front at -40 dBm"
figure = "front_swing.det_swing_mv"
min = 13.5
unit = "mV"
at = { prf_dbm = -40 }
