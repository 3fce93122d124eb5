* zoset constraint deck: {cell} at {corner}
* The clock and data sources are rewritten with alter before every transient.
.lib "{models}" {process}
.include "{netlist}"
.temp {temperature}
.options {options}

{supplies}
{sides}
VCLOCK {clock} 0 PWL(0 {clock_inactive} 1 {clock_inactive})
VDATA {data} 0 PWL(0 {data_from} 1 {data_from})
XDUT {ports} {subcircuit}
CLOAD {output} 0 {load}

.save v({output}) v({clock}) v({data})
.end
