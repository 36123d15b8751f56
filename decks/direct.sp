* pincouple direct-run proof: {label}
.lib {models} {corner}
{includes}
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
