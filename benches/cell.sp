* cell bench: read current and read SNM butterfly of bitcell_tile
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xtile wl bl blb vdd 0 q qb bitcell_tile

* forcing paths, open until a sweep closes one
Vfq fq 0 0
Vfqb fqb 0 0
Rfq fq q 1e12
Rfqb fqb qb 1e12
.nodeset v(q)=0 v(qb)={vdd}

.control
op
let iread_ua = -i(vbl) * 1e6
print iread_ua

* The sweeps run 50 mV past VDD. Each stable point lies within microvolts
* of the rail, and it has to fall inside both curves.
let top = @vdd[dc] + 0.05
set top = $&top

alter rfq = 1m
dc vfq 0 $top 2m
wrdata forced_q.txt v(qb)

alter rfq = 1e12
alter rfqb = 1m
dc vfqb 0 $top 2m
wrdata forced_qb.txt v(q)
.endc
.end
