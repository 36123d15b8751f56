* pincouple constraint bench: {cell} ({column}, {corner}), {label}
.lib {models} {corner}
.include {netlist}
.temp {temp}
.options noinit klu seed={seed}

vsupply vdd 0 {vdd}

{instances}

.control
set num_threads=1
save {vectors}
tran {step} {stop} 0 {tmax}
write {raw}
.endc
.end
