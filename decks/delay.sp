* zoset delay deck: {cell} at {corner}
* One input edge into a load: a clock edge, or a side pin's edge after a clock edge has
* stored the output's old value. The edges, the initialising sequence and the load are
* rewritten with alter before every transient.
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

.save v({output}) v({clock}) v({data}) i(VCLOCK) i(VDATA) {side_currents} {side_voltages}
.end
