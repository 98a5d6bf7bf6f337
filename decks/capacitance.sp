Ebcor input capacitance {cell} {pin} {state}
* kit digest {digest}
.lib cornerMOSlv.lib mos_{process}
{subckt}
.temp {temp}
* Keep ngspice to one thread, because its own default of two overrides OMP_NUM_THREADS
.options num_threads=1
.options method=gear reltol={reltol} trtol={trtol}
vdd vdd 0 {vdd}
vss vss 0 0
{sources}
x1 {ports} {cell}
cload {output} 0 {load}p
.tran {tmax}n {tstop}n 0 {tmax}n
.meas tran charge_rise integ i(vin) from={rise_from}n to={rise_to}n
.meas tran charge_fall integ i(vin) from={fall_from}n to={fall_to}n
.end
