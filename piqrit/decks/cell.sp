* piqrit {{cell}} at {{corner}}
.lib "{{models}}" {{section}}
.include "{{netlist}}"
.temp {{temp}}
.option method=gear trtol={{trtol}} reltol={{reltol}} chgtol={{chgtol}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{sources}}
{{integrators}}
xdut {{ports}} {{cell}}
{{loads}}
.end
