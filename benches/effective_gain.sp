* ============================================================================
* effective_gain.sp        latch gain from VIN, found by bisection
* ============================================================================

* The including deck holds the P slice xp on TAP1 and the N slice xn on
* TAP7, fed from vinp and vinn through 200 ohm, with CK rising and CKB
* falling at 0.2 ns from kit buffers. It sets p_latch_device to the delvto
* of the P latch's input device on DIN (xp.xm2), and runs this block before
* its own. Its node DECIDED holds the smaller of |Q - QB| of the two slices.
*
* A 10 mV threshold shift of the latch device on DIN stands for 10 mV at
* that latch gate. The VIN threshold of each slice is found with no shift,
* with +10 mV and with -10 mV, and each sign gives a gain of 10 mV over the
* move of the VIN threshold. The lower of the two is the effective gain,
* which refers the latch noise conservatively. Both searches run side by
* side in one transient, since vinp and vinn are separate sources.

.control
set num_threads=1

set n_latch_device = "@m.xn.xm2.msky130_fd_pr__pfet_01v8_lvt[delvto]"

op
let tap_low = v(tap1)
let tap_high = v(tap7)
let supply_level = v(vdd)

* The kit's device subcircuits already hold the corner's VTH0 shift in
* delvto, so each shift is added to the value read here, and that value is
* put back at the end.
let base_p = $p_latch_device
let base_n = $n_latch_device

setplot const
let gain_offset = 0.01
let gain_shift = vector(3)
let gain_shift[1] = gain_offset
let gain_shift[2] = -gain_offset
let gain_found_p = vector(3)
let gain_found_n = vector(3)
let gain_parted = 0.8 * op1.supply_level

* The stop can take a point a hair below its own level, so a run counts as
* decided from half the supply on.
let gain_decided = 0.5 * op1.supply_level

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* Each search brackets its centre by +-20 mV and halves it 12 times, to a
* step of 9.8 uV, which resolves a gain of 5 (a move of 2 mV) to 0.5 %. The
* first search is centred on the tap and the shifted ones on the threshold
* that it found. A transient starts from the operating point at the new
* VIN, runs to at most 8 ns and stops once both latches have decided.
let gain_window = 0.02
let gain_halvings = 12
let gain_edge_hits = 0

delete all
save v(qp) v(xp.qb) v(qn) v(xn.qb) v(decided)
stop when v(decided) > $&gain_parted

let gain_pass = 0
while gain_pass < 3
  let shift_p = op1.base_p + gain_shift[gain_pass]
  let shift_n = op1.base_n + gain_shift[gain_pass]
  alter $p_latch_device = $&shift_p
  alter $n_latch_device = $&shift_n

  let centre_p = op1.tap_low
  let centre_n = op1.tap_high
  if gain_pass > 0
    let centre_p = gain_found_p[0]
    let centre_n = gain_found_n[0]
  end
  let below_p = centre_p - gain_window
  let above_p = centre_p + gain_window
  let below_n = centre_n - gain_window
  let above_n = centre_n + gain_window

  let count = 0
  while count < gain_halvings
    let middle_p = (below_p + above_p) / 2
    let middle_n = (below_n + above_n) / 2
    alter vinp dc = $&middle_p
    alter vinn dc = $&middle_n

    tran 10p 8n 0 20p

    * A stop met at the last point of a run pauses the next run within its
    * first points, before the clock edge at 0.2 ns can have fired a latch,
    * so that run is made again.
    let stopped_at = time[length(time) - 1]
    if stopped_at < 0.4n
      tran 10p 8n 0 20p
    end

    let last = length(time) - 1
    let parted = v(decided)[last]
    let high_p = v(qp)[last] - v(xp.qb)[last]
    let high_n = v(qn)[last] - v(xn.qb)[last]
    set parted = "$&parted"
    set high_p = "$&high_p"
    set high_n = "$&high_n"
    setplot const
    if $parted < gain_decided
      echo "effective gain: a latch is undecided at 8 ns with VIN at $&middle_p V (P) and $&middle_n V (N)"
      quit
    end

    if $high_p > 0
      let above_p = middle_p
    else
      let below_p = middle_p
    end
    if $high_n > 0
      let above_n = middle_n
    else
      let below_n = middle_n
    end
    let count = count + 1
  end

  let gain_found_p[gain_pass] = (below_p + above_p) / 2
  let gain_found_n[gain_pass] = (below_n + above_n) / 2
  let edge = 1.5 * 2 * gain_window / 2^gain_halvings
  if abs(gain_found_p[gain_pass] - centre_p) > gain_window - edge
    let gain_edge_hits = gain_edge_hits + 1
  end
  if abs(gain_found_n[gain_pass] - centre_n) > gain_window - edge
    let gain_edge_hits = gain_edge_hits + 1
  end
  let gain_pass = gain_pass + 1
end

let shift_p = op1.base_p
let shift_n = op1.base_n
alter $p_latch_device = $&shift_p
alter $n_latch_device = $&shift_n
delete all
save all

if gain_edge_hits > 0
  echo "effective gain: a threshold lies at the edge of its bracket"
  quit
end

* ----------------------------------------------------------------------------
* Gains
* ----------------------------------------------------------------------------

* The two signs must move the threshold in opposite directions and give
* gains within 10 % of each other, or the including deck prints no input
* noise.
let move_p_pos = gain_found_p[1] - gain_found_p[0]
let move_p_neg = gain_found_p[2] - gain_found_p[0]
let move_n_pos = gain_found_n[1] - gain_found_n[0]
let move_n_neg = gain_found_n[2] - gain_found_n[0]
let effective_gain_p_pos = gain_offset / abs(move_p_pos)
let effective_gain_p_neg = gain_offset / abs(move_p_neg)
let effective_gain_n_pos = gain_offset / abs(move_n_pos)
let effective_gain_n_neg = gain_offset / abs(move_n_neg)
let effective_gain_p = effective_gain_p_pos
if effective_gain_p_neg < effective_gain_p
  let effective_gain_p = effective_gain_p_neg
end
let effective_gain_n = effective_gain_n_pos
if effective_gain_n_neg < effective_gain_n
  let effective_gain_n = effective_gain_n_neg
end

let gain_agreed = 1
if move_p_pos * move_p_neg >= 0
  let gain_agreed = 0
end
if move_n_pos * move_n_neg >= 0
  let gain_agreed = 0
end
if effective_gain_p_pos + effective_gain_p_neg > 2.1 * effective_gain_p
  let gain_agreed = 0
end
if effective_gain_n_pos + effective_gain_n_neg > 2.1 * effective_gain_n
  let gain_agreed = 0
end

* threshold with no shift less the tap, and the signed moves
let threshold_error_p_mv = (gain_found_p[0] - op1.tap_low) * 1e3
let threshold_error_n_mv = (gain_found_n[0] - op1.tap_high) * 1e3
let threshold_move_p_pos_mv = move_p_pos * 1e3
let threshold_move_p_neg_mv = move_p_neg * 1e3
let threshold_move_n_pos_mv = move_n_pos * 1e3
let threshold_move_n_neg_mv = move_n_neg * 1e3
print threshold_error_p_mv threshold_error_n_mv
print threshold_move_p_pos_mv threshold_move_p_neg_mv threshold_move_n_pos_mv threshold_move_n_neg_mv
if gain_agreed < 1
  echo "effective gain: the two signs disagree by more than 10 % or move the threshold the same way"
end
.endc
