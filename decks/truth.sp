Ebcor truth table {cell}
* kit digest {digest}
.lib cornerMOSlv.lib mos_{process}
{subckt}
.temp {temp}
* Keep ngspice to one thread, because its own default of two overrides OMP_NUM_THREADS
.options num_threads=1
vdd vdd 0 {vdd}
vss vss 0 0
{instances}
.tran 0.1n 1n
{measures}
.end
