* static trim code
* Each bit is its level times the DVDD source, so the pins follow DVDD as it ramps.
BT0 T0S 0 v=(code-2*floor(code/2))*v(DVDDS)
BT1 T1S 0 v=(floor(code/2)-2*floor(code/4))*v(DVDDS)
BT2 T2S 0 v=(floor(code/4)-2*floor(code/8))*v(DVDDS)
BT3 T3S 0 v=(floor(code/8)-2*floor(code/16))*v(DVDDS)
BT4 T4S 0 v=floor(code/16)*v(DVDDS)
RT0 T0S T0 10k
RT1 T1S T1 10k
RT2 T2S T2 10k
RT3 T3S T3 10k
RT4 T4S T4 10k
