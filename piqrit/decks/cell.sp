* piqrit {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.end
