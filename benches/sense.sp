* sense bench: input offset of column_sense, BL minus BLB at which the decision flips
.param d = 0 held = 0
Vdd vdd 0 {vdd}

* The read lowers one bitline from VDD, so the inputs sit 50 mV below VDD
* on average, which is the middle of a 100 mV differential.
Vbl bl 0 {vdd - 0.05 + d / 2}
Vblb blb 0 {vdd - 0.05 - d / 2}

* SAE from the timing block's driver, loaded by three more columns
Vfire fire 0 pwl(0 {vdd} 200p {vdd} 230p 0)
Xdrive fire sae vdd 0 inv_n1000_p2000
Xtail1 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xtail2 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xtail3 0 sae 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
Xreset1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xreset2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xreset3 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

Xdut sae bl blb s sb vdd 0 column_sense

* The latch's NAND2 present a larger gate load on the side whose other
* input is high, so the decision leans toward the DOUT held from the last
* read. The search runs once with DOUT held low and once held high.
Xlatch s sb dout vdd 0 column_dout
.ic v(dout) = {held * vdd}

* Each run fires SAE once at BL - BLB = d. A search first needs SB to fall
* at d = +span and S at d = -span, for a span of 100 mV or else 300 mV, and
* then halves the bracket 12 times. offset_mv is the mean of the two flip
* points and latch_shift_mv half their distance.
* every tran takes the step limit of the budget note's agreement table
.control
set failed = 0
foreach held 0 1
  alterparam held = $held
  set found = 0
  foreach span 0.1 0.3
    if $found eq 0
      alterparam d = $span
      reset
      tran 2p 1.2n 0 5p
      let last = length(v(s)) - 1
      let high_wins = (v(sb)[last] lt @vdd[dc] / 2) and (v(s)[last] gt @vdd[dc] / 2)
      set high_ok = "$&high_wins"
      alterparam d = -$span
      reset
      tran 2p 1.2n 0 5p
      let last = length(v(s)) - 1
      let low_wins = (v(s)[last] lt @vdd[dc] / 2) and (v(sb)[last] gt @vdd[dc] / 2)
      if $high_ok and low_wins
        set found = 1
        set lo = -$span
        set hi = $span
      end
    end
  end
  if $found eq 0
    set failed = 1
    set lo = 0
    set hi = 0
  else
    * bisection
    repeat 12
      let mid = (($lo) + ($hi)) / 2
      set mid = "$&mid"
      alterparam d = $mid
      reset
      tran 2p 1.2n 0 5p
      let last = length(v(s)) - 1
      if v(sb)[last] lt v(s)[last]
        set hi = $mid
      else
        set lo = $mid
      end
    end
  end
  let flip = (($lo) + ($hi)) / 2
  if $held eq 0
    set after_low = "$&flip"
  else
    set after_high = "$&flip"
  end
end
if $failed eq 0
  let offset_mv = (($after_low) + ($after_high)) / 2 * 1000
  let latch_shift_mv = (($after_low) - ($after_high)) / 2 * 1000
  print offset_mv latch_shift_mv
else
  * an undefined vector fails the run
  let offset_mv = search_not_bracketed
end
.endc
.end
