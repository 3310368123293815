* A reset restores the header's temperature, so the deck's own is kept and set again after each.
set awake_temp = $temp

* the loop held in each phase, bypass closed
alterparam phase=1
alterparam bypass=1
alterparam sense_held=1
reset
set temp = $awake_temp
op
let held_offset = v(xdut.vb) - v(xdut.va)
wrdata held_offset.txt held_offset
let gate_first = v(xdut.gate)
let miller_first = v(xdut.xota.o1)
set gate_first = "$&gate_first"
set miller_first = "$&miller_first"
alterparam phase=0
reset
set temp = $awake_temp
op

* the transient starts from their mean
let gate_start = ($gate_first + v(xdut.gate)) / 2
let miller_start = ($miller_first + v(xdut.xota.o1)) / 2
alterparam gate_start = $&gate_start
alterparam miller_start = $&miller_start
alterparam phase=1
alterparam bypass=0
alterparam sense_held=0
reset
set temp = $awake_temp
