# The name says 1.60 V, the entry 1.80 V
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "tt_025C_1v60"
process = "tt"
vdd = 1.80
temp = 25
