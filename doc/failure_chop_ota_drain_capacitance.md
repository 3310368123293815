# chop_ota: drain wiring sets the chopped offset

With the first drawn chop_ota in the loop, the chopped offset at typ without mismatch was -0.362 mV
(`signoff sim signoff/thermo.toml offset --corner typ --samples 0 -j 1`), against -0.014 mV with the
schematic. The drains D1 and D2 ran on long Metal3 tracks to buses in the bus field, beside NG and
O1, and carried 48.8 and 39.2 fF of wiring capacitance.

Cause: the output chopper connects each drain to NG in one phase and to O1 in the other, so at every
edge it recharges the whole drain capacitance by the difference between NG and O1, and the charge
goes into the Miller node with the same sign at both edges. Balancing the capacitance does not
cancel it. Four runs of the same offset deck, in copies of its run folder with ngspice alone, show
this (typ, no mismatch):

| extracted chop_ota | offset (mV) |
|---|---|
| drain couplings balanced within 0.4 fF, drains still in the bus field (49.7 and 47.6 fF) | -0.435 |
| the same, every coupling replaced by the mean of itself and its mirror image across the phases | -0.435 |
| the same, every wiring capacitance on D1 and D2 removed | -0.039 |
| the same, all wiring capacitance removed | -0.017 |

Fix: each drain has a short Metal4 bus among the devices, over the drain columns of its load and
pair units, with the output switches directly below (`layout.md`). The drains now carry 6.8 and
6.5 fF, D1 to D2 1.2 fF, and the same `signoff sim` command gives -0.067 mV.
