# One degree past the hottest corner the specification allows
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "ss_126C_1v60"
process = "ss"
vdd = 1.60
temp = 126
