* ============================================================================
* threshold_search.sp        bisection of the seven thresholds
* ============================================================================

* The including deck defines the source vsig, which sets VIN, a single
* sampling edge at 0.3 ns, and outputs t1 to t7. The edge comes early
* because every step starts from its operating point, so time before it
* buys nothing. Each step changes only vsig with alter and runs a fresh
* transient, with no reset, so the mismatch sample stays the same for every
* step. Working vectors live in the const plot, which every transient plot
* sees.

.control
set num_threads=1

* Almost every operating point here fails 100 plain Newton iterations and
* then converges by gmin stepping, which starts afresh, so noopiter goes
* straight to it. KLU factors this matrix in about half the time of the
* default solver.
option noopiter klu

save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vrl) v(vrh) v(vdd) v(xdut.xarray.xslice1_qb) v(xdut.xarray.xslice1.qb) v(xdut.xslice1_qb) v(xdut.xslice1.qb)
op
let low_level = v(vrl)
let high_level = v(vrh)
let supply_level = v(vdd)

* ----------------------------------------------------------------------------
* Decision check
* ----------------------------------------------------------------------------

* A step reads its slice only once T and the complement QB beside it stand
* at opposite valid levels (10 % and 90 % of VDD), so an undecided latch is
* never read. Both rest at one rail while the clock is low. QB has a flat
* name in an extraction (xslice1_qb), and the slices sit in the core
* (xdut.xarray) or stand alone (xdut), which the operating point shows.
* signoff renames a schematic probe of an extracted xdut to its flat name,
* so the flat forms are tried last and win.
let slices_found = 0
set probe = "$?&xdut.xarray.xslice1.qb"
if $probe > 0
  set slice_prefix = xdut.xarray.xslice
  set slice_separator = "."
  let slices_found = 1
end
set probe = "$?&xdut.xslice1.qb"
if $probe > 0
  set slice_prefix = xdut.xslice
  set slice_separator = "."
  let slices_found = 1
end
set probe = "$?&xdut.xarray.xslice1_qb"
if $probe > 0
  set slice_prefix = xdut.xarray.xslice
  set slice_separator = "_"
  let slices_found = 1
end
set probe = "$?&xdut.xslice1_qb"
if $probe > 0
  set slice_prefix = xdut.xslice
  set slice_separator = "_"
  let slices_found = 1
end
if slices_found < 1
  echo "threshold search: no slice complement QB found, so no decision can be checked"
  quit
end

setplot const
let low_ref = op1.low_level
let lsb = (op1.high_level - low_ref) / 8
let high_mark = 0.9 * op1.supply_level
let low_mark = 0.1 * op1.supply_level

* A step's transient runs to 10 ns, short of the clock's fall at 10.4 ns,
* and stops as soon as its slice has decided, so a slow decision is waited
* for and a fast one costs nothing more. The time step of 33 ps and the
* largest step of 66 ps give exactly the steps of the 3.3 ns read used
* before (ngspice takes a tenth of the smaller of the two for its first
* step). A slice undecided at 10 ns ends the run with no figures.
let latest_decision = 0

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

* A search brackets the ideal tap by +-16 mV and halves it 5 times, to
* 1 mV. A result within one step of the bracket's edge is searched again
* over +-128 mV in 8 halvings, so a large error is never clipped. Both
* searches end on the same 1 mV grid, and about one search in a hundred
* needs the second (CI run), so the narrow first bracket saves a step of
* six. A deck
* with no mismatch can narrow the first bracket by setting search_window
* (V) and search_halvings in a control block of its own before this file,
* and skip the repeat below with search_repeat = 0.
let first_window = 0.016
let first_halvings = 5
let repeat = 1
if $?search_window
  let first_window = $search_window
end
if $?search_halvings
  let first_halvings = $search_halvings
end
if $?search_repeat
  let repeat = $search_repeat
end

let found = vector(9)
let wide_searches = 0

* the last level and decision of each tap's search, for the repeat below
let last_level = vector(7)
let last_high = vector(7)

