# Power-down levels

The power-down clamps of the loop amplifier and of the VTEMP stage first pulled their PMOS bias nodes to
ground, which turns the PMOS fully on. With those clamps removed, the chopper's open switches left gates
floating under PD and ngspice found no operating point. Every gate now has a defined level under PD: the
bias nodes go to VDD, the mirror and Miller-stage gates to ground, the core's diodes to ground, and the
switched logic rail to ground.
