kind = "models"
kit = "nokit"

[[corner]]
name = "tt_025C_1v60"
process = "tt"
vdd = 1.60
temp = 25
