kind = "models
kit = sky130hd
