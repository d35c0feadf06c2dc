* dog-watch models @TITLE@
@MODEL_LINES@
.include "@NETLIST@"

* STIMULUS
* The clock rises at 1, 3, 5 and 7 ns
vsupply vpwr 0 @VDD@
vclk clk 0 pwl(0 0 1n 0 1.05n @VDD@ 2n @VDD@ 2.05n 0 3n 0 3.05n @VDD@ 4n @VDD@ 4.05n 0
+ 5n 0 5.05n @VDD@ 6n @VDD@ 6.05n 0 7n 0 7.05n @VDD@ 8n @VDD@ 8.05n 0)
@INPUT_SOURCES@
@INSTANCE@
cload q 0 @LOAD@

.control
rusage netloadtime

* The largest step is kept off the PWL corners, which sit on a 50 ps grid.
tran 1p 9n 0 1.9876p

* Q just after each edge, and the supply charge of each clock period, on a 1 ps grid.
* meas rounds its result to seven digits, so the values are read from the grid instead.
linearize v(q) i(vsupply)
let isupply = i(vsupply)
let charge = integ(isupply)
let q1_20 = v(q)[1020]
let q1_40 = v(q)[1040]
let q1_80 = v(q)[1080]
let q1_150 = v(q)[1150]
let charge1 = charge[3000] - charge[1000]
let q2_20 = v(q)[3020]
let q2_40 = v(q)[3040]
let q2_80 = v(q)[3080]
let q2_150 = v(q)[3150]
let charge2 = charge[5000] - charge[3000]
let q3_20 = v(q)[5020]
let q3_40 = v(q)[5040]
let q3_80 = v(q)[5080]
let q3_150 = v(q)[5150]
let charge3 = charge[7000] - charge[5000]
let q4_20 = v(q)[7020]
let q4_40 = v(q)[7040]
let q4_80 = v(q)[7080]
let q4_150 = v(q)[7150]
let charge4 = charge[9000] - charge[7000]

set numdgt=15
echo "DW values"
print @NAMES@
.endc
.end
