Device voltages: a cell two levels down, as in a testbench

vdd vdd 0 1.8
vcode code 0 0
vbp bp 0 1.6
vbn bn 0 0.3
va a 0 sin(0.9 0.4 1g)
vb b 0 sin(0.9 -0.3 1g)
xcore vdd 0 code a b bp bn core

.subckt core VDD VSS CODE A B BP BN
xcell VDD VSS CODE A B MID BP BN cell
vmid MID VSS 1.1
.ends core

.control
save all
tran 10p 2n
.endc
.end
