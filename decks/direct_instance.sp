* {name}: {role}, driver {driver}, wire {wire_ff} fF, load {load}
v{name}i {name}_i 0 pwl({source})
{driver_line}
{wire_line}
{receiver}
