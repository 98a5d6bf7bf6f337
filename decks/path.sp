Ebcor path {name}
* kit digest {digest}
* path {path}
.lib cornerMOSlv.lib mos_{process}
{subckts}
.temp {temp}
* Keep ngspice to one thread, because its own default of two overrides OMP_NUM_THREADS
.options num_threads=1
.options method=gear reltol={reltol} trtol={trtol}
vdd vdd 0 {vdd}
vss vss 0 0
{sources}
{instances}
{loads}
.save {saves}
.tran {tmax}n {tstop}n 0 {tmax}n
{measures}
.end
