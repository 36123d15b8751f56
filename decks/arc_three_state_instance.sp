* {name}: {pin} {edge}, {kind}, slew {slew_ns} ns, load {load_pf} pF with {own_pf} pF of {output}'s own, side state {state}
v{name} {name}_{pin} 0 pwl(0 {start} {t0} {start} {t1} {end})
x{name} {ports} {cell}
{fixture}
