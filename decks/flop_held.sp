* {name}: held with stored Q={stored}, state {state}
x{name} {ports} {cell}
{fixture}
{initial}
