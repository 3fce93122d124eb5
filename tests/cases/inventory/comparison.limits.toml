# Comparison corner of the small kit
kind = "models"
kit = "sky130hdll"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[goal]]
figure = "kit_median_error_tt_025C_1v80_constraints_pct"
max = 25
