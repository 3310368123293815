# Start-up case cut before the larger Q1 had arrived

With Q1 of 32 units the `.ci/run` of commit 8986c5c missed the `startup` row at slow: the case that wakes
from PD ended at 165 us, and VBG was still 1.011 V at 133 us, under the 1.02 V that the case's last four
periods must hold (`pd_started = 0`; the 10 us VDD ramp passed). Q1's four times larger array and current
slow the wake at slow: VBG passes 1.0 V at 118 us against 105 us before, and reaches 1.02 V near 141 us
(`whole` at slow in the same run met all its rows, with READY 24 us after VTEMP settled).

The case now ends at 200 us, so it holds the operating point for four periods with about 25 us to spare.
