* bitcell read static noise margin

* cell in the read condition
vvdda vdda 0 {vdda}
xcell vdda vdda vdda vdda 0 0 bitcell

* storage node forcing, one side at a time
* The idle side hangs on 1 Tohm instead of being removed, so that both curves come from
* one netlist and one mismatch draw. Curves use the node voltages, so the 1 ohm drop is harmless.
vq forceq 0 0
rq forceq xcell.q 1
vqb forceqb 0 0
rqb forceqb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdda) v(xcell.q) v(xcell.qb)
op
let rail = v(vdda)
set top = "$&rail"

* sweep Q and record QB
dc vq 0 $top 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata butterfly_forward.txt q qb

* sweep QB and record Q
alter rq = 1e12
alter rqb = 1
dc vqb 0 $top 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata butterfly_reverse.txt q qb
echo read_snm: butterfly curves written
.endc
.end
