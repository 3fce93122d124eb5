# The coldest corner the specification allows
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "ff_n40C_1v60"
process = "ff"
vdd = 1.60
temp = -40
