# Sequencer leakage in power-down

At fast, 85 C and 1.32 V the synthesised sequencer leaked 360 nA with PD high, each flop held in reset
about 20 nA, which alone breaks the 200 nA power-down row. A thick-oxide PMOS header (``logic_switch``)
now removes DVDD from the sequencer under PD, a 4 pF MIM capacitor holds its rail through clock edges, and
NMOS clamps hold READY, CLK_G and SU_EN low while it is unpowered. The reset is still asserted for about
5 us after PD falls, because VDD_OK rises only that long after PD, so the flops power up into reset.
The measure of VDD's absence (`sequencer.md`) is the exception. It must be cleared by PD, so its four flops
and its clock gate stay on DVDD and leak about 112 nA at ff, 85 C and 1.32 V in power-down.
