# Start-up detector window

The start-up detector first ran only inside the sequencer's SU_EN window, which opens three clock periods
after PD falls. Until then the core sat at zero current, and the first chopper edges stopped ngspice at
the HBTs. The detector now runs whenever PD is low, and still pulls GATE down only while VBG is below
about 0.6 V.
