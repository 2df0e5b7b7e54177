pair_match: pair_abba gate-voltage difference at 10 uA a side, drains at 0.45 V

* PAIR
xpair da db g g 0 0 pair_abba

* DRAINS
vda da 0 0.45
vdb db 0 0.45

* COMMON GATE SWEEP
* A 0.2 mV step keeps the linear interpolation of the when-measures below 2e-4 mV,
* since the error is at most step^2 / (8 n kT/q), largest in weak inversion.
vg g 0 0.4
.dc vg 0.1 0.7 0.2m

* GATE VOLTAGE OF EACH SIDE AT 10 UA
.meas dc vgs_a when i(vda)=-10u
.meas dc vgs_b when i(vdb)=-10u
.meas dc dvgs_mv param='(vgs_a-vgs_b)*1000'

.end
