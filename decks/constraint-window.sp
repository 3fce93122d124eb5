* zoset constraint deck with a time window: {cell} at {corner}
* The constraint deck with one more source, VWINDOW, on a node of its own. Only the windowed
* fine step candidate of the benchmark (zoset bench --window) uses it: its PWL has a corner every
* fine step inside the window, and each corner is a breakpoint of the transient (DR-21).
.lib "{models}" {process}
.include "{netlist}"
.temp {temperature}
.options {options}

{supplies}
{sides}
VCLOCK {clock} 0 PWL(0 {clock_inactive} 1 {clock_inactive})
VDATA {data} 0 PWL(0 {data_from} 1 {data_from})
VWINDOW window 0 PWL(0 0 1 0)
RWINDOW window 0 1k
XDUT {ports} {subcircuit}
CLOAD {output} 0 {load}

.save v({output}) v({clock}) v({data})
.end
