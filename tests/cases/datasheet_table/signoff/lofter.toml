# Test configuration of tests/test_datasheet_table.py (typed in): the receiver's own rows, in the form of the
# project's signoff/lofter.toml, with the locked-style part included.
include = "signoff/lofter.limits.toml"

[[spec]]
name = "det_swing"
about = "own row: detector swing det_out - rep_out in the burst | at two levels"
figure = "burst.det_swing_mv"
min = 13.5
unit = "mV"
at = { prf_dbm = [-43, -40] }

[[spec]]
name = "threshold_3sigma"
about = "own row: wake threshold's mean less and plus three sigma over 3 samples"
figure = "quiet.threshold_mv"
min = 5.25
max = 19
unit = "mV"
corners = ["ss_cold", "ss_hot"]
samples = 3
statistic = "3sigma"

[[spec]]
name = "supply_step_excursion"
about = "own row: largest move of det_out - rep_out on a 50 mV supply step"
figure = "step.step_dd_mv"
max = 3.9
unit = "mV"

[[spec]]
name = "model_wake_level"
figure = "model.model_static_threshold_dbm"
max = -43
unit = "dBm"
corners = ["tt"]
