# Test configuration of tests/test_datasheet_table.py (typed in; the include of signoff/lofter.toml here):
# the corners and a few locked-style rows, in the form of the project's signoff/lofter.limits.toml.
kind = "models"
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
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "burst_typical"
about = "1011 burst at -43 dBm recovered, typical"
figure = "burst.bit_errors"
max = 0
unit = "bits"
corners = ["tt"]
at = { prf_dbm = -43 }

[[spec]]
name = "burst_stretch"
about = "1011 burst at -50 dBm recovered, typical (stretch)"
figure = "burst.bit_errors"
max = 0
unit = "bits"
corners = ["tt"]
at = { prf_dbm = -50 }
stretch = true

[[spec]]
name = "threshold_spread"
about = "wake threshold, detector-referred, slow DC ramp, 3 mismatch samples"
figure = "quiet.threshold_mv"
min = 5.25
max = 19
unit = "mV"
corners = ["ss_cold", "ss_hot"]
samples = 3

[[spec]]
name = "s11"
about = "input S11 at 433.92 MHz"
figure = "s11.s11_db"
max = -10
unit = "dB"

[[spec]]
name = "model_threshold"
about = "model wake threshold against the transistors', input dBm, typical"
figure = "model.threshold_error_db"
max = 2
unit = "dB"
corners = ["tt"]

[[spec]]
name = "logic_bench"
about = "test logic self-checking bench, failures"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]

[[spec]]
name = "flow_setup"
about = "test logic worst setup slack, slow and fast corners, 5% derate"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
