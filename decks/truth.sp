Ebcor truth table {cell}
* kit digest {digest}
.lib cornerMOSlv.lib mos_{process}
{subckt}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
{instances}
.tran 0.1n 1n
{measures}
.end
