# downshift releases OK too early at ff, 85 C and 2.7 V

At the crossing ff, 85 C, VDD 2.7 V, DVDD 1.32 V (`hot_low_supply` in `crossings/crossings.toml`), the
downshift bench passes 4 of its 5 cases. In the 1 ms DVDD ramp, the DVDD detector trips at 0.77 V and
OK rises 15 us later with DVDD at 0.79 V, under the bench's 0.85 V floor. At the sign-off corners and
the other three crossings the detector trips between 0.88 and 1.01 V.

Cause: the detector compares the NMOS pair XM10 and XM11, whose gates are on DVDD, with the PMOS
pull-up XM9, whose gate is on VSS. XM9's drive therefore follows VDD. The lowest VDD weakens it while ff
and 85 C make the NMOS pair strong, so the trip moves down by about 0.11 V from the fast corner's (0.88 V).
The unstacked block missed the same case, so the fault is in the sizing, not in the stacks.

Fix: not made yet. Ways to mend it are a pull-up whose current does not follow VDD (a gate bias
referred to VDD instead of VSS), a trip set by a threshold stack on DVDD, or a weaker pair. Each
has to hold the 0.85 V floor at this crossing and keep the trip below 1.08 V at cold_high_supply,
where it is now 1.01 V.

Run: `./crossings/run.sh` (schematic), run folder `build/signoff/crossings_downshift_hot_low_supply`.
