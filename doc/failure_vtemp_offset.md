# VTEMP stage offset

The VTEMP stage is not chopped, and its first sizes (pair 2/8 um, load 2/4 um) gave 9.7 mV of input
offset sigma over 300 seeds, 116 mV at VTEMP, about 8 C. By that sigma alone about one part in seven would
have needed more than the trim's +-12 C. The first enlargement, pair and load both 25 times the area from 10/10 um units,
still left 2.13 mV over 300 seeds, above the 2 mV budgeted for the stage.

The cause is the load. The pair runs at a gm/Id near 2/V, so the load's threshold mismatch reaches the input
multiplied by gm_load/gm_pair, about 2.6: with only the load's mismatch drawn, the load alone gave 2.12 mV.

The fix gives the load 49 times its first area (four 14/7 um units in series) and the pair 16 times (four 8/8
um units), which gives 1.58 mV over 500 seeds. `doc/vtemp_stage.md` has the runs.
