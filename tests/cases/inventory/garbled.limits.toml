kind = "models"
kit = "sky130hdll"

[[corner]]
name "tt_025C_1v60"
process = "tt"
vdd = 1.60
temp = 25
