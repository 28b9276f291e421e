* ==============================================================================
* ctrl_measure.sp  level and delay checks of the switch control
* ==============================================================================
* Included by benches/ctrl.sp and by its test. The deck supplies the nodes saved
* below and the constants supply and ctrl_periods (.csparam). Measure results go
* to /dev/null, so that only the figures read as "name = number".

.control
set noaskquit
set suffix = _b

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

save phi1 phi1e phi2 dac_p dac_n trim0 trim1 trim2
save s_in s_in_b s_fb s_fb_b s_rp s_rp_b s_rm s_rm_b s_rn s_rn_b
save tr0 tr1 tr2 tr0_b tr1_b tr2_b
let stop = ctrl_periods * 100e-9
tran 50p $&stop

let half   = supply / 2
let high   = 0.9 * supply
let low    = 0.1 * supply
let missed = 0
let errors = 0
let checks = 0
let worst  = 0
let skew   = 0

let k = 0
while k lt ctrl_periods
  let start = k * 100e-9

  * --------------------------------------------------------------------------
  * Inputs of the period
  * --------------------------------------------------------------------------
  * The decision is read 0.5 ns before phi1 falls.

  let t = start + 47e-9
  foreach input dac_p dac_n trim0 trim1 trim2
    let level = -100
    meas tran level find v($input) at=$&t > /dev/null
    if level lt -50
      let missed = missed + 1
    end
    let in_$input = level gt half
  end
  let up    = in_dac_p and not in_dac_n
  let down  = in_dac_n and not in_dac_p
  let w_tr0 = in_trim0
  let w_tr1 = in_trim1
  let w_tr2 = in_trim2

  * --------------------------------------------------------------------------
  * Levels
  * --------------------------------------------------------------------------
  * Samples inside phase 1, after phi1e falls, in both gaps and inside phase 2.
  * The expected level of each output follows from the clock levels at the same
  * instant.

  foreach offset 10e-9 30e-9 46e-9 47.4e-9 49e-9 55e-9 75e-9 97e-9 99e-9
    let t = start + $offset
    foreach clock phi1 phi1e phi2
      let level = -100
      meas tran level find v($clock) at=$&t > /dev/null
      if level lt -50
        let missed = missed + 1
      end
      let at_$clock = level gt half
    end
    let window = at_phi2 and not at_phi1 and not at_phi1e
    let w_s_in = at_phi1 and not at_phi2
    let w_s_fb = at_phi1e and not at_phi2
    let w_s_rp = window and up
    let w_s_rn = window and down
    let w_s_rm = window and not up and not down

    foreach node s_in s_fb s_rp s_rm s_rn tr0 tr1 tr2
      let want = w_$node
      foreach pin $node $node$suffix
        let level = -100
        meas tran level find v($pin) at=$&t > /dev/null
        if level lt -50
          let missed = missed + 1
        end
        if (want and level lt high) or (not want and level gt low)
          let errors = errors + 1
          echo "ctrl: $pin wrong at $&t s, $&level V"
        end
        let checks = checks + 1
        let want = not want
      end
    end
  end

  * --------------------------------------------------------------------------
  * Delays
  * --------------------------------------------------------------------------
  * From the clock at the pin to each enable and its complement, both at half
  * the supply. The reference switch is the one that the decision selects. An
  * edge found more than 10 ns late belongs to another phase and counts as
  * missed. Phase 1 of the first period starts mid-edge and is left out.

  set reference = s_rm
  if up
    set reference = s_rp
  end
  if down
    set reference = s_rn
  end

  foreach edge 1 2 3 4 5 6
    if $edge = 1
      set clock = phi1
      set node = s_in
      let rising = 1
      let from = start - 1e-9
    end
    if $edge = 2
      set clock = phi1e
      set node = s_fb
      let rising = 1
      let from = start - 1e-9
    end
    if $edge = 3
      set clock = phi1e
      set node = s_fb
      let rising = 0
      let from = start + 40e-9
    end
    if $edge = 4
      set clock = phi1
      set node = s_in
      let rising = 0
      let from = start + 40e-9
    end
    if $edge = 5
      set clock = phi2
      set node = $reference
      let rising = 1
      let from = start + 48e-9
    end
    if $edge = 6
      set clock = phi2
      set node = $reference
      let rising = 0
      let from = start + 90e-9
    end
    set way = fall
    set other = rise
    if rising
      set way = rise
      set other = fall
    end

    let wanted = k gt 0 or $edge gt 2
    if wanted
      let delay = -1
      let delay_b = -1
      meas tran delay trig v($clock) val=$&half $way=1 td=$&from targ v($node) val=$&half $way=1 td=$&from > /dev/null
      meas tran delay_b trig v($clock) val=$&half $way=1 td=$&from targ v($node$suffix) val=$&half $other=1 td=$&from > /dev/null
      if delay lt 0 or delay_b lt 0 or delay gt 10e-9 or delay_b gt 10e-9
        let missed = missed + 1
      end
      if delay gt worst
        let worst = delay
      end
      if delay_b gt worst
        let worst = delay_b
      end
      if abs(delay - delay_b) gt skew
        let skew = abs(delay - delay_b)
      end
    end
  end

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let worst = worst * 1e9
let skew  = skew * 1e9
if missed = 0 and checks gt 0
  echo "ctrl_errors = $&errors"
  echo "ctrl_delay_ns = $&worst"
  echo "ctrl_skew_ns = $&skew"
else
  echo "ctrl: $&missed measurements failed, no figures"
end
.endc
