reset_mismatch: does a mismatch draw survive alter and reset in plain ngspice

xpair da db g g 0 0 pair_abba
vda da 0 0.45
vdb db 0 0.45
vg g 0 0.4

.control
* without .option seed the parse-time draw follows the process id, so start from a seeded reset
setseed 7
reset

op
let first = -i(vda)
print first

op
let repeated = -i(vda)
print repeated

alter vg dc=0.4
op
let altered = -i(vda)
print altered

reset
op
let after_reset = -i(vda)
print after_reset
.endc

.end
