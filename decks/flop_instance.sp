* {name}: {pin} {edge}, slew {slew_ns} ns, load {load_pf} pF, stored Q={stored}, state {state}
v{name} {name}_{pin} 0 pwl(0 {start} {t0} {start} {t1} {end})
x{name} {ports} {cell}
{fixture}
{initial}
