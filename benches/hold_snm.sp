Brinz bit cell: hold butterfly, both halves from one instance

vpwr vpwr 0 {vdd}

* hold state, every wordline and the nullify line low, bitlines high
xcell 0 vpwr vpwr 0 0 vpwr vpwr 0 vpwr 0 brz_bitcell

* One node at a time is forced through a small resistor while the other is left on 1 Tohm,
* so both halves of the butterfly come from the same instance and the same mismatch draw.
vforce force 0 0
rforce_q force xcell.q 1m
rforce_qb force xcell.qb 1T

.dc vforce 0 {vdd} 2m

.control
run
wrdata snm_q_sweep.txt v(xcell.qb)
alter rforce_q = 1T
alter rforce_qb = 1m
run
wrdata snm_qb_sweep.txt v(xcell.q)
.endc

.end
