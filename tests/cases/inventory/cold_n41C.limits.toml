# One degree past the coldest corner the specification allows
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "ss_n41C_1v60"
process = "ss"
vdd = 1.60
temp = -41
