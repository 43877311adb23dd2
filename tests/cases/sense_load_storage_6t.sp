* storage_6t write probes at {corner}, one instance of the cell for each probe
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option method=gear trtol={trtol} reltol={reltol} chgtol={chgtol}

vpwr vpwr 0 {vdd}

{probes}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
option numdgt=12
tran {step} {stop} 0 {step}
wrdata wave.txt {vectors}
quit
.endc
.end
