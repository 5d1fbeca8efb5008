* Sense amplifier's input level and the smaller split
* The deck sets split_one, split_zero, high_one and high_zero (volts) in a control block
* ahead of this file. It leaves the lower of the two high bitline levels in sense_level and
* the smaller of the two splits in split_less.
.control

* Check the inputs
if $?split_one + $?split_zero + $?high_one + $?high_zero < 4
  echo "Error: the sense levels need split_one, split_zero, high_one and high_zero"
  quit 1
end
* A value that is not a number leaves the sentinel in place.
let sense_check = 1e99
let sense_check = $split_one + $split_zero + $high_one + $high_zero
if sense_check >= 1e99
  echo "Error: the sense levels got a value that is not a number"
  quit 1
end

* Take the lower high level and the smaller split
let sense_pick = $high_one
if $high_zero < sense_pick
  let sense_pick = $high_zero
end
set sense_level = "$&sense_pick"
let sense_pick = $split_one
if $split_zero < sense_pick
  let sense_pick = $split_zero
end
set split_less = "$&sense_pick"
.endc
