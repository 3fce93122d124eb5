* {title}
.include "{netlist}"
VDD vdd 0 {vdd}
CLOAD {output} 0 {load}
.save v({output})
.end
