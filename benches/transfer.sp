dac6 transfer at vout
.param vout=0.75
xdut vdd vss ibias d0 d1 d2 d3 d4 d5 ref iout ioutb dac6
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias ibias 0 1u
vout iout 0 {vout}
voutb ioutb 0 {vout}
vref ref 0 0

* code to data inputs: bit k is floor(code / 2^k) mod 2
vcode code 0 0
bd0 d0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
* every code in one sweep, the current into IOUT written for the post script
dc vcode 0 63 1
wrdata transfer.txt i(vout)
.endc
.end
