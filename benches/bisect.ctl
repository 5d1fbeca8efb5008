* Threshold bisection
* The deck sets bisect_param, bisect_low, bisect_high, bisect_steps, bisect_trial and bisect_at
* in a control block ahead of this file. A trial passes when the vector expression bisect_trial,
* taken at the time bisect_at of the deck's transient, is above zero. The largest passing value
* of the parameter is left in the variable bisect_result.
* With bisect_source also set, each trial sets that source's DC value with alter and reruns
* without a reset, which keeps the netlist parse out of the loop. bisect_param then only names
* the value in the log.
.control

* Check the settings
if $?bisect_param + $?bisect_low + $?bisect_high + $?bisect_steps + $?bisect_trial + $?bisect_at < 6
  echo "Error: bisection needs bisect_param, bisect_low, bisect_high, bisect_steps, bisect_trial and bisect_at"
  quit 1
end
* A setting that is not a number leaves the sentinel in place.
let bisect_span = 1e99
let bisect_span = $bisect_high - $bisect_low
if bisect_span >= 1e99
  echo "Error: bisection range from $bisect_low to $bisect_high is not numeric"
  quit 1
end
if bisect_span <= 0
  echo "Error: bisection range from $bisect_low to $bisect_high is empty"
  quit 1
end
let bisect_count = 0
let bisect_count = $bisect_steps
if bisect_count < 1 | bisect_count <> floor(bisect_count)
  echo "Error: bisection needs a whole number of steps, not $bisect_steps"
  quit 1
end

* Keep the state in variables, because every run starts a new plot and vectors stay behind.
set bisect_lo = "$bisect_low"
set bisect_hi = "$bisect_high"
set bisect_passes = 0
set bisect_fails = 0
set bisect_step = 0

repeat $bisect_steps
  * Run one trial at the middle of the range
  let bisect_mid = ($bisect_lo + $bisect_hi) / 2
  set bisect_value = "$&bisect_mid"
  if $?bisect_source
    alter $bisect_source dc = $bisect_value
  else
    alterparam $bisect_param = $bisect_value
    reset
  end
  run

  * A failed measure keeps the old value, so start from one that no trial gives.
  let bisect_wave = $bisect_trial
  let bisect_measured = 1e99
  meas tran bisect_measured find bisect_wave at=$bisect_at
  if bisect_measured >= 1e99
    echo "Error: bisection trial $bisect_trial at $bisect_at was not measured"
    quit 1
  end

  * Keep the half that holds the threshold
  let bisect_count = $bisect_step + 1
  set bisect_step = "$&bisect_count"
  if bisect_measured > 0
    set bisect_lo = "$bisect_value"
    let bisect_count = $bisect_passes + 1
    set bisect_passes = "$&bisect_count"
    echo "bisection step $bisect_step: $bisect_param $bisect_value passes"
  else
    set bisect_hi = "$bisect_value"
    let bisect_count = $bisect_fails + 1
    set bisect_fails = "$&bisect_count"
    echo "bisection step $bisect_step: $bisect_param $bisect_value fails"
  end
  destroy all
end

* A range that never passed or never failed did not bracket the threshold.
if $bisect_passes = 0
  echo "Error: bisection found no passing $bisect_param above $bisect_low"
  quit 1
end
if $bisect_fails = 0
  echo "Error: bisection found no failing $bisect_param below $bisect_high"
  quit 1
end
set bisect_result = "$bisect_lo"
.endc
