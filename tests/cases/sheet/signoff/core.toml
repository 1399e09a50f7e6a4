kind = "analog"

[[spec]]
name = "core_pm"
figure = "opamp_ac.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the drawn core"
