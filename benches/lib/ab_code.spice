* ARKOSE-BIAS held code drivers

* Drive the six trim bits of the parameter code at the level of vdda
.subckt ab_code vdda vss trim0 trim1 trim2 trim3 trim4 trim5 params: code=32
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit5 = {floor(code / 32) - 2 * floor(code / 64)}
Bt0 trim0 vss V = {bit0} * V(vdda, vss)
Bt1 trim1 vss V = {bit1} * V(vdda, vss)
Bt2 trim2 vss V = {bit2} * V(vdda, vss)
Bt3 trim3 vss V = {bit3} * V(vdda, vss)
Bt4 trim4 vss V = {bit4} * V(vdda, vss)
Bt5 trim5 vss V = {bit5} * V(vdda, vss)
.ends ab_code
