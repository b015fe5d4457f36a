* MUX2T_1 at low supply: ideal input ramps, 5 fF load, one vector every 100 ns
* run.spice (corner, temperature, supply, netlist) and stimulus.spice (sources,
* samples of X, xdut.s_n, xdut.a0_n, xdut.a1_n and xdut.m_n) are written into each run folder by benches/lowvdd.py
.include run.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT A0 A1 S X VDD VSS MUX2T_1
CX X 0 5f

.include stimulus.spice

.tran 10p {tstop} 0 1n
.end
