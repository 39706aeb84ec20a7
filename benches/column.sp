* column bench: read a 1 and a 0 from the top-row cell of %instance%_column, each against the other rows holding the opposite value
Vdd vdd 0 {vdd}

* Two copies of the block run in one transient, so that the other 15
* rows of each hold the opposite of its top cell from the start. Xone
* starts with every cell at 0 and is written 1, Xzero starts at 1 and is
* written 0. Precharge off at 0.4 ns, write pulse from 0.6 to 1.0 ns with
* WE high, precharge from 1.2 to 1.9 ns, read pulse from 2.1 ns, SAE
* 150 ps after the wordline starts to rise. The wordline falls with SAE,
* as DONE does both in the instance. PRE falls 200 ps after SAE, once the
* block's HOLD is up, so that the block sets the return of the precharge.
* SAE falls at 3.0 ns, and DOUT must hold after both.
Vpre pre 0 pwl(0 0 0.4n 0 0.43n {vdd} 1.2n {vdd} 1.23n 0 1.9n 0 1.93n {vdd} 2.45n {vdd} 2.48n 0)
Vwe we 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.1n {vdd} 1.13n 0)
Vwl wlt 0 pwl(0 0 0.6n 0 0.63n {vdd} 1.0n {vdd} 1.03n 0 2.1n 0 2.13n {vdd} 2.25n {vdd} 2.28n 0)
Vsae sae 0 pwl(0 0 2.25n 0 2.28n {vdd} 3.0n {vdd} 3.03n 0)
%idle%
Vdin_one din_one 0 {vdd}
Vdin_zero din_zero 0 0
Xone %wordlines_but_top% wlt pre sae we din_one dout_one bl_one blb_one q_one qb_one vdd 0 %instance%_column
Xzero %wordlines_but_top% wlt pre sae we din_zero dout_zero bl_zero blb_zero q_zero qb_zero vdd 0 %instance%_column
Cdout_one dout_one 0 5f
Cdout_zero dout_zero 0 5f

* DOUT starts opposite to the value that each copy reads
.ic v(q_one) = 0 v(qb_one) = {vdd} v(dout_one) = 0
.ic v(q_zero) = {vdd} v(qb_zero) = 0 v(dout_zero) = {vdd}
%others%

.control
* Step limit from the agreement table of the budget note. A 10 ps step
* moved the differential by 1.5 mV.
tran 5p 3.5n 0 5p
%measure%
.endc
.end
