* Local bitline margin
* The deck sets read_threshold, lblb_max (LBLB in the read of a 1) and lbl_max (LBL in the read
* of a 0), in volts, in a control block ahead of this file.
.control

* Check the inputs
if $?read_threshold + $?lblb_max + $?lbl_max < 3
  echo "Error: the local bitline margin needs read_threshold, lblb_max and lbl_max"
  quit 1
end
let lbl_check = 1e99
let lbl_check = $read_threshold + $lblb_max + $lbl_max
if lbl_check >= 1e99
  echo "Error: the local bitline margin got a value that is not a number"
  quit 1
end

* Keep the higher of the two low sides and print the margin
let low_max = $lblb_max
if $lbl_max > low_max
  let low_max = $lbl_max
end
let read_threshold_mv = 1000 * $read_threshold
let low_lbl_max_mv = 1000 * low_max
let lbl_margin_mv = read_threshold_mv - low_lbl_max_mv
print read_threshold_mv low_lbl_max_mv lbl_margin_mv
.endc
