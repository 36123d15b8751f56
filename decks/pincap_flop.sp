* pincouple pin capacitance bench of a flop: {cell} ({column}, {corner}), {label}
.lib {models} {corner}
.include {netlist}
.temp {temp}
.options noinit klu seed={seed}

vsupply vdd 0 {vdd}

{instances}

.control
set num_threads=1
save {vectors}
tran {step} {stop} {start} {step}
write {raw}
.endc
.end
