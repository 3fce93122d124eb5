# Delivered corners of the small kit
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "tt_025C_1v60"
process = "tt"
vdd = 1.60
temp = 25

[[corner]]
name = "ss_125C_1v60"
process = "ss"
vdd = 1.60
temp = 125
