* static trim code
VT0 T0S 0 {dvdd*(code-2*floor(code/2))}
VT1 T1S 0 {dvdd*(floor(code/2)-2*floor(code/4))}
VT2 T2S 0 {dvdd*(floor(code/4)-2*floor(code/8))}
VT3 T3S 0 {dvdd*(floor(code/8)-2*floor(code/16))}
VT4 T4S 0 {dvdd*floor(code/16)}
RT0 T0S T0 10k
RT1 T1S T1 10k
RT2 T2S T2 10k
RT3 T3S T3 10k
RT4 T4S T4 10k
