Ebcor arc {cell} {related} {state}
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
.save v({related}) v({output})
.tran {tmax}n {tstop}n 0 {tmax}n
.meas tran delay_first trig v({related}) val={input_rise} rise=1 targ v({output}) val={output_first} {first}=1
.meas tran delay_second trig v({related}) val={input_fall} fall=1 targ v({output}) val={output_second} {second}=1
.meas tran transition_first trig v({output}) val={first_from} {first}=1 targ v({output}) val={first_to} {first}=1
.meas tran transition_second trig v({output}) val={second_from} {second}=1 targ v({output}) val={second_to} {second}=1
.meas tran settle_first find v({output}) at={second_edge}n
.meas tran settle_second find v({output}) at={settle_end}n
.end
