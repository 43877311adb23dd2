* piqrit {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option method=gear

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.end
