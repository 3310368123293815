# Start-up slew boost

The wake was shortened from 820 us to 284 us by opening the loop amplifier's bias during start-up, by a
filter of shorter memory and by a count of 33 periods. Three versions of the boost failed first.

**A copy of the core's current on the loop.** The first boost added a copy of NBIAS to the amplifier's
bias while the window was open. The loopstep fixture's operating point then found GATE at 0.72 V and
VBG at 3.07 V: the core ran high, the copy held GATE low, and the loop had latched. The boost now comes
from the floor reference, which does not follow the core.

**Ended by the window.** Eight floor units on the bias and four on the output, switched by SU_H, shift
the first stage's balance, so the continuous loop settles with VBG about 6 mV higher than without them.
When the window closed, the sample-and-hold took over from that point and VBG fell by 27 mV at fast
before the loop brought it back over about 80 us (loopstep fixture, fast, schematic blocks with the
extracted core). With the output units removed the step was 130 mV the other way. The boost now ends
with the start-up detector's release, through a NOR of SUB_H and the detector's node, so the continuous
loop settles without it before the window closes; the step at the window's end fell to 0.45 mV at fast.

**Released early at slow.** The detector lets go at about 23 % of the core's current at slow, so the last
part of the start-up runs on the plain bias. The input pair, at a W/L of 0.1, has about 1 uS of gm there,
and a 20 mV error moves GATE by only 3 mV/us. VBG passed 1.0 V at 104 us, 3 us before the window closed,
and VTEMP settled at 252 us, 16 us before READY at 31 counts (`whole`, slow, by hand). The window was
lengthened from 10 to 12 periods, so the core arrives inside it at every corner (19 us before it closes at
slow), and READY moved to 33 counts, 284 us, because VTEMP still settled at 252 us: the sampled loop's root
at slow is about 0.67 a period.
