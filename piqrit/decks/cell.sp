* piqrit {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option reltol=1e-4

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.end
