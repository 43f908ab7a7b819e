* Trim pins from the parameter code, at the supply level through 10 kOhm
* The deck sets .param code; ngspice's floor() splits it into the five bits.
.param bit4={floor(code / 16)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
etrim4 drive4 0 vdd 0 {bit4}
etrim3 drive3 0 vdd 0 {bit3}
etrim2 drive2 0 vdd 0 {bit2}
etrim1 drive1 0 vdd 0 {bit1}
etrim0 drive0 0 vdd 0 {bit0}
rtrim4 drive4 trim4 10k
rtrim3 drive3 trim3 10k
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k
