* no devices: the test cells hold only ideal elements
.lib tt
.endl tt
