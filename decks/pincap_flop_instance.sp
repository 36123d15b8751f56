* {name}: {pin} {edge}, {mode}, slew {slew_ns} ns, side state {state}, stored state set by a clear and a clocked load
v{name} {name}_{pin} 0 pwl({source})
x{name} {ports} {cell}
{fixture}
