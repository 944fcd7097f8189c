* loop_fixed: comparator and array in a closed loop on a fixed 0.5 MHz clock
* The regulator's loop without its clock path: the comparator decides on VOUT against VREF, fed
* through 10 kohm, and the array's code moves at each falling edge of CLK. VOUT carries 1 nF and
* the load I = Iset min(1, V(VOUT) / 0.3 V). EN rises at 1 us with every unit off and VOUT at 0 V,
* Iset is 1 mA and rises to 10 mA in 1 us from 30 us, and the run ends at 70 us. CLK is a plain
* pulse with 1 ns edges, first rising at 2 us. The post script checks every decision against the
* sign of VOUT - VREF at its edge, and every move of the code against the falling edges.

VSUP vin 0 {vdd}
VREF0 vref0 0 1.6
RREF vref0 vref 10k
VEN en 0 pwl(0 0 1u 0 1.001u {vdd})
VCLK clk 0 pulse(0 {vdd} 2u 1n 1n 999n 2u)
XCMP clk vout vref dec vin 0 comparator
XARR clk dec en vin vout 0 array
COUT vout 0 1n
VSET iset 0 pwl(0 1m 30u 1m 31u 10m)
BLOAD vout 0 I = v(iset) * min(1, max(v(vout), 0) / 0.3)

* units on, from the flip-flops' outputs
BCODE code 0 V = 64 - (
+ v(xarr.q[0]) + v(xarr.q[1]) + v(xarr.q[2]) + v(xarr.q[3]) + v(xarr.q[4]) + v(xarr.q[5]) + v(xarr.q[6]) + v(xarr.q[7]) +
+ v(xarr.q[8]) + v(xarr.q[9]) + v(xarr.q[10]) + v(xarr.q[11]) + v(xarr.q[12]) + v(xarr.q[13]) + v(xarr.q[14]) + v(xarr.q[15]) +
+ v(xarr.q[16]) + v(xarr.q[17]) + v(xarr.q[18]) + v(xarr.q[19]) + v(xarr.q[20]) + v(xarr.q[21]) + v(xarr.q[22]) + v(xarr.q[23]) +
+ v(xarr.q[24]) + v(xarr.q[25]) + v(xarr.q[26]) + v(xarr.q[27]) + v(xarr.q[28]) + v(xarr.q[29]) + v(xarr.q[30]) + v(xarr.q[31]) +
+ v(xarr.q[32]) + v(xarr.q[33]) + v(xarr.q[34]) + v(xarr.q[35]) + v(xarr.q[36]) + v(xarr.q[37]) + v(xarr.q[38]) + v(xarr.q[39]) +
+ v(xarr.q[40]) + v(xarr.q[41]) + v(xarr.q[42]) + v(xarr.q[43]) + v(xarr.q[44]) + v(xarr.q[45]) + v(xarr.q[46]) + v(xarr.q[47]) +
+ v(xarr.q[48]) + v(xarr.q[49]) + v(xarr.q[50]) + v(xarr.q[51]) + v(xarr.q[52]) + v(xarr.q[53]) + v(xarr.q[54]) + v(xarr.q[55]) +
+ v(xarr.q[56]) + v(xarr.q[57]) + v(xarr.q[58]) + v(xarr.q[59]) + v(xarr.q[60]) + v(xarr.q[61]) + v(xarr.q[62]) + v(xarr.q[63])
+ ) / v(vin)

.option klu

.control
set wr_singlescale
set wr_vecnames
save clk dec vout code vin
tran 1n 70u 0 20n
wrdata loop_fixed.txt v(clk) v(dec) v(vout) v(code) v(vin)
.endc
.end
