# The project's own rows of the datasheet test case: a two-sided row with a corner list and a one-sided one

[[spec]]
name = "step_6db"
figure = "gainstep.step1_db"
min = -7
max = -5
unit = "dB"
about = "Gain step of setting 01 at 5 GHz against full"

[[spec]]
name = "setting_change"
figure = "gainchange.t_settle_ns"
max = 60
unit = "ns"
about = "Gain within 1 dB of its new value after a change of setting"
corners = ["ss_cold"]