let pass = 0
while pass < 7
  let tap = pass + 1
  let ideal = low_ref + tap * lsb

  * stops on this slice alone
  set complement_node = {$slice_prefix}$&tap{$slice_separator}qb
  delete all
  save v(t$&tap) v($complement_node)
  stop when v(t$&tap) > $&high_mark when v($complement_node) < $&low_mark
  stop when v(t$&tap) < $&low_mark when v($complement_node) > $&high_mark

  let window = first_window
  let halvings = first_halvings
  let attempt = 0
  while attempt < 2
    let below = ideal - window
    let above = ideal + window
    let count = 0
    while count < halvings
      let middle = (below + above) / 2
      alter vsig dc = $&middle

      tran 33p 10n 0 66p

      * A stop met at the last point of a run pauses the next run at its first
      * point, so that run is made again.
      if length(time) < 2
        tran 33p 10n 0 66p
      end

      let decision = v(t$&tap)[length(time) - 1]
      let complement = v($complement_node)[length(time) - 1]
      let decision_time = time[length(time) - 1]
      set decision_time = "$&decision_time"
      set high = -1
      if decision > high_mark
        if complement < low_mark
          set high = 1
        end
      end
      if decision < low_mark
        if complement > high_mark
          set high = 0
        end
      end
      setplot const
      if $high < 0
        echo "threshold search: slice $&tap undecided at 10 ns with VIN at $&middle V"
        quit
      end
      if $decision_time > latest_decision
        let latest_decision = $decision_time
      end

      let last_level[pass] = middle
      let last_high[pass] = $high
      if $high > 0
        let above = middle
      else
        let below = middle
      end
      let count = count + 1
    end
    let result = (below + above) / 2
    let step = 2 * window / 2^halvings
    let attempt = 2
    if abs(result - ideal) > window - 1.5 * step
      if window < 0.1
        let window = 0.128
        let halvings = 8
        let attempt = 1
        let wide_searches = wide_searches + 1
      end
    end
  end
  let found[pass] = result
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Repeat
* ----------------------------------------------------------------------------

* The last step of the searches of taps 1 and 7 runs once more. Had the
* mismatch sample changed between steps, about half of these decisions
* would flip.
let repeat_flips = 0
if repeat > 0
  foreach again 0 6
    let level = last_level[$again]
    let tap = $again + 1
    set complement_node = {$slice_prefix}$&tap{$slice_separator}qb
    delete all
    save v(t$&tap) v($complement_node)
    stop when v(t$&tap) > $&high_mark when v($complement_node) < $&low_mark
    stop when v(t$&tap) < $&low_mark when v($complement_node) > $&high_mark
    alter vsig dc = $&level

    tran 33p 10n 0 66p

    * A stop met at the last point of a run pauses the next run at its first
    * point, so that run is made again.
    if length(time) < 2
      tran 33p 10n 0 66p
    end

    let decision = v(t$&tap)[length(time) - 1]
    let complement = v($complement_node)[length(time) - 1]
    let decision_time = time[length(time) - 1]
    set decision_time = "$&decision_time"
    set high = -1
    if decision > high_mark
      if complement < low_mark
        set high = 1
      end
    end
    if decision < low_mark
      if complement > high_mark
        set high = 0
      end
    end
    setplot const
    if $high < 0
      echo "threshold search: slice $&tap undecided at 10 ns with VIN at $&level V"
      quit
    end
    if $decision_time > latest_decision
      let latest_decision = $decision_time
    end

    let repeat_flips = repeat_flips + abs($high - last_high[$again])
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let error_t1_mv = (found[0] - low_ref - 1 * lsb) * 1e3
let error_t2_mv = (found[1] - low_ref - 2 * lsb) * 1e3
let error_t3_mv = (found[2] - low_ref - 3 * lsb) * 1e3
let error_t4_mv = (found[3] - low_ref - 4 * lsb) * 1e3
let error_t5_mv = (found[4] - low_ref - 5 * lsb) * 1e3
let error_t6_mv = (found[5] - low_ref - 6 * lsb) * 1e3
let error_t7_mv = (found[6] - low_ref - 7 * lsb) * 1e3

* largest error of the seven, either sign
let worst_error_mv = 0
let index = 0
while index < 7
  if abs(found[index] - low_ref - (index + 1) * lsb) * 1e3 > worst_error_mv
    let worst_error_mv = abs(found[index] - low_ref - (index + 1) * lsb) * 1e3
  end
  let index = index + 1
end

print error_t1_mv error_t2_mv error_t3_mv error_t4_mv error_t5_mv error_t6_mv error_t7_mv
let latest_decision_ns = latest_decision * 1e9
print worst_error_mv wide_searches latest_decision_ns
if repeat > 0
  print repeat_flips
end
.endc
