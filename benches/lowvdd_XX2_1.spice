* XX2_1 at low supply: ideal input ramps, 5 fF on each output, one vector every 100 ns
* run.spice (corner, temperature, supply, netlist) and stimulus.spice (sources,
* samples of X, XN, xdut.xor, xdut.xnor, xdut.a_n and xdut.b_n) are written into each run folder by benches/lowvdd.py
.include run.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT A B X XN VDD VSS XX2_1
CX X 0 5f
CXN XN 0 5f

.include stimulus.spice

.tran 10p {tstop} 0 1n
.end
