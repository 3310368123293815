# Settled benches at the wrong temperature after a reset

The first version of the start sequence (`benches/awake_start.inc`) changed the fixture's parameters with
`alterparam` and then ran `reset`. A `reset` reloads the circuit and with it the header's `.temp`, so the
temperature a deck had set with `set temp` was lost: `tempco` and `trim27` held their phases and ran their
transients at the corner's temperature. It showed as `trim27` at slow failing its drift check at code 0,
because its search ran at -40 C, where code 0 puts VTEMP near 60 mV and the VTEMP stage settles slowly
(`signoff sim`, by hand, before the change landed).

The start now keeps the deck's temperature in a variable of its own before the first `reset` and sets it
again after each one; the `tempco` and `trim27` figures in `run_times.md` come from runs with that fix.
