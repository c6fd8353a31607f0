name = "aalf_mc"

[[spec]]
name = "ota1_stability"
figure = "stability.ota1_pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "mc_ota1_stability"
figure = "stability.ota1_pm_deg"
min = 60
unit = "deg"
samples = 3

[[spec]]
name = "mc_ota2_stability"
figure = "stability.ota2_pm_deg"
min = 60
unit = "deg"
samples = 3

[[spec]]
name = "mc_corner_a"
figure = "step_settled_a.corner_hz"
min = 242.5
max = 257.5
unit = "Hz"
samples = 2
