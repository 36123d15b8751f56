* {name}: {description}
{sources}
x{name} {ports} {cell}
c{name}_{output} {name}_{output} 0 {load_pf}p
{initial}
