* Sense amplifier's offset and the sense margin
* The deck sets split_one, split_zero, split_less and sense_level (volts), favours_one (1 when
* the sense amplifier with equal inputs reads a 1) and bisect_result, the level of the favoured
* input at which the output flips, in a control block ahead of this file.
.control

* Check the inputs
if $?split_one + $?split_zero + $?split_less + $?sense_level + $?favours_one + $?bisect_result < 6
  echo "Error: the sense figures need split_one, split_zero, split_less, sense_level, favours_one and bisect_result"
  quit 1
end
let sense_check = 1e99
let sense_check = $split_one + $split_zero + $split_less + $sense_level + $favours_one + $bisect_result
if sense_check >= 1e99
  echo "Error: the sense figures got a value that is not a number"
  quit 1
end

* Offset as INP less INN at the flip, margin against the smaller split
let sa_offset = $sense_level - $bisect_result
if $favours_one = 1
  let sa_offset = $bisect_result - $sense_level
end
let split_one_mv = 1000 * $split_one
let split_zero_mv = 1000 * $split_zero
let sa_offset_mv = 1000 * sa_offset
let sense_margin_mv = 1000 * ($split_less - abs(sa_offset))
print split_one_mv split_zero_mv sa_offset_mv sense_margin_mv
.endc
