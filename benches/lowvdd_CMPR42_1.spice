* CMPR42_1 at low supply: ideal input ramps, 5 fF on each output, one vector every 100 ns
* run.spice (corner, temperature, supply, netlist) and stimulus.spice (sources, samples of the outputs
* and the inner nodes) are written into each run folder by benches/lowvdd.py
.include run.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT X1 X2 X3 X4 CIN SUM CARRY COUT VDD VSS CMPR42_1
CSUM SUM 0 5f
CCARRY CARRY 0 5f
CCOUT COUT 0 5f

.include stimulus.spice

.tran 10p {tstop} 0 5n
.end
